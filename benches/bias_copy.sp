* bias_copy: bias_gen alone, tail current that a copy of one tail takes
* ------------------------------------------------------------------------------
* Supply, reference and mode
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

* en held high, so the block runs
Xdut  vdd iref vdd tail_bias sink_bias rf_bias lo_bias 0 bias_gen

* ------------------------------------------------------------------------------
* Loads: the tail and sink gates that the lines drive
* ------------------------------------------------------------------------------
* One tail of mixer_core, its drain at the 0.25 V that the RF replica sets
Vtail tail_drain 0 0.25
XT    tail_drain tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80

* The two follower sinks of if_follower, drains at the output level
Vout  out 0 0.65
XSp   out sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XSn   out sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90

.control
set num_threads=1
op
let copy_ua = -1e6 * i(vtail)
let sink_ua = -0.5e6 * i(vout)
let iref_mv = 1e3 * v(iref)
let tail_bias_mv = 1e3 * v(tail_bias)
let rf_bias_mv = 1e3 * v(rf_bias)
let lo_bias_mv = 1e3 * v(lo_bias)
echo "copy_ua = $&copy_ua"
echo "sink_ua = $&sink_ua"
echo "iref_mv = $&iref_mv"
echo "tail_bias_mv = $&tail_bias_mv"
echo "rf_bias_mv = $&rf_bias_mv"
echo "lo_bias_mv = $&lo_bias_mv"
.endc
.end
