.. ----------------------------------------------------------------------------
.. compression.rst  written by plots/compression.py at commit 64a1f60
.. ----------------------------------------------------------------------------

=======================================
403 MHz Gilbert Mixer: Compression
=======================================

The mixer's conversion gain and third-order intermodulation were simulated at
tt against the RF input level, with every block simulated from the extraction
of its layout. Input power is the power available from the 100 ohm differential
source, taken for each tone of a two-tone run. Gain is the differential IF
amplitude at 2 MHz over the differential source EMF at 403 MHz, as the mix
bench prints it (if_gain_db). The IF output is given in dBV of the differential
peak amplitude.

Every figure comes from the runs of ``make plot-compression`` on commit
64a1f60. Each level is a copy of the cells, benches, measurement package,
signoff folder and drawn blocks under build/plots/compression. In the copy the
default amplitude of rf_source (mix bench) or of rf_two_tone and the alterparam
line of benches/iip3_body.spice (iip3 bench, 4 dB between its two levels, and
its reltol set to 1e-5), or both alterparam lines of benches/iip2.sp (iip2
bench, 4 dB between its lower and its reference level) are changed. The input
of each point is read back from the source EMF in the run's data and must lie
within 0.05 dB of the level set.

1. Summary
==========

The table gives the compression point and the intercepts from this sweep.

===========================  ==========  ===========================================
Figure                       Value       From
===========================  ==========  ===========================================
Gain at the lowest level     6.84 dB     mix at -50 dBm
Input 1 dB compression       -14.17 dBm  mix runs either side of it
IF at the compression point  -9.31 dBV   IF against input, interpolated
IIP3                         -5.57 dBm   iip3 at -48 dBm a tone, lower IM3
IIP2                         95.17 dBm   iip2 at -44 dBm a tone, slopes from -48 dBm
===========================  ==========  ===========================================

The compression point is where the gain first lies 1 dB under that of the
lowest level. Between the two runs either side of it, voltage gain is taken as
a straight line in input power, as it is for a third-order characteristic. IIP3
is the figure that benches/iip3_post.py printed for the lowest two-tone run it
accepted, and IIP2 the figure that benches/iip2_post.py printed for the lowest
run it accepted. The dashed lines in the plot pass through that run's low level
with slopes of 1 and 3.

.. figure:: compression.png

   IF output and conversion gain against input power at tt.

2. Conversion gain
==================

The table lists each mix run by the level set in its copy.

=========  ===========  =========  ========  ===========
Set (dBm)  Input (dBm)  Gain (dB)  IF (dBV)  Purity (dB)
=========  ===========  =========  ========  ===========
-50        -50.00       6.84       -44.14    90.4
-40        -40.00       6.83       -34.14    90.6
-30        -30.00       6.81       -24.16    81.8
-25        -25.00       6.76       -19.21    72.7
-21        -21.00       6.64       -15.33    65.1
-18        -18.00       6.44       -12.53    59.0
-16        -16.00       6.20       -10.78    54.3
-14        -14.00       5.79       -9.18     48.2
-12        -12.00       5.13       -7.85     40.6
-10        -10.00       4.05       -6.92     33.2
-8         -8.00        2.57       -6.41     28.0
-6.5       -6.50        1.30       -6.17     25.4
-5         -5.00        -0.02      -6.00     23.4
=========  ===========  =========  ========  ===========

3. Two-tone products
====================

The table lists both levels of each iip3 run by the run's low level, with the
intercept that each level gives on its worse side. The IF is that of each tone.

=========  ===========  ========  ===============  ===============  ===============
Run (dBm)  Input (dBm)  IF (dBV)  IM3 1 MHz (dBV)  IM3 4 MHz (dBV)  Intercept (dBm)
=========  ===========  ========  ===============  ===============  ===============
-48        -48.00       -42.15    -127.02          -127.63          -5.57
-48        -44.00       -38.16    -116.21          -116.70          -4.97
-40        -40.00       -34.16    -104.85          -105.05          -4.66
-40        -36.00       -30.17    -93.12           -93.20           -4.53
-32        -32.00       -26.20    -81.24           -81.25           -4.48
-32        -28.00       -22.27    -69.25           -69.27           -4.51
-24        -24.00       -18.45    -57.23           -57.24           -4.61
-24        -20.00       -14.92    -45.18           -45.20           -4.87
=========  ===========  ========  ===============  ===============  ===============

