.. ----------------------------------------------------------------------------
.. datasheet.rst  403 MHz split-tail Gilbert mixer
.. ----------------------------------------------------------------------------

==========================================
403 MHz Split-Tail Gilbert Mixer Datasheet
==========================================

1. Design
=========

The mixer converts the 402 to 405 MHz band of an implant and wearable
receiver to a 2 MHz IF. RF at 403 MHz and LO at 401 MHz are the design
point. It is built in SKY130 from one 1.8 V rail and draws 285 uA at tt. An
I/Q pair that shares the mixer's transconductor is described in section 10,
and the power-down (pin en) and high-gain (pin hg) modes of both in section
11.

The transconductor is an NMOS pair of 16 fingers a side. Each source has its
own tail of 18 unit fingers (90 uA nominal), and one res_high_po resistor
(RS, 587 ohm at tt) joins the two sources. No DC flows in RS, so the
degeneration costs no headroom. An NMOS quad, driven through kit MIM
capacitors from the LO, commutates the pair's current into two 6 kohm
res_high_po loads, each filtered by a 1 pF MIM capacitor to vdd (a 26 MHz
pole). Two deep n-well NMOS followers with body tied to source drive the
10 kohm differential, 1 pF a side load. A mirror bias block copies
the 10 uA reference into the tails and follower sinks, and sets the RF and LO
gate biases from replicas fed by PMOS mirrors.

.. code-block:: text

    rf_p/rf_n -> rf_coupling -> mixer_core ------------------> mixer_loads -> if_follower x2 -> out_p/out_n
                                (RF pair, RS, split tails, quad)     ^
    lo_p/lo_n -> lo_coupling ------^                                  |
    iref -----> bias_gen -- rf_bias, lo_bias, tail_bias, sink_bias ---+

2. Pins
=======

The mixer is the subcircuit mixer of cells/mixer.spice. The DC levels are
those of the oppoint bench (``signoff sim sweeps/crossings.toml oppoint
--corner C --schematic``, commit 38f73f8), at tt and over tt, slow_cold,
fast_hot and ss_hot_low.

The table lists the pins.

============  =========  ===========================  ==========================================
Pin           Direction  DC level, tt (range)         Function
============  =========  ===========================  ==========================================
vdd           supply     1.8 V (1.62 to 1.98 V)       supply
vss           ground     0 V                          ground, substrate and guard ring
iref          input      644 mV (597 to 687 mV)       10 uA reference current into the pin
en            input      CMOS, 0 or vdd               high to run, low to power down (section 11)
hg            input      CMOS, 0 or vdd               high for the high-gain mode (section 11)
rf_p, rf_n    input      set by the source            RF, coupled by MIM capacitors
lo_p, lo_n    input      set by the source            LO, coupled by MIM capacitors
out_p, out_n  output     644 mV (371 to 926 mV)       IF, into 10 kohm differential, 1 pF a side
============  =========  ===========================  ==========================================

3. Operating conditions
=======================

The figures of section 4 hold under these conditions.

=====================  =============================================================
Condition              Value
=====================  =============================================================
Supply                 1.62 to 1.98 V, 1.8 V typical
Temperature            -20 to 85 C
RF source              two anti-phase 50 ohm sources, 100 ohm differential, 403 MHz
LO source              0.8 V peak-to-peak a side from 50 ohm, 150 ps edges, 401 MHz
Load                   10 kohm differential, 1 pF a side
Reference current      10 uA into iref
=====================  =============================================================

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors
and capacitors high), fast_hot (ff, 1.98 V, 85 C, resistors and capacitors
low) and ss_hot_low (ss, 1.62 V, 85 C, resistors and capacitors low). The
last is the crossing of lowest gain, held as a corner of the project's own.

4. Electrical characteristics
=============================

Gain is the differential IF amplitude over the differential source EMF.
Input power is the power available from the 100 ohm source. Unless a row says
otherwise, each figure comes from ``signoff run signoff/mixer.toml`` in the run
of ``.ci/run`` on a clean clone of commit 8c08af5, whose cells, layout scripts
and benches are those of this release, with every block simulated from
Magic's extraction of its layout, each group of parallel fingers merged into
one instance, and the wire loads between blocks estimated from the floor plan
(source "extracted").

The table lists every figure of the specification and of the project's own
rows, with its least, typical (tt) and greatest value over the corners.

