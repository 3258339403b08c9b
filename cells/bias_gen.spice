* ------------------------------------------------------------------------------
* bias_gen.spice  reference mirror, gate-bias replicas and power-down
* ------------------------------------------------------------------------------
.subckt bias_gen vdd iref en tail_bias sink_bias rf_bias lo_bias vss

* Reference diode
* Two unit fingers of 6/1 take the 10 uA reference, 5 uA a finger as in every sink
XMR   iref iref vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* Tail and sink gate lines
* Separate RC lines keep follower kickback off the tail gates
XRT   iref tail_bias vss sky130_fd_pr__res_high_po w=0.35 l=50
XCT   tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XRS   iref sink_bias vss sky130_fd_pr__res_high_po w=0.35 l=50
XCS   sink_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Replica feed
* One unit finger sinks 5 uA from a PMOS diode, mirrored 1:1 into each replica.
* The 8/1 mirrors saturate near 0.13 V, so the lo_bias feed stays out of triode
* at 1.62 V with lo_bias at its highest: 374 mV over Vdsat at tt, 82 mV at the
* worst crossing (ss, 85 C, 1.62 V; doc/crossings.rst).
XMF   feed tail_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1
+     ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP0  feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1  rf_bias feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2  lo_bias feed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
+     ad=2.32 as=2.32 pd=16.58 ps=16.58

* RF gate replica
* One RF-pair finger at 5 uA on a long NMOS in triode. Its gate on rf_bias makes
* the drop track the tails' saturation voltage rather than the poly corner,
* so the tail drains sit 0.16 to 0.27 V over the corners and crossings
* (oppoint bench, doc/crossings.rst).
XMRF  rf_bias rf_bias rf_src vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1
+     ad=0.22 as=0.22 pd=2.08 ps=2.08
XMR1  rf_src rf_bias rf_cut vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR1  rf_cut en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO gate replica
* One quad finger at 5 uA, its source raised by a second triode NMOS to about
* the RF drain level, so its body effect matches the quad's at the crossing
XMLO  lo_bias lo_bias lo_src vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1
+     ad=0.22 as=0.22 pd=2.08 ps=2.08
XMR2  lo_src lo_bias lo_cut vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR2  lo_cut en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decoupling
XCRF  rf_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCLO  lo_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Enable inverter
* Half-micron channels keep the off NMOS leakage in power-down to picoamps. It
* drives only the two line switches, so its edge is short against the wake-up.
XINP  en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN  en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Line switches
* With the tail and sink lines at vss, XRT and XRS draw the 10 uA reference
* from iref, which sits at 0.23 to 0.28 V, below the diode's threshold. So the
* reference is steered to vss through XSWT and XSWS, away from the mirrors,
* and needs no switch of its own. Each carries about 5 uA and holds its line
* at 11 to 17 mV (powerdown bench, schematic, four corners).
XSWT  tail_bias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWS  sink_bias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica line switches
* rf_bias and lo_bias are held at vdd in power-down, and XCR1 and XCR2 cut
* their replicas from vss. On wake-up each replica diode pulls its line down
* with far more than its 5 uA, where the 5 uA feed took 1.0 us to charge
* rf_bias and its 4 pF of RF coupling up from vss. Wake-up fell from 1.69 to
* 2.42 us to 0.81 to 1.11 us, and the I/Q pair's from up to 4.08 us to 1.18 us
* (wakeup benches, schematic, four corners). A line left floating would wake
* from a level set by leakage alone. The cut switches add about 3 mV to both
* lines. With the LO running in power-down the quad gates swing about vdd,
* but the quad channels sit at the IF nodes' level (vdd), so the oxide sees
* only the LO swing.
XSWR  rf_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWL  lo_bias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feed stop
* Pulls the PMOS diode to vdd, so both replica feeds are off whatever
* tail_bias leaks
XSWF  feed en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gen
