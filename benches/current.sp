* current: mean rail current over one IF period, mixing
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
save i(vdd) v(vdd)

* 0.2 us settles the bias lines; then exactly one 2 MHz period
tran 50p 0.7u 0.2u 25p
meas tran idd avg i(vdd) from=0.2u to=0.7u
let idd_ua = -1e6 * idd
let power_mw = 1e3 * idd_ua * 1e-6 * v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
