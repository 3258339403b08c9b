* ------------------------------------------------------------------------------
* noise_body.spice  held and mixing paths of the noise and hg_noise benches
* ------------------------------------------------------------------------------
* The including deck sets the mode pins of the held path and the parameter
* high_gain, which the mixing path's mode pins follow.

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

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

Xnext out_p out_n next_stage

* ------------------------------------------------------------------------------
* Mixing path for the conversion gain, stimulus as in the mix bench
* ------------------------------------------------------------------------------
* The whole path is one instance, xmix, so noise_post.py can tell its noise
* devices from those of the held path.
.subckt gain_path vdd emf_p emf_n out_p out_n
Iref  vdd iref 10u
Xmode en hg mode_pins high_gain={high_gain}
Xlo   lo_p lo_n lo_drive
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_p lo_n out_p out_n mixer
Xnext out_p out_n next_stage
.ends gain_path

Xmix  vdd mix_emf_p mix_emf_n mix_out_p mix_out_n gain_path

* ------------------------------------------------------------------------------
* Poly resistor noise check
* ------------------------------------------------------------------------------
* One unit of the load against an ideal resistor that is set to its
* resistance at the corner before the check runs
Vrl    rl_top 0 1
XRL    rl_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
XRLN   rl_noise 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.735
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
save v(mix_out_p) v(mix_out_n) v(mix_emf_p) v(mix_emf_n) v(xmix.xdut.gate_p) v(xmix.xdut.gate_n)
tran 50p 1.5u 0.5u 25p
linearize
let out  = v(mix_out_p) - v(mix_out_n)
let emf  = v(mix_emf_p) - v(mix_emf_n)
let gate = v(xmix.xdut.gate_p) - v(xmix.xdut.gate_n)
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat out emf gate
.endc
