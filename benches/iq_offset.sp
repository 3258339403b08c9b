* iq_offset: differential IF offset of each channel, quads held in four states
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* Quads held in quadrature: one I and one Q device on each side
Vgip  gate_i_p quad_bias 0.4
Vgin  gate_i_n quad_bias -0.4
Vgqp  gate_q_p quad_bias 0.4
Vgqn  gate_q_n quad_bias -0.4

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_i_p gate_i_n gate_q_p gate_q_n quad_bias
+     out_i_p out_i_n out_q_p out_q_n mixer_iq_path

Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

.control
set num_threads=1

* I on p, Q on p
op
let i_pp = v(out_i_p) - v(out_i_n)
let q_pp = v(out_q_p) - v(out_q_n)

* I on n, Q on p
alter vgip dc = -0.4
alter vgin dc = 0.4
op
let i_np = v(out_i_p) - v(out_i_n)
let q_np = v(out_q_p) - v(out_q_n)

* I on n, Q on n
alter vgqp dc = -0.4
alter vgqn dc = 0.4
op
let i_nn = v(out_i_p) - v(out_i_n)
let q_nn = v(out_q_p) - v(out_q_n)

* I on p, Q on n
alter vgip dc = 0.4
alter vgin dc = -0.4
op
let i_pn = v(out_i_p) - v(out_i_n)
let q_pn = v(out_q_p) - v(out_q_n)

* The I/Q split of each side current follows the Q state in the I channel,
* so only the mean over all four states cancels what the quads carry into it
let offset_i = 1000 * (op1.i_pp + op2.i_np + op3.i_nn + i_pn) / 4
let offset_q = 1000 * (op1.q_pp + op2.q_np + op3.q_nn + q_pn) / 4
let commutated_i = 1000 * (op1.i_pp - op2.i_np - op3.i_nn + i_pn) / 4
let commutated_q = 1000 * (op1.q_pp + op2.q_np - op3.q_nn - q_pn) / 4
echo "offset_i_mv = $&offset_i"
echo "offset_q_mv = $&offset_q"
echo "commutated_i_mv = $&commutated_i"
echo "commutated_q_mv = $&commutated_q"
.endc
.end
