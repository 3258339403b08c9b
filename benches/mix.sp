* mix: one RF tone at -40 dBm, 403 MHz to 2 MHz
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

* Relative tolerance, one step finer than the coarsest that make steps-netlists
* keeps, so that the purity reads alike on both netlists (design note 34)
.param tolerance = 1e-6
.csparam tolerance = {tolerance}

.control
set num_threads=1
option reltol=$&tolerance
save v(out_p) v(out_n) v(emf_p) v(emf_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xpath.if_p) v(xdut.xpath.if_n)
tran 50p 1.5u 0.5u 25p
linearize
let out  = v(out_p) - v(out_n)
let emf  = v(emf_p) - v(emf_n)
let load_p = v(xdut.xpath.if_p)
let load_n = v(xdut.xpath.if_n)
let gate = v(xdut.gate_p) - v(xdut.gate_n)
set wr_singlescale
set wr_vecnames
wrdata mix.dat out emf gate load_p load_n
.endc
.end