========================  ==========  ==========  ==========  ==========  ================  ==============================
Figure                    Least       Typical     Greatest    Limit       Source            Run
========================  ==========  ==========  ==========  ==========  ================  ==============================
Conversion gain (dB)      5.21        6.83        7.94        >= 2        extracted         mix bench, sign-off run
IF purity (dB)            85.8        90.5        98.1        >= 30       extracted         mix bench, sign-off run
IIP3 (dBm)                -5.24       -4.49       -4.18       >= -12      extracted         iip3 bench, sign-off run
IIP2, lower bound (dBm)               +85.2                   >= +50      extracted         iip2 bench, sign-off run
LO at the output (dBV)    -121.2      -119.8      -118.5      <= -80      extracted         mix bench, sign-off run
Supply current (uA)                   285                     <= 600      extracted         current bench, sign-off run
Power (mW)                            0.513                   <= 0.55     extracted         current bench, sign-off run
Tail error (%)            -7.3        -5.4        -3.8        +/- 15      extracted         tails bench, sign-off run
Offset (mV)               -8.44                   9.16        +/- 30      extracted         offset bench, 40 samples
Model gain error (dB)     0.43        0.51        0.51        +/- 1       model             model bench, sign-off run
DSB noise figure (dB)                 19.7                    <= 20       extracted         noise bench, estimate
RF pair margin (mV)       122         174         232         >= 50       extracted         headroom bench, sign-off run
Core gain (dB)            8.12        9.13        10.06       >= 6.5      extracted core    core bench, mixer_core.toml
Input 1 dB compression                -14.2 dBm                           extracted         make plot-compression
========================  ==========  ==========  ==========  ==========  ================  ==============================

The offset, noise figure, supply current, power and IIP2 rows are held at tt
alone. The offset is the mean less and plus 3 sigma of 40 samples. The RF
pair margin (Vds over Vdsat with both quad gates at lo_bias), IIP2 and the LO
at the output (differential 401 MHz at -40 dBm RF) without mismatch are rows
of the project's own. With mismatch at tt the LO at the output exceeds -80 dBV.
The core gain row belongs to the drawn core's own sign-off,
signoff/mixer_core.toml, at tt, slow_cold and fast_hot, in the same run. The
compression point comes from the sweep recorded in doc/compression.rst
(commit 64a1f60, every block extracted). The offset's ends moved from
-9.94 and 12.18 mV (CI run of commit 828e153, Magic's netlists finger by
finger) to -8.44 and 9.16 mV with the fingers merged, which draw other
samples of the same spread (section 8).

The iip2 row is a lower bound. Without mismatch the 1.5 MHz bin holds higher
even orders and the simulator's floor rather than a second-order product, so
the whole bin is counted as IM2, with the IF tones held to 1 dB per dB
(design note 20). With mismatch the IM2 is real: ``make iip2-mismatch`` runs
the same bench on 20 fixed-seed samples at tt and records each sample in
doc/iip2_mismatch.rst, with the median and worst. In the record of commit
e78f831 (every block extracted, parallel fingers merged) every sample gives
a figure: IIP2 with mismatch is +42.4 dBm at the median and +28.4 dBm at
worst (+28.4 to +51.3 dBm), with the IM2 growing 1.95 to 2.07 dB per dB, so
it is a second-order product. IIP2 with mismatch therefore lies well under
the +50 dBm that the row holds without mismatch.

The step, tolerance and settling time of every transient that a row reads
come from recorded comparisons, each kept at the coarsest setting whose
figures moved by less than 0.1 dB (0.5 dB for image rejection, 20 ns for a
wake-up time) from the finest. doc/steps.rst (commit 746c7c3, the cores
extracted and the other blocks from their netlists): the IIP3 benches moved
by 0.003 dB at most from 5 to 20 ps and run at 20 ps, the mismatch
transients moved by 0.018 dB from reltol 1e-5 to 1e-4, and the IIP2 bound
moved by 1.6 to 3.1 dB and stays at 5 ps. doc/steps_transients.rst (commit
60c6949, every block extracted, tt and slow_cold): hg_mix, iq_mix, iq_hg_mix
and the three IIP3 benches run at reltol 1e-4 (0.104 dB at most, on an image
rejection), both wake-up benches at a 100 ps step (0.001 us at most) and the
mismatch bench at 50 ps (0.010 dB). The mix bench stayed at 1e-5 there,
because its purity moved 0.110 dB at slow_cold. doc/steps_netlists.rst
(commit 0d3ccdf) shows that purity 0.076 dB from its value at 1e-7 on the
merged netlists, and up to 0.12 dB on Magic's netlists (design note 34), so
the mix bench, and the model that runs the same deck, now run at 1e-6.
doc/steps_settling.rst (commit 1ae593e): the mismatch bench settles 125 ns
before its window in place of 500 ns, which moved the worst of its first
eight samples by 0.337 dB.

