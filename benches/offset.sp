* offset: differential IF offset, quad held in each state and averaged
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Vgp   gate_p lo_bias 0.4
Vgn   gate_n lo_bias -0.4

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

Xnext out_p out_n next_stage

.control
set num_threads=1

* lo_p side on
op
let offset_a = v(out_p) - v(out_n)

* lo_n side on
alter vgp dc = -0.4
alter vgn dc = 0.4
op
let offset_b = v(out_p) - v(out_n)

* Tail, RF pair and quad mismatch change sign with the state, so the mean keeps
* only what the loads, followers and sinks add
let offset = 1000 * (op1.offset_a + offset_b) / 2
let split = 1000 * (op1.offset_a - offset_b) / 2
echo "offset_mv = $&offset"
echo "commutated_mv = $&split"
.endc
.end
