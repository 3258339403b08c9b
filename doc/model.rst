.. ----------------------------------------------------------------------------
.. model.rst  written by model/report.py
.. ----------------------------------------------------------------------------

===================================
403 MHz Gilbert Mixer: Model
===================================

The model (model/equations.py) gives the conversion gain as G = (2/pi) RL /
(1/gm + RS/2) times the quad's switching efficiency, the follower gain and the
RF coupling transfer, the output offset from the load pair and the follower
pair with its sinks, and the output noise from the parts that the noise bench
lists. Its parameters come from short block runs at the corner (model/decks),
on the extracted core and the other blocks' netlists.

Every figure here comes from the runs of ``make model-report`` at tt on the
circuit of commit bb5ed2d: the records bench of sweeps/model.toml, and the
model, noise, offset and iip3 benches of signoff/mixer.toml, each once through
``signoff sim`` with the extracted core. The transistor figures are those of
the benches, the model figures those of the model.

1. Model against the transistors
================================

The table compares the model with the benches at tt.

=====================  ===========  =====  ======================
Figure                 Transistors  Model  Model less transistors
=====================  ===========  =====  ======================
conversion gain (dB)   7.01         7.43   +0.42
DSB noise figure (dB)  19.60        19.40  -0.20
offset, 3 sigma (mV)   8.51         8.42   -0.09
IIP3 (dBm)             -5.72        -3.62  transconductor alone
=====================  ===========  =====  ======================

The model takes the quad as two copies of its drain_p pair, and its IIP3 is
that of the transconductor alone, so the quad's and the followers' distortion
are left out. The offset bench gives a sample sigma of 2.84 mV over its 40
samples.

The noise parts at the output, in nV/rtHz, are these.

=====================  ===========  ============
Part                   Noise bench  Model
=====================  ===========  ============
source                 4.80         5.23
rf_pair                26.18        29.79
degeneration           13.88        13.15
tails                  12.74        11.38
loads                  11.00        11.24
followers              11.11        11.11
sinks                  8.66         8.74
quad                   9.16         not modelled
rf_coupling            0.91         not modelled
output, total          38.31        39.28
DSB noise figure (dB)  19.60        19.40
=====================  ===========  ============

2. Parameters
=============

The parameters of the model at tt are these, each with the block run that gives it.

=================  =========  ====  ================================================================================
Name               Value      Unit  Source
=================  =========  ====  ================================================================================
rf_gm              0.001193   S     core_op: RF pair fingers of one side, quad held, mean of both sides
rs                 587.4      ohm   passives: the drawn RS alone with 1 V across it
rl                 5966       ohm   passives: one load resistor at the held IF level
switching          0.8935     1     commutation: IF current over (2/pi) gm/D, drain_p pair mirrored, LO from lo_path
rf_transfer        0.9813     1     core_op: gate over source EMF at 403 MHz, held core as load
follower_transfer  0.7991     1     follower: output over input at 2 MHz into the next stage
side_current       8.506e-05  A     core_op: RF pair current of one side, quad held
tail_gm            0.00152    S     core_op: tail fingers of one side
follower_gm        0.0008392  S     follower: XMF at its operating point
sink_gm            0.0007985  S     follower: XMS at its operating point
gamma_rf           1.799      1     noise_factors: an RF pair device at 403 MHz
gamma_tail         1.678      1     noise_factors: a tail device at 403 MHz
gamma_follower     4.892      1     noise_factors: XMF at 2 MHz, flicker included
gamma_sink         3.117      1     noise_factors: XMS at 2 MHz, flicker included
load_mismatch      0.006191   1     offset: dR/R of 40 load pairs, one mismatch draw each
buffer_sigma       0.001251   V     offset: output difference of 40 follower pairs with sinks
temperature        300.1      K     the corner's temperature
=================  =========  ====  ================================================================================

3. Records
==========

Gain and transconductor IIP3 against D come from the model with RS drawn at
other lengths, the other parameters held. Each point's RS and linearity come
from its own block run.

========  ====  =========  ==========
RS (ohm)  D     Gain (dB)  IIP3 (dBm)
========  ====  =========  ==========
200       1.12  9.06       -6.45
337       1.20  8.45       -5.39
587       1.35  7.43       -3.62
850       1.51  6.48       -2.00
1100      1.66  5.65       -0.64
1351      1.81  4.90       0.58
========  ====  =========  ==========

.. figure:: model_degeneration.png

   Model gain and transconductor IIP3 against D at tt, with the transistor
   figures at the design point.

Gain against the LO amplitude (EMF amplitude a side) takes the switching
efficiency from a commutation run at each amplitude.

=============  ==============  =========
LO (V a side)  Switching (dB)  Gain (dB)
=============  ==============  =========
0.2            -1.09           7.31
0.3            -1.03           7.38
0.4            -0.98           7.43
0.5            -0.91           7.49
0.6            -0.60           7.81
=============  ==============  =========

Gain across the band holds the LO 2 MHz below the RF, so only the RF coupling
transfer changes.

========  =========
RF (MHz)  Gain (dB)
========  =========
402       7.427
402.5     7.427
403       7.427
403.5     7.427
404       7.427
404.5     7.427
405       7.427
========  =========
