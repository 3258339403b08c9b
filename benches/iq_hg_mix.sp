* iq_hg_mix: I/Q pair with hg low, then with hg high, one RF tone at -40 dBm
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins high_gain={high_gain}

Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* The two modes run one after the other on one sample, not as two copies side
* by side: at tt the doubled circuit took 597 s next to five other runs, and
* 1324 s among CI's, where the two runs in turn took 455 s
.param high_gain = 0

* Relative tolerance, set from the recorded comparison of make steps-transients
.param tolerance = 1e-4
.csparam tolerance = {tolerance}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
+    v(xdut.gate_i_p) v(xdut.gate_i_n) v(xdut.gate_q_p) v(xdut.gate_q_n)

* hg low
option reltol=$&tolerance
tran 50p 1.5u 0.5u 25p
linearize
let out_i_low  = v(out_i_p) - v(out_i_n)
let out_q_low  = v(out_q_p) - v(out_q_n)
let emf_low    = v(emf_p) - v(emf_n)
let gate_i_low = v(xdut.gate_i_p) - v(xdut.gate_i_n)
let gate_q_low = v(xdut.gate_q_p) - v(xdut.gate_q_n)
set low = $curplot

* hg high; reset returns reltol to its default and forgets the saved vectors,
* so both are set again
alterparam high_gain = 1
reset
option reltol=$&tolerance
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
+    v(xdut.gate_i_p) v(xdut.gate_i_n) v(xdut.gate_q_p) v(xdut.gate_q_n)
tran 50p 1.5u 0.5u 25p
linearize
let out_i_high  = v(out_i_p) - v(out_i_n)
let out_q_high  = v(out_q_p) - v(out_q_n)
let emf_high    = v(emf_p) - v(emf_n)
let gate_i_high = v(xdut.gate_i_p) - v(xdut.gate_i_n)
let gate_q_high = v(xdut.gate_q_p) - v(xdut.gate_q_n)

* Both linearized runs share one grid, so the low columns join the high ones
let out_i_low  = {$low}.out_i_low
let out_q_low  = {$low}.out_q_low
let emf_low    = {$low}.emf_low
let gate_i_low = {$low}.gate_i_low
let gate_q_low = {$low}.gate_q_low
wrdata iq_hg_mix.dat out_i_low out_q_low emf_low gate_i_low gate_q_low
+    out_i_high out_q_high emf_high gate_i_high gate_q_high
.endc
.end
