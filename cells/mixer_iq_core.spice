* ------------------------------------------------------------------------------
* mixer_iq_core.spice  shared transconductor with I and Q quads
* ------------------------------------------------------------------------------
.subckt mixer_iq_core rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n
+ tail_bias hg vss

* RF pair
* As mixer_core: 16 fingers of 0.75/0.15 at 90 uA a side
XM1  drain_p rf_p src_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+    ad=1.74 as=1.96 pd=16.64 ps=18.72
XM2  drain_n rf_n src_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+    ad=1.74 as=1.96 pd=16.64 ps=18.72

* Split-tail degeneration
* As mixer_core: D = 1.35 at tt
XRS  src_p src_n vss sky130_fd_pr__res_high_po w=2.85 l=3.9

* High-gain switch
* As mixer_core: 20 um across the whole of RS
XSW  src_p hg src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5
+    ad=3.48 as=3.48 pd=25.74 ps=25.74

* Tail sinks
* As mixer_core: 18 unit fingers of 6/1 a side, 9:1 from the reference
XMT1 src_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+    ad=15.66 as=17.40 pd=113.22 ps=125.80
XMT2 src_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+    ad=15.66 as=17.40 pd=113.22 ps=125.80

* I quad
* One I and one Q device conduct on each side between LO edges, so each takes
* half the side current, 4.5 uA a finger. Their split follows their mismatch,
* which the held average does not cancel. Long fingers of 1.5/0.5 lower both
* the threshold mismatch and gm/ID: 0.75/0.15 fingers left about 60 mV of
* offset at 3 sigma on the extracted core (doc/design_notes.rst).
XQI1 if_i_p lo_i_p drain_p vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQI2 if_i_n lo_i_n drain_p vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQI3 if_i_n lo_i_p drain_n vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQI4 if_i_p lo_i_n drain_n vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48

* Q quad
* Same devices, driven a quarter LO period later
XQQ1 if_q_p lo_q_p drain_p vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQQ2 if_q_n lo_q_n drain_p vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQQ3 if_q_n lo_q_p drain_n vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48
XQQ4 if_q_p lo_q_n drain_n vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+    ad=2.18 as=2.61 pd=17.90 ps=21.48

.ends mixer_iq_core
