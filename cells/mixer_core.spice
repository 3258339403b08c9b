* ------------------------------------------------------------------------------
* mixer_core.spice  split-tail degenerated Gilbert core
* ------------------------------------------------------------------------------
.subckt mixer_core rf_p rf_n lo_p lo_n if_p if_n tail_bias hg vss

* RF pair
* 16 fingers of 0.75/0.15 at 90 uA, 5.6 uA a finger, near the replica's 5 uA.
* Simulated gm/ID 13.98 and gm 1.18 mS at tt, 15.07 and 1.26 mS at slow_cold,
* 13.12 and 1.12 mS at fast_hot (oppoint bench, doc/crossings.rst)
XM1  drain_p rf_p src_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+    ad=1.74 as=1.96 pd=16.64 ps=18.72
XM2  drain_n rf_n src_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+    ad=1.74 as=1.96 pd=16.64 ps=18.72

* Split-tail degeneration
* No DC flows in RS, so it costs no headroom. Simulated 587 ohm and D = 1.35 at
* tt (653 ohm and 1.41 at slow_cold, 519 ohm and 1.29 at fast_hot). D is chosen
* from make sweep-degeneration (doc/degeneration.rst), where the gain and IIP3
* targets keep about 2 dB of margin each.
XRS  src_p src_n vss sky130_fd_pr__res_high_po w=2.85 l=3.9

* High-gain switch
* Across the whole of RS, so with hg high D falls close to 1. 20 um gives a
* step of 2.00 dB at ss_hot_low, where D is lowest and the switch is weakest
* (2.00 to 2.93 dB over the four corners), with hg IIP3 at -9.04 dBm at
* slow_cold (hg_mix and hg_iip3 benches, extracted core). Five fingers put each
* source net on three columns, one of them an end, the same load on both sides.
XSW  src_p hg src_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5
+    ad=3.48 as=3.48 pd=25.74 ps=25.74

* Tail sinks
* 18 unit fingers of 6/1 each, 5 uA a finger, mirrored from the 2-finger
* reference in bias_gen (9:1). Drains at 213 mV at tt, 84 mV over Vdsat at
* the worst crossing (ff, -20 C, 1.62 V; doc/crossings.rst)
XMT1 src_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+    ad=15.66 as=17.40 pd=113.22 ps=125.80
XMT2 src_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+    ad=15.66 as=17.40 pd=113.22 ps=125.80

* Switching quad
* 10 fingers of 0.75/0.15, 4.5 uA a finger at the LO crossing
XQ1  if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+    ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ2  if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+    ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ3  if_n lo_p drain_n vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+    ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ4  if_p lo_n drain_n vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+    ad=1.09 as=1.31 pd=10.40 ps=12.48

.ends mixer_core
