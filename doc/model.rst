.. ----------------------------------------------------------------------------
.. model.rst  written by model/report.py
.. ----------------------------------------------------------------------------

===================================
403 MHz Gilbert Mixer: Model
===================================

The model (model/equations.py) gives the conversion gain as G = (2/pi) RL Gm
times the quad's switching efficiency, the follower gain and the RF coupling
transfer, the output offset from the load pair and the follower pair with its
sinks, and the output noise from the parts that the noise bench lists. Its
parameters come from short block runs at the corner (model/decks), on the
extracted core and the other blocks' netlists.

Every figure here comes from the runs of ``make model-report`` at tt on the
circuit of commit 16371f3: the records bench of sweeps/model.toml, and the
model, noise, offset and iip3 benches of signoff/mixer.toml, each once through
``signoff sim`` with the extracted core. The model bench also runs at
slow_cold, fast_hot, ss_hot_low for the high-gain mode. The transistor figures
are those of the benches, the model figures those of the model.

1. Model against the transistors
================================

The table compares the model with the benches at tt.

=============================  ===========  =====  ======================
Figure                         Transistors  Model  Model less transistors
=============================  ===========  =====  ======================
conversion gain (dB)           6.83         7.35   +0.51
conversion gain, hg high (dB)  9.40         10.03  +0.64
gain step of hg (dB)           2.56         2.69   +0.12
DSB noise figure (dB)          19.72        19.49  -0.23
offset, 3 sigma (mV)           8.80         7.38   -1.42
IIP3 (dBm)                     -4.49        -3.53  transconductor alone
=============================  ===========  =====  ======================

The model takes the quad as two copies of its drain_p pair, and its IIP3 is
that of the transconductor alone, so the quad's and the followers' distortion
are left out. The offset bench gives a sample sigma of 2.93 mV over its 40
samples.

The quad's switching efficiency comes from a commutation run in which a bench
current at the model's Gm drives the drains of the drain_p pair and its mirror
image, with the extracted wiring and the transconductor in place at its bias.
gm, gmb, gds and RS therefore reach the gain only through Gm = 1 / (1/gm + (1 +
(gmb + gds)/gm) RS/2). The body of the RF pair is on vss and its drain is held
by the quad, so a source that moves with the signal drives gmb and gds against
gm.

The noise parts at the output, in nV/rtHz, are these.

=====================  ===========  ============
Part                   Noise bench  Model
=====================  ===========  ============
source                 4.72         4.90
rf_pair                26.02        28.16
degeneration           13.73        15.17
tails                  12.61        13.15
loads                  10.96        11.24
followers              11.12        11.11
sinks                  8.66         8.74
quad                   9.13         not modelled
rf_coupling            0.86         not modelled
output, total          38.07        39.32
DSB noise figure (dB)  19.72        19.49
=====================  ===========  ============

2. High-gain mode
=================

With hg high the switch between the RF pair's sources is one more resistance in
parallel with the part of RS that it shorts, here the whole of RS. R_hg = RS ||
R_switch therefore takes the place of RS in D and Gm. R_switch is the
small-signal channel resistance of every hg_switch device of the netlist, with
the gate at the supply, the body on vss and both channel ends at the held
source level (model/decks/switch.sp). The transistor gain with hg high is that
of the mix bench with hg driven high through its mode pins.

The model and the transistors with hg high are compared at each corner in the
table below, with the gain step of each.

==========  ==============  ==========  =====  ==========  ================  ======================  ================  ======================
Corner      R_switch (ohm)  R_hg (ohm)  D_hg   Model (dB)  Transistors (dB)  Model less transistors  Step, model (dB)  Step, transistors (dB)
==========  ==============  ==========  =====  ==========  ================  ======================  ================  ======================
tt          45.6            42.3        1.025  10.03       9.40              +0.64                   2.69              2.56
slow_cold   50.4            46.8        1.029  11.52       10.89             +0.64                   3.11              2.95
fast_hot    44.2            40.8        1.023  8.42        7.82              +0.60                   2.28              2.19
ss_hot_low  73.8            64.6        1.035  7.72        7.22              +0.51                   2.08              2.00
==========  ==============  ==========  =====  ==========  ================  ======================  ================  ======================

The quad's switching efficiency in the high-gain mode comes from its own
commutation run, with the switch on and the drive at Gm_hg. The runs at tt with
the switch off and on, each at the drive of either mode, give these
efficiencies.

======  =====  ==========  ==============
Switch  Drive  Drive (mS)  Switching (dB)
======  =====  ==========  ==============
off     Gm     0.836       -0.486
off     Gm_hg  1.158       -0.486
on      Gm     0.836       -0.630
on      Gm_hg  1.158       -0.630
======  =====  ==========  ==============

