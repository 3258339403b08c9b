* ------------------------------------------------------------------------------
* iq_gate_bias.spice  quad gate bias of the I/Q pair
* ------------------------------------------------------------------------------
.subckt iq_gate_bias lo_bias rf_bias quad_bias vss

* Divider
* A held I or Q device has its gate at the bias plus 0.4 V and shares its side
* current, so it must stay out of triode: at lo_bias the quad kept 134 mV of
* Vds at ss, 85 C, 1.62 V, resistors high, and the gain fell to 3.76 dB.
* Two thirds of the way from lo_bias down to rf_bias gives the quad that room
* back and leaves the RF pair 220 mV over Vdsat at slow_cold. It carries about
* 0.4 uA of the lo_bias feed.
XRT   lo_bias quad_bias vss sky130_fd_pr__res_high_po w=0.35 l=400
XRB   quad_bias rf_bias vss sky130_fd_pr__res_high_po w=0.35 l=200

* Decoupling
XCB   quad_bias vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Estimated wire loads
CW_quad quad_bias vss 20f

.ends iq_gate_bias
