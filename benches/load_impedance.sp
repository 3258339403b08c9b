* load_impedance: mixer_loads alone, magnitude of each IF net to vdd at 2 MHz
* ------------------------------------------------------------------------------
* Supply and tail reference
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}

* Two 6/1 fingers as in bias_gen, so each tail copy mirrors 9:1 to 90 uA
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Block and its source
* ------------------------------------------------------------------------------
Xload vdd if_p if_n 0 mixer_loads

* Each side's DC current from a kit copy of one tail, as the quad passes it on
XTp   if_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80
XTn   if_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18
+     ad=15.66 as=17.40 pd=113.22 ps=125.80

* 1 A test current into one net at a time, so the node voltage reads ohms
Itp   0 if_p dc 0 ac 1
Itn   0 if_n dc 0 ac 0

* ------------------------------------------------------------------------------
* Next stage: the followers of if_follower into 10 kohm and 1 pF a side
* ------------------------------------------------------------------------------
XFp   vdd if_p out_p out_p sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XFn   vdd if_n out_n out_n sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+     ad=5.80 as=7.25 pd=4.64 ps=15.80
XSp   out_p tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
XSn   out_n tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=54 l=1 nf=9
+     ad=8.70 as=8.70 pd=62.90 ps=62.90
Rout  out_p out_n 10k
Cop   out_p 0 1p
Con   out_n 0 1p

.control
set num_threads=1
ac lin 1 2meg 2meg
let zp = mag(v(if_p))
alter itp acmag=0
alter itn acmag=1
ac lin 1 2meg 2meg
let z_if_p = ac1.zp
let z_if_n = mag(v(if_n))
set wr_singlescale
set wr_vecnames
wrdata impedance.dat z_if_p z_if_n
.endc
.end
