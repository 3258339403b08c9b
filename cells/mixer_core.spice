* ------------------------------------------------------------------------------
* mixer_core.spice  split-tail degenerated Gilbert core
* ------------------------------------------------------------------------------
.subckt mixer_core rf_p rf_n lo_p lo_n if_p if_n tail_bias vss

* RF pair
* 8 fingers of 0.75/0.15 at 80 uA: gm/ID near 14, gm about 1.1 mS
XM1  drain_p rf_p src_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30
XM2  drain_n rf_n src_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30

* Split-tail degeneration
* No DC flows in RS, so it costs no headroom. RS/2 = 0.6/gm sets D = 1 + gm RS/2 near 1.6.
XRS  src_p src_n vss sky130_fd_pr__res_high_po w=2 l=5.2

* Tail sinks
* 16 unit fingers of 6/1 each, 5 uA a finger, mirrored from the 2-finger reference
* in bias_gen (8:1). L = 1 for output resistance and matching.
XMT1 src_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16
+    ad=13.92 as=15.66 pd=9.28 ps=21.72
XMT2 src_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16
+    ad=13.92 as=15.66 pd=9.28 ps=21.72

* Switching quad
* 8 fingers of 0.75/0.15: 5 uA a finger at the LO crossing, as the lo_bias replica
XQ1  if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30
XQ2  if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30
XQ3  if_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30
XQ4  if_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=8
+    ad=0.87 as=1.09 pd=4.64 ps=6.30

* Estimated wire loads
CW_src_p   src_p   vss 6f
CW_src_n   src_n   vss 6f
CW_drain_p drain_p vss 8f
CW_drain_n drain_n vss 8f
CW_lo_p    lo_p    vss 10f
CW_lo_n    lo_n    vss 10f
CW_if_p    if_p    vss 8f
CW_if_n    if_n    vss 8f

.ends mixer_core
