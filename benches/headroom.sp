* headroom: RF pair saturation margin at the LO crossing
.include cells/mixer.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

* Both quad gates at lo_bias: each quad device carries half its side's current,
* and the RF drains sit lowest
Vgp   gate_p lo_bias 0
Vgn   gate_n lo_bias 0

Rrfp  rf_p 0 50
Rrfn  rf_n 0 50

Xdut  vdd 0 iref en hg rf_p rf_n gate_p gate_n lo_bias out_p out_n mixer_path

Xnext out_p out_n next_stage

* Bench-side copy of XM1 (cells/mixer_core.spice), outside the circuit. Its
* terminals are set to each RF device's operating point in turn, so Vdsat
* reads the same on the schematic and on the extracted core, whose fingers
* are separate devices
Vcd   cd 0 0
Vcg   cg 0 0
Vcs   cs 0 0
XMC   cd cg cs 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16
+     ad=1.74 as=1.96 pd=16.64 ps=18.72

.control
set num_threads=1
save xdut.xcore.drain_p xdut.xcore.drain_n xdut.xcore.src_p xdut.xcore.src_n
+    xdut.rfg_p xdut.rfg_n @m.xmc.msky130_fd_pr__nfet_01v8[vdsat]
op
* shell variables outlive the operating point's plot
set vd_p = $&v(xdut.xcore.drain_p)
set vg_p = $&v(xdut.rfg_p)
set vs_p = $&v(xdut.xcore.src_p)
set vd_n = $&v(xdut.xcore.drain_n)
set vg_n = $&v(xdut.rfg_n)
set vs_n = $&v(xdut.xcore.src_n)

* XM1
alter vcd dc = $vd_p
alter vcg dc = $vg_p
alter vcs dc = $vs_p
op
let margin_p = 1000 * ($vd_p - $vs_p - @m.xmc.msky130_fd_pr__nfet_01v8[vdsat])
echo "rf_sat_margin_mv = $&margin_p"

* XM2
alter vcd dc = $vd_n
alter vcg dc = $vg_n
alter vcs dc = $vs_n
op
let margin_n = 1000 * ($vd_n - $vs_n - @m.xmc.msky130_fd_pr__nfet_01v8[vdsat])
echo "rf_sat_margin_mv = $&margin_n"
.endc
.end
