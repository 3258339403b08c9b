* ------------------------------------------------------------------------------
* iq_loads.spice  poly loads of the I and Q quads
* ------------------------------------------------------------------------------
.subckt iq_loads vdd if_i_p if_i_n if_q_p if_q_n vss

* Loads
* Each channel takes half the side current (about 45 uA), so each load is two
* units of the single mixer's 6 kohm in series: the same 0.54 V drop and the
* same per-channel gain. One array of ten units, dummy at each end, in the
* common-centroid order D Ip In Qp Qn Qn Qp In Ip D, each load's two units
* mirrored about the centre.
XRLip1 vdd    mid_i_p vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLip2 mid_i_p if_i_p vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLin1 vdd    mid_i_n vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLin2 mid_i_n if_i_n vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqp1 vdd    mid_q_p vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqp2 mid_q_p if_q_p vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqn1 vdd    mid_q_n vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqn2 mid_q_n if_q_n vss sky130_fd_pr__res_high_po w=1.41 l=24.7

* Dummies, both ends on vdd
XRD1   vdd    vdd    vss sky130_fd_pr__res_high_po w=1.41 l=24.7
XRD2   vdd    vdd    vss sky130_fd_pr__res_high_po w=1.41 l=24.7

* Load-node filter
* 0.5 pF against 12 kohm keeps the single mixer's 26 MHz pole. Top plate on the
* IF node, bottom plate on vdd.
XCFip if_i_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCFin if_i_n vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCFqp if_q_p vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCFqn if_q_n vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.ends iq_loads
