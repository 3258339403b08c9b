.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the checks that cover them
.. ----------------------------------------------------------------------------

=========================================
403 MHz Gilbert Mixer: Design Review
=========================================

1. Findings on the plan
=======================

The plan of the split-tail Gilbert mixer was reviewed before design by reading
and hand calculation, and fixed in its second revision. Each finding below
names the case that failed, its severity, the fix, and the test or run that
now covers it. Serious means that a binding row would fail or be judged
wrongly. The figures are those of the sign-off run named in section 4.

The table gives the eight findings.

=====  ======================================  =========  ==========================================  ==========================================
Item   Failing case                            Severity   Fix                                         Covered by
=====  ======================================  =========  ==========================================  ==========================================
DR-1   The LO gate bias rule put the quad      serious    Both gate biases are replicas (one finger   Row rf_headroom of signoff/mixer.toml
       bias above the rail at slow_cold, or               on a poly resistor) with the single rule    (RF pair Vds over Vdsat with both quad
       left the RF pair out of saturation at              lo_bias = rf_bias - Vth + 0.1 V + Vgs of    gates at lo_bias, at least 50 mV, every
       the LO crossing.                                   the quad at half current.                   corner), benches/headroom.sp.
DR-2   The tails bench read the RF drains, so  serious    Each tail is the port current less the RS   The planted fault tests/faults/tail_slip
       a single-tail error of up to 21.8 %                current, with RS read from a bench-side     .patch (XMT2 at 14 of 18 fingers) must
       passed at D = 1.6.                                 copy of the kit resistor.                   fail the tail_current row.
                                                                                                      tests/test_bench_copies.py keeps the
                                                                                                      copies equal to the cells.
DR-3   IM3 at -30 dBm sat near the             serious    The iip3 bench runs at reltol 1e-5 and a    The iip3 bench refuses its figure
       simulator's tolerance, and nothing                 5 ps step at -30 and -24 dBm, and refuses   (mixmeas/iip3.py). tests/test_iip3.py
       checked the 3:1 slope.                             its figure on a slope outside 3 +/- 0.3 or  checks the extraction on a synthetic
                                                          a floor within 20 dB of IM3.                cubic and every refusal.
DR-4   Held benches on a bench-side copy of    serious    cells/mixer.spice holds mixer_path (quad    The tails, headroom, offset and noise
       the top missed a miswired sink bias.               gates as pins) and mixer. Every bench       benches instantiate mixer_path.
                                                          includes that one file.
DR-5   One held .noise at 2 MHz lost the       moderate   Front end from held .noise at 403 and 399   The noise bench prints every part.
       source noise, counted the gate-bias                MHz, back end at 2 MHz, transconductor      tests/test_noise.py checks the
       resistors in full and counted                      flicker printed apart.                      arithmetic.
       transconductor flicker.
DR-6   0.35 um loads and small followers took  moderate   Loads 1.41 um wide, follower W L of 20      The offset row, 40 samples.
       the offset to the 30 mV row.                       um2.
DR-7   A pulsed LO started the coupling        moderate   The LO starts at its mean, R_b (C_c +       The mix bench refuses a gate mean above
       capacitors off their mean.                         C_gate) is about 21 ns.                     10 mV. tests/test_mix.py checks the
                                                                                                      guard in both signs.
DR-8   The tails lose current to headroom at   moderate   Tails of 1 um length, 5 uA a finger.        The tail_current row at fast_hot.
       fast_hot.
=====  ======================================  =========  ==========================================  ==========================================

2. Findings of the second reading
=================================

A second reading of the plan found two cases in its measurements. Both held
and were fixed in the measurement, not the limits.

The table gives both.

