.. ----------------------------------------------------------------------------
.. crossings.rst  written by sweeps/crossings.py
.. ----------------------------------------------------------------------------

===================================
403 MHz Gilbert Mixer: Crossings
===================================

The crossings cover what the three locked corners leave out, each at the lowest
supply. They pair ss and ff with -20 C and 85 C, with resistors and capacitors
both low and both high, and the skewed sf and fs corners with both temperatures
and nominal passives. The shortest bench of each block runs at every crossing
and, for comparison, at the corners of signoff/mixer.toml (the three locked
ones and those of the project's own) and of signoff/mixer_iq.toml, which CI
holds every row at. For the single mixer, the mix bench covers the signal path,
the tails bench the bias block and the tail sinks, the headroom bench the RF
pair's saturation margin at the LO crossing, and benches/oppoint.sp the
operating points of the RF pair and the replica feeds. For the I/Q pair, the
iq_mix bench covers both channels, the image rejection, the LO swing at each
quad's gates and the settling of sink_bias, and the iq_headroom bench the RF
pair's saturation margin at each quad's crossing.

The figures come from the runs of ``make crossings`` on the circuit of commit
783375a, with the extracted core for mixer_core and the extracted core for
mixer_iq_core. The oppoint bench reads devices by name, so it always runs on
the schematic. Each run's log is under build/sweeps/crossings.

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
tt            6.908       90.87         -0.007056     -119.2          7.082           -5.491          174.5
slow_cold     7.969       85.76         -0.007162     -120.8          6.41            -8.142          121.7
fast_hot      5.74        94.56         -0.007087     -117.8          7.938           -3.22           232.5
ss_hot_low    5.276       98.89         -0.006678     -118.8          7.795           -4.983          165.8
ss_cold_low   6.29        93.17         -0.006888     -117.4          8.072           -8.131          127.7
ss_cold_high  7.969       85.76         -0.007162     -120.8          6.41            -8.142          121.7
ss_hot_high   6.824       87.46         -0.007        -121.9          6.128           -4.993          158.5
ff_cold_low   6.434       92.74         -0.006837     -116.6          8.111           -6.113          166.4
ff_cold_high  7.979       82.63         -0.006651     -119.7          6.543           -6.135          159.3
ff_hot_low    5.494       96.91         -0.006822     -117.9          7.813           -3.448          204.9
ff_hot_high   6.922       88.41         -0.006905     -120.9          6.245           -3.467          195
sf_cold       7.397       90.51         -0.006365     -117.8          7.091           -4.94           160.7
sf_hot        6.406       97.01         -0.006771     -119.1          6.806           -2.459          200.1
fs_cold       7.134       85.15         -0.007461     -119.6          7.154           -9.424          125.7
fs_hot        6.212       93.36         -0.007068     -120.8          6.935           -6              160.2
============  ==========  ============  ============  ==============  ==============  ==============  ================

The lowest conversion gain is 5.28 dB, at ss_hot_low, against the row's 2 dB.
The lowest RF pair saturation margin is 121.7 mV, at slow_cold, against the
row's 50 mV. The highest LO leakage is -116.6 dBV, at ff_cold_low, against the
row's -80 dBV.

3. RF pair and tails
====================

The RF pair's operating point and the tail drain at each corner are these, with
both quad gates at lo_bias.

============  ========  =======  ============  ======  =============  ==============
Corner        rf_gm_ms  rf_gmid  degeneration  rs_ohm  tail_drain_mv  tail_margin_mv
============  ========  =======  ============  ======  =============  ==============
tt            1.184     13.98    1.348         587.4   213.2          125.8
slow_cold     1.264     15.07    1.413         653.4   185.4          109.7
fast_hot      1.121     13.12    1.291         518.8   244.9          143.7
ss_hot_low    1.08      12.48    1.278         514.8   266.6          163.8
ss_cold_low   1.266     15.08    1.312         492.9   185.8          110.2
ss_cold_high  1.264     15.07    1.413         653.4   185.4          109.7
ss_hot_high   1.079     12.47    1.368         682.6   266.1          163.3
ff_cold_low   1.272     15.49    1.316         496.7   158.5          83.93
ff_cold_high  1.272     15.49    1.419         658.4   157.8          83.26
ff_hot_low    1.117     13.12    1.29          518.8   232.1          130.9
ff_hot_high   1.117     13.11    1.384         687.9   231.2          130
sf_cold       1.263     15.38    1.365         577.5   165.6          90.56
sf_hot        1.099     12.9     1.331         603.3   243.2          141.5
fs_cold       1.279     15.23    1.369         577.5   178.4          103.2
fs_hot        1.106     12.76    1.333         603.3   256.4          154.1
============  ========  =======  ============  ======  =============  ==============

4. Replica feeds
================

The table lists the margins of the PMOS feeds of the rf_bias and lo_bias
replicas, the lo_bias feed current, both gate biases, the IF and output levels
and the follower sink margin.

============  =================  =================  ==========  ==========  ==========  =====  ======  ==============  =======
Corner        feed_rf_margin_mv  feed_lo_margin_mv  feed_lo_ua  rf_bias_mv  lo_bias_mv  if_mv  out_mv  sink_margin_mv  iref_mv
============  =================  =================  ==========  ==========  ==========  =====  ======  ==============  =======
tt            617.2              373.8              4.904       1050        1293        1295   644     556.6           644
slow_cold     432.4              230.7              4.635       1069        1271        1066   370.5   294.9           686.9
fast_hot      795.7              504.6              5.127       1035        1326        1528   925.6   824.3           597.4
ss_hot_low    370.8              82.03              4.714       1101        1390        1169   533.3   430.5           629.7
ss_cold_low   432.4              230.7              4.635       1069        1271        1205   507.3   431.6           686.9
ss_cold_high  432.4              230.7              4.635       1069        1271        1066   370.5   294.9           686.9
ss_hot_high   370.8              82.03              4.714       1101        1390        1018   384.6   281.8           629.7
ff_cold_low   510.2              312                4.763       992.1       1190        1207   544.6   470             654.9
ff_cold_high  510.2              312                4.763       992.1       1190        1070   408.9   334.3           654.9
ff_hot_low    449.7              169.3              4.863       1023        1303        1169   568.9   467.6           597.4
ff_hot_high   449.7              169.3              4.863       1023        1303        1018   420.5   319.2           597.4
sf_cold       517.5              312.4              4.759       983.6       1189        1140   490.1   415             643.1
sf_hot        457.4              166.2              4.858       1014        1305        1096   507.9   406.1           585.5
fs_cold       422.7              229.4              4.638       1080        1273        1129   420.5   345.3           698.7
fs_hot        362.2              85.25              4.719       1111        1388        1086   440.4   338.1           641.6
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
tt            7.582 to 7.588  68.87   -0.07202        0.0007441        305.3
slow_cold     8.602 to 8.608  69.78   -0.06484        0.0004996        219.7
fast_hot      6.309 to 6.316  66.72   -0.09163        0.005762         301.4
ss_hot_low    5.673 to 5.679  68.28   -0.07681        0.003653         241.9
ss_cold_low   6.987 to 6.995  66.14   -0.09856        0.0008679        320.4
ss_cold_high  8.602 to 8.608  69.78   -0.06484        0.0004996        219.7
ss_hot_high   7.072 to 7.074  77.9    -0.02414        -0.004665        129.1
ff_cold_low   7.26 to 7.269   65.33   -0.108          0.004217         314.2
ff_cold_high  8.861 to 8.866  69.74   -0.06516        0.000346         211.7
ff_hot_low    6.104 to 6.111  67.73   -0.08189        0.00362          254.1
ff_hot_high   7.524 to 7.528  74.26   -0.03871        -0.000352        138
sf_cold       8.192 to 8.2    67.08   -0.08805        0.005019         271.2
sf_hot        6.923 to 6.928  70.56   -0.05914        0.002557         155
fs_cold       7.9 to 7.907    67.91   -0.08039        -1.248e-06       318.1
fs_hot        6.652 to 6.658  70.29   -0.061          0.002432         193.1
============  ==============  ======  ==============  ===============  ================

The lowest channel gain is 5.67 dB, at ss_hot_low, against the iq_gain row's 2
dB. Both channels meet the 4 dB target at every corner. The lowest image
rejection is 65.3 dB, at ff_cold_low, against the row's 40 dB. The lowest RF
pair saturation margin is 129.1 mV, at ss_hot_high, against the row's 50 mV.

5.2 Channels and LO drive
-------------------------

The table lists the gain of each channel, the IF purity and quad gate mean over
both channels, the LO fundamental at each quad's gates (differential, peak) and
the drift of sink_bias over the measured window.

============  =========  =========  ==============  ======================  ============  ============  =====================
Corner        gain_i_db  gain_q_db  if_purity_db    gate_mean_mv            gate_i_lo_mv  gate_q_lo_mv  sink_bias_settling_mv
============  =========  =========  ==============  ======================  ============  ============  =====================
tt            7.588      7.582      86.47 to 87.83  -0.005158 to -0.004575  957.4         957.1         0.01926
slow_cold     8.608      8.602      84.31 to 85.97  -0.005392 to -0.004669  963.5         963.2         0.02442
fast_hot      6.316      6.309      87.42 to 87.53  -0.00594 to -0.005829   949.8         949.5         0.0152
ss_hot_low    5.679      5.673      93.21 to 96.99  -0.00625 to -0.005982   950.1         949.8         0.008544
ss_cold_low   6.995      6.987      91.04 to 98.18  -0.005476 to -0.005119  951.1         950.8         0.00901
ss_cold_high  8.608      8.602      84.31 to 85.97  -0.005392 to -0.004669  963.5         963.2         0.02442
ss_hot_high   7.074      7.072      82.31 to 83.69  -0.006429 to -0.005861  962.6         962.4         0.02061
ff_cold_low   7.269      7.26       87.11 to 87.61  -0.004996 to -0.004896  950.6         950.3         0.01788
ff_cold_high  8.866      8.861      79.08 to 79.56  -0.005899 to -0.00547   963.1         962.9         0.04399
ff_hot_low    6.111      6.104      89 to 93.75     -0.006203 to -0.005845  949.7         949.4         0.01596
ff_hot_high   7.528      7.524      84.81 to 84.86  -0.006198 to -0.006048  962.3         962.1         0.03542
sf_cold       8.2        8.192      84.65 to 85.71  -0.006132 to -0.005254  957.6         957.3         0.02146
sf_hot        6.928      6.923      88.5 to 90.76   -0.006192 to -0.006136  956.7         956.4         0.01995
fs_cold       7.907      7.9        83.06 to 85.83  -0.005166 to -0.004435  957.7         957.5         0.02517
fs_hot        6.658      6.652      89.8 to 90.85   -0.006373 to -0.006067  956.8         956.6         0.01956
============  =========  =========  ==============  ======================  ============  ============  =====================

6. Misses and close cases
=========================

No figure missed a row or came close to one.

7. Failed runs
==============

Every one of the 90 runs printed its figures.
