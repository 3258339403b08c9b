* ------------------------------------------------------------------------------
* leaves_extracted.spice  drawn leaves as an extraction writes them
* ------------------------------------------------------------------------------
* Written for the role tests: one finger a device named X0, X1 and so on,
* drains and sources in either order, nets inside a cell under generated
* names, long resistors in series pieces, parasitic capacitors, and in
* if_follower the "rc" pieces NET__k of out behind parasitic resistors.

.subckt if_follower vdd in out sink_bias vss
X0 vdd in out out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 out in vdd out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 vdd in out out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 NET__1 in vdd NET__1 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 vdd in NET__1 NET__1 sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 out in vdd out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X6 vdd in NET__2 out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X7 out in vdd out sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X9 out sink_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X10 vss sink_bias out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X11 out sink_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X12 vss sink_bias out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X13 NET__1 sink_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X14 vss sink_bias out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X15 out sink_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X16 vss sink_bias out vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X17 out sink_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X18 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=1
R0 out NET__1 0.82
R1 NET__2 out 1.31
Cw0 in out 1.2e-15
Cw1 out vss 9.8e-15
Cw2 NET__1 vdd 2.1e-15
.ends if_follower

.subckt bias_gen vdd iref en tail_bias sink_bias rf_bias lo_bias vss
X0 iref iref vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X1 vss iref iref vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X2 a_88_n40# tail_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X5 vdd a_88_n40# a_88_n40# vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X6 rf_bias a_88_n40# vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X7 vdd a_88_n40# lo_bias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X9 rf_bias rf_bias a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.22 pd=2.08 as=0.22 ps=2.08 w=0.75 l=0.15
X10 a_30_20# rf_bias a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X11 a_30_20# en vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X12 lo_src lo_bias lo_bias vss sky130_fd_pr__nfet_01v8 ad=0.22 pd=2.08 as=0.22 ps=2.08 w=0.75 l=0.15
X13 lo_src lo_bias a_50_20# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
X14 vss en a_50_20# vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X15 a_70_n10# en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 vss en a_70_n10# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X17 tail_bias a_70_n10# vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X18 vss a_70_n10# sink_bias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X19 rf_bias en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X20 vdd en lo_bias vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X21 a_88_n40# en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X22 iref a_5_5# vss sky130_fd_pr__res_high_po_0p35 l=25
X23 a_5_5# tail_bias vss sky130_fd_pr__res_high_po_0p35 l=25
X24 sink_bias iref vss sky130_fd_pr__res_high_po_0p35 l=50
X25 tail_bias vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X26 sink_bias vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X27 rf_bias vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X28 lo_bias vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 a_88_n40# vdd 3.1e-15
Cw1 tail_bias vss 2.4e-14
.ends bias_gen

.subckt mixer_loads vdd if_p if_n vss
X0 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=12.35
X1 vdd a_3_1# vss sky130_fd_pr__res_high_po_1p41 l=12.35
X2 if_n a_7_1# vss sky130_fd_pr__res_high_po_1p41 l=12.35
X3 a_7_1# vdd vss sky130_fd_pr__res_high_po_1p41 l=12.35
X4 a_3_1# if_p vss sky130_fd_pr__res_high_po_1p41 l=12.35
X5 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=12.35
X6 if_p vdd sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X7 if_n vdd sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 if_p if_n 1.1e-15
.ends mixer_loads

.subckt iq_loads vdd if_i_p if_i_n if_q_p if_q_n vss
X0 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=24.7
X1 vdd a_1_1# vss sky130_fd_pr__res_high_po_1p41 l=24.7
X2 a_1_1# if_i_p vss sky130_fd_pr__res_high_po_1p41 l=24.7
X3 vdd a_2_1# vss sky130_fd_pr__res_high_po_1p41 l=24.7
X4 if_i_n a_2_1# vss sky130_fd_pr__res_high_po_1p41 l=24.7
X5 vdd a_3_1# vss sky130_fd_pr__res_high_po_1p41 l=24.7
X6 a_3_1# if_q_p vss sky130_fd_pr__res_high_po_1p41 l=24.7
X7 a_4_1# vdd vss sky130_fd_pr__res_high_po_1p41 l=24.7
X8 a_4_1# if_q_n vss sky130_fd_pr__res_high_po_1p41 l=24.7
X9 vdd vdd vss sky130_fd_pr__res_high_po_1p41 l=24.7
X10 if_i_p vdd sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X11 if_i_n vdd sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X12 if_q_p vdd sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X13 if_q_n vdd sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
.ends iq_loads

.subckt iq_gate_bias vdd en tail_bias lo_bias rf_bias quad_bias vss
X0 lo_bias a_1_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X1 a_2_1# a_1_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X2 a_2_1# a_3_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X3 a_3_1# a_4_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X4 a_5_1# a_4_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X5 a_5_1# a_6_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X6 a_6_1# a_7_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X7 a_8_8# a_7_1# vss sky130_fd_pr__res_high_po_0p35 l=50
X8 a_8_8# a_9_2# vss sky130_fd_pr__res_high_po_0p35 l=50
X9 a_9_2# a_10_2# vss sky130_fd_pr__res_high_po_0p35 l=50
X10 a_11_2# a_10_2# vss sky130_fd_pr__res_high_po_0p35 l=50
X11 a_11_2# rf_bias vss sky130_fd_pr__res_high_po_0p35 l=50
X12 a_20_5# tail_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X13 vss tail_bias a_20_5# vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X14 a_20_5# a_20_5# vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X15 vdd a_20_5# quad_bias vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X16 a_8_8# a_20_5# vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X17 a_30_5# tail_bias vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=4
X18 a_8_8# a_30_5# a_30_5# vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=3
X19 vss a_30_5# quad_bias vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=3
X20 quad_bias a_30_5# vss vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=3
X21 a_20_5# en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X22 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X23 quad_bias vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 quad_bias vss 1.2e-14
.ends iq_gate_bias
