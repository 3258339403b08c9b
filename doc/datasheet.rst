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
point. It is built in SKY130 from one 1.8 V rail and draws 285 uA at tt.

The transconductor is an NMOS pair of 16 fingers a side. Each source has its
own tail of 18 unit fingers (90 uA nominal), and one res_high_po resistor
(RS, 587 ohm at tt) joins the two sources. No DC flows in RS, so the
degeneration costs no headroom. An NMOS quad, driven through kit MIM
capacitors from the LO, commutates the pair's current into two 6 kohm
res_high_po loads. Two deep n-well NMOS followers with body tied to source
drive the 10 kohm differential, 1 pF a side load. A mirror bias block copies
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
otherwise, each figure comes from the sign-off run ``signoff run
signoff/mixer.toml`` in .ci/run on a clean clone of commit 5275adf,
with mixer_core simulated from the extraction of its layout and the other
blocks from their netlists (source "extracted core").

The table lists every figure of the specification, with its least, typical
(tt) and greatest value over the corners.

========================  ==========  ==========  ==========  ==========  ================  ==============================
Figure                    Least       Typical     Greatest    Limit       Source            Run
========================  ==========  ==========  ==========  ==========  ================  ==============================
Conversion gain (dB)      5.37        7.01        8.07        >= 2        extracted core    mix bench, sign-off run
IF purity (dB)            82.7        85.5        88.9        >= 30       extracted core    mix bench, sign-off run
IIP3 (dBm)                -6.31       -5.72       -5.42       >= -12      extracted core    iip3 bench, sign-off run
Supply current (uA)                   285                     <= 600      extracted core    current bench, sign-off run
Power (mW)                            0.513                   <= 0.55     extracted core    current bench, sign-off run
Tail error (%)            -8.1        -5.5        -3.2        +/- 15      extracted core    tails bench, sign-off run
Offset (mV)               -8.75                   8.26        +/- 30      extracted core    offset bench, 40 samples
Model gain error (dB)     0.34        0.42        0.42        +/- 1       model             model bench, sign-off run
DSB noise figure (dB)                 19.6                    <= 20       extracted core    noise bench, estimate
RF pair margin (mV)       122         175         233         >= 50       extracted core    headroom bench, sign-off run
Core gain (dB)            8.22        9.23        10.15       >= 6.5      extracted core    core bench, mixer_core.toml
Input 1 dB compression                -14.8 dBm                           extracted core    make plot-compression
========================  ==========  ==========  ==========  ==========  ================  ==============================

The offset, noise figure, supply current and power rows are held at tt
alone. The RF pair margin is a row of the project's own (Vds over Vdsat with
both quad gates at lo_bias). The core gain row belongs to the drawn core's
own sign-off, signoff/mixer_core.toml, at tt, slow_cold and fast_hot. The
compression point comes from the sweep recorded in doc/compression.rst.
That sweep also shows the intercept moving with level: the lower IM3 product
(1 MHz) rises with a slope of 2.7 to 2.9 dB/dB below -24 dBm, so the run at
-40 dBm a tone gives -6.76 dBm against the -5.72 dBm of the bench's -30 and
-24 dBm, and the run at -48 dBm is refused by the bench's slope check. The
cause, possibly a second-order product at f2 - f1 landing on 1 MHz, has not
been checked.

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
   figures at the design point.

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

At tt the bench gives 38.3 nV/rtHz at the output and 19.6 dB DSB. The RF pair
gives 26.2, RS 13.9, the tails 12.7, the loads 11.0, the followers 11.1, the
sinks 8.7, and the held quad with the lo_bias replica that feeds its gates
9.2 nV/rtHz. The model gives 19.4 dB, with
the quad left out (doc/model.rst).

7. Model
========

The model (model/equations.py) gives the conversion gain as
G = (2/pi) RL / (1/gm + RS/2) times the quad's switching efficiency, the
follower gain and the RF coupling transfer. Every parameter comes from a
short block run at the corner, on the extracted core: gm and the side current
from the held core, RS and RL alone, the follower gain at 2 MHz, the RF and LO
coupling transfers, and the switching efficiency from a transient of the
transconductor with the drain_p switching pair and its mirror image. The
model bench runs these and one transistor transient of the whole circuit, and
the model_agreement row holds the difference within 1 dB. In the sign-off run
the model reads 0.34 to 0.42 dB high over the four corners. The switching
efficiency comes to about -1 dB, most of it from the common-mode bounce of
the quad's sources at twice the LO.

At tt (``make model-report``, doc/model.rst) the model gives 7.43 dB against
7.01 dB, a noise figure of 19.4 dB against 19.6 dB, and an offset of 8.4 mV
against 8.5 mV (3 sigma). Its IIP3 of -3.6 dBm is that of the transconductor
alone, 2.1 dB above the transistors' -5.7 dBm, because the quad's and the
followers' distortion are left out.

The planted fault tests/faults/quad_swap.patch uncrosses the quad's outputs
on the drain_n side. The transistor gain collapses to -50 dB while the model,
which takes the quad as two copies of the drain_p pair, stays near 7.2 dB, so
model_agreement fails.

8. Offset
=========

The offset row averages the differential output over the two held quad
states, so tail, RF pair and quad mismatch cancel to first order. Load,
follower and sink mismatch remain. Over 40 fixed-seed mismatch samples at tt
the sign-off run gives a mean of -0.25 mV and a sample sigma of 2.84 mV, so
the row's two ends, the mean less and plus 3 sigma, are -8.75 and 8.26 mV
against 30 mV. The model's block draws
give 6.2e-3 sigma of dR/R for a load pair and 1.25 mV sigma for a follower
pair with its sinks, hence 8.4 mV at 3 sigma against the transistors' 8.5 mV.

9. Layout
=========

The core (mixer_core) is drawn by layout/mixer_core.py from Magic's device
generators. The RF pair is an ABBA common-centroid row, the quad a
common-centroid row of mirrored halves (12344321), and the tails 36 unit
fingers interdigitated ABBA with a dummy at each end. RS sits centred
between the two source tracks, and a p-tap guard ring surrounds the core.
It covers 1825 um2 with 163 fF of extracted wiring capacitance, and passes
DRC, LVS and extraction in signoff/mixer_core.toml. The planted dropped via
in one tail finger (tests/faults/tail_contact.patch) fails LVS. The other
blocks are not drawn.

.. figure:: mixer_core.png

   The drawn core: quad (top), RF pair, RS and tails (bottom).

10. Open items
==============

The I/Q pair that shares the transconductor is not designed. Every row of the
specification is met in the sign-off run, which ends SIGNOFF PASS for
signoff/mixer.toml and signoff/mixer_core.toml. The noise model leaves out the held
quad and its lo_bias replica (9.2 nV/rtHz of 38.3 at tt), and the model's IIP3 leaves out the quad
and the followers. signoff/pending lists what is open.