The post of each run (benches/iip3_post.py) checks the IM3 slopes and the floor
before it prints an intercept and the slopes between the run's two levels. The
reason for a refusal is in section 5.

=========  ========  ==========  ===================  ===================
Run (dBm)  Post      IIP3 (dBm)  Slope 1 MHz (dB/dB)  Slope 4 MHz (dB/dB)
=========  ========  ==========  ===================  ===================
-48        accepted  -5.57       2.70                 2.73
-40        accepted  -4.66       2.93                 2.96
-32        accepted  -4.48       3.00                 3.00
-24        accepted  -4.61       3.01                 3.01
=========  ========  ==========  ===================  ===================

The 1 MHz product lies 0.6 dB above the 4 MHz one at -48 dBm a tone and 0.0 dB
above it at -20 dBm.

The 403 and 404.5 MHz runs of benches/iip2.sp put each product on a bin of its
own: the IF tones at 2 and 3.5 MHz, IM2 at 1.5 MHz and IM3 at 0.5 and 5 MHz,
over a 2 us window. The floor is the largest bin from 22 to 30 MHz, where no
product of order 6 or less falls. The intercepts are those of each level, IIP2
as the input plus the IF over IM2.

=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================
Run (dBm)  Input (dBm)  IF (dBV)  IM2 1.5 MHz (dBV)  IM3 0.5 MHz (dBV)  IM3 5 MHz (dBV)  Floor (dBV)  IIP2 (dBm)  IIP3 0.5 MHz (dBm)  IIP3 5 MHz (dBm)
=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================
-48        -48.00       -42.16    -177.82            -129.39            -129.54          -190.1       87.66       -4.39               -4.31
-48        -44.00       -38.17    -177.33            -117.37            -117.49          -185.6       95.17       -4.40               -4.34
-34        -34.00       -28.19    -155.06            -87.35             -87.42           -173.2       92.87       -4.42               -4.39
-34        -30.00       -24.24    -139.42            -75.33             -75.39           -168.2       85.18       -4.46               -4.42
=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================

The post of each run (benches/iip2_post.py) checks the IM2 slope against 2,
both IM3 slopes against 3 and the floor against the smallest product before it
prints its figures.

=========  ========  ==========  =====================  =====================  ===================
Run (dBm)  Post      IIP2 (dBm)  Slope 1.5 MHz (dB/dB)  Slope 0.5 MHz (dB/dB)  Slope 5 MHz (dB/dB)
=========  ========  ==========  =====================  =====================  ===================
-48        accepted  95.17       0.12                   3.00                   3.01
-34        accepted  85.18       3.91                   3.01                   3.01
=========  ========  ==========  =====================  =====================  ===================

In these runs the 0.5 MHz product lies +0.2 dB from the 5 MHz one at -48 dBm a
tone and +0.1 dB from it at -30 dBm. At -48 dBm a tone the lower product gives
an intercept of -5.57 dBm on the 1 MHz bin of the 403 and 404 MHz pair, and
-4.39 dBm on the 0.5 MHz bin of the 403 and 404.5 MHz pair. IM2 at f2 - f1
reads -177.8 dBV there, 48.4 dB under the 0.5 MHz product, within 12.3 dB of
the floor, so it is an upper bound.

4. Runs
=======

Each command ran in the copy named before it.

::

    (in build/plots/compression/iip3_-48dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-48dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-40dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-40dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-32dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-32dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip3_-24dBm) signoff sim signoff/mixer.toml iip3 --corner tt --out /work/main/build/plots/compression/iip3_-24dBm/runs/iip3_tt -j 1
    (in build/plots/compression/iip2_-48dBm) signoff sim signoff/mixer.toml iip2 --corner tt --out /work/main/build/plots/compression/iip2_-48dBm/runs/iip2_tt -j 1
    (in build/plots/compression/iip2_-34dBm) signoff sim signoff/mixer.toml iip2 --corner tt --out /work/main/build/plots/compression/iip2_-34dBm/runs/iip2_tt -j 1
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

Every one of the 19 runs gave its points.

The rows of signoff/mixer.toml are written for each bench's own input level,
but signoff judged them at every swept level. It reported these rows missed.

- mix at -8 dBm: function
- mix at -6.5 dBm: function_tt, function, conversion_gain
- mix at -5 dBm: function_tt, function, conversion_gain
