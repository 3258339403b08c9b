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

The figures come from ``signoff run signoff/mixer.toml`` in a run of ``make
check`` on the working tree at commit 71a2e80, whose single-mixer cells,
layout script, benches and measurement code are those of commit 783375a,
with mixer_core simulated from the extraction of its layout and the other
blocks from their netlists. The table gives the figures that bear on the
findings at each corner.

=================================  ==========  ==========  ==========  ==========
Figure                             tt          slow_cold   fast_hot    ss_hot_low
=================================  ==========  ==========  ==========  ==========
conversion gain (dB)               6.91        7.97        5.74        5.28
IIP3 (dBm)                         -4.57       -5.26       -4.34       -4.28
IF purity (dB)                     90.9        85.8        94.6        98.9
RF saturation margin (mV)          174.5       121.7       232.5       165.8
tail error, worse tail (%)         -5.5        -8.1        -3.2        -5.0
LO at the output (dBV)             -119.2      -120.8      -117.8      -118.8
model less transistors (dB)        0.52        0.49        0.51        0.43
=================================  ==========  ==========  ==========  ==========

The planted tail slip reads -28.4 % on the slipped tail at slow_cold and
fails the tail_current row at every corner. The offset row reads -11.21 and
11.19 mV at tt, the mean of 40 samples less and plus 3 sigma. The planted
quad fault fails the model row by 44.9 to 76.3 dB. IIP2 is +86.8 dBm at tt.
The noise bench at tt gives 19.7 dB DSB, within the 20 dB stretch row. Both
configurations of the single mixer end SIGNOFF PASS.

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

5. Findings on the drawn core
=============================

The first landing of the drawn core was read and simulated at tt, ss_hot_low
and one hot crossing, on the extracted and the schematic core. Every row
reproduced and held, and four faults that no row saw were found. The table
gives each with its fix and the run or row that now covers it.

=====  ======================================  =========  ==========================================  ==========================================
Item   Failing case                            Severity   Fix                                         Covered by
=====  ======================================  =========  ==========================================  ==========================================
DC-1   lo_p ran beside if_n, so 2.96 fF of     serious    Every p/n track pair between vss shields,   Row lo_leakage (at most -80 dBV, every
       net LO coupling reached the IF nets,               every stub of a role across all its         corner): -117.8 dBV at worst. The
       whose totals differed by 19 %. The LO              tracks, both tails with the same end        symmetry rows of signoff/mixer_core.toml
       reached the output at -51.9 dBV.                   columns (layout/mixer_core.py).             and signoff/mixer_iq_core.toml, which the
                                                                                                      first layout fails on all four.
DC-2   The lower IM3 product of the 403 and    serious    The iip2 bench, with tones at 403 and       Row iip2 (at least +50 dBm, tt): +86.8
       404 MHz tones fell on f2 - f1, so the              404.5 MHz over a 2 us window, prints IIP2   dBm at the first landing. With the
       lower intercept fell with level and                and both intercepts on bins of their own.   high-gain switch drawn the bench refuses
       IIP2 was about +35 dBm.                                                                        its slope (design note 20), and the row
                                                                                                      is pending. The compression record
                                                                                                      (doc/compression.rst): the lower and
                                                                                                      upper IM3 agree within 0.1 dB from -48 to
                                                                                                      -30 dBm.
DC-3   The switching factor was back-solved    serious    The commutation run drives the drawn quad   Row model_agreement, 0.42 to 0.51 dB. The
       from a run of the whole                            from a bench current at the model's Gm,     RS-times-three record of doc/model.rst:
       transconductor, so gm and RS                       with body effect and output conductance     transistors -2.74 dB, model -3.12 dB, of
       cancelled out of the model's gain.                 in Gm.                                      which -3.25 dB through Gm.
DC-4   Nothing filtered LO and RF at the load  moderate   A 1 pF MIM capacitor from each load node    The mix bench prints load_ripple_mv (7.1
       nodes, which carried about 70 mV                   to vdd in mixer_loads (26 MHz pole), and    mV at tt on the redrawn core), and the
       peak-to-peak of LO-rate ripple into                0.5 pF at each 12 kohm load of iq_loads.    lo_leakage and iip2 rows.
       the followers.
=====  ======================================  =========  ==========================================  ==========================================

6. Findings on revision 4
=========================

Revision 4 of the plan (I/Q pair, modes, every block drawn) was reviewed
before it was built. R4-1 and R4-2 concern the power-down and high-gain
modes, and their figures come from the run of ``make signoff`` named in
doc/datasheet.rst, section 4. The table gives each finding.

