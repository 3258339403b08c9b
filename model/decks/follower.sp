* follower: IF buffer gain into the next stage at 2 MHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* Follower inputs at the held IF level, 1 V differential
Vinp  in_p 0 dc @IF_V@ ac 0.5
Vinn  in_n 0 dc @IF_V@ ac 0.5 180

Xbias vdd iref en tail_bias sink_bias rf_bias lo_bias 0 bias_gen
Xfolp vdd in_p out_p sink_bias 0 if_follower
Xfoln vdd in_n out_n sink_bias 0 if_follower
Xnext out_p out_n next_stage

.control
set num_threads=1
save all @SAVES@
op
let follower_gm_ms = 1000 * (@FOLLOWER_GM@)
let sink_gm_ms = 1000 * (@SINK_GM@)
echo "follower_gm_ms = $&follower_gm_ms"
let out_mv = 1000 * v(out_p)
let sink_bias_mv = 1000 * v(sink_bias)
echo "sink_gm_ms = $&sink_gm_ms"
echo "out_mv = $&out_mv"
echo "sink_bias_mv = $&sink_bias_mv"

ac lin 1 2e6 2e6
let follower_transfer = mag(v(out_p) - v(out_n))
echo "follower_transfer = $&follower_transfer"
.endc
.end
