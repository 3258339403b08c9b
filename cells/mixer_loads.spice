* ------------------------------------------------------------------------------
* mixer_loads.spice  poly load resistors of the quad
* ------------------------------------------------------------------------------
.subckt mixer_loads vdd if_p if_n vss

* Loads
* 6 kohm at 1.41 um width: each side's tail current (about 85 uA) puts the IF
* at 1.295 V at tt, 1.018 V at the lowest crossing (oppoint bench,
* doc/crossings.rst), and the width keeps the body mismatch near 0.5 % a resistor.
* Each load is two series units in one row, D A B B A D (A on if_p, B on
* if_n). A unit is 11.735 um rather than half of 24.7 um because each unit
* brings its own contact heads: the pair then gives the single resistor's
* 5.83 kohm at tt.
XRLp1 vdd   mid_p vss sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLp2 mid_p if_p  vss sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLn1 vdd   mid_n vss sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLn2 mid_n if_n  vss sky130_fd_pr__res_high_po w=1.41 l=11.735

* Dummies, both ends on vdd
XRD1  vdd   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=11.735
XRD2  vdd   vdd   vss sky130_fd_pr__res_high_po w=1.41 l=11.735

* Load-node filter
* 1 pF against 6 kohm puts a pole near 26 MHz: under 0.03 dB at the 2 MHz IF,
* about 24 dB against the LO and RF ripple that the followers would otherwise
* mix by their square law. Top plate on the IF node, bottom plate on vdd.
XCFp if_p vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCFn if_n vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends mixer_loads
