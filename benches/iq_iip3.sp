* iq_iip3: I/Q pair, two tones at 403 and 404 MHz, at -30 and -24 dBm each
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_two_tone
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* Maximum time step, set from the recorded comparison of make steps
.param tmax = 20p
.csparam tmax = {tmax}
* Relative tolerance, from the recorded comparison of make steps-transients
.param tolerance = 1e-4
.csparam tolerance = {tolerance}

.control
set num_threads=1
* IM3 lies 40 to 56 dB under the IF tones, and moved 0.004 dB at most from 1e-5 to 1e-4
option reltol=$&tolerance
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
set wr_singlescale
set wr_vecnames

* -30 dBm a tone, the stimulus default
tran 50p 1.5u 0.5u $&tmax
linearize
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let emf   = v(emf_p) - v(emf_n)
wrdata iq_iip3_low.dat out_i out_q emf

* 6 dB up: -24 dBm a tone
alterparam rf_two_tone amplitude = 28.218m
reset
* reset returns reltol to its default and forgets the saved vectors, so both
* are set again
option reltol=$&tolerance
save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(emf_p) v(emf_n)
tran 50p 1.5u 0.5u $&tmax
linearize
let out_i = v(out_i_p) - v(out_i_n)
let out_q = v(out_q_p) - v(out_q_n)
let emf   = v(emf_p) - v(emf_n)
wrdata iq_iip3_high.dat out_i out_q emf
.endc
.end
