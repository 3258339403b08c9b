* powerdown: supply current with en low, reference apart, LO stopped, RF on
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
* The reference has a supply of its own, so that i(Vdd) is the mixer's alone
* and no 10 uA has to be taken off a reading of a few nA
Vref  vref 0 {vdd}
Iref  vref iref 10u
Xmode en hg mode_pins run=0

* The LO is stopped, as its synthesizer sleeps with the receiver
Xlo   lo_p lo_n lo_drive swing=0
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

.control
set num_threads=1
option reltol=1e-5
save i(vdd) v(iref) v(xdut.xpath.tail_bias) v(xdut.xpath.sink_bias) v(xdut.xpath.rf_bias) v(xdut.lo_bias)
+ v(out_p) v(out_n)

* The operating point is taken with en low, then 40 whole LO periods are
* averaged at the end of 0.5 us
tran 50p 0.5u 0 25p
meas tran idd avg i(vdd) from=400.25n to=500n
meas tran iref_v avg v(iref) from=400.25n to=500n
meas tran tail_v avg v(xdut.xpath.tail_bias) from=400.25n to=500n
meas tran sink_v avg v(xdut.xpath.sink_bias) from=400.25n to=500n
meas tran rf_v avg v(xdut.xpath.rf_bias) from=400.25n to=500n
meas tran lo_v avg v(xdut.lo_bias) from=400.25n to=500n
meas tran out_v avg v(out_p) from=400.25n to=500n

let idd_na = -1e9 * idd
let iref_mv = 1e3 * iref_v
let tail_bias_mv = 1e3 * tail_v
let sink_bias_mv = 1e3 * sink_v
let rf_bias_mv = 1e3 * rf_v
let lo_bias_mv = 1e3 * lo_v
let out_mv = 1e3 * out_v
echo "idd_na = $&idd_na"
echo "iref_mv = $&iref_mv"
echo "tail_bias_mv = $&tail_bias_mv"
echo "sink_bias_mv = $&sink_bias_mv"
echo "rf_bias_mv = $&rf_bias_mv"
echo "lo_bias_mv = $&lo_bias_mv"
echo "out_mv = $&out_mv"
.endc
.end
