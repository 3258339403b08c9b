* ------------------------------------------------------------------------------
* if_follower.spice  deep-n-well source follower for the IF output
* ------------------------------------------------------------------------------
.subckt if_follower vdd in out sink_bias vss

* Follower
* In deep n-well with body tied to source, so no body effect. 8 fingers of 5/0.5
* (20 um2) near weak inversion at 45 uA keep Vgs low and the threshold mismatch small.
XMF  vdd in out out sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+    ad=5.80 as=7.25 pd=4.64 ps=15.80

* Sink
* 9 unit fingers of 6/1 on the sink line, 5 uA a finger as in the tails. 45 uA
* carries the two-tone IF at -24 dBm into 5 kohm and 1 pF with room to spare.
* The sink sits 557 mV over Vdsat at tt and 282 mV at the lowest crossing
* (ss, 85 C, 1.62 V, resistors high; oppoint bench, doc/crossings.rst).
XMS  out sink_bias vss vss sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+    ad=8.70 as=8.70 pd=62.90 ps=62.90

.ends if_follower
