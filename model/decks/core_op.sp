* core_op: held core operating point and RF coupling transfer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer.spice
.include @ROOT@/benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* Quad held in one switched state, as the LO holds it between edges
Vgp   gate_p lo_bias 0.4
Vgn   gate_n lo_bias -0.4

* 1 V differential EMF for the RF transfer
Vrfp  emf_p 0 dc 0 ac 0.5
Vrfn  emf_n 0 dc 0 ac 0.5 180
Rrfp  emf_p rf_p 50
Rrfn  emf_n rf_n 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path
Xnext out_p out_n next_stage

.control
set num_threads=1
save all @SAVES@
op
@SIDES@
let if_mv = 1000 * v(xdut.if_p)
let lo_bias_mv = 1000 * v(lo_bias)
let src_mv = 1000 * v(xdut.xcore.src_p)
let rfg_mv = 1000 * v(xdut.rfg_p)
let tail_bias_mv = 1000 * v(xdut.tail_bias)
let drain_mv = 1000 * v(xdut.xcore.drain_p)
echo "rf_gm_p_ms = $&rf_gm_p_ms"
echo "rf_gm_n_ms = $&rf_gm_n_ms"
echo "rf_id_p_ua = $&rf_id_p_ua"
echo "rf_id_n_ua = $&rf_id_n_ua"
echo "if_mv = $&if_mv"
echo "lo_bias_mv = $&lo_bias_mv"
echo "src_mv = $&src_mv"
echo "rfg_mv = $&rfg_mv"
echo "tail_bias_mv = $&tail_bias_mv"
echo "drain_mv = $&drain_mv"

ac lin 1 403e6 403e6
let rf_transfer = mag(v(xdut.rfg_p) - v(xdut.rfg_n))
echo "rf_transfer = $&rf_transfer"
.endc
.end
