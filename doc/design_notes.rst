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
give rs as 9e-10 to 1e-9 in their model cards. That figure is per unit area, so
at the drawn well area of about 96 um2 the series resistance comes to about
1e-11 ohm, and that internal node on the IF output spoiled the solution at
every step. With a copy of the pw2dn card at rs = 0 the first cut gave the
same 4.28 dB as the capacitor (FC-5 in doc/design_review.rst).

The junction is now an estimated capacitor (CJ_dnw, 36 fF) from out to vdd,
which is its capacitance at 1.35 V reverse bias from the pw2dn parameters at
tt. It is about 4 % of the 1 pF load, so its voltage dependence is of no
consequence. With it the mix bench gives 4.28 dB and 91.4 dB purity at 25 ps,
and 4.28 dB and 94.4 dB at 10 ps, so the benches keep the trapezoidal method
at reltol 1e-5.

2. Tail current 5 % below nominal
=================================

The tails bench reads each tail 5.5 % low at tt (6.3 % at slow_cold, 4.7 % at
fast_hot). The reference diode in bias_gen runs at Vds = Vgs while the tails
sit at 0.18 to 0.27 V, and the channel-length modulation of the 1 um fingers
accounts for the difference. It is well inside the 15 % row, so no cascode was
added, because a cascode would cost the headroom that the split tail saves.

3. PMOS in the bias block
=========================

The gate-bias replicas must be fed from vdd, so bias_gen mirrors one 5 uA
unit finger into them through three pfet_01v8 devices. These are the only
PMOS devices in the design. The signal path is NMOS alone. In the first cut
the mirrors were 2/1, and the lo_bias feed sat 3 to 36 mV from triode at
slow_cold and at the hot crossings with resistors high (FC-3). They are now
8/1, and the feed keeps at least 82 mV over its saturation voltage at every
crossing in doc/crossings.rst.

4. Noise figure above the stretch row
=====================================

The first cut gave 21.9 dB DSB at tt against the 20 dB stretch row. At the
output the front end contributed 30.8 nV/rtHz (RF pair 23.1, tails 15.2,
degeneration resistor 13.2, source 3.5) and the back end 19.5 nV/rtHz (loads
11.3, followers 11.1, sinks 8.5, held quad 7.6). The tails came out at 0.44 of
the RF pair's noise power, not the 0.25 of the plan's estimate.

The fix moved current from the followers (2 x 50 uA to 2 x 45 uA) and the
old follower share into the transconductor (2 x 80 uA to 2 x 90 uA), gave the
RF pair 16 fingers in place of 8, and lowered D from 1.47 to 1.35. Tail and RS
noise reach the output scaled by ((D - 1)/D) squared, so both fell. The noise
bench now gives 19.4 dB at tt with the RF pair at 26.3, RS at 14.0 and the
tails at 12.8 nV/rtHz of the output (schematic, `signoff sim` of the noise
bench at tt on commit cb73ca3).

5. RF pair headroom followed the poly corner
============================================

The first cut raised both replica sources with poly resistors carrying a
fixed 5 uA, so the tail drains and lo_bias moved with the resistor corner
(FC-4). The first fix replaced R1 alone by a triode NMOS (1/4, gate on
rf_bias). The tail drains then held 0.18 to 0.27 V, but the RF pair margin at
the LO crossing fell to 42.5 mV at ss, 85 C, 1.62 V with resistors low, below
the 50 mV rf_headroom row, because lo_bias still followed R2 (1.23 V there
against 1.37 V with resistors high). R2 is now a triode NMOS too (1/10, gate
on lo_bias), and the margin lies between 129 and 227 mV at the three corners
and five crossings that were run. A 1/8 device gave 79 mV at slow_cold and a
1/14 device pushed the lo_bias feed 22 mV into triode at the hot crossings.
These runs used the oppoint and headroom benches with `signoff sim` on
scratch copies of the cells at each corner (schematic).

6. Linearity of a wider RF pair
===============================

Widening the RF pair raises its gm/ID (14 at tt with 16 fingers, against
11.9 with 8) and so lowers the overdrive that sets the undegenerated IIP3.
At RS of about 420 ohm (D near 1.25) the 16-finger pair gave -8.5 dBm at
slow_cold with 35 uA followers, against the project's target of -8 dBm. The
followers at 45 uA gave -7.1 dBm and at 50 uA the same, so past 45 uA the
IIP3 limit sits in the pair. RS of about 590 ohm (D of 1.35 at tt) gives -6.1 dBm at
slow_cold, -5.4 dBm at tt and -5.1 dBm at fast_hot, while the gain stays
above 5.6 dB at every corner and crossing run (schematic, iip3 and mix benches
with `signoff sim` on scratch copies of the cells). The choice is recorded
with the degeneration sweep in doc/degeneration.rst.

