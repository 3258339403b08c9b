* iip2: two tones at 403 and 404.5 MHz, at -34 and -30 dBm each, over 2 us
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* The 1.5 MHz spacing puts IM2 at 1.5 MHz and IM3 at 0.5 and 5 MHz, off the
* IF tones at 2 and 3.5 MHz, so the window is 2 us for 0.5 MHz bins.
* The LO start moves lo_bias and rf_bias by about 2 mV, which settle over
* about 1 us and meanwhile leak the IF tones into the IM2 bin (-116 dBV at
* -30 dBm from 0.5 us, against about -139 dBV settled), so the window
* starts at 1.5 us, not 0.5 us as in the other benches.
Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_two_tone freq2=404.5e6
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

* Maximum time step, set from the recorded comparison of make steps
.param tmax = 5p
.csparam tmax = {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Lower level, for the slopes: -34 dBm a tone. From -30 to -24 dBm the
* extracted core's IM2 grew 2.99 dB/dB, as higher even orders reach its bin,
* so the second level lies under the reference, not 6 dB over it as in iip3.
alterparam rf_two_tone amplitude = 8.9231m
reset
* IM2 lies up to 120 dB under the IF tones, so reltol is 1e-5. The option and
* the saved vectors go after each reset, because reset returns reltol to its
* default and forgets the save list (every node of a 5 ps run took 4 GB)
option reltol=1e-5
save v(out_p) v(out_n) v(emf_p) v(emf_n)
tran 50p 3.5u 1.5u $&tmax
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip2_low.dat out emf

* Reference level, where the figures are taken: -30 dBm a tone
alterparam rf_two_tone amplitude = 14.142m
reset
option reltol=1e-5
save v(out_p) v(out_n) v(emf_p) v(emf_n)
tran 50p 3.5u 1.5u $&tmax
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip2_high.dat out emf
.endc
.end