The iip2 bench puts its tones at 403 and 404.5 MHz over a 2 us window after
1.5 us of settling, so that IM2 at 1.5 MHz and IM3 at 0.5 and 5 MHz lie on
bins of their own. In the compression sweep (commit 64a1f60, every block
extracted) the lower and upper IM3 products of those runs agree within
0.2 dB from -48 to -30 dBm a tone, and the intercept is -4.39 dBm at -48 dBm
and -4.46 dBm at -30 dBm. IM2 lies 48 dB under the lower IM3 product at
-48 dBm, within 12 dB of the floor. The lower IM3 product therefore carries
no second-order product in this circuit, and the intercept does not fall with
level. The iip3 bench's 403 and 404 MHz tones read -5.57 dBm at -48 dBm with
an IM3 slope of 2.70 dB/dB, and -4.48 to -4.66 dBm from -40 to -24 dBm,
because its 1 us window starts while the bias nodes still settle after the LO
starts, which matters only at the lowest level.

.. figure:: corners.png

   Conversion gain at every corner of the sign-off run.

.. figure:: compression.png

   IF output, IM3 and conversion gain against input power at tt.

.. figure:: spectrum.png

   IF output spectrum at tt for one tone at -40 dBm.

5. Degeneration factor
======================

The degeneration factor D = 1 + gm RS/2 (gm of one RF device) trades
conversion gain for IIP3. Tail and RS noise reach the output scaled by
((D - 1)/D) squared, so a low D also lowers the noise figure. The sweep of
RS (``make sweep-degeneration``, schematic, doc/degeneration.rst) gives, from
D = 1.12 to 1.80 at tt, a worst gain falling from 7.50 to 3.67 dB and a worst
IIP3 rising from -8.60 to -2.53 dBm.

D = 1.35 at tt (1.41 at slow_cold, 1.29 at fast_hot) is chosen because it
leaves about 2 dB over both project targets at every corner: 6.00 dB against
4 dB of gain at fast_hot and -6.06 dBm against -8 dBm of IIP3 at slow_cold,
with a noise figure of 19.4 dB at tt on the schematic. D = 1.20 would give
0.9 dB more gain but only 0.4 dB over the IIP3 target when cold. The model
(section 7) follows the schematic sweep's gain within 0.25 dB over the same
range.

.. figure:: degeneration.png

   Conversion gain, IIP3 and DSB noise figure against D at tt (schematic).

.. figure:: model_degeneration.png

   Model gain and transconductor IIP3 against D at tt, with the transistor
   figures at the design point and, for the gain, with RS three times longer
   and with hg high.

6. Noise
========

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The noise figure is therefore an estimate. The noise bench holds
the quad switched and runs .noise at 403 and 399 MHz for the front end
(source, RF coupling, RF pair, RS and tails), referred from the core's IF
ports to the output by the load resistors' own noise, and at 2 MHz for the
back end (loads, followers, sinks and the held quad). The DSB figure is
F = N_out / (2 G^2 4kT 100 ohm) with G the transient conversion gain.
Flicker of the transconductor at 2 MHz, which the quad moves to the LO's
harmonics, is printed apart and left out. The kit's poly resistors are noisy
in .noise (the bench checks this).

At tt the bench gives 38.1 nV/rtHz at the output and 19.72 dB DSB (sign-off
run of section 4, every block extracted). The RF pair gives 26.0, RS 13.7,
the tails 12.6, the loads 11.0, the followers 11.1, the sinks 8.7, and the
held quad with the lo_bias replica that feeds its gates 9.1 nV/rtHz. The
model bench gives 19.49 dB at tt in the same run, with the quad left out.

7. Model
========

The model (model/equations.py) gives the conversion gain as
G = (2/pi) RL Gm times the quad's switching efficiency, the follower gain and
the RF coupling transfer, with Gm = 1/(1/gm + (1 + (gmb + gds)/gm) RS/2). The
RF pair's body sits on vss and its drain is held by the quad, so body effect
and output conductance add to the degeneration. A held-quad AC run at tt gave
Gm = 0.831 mS, against 0.836 mS from this form and 0.884 mS from
1/(1/gm + RS/2). Every parameter comes from a short block run at the corner,
on the extracted core: gm, gmb, gds and the side current from the held core,
RS and RL alone, the follower gain at 2 MHz, and the RF and LO coupling
transfers. The switching efficiency comes from a transient of the drawn
transconductor and quad in which a bench current at the model's Gm drives the
drain nodes in anti-phase, with the drain_p switching pair and its mirror
image. gm, RS and the drain loss are therefore predicted by the equation and
not absorbed into the switching factor. The model bench runs these and one
transistor transient of the whole circuit, and the model_agreement row holds
the difference within 1 dB. In the sign-off run the model reads 0.43 to
0.51 dB high over the four corners (7.35 against 6.83 dB at tt). Section 11
gives the model with hg high, a bench of its own (hg_model).

