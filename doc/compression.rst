.. ----------------------------------------------------------------------------
.. compression.rst  written by plots/compression.py at commit d9e3e15 with uncommitted changes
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

Every figure comes from the runs of ``make plot-compression`` on commit d9e3e15
with uncommitted changes. Each level is a copy of the cells, benches,
measurement package, signoff folder and drawn core under
build/plots/compression. In the copy the default amplitude of rf_source (mix
bench) or of rf_two_tone and the alterparam line of benches/iip3.sp (iip3
bench, 4 dB between its two levels), or both alterparam lines of
benches/iip2.sp (iip2 bench, 4 dB between its lower and its reference level)
are changed. The input of each point is read back from the source EMF in the
run's data and must lie within 0.05 dB of the level set.

1. Summary
==========

The table gives the compression point and the intercepts from this sweep.

===========================  ==========  ===========================================
Figure                       Value       From
===========================  ==========  ===========================================
Gain at the lowest level     6.91 dB     mix at -50 dBm
Input 1 dB compression       -14.28 dBm  mix runs either side of it
IF at the compression point  -9.35 dBV   IF against input, interpolated
IIP3                         -5.65 dBm   iip3 at -48 dBm a tone, lower IM3
IIP2                         86.77 dBm   iip2 at -30 dBm a tone, slopes from -34 dBm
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
-50        -50.00       6.91       -44.06    90.9
-40        -40.00       6.91       -34.06    91.0
-30        -30.00       6.89       -24.09    83.3
-25        -25.00       6.83       -19.14    74.4
-21        -21.00       6.71       -15.26    66.9
-18        -18.00       6.50       -12.47    61.0
-16        -16.00       6.25       -10.72    56.1
-14        -14.00       5.84       -9.13     49.4
-12        -12.00       5.15       -7.82     41.1
-10        -10.00       4.05       -6.92     33.5
-8         -8.00        2.53       -6.44     28.4
-6.5       -6.50        1.25       -6.23     26.0
-5         -5.00        -0.09      -6.06     24.1
=========  ===========  =========  ========  ===========

3. Two-tone products
====================

The table lists both levels of each iip3 run by the run's low level, with the
intercept that each level gives on its worse side. The IF is that of each tone.

=========  ===========  ========  ===============  ===============  ===============
Run (dBm)  Input (dBm)  IF (dBV)  IM3 1 MHz (dBV)  IM3 4 MHz (dBV)  Intercept (dBm)
=========  ===========  ========  ===============  ===============  ===============
-48        -48.00       -42.08    -126.77          -127.78          -5.65
-48        -44.00       -38.08    -115.92          -116.25          -5.08
-40        -40.00       -34.08    -104.68          -104.89          -4.70
-40        -36.00       -30.09    -92.89           -92.98           -4.60
-32        -32.00       -26.12    -81.00           -81.06           -4.56
-32        -28.00       -22.19    -69.01           -69.06           -4.59
-24        -24.00       -18.38    -56.97           -57.00           -4.70
-24        -20.00       -14.86    -44.92           -44.95           -4.97
=========  ===========  ========  ===============  ===============  ===============

The post of each run (benches/iip3_post.py) checks the IM3 slopes and the floor
before it prints an intercept and the slopes between the run's two levels. The
reason for a refusal is in section 5.

=========  ========  ==========  ===================  ===================
Run (dBm)  Post      IIP3 (dBm)  Slope 1 MHz (dB/dB)  Slope 4 MHz (dB/dB)
=========  ========  ==========  ===================  ===================
-48        accepted  -5.65       2.71                 2.88
-40        accepted  -4.70       2.95                 2.98
-32        accepted  -4.56       3.00                 3.00
-24        accepted  -4.70       3.01                 3.01
=========  ========  ==========  ===================  ===================

The 1 MHz product lies 1.0 dB above the 4 MHz one at -48 dBm a tone and 0.0 dB
above it at -20 dBm.

The 403 and 404.5 MHz runs of benches/iip2.sp put each product on a bin of its
own: the IF tones at 2 and 3.5 MHz, IM2 at 1.5 MHz and IM3 at 0.5 and 5 MHz,
over a 2 us window. The floor is the largest bin from 22 to 30 MHz, where no
product of order 6 or less falls. The intercepts are those of each level, IIP2
as the input plus the IF over IM2.

=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================
Run (dBm)  Input (dBm)  IF (dBV)  IM2 1.5 MHz (dBV)  IM3 0.5 MHz (dBV)  IM3 5 MHz (dBV)  Floor (dBV)  IIP2 (dBm)  IIP3 0.5 MHz (dBm)  IIP3 5 MHz (dBm)
=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================
-48        -48.00       -42.09    -182.57            -129.12            -129.24          -192.3       92.49       -4.48               -4.42
-48        -44.00       -38.09    -175.08            -117.10            -117.20          -188.1       92.99       -4.49               -4.44
-34        -34.00       -28.11    -149.64            -87.09             -87.17           -176.4       87.52       -4.52               -4.47
-34        -30.00       -24.16    -140.93            -75.07             -75.15           -172.0       86.77       -4.54               -4.50
=========  ===========  ========  =================  =================  ===============  ===========  ==========  ==================  ================

The post of each run (benches/iip2_post.py) checks the IM2 slope against 2,
both IM3 slopes against 3 and the floor against the smallest product before it
prints its figures.

=========  ========  ===========  =====================  =====================  ===================
Run (dBm)  Post      IIP2 (dBm)   Slope 1.5 MHz (dB/dB)  Slope 0.5 MHz (dB/dB)  Slope 5 MHz (dB/dB)
=========  ========  ===========  =====================  =====================  ===================
-48        refused   not printed  not printed            not printed            not printed
-34        accepted  86.77        2.18                   3.00                   3.00
=========  ========  ===========  =====================  =====================  ===================

In these runs the 0.5 MHz product lies +0.1 dB from the 5 MHz one at -48 dBm a
tone and +0.1 dB from it at -30 dBm. At -48 dBm a tone the lower product gives
an intercept of -5.65 dBm on the 1 MHz bin of the 403 and 404 MHz pair, and
-4.48 dBm on the 0.5 MHz bin of the 403 and 404.5 MHz pair. IM2 at f2 - f1
reads -182.6 dBV there, 53.5 dB under the 0.5 MHz product, within 9.7 dB of the
floor, so it is an upper bound.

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

These runs or figures failed.

- iip2 at -48 dBm: the post of bench iip2 exited with 1: iip2_post: output floor is 9.7 dB below the im2 product at -48.0 dBm, less than 20.0 dB; see runs/iip2_tt/spec/iip2/tt/post.log (its levels are kept, its figures are not)

The rows of signoff/mixer.toml are written for each bench's own input level,
but signoff judged them at every swept level. It reported these rows missed.

- mix at -8 dBm: function
- mix at -6.5 dBm: function_tt, function, conversion_gain
- mix at -5 dBm: function_tt, function, conversion_gain
