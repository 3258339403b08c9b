* lo_coupling_loss: lo_coupling alone, insertion loss at 401 MHz into the quad
* ------------------------------------------------------------------------------
* Levels at tt (oppoint bench): lo_bias and the load nodes
* ------------------------------------------------------------------------------
.param lodc = 1.293
.param ifdc = 1.295

Vdd   vdd 0 {vdd}
Vlob  bias 0 {lodc}
* the load nodes, held by their 1 pF filters at 401 MHz
Vif   if_dc 0 {ifdc}

* Two 6/1 fingers as in bias_gen, so each tail copy mirrors 9:1 to 90 uA
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Source: 50 ohm a side, anti-phase, one EMF for both paths
* ------------------------------------------------------------------------------
Vep   emf_p 0 dc {lodc} ac 1
Ven   emf_n 0 dc {lodc} ac 1 180
Rsp   emf_p in_p 50
Rsn   emf_n in_n 50
Rrp   emf_p ref_p 50
Rrn   emf_n ref_n 50

Xblk  in_p in_n out_p out_n bias 0 lo_coupling

* ------------------------------------------------------------------------------
* Gate load, once behind the block and once straight from the source
* ------------------------------------------------------------------------------
* The quad at the LO crossing: each phase drives two devices of 10 fingers
* 0.75/0.15, whose sources carry a tail copy's 90 uA a side as the RF pair's
* drains do.
.subckt quad_gate_load gate_p gate_n tail_bias if_dc
XQ1   if_dc gate_p drain_p 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ2   if_dc gate_n drain_p 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ3   if_dc gate_p drain_n 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XQ4   if_dc gate_n drain_n 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=10
+     ad=1.09 as=1.31 pd=10.40 ps=12.48
XT1   drain_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80
XT2   drain_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80
.ends quad_gate_load

Xgate out_p out_n tail_bias if_dc quad_gate_load
Xref  ref_p ref_n tail_bias if_dc quad_gate_load

.control
set num_threads=1
ac lin 1 401meg 401meg
let coupled = mag(v(out_p) - v(out_n))
let direct  = mag(v(ref_p) - v(ref_n))
let loss_db = db(direct) - db(coupled)
print loss_db
.endc
.end
