* lo_path: LO coupling transfer to the quad gates at the odd LO harmonics
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer.spice
.include @ROOT@/benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* 1 V differential LO EMF from 50 ohm a side
Vlop  src_p 0 dc 0 ac 0.5
Vlon  src_n 0 dc 0 ac 0.5 180
Rlop  src_p lo_p 50
Rlon  src_n lo_n 50

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage

.control
set num_threads=1
ac lin 5 401e6 3609e6
let transfer = mag(v(xdut.gate_p) - v(xdut.gate_n))
let phase = ph(v(xdut.gate_p) - v(xdut.gate_n))
let lo_transfer_1 = transfer[0]
echo "lo_transfer_1 = $&lo_transfer_1"
let lo_transfer_3 = transfer[1]
echo "lo_transfer_3 = $&lo_transfer_3"
let lo_transfer_5 = transfer[2]
echo "lo_transfer_5 = $&lo_transfer_5"
let lo_transfer_7 = transfer[3]
echo "lo_transfer_7 = $&lo_transfer_7"
let lo_transfer_9 = transfer[4]
echo "lo_transfer_9 = $&lo_transfer_9"
let lo_phase_1 = phase[0]
echo "lo_phase_1 = $&lo_phase_1"
let lo_phase_3 = phase[1]
echo "lo_phase_3 = $&lo_phase_3"
let lo_phase_5 = phase[2]
echo "lo_phase_5 = $&lo_phase_5"
let lo_phase_7 = phase[3]
echo "lo_phase_7 = $&lo_phase_7"
let lo_phase_9 = phase[4]
echo "lo_phase_9 = $&lo_phase_9"
.endc
.end
