* wakeup: en rising after power-down, current, levels, bias and gain
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg wake_pins delay=600n

* The RF runs at -40 dBm through the power-down, so the IF gain of each 0.5 us
* window shows when the circuit works again, not only its levels. The edge
* comes after one IF period of power-down, which the first window needs.
Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

* Maximum time step, set from the recorded comparison of make steps-transients
.param tmax = 100p
.csparam tmax = {tmax}

.control
set num_threads=1
save i(vdd) v(en) v(out_p) v(out_n) v(emf_p) v(emf_n) v(xdut.xpath.rf_bias) v(xdut.lo_bias)

* Starts from the operating point with en low
tran 25p 4.6u 0 $&tmax
linearize
let idd = -i(vdd)
let emf = v(emf_p) - v(emf_n)
let bias_rf = v(xdut.xpath.rf_bias)
let bias_lo = v(xdut.lo_bias)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en idd emf bias_rf bias_lo out_p out_n
.endc
.end
