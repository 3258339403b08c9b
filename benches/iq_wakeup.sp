* iq_wakeup: I/Q pair, en rising after power-down, supply current and output levels
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg wake_pins delay=200n

* The RF source is quiet, so the outputs carry only their level and LO ripple
Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source amplitude=0
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

.control
set num_threads=1
save i(vdd) v(en) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)

* Starts from the operating point with en low
tran 25p 4.2u 0 25p
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en idd out_i_p out_i_n out_q_p out_q_n
.endc
.end