7. Probes that the extracted core does not have
===============================================

The headroom bench read the RF pair's saturation voltage with @m probes of
XM1 and XM2 inside mixer_core. The extracted core holds each finger as its own
device (X0, X1 and so on), so those probes name nothing once the drawn core
is simulated. The bench now reads the drain, gate and source voltages of each
RF device at its operating point and sets them on a bench-side copy of XM1
(XMC, kept equal to the cell by tests/test_bench_copies.py), whose Vdsat it
reads in a second operating point. On the schematic both ways give 174.5 mV
at tt (`signoff sim` of the headroom bench at tt, commit cb73ca3 cells). The
oppoint bench still reads device probes, so `make crossings` runs it with
``--schematic``.

8. A schematic fault that the extracted core did not see
========================================================

The planted tail slip (tests/faults/tail_slip.patch) edited XMT2 in
cells/mixer_core.spice. Once signoff/mixer.toml gave mixer_core its layout
key, every bench simulated the extraction of the drawn core, and a patch of
the schematic alone would have left the simulated tails untouched. This was
found by reading, before the fault was run against the drawn core. The patch
now also turns the B pair nearest the outer end of each tail island of
layout/mixer_core.py into dummies, and the fault rebuilds the layout before
its runs. On a patched copy the tails bench at tt reads -26.3 % on the slipped
tail against -5.5 % on the other (`signoff sim` of the tails bench at tt,
extracted core, commit 4e48800 with the patch applied).

9. A quasi-static quad in the model
===================================

The first model took the quad's switching loss from the DC steering of one
switching pair under the LO at its gates. That loss came to 0.003 dB, and
the model read 8.40 dB against the transistors' 7.01 dB at tt. A transient
of one side alone, its source held at RF ground, also lost nothing (0.5 %).
With the tail and half of RS on that side the loss was 0.38 dB, and with the
whole transconductor and two equal switching pairs it was 1.16 dB, close to
the 1.46 dB that the whole circuit shows between gate and IF. The quad's
common sources bounce together at twice the LO, the tails hold the common-mode
current, and so the RF devices' operating point moves at 2 f_LO and mixes
part of the signal away. The model's switching efficiency now comes from that
transient (model/decks/commutation.sp), and the model reads 0.34 to 0.42 dB
high at the four corners (`signoff sim` of the model bench at each corner,
commit 0df8bfd). These runs were made on scratch decks under build/.

10. Shorts and imbalance met while shielding the core's tracks
==============================================================

The core was redrawn so that every p/n track pair lies between two vss
shields and every stub of a role crosses all the tracks of that role. Each
step was checked with DRC, LVS and extraction of signoff/mixer_core.toml on
draft copies, and these failures were met on the way.

- One drain pair shared by the RF and quad rows put stubs of both rows at the
  same x, so drain_p and drain_n shorted through a via. Each row now has its
  own drain pair, joined by jumpers at the row ends.
- The quad's height was stacked without its shield tracks, so a drain track
  overlapped a shield and shorted drain_p to vss. The stacking now counts
  every track.
- The wider RF row lay more than 15 um from the guard ring (latch-up rule
  LU.2). p-tap strips tied to the shields now sit beside it, with the source
  jumper outside them, where an end vss bar had first shorted src_p.
- The IF nets differed by 1 % in capacitance, because the IF stubs had open
  sides of unequal length. A vss stub now runs above every gate bar.
- In the I/Q core the first quad order balanced the couplings but not the
  totals (lo_q 7.4 % apart), and unequal I and Q stub lengths coupled 0.45 fF
  from the drains into lo_q. The order I1 Q1 I2 Q2 I4 Q3 Q4 I3, mirrored,
  was found by a search with the totals as a constraint, and every stub and
  track of a role has the same length.

The symmetry command bench (layout/check_symmetry.py) now holds the result in
both configurations of kind analog. The old layout fails all four of its rows
(19.2 % pair imbalance, 9.2 % junction imbalance, 2.96 fF of net LO-to-IF
coupling).

