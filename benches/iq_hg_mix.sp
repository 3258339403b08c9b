* iq_hg_mix: I/Q pair in both modes side by side, one RF tone at -40 dBm
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}

* ------------------------------------------------------------------------------
* One whole I/Q pair with its own sources and next stages
* ------------------------------------------------------------------------------
.subckt mode_copy vdd emf_p emf_n out_i_p out_i_n out_q_p out_q_n high_gain=0
Iref  vdd iref 10u
Xmode en hg mode_pins high_gain={high_gain}
Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage
.ends mode_copy

Xlow  vdd low_emf_p low_emf_n low_i_p low_i_n low_q_p low_q_n mode_copy high_gain=0
Xhigh vdd high_emf_p high_emf_n high_i_p high_i_n high_q_p high_q_n mode_copy high_gain=1

.control
set num_threads=1
option reltol=1e-5
save v(low_i_p) v(low_i_n) v(low_q_p) v(low_q_n) v(low_emf_p) v(low_emf_n)
+    v(high_i_p) v(high_i_n) v(high_q_p) v(high_q_n) v(high_emf_p) v(high_emf_n)
+    v(xlow.xdut.gate_i_p) v(xlow.xdut.gate_i_n) v(xlow.xdut.gate_q_p) v(xlow.xdut.gate_q_n)
+    v(xhigh.xdut.gate_i_p) v(xhigh.xdut.gate_i_n) v(xhigh.xdut.gate_q_p) v(xhigh.xdut.gate_q_n)
tran 50p 1.5u 0.5u 25p
linearize
let out_i_low   = v(low_i_p) - v(low_i_n)
let out_q_low   = v(low_q_p) - v(low_q_n)
let emf_low     = v(low_emf_p) - v(low_emf_n)
let gate_i_low  = v(xlow.xdut.gate_i_p) - v(xlow.xdut.gate_i_n)
let gate_q_low  = v(xlow.xdut.gate_q_p) - v(xlow.xdut.gate_q_n)
let out_i_high  = v(high_i_p) - v(high_i_n)
let out_q_high  = v(high_q_p) - v(high_q_n)
let emf_high    = v(high_emf_p) - v(high_emf_n)
let gate_i_high = v(xhigh.xdut.gate_i_p) - v(xhigh.xdut.gate_i_n)
let gate_q_high = v(xhigh.xdut.gate_q_p) - v(xhigh.xdut.gate_q_n)
set wr_singlescale
set wr_vecnames
wrdata iq_hg_mix.dat out_i_low out_q_low emf_low gate_i_low gate_q_low
+    out_i_high out_q_high emf_high gate_i_high gate_q_high
.endc
.end
