* wakeup: en rising after power-down, supply current and output levels
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg wake_pins delay=200n

* The RF source is quiet, so the outputs carry only their level and LO ripple
Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source amplitude=0
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

.control
set num_threads=1
save i(vdd) v(en) v(out_p) v(out_n)

* Starts from the operating point with en low
tran 25p 4.2u 0 25p
linearize
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en idd out_p out_n
.endc
.end
