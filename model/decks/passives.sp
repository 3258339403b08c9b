* passives: degeneration resistor and load resistors at the corner
.include @HEADER@
.include @NETLIST@

Vdd   vdd 0 {vdd}

* Degeneration resistor as drawn, 1 V across it
Vrs   rs_top 0 1
@RS@

* Loads at the held IF level
Vifp  if_p 0 @IF_V@
Vifn  if_n 0 @IF_V@
Xload vdd if_p if_n 0 mixer_loads

.control
set num_threads=1
op
let rs_ohm = 1 / abs(i(vrs))
let rl_ohm = (v(vdd) - v(if_p)) / abs(i(vifp))
echo "rs_ohm = $&rs_ohm"
echo "rl_ohm = $&rl_ohm"
.endc
.end
