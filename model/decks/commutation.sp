* commutation: transconductor and switching pairs switched by the LO at the gates
.include @HEADER@
@CORE@

* The held core's operating point, a small RF tone on the gates
Vifp  if_p 0 @IF_V@
Vifn  if_n 0 @IF_V@
Vtail tail_bias 0 @TAIL_V@
Vrfp  rf_p 0 SIN(@RFG_V@ 0.5m 403e6)
Vrfn  rf_n 0 SIN(@RFG_V@ -0.5m 403e6)

* The LO as it arrives at the gates, its odd harmonics in series on lo_bias
Vcm   lo_mid 0 @LO_BIAS_V@
@LO_SOURCES@

Xcore rf_p rf_n lo_p lo_n if_p if_n tail_bias 0 model_core

.control
set num_threads=1
option reltol=1e-5
save i(vifp) i(vifn) v(rf_p) v(rf_n)
tran 50p 1.5u 0.5u 25p
linearize
let out = i(vifp) - i(vifn)
let rf = v(rf_p) - v(rf_n)
set wr_singlescale
set wr_vecnames
wrdata commutation.dat out rf
echo "commutation_done = 1"
.endc
.end
