* ------------------------------------------------------------------------------
* rf_coupling.spice  RF input coupling and gate bias
* ------------------------------------------------------------------------------
.subckt rf_coupling in_p in_n out_p out_n bias vss

* Coupling capacitors
* 2 pF is 200 ohm at 403 MHz against a gate of about 10 kohm. Top plate on the gate.
XCP   out_p in_p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCN   out_n in_n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Gate-bias resistors
* 20 kohm with 2 pF gives 40 ns, well inside the 0.5 us settling
XRP   out_p bias vss sky130_fd_pr__res_high_po w=0.35 l=21
XRN   out_n bias vss sky130_fd_pr__res_high_po w=0.35 l=21

.ends rf_coupling
