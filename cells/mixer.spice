* mixer.spice
.subckt mixer_top vdd a b vss
X1 vdd a b vss mixer_loads
.ends
