* iq_noise: DSB noise figure of each channel, held .noise and transient gain
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* ------------------------------------------------------------------------------
* Held path
* ------------------------------------------------------------------------------
* Quads held in quadrature: the lo_p devices of both quads on, so each side
* current splits between one I and one Q device as it does while mixing
Vgip  gate_i_p quad_bias 0.4
Vgin  gate_i_n quad_bias -0.4
Vgqp  gate_q_p quad_bias 0.4
Vgqn  gate_q_n quad_bias -0.4

* The source resistors sit at 290 K, the reference temperature of the noise
* figure, whatever the corner's temperature.
Vsrcp src_p 0 dc 0 ac 0.5
Vsrcn src_n 0 dc 0 ac 0.5 180
Rrfp  src_p rf_p 50 temp=16.85
Rrfn  src_n rf_n 50 temp=16.85

Xdut  vdd 0 iref en hg rf_p rf_n gate_i_p gate_i_n gate_q_p gate_q_n quad_bias
+     out_i_p out_i_n out_q_p out_q_n mixer_iq_path

Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* ------------------------------------------------------------------------------
* Mixing path for the conversion gain, stimulus as in the iq_mix bench
* ------------------------------------------------------------------------------
* The whole path is one instance, xmix, so iq_noise_post.py can tell its noise
* devices from those of the held path.
.subckt iq_gain_path vdd emf_p emf_n out_i_p out_i_n out_q_p out_q_n
Iref  vdd iref 10u
Xmode en hg mode_pins
Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage
.ends iq_gain_path

Xmix  vdd mix_emf_p mix_emf_n mix_out_i_p mix_out_i_n mix_out_q_p mix_out_q_n iq_gain_path

* ------------------------------------------------------------------------------
* Poly resistor noise check
* ------------------------------------------------------------------------------
* A load-unit res_high_po against an ideal resistor that is set to its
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
noise v(out_i_p,out_i_n) vsrcp lin 1 2e6 2e6 1
write noise_i_if.raw
noise v(out_q_p,out_q_n) vsrcp lin 1 2e6 2e6 1
write noise_q_if.raw

* Front end at each channel's core ports, both sidebands
noise v(xdut.if_i_p,xdut.if_i_n) vsrcp lin 1 403e6 403e6 1
write noise_i_port_403.raw
noise v(xdut.if_i_p,xdut.if_i_n) vsrcp lin 1 399e6 399e6 1
write noise_i_port_399.raw
noise v(xdut.if_q_p,xdut.if_q_n) vsrcp lin 1 403e6 403e6 1
write noise_q_port_403.raw
noise v(xdut.if_q_p,xdut.if_q_n) vsrcp lin 1 399e6 399e6 1
write noise_q_port_399.raw

* Poly resistor check
noise v(rl_noise,rl_ideal) vsrcp lin 1 2e6 2e6 1
write noise_resistor.raw

* Conversion gain
save v(mix_out_i_p) v(mix_out_i_n) v(mix_out_q_p) v(mix_out_q_n) v(mix_emf_p) v(mix_emf_n)
+    v(xmix.xdut.gate_i_p) v(xmix.xdut.gate_i_n) v(xmix.xdut.gate_q_p) v(xmix.xdut.gate_q_n)
tran 50p 1.5u 0.5u 25p
linearize
let out_i  = v(mix_out_i_p) - v(mix_out_i_n)
let out_q  = v(mix_out_q_p) - v(mix_out_q_n)
let emf    = v(mix_emf_p) - v(mix_emf_n)
let gate_i = v(xmix.xdut.gate_i_p) - v(xmix.xdut.gate_i_n)
let gate_q = v(xmix.xdut.gate_q_p) - v(xmix.xdut.gate_q_n)
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat out_i out_q emf gate_i gate_q
.endc
.end
