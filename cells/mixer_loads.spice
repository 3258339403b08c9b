* ------------------------------------------------------------------------------
* mixer_loads.spice  poly load resistors of the quad
* ------------------------------------------------------------------------------
.subckt mixer_loads vdd if_p if_n vss

* Loads
* 6 kohm at 1.41 um width: each side's tail current (about 85 uA) puts the IF
* at 1.295 V at tt, 1.018 V at the lowest crossing (oppoint bench,
* doc/crossings.rst), and the width keeps the body mismatch near 0.5 % a resistor.
XRLp vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLn vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=24.7

* Load-node filter
* 1 pF against 6 kohm puts a pole near 26 MHz: under 0.03 dB at the 2 MHz IF,
* about 24 dB against the LO and RF ripple that the followers would otherwise
* mix by their square law. Top plate on the IF node, bottom plate on vdd.
XCFp if_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCFn if_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Estimated wire loads
CW_if_p if_p vss 6f
CW_if_n if_n vss 6f

.ends mixer_loads