A copy of the netlist with RS three times longer (``make model-report`` on
commit 16371f3, doc/model.rst) moves the transistor gain by -2.74 dB and the
model gain by -3.12 dB, of which -3.25 dB comes through Gm. At tt that record
gives the model 7.35 dB against 6.83 dB and a noise figure of 19.49 dB
against 19.72 dB. Its IIP3 of -3.53 dBm is that of the transconductor alone,
because the quad's and the followers' distortion are left out. Its offset
(7.38 mV at 3 sigma) leaves out the residue of the held average, and the
transistors give 8.80 mV.

The planted fault tests/faults/quad_swap.patch uncrosses the quad's outputs
on the drain_n side. The transistor gain collapses while the model, which
takes the quad as two copies of the drain_p pair, reads 4.5 to 7.1 dB at
tt, fast_hot and ss_hot_low and -26.2 dB at slow_cold, against about -67 dB
from the transistors, so model_agreement fails by 40.4 to 73.9 dB over the
corners (sign-off run, every block extracted).

8. Offset
=========

The offset row averages the differential output over the two held quad
states, so tail, RF pair and quad mismatch cancel to first order. Load,
follower and sink mismatch remain. Over 40 fixed-seed mismatch samples at tt
the sign-off run gives a mean of 0.36 mV and a sample sigma of 2.93 mV, so
the row's two ends, the mean less and plus 3 sigma, are -8.44 and 9.16 mV
against 30 mV. The model bench's block draws give 7.38 mV at 3 sigma at tt in
the same run. The extraction gives each finger its own width, whose
mismatch draw is larger than that of the schematic's multi-finger device
(doc/design_notes.rst, note 11), and merging parallel fingers keeps that
width, with one draw of 1/sqrt(mult) the spread (note 33). The second-order
residue of the held average is therefore larger than the model's
first-order terms.

9. Layout
=========

The cores mixer_core and mixer_iq_core are drawn by layout/mixer_core.py from
Magic's device generators, the cell being the script's argument. Every p/n
track pair lies between vss shield tracks, and every stub of a role crosses
all the tracks of that role, so the two nets of a pair see the same
neighbours at the same distance. The RF pair is an ABBA row and the quad a
common-centroid row of mirrored halves (12344321, and for the I/Q core
I1 Q1 I2 Q2 I4 Q3 Q4 I3 and its mirror), with vss bars at the row ends and
centre. The tails are 36 unit fingers in two mirrored islands with dummies,
each tail owning one unshared drain in each island. RS sits centred between
the two source tracks, and a p-tap guard ring surrounds the core. The
high-gain switch sits centred above RS on its own shielded pair of source
tracks, with the hg track labelled as the pin. Its five fingers give each
source net three diffusion columns and mirror onto each other about the
core's axis. It adds about 10 um of height to each core.

The symmetry command (layout/check_symmetry.py) reads the extracted netlist
and holds each p/n pair's wiring capacitance within 2 % and its junction areas
within 1 %, and the net differential coupling into a pair from any pair of
another role, and from hg, within 0.1 fF. The table gives both cores' figures
(``signoff run`` of their configurations, same runs as sections 4 and 10).

===================================  ===========  =============
Figure                               mixer_core   mixer_iq_core
===================================  ===========  =============
area (um2)                           3048         6111
worst pair imbalance (%)             0.52         0.36
junction imbalance (%)               0            0
net LO-to-IF coupling (fF)           0.001        0.005
worst cross-role coupling (fF)       0.012        0.017
===================================  ===========  =============

The first drawn core put lo_p beside if_n, with 2.96 fF of net LO-to-IF
coupling and 19 % between its IF nets. The LO then reached the output at
-51.9 dBV, against -119.2 dBV now without mismatch. The planted dropped via in
one tail finger (tests/faults/tail_contact.patch) fails LVS.

