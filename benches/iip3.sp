* iip3: two tones at 403 and 404 MHz, at -30 and -24 dBm each
.include cells/mixer.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param flo   = 401e6
.param tlo   = {1/flo}
.param tedge = 150p
.param alo   = 0.4
.param frf1  = 403e6
.param frf2  = 404e6
* -30 dBm a tone from 100 ohm: 28.28 mV differential EMF, half on each side
.param arf   = 14.142m

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

* LO starts at its mean, so the coupling capacitors start at lo_bias
Vlop  lo_src_p 0 PWL(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+                    {tlo-tedge/2} {-alo} {tlo} 0) r=0
Vlon  lo_src_n 0 PWL(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+                    {tlo-tedge/2} {alo} {tlo} 0) r=0
Rlop  lo_src_p lo_p 50
Rlon  lo_src_n lo_n 50

* Two tones in series on each side
Vrf1p emf_p mid_p SIN(0 {arf} {frf1})
Vrf2p mid_p 0     SIN(0 {arf} {frf2})
Vrf1n emf_n mid_n SIN(0 {-arf} {frf1})
Vrf2n mid_n 0     SIN(0 {-arf} {frf2})
Rrfp  emf_p rf_p 50
Rrfn  emf_n rf_n 50

Xdut  vdd 0 iref rf_p rf_n lo_p lo_n out_p out_n mixer

* Next stage
Rout  out_p out_n 10k
Coutp out_p 0 1p
Coutn out_n 0 1p

.control
set num_threads=1
* IM3 lies 40 to 56 dB under the IF tones, so the tolerance is tightened here alone
option reltol=1e-5
save v(out_p) v(out_n) v(emf_p) v(emf_n)
set wr_singlescale
set wr_vecnames

tran 50p 1.5u 0.5u 5p
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip3_low.dat out emf

* 6 dB up: -24 dBm a tone
alterparam arf = 28.218m
reset
tran 50p 1.5u 0.5u 5p
linearize
let out = v(out_p) - v(out_n)
let emf = v(emf_p) - v(emf_n)
wrdata iip3_high.dat out emf
.endc
.end
