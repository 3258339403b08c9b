.. ----------------------------------------------------------------------------
.. compression.rst  written by plots/compression.py at commit 0df8bfd with uncommitted changes
.. ----------------------------------------------------------------------------

=======================================
403 MHz Gilbert Mixer: Compression
=======================================

The mixer's conversion gain and third-order intermodulation were simulated at
tt against the RF input level, with the extracted core for mixer_core and the
other blocks from their SPICE netlists. Input power is the power available from
the 100 ohm differential source, taken for each tone of a two-tone run. Gain is
the differential IF amplitude at 2 MHz over the differential source EMF at 403
MHz, as the mix bench prints it (if_gain_db). The IF output is given in dBV of
the differential peak amplitude.

Every figure comes from the runs of ``make plot-compression`` on commit 0df8bfd
with uncommitted changes. Each level is a copy of the cells, benches,
measurement package, signoff folder and drawn core under
build/plots/compression. In the copy the default amplitude of rf_source (mix
bench) or of rf_two_tone and the alterparam line of benches/iip3.sp (iip3
bench, 4 dB between its two levels) is changed. The input of each point is read
back from the source EMF in the run's data and must lie within 0.05 dB of the
level set.

1. Summary
==========

The table gives the compression point and the intercept from this sweep.

===========================  ==========  =================================
Figure                       Value       From
===========================  ==========  =================================
Gain at the lowest level     7.01 dB     mix at -50 dBm
Input 1 dB compression       -14.80 dBm  mix runs either side of it
IF at the compression point  -9.78 dBV   IF against input, interpolated
IIP3                         -6.76 dBm   iip3 at -40 dBm a tone, lower IM3
===========================  ==========  =================================

The compression point is where the gain first lies 1 dB under that of the
lowest level. Between the two runs either side of it, voltage gain is taken as
a straight line in input power, as it is for a third-order characteristic. IIP3
is the figure that benches/iip3_post.py printed for the lowest two-tone run it
accepted. The dashed lines in the plot pass through that run's low level with
slopes of 1 and 3.

.. figure:: compression.png

   IF output and conversion gain against input power at tt.

2. Conversion gain
==================

The table lists each mix run by the level set in its copy.

=========  ===========  =========  ========  ===========
Set (dBm)  Input (dBm)  Gain (dB)  IF (dBV)  Purity (dB)
=========  ===========  =========  ========  ===========
-50        -50.00       7.01       -43.96    88.2
-40        -40.00       7.01       -33.96    85.8
-30        -30.00       6.98       -23.99    73.0
-25        -25.00       6.92       -19.05    63.7
-21        -21.00       6.78       -15.19    56.3
-18        -18.00       6.54       -12.43    51.6
-16        -16.00       6.26       -10.71    49.3
-14        -14.00       5.80       -9.17     48.9
-12        -12.00       5.04       -7.93     48.4
-10        -10.00       3.86       -7.11     41.0
-8         -8.00        2.26       -6.71     36.3
-6.5       -6.50        0.89       -6.58     33.5
-5         -5.00        -0.54      -6.51     31.3
=========  ===========  =========  ========  ===========

3. Two-tone products
====================

The table lists both levels of each iip3 run by the run's low level, with the
intercept that each level gives on its worse side. The IF is that of each tone.

=========  ===========  ========  ===============  ===============  ===============
Run (dBm)  Input (dBm)  IF (dBV)  IM3 1 MHz (dBV)  IM3 4 MHz (dBV)  Intercept (dBm)
=========  ===========  ========  ===============  ===============  ===============
-48        -48.00       -41.96    -120.59          -128.77          -8.68
-48        -44.00       -37.96    -110.64          -116.32          -7.66
-40        -40.00       -33.97    -100.44          -104.45          -6.76
-40        -36.00       -29.98    -89.56           -92.20           -6.21
-32        -32.00       -26.01    -78.32           -80.00           -5.85
-32        -28.00       -22.09    -66.84           -67.88           -5.63
-24        -24.00       -18.31    -55.18           -55.77           -5.56
-24        -20.00       -14.85    -43.56           -43.89           -5.64
=========  ===========  ========  ===============  ===============  ===============

The post of each run (benches/iip3_post.py) checks the IM3 slopes and the floor
before it prints an intercept and the slopes between the run's two levels. The
reason for a refusal is in section 5.

=========  ========  ===========  ===================  ===================
Run (dBm)  Post      IIP3 (dBm)   Slope 1 MHz (dB/dB)  Slope 4 MHz (dB/dB)
=========  ========  ===========  ===================  ===================
-48        refused   not printed  not printed          not printed
-40        accepted  -6.76        2.72                 3.06
-32        accepted  -5.85        2.87                 3.03
-24        accepted  -5.56        2.90                 2.97
=========  ========  ===========  ===================  ===================

The 1 MHz product lies 8.2 dB above the 4 MHz one at -48 dBm a tone and 0.3 dB
above it at -20 dBm.

4. Runs
=======

Each command ran in the copy named before it.

::

    (in build/plots/compression/iip3_-48dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-48dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-40dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-40dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-32dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-32dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-24dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-24dBm/runs/iip3_tt -j 1
    (in build/plots/compression/mix_-50dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-50dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-40dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-40dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-30dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-30dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-25dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-25dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-21dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-21dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-18dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-18dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-16dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-16dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-14dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-14dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-12dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-12dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-10dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-10dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-8dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-8dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-6.5dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-6.5dBm/runs/mix_tt -j 1
    (in build/plots/compression/mix_-5dBm) signoff sim signoff/mixer.toml mix --corner tt --out /work/main/build/plots/compression/mix_-5dBm/runs/mix_tt -j 1

5. Failures
===========

These runs or figures failed.

- iip3 at -48 dBm: the post of bench iip3 exited with 1: iip3_post: lower IM3 slope is 2.49 dB/dB, outside 3.0 +/- 0.3; see runs/iip3_tt/spec/iip3/tt/post.log (its levels are kept, its intercept is not)

The rows of signoff/mixer.toml are written for each bench's own input level,
but signoff judged them at every swept level. It reported these rows missed.

- mix at -6.5 dBm: function_tt, conversion_gain
- mix at -5 dBm: function_tt, conversion_gain
