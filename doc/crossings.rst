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
and, for comparison, at the corners of signoff/mixer.toml: the three locked
ones and those of the project's own, which CI holds every row at. The mix bench
covers the signal path, the tails bench the bias block and the tail sinks, the
headroom bench the RF pair's saturation margin at the LO crossing, and
benches/oppoint.sp the operating points of the RF pair and the replica feeds.

The figures come from the runs of ``make crossings`` on the circuit of commit
2659395, with the extracted core for mixer_core. The oppoint bench reads
devices by name, so it always runs on the schematic. Each run's log is under
build/sweeps/crossings.

1. Corners
==========

The corners are these (supply in V, temperature in C).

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

2. Signal path, tails and headroom
==================================

The table gives each figure at each corner. A figure marked miss failed a row
of signoff/mixer.toml or its limits. One marked close lies within 1 dB of the
gain row (2 dB) or within 20 mV of the rf_headroom row (50 mV). Where a bench
prints a figure twice, its range is given.

============  ==========  ============  ============  ==============  ================
Corner        if_gain_db  if_purity_db  gate_mean_mv  tail_error_pct  rf_sat_margin_mv
============  ==========  ============  ============  ==============  ================
tt            7.009       85.49         -0.009883     -5.491          174.5
slow_cold     8.073       82.68         -0.01137      -8.142          121.7
fast_hot      5.837       86.88         -0.008031     -3.22           232.5
ss_hot_low    5.374       88.93         -0.009557     -4.983          165.8
ss_cold_low   6.357       82.96         -0.01049      -8.131          127.7
ss_cold_high  8.073       82.68         -0.01137      -8.142          121.7
ss_hot_high   6.989       93.41         -0.01089      -4.993          158.5
ff_cold_low   6.516       83.44         -0.00902      -6.113          166.4
ff_cold_high  8.111       82.25         -0.01007      -6.135          159.3
ff_hot_low    5.608       87.28         -0.007996     -3.448          204.9
ff_hot_high   7.108       88.61         -0.009539     -3.467          195
sf_cold       7.493       83.9          -0.01056      -4.94           160.7
sf_hot        6.545       87.89         -0.01052      -2.459          200.1
fs_cold       7.223       80.61         -0.01103      -9.424          125.7
fs_hot        6.337       87.4          -0.01129      -6              160.2
============  ==========  ============  ============  ==============  ================

The lowest conversion gain is 5.37 dB, at ss_hot_low, against the row's 2 dB.
The lowest RF pair saturation margin is 121.7 mV, at slow_cold, against the
row's 50 mV.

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

============  =================  =================  ==========  ==========  ==========  =====  ======  ==============
Corner        feed_rf_margin_mv  feed_lo_margin_mv  feed_lo_ua  rf_bias_mv  lo_bias_mv  if_mv  out_mv  sink_margin_mv
============  =================  =================  ==========  ==========  ==========  =====  ======  ==============
tt            617.2              373.8              4.904       1050        1293        1295   644     556.6
slow_cold     432.4              230.7              4.635       1069        1271        1066   370.5   294.9
fast_hot      795.7              504.6              5.127       1035        1326        1528   925.6   824.3
ss_hot_low    370.8              82.03              4.714       1101        1390        1169   533.3   430.5
ss_cold_low   432.4              230.7              4.635       1069        1271        1205   507.3   431.6
ss_cold_high  432.4              230.7              4.635       1069        1271        1066   370.5   294.9
ss_hot_high   370.8              82.03              4.714       1101        1390        1018   384.6   281.8
ff_cold_low   510.2              312                4.763       992.1       1190        1207   544.6   470
ff_cold_high  510.2              312                4.763       992.1       1190        1070   408.9   334.3
ff_hot_low    449.7              169.3              4.863       1023        1303        1169   568.9   467.6
ff_hot_high   449.7              169.3              4.863       1023        1303        1018   420.5   319.2
sf_cold       517.5              312.4              4.759       983.6       1189        1140   490.1   415
sf_hot        457.4              166.2              4.858       1014        1305        1096   507.9   406.1
fs_cold       422.7              229.4              4.638       1080        1273        1129   420.5   345.3
fs_hot        362.2              85.25              4.719       1111        1388        1086   440.4   338.1
============  =================  =================  ==========  ==========  ==========  =====  ======  ==============

5. Misses and close cases
=========================

No figure missed a row or came close to one.

6. Failed runs
==============

Every one of the 60 runs printed its figures.
