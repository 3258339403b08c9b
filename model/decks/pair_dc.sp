* pair_dc: transconductor current against differential gate voltage
.include @HEADER@
@PAIR@

* Drains and tail gates at the held core's operating point
Vdp   drain_p 0 @DRAIN_V@
Vdn   drain_n 0 @DRAIN_V@
Vtail tail_bias 0 @TAIL_V@

* Gates about their bias, rf_n mirroring rf_p
Vcm   rf_mid 0 @RFG_V@
Vrfp  rf_p rf_mid 0
Ern   rf_n rf_mid rf_p rf_mid -1

* The degeneration resistor alone, 1 V across it
Vrs   rs_top 0 1
@RS@

Xpair rf_p rf_n drain_p drain_n tail_bias 0 transconductor

.control
set num_threads=1
dc vrfp -0.2 0.2 0.002
let gate = 2 * v(rf_p, rf_mid)
let current = i(vdn) - i(vdp)
set wr_singlescale
set wr_vecnames
wrdata pair_dc.dat gate current
let rs_ohm = 1 / abs(i(vrs)[0])
echo "rs_ohm = $&rs_ohm"
.endc
.end