=====  ======================================  =========  ==========================================  ==========================================
Item   Failing case                            Severity   Fix                                         Covered by
=====  ======================================  =========  ==========================================  ==========================================
R4-1   Wake-up is charge-limited: about 1.4    serious    The wake-up limit is 3 us at every corner.  Rows wakeup_time and iq_wakeup_time:
       us at tt and 1.6 us cold from                      rf_bias and lo_bias are held at vdd in      0.82 to 1.12 us and 0.88 to 1.20 us. The
       discharged lines.                                  power-down with their replicas cut from     I/Q pair woke in up to 4.08 us with the
                                                          vss, so each replica diode pulls its line   lines charged from vss (design note 19).
                                                          down on wake-up.
R4-2   The high-gain step sits at its 1.5 dB   serious    An NMOS switch of five 4/0.15 fingers       Rows hg_gain and iq_hg_gain: 1.99 to
       limit at fast_hot and ss_hot_low.                  across the whole of RS (45 ohm at tt, 74    2.94 dB and 2.03 to 3.01 dB. Row hg_iip3:
                                                          ohm at ss_hot_low), D 1.025 at tt. Small    -9.05 dBm at worst (slow_cold). Row
                                                          res_high_po pieces cannot go below about    hg_model_agreement: 0.50 to 0.63 dB.
                                                          100 ohm, so no part of RS is kept in
                                                          series with the switch.
R4-3   The held average keeps the I/Q split    serious    The held average runs over all four         Rows iq_offset_i and iq_offset_q (40
       of each side current, about 32 mV at               states. Extraction doubled the estimate,    samples, 3 sigma): -12.70 and -18.37 mV
       3 sigma with 5-finger devices.                     because each finger draws its own           at their worse ends on the extracted
                                                          mismatch, so each quad device has ten       core. Design note 11.
                                                          fingers of 1.5/0.5, and its own 2 pF LO
                                                          coupling keeps the gate swing.
R4-4   CI time was not re-budgeted.            moderate   Mismatch transients on a 1 us window,       The CI time recorded at each landing.
                                                          faults on short benches, CI measured.
R4-5   The I/Q noise estimate sat at its       moderate   iq_noise_figure stays a 20 dB stretch row,  Row iq_noise_figure: 23.8 dB at tt, missed
       20 dB stretch row, and the high-gain               and hg_noise_figure is an 18.5 dB stretch   and listed in signoff/pending. The quad
       estimate at 18.1 dB against 18 dB.                 row.                                        flicker that an I and a Q device pass
                                                                                                      while they share a side current was not
                                                                                                      in the estimate (design note 12). Row
                                                                                                      hg_noise_figure: 17.9 dB at tt, met.
=====  ======================================  =========  ==========================================  ==========================================

One more case was found at the crossings after the pair was built. At ss,
85 C, 1.62 V, resistors high, the held quad devices kept 134 mV of Vds and the
channel gain fell to 3.76 dB, under the 4 dB target, with 54.7 dB of image
rejection. A held I or Q device has its gate 0.4 V above the quad bias and
shares its side current, so it must stay in saturation, which lo_bias did not
allow there. The quads are now biased two thirds of the way from lo_bias down
to rf_bias (iq_gate_bias), which gives 7.07 dB and 77.9 dB there and keeps
the RF pair 220 mV over Vdsat at worst in CI (row iq_rf_headroom, slow_cold)
and 129 mV at the crossings. The crossing record
(doc/crossings.rst) covers it.

7. Findings on revision 5
=========================

Revision 5 of the plan (every block drawn, the CI time, and the IIP2 figure)
was reviewed against the landed I/Q pair and modes. R5-1 to R5-3 would have
broken rows that passed once the leaves were drawn, R5-4 concerns CI time
and R5-5 a wake-up that the row did not see. The figures come from the
sign-off run named in doc/datasheet.rst, section 4, unless the table names
another run. The table gives each finding.

=====  ======================================  =========  ==========================================  ==========================================
Item   Failing case                            Severity   Fix                                         Covered by
=====  ======================================  =========  ==========================================  ==========================================
R5-1   Extraction renumbers devices finger     serious    mixmeas/netlist.py finds every leaf device  tests/test_leaf_roles.py feeds extracted-
       by finger, so the model's block runs,              by its nets and the shape of the circuit,   style leaves (X0, X1 fingers, split
       the noise groups and the oppoint                   and sums its fingers. The model, the noise  resistors, NET__k pieces) and checks the
       probes that looked devices up by name              posts and the oppoint bench's copies take   sums (40 um of follower, 54 um of sink).
       would fail or take one finger.                     their devices from it.                      model, noise, hg_noise, iq_noise and
                                                                                                      oppoint at tt gave figures identical to
                                                                                                      those before the change, and every row of
                                                                                                      both tops now runs on extracted leaves.
