* ------------------------------------------------------------------------------
* bias_gen.spice  reference mirror and gate-bias replicas
* ------------------------------------------------------------------------------
.subckt bias_gen vdd iref tail_bias sink_bias rf_bias lo_bias vss

* Reference diode
* Two unit fingers of 6/1 take the 10 uA reference, 5 uA a finger as in every sink
XMR   iref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=0.58 ps=13.16

* Tail and sink gate lines
* Separate RC lines keep follower kickback off the tail gates
XRT   iref tail_bias vss sky130_fd_pr__res_high_po w=0.35 l=50
XCT   tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRS   iref sink_bias vss sky130_fd_pr__res_high_po w=0.35 l=50
XCS   sink_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Replica feed
* One unit finger sinks 5 uA from a PMOS diode, mirrored 1:1 into each replica.
* PMOS is used here alone, because the replicas need current sourced from vdd.
XMF   feed tail_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1
+     ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP0  feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  rf_bias feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2  lo_bias feed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58

* RF gate replica
* One RF-pair finger on R1. The finger runs at half the pair's density, so R1
* carries 0.31 V to hold the tail drains near 0.25 V.
XMRF  rf_bias rf_bias rf_src vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1
+     ad=0.22 as=0.22 pd=2.08 ps=2.08
XR1   rf_src vss vss sky130_fd_pr__res_high_po w=0.35 l=63

* LO gate replica
* One quad finger at its crossing density (5 uA). R2 raises its source by 0.45 V,
* so its body effect and the RF drain level at the crossing match the quad's.
XMLO  lo_bias lo_bias lo_src vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1
+     ad=0.22 as=0.22 pd=2.08 ps=2.08
XR2   lo_src vss vss sky130_fd_pr__res_high_po w=0.35 l=96

* Decoupling
XCRF  rf_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLO  lo_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Estimated wire loads
CW_tail tail_bias vss 20f
CW_sink sink_bias vss 20f

.ends bias_gen