The drive level alone moves the switching efficiency by -0.0003 dB. The switch
moves it by -0.1440 dB, because a shorted RS lowers the RF pair's output
resistance, which loads the drain nodes.

3. Parameters
=============

The parameters of the model at tt are these, each with the block run that gives it.

=================  =========  ====  =====================================================================================================
Name               Value      Unit  Source
=================  =========  ====  =====================================================================================================
rf_gm              0.001194   S     core_op: RF pair fingers of one side, quad held, mean of both sides
rf_gmb             0.0001812  S     core_op: as rf_gm, body transconductance
rf_gds             8.191e-05  S     core_op: as rf_gm, output conductance
rs                 587.4      ohm   passives: the drawn RS alone with 1 V across it
rl                 5963       ohm   passives: one load resistor at the held IF level
switching          0.9456     1     commutation: IF current over (2/pi) times a drain drive at Gm, drain_p pair mirrored, LO from lo_path
switch             45.57      ohm   switch: every hg_switch device, gate at the supply, both ends at the held source level
switching_hg       0.93       1     commutation_hg: as switching, switch on and the drive at Gm_hg
rf_transfer        0.9714     1     core_op: gate over source EMF at 403 MHz, held core as load
follower_transfer  0.7991     1     follower: output over input at 2 MHz into the next stage
side_current       8.511e-05  A     core_op: RF pair current of one side, quad held
tail_gm            0.001521   S     core_op: tail fingers of one side
follower_gm        0.0008392  S     follower: XMF at its operating point
sink_gm            0.0007985  S     follower: XMS at its operating point
gamma_rf           1.799      1     noise_factors: an RF pair device at 403 MHz
gamma_tail         1.68       1     noise_factors: a tail device at 403 MHz
gamma_follower     4.891      1     noise_factors: XMF at 2 MHz, flicker included
gamma_sink         3.116      1     noise_factors: XMS at 2 MHz, flicker included
load_mismatch      0.005376   1     offset: dR/R of 40 load pairs, one mismatch draw each
buffer_sigma       0.001141   V     offset: output difference of 40 follower pairs with sinks
temperature        300.1      K     the corner's temperature
=================  =========  ====  =====================================================================================================

4. Records
==========

Gain and transconductor IIP3 against D come from the model with RS drawn at
other lengths, the other parameters held. Each point's RS and linearity come
from its own block run.

========  ====  =========  ==========
RS (ohm)  D     Gain (dB)  IIP3 (dBm)
========  ====  =========  ==========
200       1.12  9.26       -6.36
337       1.20  8.53       -5.30
587       1.35  7.35       -3.53
850       1.51  6.26       -1.91
1100      1.66  5.33       -0.55
1351      1.81  4.49       0.68
========  ====  =========  ==========

.. figure:: model_degeneration.png

   Model gain and transconductor IIP3 against D at tt, with the transistor
   figures at the design point and, for the gain, with RS three times longer
   and with hg high.

The same runs were repeated on a copy of the corner's netlist in which only the
length of the degeneration resistor is 3 times the drawn one, through the model
and through the mix bench. The table gives both points.

========  ========  ====  =======  ==============  ==========  ================  ======================
Netlist   RS (ohm)  D     Gm (mS)  Switching (dB)  Model (dB)  Transistors (dB)  Model less transistors
========  ========  ====  =======  ==============  ==========  ================  ======================
as drawn  587       1.35  0.836    -0.49           7.35        6.83              +0.51
RS x 3    1476      1.88  0.575    -0.37           4.22        4.09              +0.13
========  ========  ====  =======  ==============  ==========  ================  ======================

With RS 3 times longer the transistor gain moves by -2.74 dB and the model gain
by -3.12 dB. Of the model's change, -3.25 dB comes through Gm and +0.11 dB
through the switching efficiency, whose drain nodes are loaded by the RF pair's
output resistance, which rises with RS.

Gain against the LO amplitude (EMF amplitude a side) takes the switching
efficiency from a commutation run at each amplitude.

=============  ==============  =========
LO (V a side)  Switching (dB)  Gain (dB)
=============  ==============  =========
0.2            -0.57           7.26
0.3            -0.52           7.31
0.4            -0.49           7.35
0.5            -0.46           7.37
0.6            -0.44           7.39
=============  ==============  =========

Gain across the band holds the LO 2 MHz below the RF, so only the RF coupling
transfer changes.

========  =========
RF (MHz)  Gain (dB)
========  =========
402       7.346
402.5     7.346
403       7.346
403.5     7.346
404       7.346
404.5     7.346
405       7.346
========  =========
