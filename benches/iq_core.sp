* iq_core: mixer_iq_core alone, 403 MHz to 2 MHz into each channel's load resistors
* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param flo   = 401e6
.param tlo   = {1/flo}
.param tedge = 150p
.param alo   = 0.4
.param lodc  = 1.29
.param frf   = 403e6
.param rfdc  = 1.05
* -40 dBm available from 100 ohm: 8.94 mV differential EMF, half on each side
.param arf   = 4.472m

Vdd   vdd 0 {vdd}

* LO of the I quad starts at its mean, as in the core bench; the Q quad's LO
* is the same wave a quarter period later
Vlip  lo_src_ip 0 PWL(0 {lodc} {tedge/2} {lodc+alo} {tlo/2-tedge/2} {lodc+alo}
+                     {tlo/2+tedge/2} {lodc-alo} {tlo-tedge/2} {lodc-alo} {tlo} {lodc}) r=0
Vlin  lo_src_in 0 PWL(0 {lodc} {tedge/2} {lodc-alo} {tlo/2-tedge/2} {lodc-alo}
+                     {tlo/2+tedge/2} {lodc+alo} {tlo-tedge/2} {lodc+alo} {tlo} {lodc}) r=0
Vlqp  lo_src_qp 0 PWL(0 {lodc} {tedge/2} {lodc+alo} {tlo/2-tedge/2} {lodc+alo}
+                     {tlo/2+tedge/2} {lodc-alo} {tlo-tedge/2} {lodc-alo} {tlo} {lodc}) r=0 td={tlo/4}
Vlqn  lo_src_qn 0 PWL(0 {lodc} {tedge/2} {lodc-alo} {tlo/2-tedge/2} {lodc-alo}
+                     {tlo/2+tedge/2} {lodc+alo} {tlo-tedge/2} {lodc+alo} {tlo} {lodc}) r=0 td={tlo/4}
Rlip  lo_src_ip lo_i_p 50
Rlin  lo_src_in lo_i_n 50
Rlqp  lo_src_qp lo_q_p 50
Rlqn  lo_src_qn lo_q_n 50

Vrfp  emf_p 0 SIN({rfdc} {arf} {frf})
Vrfn  emf_n 0 SIN({rfdc} {-arf} {frf})
Rrfp  emf_p rf_p 50
Rrfn  emf_n rf_n 50

* Tail reference
* Two 6/1 fingers as in bias_gen, so the tails mirror 9:1 to 90 uA each
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* High-gain switch off
Vhg   hg 0 0

Xcore rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n tail_bias hg 0 mixer_iq_core

* Next stage
* The kit load resistors of iq_loads, two 6 kohm units in series a node
XRLip1 vdd    mid_ip 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLip2 mid_ip if_i_p 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLin1 vdd    mid_in 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLin2 mid_in if_i_n 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqp1 vdd    mid_qp 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqp2 mid_qp if_q_p 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqn1 vdd    mid_qn 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLqn2 mid_qn if_q_n 0 sky130_fd_pr__res_high_po w=1.41 l=24.7

.control
set num_threads=1
option reltol=1e-5
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(emf_p) v(emf_n)
+    v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
tran 50p 1.5u 0.5u 25p
linearize
let out_i  = v(if_i_p) - v(if_i_n)
let out_q  = v(if_q_p) - v(if_q_n)
let emf    = v(emf_p) - v(emf_n)
let gate_i = v(lo_i_p) - v(lo_i_n)
let gate_q = v(lo_q_p) - v(lo_q_n)
set wr_singlescale
set wr_vecnames
wrdata iq_core.dat out_i out_q emf gate_i gate_q
.endc
.end
