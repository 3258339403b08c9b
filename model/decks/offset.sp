* offset: mismatch of the load pair and the follower pair, one draw a copy
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/stimulus.spice
.param MC_MM_SWITCH=1

Vdd   vdd 0 {vdd}
Vif   if_dc 0 @IF_V@
Vsink sink_bias 0 @SINK_V@

@COPIES@

.control
set num_threads=1
op
@MEASURES@
.endc
.end
