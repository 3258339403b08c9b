* divider_ratio: iq_gate_bias alone, where quad_bias sits between lo_bias and rf_bias
* ------------------------------------------------------------------------------
* Supply, mode and tail reference
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Ven   en 0 {vdd}

* Two 6/1 fingers as in bias_gen
Iref  vdd tail_bias 10u
XMR   tail_bias tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+     ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------
* Gate bias lines
* ------------------------------------------------------------------------------
* The corner's levels of bias_gen in the I/Q pair, each behind about 10 kohm,
* the order of the replicas' own output resistance
Vlo   lo_emf 0 {lobias}
Vrf   rf_emf 0 {rfbias}
XRlo  lo_emf lo_bias 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRrf  rf_emf rf_bias 0 sky130_fd_pr__res_high_po w=0.35 l=10

Xblk  vdd en tail_bias lo_bias rf_bias quad_bias 0 iq_gate_bias

* ------------------------------------------------------------------------------
* Load: the bias resistors and coupling capacitors of both iq_lo_couplings
* ------------------------------------------------------------------------------
XRg1  quad_bias gate1 0 sky130_fd_pr__res_high_po w=0.35 l=21
XRg2  quad_bias gate2 0 sky130_fd_pr__res_high_po w=0.35 l=21
XRg3  quad_bias gate3 0 sky130_fd_pr__res_high_po w=0.35 l=21
XRg4  quad_bias gate4 0 sky130_fd_pr__res_high_po w=0.35 l=21
XCg1  gate1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCg2  gate2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCg3  gate3 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCg4  gate4 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
op
let ratio = (v(lo_bias) - v(quad_bias)) / (v(lo_bias) - v(rf_bias))
echo "divider_ratio = $&ratio"
.endc
.end