11. I/Q offset from the extracted quad's finger mismatch
========================================================

The first I/Q core kept the single quad's device, ten fingers of 0.75/0.15,
for each of its eight quad devices. On the schematic the I/Q offset came to
30.1 and -32.6 mV (mean less and plus 3 sigma of 40 samples at tt), already at
the 30 mV row, and on the extracted core to -60.2 and 66.6 mV. In each held
state an I and a Q device share a side's current at equal gate voltage, so
their threshold difference splits it, and the average over the four held
states keeps (I_side/8) (gm/ID) (dVth(Q2) + dVth(Q3) - dVth(Q1) - dVth(Q4)) of
the I channel's differential current. Into 12 kohm that is about 23 mV sigma.

The extraction holds each finger as its own device, and the PDK's mismatch
draw scales with 1/sqrt(w l mult) of each instance. A scratch deck at 45 uA
gave a gate voltage sigma of 4.2 mV for one nf=10 device of 0.75/0.15 and
7.3 mV for ten single-finger devices of the same size, so the schematic with
nf understates the mismatch that the extracted core sees by nearly 2. The
architecture's estimate of 24 mV came from nf devices and inherits that error.

Four quad fingers were tried on scratch copies of the cell with one instance
a finger, at tt with 40 samples (`signoff sim` of iq_offset). The table gives
the worse channel's 3 sigma end.

=============================  ==================  ===================
Quad finger (10 a device)      Schematic (mV)      Extracted core (mV)
=============================  ==================  ===================
0.75/0.15                      55.0                66.6
0.75/0.30                      34.8                not drawn
1.5/0.30                       24.5                25.8
1.5/0.50                       16.5                20.4
=============================  ==================  ===================

For a given current the split error goes as (gm/ID) sigma(Vth), which falls
with length in strong inversion, so the longest finger gains most. The I/Q
quad now has ten fingers of 1.5/0.5 a device. Its gate area is about 6.7 times
the single quad's, and its own LO coupling (iq_lo_coupling, 2 pF) keeps the
swing at the gates (note 13). With the I quad at its crossing and the Q quad
held, the held Q device carries the side current at lo_bias plus 0.4 V, so
the RF pair keeps a larger margin than in the single mixer (iq_rf_headroom).

12. Quad flicker in the I/Q channels
====================================

In the single mixer a quad device carries either all or none of a side's
current outside the LO edges, so its flicker reaches the IF only through the
edges. In the I/Q pair an I and a Q device always share a side's current, so
each device's flicker changes the split at baseband whenever it conducts. A
1 MHz, 1 mV tone on one I gate reached the I output at 0.545 of its held level
while mixing, and a tone on a Q gate at 0.027 (scratch decks at tt). The
noise bench therefore counts each channel's own quad flicker from the held
.noise at 0.5 and the other quad's at 0, prints the plain held estimate beside
it, and may read about 0.4 dB low (0.545 squared against 0.5 squared).

The quad flicker then dominates the I/Q noise figure. With 0.75/0.15 fingers
the estimate was 25.9 dB on the extracted core, with 1.5/0.3 fingers 23.9 dB
on the schematic and with 1.5/0.5 fingers 23.3 dB on the schematic, against
the 20 dB stretch row. Without the quads the same estimate is about 19.8 dB,
so no quad size within the LO drive reaches the row. It is listed as missed in
signoff/pending with its best figure.

13. LO coupling of the I/Q quads
================================

The I/Q pair first reused lo_coupling (1 pF). With 1.5/0.5 quad fingers the
LO fundamental at the quad gates of the extracted core fell to 909 mV against
991 mV in the single mixer, because each phase drives nearly seven times the gate
area. iq_lo_coupling has 2 pF capacitors and the same 20 kohm bias resistors
(R_b (C_c + C_gate) about 42 ns), and brings the swing back to 957 mV at tt
(`signoff sim` of iq_mix at tt, extracted I/Q core). The gain moved by only
0.03 dB, so the quad is well switched at either swing.

14. Held quad devices in triode at a hot crossing
=================================================

