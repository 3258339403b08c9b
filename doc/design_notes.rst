.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================================
403 MHz Gilbert Mixer: Design Notes
=======================================

1. Staircased IF from the deep n-well junction
==============================================

The first transient runs of the whole mixer gave an IF that was neither
accurate nor repeatable. At reltol 1e-5 and a 25 ps maximum step the mix bench
printed 6.90 dB of conversion gain and 20.2 dB of purity, with the largest spur
at 6 MHz. The spurs sat at odd harmonics of the IF (6, 10, 14 and 18 MHz) at a
nearly fixed level of about 2 mV whatever the RF level, so they were not
distortion of the circuit. The low-passed IF was visibly stepped.

The runs below were made at tt with `signoff sim` on scratch copies of the
mix bench and, for the last four, of the cells. None of them is part of the
project or of CI.

The table lists each variant with the gain and purity that it gave.

=====================================================  =========  ==========
Variant                                                Gain (dB)  Purity (dB)
=====================================================  =========  ==========
trapezoidal, reltol 1e-5, 25 ps                        6.90       20.2
trapezoidal, reltol 1e-5, 10 ps                        2.19       12.7
trapezoidal, reltol 1e-5, 5 ps                         6.66       23.8
trapezoidal, reltol 1e-6, 25 ps                        6.57       19.6
Gear, reltol 1e-5, 25 ps                               4.47       29.1
Gear, reltol 1e-6, 25 ps                               4.32       42.5
Gear, reltol 1e-6, 10 ps                               3.36       22.8
Gear, reltol 1e-7, 25 ps                               4.28       48.3
trapezoidal 10 ps, MIM capacitors as ideal capacitors  1.87       13.5
trapezoidal 10 ps, poly resistors as ideal resistors   3.48       14.5
trapezoidal 10 ps, pw2dn diode in place of pw2nd       5.10       24.9
trapezoidal 10 ps, junction as a 20 fF capacitor       4.28       94.4
trapezoidal 10 ps, junction removed                    4.28       94.5
=====================================================  =========  ==========

A smaller step made the result worse, which points at an ill-conditioned
node rather than at truncation error. The cause was the p-well to deep n-well
junction of each follower, which if_follower held as a kit junction diode.
Both kit diodes that were tried (sky130_fd_pr__diode_pw2nd_05v5, which is in
fact the n+ diffusion junction, and sky130_fd_pr__model__parasitic__diode_pw2dn)
give rs as 9e-10 to 1e-9 in their model cards, and that internal node on the
IF output spoiled the solution at every step.

The junction is now an estimated capacitor (CJ_dnw, 36 fF) from out to vdd,
which is its capacitance at 1.35 V reverse bias from the pw2dn parameters at
tt. It is about 4 % of the 1 pF load, so its voltage dependence is of no
consequence. With it the mix bench gives 4.28 dB and 91.4 dB purity at 25 ps,
and 4.28 dB and 94.4 dB at 10 ps, so the benches keep the trapezoidal method
at reltol 1e-5.

2. Tail current 5 % below nominal
=================================

The tails bench reads each tail 5.1 % low at tt (4.9 % at slow_cold, 5.6 % at
fast_hot). The reference diode in bias_gen runs at Vds = Vgs while the tails
sit at about 0.25 V, and the channel-length modulation of the 1 um fingers
accounts for the difference. It is well inside the 15 % row, so no cascode was
added, because a cascode would cost the headroom that the split tail saves.

3. PMOS in the bias block
=========================

The gate-bias replicas must be fed from vdd, so bias_gen mirrors one 5 uA
unit finger into them through three 2/1 pfet_01v8 devices. These are the only
PMOS devices in the design. The signal path is NMOS alone.

4. Noise figure above the stretch row
=====================================

The noise bench gives 21.9 dB DSB at tt against the 20 dB stretch row. At the
output the front end contributes 30.8 nV/rtHz (RF pair 23.1, tails 15.2,
degeneration resistor 13.2, source 3.5) and the back end 19.5 nV/rtHz (loads
11.3, followers 11.1, sinks 8.5, held quad 7.6). The tails come out at 0.44 of
the RF pair's noise power, not the 0.25 of the plan's estimate. Raising the
transconductor current or lowering the tails' gm/ID would recover the 1.9 dB
and is left for the next revision, since the row is a stretch figure.
