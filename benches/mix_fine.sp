* mix: one RF tone at -40 dBm, 403 MHz to 2 MHz
.include cells/mixer.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param flo   = 401e6
.param tlo   = {1/flo}
.param tedge = 150p
.param alo   = 0.4
.param frf   = 403e6
* -40 dBm available from 100 ohm: 8.94 mV differential EMF, half on each side
.param arf   = 4.472m

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

* LO starts at its mean, so the coupling capacitors start at lo_bias
Vlop  lo_src_p 0 PWL(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+                    {tlo-tedge/2} {-alo} {tlo} 0) r=0
Vlon  lo_src_n 0 PWL(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+                    {tlo-tedge/2} {alo} {tlo} 0) r=0
Rlop  lo_src_p lo_p 50
Rlon  lo_src_n lo_n 50

Vrfp  emf_p 0 SIN(0 {arf} {frf})
Vrfn  emf_n 0 SIN(0 {-arf} {frf})
Rrfp  emf_p rf_p 50
Rrfn  emf_n rf_n 50

Xdut  vdd 0 iref rf_p rf_n lo_p lo_n out_p out_n mixer

* Next stage
Rout  out_p out_n 10k
Coutp out_p 0 1p
Coutn out_n 0 1p

.control
set num_threads=1
option reltol=1e-5
save v(out_p) v(out_n) v(emf_p) v(emf_n) v(xdut.gate_p) v(xdut.gate_n)
tran 10p 1.5u 0.5u 10p
linearize
let out  = v(out_p) - v(out_n)
let emf  = v(emf_p) - v(emf_n)
let gate = v(xdut.gate_p) - v(xdut.gate_n)
set wr_singlescale
set wr_vecnames
wrdata mix.dat out emf gate
.endc
.end