The first crossing record of the I/Q pair (``make crossings``, commit 805517a
with the sweep's own changes) gave 3.76 dB of channel gain, 53 dB of purity
and 54.7 dB of image rejection at ss, 85 C, 1.62 V, resistors high, against
5.45 dB at ss_hot_low, while the mixer at the same crossing gave 6.82 dB. A
scratch operating point with both quads held put the IF nodes at 1025 mV and
the RF drains at 891 mV, so the held quad devices had 134 mV of Vds. In the
mixer a conducting quad device carries the whole side current, and in triode
it still passes it. In the pair an I and a Q device split the side current,
so once they leave saturation their Vds, and with it the IF swing, steers the
split. A held device's margin is the IF level less its gate level plus its
threshold, whatever its width, so the gate level had to come down.

The quads now take their gate bias from iq_gate_bias, a poly divider two
thirds of the way from lo_bias down to rf_bias (about 0.4 uA), decoupled by
1 pF. quad_bias sits 160 mV under the old lo_bias at tt. At ss, 85 C, 1.62 V,
resistors high the gain came back to 7.07 dB with 77.9 dB of image rejection,
and the RF pair's margin at a quad's crossing fell from 280 to 220 mV at
slow_cold (`signoff sim` of iq_mix and iq_headroom on a scratch copy,
extracted I/Q core). The held benches drive the gates from quad_bias, which
mixer_iq_path brings out in place of lo_bias.

15. reltol lost after reset
===========================

The iip3 and iq_iip3 benches set ``option reltol=1e-5`` once and then ran
their second level after ``reset``. A small deck showed that reset returns
reltol to its default of 1e-3, so the -24 dBm level ran at the loose
tolerance. Both benches now set the option again after reset, as the iip2
bench does. No run compares the two on the same circuit.

16. Transconductance of the model
=================================

With the switching efficiency taken from a quad driven at Gm =
1/(1/gm + RS/2), the model read 0.77 to 0.93 dB above the transistors at the
four corners, inside the 1 dB row by 0.07 dB. A held-quad AC run at tt gave
Gm = 0.831 mS against 0.884 mS from that form. The RF pair's body is on vss
and its drain is held by the quad, so body effect and output conductance add
to the degeneration. Gm = 1/(1/gm + (1 + (gmb + gds)/gm) RS/2), with gmb and
gds from the held core, gives 0.836 mS, and the model now reads 0.43 to
0.52 dB high. A 1 mV drive in the commutation run moved the switching factor
by up to 0.08 dB for a 6 % change of drive, so it now drives 10 mV, about the
gate level of the mix bench at -40 dBm.

17. Bias settling in the IIP2 window
====================================

The first iip2 bench took its 2 us window after 0.5 us. After the LO starts,
lo_bias and rf_bias drift by about 2 mV and settle over about 1 us, and that
drift put the IF tones' skirts into the IM2 bin at -116 dBV against about
-139 dBV once settled. Its IM2 slope read 1.07 and the bench refused it. The
window now starts at 1.5 us. Between -30 and -24 dBm IM2 rose 2.99 dB per dB,
because higher even orders reach its bin, so the figure is taken between -34
and -30 dBm.

18. Via pads at the switch's finger pitch
=========================================

The first drawing of the high-gain switch (five fingers of 4/0.15, centred
above RS) passed LVS but failed DRC with 80 metal 2 spacing errors (met2.2).
Each column's stub crossed both switch source tracks, and it passed within
0.135 um of the neighbouring column's via pad, which was 0.37 um wide, at the
0.48 um finger pitch. The switch's vias now take their metal 2 from the stub
alone, which is 0.32 um wide and encloses the via by 0.06 um, so the stubs
keep 0.16 um apart. Both cores then passed DRC and LVS (`signoff run` of
signoff/mixer_core.toml and signoff/mixer_iq_core.toml with ``--only
drc,lvs``).

19. Wake-up from discharged replica lines
=========================================

The first power-down pulled all four bias lines to vss. On wake-up the 5 uA
replica feeds then charged rf_bias, with 4 pF of RF coupling, and lo_bias,
with the I/Q pair's quad_bias divider and its 8 pF of LO coupling, from 0 V.
The mixer woke in 1.69 to 2.42 us, over the 2 us target at tt and
slow_cold. The I/Q pair read 1.81 to 2.64 us on a 4.2 us run, but its
outputs were still creeping at the end of that run. On a 7 us run the same
circuit took 3.44 us at tt and 4.08 us at slow_cold, over the 3 us row.
rf_bias and lo_bias are now pulled to vdd in power-down, with the replicas
cut from vss, so each replica diode pulls its line down with far more than
its feed current. The wake-up is then 0.81 to 1.11 us for the mixer and 0.87
to 1.19 us for the I/Q pair (wakeup benches, schematic, four corners), and
the measurement refuses a run whose last 0.5 us still drifts by more than a
fifth of its band. Two other attempts were run first. A 20 um tail-line
resistor in place of 50 um gave 1.26 to 1.78 us on the mixer but left iref
at 0.2 V in power-down, where a missing sink-line switch no longer showed in
the supply current. A 4 times lower quad_bias divider gave 2.51 and 3.03 us
on the I/Q pair at tt and slow_cold.

20. IM2 bin growing faster than second order
============================================

After the high-gain switch was drawn, the iip2 bench at tt refused its figure
because the 1.5 MHz product grew 3.40 dB per dB between -34 and -30 dBm
(-152.4 and -138.8 dBV), outside 2 +/- 0.3. Its level at -30 dBm is that of
the first landing (about -139 dBV), but at -34 dBm it lies about 5 dB lower,
so the second-order part from the layout's asymmetry is now smaller and the
higher even orders show in the bin. Three attempts were run at tt on the
extracted core (``signoff sim signoff/mixer.toml iip2`` on scratch copies of
commit 07d01a3). With reltol 1e-6 in place of 1e-5 the slope was 2.92 dB/dB
(-150.8 and -139.2 dBV). With the window starting at 2.5 us in place of
1.5 us the slope was 2.89 dB/dB (-149.2 and -137.7 dBV), and the product's
phase moved by the 180 degrees that a 1 us later start gives a 1.5 MHz tone,
so it is a product of the tones and not settling or solver error. At -38 and
-26 dBm the bin read -159.5 and -132.8 dBV, slopes of 1.8 and 1.5 dB/dB on
either side, so no pair of levels within the bench's floor margin gives a
second-order slope. The IIP2 taken at -30 dBm with the whole bin counted as
IM2 is +84.6 dBm, against the +50 dBm row, but the bench does not state it
because its slope check fails. The row stays in signoff/pending.

The iip2 row now takes that figure as what it is, a lower bound: the whole
1.5 MHz bin at -30 dBm is counted as IM2, and only the IF tones' slope is
checked (1 dB per dB within 0.1), so that compression cannot raise it.
The bound reads +85.2 dBm at tt with every block extracted. ``make
iip2-mismatch`` records the IIP2 with mismatch, where the IM2 is real, in
doc/iip2_mismatch.rst: +42.4 dBm at the median and +28.4 dBm at worst of 20
samples at tt (commit e78f831).

21. Load units with their own contact heads
===========================================

Each 6 kohm load was split into two series units for the D A B B A D array.
Two units of half the 24.7 um length gave 6.11 kohm, 4.7 % high, because each
unit brings its own contact heads. Units of 11.735 um give the single
resistor's 5.83 kohm at tt. The benches' resistor copies (tails, core and the
noise bench's resistor check) follow the unit.

22. Mid nets of a one-row load array
====================================

In one D A B B A D row the p and n units cannot have the same neighbours,
and the extracted mid nets of mixer_loads came out 3.4 % apart, over the
2 % pair_balance row. Units at a 5 um pitch with a vss shield (local
interconnect and metal 1) between every two, and mid tracks drawn across the
whole row, bring it to 0.7 %. In iq_loads the order puts In beside Qp twice
and Ip never beside Qn, and the mid nets coupled 0.15 fF across channels
through the metal 2 stubs. A second track shield did not change it, and
metal 2 vss shields between the stubs brought it to 0.03 fF.

23. Metal 3 area at a resistor head
===================================

The via stack at each coupling resistor's head failed the metal 3 minimum
area rule (met3.6). A 0.6 um metal 3 square at each stack clears it.

24. quad_bias from a loaded tap
===============================

The I/Q quads' bias came from the tap of a 366 and 183 kohm divider between
lo_bias and rf_bias, with about 9 pF on it (its decoupling and four 2 pF LO
couplings through their gate resistors). After power-down, which holds both
lines and so the tap at vdd, it was still 20 mV from settled 6 us after en
at tt. A lower divider fed from the replica lines cannot be faster than the
replicas' own source resistance (about 80 and 50 kohm at tt), and a divider
with a feed and sink of its own moved rf_bias by tens of millivolts through
their mirror error. The tap now drives a PMOS source follower (lvt, four 2/2
fingers), whose gate is set one Vgs under the tap by a matched diode finger
at a quarter of its current, with the diode's current returned to the tap by
a mirror unit. Feed and sink built from one unit shape cut the tap error from
120 mV (a first try with unlike devices) to under 25 nA, 3 mV. The standard
PMOS, with a Vgs near 1.1 V, left the level shift's sink in triode, which the
lvt device avoids. quad_bias then lies within 4 mV of the divider's level at
five corners and settles within 5 mV in 1.64 us at tt and 2.14 us at ss,
85 C, 1.62 V, resistors high, from a scratch deck with the LO and RF on (I/Q
supply current 382.65 uA at tt, power-down 0.46 to 2.41 nA).

25. Follower gate riser into the well ring
==========================================

At the follower's first LVS, in and out were one net. The via riser on the
follower's gate strap reached 0.03 um into the p-well tap ring, which is on
out. A device-to-ring margin of 0.8 um in place of 0.5 um clears it.

26. Quad bias divider ratio at the slow corner
==============================================

With its resistors cut into units and the first sizes, iq_gate_bias read a
divider_ratio of 0.6483 at slow_cold on the schematic, under the 0.65 floor.
Two causes were found. First, the kit models an nf=4 instance differently
from four separate fingers at ss and ff (not at tt), and Magic extracts
single fingers, so schematic and layout disagree there. Second, two real
errors: the level shift's sink ran with its drain 0.1 to 0.4 V below the
mirror's, and at l = 2 um it fell 3 % short, so the tap current return pushed
about 28 nA into the tap (+3.4 mV at fast_hot), and the follower's drain sat
0.5 V below its diode's, a 3.5 mV offset at ss_hot_low. The mirror at
l = 4 um (3/4 NMOS and 4/4 PMOS fingers) and the follower and its diode at
l = 3 um (3/3 lvt fingers) bring the extracted ratio to 0.656 to 0.680, for
about 1 uA more feed. Three other variants were run first (the mirror at
l = 4 um alone, every device at l = 4 um, and an NMOS diode on the
follower's drain).

27. A track that only a stub created
====================================

With the sink-line switch deleted (the planted sink_switch fault), the bias
block's layout script stopped, because only that switch's stub gave the
sink_bias track its span. The line resistor and capacitor connections now
set the span too, so the patched script draws and the fault reaches the
extracted netlist.

28. Transients with every block extracted
=========================================

With every leaf simulated from its extraction, each finger and dummy is a
device of its own (a follower went from two instances to 19, and the I/Q top
to about 1.5 times its devices), and the transients of both tops took about
twice as long as with the cores alone extracted. The IIP3 benches at 20 ps
and the mismatch transients at reltol 1e-4 (doc/steps.rst) did not make up
for it, and CI took 74.5 minutes on 8 cores. The 40 iq_mismatch samples
alone took about 86 run-minutes. The step and tolerance of the mix-type
transients, and the mismatch window, are the next to compare.

29. Two copies of the I/Q pair in one transient
===============================================

iq_hg_mix simulated the I/Q pair in both modes as two whole copies side by
side. In CI (.ci/run on 5dc9d53) it took 1324 s a run at each corner,
against 274 s for iq_mix, which is one copy: 74 % of the bench's 30 minute
limit. At tt next to five other runs the doubled deck took 597 s. The two
modes now run in turn in one deck (alterparam and reset keep the sample),
and the low mode's columns join the high mode's on their shared grid, so the
post and its file are unchanged. The pair took 455 s at tt with the same
figures as iq_mix (7.489 and 7.496 dB, step 2.636 dB), and 351 s at reltol
1e-4 in make steps-transients.

30. reset forgets the saved vectors
===================================

The first make iip2-mismatch run (commit 72f4710, eight samples side by side)
lost 6 of its 20 samples: the kernel's out-of-memory killer stopped their
ngspice runs (exit code -9) at about 4 GB each. ngspice 45 forgets the save
list at reset (a three-node deck saved one vector before reset and every
vector after it), and the iip2 bench resets before each of its two levels,
so each 5 ps run kept every node of the circuit. The iip3, iq_iip3 and
iq_hg_mix benches lost their save list the same way for their second run.
Each of them now repeats its save line after every reset. Saving fewer
vectors does not change the solution, so the figures stay as they were.

31. Tolerance kept at -30 dBm, refused at -48 dBm
=================================================

make steps-transients kept reltol 1e-4 for the iip3 bench, whose IM3 moved
0.002 dB at most from 1e-5 with tones at -30 and -24 dBm. The compression
sweep runs the same bench from -48 dBm a tone, where IM3 lies some 90 dB
under the IF tones, and there its post refused the run: the lower IM3 grew
2.69 dB per dB, outside 3 +/- 0.3. The sweep's copies of the bench now run
at reltol 1e-5, and the sign-off's rows, which hold the -30 dBm figure,
keep 1e-4.

32. CI over its time with every block extracted
===============================================

With the step, tolerance and settling time of doc/steps_transients.rst and
doc/steps_settling.rst, the I/Q modes run in turn and four cores for each
top level, .ci/run on a clean clone of 828e153 took 44.7 minutes and
289 CPU-minutes on 8 cores, down from 74.5 minutes on 5dc9d53, and both tops
took about 40 minutes with their faults. That is still over the 30 minute
and 200 CPU-minute aims. The 40 iq_mismatch samples took 45 run-minutes,
iq_iip3 27, iq_hg_mix 21 and iip2 20. The mix bench's tolerance was refused
(its purity moved 0.110 dB at slow_cold), and the IIP2 bench's step was
refused at the earlier comparison. What is left is the size of the
extracted netlists, which hold every finger and dummy as a device.

33. Every finger a device of its own
====================================

Magic extracts each finger and each dummy of a drawn block as an instance
of its own: 156 transistors in mixer_iq_core, 116 in mixer_core and 19 in
each follower. Every one is a BSIM4 evaluation at every Newton iteration,
and that evaluation set the run time of every transient of both tops. The
top levels now simulate Magic's netlists with each group of parallel
fingers (same gate, body, pair of diffusion nets, width and length) as one
instance with m and mult equal to its count, the area and perimeter on
each diffusion net kept, and devices with all four terminals on one net
left out, as LVS leaves them out (layout/merge_fingers.py, make netlists).
mixer_iq_core becomes 13 instances, mixer_core 9 and a follower 2.

The width stays that of one finger, so the kit's narrow-finger factors of
note 11 apply as before. ngspice reports gm, drain current and capacitances
of an instance with m as the total of its copies, and the kit scales the
mismatch draw by 1/sqrt(l w mult), so one draw for N fingers has the spread
of N draws averaged. The samples are different draws, so the mismatch rows
can only be compared as statistics: the CI run of 828e153 on Magic's
netlists read the worst I/Q image rejection sample at 38.1 dB and the offset
ends at -9.94 and 12.18 mV, and that of 8c08af5 with the fingers merged 40.1
dB and -8.44 and 9.16 mV. One iq_mismatch sample at tt took 49.8 s on
Magic's netlists and 11.1 s merged (the same deck run by hand, with a first
cut of the merge that still kept the devices shorted on one net).

The script refuses a merge that loses a finger, any diffusion or any other
line, and the faults that redraw a block rebuild its merged netlist. A
configuration of kind models runs no LVS or capacitance check on the
netlists that its extracted key names (the reports of both tops list lock,
spec and faults alone), so the chain is each block's LVS on Magic's netlist
in its own configuration, then that refusal.

doc/steps_netlists.rst (make steps-netlists, commit 0d3ccdf) ran every bench
that a row reads without mismatch on both netlists at tt and slow_cold: no
figure moved by more than 0.048 dB (the mix bench's purity at tt), and the
benches took 2013 s in all against 9812 s. .ci/run on a clean clone of
8c08af5 then took 12.6 minutes and 69 CPU-minutes on 8 cores, and 34.1
minutes on two cores (taskset, commit 16371f3).

34. Purity at reltol 1e-5 depends on the netlist
================================================

The first make steps-netlists run (commit d42db91, whose record was not
written because the iq_noise line was not read) gave the mix bench's purity
at slow_cold as 85.725 dB on Magic's netlists and 85.921 dB merged, at the
reltol of 1e-5 that the deck then had. By hand with ``signoff sim`` on the
same netlists and deck, reltol 1e-6 gave 85.821 and 85.846 dB and reltol
1e-7 85.846 and 85.845 dB, so at 1e-5 each netlist lies up to 0.12 dB from
the converged purity, on either side. The record keeps 1e-5 on the merged
netlists alone (0.076 dB from 1e-7), but the mix bench now runs at 1e-6,
where both netlists agree within 0.025 dB, at 33 s a run.
