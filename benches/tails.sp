* tails: each tail current against 9 x iref, quad held
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* Quad held: lo_p side on
Vgp   gate_p lo_bias 0.4
Vgn   gate_n lo_bias -0.4

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

Xnext out_p out_n next_stage

* ------------------------------------------------------------------------------
* Bench-side copies of the load and degeneration resistors
* ------------------------------------------------------------------------------
* Same kit device and size as in mixer_loads and mixer_core, so each reads the
* corner's resistance. tests/test_bench_copies.py keeps the sizes equal.
Vrl   rl_top 0 1
XRL1  rl_top rl_mid 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
XRL2  rl_mid 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
Vrs   rs_top 0 1
XRS   rs_top 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9

.control
set num_threads=1
op
* 18 tail fingers against 2 reference fingers
let itail_nominal = 9 * 10u

let rload = 1 / (-i(vrl))
let rdeg  = 1 / (-i(vrs))

* With lo_p high, if_p carries the p-side RF drain and if_n the n side
let idrain_p = (v(vdd) - v(xdut.if_p)) / rload
let idrain_n = (v(vdd) - v(xdut.if_n)) / rload

* RS carries the difference of the two source nets
let irs = (v(xdut.xcore.src_p) - v(xdut.xcore.src_n)) / rdeg
let itail_p = idrain_p - irs
let itail_n = idrain_n + irs

let error_p = 100 * (itail_p - itail_nominal) / itail_nominal
let error_n = 100 * (itail_n - itail_nominal) / itail_nominal
echo "tail_error_pct = $&error_p"
echo "tail_error_pct = $&error_n"
.endc
.end
