.. ----------------------------------------------------------------------------
.. crossings.rst  written by sweeps/crossings.py
.. ----------------------------------------------------------------------------

===================================
403 MHz Gilbert Mixer: Crossings
===================================

The crossings cover what the three locked corners leave out, each at the lowest
supply. They pair ss and ff with -20 C and 85 C, with resistors and capacitors
both low and both high, and the skewed sf and fs corners with both temperatures
and nominal passives. The shortest bench of each block and the benches of the
power-down and high-gain modes run at every crossing and, for comparison, at
the corners of signoff/mixer.toml (the three locked ones and those of the
project's own) and of signoff/mixer_iq.toml, which CI holds every row at. For
the single mixer, the mix bench covers the signal path, the tails bench the
bias block and the tail sinks, the headroom bench the RF pair's saturation
margin at the LO crossing, and benches/oppoint.sp the operating points of the
RF pair and the replica feeds. For the I/Q pair, the iq_mix bench covers both
channels, the image rejection, the LO swing at each quad's gates and the
settling of sink_bias, and the iq_headroom bench the RF pair's saturation
margin at each quad's crossing.

The modes run on both tops. The powerdown bench gives the supply current with
en low, the wakeup bench the time from en rising until the supply current, the
output levels, the bias lines and the IF gain of each 0.5 us window have
settled with the RF on, and the hg_mix bench the conversion gain with hg low
and with hg high, side by side in one run. The I/Q pair runs the same benches
as iq_powerdown, iq_wakeup and iq_hg_mix.

The figures come from the runs of ``make crossings`` on the circuit of commit
ceaed57, with the extracted core for mixer_core and the extracted core for
mixer_iq_core, and every other block from its extraction too, with the parallel
fingers of each block merged into one instance (layout/merge_fingers.py). The
oppoint bench reads its devices' levels from copies outside the circuit, so it
runs on the extractions as the other benches do. Each run's log is under
build/sweeps/crossings.

1. Corners
==========

The corners of the single mixer are these (supply in V, temperature in C).

============  ========  =======  ======  ===========  ==================
Corner        Kind      Process  Supply  Temperature  Passives
============  ========  =======  ======  ===========  ==================
tt            locked    tt       1.8     27           nominal
slow_cold     locked    ss       1.62    -20          res high, cap high
fast_hot      locked    ff       1.98    85           res low, cap low
ss_hot_low    project   ss       1.62    85           res low, cap low
ss_cold_low   crossing  ss       1.62    -20          res low, cap low
ss_cold_high  crossing  ss       1.62    -20          res high, cap high
ss_hot_high   crossing  ss       1.62    85           res high, cap high
ff_cold_low   crossing  ff       1.62    -20          res low, cap low
ff_cold_high  crossing  ff       1.62    -20          res high, cap high
ff_hot_low    crossing  ff       1.62    85           res low, cap low
ff_hot_high   crossing  ff       1.62    85           res high, cap high
sf_cold       crossing  sf       1.62    -20          nominal
sf_hot        crossing  sf       1.62    85           nominal
fs_cold       crossing  fs       1.62    -20          nominal
fs_hot        crossing  fs       1.62    85           nominal
============  ========  =======  ======  ===========  ==================

The I/Q pair runs at the same corners, with tt, slow_cold, fast_hot and
ss_hot_low held by signoff/mixer_iq.toml as corners of its own.

2. Signal path, tails and headroom
==================================

The table gives each figure of the single mixer at each corner. A figure marked
miss failed a row of signoff/mixer.toml or its limits. One marked close lies
within 1 dB of the gain row (2 dB), within 20 mV of the rf_headroom row (50 mV)
or within 10 dB of the lo_leakage row (-80 dBV). Where a bench prints a figure
twice, its range is given.

============  ==========  ============  ============  ==============  ==============  ==============  ================
Corner        if_gain_db  if_purity_db  gate_mean_mv  lo_leakage_dbv  load_ripple_mv  tail_error_pct  rf_sat_margin_mv
============  ==========  ============  ============  ==============  ==============  ==============  ================
tt            6.833       90.52         -0.001593     -119.8          6.628           -5.399          174.4
slow_cold     7.938       85.85         -0.001631     -121.2          6.099           -7.297          121.8
fast_hot      5.627       93.96         -0.001585     -118.5          7.343           -3.76           231.9
ss_hot_low    5.213       98.08         -0.0016       -119.5          7.262           -4.26           165.5
ss_cold_low   6.255       93.25         -0.001523     -118.2          7.544           -7.287          127.8
ss_cold_high  7.938       85.85         -0.001631     -121.2          6.099           -7.297          121.8
ss_hot_high   6.765       87.69         -0.001567     -122.3          5.807           -4.27           158.2
ff_cold_low   6.331       91.72         -0.001508     -117.4          7.522           -6.77           165.9
ff_cold_high  7.893       81.93         -0.001631     -120.3          6.171           -6.791          158.9
ff_hot_low    5.384       95.15         -0.00167      -118.7          7.229           -3.977          204.3
ff_hot_high   6.849       89.05         -0.00165      -121.4          5.862           -3.995          194.5
sf_cold       7.282       89.88         -0.001476     -118.5          6.597           -6.204          160
sf_hot        6.3         96.22         -0.00151      -119.8          6.354           -3.496          199.3
fs_cold       7.121       85.17         -0.001611     -120.2          6.765           -7.977          126
fs_hot        6.165       93.07         -0.001719     -121.4          6.541           -4.775          160.1
============  ==========  ============  ============  ==============  ==============  ==============  ================

The lowest conversion gain is 5.21 dB, at ss_hot_low, against the row's 2 dB.
The lowest RF pair saturation margin is 121.8 mV, at slow_cold, against the
row's 50 mV. The highest LO leakage is -117.4 dBV, at ff_cold_low, against the
row's -80 dBV.

3. RF pair and tails
====================

The RF pair's operating point and the tail drain at each corner are these, with
both quad gates at lo_bias.

============  ========  =======  ============  ======  =============  ==============
Corner        rf_gm_ms  rf_gmid  degeneration  rs_ohm  tail_drain_mv  tail_margin_mv
============  ========  =======  ============  ======  =============  ==============
tt            1.184     13.98    1.348         587.4   215.8          128.4
slow_cold     1.532     13.9     1.501         653.4   173            97.1
fast_hot      0.9155    13.83    1.238         518.8   263.1          162.1
ss_hot_low    1.267     11.63    1.326         514.8   255.3          152.2
ss_cold_low   1.535     13.91    1.378         492.9   173.4          97.5
ss_cold_high  1.532     13.9     1.501         653.4   173            97.1
ss_hot_high   1.266     11.62    1.432         682.6   254.8          151.8
ff_cold_low   1.004     16.47    1.249         496.7   175.5          101.2
ff_cold_high  1.004     16.48    1.33          658.4   174.8          100.5
ff_hot_low    0.9132    13.83    1.237         518.8   250.7          149.7
ff_hot_high   0.913     13.83    1.314         687.9   249.9          148.8
sf_cold       0.8134    17.18    1.235         577.5   194.3          119.7
sf_hot        0.7656    14.3     1.231         603.3   273.7          172.4
fs_cold       1.805     13.27    1.521         577.5   154            78.36
fs_hot        1.481     11.3     1.447         603.3   232.8          130
============  ========  =======  ============  ======  =============  ==============

4. Replica feeds
================

The table lists the margins of the PMOS feeds of the rf_bias and lo_bias
replicas, the lo_bias feed current, both gate biases, the IF and output levels
and the follower sink margin.

============  =================  =================  ==========  ==========  ==========  =====  ======  ==============  =======
Corner        feed_rf_margin_mv  feed_lo_margin_mv  feed_lo_ua  rf_bias_mv  lo_bias_mv  if_mv  out_mv  sink_margin_mv  iref_mv
============  =================  =================  ==========  ==========  ==========  =====  ======  ==============  =======
tt            614.1              370.9              4.903       1053        1296        1295   644     556.6           644
slow_cold     427.7              225.2              4.669       1074        1276        1073   375.9   300.1           687.3
fast_hot      794.3              504.2              5.095       1037        1327        1524   922.5   821.4           597
ss_hot_low    364.4              75.27              4.736       1107        1396        1172   536.3   433.4           630.1
ss_cold_low   427.7              225.2              4.669       1074        1276        1209   510.5   434.7           687.3
ss_cold_high  427.7              225.2              4.669       1074        1276        1073   375.9   300.1           687.3
ss_hot_high   364.4              75.27              4.736       1107        1396        1024   389.7   286.8           630.1
ff_cold_low   509.6              312.2              4.727       993.1       1190        1201   539.2   464.8           654.5
ff_cold_high  509.6              312.2              4.727       993.1       1190        1062   402.3   327.9           654.5
ff_hot_low    447.7              168.4              4.832       1025        1304        1165   565.6   464.5           597
ff_hot_high   447.7              168.4              4.832       1025        1304        1014   416.7   315.6           597
sf_cold       518.5              314.9              4.694       983.3       1187        1129   480.6   405.9           642.4
sf_hot        457                167.6              4.805       1015        1304        1088   501.6   400.2           584.8
fs_cold       416.5              221.9              4.699       1086        1280        1140   429.8   354.2           699.4
fs_hot        354.3              76.34              4.762       1118        1396        1095   448     345.3           642.4
============  =================  =================  ==========  ==========  ==========  =====  ======  ==============  =======

5. I/Q pair
===========

5.1 Channels, image rejection and headroom
------------------------------------------

The table gives the I/Q pair's figures at each corner. The gain is the range
over both channels, the image rejection is taken after an ideal quadrature
combiner without mismatch, and the RF pair margin is the range over both sides
at both quads' crossings. A figure marked miss failed a row of
signoff/mixer_iq.toml. One marked close lies within 1 dB of the iq_gain row (2
dB) or within 20 mV of the iq_rf_headroom row (50 mV).

============  ==============  ======  ==============  ===============  ================
Corner        if_gain_db      irr_db  gain_error_pct  phase_error_deg  rf_sat_margin_mv
============  ==============  ======  ==============  ===============  ================
tt            7.489 to 7.495  68.01   -0.07906        0.004911         306
slow_cold     8.546 to 8.552  69.19   -0.06909        0.003842         211.2
fast_hot      6.176 to 6.184  67.31   -0.08568        0.004941         303.2
ss_hot_low    5.593 to 5.599  69.09   -0.07002        0.002628         234.9
ss_cold_low   6.917 to 6.925  66.42   -0.09534        0.003394         319.7
ss_cold_high  8.546 to 8.552  69.19   -0.06909        0.003842         211.2
ss_hot_high   7.006 to 7.008  78.35   -0.02311        -0.004091        124.2
ff_cold_low   7.121 to 7.13   65.85   -0.1017         0.004309         313.6
ff_cold_high  8.751 to 8.757  68.3    -0.07617        0.006044         216
ff_hot_low    5.975 to 5.982  68.23   -0.07724        0.00357          254.2
ff_hot_high   7.448 to 7.451  74.55   -0.03742        -0.0007489       136.6
sf_cold       8.053 to 8.06   67.45   -0.08442        0.004268         282.1
sf_hot        6.804 to 6.809  70.84   -0.05726        0.002019         159
fs_cold       7.861 to 7.868  67.25   -0.08635        0.004675         308.4
fs_hot        6.598 to 6.603  71.04   -0.05602        0.001703         182.1
============  ==============  ======  ==============  ===============  ================

The lowest channel gain is 5.59 dB, at ss_hot_low, against the iq_gain row's 2
dB. Both channels meet the 4 dB target at every corner. The lowest image
rejection is 65.9 dB, at ff_cold_low, against the row's 40 dB. The lowest RF
pair saturation margin is 124.2 mV, at ss_hot_high, against the row's 50 mV.

5.2 Channels and LO drive
-------------------------

The table lists the gain of each channel, the IF purity and quad gate mean over
both channels, the LO fundamental at each quad's gates (differential, peak) and
the drift of sink_bias over the measured window.

============  =========  =========  ==============  =====================  ============  ============  =====================
Corner        gain_i_db  gain_q_db  if_purity_db    gate_mean_mv           gate_i_lo_mv  gate_q_lo_mv  sink_bias_settling_mv
============  =========  =========  ==============  =====================  ============  ============  =====================
tt            7.495      7.489      84.78 to 85.26  -0.01206 to -0.01097   940.3         940.1         0.02319
slow_cold     8.552      8.546      84.02 to 84.07  -0.01219 to -0.01062   947.8         947.5         0.02801
fast_hot      6.184      6.176      86.1 to 87.24   -0.01212 to -0.01195   931.4         931.1         0.01911
ss_hot_low    5.599      5.593      92.38 to 94.97  -0.01217 to -0.01196   931.5         931.2         0.01082
ss_cold_low   6.925      6.917      91.52 to 95.32  -0.01218 to -0.01202   932.5         932.2         0.01186
ss_cold_high  8.552      8.546      84.02 to 84.07  -0.01219 to -0.01062   947.8         947.5         0.02801
ss_hot_high   7.008      7.006      81.08 to 83.14  -0.01214 to -0.01114   947           946.7         0.02347
ff_cold_low   7.13       7.121      84.26 to 86.74  -0.01218 to -0.01201   932.1         931.8         0.02354
ff_cold_high  8.757      8.751      76.45 to 76.88  -0.01213 to -0.009506  947.5         947.2         0.04911
ff_hot_low    5.982      5.975      87.3 to 89.89   -0.01214 to -0.0119    931.2         930.9         0.02022
ff_hot_high   7.451      7.448      85.31 to 87.64  -0.01229 to -0.01134   946.7         946.5         0.03899
sf_cold       8.06       8.053      85.05 to 85.9   -0.01204 to -0.01061   940.6         940.3         0.02543
sf_hot        6.809      6.804      87.7 to 90.11   -0.01202 to -0.0112    939.7         939.5         0.02371
fs_cold       7.868      7.861      82.16 to 83.51  -0.01223 to -0.012     940.6         940.4         0.03045
fs_hot        6.603      6.598      87.26 to 90.48  -0.01227 to -0.01195   939.8         939.5         0.02324
============  =========  =========  ==============  =====================  ============  ============  =====================

6. Power-down, wake-up and high gain
====================================

6.1 Single mixer
----------------

The table gives the supply current with en low (the 10 uA reference apart), the
wake-up time with the settling times of the supply current and of the output
levels, the gain with hg low and with hg high, the step between them and the IF
purity in each mode. A figure marked close lies within 500 nA of the
powerdown_current row (1000 nA), within 0.5 us of the wakeup_time row (3 us) or
within 0.2 dB of the hg_gain row (1.5 dB).

============  ======  =========  ==========  =========  ==========  ==========  ============  ============  ============
Corner        idd_na  wakeup_us  current_us  output_us  if_gain_db  hg_gain_db  gain_step_db  if_purity_db  hg_purity_db
============  ======  =========  ==========  =========  ==========  ==========  ============  ============  ============
tt            0.3594  1.602      1.008       1.347      6.834       9.398       2.563         90.52         88.05
slow_cold     0.2679  1.69       1.126       1.462      7.939       10.89       2.95          85.83         83.11
fast_hot      1.854   1.507      0.8972      1.23       5.628       7.816       2.189         93.57         88.27
ss_hot_low    1.089   1.555      0.8372      1.173      5.214       7.217       2.002         97.25         91.5
ss_cold_low   0.2678  1.296      0.8085      1.15       6.256       8.553       2.297         93.17         86.77
ss_cold_high  0.2679  1.69       1.126       1.462      7.939       10.89       2.95          85.83         83.11
ss_hot_high   1.089   2.012      1.148       1.508      6.766       9.355       2.589         87.97         83.1
ff_cold_low   0.2852  1.265      0.8384      1.175      6.332       8.721       2.389         91.69         86.33
ff_cold_high  0.2853  1.665      1.176       1.509      7.894       10.93       3.036         81.94         78.47
ff_hot_low    1.796   1.526      0.8683      1.204      5.385       7.496       2.111         94.63         89.29
ff_hot_high   1.795   1.991      1.207       1.56       6.85        9.551       2.701         89.1          87
sf_cold       0.2875  1.47       0.9868      1.317      7.282       9.985       2.703         89.84         86.64
sf_hot        2.291   1.768      1.008       1.351      6.301       8.707       2.406         96.22         93.92
fs_cold       0.265   1.459      0.9856      1.316      7.121       9.752       2.631         85.19         84.65
fs_hot        0.9022  1.752      1.008       1.356      6.166       8.515       2.349         93.05         90.54
============  ======  =========  ==========  =========  ==========  ==========  ============  ============  ============

The highest power-down current is 2.29 nA, at sf_hot, against the
powerdown_current row's 1000 nA. The current meets the 100 nA target at every
corner. The longest wake-up is 2.01 us, at ss_hot_high, against the wakeup_time
row's 3 us. The wake-up lies over the 2 us target at ss_hot_high. The smallest
gain step is 2.00 dB, at ss_hot_low, against the hg_gain row's 1.5 dB. The step
meets the 1.8 dB target at every corner.

The bias lines and the output level out_p with en low come from the powerdown
bench, and the settled supply current and output levels after wake-up from the
wakeup bench.

============  =======  ============  ============  ==========  ==========  ======  ======  ========  ========  =======  =======  ==========  ==========  =======  ==========  ======  ========  ========  ====  ====  =====
Corner        iref_mv  tail_bias_mv  sink_bias_mv  rf_bias_mv  lo_bias_mv  out_mv  idd_ua  out_p_mv  out_n_mv  bias_us  gain_us  bias_rf_mv  bias_lo_mv  gain_db  idd         iref_v  tail_v    sink_v    rf_v  lo_v  out_v
============  =======  ============  ============  ==========  ==========  ======  ======  ========  ========  =======  =======  ==========  ==========  =======  ==========  ======  ========  ========  ====  ====  =====
tt            264.5    10.97         10.97         1800        1800        1720    285.1   642       642       1.602    1.152    1053        1296        6.83     -3.594e-10  0.2645  0.01097   0.01097   1.8   1.8   1.72
slow_cold     284.4    10.97         10.97         1620        1620        1432    277.6   373.3     373.3     1.69     1.198    1074        1276        7.935    -2.679e-10  0.2844  0.01097   0.01097   1.62  1.62  1.432
fast_hot      242.5    11.6          11.6          1980        1980        1936    291.3   920.9     920.9     1.507    1.021    1037        1327        5.623    -1.854e-09  0.2425  0.0116    0.0116    1.98  1.98  1.936
ss_hot_low    233.1    17.04         17.04         1620        1620        1569    286     535.2     535.2     1.555    0.9644   1107        1396        5.211    -1.089e-09  0.2331  0.01704   0.01704   1.62  1.62  1.569
ss_cold_low   215.8    10.97         10.97         1620        1620        1432    279.2   508.6     508.6     1.296    0.97     1074        1276        6.252    -2.678e-10  0.2158  0.01097   0.01097   1.62  1.62  1.432
ss_cold_high  284.4    10.97         10.97         1620        1620        1432    277.6   373.3     373.3     1.69     1.198    1074        1276        7.935    -2.679e-10  0.2844  0.01097   0.01097   1.62  1.62  1.432
ss_hot_high   305.1    17.02         17.02         1620        1620        1569    284.6   388.2     388.2     2.012    1.166    1107        1396        6.766    -1.089e-09  0.3051  0.01702   0.01702   1.62  1.62  1.569
ff_cold_low   228.2    9.145         9.145         1620        1620        1465    280.9   536.4     536.4     1.265    0.9853   993.1       1190        6.327    -2.852e-10  0.2282  0.009145  0.009145  1.62  1.62  1.465
ff_cold_high  301.5    9.145         9.145         1620        1620        1465    279.2   398.5     398.5     1.665    1.213    993.1       1190        7.888    -2.853e-10  0.3015  0.009145  0.009145  1.62  1.62  1.465
ff_hot_low    245.1    14.22         14.22         1620        1620        1576    287.3   563.9     563.9     1.526    0.9844   1025        1305        5.381    -1.796e-09  0.2451  0.01422   0.01422   1.62  1.62  1.576
ff_hot_high   321.4    14.17         14.17         1620        1620        1576    285.8   414.4     414.4     1.991    1.191    1025        1305        6.849    -1.795e-09  0.3214  0.01417   0.01417   1.62  1.62  1.576
sf_cold       257.8    9.542         9.542         1620        1620        1478    281.3   478.3     478.3     1.47     1.143    983.4       1187        7.278    -2.875e-10  0.2578  0.009542  0.009542  1.62  1.62  1.478
sf_hot        276.2    14.85         14.85         1620        1620        1576    287.6   500.2     500.1     1.768    1.127    1015        1304        6.298    -2.29e-09   0.2762  0.01485   0.01485   1.62  1.62  1.576
fs_cold       258.8    10.5          10.5          1620        1620        1420    276.9   426.4     426.4     1.459    1.155    1086        1280        7.116    -2.65e-10   0.2588  0.0105    0.0105    1.62  1.62  1.42
fs_hot        278.1    16.28         16.28         1620        1620        1568    284.2   446.2     446.1     1.752    1.147    1118        1396        6.163    -9.022e-10  0.2781  0.01628   0.01628   1.62  1.62  1.568
============  =======  ============  ============  ==========  ==========  ======  ======  ========  ========  =======  =======  ==========  ==========  =======  ==========  ======  ========  ========  ====  ====  =====

6.2 I/Q pair
------------

The table gives the same figures for the I/Q pair, with the gains and the step
as the range over both channels. A figure marked close lies within 500 nA of
the iq_powerdown_current row (1000 nA), within 0.5 us of the iq_wakeup_time row
(3 us) or within 0.2 dB of the iq_hg_gain row (1.5 dB).

============  ======  =========  ==========  =========  ==============  ==============  ==============
Corner        idd_na  wakeup_us  current_us  output_us  if_gain_db      hg_gain_db      gain_step_db
============  ======  =========  ==========  =========  ==============  ==============  ==============
tt            0.5269  1.798      1.221       1.522      7.489 to 7.495  10.12 to 10.13  2.636
slow_cold     0.4107  1.943      1.352       1.636      8.546 to 8.552  11.57 to 11.58  3.025
fast_hot      2.544   1.655      1.09        1.393      6.176 to 6.184  8.421 to 8.428  2.244
ss_hot_low    1.55    1.756      1.011       1.323      5.593 to 5.599  7.633 to 7.639  2.041
ss_cold_low   0.4107  1.5        0.9905      1.292      6.917 to 6.925  9.265 to 9.273  2.348
ss_cold_high  0.4107  1.943      1.352       1.636      8.546 to 8.552  11.57 to 11.58  3.025
ss_hot_high   1.549   2.267      1.39        1.736      7.006 to 7.008  9.671 to 9.673  2.664
ff_cold_low   0.4213  1.495      1.042       1.337      7.121 to 7.13   9.584 to 9.592  2.463
ff_cold_high  0.4211  1.952      1.431       1.711      8.751 to 8.757  11.91           3.157
ff_hot_low    2.462   1.738      1.061       1.367      5.975 to 5.982  8.152 to 8.159  2.177
ff_hot_high   2.46    2.264      1.461       1.759      7.448 to 7.451  10.27           2.822
sf_cold       0.4271  1.472      1.19        1.472      8.053 to 8.06   10.84 to 10.85  2.788
sf_hot        3.159   1.938      1.221       1.559      6.804 to 6.809  9.286 to 9.291  2.482
fs_cold       0.4024  1.744      1.201       1.485      7.861 to 7.868  10.57 to 10.58  2.71
fs_hot        1.274   2.065      1.229       1.525      6.598 to 6.603  9.014 to 9.019  2.416 to 2.417
============  ======  =========  ==========  =========  ==============  ==============  ==============

The highest power-down current is 3.16 nA, at sf_hot, against the
iq_powerdown_current row's 1000 nA. The current meets the 100 nA target at
every corner. The longest wake-up is 2.27 us, at ss_hot_high, against the
iq_wakeup_time row's 3 us. The wake-up lies over the 2 us target at
ss_hot_high, ff_hot_high and fs_hot. The smallest gain step is 2.04 dB, at
ss_hot_low, against the iq_hg_gain row's 1.5 dB. Both channels meet the 1.8 dB
target at every corner.

The bias lines, quad_bias and the output level out_i_p with en low come from
the iq_powerdown bench, and the settled supply current and the four output
levels after wake-up from the iq_wakeup bench.

============  =======  ============  ============  ==========  ==========  ============  ======  ======  ==========  ==========  ==========  ==========  =======  =======  ==========  ==========  ============  =========  =========  ==========  ======  ========  ========  ====  ====  ======  =====
Corner        iref_mv  tail_bias_mv  sink_bias_mv  rf_bias_mv  lo_bias_mv  quad_bias_mv  out_mv  idd_ua  out_i_p_mv  out_i_n_mv  out_q_p_mv  out_q_n_mv  bias_us  gain_us  bias_rf_mv  bias_lo_mv  bias_quad_mv  gain_i_db  gain_q_db  idd         iref_v  tail_v    sink_v    rf_v  lo_v  quad_v  out_v
============  =======  ============  ============  ==========  ==========  ============  ======  ======  ==========  ==========  ==========  ==========  =======  =======  ==========  ==========  ============  =========  =========  ==========  ======  ========  ========  ====  ====  ======  =====
tt            264.5    10.97         10.97         1800        1800        1703          1720    384.2   640.5       640.5       641.3       641.2       1.798    1.285    1069        1271        1138          7.475      7.466      -5.269e-10  0.2645  0.01097   0.01097   1.8   1.8   1.703   1.72
slow_cold     284.4    10.97         10.97         1620        1620        1560          1432    373.1   371.5       371.5       372.5       372.4       1.943    1.399    1085        1258        1143          8.535      8.523      -4.107e-10  0.2844  0.01097   0.01097   1.62  1.62  1.56    1.432
fast_hot      242.5    11.6          11.6          1980        1980        1761          1936    393.3   919.6       919.6       920.4       920.3       1.655    1.166    1059        1291        1139          6.164      6.154      -2.544e-09  0.2425  0.0116    0.0116    1.98  1.98  1.761   1.936
ss_hot_low    233.1    17.04         17.04         1620        1620        1520          1569    384.3   533.3       533.3       534.1       534.1       1.756    1.152    1131        1357        1204          5.581      5.573      -1.55e-09   0.2331  0.01704   0.01704   1.62  1.62  1.52    1.569
ss_cold_low   215.8    10.97         10.97         1620        1620        1560          1432    376.5   507.2       507.2       508.8       508.7       1.5      1.16     1088        1253        1143          6.907      6.884      -4.107e-10  0.2158  0.01097   0.01097   1.62  1.62  1.56    1.432
ss_cold_high  284.4    10.97         10.97         1620        1620        1560          1432    373.1   371.5       371.5       372.5       372.4       1.943    1.399    1085        1258        1143          8.535      8.523      -4.107e-10  0.2844  0.01097   0.01097   1.62  1.62  1.56    1.432
ss_hot_high   305.1    17.02         17.02         1620        1620        1520          1569    381.2   386.1       386.1       385.4       385.3       2.267    1.309    1126        1365        1203          6.98       6.99       -1.549e-09  0.3051  0.01702   0.01702   1.62  1.62  1.52    1.569
ff_cold_low   228.2    9.145         9.145         1620        1620        1548          1465    378.7   536.1       536.1       537         536.9       1.495    1.157    1006        1170        1060          7.113      7.099      -4.213e-10  0.2282  0.009145  0.009145  1.62  1.62  1.548   1.465
ff_cold_high  301.5    9.145         9.145         1620        1620        1548          1465    375.3   397.7       397.6       398.4       398.3       1.952    1.412    1003        1174        1060          8.734      8.728      -4.211e-10  0.3015  0.009145  0.009145  1.62  1.62  1.548   1.465
ff_hot_low    245.1    14.22         14.22         1620        1620        1402          1576    386.1   563         563         562.9       562.8       1.738    1.167    1046        1270        1117          5.954      5.958      -2.462e-09  0.2451  0.01422   0.01422   1.62  1.62  1.402   1.576
ff_hot_high   321.4    14.17         14.17         1620        1620        1402          1576    382.9   412.1       412.1       413         412.9       2.264    1.393    1042        1277        1116          7.435      7.428      -2.46e-09   0.3214  0.01417   0.01417   1.62  1.62  1.402   1.576
sf_cold       257.8    9.542         9.542         1620        1620        1561          1478    378.6   477.2       477.2       478.2       478.1       1.47     1.28     997.5       1169        1068          8.043      8.03       -4.271e-10  0.2578  0.009542  0.009542  1.62  1.62  1.561   1.478
sf_hot        276.2    14.85         14.85         1620        1620        1531          1576    385.7   498.9       498.8       498.2       498.1       1.938    1.276    1035        1271        1114          6.775      6.788      -3.159e-09  0.2762  0.01485   0.01485   1.62  1.62  1.531   1.576
fs_cold       258.8    10.5          10.5          1620        1620        1527          1420    373.1   424.8       424.8       425.7       425.7       1.744    1.29     1097        1261        1148          7.852      7.838      -4.024e-10  0.2588  0.0105    0.0105    1.62  1.62  1.527   1.42
fs_hot        278.1    16.28         16.28         1620        1620        1356          1568    381.5   444.6       444.6       443.6       443.5       2.065    1.276    1137        1364        1206          6.565      6.582      -1.274e-09  0.2781  0.01628   0.01628   1.62  1.62  1.356   1.568
============  =======  ============  ============  ==========  ==========  ============  ======  ======  ==========  ==========  ==========  ==========  =======  =======  ==========  ==========  ============  =========  =========  ==========  ======  ========  ========  ====  ====  ======  =====

7. Misses and close cases
=========================

No figure missed a row or came close to one.

8. Failed runs
==============

Every one of the 180 runs printed its figures.