R5-2   A plain capacitor in a leaf fails that  serious    Every CW_ load and the follower's CJ_dnw    The lvs check of each leaf's
       leaf's LVS.                                        left the leaves. The tops carry the wire    configuration. tests/test_floorplan.py
                                                          loads of a floor plan of the drawn          holds the typed loads equal to
                                                          outlines and pins (layout/floorplan.py,     layout/floorplan.py.
                                                          0.1 fF per um), and 20 fF a follower of
                                                          well junction, the part that the
                                                          extraction (about 10 of 30 fF) lacks.
R5-3   The sink_switch fault reached only the  serious    The patch removes the switch from           The faults check of signoff/mixer.toml,
       schematic once bias_gen was drawn,                 layout/bias_gen.py as well, with a build    powerdown_current in microamps at every
       and git apply refused it.                          step in its [[fault]] entry.                corner.
R5-4   Eight more configurations were not      moderate   The step, tolerance and settling time of    CI's wall and CPU time: .ci/run on a clean
       budgeted in CI.                                    every transient that a row reads from       clone of 8c08af5 took 12.6 minutes and 69
                                                          recorded comparisons (doc/steps.rst,        CPU-minutes on 8 cores (44.7 minutes and
                                                          doc/steps_transients.rst,                   289 CPU-minutes on 828e153 before the
                                                          doc/steps_settling.rst), the I/Q pair's     merge), and on two cores (taskset,
                                                          two modes run in turn (design note 29),     16371f3) 34.1 minutes and 62 CPU-minutes,
                                                          save lists repeated after each reset (note  its longest bench run (iip2) 229 s of its
                                                          30), the high-gain model comparison as a    40 minutes.
                                                          bench of its own, one schedule in the
                                                          Makefile that follows nproc, and the top
                                                          levels on Magic's netlists with each group
                                                          of parallel fingers merged into one
                                                          instance (layout/merge_fingers.py, note
                                                          33), which moved no figure without
                                                          mismatch by more than 0.048 dB
                                                          (doc/steps_netlists.rst).
R5-5   quad_bias settled through the           serious    The divider's tap drives a PMOS source      Row iq_wakeup_time, which now waits for
       divider's 122 kohm and about 9 pF, so              follower (lvt) whose gate is set one Vgs    the bias lines and for the IF gain of each
       the I/Q gain was still low 3 us after              under the tap by a matched diode finger     0.5 us window with the RF on, at every
       en at ss, 85 C, 1.62 V, resistors                  (design note 24). The wake-up rows of both  corner, and one iq_wakeup run at ss,
       high, while the row read 1.20 us.                  tops wait for rf_bias, lo_bias and          85 C, 1.62 V, resistors high (2.27 us).
                                                          quad_bias within 5 mV and the gain within   The divider_ratio row of
                                                          0.3 dB.                                     signoff/iq_gate_bias.toml holds the level.
R5-6   The documents gave the LO at the        minor      The README and datasheet say so.            No row. No requirement of the
       output without saying that the figure                                                          specification covers LO feedthrough.
       holds only without mismatch.
=====  ======================================  =========  ==========================================  ==========================================

In that run every configuration ended SIGNOFF PASS. The iq_wakeup_time row
read 1.66 to 1.94 us over the four corners, waiting for quad_bias, and the I/Q
pair's wake-up at ss, 85 C, 1.62 V, resistors high was 2.27 us, with each
channel's gain within 0.3 dB after 1.31 us. The wakeup_time row read 1.51 to
1.69 us, rf_bias settling last. The sink_switch fault read 3.38 to 7.08 uA with the
drawn bias block. model_agreement read 0.43 to 0.51 dB and hg_model_agreement
0.51 to 0.64 dB with every leaf extracted. The crossings record of commit
ceaed57 (every block extracted) has the same 2.27 us at that crossing and no
row missed or close. CI took 74.5 minutes on 8 cores on 5dc9d53, and 44.7
minutes and 289 CPU-minutes on 828e153 with the step, tolerance and settling
time of doc/steps_transients.rst and doc/steps_settling.rst, because the
extracted blocks held every finger and dummy as a device of its own. With
the parallel fingers merged, CI took 12.6 minutes and 69 CPU-minutes on
8c08af5, within the 30 minute and 200 CPU-minute aims, and R5-4 is closed.