Every other block is drawn too, each by its own script (layout/loads.py,
layout/coupling.py, layout/if_follower.py, layout/bias_gen.py and
layout/iq_gate_bias.py) from the same device generators, and signed off alone
in signoff/CELL.toml with DRC, LVS, extraction and one row on the block at the
four corners. Both top levels simulate every block from its extraction, with
each group of parallel fingers (same gate, body, diffusion nets, width and
length) merged into one instance whose m and mult are the finger count
(layout/merge_fingers.py, design note 33). doc/steps_netlists.rst (commit
0d3ccdf) ran every bench without mismatch at tt and slow_cold on both
netlists: the largest move was 0.048 dB, and the merged netlists ran 4.9
times faster. The table gives the drawing of each block and its own row, from
the same sign-off run.

==============  ==============================================  ====================================  ====================
Cell            Drawing and matching                            Row on the block alone                Least to greatest
==============  ==============================================  ====================================  ====================
mixer_loads     each load as two series units, D A B B A D,     load impedance at 2 MHz, 4.8 to       4.98 to 6.14 kohm
                vss shields between units, MIMs side by side    7.2 kohm, both nets within 1 %
iq_loads        D Ip In Qp Qn Qn Qp In Ip D, metal 2 shields    the same at 9.6 to 14.4 kohm          9.98 to 12.28 kohm
                between the stubs, four MIMs in one row
if_follower     follower in its own p-well tapped to out in a   follower gain at 2 MHz from 6 kohm    -2.18 to -1.87 dB
                deep n-well, sink with dummies outside          into 5 kohm and 1 pF, >= -2.5 dB
bias_gen        D XMR XMF XMR D of tail units, PMOS mirror in   tail copy's current, 81 to 99 uA      85.0 to 86.8 uA
                its n-well, the four MIMs in one row
rf_coupling     MIM pair side by side, bias resistors between   loss at 403 MHz into the RF pair,     0.088 to 0.112 dB
                them, bottom plates on the source side          at most 0.5 dB
lo_coupling     as rf_coupling, 1 pF                            loss at 401 MHz into the quad,        0.179 to 0.220 dB
                                                                at most 1 dB
iq_lo_coupling  as rf_coupling, 2 pF                            loss into an I/Q quad phase,          0.360 to 0.433 dB
                                                                at most 1 dB
iq_gate_bias    twelve resistor units T B T T B T T B T T B T   (lo_bias - quad_bias) over            0.656 to 0.680
                with dummies, follower O O B O O in its n-well  (lo_bias - rf_bias), 0.65 to 0.69
==============  ==============================================  ====================================  ====================

The differential blocks (loads and couplings) hold the symmetry of their
extracted wiring as the cores do: each pair within 2 % (worst 0.85 %, iq_loads),
at most 0.1 fF from any other net (worst 0.031 fF), and each coupling between
the in and out pairs equal to its mirror image.

