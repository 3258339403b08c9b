* noise: DSB noise figure from held .noise and the transient gain
.include cells/mixer.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u

* ------------------------------------------------------------------------------
* Held path
* ------------------------------------------------------------------------------
* Quad held: lo_p side on
Vgp   gate_p lo_bias 0.4
Vgn   gate_n lo_bias -0.4

* The source resistors sit at 290 K, the reference temperature of the noise
* figure, whatever the corner's temperature.
Vsrcp src_p 0 dc 0 ac 0.5
Vsrcn src_n 0 dc 0 ac 0.5 180
Rrfp  src_p rf_p 50 temp=16.85
Rrfn  src_n rf_n 50 temp=16.85

Xdut  vdd 0 iref rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

* Next stage
Rout  out_p out_n 10k
Coutp out_p 0 1p
Coutn out_n 0 1p

* ------------------------------------------------------------------------------
* Mixing path for the conversion gain, stimulus as in the mix bench
* ------------------------------------------------------------------------------
.param flo   = 401e6
.param tlo   = {1/flo}
.param tedge = 150p
.param alo   = 0.4
.param frf   = 403e6
* -40 dBm available from 100 ohm: 8.94 mV differential EMF, half on each side
.param arf   = 4.472m

Imref vdd mix_iref 10u

* LO starts at its mean, so the coupling capacitors start at lo_bias
Vlop  mix_lo_src_p 0 PWL(0 0 {tedge/2} {alo} {tlo/2-tedge/2} {alo} {tlo/2+tedge/2} {-alo}
+                        {tlo-tedge/2} {-alo} {tlo} 0) r=0
Vlon  mix_lo_src_n 0 PWL(0 0 {tedge/2} {-alo} {tlo/2-tedge/2} {-alo} {tlo/2+tedge/2} {alo}
+                        {tlo-tedge/2} {alo} {tlo} 0) r=0
Rlop  mix_lo_src_p mix_lo_p 50
Rlon  mix_lo_src_n mix_lo_n 50

Vrfp  mix_emf_p 0 SIN(0 {arf} {frf})
Vrfn  mix_emf_n 0 SIN(0 {-arf} {frf})
Rmrfp mix_emf_p mix_rf_p 50
Rmrfn mix_emf_n mix_rf_n 50

Xmix  vdd 0 mix_iref mix_rf_p mix_rf_n mix_lo_p mix_lo_n mix_out_p mix_out_n mixer

Rmout mix_out_p mix_out_n 10k
Cmoutp mix_out_p 0 1p
Cmoutn mix_out_n 0 1p

* ------------------------------------------------------------------------------
* Poly resistor noise check
* ------------------------------------------------------------------------------
* A load-sized res_high_po against an ideal resistor that is set to its
* resistance at the corner before the check runs
Vrl    rl_top 0 1
XRL    rl_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
XRLN   rl_noise 0 0 sky130_fd_pr__res_high_po w=1.41 l=24.7
Rideal rl_ideal 0 6k

.control
set num_threads=1
* KLU breaks .noise, so the whole deck runs on the sparse solver
option sparse
option reltol=1e-5
set sqrnoise
set filetype=ascii

* Resistor copy
op
let rload = 1 / (-i(vrl))
alter rideal = $&rload

* Back end at the IF
noise v(out_p,out_n) vsrcp lin 1 2e6 2e6 1
write noise_if.raw

* Front end at the core's IF ports, both sidebands
noise v(xdut.if_p,xdut.if_n) vsrcp lin 1 403e6 403e6 1
write noise_port_403.raw
noise v(xdut.if_p,xdut.if_n) vsrcp lin 1 399e6 399e6 1
write noise_port_399.raw

* Poly resistor check
noise v(rl_noise,rl_ideal) vsrcp lin 1 2e6 2e6 1
write noise_resistor.raw

* Conversion gain
save v(mix_out_p) v(mix_out_n) v(mix_emf_p) v(mix_emf_n) v(xmix.gate_p) v(xmix.gate_n)
tran 50p 1.5u 0.5u 25p
linearize
let out  = v(mix_out_p) - v(mix_out_n)
let emf  = v(mix_emf_p) - v(mix_emf_n)
let gate = v(xmix.gate_p) - v(xmix.gate_n)
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat out emf gate
.endc
.end
