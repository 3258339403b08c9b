* iq_mismatch: I/Q image rejection of one mismatch sample, short window
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* Relative tolerance, set from the recorded comparison of make steps
.param tolerance = 1e-4
.csparam tolerance = {tolerance}
* Maximum time step, from the recorded comparison of make steps-transients
.param tmax = 50p
.csparam tmax = {tmax}
* Settling time before the window, from the recorded comparison of make steps-settling
.param settle = 125n
.csparam settle = {settle}

.control
set num_threads=1
option reltol=$&tolerance
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
+    v(xdut.gate_i_p) v(xdut.gate_i_n) v(xdut.gate_q_p) v(xdut.gate_q_n)

* One 2 MHz period after the settling time is all that the IF phasors need
let stop = settle + 500n
tran 50p $&stop $&settle $&tmax
linearize
let out_i  = v(out_i_p) - v(out_i_n)
let out_q  = v(out_q_p) - v(out_q_n)
let emf    = v(emf_p) - v(emf_n)
let gate_i = v(xdut.gate_i_p) - v(xdut.gate_i_n)
let gate_q = v(xdut.gate_q_p) - v(xdut.gate_q_n)
set wr_singlescale
set wr_vecnames
wrdata iq_mismatch.dat out_i out_q emf gate_i gate_q
.endc
.end
