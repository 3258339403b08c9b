* ------------------------------------------------------------------------------
* lo_coupling.spice  LO coupling and quad gate bias
* ------------------------------------------------------------------------------
.subckt lo_coupling in_p in_n out_p out_n bias vss

* Coupling capacitors
* 1 pF against about 50 fF of quad gates loses 0.4 dB of LO swing
XCP   out_p in_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN   out_n in_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Gate-bias resistors
* R_b (C_c + C_gate) is about 21 ns, under the 50 ns that the LO start allows
XRP   out_p bias vss sky130_fd_pr__res_high_po w=0.35 l=21
XRN   out_n bias vss sky130_fd_pr__res_high_po w=0.35 l=21

.ends lo_coupling
