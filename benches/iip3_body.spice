* ------------------------------------------------------------------------------
* iip3_body.spice  two-tone run of the iip3 and hg_iip3 benches
* ------------------------------------------------------------------------------
* The including deck sets the mode pins.

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_two_tone
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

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
save v(out_p) v(out_n) v(emf_p) v(emf_n)
set wr_singlescale
set wr_vecnames

* -30 dBm a tone, the stimulus default
tran 50p 1.5u 0.5u $&tmax
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip3_low.dat out emf

* 6 dB up: -24 dBm a tone
alterparam rf_two_tone amplitude = 28.218m
reset
* reset returns reltol to its default and forgets the saved vectors, so both
* are set again
option reltol=$&tolerance
save v(out_p) v(out_n) v(emf_p) v(emf_n)
tran 50p 1.5u 0.5u $&tmax
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip3_high.dat out emf
.endc