The table gives the area of each block (signoff's LVS figure) and of each top
level, as the blocks' sum and as the outline of the floor plan of
layout/floorplan.py, which also gives the top levels' estimated wire loads.

==============================  ==========  ============  =========
Block                           Area (um2)  In the mixer  In the I/Q pair
==============================  ==========  ============  =========
mixer_core                      3048        1             0
mixer_iq_core                   6110        0             1
mixer_loads                     2846        1             0
iq_loads                        5132        0             1
if_follower                     465         2             4
bias_gen                        5993        1             1
rf_coupling                     2866        1             1
lo_coupling                     1802        1             0
iq_lo_coupling                  2866        0             2
iq_gate_bias                    5138        0             1
sum of the blocks                           17484         32832
floor plan outline                          29297         58418
==============================  ==========  ============  =========

.. figure:: leaves.png

   The drawn leaf blocks.

.. figure:: mixer_core.png

   The drawn core: quad (top), RF pair, RS and tails (bottom).

.. figure:: mixer_iq_core.png

   The drawn I/Q core: I and Q quads (top), RF pair, RS and tails (bottom).

10. I/Q pair
============

The I/Q pair (subcircuit mixer_iq of cells/mixer_iq.spice) converts the RF
into two IF outputs in quadrature, so that a polyphase stage after it can
reject the image at 399 MHz. One RF pair, RS and pair of split tails, as in
the mixer, feed two quads that sit on the RF pair's drains, and the RF
coupling, bias block and follower cells are the mixer's.
The I quad is driven by the LO and the Q quad by the LO a quarter period
later, each from its own 0.8 V peak-to-peak a side, 50 ohm source. Between LO
edges one I and one Q device conduct on each side at the same gate voltage,
so each carries half the side current. Each channel's loads are two units of
the mixer's 6 kohm load in series (iq_loads), which restores the per-channel
gain and keeps the mixer's load drop. Each quad device has ten fingers of
1.5/0.5, and each quad its own 2 pF LO coupling (iq_lo_coupling). The quad
gates are biased two thirds of the way from lo_bias down to rf_bias
(iq_gate_bias), because a held quad device has its gate 0.4 V above that bias
and must stay in saturation while it shares a side current.

The pins are these. The DC levels come from an operating-point deck with both
quads held in quadrature, run with ``signoff sim`` on a scratch copy of commit
783375a with the extracted I/Q core, at tt and over the four corners.

================  =========  ===========================  ===========================================
Pin               Direction  DC level, tt (range)         Function
================  =========  ===========================  ===========================================
vdd               supply     1.8 V (1.62 to 1.98 V)       supply
vss               ground     0 V                          ground, substrate and guard ring
iref              input      644 mV (597 to 687 mV)       10 uA reference current into the pin
en                input      CMOS, 0 or vdd               high to run, low to power down (section 11)
hg                input      CMOS, 0 or vdd               high for the high-gain mode (section 11)
rf_p, rf_n        input      set by the source            RF, coupled by MIM capacitors
lo_i_p, lo_i_n    input      set by the source            LO of the I quad, coupled by MIM capacitors
lo_q_p, lo_q_n    input      set by the source            LO of the Q quad, a quarter period after I
out_i_p, out_i_n  output     641 mV (377 to 916 mV)       I channel, into 10 kohm differential, 1 pF a side
out_q_p, out_q_n  output     641 mV (377 to 916 mV)       Q channel, as I
================  =========  ===========================  ===========================================

Each figure below comes from ``signoff run signoff/mixer_iq.toml`` and
``signoff run signoff/mixer_iq_core.toml`` in the sign-off run of section 4,
with every block simulated from the extraction of its layout. The corners are
those of section 3. The table gives each figure with its least, typical (tt)
and greatest value.

============================  ==========  ==========  ==========  ==========  ================  ===============================
Figure                        Least       Typical     Greatest    Limit       Source            Run
============================  ==========  ==========  ==========  ==========  ================  ===============================
Channel gain (dB)             5.59        7.49        8.55        >= 2        extracted         iq_mix bench, sign-off run
Image rejection (dB)          67.3        68.0        69.2        >= 40       extracted         iq_mix bench, sign-off run
Image rejection, 40 (dB)      40.1                    74.6        >= 30       extracted         iq_mismatch bench, 40 samples
IIP3 (dBm)                    -6.05       -5.24       -4.83       >= -12      extracted         iq_iip3 bench, sign-off run
Supply current (uA)                       385                     <= 390      extracted         iq_current bench, sign-off run
Power (mW)                                0.693                               extracted         iq_current bench, sign-off run
Offset, I (mV)                -16.52                  18.09       +/- 30      extracted         iq_offset bench, 40 samples
Offset, Q (mV)                -18.38                  16.62       +/- 30      extracted         iq_offset bench, 40 samples
RF pair margin (mV)           211         306         306         >= 50       extracted         iq_headroom bench, sign-off run
DSB noise figure (dB)                     23.9                    <= 20       extracted         iq_noise bench, estimate
Core gain (dB)                8.76        9.75        10.40       >= 6.5      extracted core    iq_core bench, mixer_iq_core.toml
============================  ==========  ==========  ==========  ==========  ================  ===============================

Every row is of the project's own. The channel gain, IIP3 and image rejection
rows are held at every corner, the mismatch and offset rows at tt with 40
fixed-seed samples, and the supply current and noise figure at tt. The RF
pair margin is taken with one quad at its crossing and the other held, where
the held device carries most of the side current. The channel gain meets the
project's 4 dB target at every corner, the worst mismatch sample keeps 10.1 dB
over its 30 dB row, and the power stays under the 0.70 mW target. The quad
bias follower of iq_gate_bias adds about 10 uA to the pair's 375 uA. The supply current includes the 10 uA reference, and the
two rejection rows and the offset rows take both channels. The crossings of
doc/crossings.rst (commit ceaed57, every block extracted) give at least
5.59 dB of channel gain and 65.9 dB of image rejection.

The image rejection is that of an ideal quadrature combiner after the pair.
One transient with RF at 403 MHz gives the I and Q output phasors at 2 MHz,
their amplitude ratio e and the departure p of their phase difference from
the expected quadrature, and IRR = (1 + e^2 + 2 e cos p) / (1 + e^2 - 2 e cos p).
A delay of the LO advances the IF phase when the RF lies above the LO, so for
the wanted tone the Q output leads the I output by 90 degrees. That sign is
fixed in mixmeas/iq.py, so a Q channel of the wrong sign reads as negative
rejection. The planted fault tests/faults/q_swap.patch crosses the Q quad's
LO inputs at the top level, leaves both channels' gain as it was, and fails
iq_image_rejection at every corner (-67.3 to -69.2 dB). Without mismatch a quarter
period maps the I quad onto the Q quad, so only the layout limits the nominal
rejection. The mismatch row runs a 625 ns transient for each of 40 samples
and reads one IF period after 125 ns of settling (doc/steps_settling.rst).

The offset is averaged over the four held states of the two quads. Tail and
RF pair mismatch cancel as in the mixer, but the I/Q split does not. In each
state an I and a Q device share a side current at equal gate voltage, and the
average keeps (I_side/8) (gm/ID) (dVth(Q2) + dVth(Q3) - dVth(Q1) - dVth(Q4))
of the I channel's differential current, with the I quad's devices numbered
as in cells/mixer_iq_core.spice. The Q quad's terms cancel in the I channel,
and the I quad's in the Q channel. Into the 12 kohm loads this term dominates
the pair's offset. It falls with (gm/ID) sigma(Vth), so the quad fingers are
long: 0.75/0.15 fingers gave 66.6 mV at 3 sigma on the extracted core and
1.5/0.5 fingers 19.45 mV (doc/design_notes.rst, note 11).

The noise figure is estimated as the mixer's, with both quads held in
quadrature. In the pair an I and a Q device always share a side current, so
each device's flicker changes the split at baseband while it conducts. The
bench counts a channel's own quad flicker from the held .noise at half its
level and the other quad's at none, from injections into one gate while
mixing (0.545 and 0.027 of the held level at tt). The quad flicker then
dominates, and the estimate misses the 20 dB stretch row. Without the quads
it would be about 19.8 dB.

11. Modes
=========

Two CMOS pins set the mode of both tops. en high runs the circuit and en low
powers it down. hg high selects the high-gain mode, which trades linearity
for gain and noise at the edge of the link's range. The figures below come
from the sign-off runs of sections 4 and 10, with every block extracted. The
table gives each mode at tt, with the worst value over the corners in
parentheses where the row is held at every corner.

=======================  ==============  ==================  ===================  ===============  ==============
Mode                     Supply current  Gain (dB)           IIP3 (dBm)           DSB NF (dB)      Wake-up (us)
=======================  ==============  ==================  ===================  ===============  ==============
run (en high, hg low)    285 uA          6.83 (5.21)         -4.49 (-5.24)        19.7             1.60 (1.69)
high gain (hg high)      as run          9.40 (7.22)         -7.84 (-9.00)        18.0
power-down (en low)      0.36 nA         none                none                 none
I/Q pair, run            385 uA          7.49 (5.59)         -5.24 (-6.05)        23.9             1.80 (1.94)
I/Q pair, high gain      as run          +2.64 step (2.04)
I/Q pair, power-down     0.53 nA
=======================  ==============  ==================  ===================  ===============  ==============

The supply currents in the table count the 10 uA reference, except in
power-down, where the bench feeds the reference from a supply of its own
and the row counts the circuit's current alone. The high-gain gain comes
from the hg_mix bench, whose row holds the step over the default mode. The
high-gain supply current was not run apart. It is given as that of the
default mode, because the switch joins two nodes at the same DC level. The
wake-up row is held at every
corner, the power-down rows too (0.27 to 1.85 nA for the mixer and 0.41 to 2.54 nA
for the I/Q pair, fast_hot highest).

Power-down. With en low, bias_gen switches off every branch. An inverter of
two 1/0.5 devices makes en_b, and NMOS switches on en_b pull tail_bias and
sink_bias to vss, so the tails and follower sinks carry nothing. The
reference current then flows through the two line resistors into those
switches, away from the mirrors, and iref sits at 0.26 V, under the diode's
threshold. A PMOS switch on en pulls the feed diode to vdd, so both replica
feeds stop. rf_bias and lo_bias are pulled to vdd, and a switch in each
replica cuts it from vss. On wake-up each replica diode then pulls its line
down with far more than its 5 uA feed, instead of the feed charging the line
and its RF or LO coupling from vss. That first design woke in up to 4.1 us
(design note 19). The powerdown benches stop the LO, as its synthesizer
sleeps with the receiver, and keep the RF tone. With the LO running, the
pumped current through the quad's coupling reads within 1 nA either way.

The wakeup benches start in power-down from the operating point and raise en
through 1 kohm with a 1 ns edge after one IF period, with the LO running and
the RF at -40 dBm. The figure is the time from the edge after which the
supply current stays within 1 %, every output level and the gate-bias lines
(rf_bias, lo_bias, and quad_bias in the I/Q pair) within 5 mV, and the IF
gain of each 0.5 us window within 0.3 dB of their settled values. The
current and the bias lines are averaged over one LO period, the output levels
over one IF period, and a window's gain counts at the window's end. The
settled values are the means of the run's last 0.5 us, and the measurement
refuses a run that still drifts there. At tt the mixer's supply current
settles in 1.02 us, the output levels in 1.35 us, the gain in 1.15 us and
rf_bias last, in 1.60 us.

.. figure:: wakeup.png

   Supply current and output levels after en rises at tt, one-LO-period
   means, so the 2 MHz IF of the -40 dBm RF shows on the outputs. The dashed
   line is the wake-up time, which rf_bias sets (every block extracted,
   ``make plot-wakeup``).

High gain. With hg high an NMOS switch of five 4/0.15 fingers across RS
shorts it, so D falls from 1.35 to 1.025 at tt. The switch measures 45 ohm
at tt and 74 ohm at ss_hot_low in the model's block run, in parallel with
RS. The gain step is 2.56 dB at tt and 2.00 dB at worst (ss_hot_low), where
D is lowest and the switch weakest, against the 1.5 dB row and the project's
1.8 dB target. IIP3 falls to -9.00 dBm at worst (slow_cold), and the noise
figure to 17.96 dB at tt, because the tail and RS noise reach the output
scaled by ((D - 1)/D) squared. Its five fingers give each source net three
diffusion columns, and off the switch adds 11 fF of wiring to each source
net, which leaves the default mode's rows as they were (mix gain 6.92 against
6.91 dB at tt). The model takes the switch as one more resistance from its
own block run and reruns the commutation with the switch on, and reads 0.51
to 0.64 dB above the transistors with hg high (row hg_model_agreement, bench
hg_model).

