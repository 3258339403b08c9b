* iq_load_impedance: iq_loads alone, magnitude of each IF net to vdd at 2 MHz
* ------------------------------------------------------------------------------
* Supply and tail reference
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}

* Two 6/1 fingers as in bias_gen, so each half-tail copy mirrors 4.5:1 to 45 uA
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Block and its source
* ------------------------------------------------------------------------------
Xload vdd if_i_p if_i_n if_q_p if_q_n 0 iq_loads

* Each channel takes half a side's current: a kit copy of half a tail a net
XTip  if_i_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XTin  if_i_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XTqp  if_q_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XTqn  if_q_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90

* 1 A test current into one net at a time, so the node voltage reads ohms
Itip  0 if_i_p dc 0 ac 1
Itin  0 if_i_n dc 0 ac 0
Itqp  0 if_q_p dc 0 ac 0
Itqn  0 if_q_n dc 0 ac 0

* ------------------------------------------------------------------------------
* Next stage: the followers of if_follower into 10 kohm and 1 pF a side
* ------------------------------------------------------------------------------
XFip  vdd if_i_p out_i_p out_i_p sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XFin  vdd if_i_n out_i_n out_i_n sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XFqp  vdd if_q_p out_q_p out_q_p sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XFqn  vdd if_q_n out_q_n out_q_n sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XSip  out_i_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XSin  out_i_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XSqp  out_q_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XSqn  out_q_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
Routi out_i_p out_i_n 10k
Routq out_q_p out_q_n 10k
Coip  out_i_p 0 1p
Coin  out_i_n 0 1p
Coqp  out_q_p 0 1p
Coqn  out_q_n 0 1p

.control
set num_threads=1
ac lin 1 2meg 2meg
let zip = mag(v(if_i_p))
alter itip acmag=0
alter itin acmag=1
ac lin 1 2meg 2meg
let zin = mag(v(if_i_n))
alter itin acmag=0
alter itqp acmag=1
ac lin 1 2meg 2meg
let zqp = mag(v(if_q_p))
alter itqp acmag=0
alter itqn acmag=1
ac lin 1 2meg 2meg
let z_if_i_p = ac1.zip
let z_if_i_n = ac2.zin
let z_if_q_p = ac3.zqp
let z_if_q_n = mag(v(if_q_n))
set wr_singlescale
set wr_vecnames
wrdata impedance.dat z_if_i_p z_if_i_n z_if_q_p z_if_q_n
.endc
.end
