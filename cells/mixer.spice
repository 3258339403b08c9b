* ------------------------------------------------------------------------------
* mixer.spice  top level: signal path and LO coupling
* ------------------------------------------------------------------------------
* The benches that hold the quad drive gate_p and gate_n of mixer_path directly.

.subckt mixer_path vdd vss iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n
Xbias  vdd iref en tail_bias sink_bias rf_bias lo_bias vss          bias_gen
Xrfin  rf_p rf_n rfg_p rfg_n rf_bias vss                            rf_coupling
Xcore  rfg_p rfg_n gate_p gate_n if_p if_n tail_bias hg vss         mixer_core
Xload  vdd if_p if_n vss                                            mixer_loads
Xfolp  vdd if_p out_p sink_bias vss                                 if_follower
Xfoln  vdd if_n out_n sink_bias vss                                 if_follower

* Estimated wire loads
* Tracks between the drawn blocks at 0.1 fF per um, from the floor plan of
* layout/floorplan.py, the longer of each pair on both of its nets
CW_gate_n       gate_n       vss 30.4f
CW_gate_p       gate_p       vss 30.4f
CW_if_n         if_n         vss 16.2f
CW_if_p         if_p         vss 16.2f
CW_lo_bias      lo_bias      vss 14.2f
CW_rf_bias      rf_bias      vss 6.6f
CW_rfg_n        rfg_n        vss 20.9f
CW_rfg_p        rfg_p        vss 20.9f
CW_sink_bias    sink_bias    vss 8.8f
CW_tail_bias    tail_bias    vss 14.7f

* Follower well junction
* The kit's pw2dn gives about 30 fF at 1.35 V reverse bias for the drawn
* p-well, and the extraction carries about 10 fF of it, so the rest is
* estimated here as a fixed capacitor. The kit's diode itself left the
* transient ill-conditioned (design note 1).
CJ_out_p          out_p        vdd 20f
CJ_out_n          out_n        vdd 20f
.ends mixer_path

.subckt mixer vdd vss iref en hg rf_p rf_n lo_p lo_n out_p out_n
Xpath  vdd vss iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path
Xloin  lo_p lo_n gate_p gate_n lo_bias vss                          lo_coupling
.ends mixer
