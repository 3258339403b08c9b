* iq_lo_coupling_loss: iq_lo_coupling alone, insertion loss at 401 MHz into an I/Q quad
* ------------------------------------------------------------------------------
* Levels at tt: quad_bias from iq_gate_bias and the load nodes
* ------------------------------------------------------------------------------
.param lodc = 1.133
.param ifdc = 1.295

Vdd   vdd 0 {vdd}
Vlob  bias 0 {lodc}
* the load nodes, held by their 1 pF filters at 401 MHz
Vif   if_dc 0 {ifdc}

* Two 6/1 fingers as in bias_gen, so each half-tail copy mirrors 4.5:1 to 45 uA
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

Xblk  in_p in_n out_p out_n bias 0 iq_lo_coupling

* ------------------------------------------------------------------------------
* Gate load, once behind the block and once straight from the source
* ------------------------------------------------------------------------------
* An I/Q quad at its LO crossing: each phase drives two devices of 10 fingers
* 1.5/0.5, whose sources carry half a tail copy, 45 uA a side, because the
* other quad takes the rest of the RF pair's current.
.subckt quad_gate_load gate_p gate_n tail_bias if_dc
XQ1   if_dc gate_p drain_p 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+     ad=2.18 as=2.61 pd=17.90 ps=21.48
XQ2   if_dc gate_n drain_p 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+     ad=2.18 as=2.61 pd=17.90 ps=21.48
XQ3   if_dc gate_p drain_n 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+     ad=2.18 as=2.61 pd=17.90 ps=21.48
XQ4   if_dc gate_n drain_n 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=10
+     ad=2.18 as=2.61 pd=17.90 ps=21.48
XT1   drain_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XT2   drain_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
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