The mode rows are of the project's own. The table lists them over the
corners.

============================  ==========  ==========  ==========  ==========  ================  ===============================
Figure                        Least       Typical     Greatest    Limit       Source            Run
============================  ==========  ==========  ==========  ==========  ================  ===============================
Power-down current (nA)       0.27        0.36        1.85        <= 1000     extracted         powerdown bench, sign-off run
Wake-up time (us)             1.51        1.60        1.69        <= 3        extracted         wakeup bench, sign-off run
High-gain step (dB)           2.00        2.56        2.95        >= 1.5      extracted         hg_mix bench, sign-off run
High-gain IIP3 (dBm)          -9.00       -7.84       -6.80       >= -12      extracted         hg_iip3 bench, sign-off run
High-gain DSB NF (dB)                     17.96                   <= 18.5     extracted         hg_noise bench, estimate
High-gain model error (dB)    0.51        0.64        0.64        +/- 1       model             hg_model bench, sign-off run
I/Q power-down current (nA)   0.41        0.53        2.54          <= 1000     extracted         iq_powerdown bench, sign-off run
I/Q wake-up time (us)         1.66        1.80        1.94          <= 3        extracted         iq_wakeup bench, sign-off run
I/Q high-gain step (dB)       2.04        2.64        3.03          >= 1.5      extracted         iq_hg_mix bench, sign-off run
============================  ==========  ==========  ==========  ==========  ================  ===============================

