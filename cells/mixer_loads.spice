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

* Estimated wire loads
CW_if_p if_p vss 6f
CW_if_n if_n vss 6f

.ends mixer_loads
