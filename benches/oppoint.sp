* oppoint: operating point of the RF pair and the replica feeds, quad at the crossing
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins
Vgp   gate_p lo_bias 0
Vgn   gate_n lo_bias 0
Rrfp  rf_p 0 50
Rrfn  rf_n 0 50
Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path
Xnext out_p out_n next_stage
Vrs   rs_top 0 1
XRS   rs_top 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9

.control
set num_threads=1
op
let rdeg = 1 / (-i(vrs))
let gm = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let rf_gm_ms = 1000 * gm
let rf_gmid = gm / id
let degeneration = 1 + gm * rdeg / 2
let rs_ohm = rdeg
let tail_drain_mv = 1000 * v(xdut.xcore.src_p)
let tail_margin_mv = 1000 * (v(xdut.xcore.src_p) - @m.xdut.xcore.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let feed_rf_margin_mv = 1000 * (v(vdd) - v(xdut.rf_bias) - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
let feed_lo_margin_mv = 1000 * (v(vdd) - v(lo_bias) - abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
let feed_lo_ua = 1e6 * @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let rf_bias_mv = 1000 * v(xdut.rf_bias)
let lo_bias_mv = 1000 * v(lo_bias)
let if_mv = 1000 * v(xdut.if_p)
let out_mv = 1000 * v(out_p)
let iref_mv = 1000 * v(iref)
let sink_margin_mv = 1000 * (v(out_p) - @m.xdut.xfolp.xms.msky130_fd_pr__nfet_01v8[vdsat])
echo "rf_gm_ms = $&rf_gm_ms"
echo "rf_gmid = $&rf_gmid"
echo "degeneration = $&degeneration"
echo "rs_ohm = $&rs_ohm"
echo "tail_drain_mv = $&tail_drain_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "feed_rf_margin_mv = $&feed_rf_margin_mv"
echo "feed_lo_margin_mv = $&feed_lo_margin_mv"
echo "feed_lo_ua = $&feed_lo_ua"
echo "rf_bias_mv = $&rf_bias_mv"
echo "lo_bias_mv = $&lo_bias_mv"
echo "if_mv = $&if_mv"
echo "out_mv = $&out_mv"
echo "iref_mv = $&iref_mv"
echo "sink_margin_mv = $&sink_margin_mv"
.endc
.end
