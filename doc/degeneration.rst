.. ----------------------------------------------------------------------------
.. degeneration.rst  written by sweeps/degeneration.py
.. ----------------------------------------------------------------------------

=======================================
403 MHz Gilbert Mixer: Degeneration
=======================================

The RF pair's sources are joined by one res_high_po resistor (XRS in
cells/mixer_core.spice, w = 2.85 um), which sets the degeneration factor (D = 1
+ gm RS/2, with gm that of one RF-pair device). A higher D trades conversion
gain for IIP3. The design uses l = 3.9 um.

Every figure here comes from the schematic, in the runs of ``make
sweep-degeneration`` on the circuit of commit 4e48800. Each point is a copy of
the cells, benches, measurement package and signoff folder, with
sweeps/crossings.toml for its oppoint bench, under
build/sweeps/degeneration/l_LENGTH. The length of XRS is changed there in the
core and in the bench-side copies of benches/tails.sp and benches/oppoint.sp.
The oppoint, mix and iip3 benches ran at tt, slow_cold and fast_hot, and the
noise bench at tt. RS and D are those that benches/oppoint.sp prints at each
corner.

1. Results
==========

The table lists every run by the length of XRS in um.

============  =========  ========  ====  =========  ==========  ===========
l (um)        Corner     RS (ohm)  D     Gain (dB)  IIP3 (dBm)  NF DSB (dB)
============  =========  ========  ====  =========  ==========  ===========
0.5           tt         200       1.12  8.99       -7.65       18.09
0.5           slow_cold  223       1.14  10.38      -8.60       not run
0.5           fast_hot   176       1.10  7.50       -7.10       not run
1.7           tt         337       1.20  8.33       -6.80       18.53
1.7           slow_cold  375       1.24  9.62       -7.63       not run
1.7           fast_hot   297       1.17  6.94       -6.36       not run
3.9 (design)  tt         587       1.35  7.25       -5.42       19.39
3.9 (design)  slow_cold  653       1.41  8.38       -6.06       not run
3.9 (design)  fast_hot   519       1.29  6.00       -5.14       not run
6.2           tt         849       1.50  6.25       -4.16       20.30
6.2           slow_cold  944       1.60  7.27       -4.68       not run
6.2           fast_hot   750       1.42  5.12       -4.00       not run
8.4           tt         1100      1.65  5.41       -3.10       21.15
8.4           slow_cold  1222      1.77  6.35       -3.55       not run
8.4           fast_hot   972       1.54  4.36       -3.03       not run
10.6          tt         1351      1.80  4.66       -2.16       21.95
10.6          slow_cold  1500      1.95  5.53       -2.53       not run
10.6          fast_hot   1194      1.67  3.67       -2.15       not run
============  =========  ========  ====  =========  ==========  ===========

.. figure:: degeneration.png

   Conversion gain, IIP3 and DSB noise figure against D at tt. The dotted line
   marks the design and the dashed lines the design targets.

2. Choice of D
==============

The table gives each point's worst corner against the design targets.

======  =======  ===============  =================  =============  =========================
l (um)  D at tt  Worst gain (dB)  Worst IIP3 (dBm)   NF at tt (dB)  Targets met
======  =======  ===============  =================  =============  =========================
0.5     1.12     7.50 (fast_hot)  -8.60 (slow_cold)  18.09          no, IIP3
1.7     1.20     6.94 (fast_hot)  -7.63 (slow_cold)  18.53          yes
3.9     1.35     6.00 (fast_hot)  -6.06 (slow_cold)  19.39          yes
6.2     1.50     5.12 (fast_hot)  -4.68 (slow_cold)  20.30          no, noise figure
8.4     1.65     4.36 (fast_hot)  -3.55 (slow_cold)  21.15          no, noise figure
10.6    1.80     3.67 (fast_hot)  -2.53 (slow_cold)  21.95          no, gain and noise figure
======  =======  ===============  =================  =============  =========================

From D = 1.12 to 1.80 at tt, the worst conversion gain falls from 7.50 to 3.67
dB, the worst IIP3 rises from -8.60 to -2.53 dBm and the noise figure at tt
rises from 18.09 to 21.95 dB. The specification's rows (gain at least 2 dB,
IIP3 at least -12 dBm) hold at 6 of the 6 points that ran in full. The design
targets (gain at least 4 dB and IIP3 at least -8 dBm at every corner, noise
figure at most 20 dB at tt) are all met at D = 1.20, 1.35. Among these, D =
1.20 gives the most gain (6.94 dB at fast_hot) and D = 1.35 the most IIP3
(-6.06 dBm at slow_cold). The design uses l = 3.9 um (D = 1.35 at tt). It gives
6.00 dB of gain at fast_hot (+2.00 dB against the target), -6.06 dBm of IIP3 at
slow_cold (+1.94 dB) and a noise figure of 19.39 dB at tt (+0.61 dB to spare),
which meets every design target.

3. Failed runs
==============

Every one of the 60 runs printed its figures.
