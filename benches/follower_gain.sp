* follower_gain: IF follower pair at 2 MHz from the load nodes into the next stage
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}

* Load node level: one side's 85 uA through one 6 kohm load resistor
XRC   vdd if_dc 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
Iside if_dc 0 85u

* 6 kohm sources at that level, 1 V differential
Elev  emf_dc 0 if_dc 0 1
Vsp   emf_p emf_dc dc 0 ac 0.5
Vsn   emf_n emf_dc dc 0 ac 0.5 180
XRSp  emf_p in_p 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRSn  emf_n in_n 0 sky130_fd_pr__res_high_po w=1.41 l=24.7

* Sink line from a diode of two 6/1 fingers at 5 uA each, as bias_gen's reference
Ibias vdd sink_bias 10u
XMD   sink_bias sink_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

Xfolp vdd in_p out_p sink_bias 0 if_follower
Xfoln vdd in_n out_n sink_bias 0 if_follower
Xnext out_p out_n next_stage

.control
set num_threads=1
op
let if_mv = 1000 * v(in_p)
let out_mv = 1000 * v(out_p)
let sink_bias_mv = 1000 * v(sink_bias)
echo "if_mv = $&if_mv"
echo "out_mv = $&out_mv"
echo "sink_bias_mv = $&sink_bias_mv"

ac lin 1 2e6 2e6
let gain_db = db(mag(v(out_p) - v(out_n)))
echo "gain_db = $&gain_db"
.endc
.end