The mode benches also ran at the eleven crossings of doc/crossings.rst (make
crossings on commit ceaed57, every block extracted, 180 runs, none failed
and none missed or came close to a row). Over those crossings and the four
corners the power-down current stays within 0.27 to 2.29 nA (mixer) and 0.40
to 3.16 nA (I/Q pair), the wake-up within 1.27 to 2.01 us and 1.47 to
2.27 us, longest at ss, 85 C, 1.62 V, resistors high, where the I/Q pair's
bias lines settle last, and the gain step within 2.00 to 3.04 dB and 2.04 to
3.16 dB, with ss_hot_low lowest.

The planted fault tests/faults/sink_switch.patch drops the switch that pulls
sink_bias to vss. sink_bias then follows iref through its line resistor, and
iref, no longer drawn down by the sink line, rises to 0.45 to 0.55 V. The
follower sinks conduct, and powerdown_current reads 3.38 to 7.08 uA with the drawn
bias block, so the row fails at every corner.

12. Open items
==============

Every row of the specification and of the project is met in the sign-off run
of section 4, with every block drawn and extracted, and every configuration
in signoff/ ends SIGNOFF PASS. The I/Q pair's noise figure misses its 20 dB
stretch row (section 10). The noise model leaves out the held quad and its
lo_bias replica (9.1 nV/rtHz of 38.1 at tt), and the model's IIP3 leaves out
the quad and the followers. signoff/pending lists what is open.
