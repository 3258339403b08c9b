* core: mixer_core alone, 403 MHz to 2 MHz into its load resistors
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

* LO starts at its mean, as in the mix bench
Vlop  lo_src_p 0 PWL(0 {lodc} {tedge/2} {lodc+alo} {tlo/2-tedge/2} {lodc+alo}
+                    {tlo/2+tedge/2} {lodc-alo} {tlo-tedge/2} {lodc-alo} {tlo} {lodc}) r=0
Vlon  lo_src_n 0 PWL(0 {lodc} {tedge/2} {lodc-alo} {tlo/2-tedge/2} {lodc-alo}
+                    {tlo/2+tedge/2} {lodc+alo} {tlo-tedge/2} {lodc+alo} {tlo} {lodc}) r=0
Rlop  lo_src_p lo_p 50
Rlon  lo_src_n lo_n 50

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

Xcore rf_p rf_n lo_p lo_n if_p if_n tail_bias hg 0 mixer_core

* Next stage
* The kit load resistors of mixer_loads
XRLp1 vdd mid_p 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLp2 mid_p if_p 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLn1 vdd mid_n 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLn2 mid_n if_n 0 sky130_fd_pr__res_high_po w=1.41 l=11.735

.control
set num_threads=1
option reltol=1e-5
save v(if_p) v(if_n) v(emf_p) v(emf_n) v(lo_p) v(lo_n)
tran 50p 1.5u 0.5u 25p
linearize
let out  = v(if_p) - v(if_n)
let emf  = v(emf_p) - v(emf_n)
let load_p = v(if_p)
let load_n = v(if_n)
let gate = v(lo_p) - v(lo_n)
set wr_singlescale
set wr_vecnames
wrdata mix.dat out emf gate load_p load_n
.endc
.end
