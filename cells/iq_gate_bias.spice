* ------------------------------------------------------------------------------
* iq_gate_bias.spice  quad gate bias of the I/Q pair
* ------------------------------------------------------------------------------
.subckt iq_gate_bias vdd en tail_bias lo_bias rf_bias quad_bias vss

* Divider
* A held I or Q device has its gate at the bias plus 0.4 V and shares its side
* current, so it must stay out of triode: at lo_bias the quad kept 134 mV of
* Vds at ss, 85 C, 1.62 V, resistors high, and the gain fell to 3.76 dB.
* Two thirds of the way from lo_bias down to rf_bias gives the quad that room
* back and leaves the RF pair 220 mV over Vdsat at slow_cold. Eight and four
* units of one resistor. It carries about 0.4 uA of the lo_bias feed.
* Each unit carries its own contact head, so only whole units in series hold
* the ratio at exactly 8 to 4.
XRT1  lo_bias  upper1   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT2  upper1   upper2   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT3  upper2   upper3   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT4  upper3   upper4   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT5  upper4   upper5   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT6  upper5   upper6   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT7  upper6   upper7   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT8  upper7   quad_ref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB1  quad_ref lower1   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB2  lower1   lower2   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB3  lower2   lower3   vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB4  lower3   rf_bias  vss sky130_fd_pr__res_high_po w=0.35 l=50

* Feed mirror
* Four 3/4 fingers give about 4.1 uA at tt. The length of 4 holds the copies
* within 2 % while their drains sit 0.1 to 0.4 V apart (shift against pgate).
* At l=2 XNS fell 3 % short of a quarter of XNL and the tap rose 3.4 mV at
* fast_hot.
XNL   pgate tail_bias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=4
+     ad=1.74 as=2.61 pd=13.16 ps=19.74
XPD   pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4
+     ad=2.32 as=3.48 pd=17.16 ps=25.74
XPF   quad_bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4
+     ad=2.32 as=3.48 pd=17.16 ps=25.74

* Tap current return
* XMB draws one unit out of the divider tap and XPR puts one unit back, so the
* divider carries only their difference (under 20 nA, 2.5 mV at the tap)
XPR   quad_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS   shift tail_bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1
+     ad=0.87 as=0.87 pd=6.58 ps=6.58

* Level shift and follower
* quad_bias carries about 9 pF (XCB and four 2 pF LO couplings through their
* gate resistors), which the divider's 122 kohm alone took over 6 us to pull
* down from vdd after power-down. The PMOS follower XMO drives it instead and
* sinks hard while quad_bias is high. XMB sets its gate one Vgs under the tap
* at a quarter of XMO's current in one of its four fingers, so quad_bias
* follows the tap within 3 mV. Both bodies are on vdd with their sources at
* the same level, so the body effect cancels as well. They are lvt because
* the standard PMOS Vgs of about 1.1 V left XNS in triode. XMO's drain sits
* 0.5 V lower than XMB's, and l=3 keeps the offset this leaves under 2.3 mV
* at ss, 85 C (3.5 mV at l=2).
XMB   shift shift quad_ref vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3 nf=1
+     ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO   vss shift quad_bias vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=4
+     ad=1.74 as=2.61 pd=13.16 ps=19.74

* Feed stop
* With en low the mirror is off whatever tail_bias leaks. quad_bias then sits
* high, between XPF's leakage and XMO, and XMO pulls it down on wake-up.
XSF   pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decoupling
XCB   quad_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends iq_gate_bias
