* ------------------------------------------------------------------------------
* iq_lo_coupling.spice  LO coupling and gate bias of one I/Q quad
* ------------------------------------------------------------------------------
.subckt iq_lo_coupling in_p in_n out_p out_n bias vss

* Coupling capacitors
* Each phase drives two quad devices of 1.5/0.5 fingers, nearly seven times the
* gate area of the single mixer's, so 2 pF keeps the swing that 1 pF keeps there
XCP   out_p in_p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN   out_n in_n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Gate-bias resistors
* R_b (C_c + C_gate) is about 42 ns, under the 50 ns that the LO start allows
XRP   out_p bias vss sky130_fd_pr__res_high_po w=0.35 l=21
XRN   out_n bias vss sky130_fd_pr__res_high_po w=0.35 l=21

.ends iq_lo_coupling
