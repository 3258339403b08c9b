* hg_mix: default and high-gain modes side by side, one RF tone at -40 dBm
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* One whole mixer with its own sources and next stage
* ------------------------------------------------------------------------------
.subckt mode_copy vdd emf_p emf_n out_p out_n high_gain=0
Iref  vdd iref 10u
Xmode en hg mode_pins high_gain={high_gain}
Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage
.ends mode_copy

Xlow  vdd low_emf_p low_emf_n low_out_p low_out_n mode_copy high_gain=0
Xhigh vdd high_emf_p high_emf_n high_out_p high_out_n mode_copy high_gain=1

* Relative tolerance, set from the recorded comparison of make steps-transients
.param tolerance = 1e-4
.csparam tolerance = {tolerance}

.control
set num_threads=1
option reltol=$&tolerance
save v(low_out_p) v(low_out_n) v(low_emf_p) v(low_emf_n)
+    v(high_out_p) v(high_out_n) v(high_emf_p) v(high_emf_n)
+    v(xlow.xdut.gate_p) v(xlow.xdut.gate_n) v(xhigh.xdut.gate_p) v(xhigh.xdut.gate_n)
tran 50p 1.5u 0.5u 25p
linearize
let out_low   = v(low_out_p) - v(low_out_n)
let emf_low   = v(low_emf_p) - v(low_emf_n)
let gate_low  = v(xlow.xdut.gate_p) - v(xlow.xdut.gate_n)
let out_high  = v(high_out_p) - v(high_out_n)
let emf_high  = v(high_emf_p) - v(high_emf_n)
let gate_high = v(xhigh.xdut.gate_p) - v(xhigh.xdut.gate_n)
set wr_singlescale
set wr_vecnames
wrdata hg_mix.dat out_low emf_low gate_low out_high emf_high gate_high
.endc
.end
