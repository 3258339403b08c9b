* iq_wakeup: I/Q pair, en rising after power-down, current, levels, bias and gain
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg wake_pins delay=600n

* The RF runs at -40 dBm through the power-down, so the IF gain of each 0.5 us
* window shows when the circuit works again, not only its levels. The edge
* comes after one IF period of power-down, which the first window needs.
Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* Maximum time step, set from the recorded comparison of make steps-transients
.param tmax = 100p
.csparam tmax = {tmax}

.control
set num_threads=1
save i(vdd) v(en) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
+ v(xdut.xpath.rf_bias) v(xdut.xpath.lo_bias) v(xdut.quad_bias)

* Starts from the operating point with en low
tran 25p 4.6u 0 $&tmax
linearize
let idd = -i(vdd)
let emf = v(emf_p) - v(emf_n)
let bias_rf = v(xdut.xpath.rf_bias)
let bias_lo = v(xdut.xpath.lo_bias)
let bias_quad = v(xdut.quad_bias)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en idd emf bias_rf bias_lo bias_quad out_i_p out_i_n out_q_p out_q_n
.endc
.end
