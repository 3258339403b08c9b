* ------------------------------------------------------------------------------
* mixer_iq.spice  top level of the I/Q pair
* ------------------------------------------------------------------------------
* The benches that hold the quads drive the gate pins of mixer_iq_path directly.

.subckt mixer_iq_path vdd vss iref en hg rf_p rf_n gate_i_p gate_i_n gate_q_p gate_q_n quad_bias
+ out_i_p out_i_n out_q_p out_q_n
Xbias  vdd iref en tail_bias sink_bias rf_bias lo_bias vss          bias_gen
Xrfin  rf_p rf_n rfg_p rfg_n rf_bias vss                            rf_coupling
Xqbias vdd en tail_bias lo_bias rf_bias quad_bias vss             iq_gate_bias
Xcore  rfg_p rfg_n gate_i_p gate_i_n gate_q_p gate_q_n
+      if_i_p if_i_n if_q_p if_q_n tail_bias hg vss                 mixer_iq_core
Xload  vdd if_i_p if_i_n if_q_p if_q_n vss                          iq_loads
Xfolip vdd if_i_p out_i_p sink_bias vss                             if_follower
Xfolin vdd if_i_n out_i_n sink_bias vss                             if_follower
Xfolqp vdd if_q_p out_q_p sink_bias vss                             if_follower
Xfolqn vdd if_q_n out_q_n sink_bias vss                             if_follower

* Estimated wire loads
* Tracks between the drawn blocks at 0.1 fF per um, from the floor plan of
* layout/floorplan.py, the longest of each pair and of its other channel's
* pair on all four nets
CW_en           en           vss 4.3f
CW_gate_i_n     gate_i_n     vss 44.9f
CW_gate_i_p     gate_i_p     vss 44.9f
CW_gate_q_n     gate_q_n     vss 44.9f
CW_gate_q_p     gate_q_p     vss 44.9f
CW_if_i_n       if_i_n       vss 24.8f
CW_if_i_p       if_i_p       vss 24.8f
CW_if_q_n       if_q_n       vss 24.8f
CW_if_q_p       if_q_p       vss 24.8f
CW_lo_bias      lo_bias      vss 4.9f
CW_quad_bias    quad_bias    vss 26.6f
CW_rf_bias      rf_bias      vss 15.3f
CW_rfg_n        rfg_n        vss 23.1f
CW_rfg_p        rfg_p        vss 23.1f
CW_sink_bias    sink_bias    vss 31.7f
CW_tail_bias    tail_bias    vss 13.5f

* Follower well junction
* The kit's pw2dn gives about 30 fF at 1.35 V reverse bias for the drawn
* p-well, and the extraction carries about 10 fF of it, so the rest is
* estimated here as a fixed capacitor. The kit's diode itself left the
* transient ill-conditioned (design note 1).
CJ_out_i_p        out_i_p      vdd 20f
CJ_out_i_n        out_i_n      vdd 20f
CJ_out_q_p        out_q_p      vdd 20f
CJ_out_q_n        out_q_n      vdd 20f
.ends mixer_iq_path

.subckt mixer_iq vdd vss iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n
+ out_i_p out_i_n out_q_p out_q_n
Xpath  vdd vss iref en hg rf_p rf_n gate_i_p gate_i_n gate_q_p gate_q_n quad_bias
+      out_i_p out_i_n out_q_p out_q_n                              mixer_iq_path
Xloi   lo_i_p lo_i_n gate_i_p gate_i_n quad_bias vss                iq_lo_coupling
Xloq   lo_q_p lo_q_n gate_q_p gate_q_n quad_bias vss                iq_lo_coupling
.ends mixer_iq
