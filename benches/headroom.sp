* headroom: RF pair saturation margin at the LO crossing
.include cells/mixer.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

* Both quad gates at lo_bias: each quad device carries half its side's current,
* and the RF drains sit lowest
Vgp   gate_p lo_bias 0
Vgn   gate_n lo_bias 0

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

Rout  out_p out_n 10k
Coutp out_p 0 1p
Coutn out_n 0 1p

.control
set num_threads=1
save all @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
op
let vds_p = v(xdut.xcore.drain_p) - v(xdut.xcore.src_p)
let vds_n = v(xdut.xcore.drain_n) - v(xdut.xcore.src_n)
let margin_p = 1000 * (vds_p - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = 1000 * (vds_n - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "rf_sat_margin_mv = $&margin_p"
echo "rf_sat_margin_mv = $&margin_n"
.endc
.end
