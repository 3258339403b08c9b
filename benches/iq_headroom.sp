* iq_headroom: RF pair saturation margin of the I/Q pair at each quad's crossing
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* I quad at its crossing, both gates at quad_bias, while the Q quad is held on
* one side. The held Q device then takes most of the side current, so the RF
* drains sit lowest.
Vgip  gate_i_p quad_bias 0
Vgin  gate_i_n quad_bias 0
Vgqp  gate_q_p quad_bias 0.4
Vgqn  gate_q_n quad_bias -0.4

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_i_p gate_i_n gate_q_p gate_q_n quad_bias
+     out_i_p out_i_n out_q_p out_q_n mixer_iq_path

Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

* Bench-side copy of XM1 (cells/mixer_iq_core.spice), outside the circuit, set
* to each RF device's operating point in turn as in the headroom bench
Vcd   cd 0 0
Vcg   cg 0 0
Vcs   cs 0 0
XMC   cd cg cs 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+     ad=1.74 as=1.96 pd=16.64 ps=18.72

.control
set num_threads=1
save xdut.xcore.drain_p xdut.xcore.drain_n xdut.xcore.src_p xdut.xcore.src_n
+    xdut.rfg_p xdut.rfg_n @m.xmc.msky130_fd_pr__nfet_01v8[vdsat]

* I crossing, then Q crossing with I held
let state = 0
while state < 2
  if state = 1
    alter vgip dc = 0.4
    alter vgin dc = -0.4
    alter vgqp dc = 0
    alter vgqn dc = 0
  end
  op
  set vd_p = $&v(xdut.xcore.drain_p)
  set vg_p = $&v(xdut.rfg_p)
  set vs_p = $&v(xdut.xcore.src_p)
  set vd_n = $&v(xdut.xcore.drain_n)
  set vg_n = $&v(xdut.rfg_n)
  set vs_n = $&v(xdut.xcore.src_n)

  alter vcd dc = $vd_p
  alter vcg dc = $vg_p
  alter vcs dc = $vs_p
  op
  let margin = 1000 * ($vd_p - $vs_p - @m.xmc.msky130_fd_pr__nfet_01v8[vdsat])
  echo "rf_sat_margin_mv = $&margin"

  alter vcd dc = $vd_n
  alter vcg dc = $vg_n
  alter vcs dc = $vs_n
  op
  let margin = 1000 * ($vd_n - $vs_n - @m.xmc.msky130_fd_pr__nfet_01v8[vdsat])
  echo "rf_sat_margin_mv = $&margin"
  let state = state + 1
end
.endc
.end