=====  ======================================  ==========================================  ==========================================
Item   Failing case                            Fix                                         Covered by
=====  ======================================  ==========================================  ==========================================
R2-1   Third-order products reach 7 MHz        The floor band is 16 to 20 MHz, where no    The iip3 bench prints the floor margin
       (2 x 403 + 404 MHz converted by the     product of order 5 or less falls.           (section 4). In the first cut at tt
       LO's third harmonic), so a floor                                                    (commit 5465298) the 7 MHz product sat
       taken from 6 to 20 MHz would refuse                                                 10.8 dB below IM3, so a 6 to 20 MHz
       a correct mixer.                                                                    floor would have refused the figure.
                                                                                           tests/test_iip3.py keeps a 7 MHz tone
                                                                                           at IM3 level accepted.
R2-2   Front-end noise read as a voltage at    Front-end noise is read at the ports and    The noise bench prints the referral
       the IF ports at 403 MHz loses the port  multiplied by K = S_load,out(2 MHz) /       factors (3.01 at 403 MHz, 2.95 at 399
       pole there, so the noise figure read    S_load,port(f), the load resistors' own     MHz at tt, extracted core). Without
       about 2 dB low.                         noise being a current at the same ports.    them the front-end noise power would
                                                                                           read 4.8 dB low.
=====  ======================================  ==========================================  ==========================================

3. Findings on the first cut
============================

The first cut (commit 88418c2) was read and simulated at the three corners and
at seven crossings. No binding row failed on the schematic. The five findings
were moderate, and the first two share one fix.

The table gives each finding with its fix and the run or row that covers it.

=====  ======================================  ==========================================  ==========================================
Item   Failing case                            Fix                                         Covered by
=====  ======================================  ==========================================  ==========================================
FC-1   Worst gain at a crossing: 2.64 dB at    Lower degeneration (FC-2). The crossing of  Rows of signoff/mixer.toml at ss_hot_low.
       ss, 85 C, 1.62 V, resistors low,        lowest gain (ss, 85 C, 1.62 V, resistors    make crossings (doc/crossings.rst): the
       against 3.13 dB at fast_hot.            low) is a corner of the project's own       lowest gain is 5.37 dB there on the
                                               (ss_hot_low), so CI holds every row there.  extracted core, and no crossing misses a
                                                                                           row or comes within 1 dB or 20 mV of one.
FC-2   Over-degeneration: D of 1.47 at tt, so  Current moved from the followers (2 x 50    make sweep-degeneration
       IIP3 had 10 dB to spare while the       uA to 2 x 45 uA) to the transconductor      (doc/degeneration.rst): D = 1.35 keeps
       noise figure missed its 20 dB stretch   (2 x 80 uA to 2 x 90 uA), RF pair of 16     about 2 dB over both the gain and the IIP3
       row at 21.9 dB.                         fingers, RS of 587 ohm, D = 1.35 at tt.     target. The noise bench gives 19.6 dB at
                                                                                           tt on the extracted core.
FC-3   The lo_bias feed PMOS (XMP2) sat 3 mV   Feed mirrors of 8/1 (Vdsat near 0.13 V),    The oppoint bench in make crossings: the
       from triode at ss, 85 C, 1.62 V,        and the lo_bias replica's drop on a         lo_bias feed keeps 82 mV over Vdsat at
       resistors high.                         triode NMOS in place of R2.                 the worst crossing (ss, 85 C).
FC-4   R1 carried a fixed 5 uA, so the RF      R1 and R2 are long triode NMOS devices      Row rf_headroom at every corner of
       pair margin followed the poly corner    (1/4 and 1/10), so the tail drain tracks    signoff/mixer.toml, ss_hot_low included.
       (71 mV at ss, 85 C, resistors low).     the tails' saturation voltage.              The crossings give 121.7 mV at least.
FC-5   Comments and the README gave gm/ID 14,  Every cell comment now gives the simulated  The oppoint runs of make crossings and
       1.1 mS and D of 1.6 where the           operating point with its run. The deep      the figures of section 4, each with its
       simulation gave 11.9, 0.91 mS and       n-well note gives rs per unit area (about   run. Design note 1 for the diode.
       1.47. The diode rs was given as a       1e-11 ohm at the drawn area).
       resistance.
=====  ======================================  ==========================================  ==========================================

One part of the FC-2 fix was not made. The follower sinks (9 unit fingers of
6/1 at 45 uA) keep the gm/ID of the tails, because both sink lines copy the
same 6/1 reference. Lower gm/ID needs longer fingers on a reference of their
own, or source degeneration in both the sinks and their reference. The sinks
give 8.7 nV/rtHz of the 38.3 nV/rtHz at the output, 5 % of the noise power
(noise bench at tt, extracted core), so halving their noise power would lower
the noise figure by about 0.1 dB. The sink keeps only 282 mV over Vdsat at the
lowest crossing (ss, 85 C, 1.62 V, resistors high). The stretch row is met
without it.

4. Runs
=======

The figures come from `signoff run signoff/mixer.toml` in .ci/run on a clean
clone of commit 5275adf, with mixer_core simulated from the extraction of its
layout and the other blocks from their netlists. The table gives the figures
that bear on the findings at each corner.

=================================  ==========  ==========  ==========  ==========
Figure                             tt          slow_cold   fast_hot    ss_hot_low
=================================  ==========  ==========  ==========  ==========
conversion gain (dB)               7.01        8.07        5.84        5.37
IIP3 (dBm)                         -5.72       -6.31       -5.49       -5.42
IF purity (dB)                     85.5        82.7        86.9        88.9
RF saturation margin (mV)          174.5       121.7       232.5       165.8
tail error, worse tail (%)         -5.5        -8.1        -3.2        -5.0
=================================  ==========  ==========  ==========  ==========

The planted tail slip reads -28.4 % on the slipped tail at slow_cold and
fails the tail_current row at every corner. The iip3 bench at tt gives IM3
slopes of 2.90 and 3.02 dB/dB and a floor margin of 77.5 dB in the 16 to 20
MHz band. The offset row reads -8.75 and 8.26 mV at tt, the mean of 40
samples less and plus 3 sigma (7.34 mV at its worse end on the schematic core
before it was drawn, `signoff sim` of the offset bench at tt on commit
cb73ca3). The model row reads 0.34 to 0.42 dB, and the planted quad fault
fails it by 27.6 to 57.5 dB. Both configurations end SIGNOFF PASS. The noise bench at tt gives 19.6 dB DSB, within the
20 dB stretch row, and 19.4 dB on the schematic core (commit cb73ca3).

The operating points below come from the oppoint bench, `signoff sim
sweeps/crossings.toml oppoint --corner C --schematic` on commit 38f73f8. The
bench reads devices by name, so it runs on the schematic core. The crossings
are in doc/crossings.rst.

=================================  ==========  ==========  ==========  ==========
Figure                             tt          slow_cold   fast_hot    ss_hot_low
=================================  ==========  ==========  ==========  ==========
RF pair gm/ID (1/V)                13.98       15.07       13.12       12.48
RF pair gm (mS)                    1.18        1.26        1.12        1.08
RS (ohm)                           587         653         519         515
D = 1 + gm RS/2                    1.35        1.41        1.29        1.28
tail drain (mV)                    213         185         245         267
tail Vds over Vdsat (mV)           126         110         144         164
lo_bias feed Vds over Vdsat (mV)   374         231         505         82
rf_bias (mV)                       1050        1069        1035        1101
lo_bias (mV)                       1293        1271        1326        1390
IF DC level (mV)                   1295        1066        1528        1169
output DC level (mV)               644         371         926         533
=================================  ==========  ==========  ==========  ==========
