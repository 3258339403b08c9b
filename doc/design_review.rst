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
wrongly. The figures come from the schematic with estimated wire loads, in the
sign-off run named in section 3.

The table gives the eight findings.

=====  ======================================  =========  ==========================================  ==========================================
Item   Failing case                            Severity   Fix                                         Covered by
=====  ======================================  =========  ==========================================  ==========================================
DR-1   The LO gate bias rule put the quad      serious    Both gate biases are replicas (one finger   Row rf_headroom of signoff/mixer.toml
       bias above the rail at slow_cold, or               on a poly resistor) with the single rule    (RF pair Vds over Vdsat with both quad
       left the RF pair out of saturation at              lo_bias = rf_bias - Vth + 0.1 V + Vgs of    gates at lo_bias, at least 50 mV, every
       the LO crossing.                                   the quad at half current.                   corner), benches/headroom.sp.
DR-2   The tails bench read the RF drains, so  serious    Each tail is the port current less the RS   The planted fault tests/faults/tail_slip
       a single-tail error of up to 21.8 %                current, with RS read from a bench-side     .patch (XMT2 at 12 of 16 fingers) must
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
R2-1   Third-order products reach 7 MHz        The floor band is 16 to 20 MHz, where no    The iip3 run of section 3 prints the
       (2 x 403 + 404 MHz converted by the     product of order 5 or less falls.           floor margin. At tt the 7 MHz product
       LO's third harmonic), so a floor                                                    sits 10.8 dB below IM3, so a 6 to 20 MHz
       taken from 6 to 20 MHz would refuse                                                 floor would have refused the figure.
       a correct mixer.                                                                    tests/test_iip3.py keeps a 7 MHz tone
                                                                                           at IM3 level accepted.
R2-2   Front-end noise read as a voltage at    Front-end noise is read at the ports and    The noise bench prints the referral
       the IF ports at 403 MHz loses the port  multiplied by K = S_load,out(2 MHz) /       factors (2.58 at 403 MHz, 2.53 at 399
       pole there, so the noise figure read    S_load,port(f), the load resistors' own     MHz at tt). Without them the front end
       about 2 dB low.                         noise being a current at the same ports.    would read 4.1 dB low.
=====  ======================================  ==========================================  ==========================================

3. Runs
=======

The figures above come from `signoff run signoff/mixer.toml` on the circuit of
commit 5465298, on the schematic with estimated wire loads. The table gives the
figures that bear on the findings, at each corner.

=================================  ==========  ==========  ==========
Figure                             tt          slow_cold   fast_hot
=================================  ==========  ==========  ==========
RF saturation margin (mV)          131         110         139
tail error, worse tail (%)         -5.1        -4.9        -5.6
IIP3 (dBm)                         -2.14       -2.45       -2.13
IF purity (dB)                     91.4        93.1        91.0
=================================  ==========  ==========  ==========

The planted tail slip reads -28.7 % on the slipped tail at tt (-28.6 % at
slow_cold, -28.9 % at fast_hot) and fails the tail_current row at every
corner. At the RF drains the same slip would appear scaled by (D - 1)/D, about
0.4 by hand calculation, and pass.

The iip3 bench at tt gives IM3 slopes of 2.99 and 3.00 dB/dB and a floor
margin of 78.6 dB in the 16 to 20 MHz band. The 7 MHz product lies at
-93.3 dBV against IM3 at -82.5 dBV.

The offset row gives 3 sigma of 6.6 mV over 40 samples at tt.

The noise bench at tt gives 21.9 dB DSB (stretch row, not met), with referral
factors of 2.58 at 403 MHz and 2.53 at 399 MHz.
