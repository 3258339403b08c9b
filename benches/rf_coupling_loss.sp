* rf_coupling_loss: rf_coupling alone, insertion loss at 403 MHz into the RF pair
* ------------------------------------------------------------------------------
* Levels at tt (oppoint bench): rf_bias, lo_bias and the load nodes
* ------------------------------------------------------------------------------
.param rfdc = 1.05
.param lodc = 1.293
.param ifdc = 1.295

Vdd   vdd 0 {vdd}
Vrfb  bias 0 {rfdc}
Vlob  lo_bias 0 {lodc}
* the load nodes, held by their 1 pF filters at 403 MHz
Vif   if_dc 0 {ifdc}

* Two 6/1 fingers as in bias_gen, so each tail copy mirrors 9:1 to 90 uA
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Source: 50 ohm a side, anti-phase, one EMF for both paths
* ------------------------------------------------------------------------------
Vep   emf_p 0 dc {rfdc} ac 1
Ven   emf_n 0 dc {rfdc} ac 1 180
Rsp   emf_p in_p 50
Rsn   emf_n in_n 50
Rrp   emf_p ref_p 50
Rrn   emf_n ref_n 50

Xblk  in_p in_n out_p out_n bias 0 rf_coupling

* ------------------------------------------------------------------------------
* Gate load, once behind the block and once straight from the source
* ------------------------------------------------------------------------------
.subckt rf_gate_load gate_p gate_n tail_bias lo_bias if_dc
* RF pair, 16 fingers of 0.75/0.15 a side
XM1   drain_p gate_p src_p 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+     ad=1.74 as=1.96 pd=16.64 ps=18.72
XM2   drain_n gate_n src_n 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+     ad=1.74 as=1.96 pd=16.64 ps=18.72
XRS   src_p src_n 0 sky130_fd_pr__res_high_po w=2.85 l=3.9
XT1   src_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80
XT2   src_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80
* quad at the LO crossing, every device at lo_bias
XQ1   if_dc lo_bias drain_p 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ2   if_dc lo_bias drain_p 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ3   if_dc lo_bias drain_n 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ4   if_dc lo_bias drain_n 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
.ends rf_gate_load

Xgate out_p out_n tail_bias lo_bias if_dc rf_gate_load
Xref  ref_p ref_n tail_bias lo_bias if_dc rf_gate_load

.control
set num_threads=1
ac lin 1 403meg 403meg
let coupled = mag(v(out_p) - v(out_n))
let direct  = mag(v(ref_p) - v(ref_n))
let loss_db = db(direct) - db(coupled)
print loss_db
.endc
.end
