* mixer_loads.spice
.subckt mixer_loads vdd if_p if_n vss
XRp vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=26
XRn vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=26
.ends
