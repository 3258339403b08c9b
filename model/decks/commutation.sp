* commutation: switching pairs driven by a bench current at the operating point's Gm
.include @HEADER@
@CORE@

* The held core's operating point; the RF gates stay at their bias, so the
* transconductor only sets the DC current and loads the drain nodes
Vifp  if_p 0 @IF_V@
Vifn  if_n 0 @IF_V@
Vtail tail_bias 0 @TAIL_V@
Vrfp  rf_p 0 @RFG_V@
Vrfn  rf_n 0 @RFG_V@

* 10 mV differential gate tone, about the gate level of the mix bench at
* -40 dBm, turned into drain current by Gm of the model's equation, half on
* each side in anti-phase. At 1 mV the switching efficiency moved by up to
* 0.08 dB for a 6 % change of drive, which points at the solver's tolerance.
Vrf   rf 0 SIN(0 10m 403e6)
Gsp   feed_p 0 rf 0 @HALF_GM@
Gsn   0 feed_n rf 0 @HALF_GM@
Vsp   drain_p feed_p 0
Vsn   drain_n feed_n 0

* The LO as it arrives at the gates, its odd harmonics in series on lo_bias
Vcm   lo_mid 0 @LO_BIAS_V@
@LO_SOURCES@

* High-gain switch gate, 0 or the supply
Vhg   hg 0 @HG_V@

Xcore rf_p rf_n lo_p lo_n if_p if_n tail_bias hg 0 drain_p drain_n model_core

.control
set num_threads=1
option reltol=1e-5
save i(vifp) i(vifn) i(vsp) i(vsn)
tran 50p 1.5u 0.5u 25p
linearize
let out = i(vifp) - i(vifn)
let drive = i(vsp) - i(vsn)
set wr_singlescale
set wr_vecnames
wrdata commutation.dat out drive
echo "commutation_done = 1"
.endc
.end
