* rf_band: RF coupling transfer across the band, quad held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/mixer.spice
.include @ROOT@/benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins
Vgp   gate_p lo_bias 0.4
Vgn   gate_n lo_bias -0.4

* 1 V differential EMF
Vrfp  emf_p 0 dc 0 ac 0.5
Vrfn  emf_n 0 dc 0 ac 0.5 180
Rrfp  emf_p rf_p 50
Rrfn  emf_n rf_n 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path
Xnext out_p out_n next_stage

.control
set num_threads=1
ac lin 7 402e6 405e6
let transfer = mag(v(xdut.rfg_p) - v(xdut.rfg_n))
@ECHOES@
.endc
.end
