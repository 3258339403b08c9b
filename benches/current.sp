* current: mean rail current over one IF period, mixing
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

.control
set num_threads=1
save i(vdd) v(vdd)

* 0.2 us settles the bias lines, then exactly one 2 MHz period
tran 50p 0.7u 0.2u 25p
meas tran idd avg i(vdd) from=0.2u to=0.7u
let idd_ua = -1e6 * idd
let power_mw = 1e3 * idd_ua * 1e-6 * v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
