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

* ------------------------------------------------------------------------------
* Bench-side copies
* ------------------------------------------------------------------------------
* Copies of XM1 and XMT1 (cells/mixer_core.spice), of one replica feed XMP1 or
* XMP2 (cells/bias_gen.spice) and of the sink XMS (cells/if_follower.spice),
* outside the circuit. Each is set to its device's operating point, so the
* figures read the same on the schematic and on drawn cells, whose fingers
* are separate devices with numbered names.
Vpd   pair_d 0 0
Vpg   pair_g 0 0
Vps   pair_s 0 0
XPAIR pair_d pair_g pair_s 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+     ad=1.74 as=1.96 pd=16.64 ps=18.72

Vtd   tail_d 0 0
Vtg   tail_g 0 0
XTAIL tail_d tail_g 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80

Vfg   feed_g 0 0
Vfrd  feed_rf_d 0 0
Vfld  feed_lo_d 0 0
XFRF  feed_rf_d feed_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XFLO  feed_lo_d feed_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

Vsd   sink_d 0 0
Vsg   sink_g 0 0
XSINK sink_d sink_g 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90

.control
set num_threads=1
op

* each copy's terminals at its device's levels, then the copies' own point
let pair_d = v(xdut.xcore.drain_p)
let pair_g = v(xdut.rfg_p)
let pair_s = v(xdut.xcore.src_p)
let tail_g = v(xdut.tail_bias)
let feed_g = v(xdut.xbias.feed)
let feed_rf = v(xdut.rf_bias)
let feed_lo = v(lo_bias)
let sink_d = v(out_p)
let sink_g = v(xdut.sink_bias)
alter vpd dc = pair_d
alter vpg dc = pair_g
alter vps dc = pair_s
alter vtd dc = pair_s
alter vtg dc = tail_g
alter vfg dc = feed_g
alter vfrd dc = feed_rf
alter vfld dc = feed_lo
alter vsd dc = sink_d
alter vsg dc = sink_g
op

let rdeg = 1 / (-i(vrs))
let gm = @m.xpair.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xpair.msky130_fd_pr__nfet_01v8[id]
let rf_gm_ms = 1000 * gm
let rf_gmid = gm / id
let degeneration = 1 + gm * rdeg / 2
let rs_ohm = rdeg
let tail_drain_mv = 1000 * v(xdut.xcore.src_p)
let tail_margin_mv = 1000 * (v(xdut.xcore.src_p) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let feed_rf_margin_mv = 1000 * (v(vdd) - v(xdut.rf_bias) - abs(@m.xfrf.msky130_fd_pr__pfet_01v8[vdsat]))
let feed_lo_margin_mv = 1000 * (v(vdd) - v(lo_bias) - abs(@m.xflo.msky130_fd_pr__pfet_01v8[vdsat]))
let feed_lo_ua = 1e6 * @m.xflo.msky130_fd_pr__pfet_01v8[id]
let rf_bias_mv = 1000 * v(xdut.rf_bias)
let lo_bias_mv = 1000 * v(lo_bias)
let if_mv = 1000 * v(xdut.if_p)
let out_mv = 1000 * v(out_p)
let iref_mv = 1000 * v(iref)
let sink_margin_mv = 1000 * (v(out_p) - @m.xsink.msky130_fd_pr__nfet_01v8[vdsat])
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
