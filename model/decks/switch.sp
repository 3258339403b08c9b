* switch: channel resistance of the high-gain switch, on, at the source level
.include @HEADER@

* Both channel ends at the RF pair's source level, 1 V differential about it
Vsrc  src_mid 0 @SRC_V@
Vendp end_p src_mid dc 0 ac 0.5
Vendn end_n src_mid dc 0 ac 0.5 180

* Gate at the supply, as hg high leaves it
Vgate gate 0 {vdd}

@SWITCH@

.control
set num_threads=1
op
ac lin 1 1e3 1e3
let switch_ohm = 1 / mag(i(vendp))
echo "switch_ohm = $&switch_ohm"
.endc
.end
