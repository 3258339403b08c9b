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
XRT   lo_bias quad_ref vss sky130_fd_pr__res_high_po w=0.35 l=400
XRB   quad_ref rf_bias vss sky130_fd_pr__res_high_po w=0.35 l=200

* Feed mirror
* Four tail-density units at l=2 give about 3.2 uA at tt
XNL   pgate tail_bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=4
+     ad=0.87 as=1.16 pd=7.16 ps=9.58
XPD   pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4
+     ad=1.16 as=1.45 pd=9.16 ps=11.58
XPF   quad_bias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4
+     ad=1.16 as=1.45 pd=9.16 ps=11.58

* Tap current return
* XMB draws one unit out of the divider tap and XPR puts one unit back, so the
* divider carries only their difference (under 25 nA, 3 mV at the tap)
XPR   quad_ref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS   shift tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1
+     ad=0.435 as=0.435 pd=3.58 ps=3.58

* Level shift and follower
* quad_bias carries about 9 pF (XCB and four 2 pF LO couplings through their
* gate resistors), which the divider's 122 kohm alone took over 6 us to pull
* down from vdd after power-down. The PMOS follower XMO drives it instead and
* sinks hard while quad_bias is high. XMB sets its gate one Vgs under the tap
* at a quarter of XMO's current in one of its four fingers, so quad_bias
* follows the tap within 3 mV. Both bodies are on vdd with their sources at
* the same level, so the body effect cancels as well. They are lvt because
* the standard PMOS Vgs of about 1.1 V left XNS in triode.
XMB   shift shift quad_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1
+     ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO   vss shift quad_bias vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=4
+     ad=1.16 as=1.45 pd=9.16 ps=11.58

* Feed stop
* With en low the mirror is off whatever tail_bias leaks. quad_bias then sits
* high, between XPF's leakage and XMO, and XMO pulls it down on wake-up.
XSF   pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+     ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decoupling
XCB   quad_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends iq_gate_bias
