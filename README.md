# 403 MHz Split-Tail Gilbert Mixer

A double-balanced active down-conversion mixer in SKY130 for the 402 to 405 MHz
band of an implant and wearable receiver. RF at 403 MHz and LO at 401 MHz give a
2 MHz IF. It runs from one 1.8 V rail (1.62 to 1.98 V) from -20 to 85 C and
draws 285 uA (0.51 mW) at tt.

The transconductor is an NMOS pair with split tails. Each source has its own
current sink, and one res_high_po resistor joins the two sources, so the
degeneration costs no DC headroom (D = 1 + gm RS/2, 1.35 at tt). An NMOS quad,
driven through kit MIM capacitors, commutates the pair's current into two
res_high_po loads. Two deep n-well NMOS followers with body tied to source
drive the 10 kohm differential, 1 pF per side load. A mirror bias block copies
a 10 uA reference into the tails and follower sinks and sets both gate biases
from replicas.

```
 rf_p/rf_n ─► rf_coupling ─► mixer_core ─────────────────────► mixer_loads ─► if_follower x2 ─► out_p/out_n
                  ▲           (RF pair, RS, split tails, quad)      ▲
 lo_p/lo_n ─► lo_coupling ──────────┘                                │
 iref ──────► bias_gen ── rf_bias, lo_bias, tail_bias, sink_bias ────┘
```

## 1. Pins

The mixer is the subcircuit mixer of cells/mixer.spice. The DC levels come
from the oppoint bench (`signoff sim sweeps/crossings.toml oppoint --corner C
--schematic`, commit 38f73f8) and are given at tt, with the range over tt,
slow_cold, fast_hot and ss_hot_low.

| Pin          | Direction | DC level                              | Function                                      |
|--------------|-----------|---------------------------------------|-----------------------------------------------|
| vdd          | supply    | 1.8 V (1.62 to 1.98 V)                | supply                                        |
| vss          | ground    | 0 V                                   | ground, substrate and guard ring              |
| iref         | input     | 644 mV (597 to 687 mV)                | 10 uA reference current into the pin          |
| rf_p, rf_n   | input     | set by the source (coupled by MIM)    | RF, 403 MHz, from 50 ohm a side               |
| lo_p, lo_n   | input     | set by the source (coupled by MIM)    | LO, 401 MHz, 0.4 V a side from 50 ohm         |
| out_p, out_n | output    | 644 mV (371 to 926 mV)                | 2 MHz IF into 10 kohm differential, 1 pF a side |

mixer_path, in the same file, is the mixer without its LO coupling. The
tails, headroom, offset and noise benches drive its quad gates directly.

| Pin            | Direction | DC level                          | Function                                   |
|----------------|-----------|-----------------------------------|--------------------------------------------|
| vdd, vss, iref | as mixer  | as mixer                          | supply, ground and reference               |
| rf_p, rf_n     | input     | set by the source                 | RF inputs, as mixer                        |
| gate_p, gate_n | input     | lo_bias                           | quad gates, each driving two quad devices  |
| lo_bias        | output    | 1.293 V (1.271 to 1.390 V)        | quad gate bias from the LO replica         |
| out_p, out_n   | output    | as mixer                          | IF outputs                                 |

## 2. Results

Every figure below comes from one sign-off run, `signoff run
signoff/mixer.toml` in .ci/run on a clean clone of commit 5275adf. The core
(mixer_core) is simulated from the extraction of its layout, and the other
blocks from their SPICE netlists, so signoff labels each row "met on the
schematic". Gain is the differential IF amplitude over the differential
source EMF, and input power is the power available from the 100 ohm source.
The rows are held at tt, slow_cold and fast_hot, and at ss_hot_low (ss, 85 C,
1.62 V, resistors and capacitors low), the crossing of lowest gain, which the
project adds as a corner of its own.

The table lists every row of the specification's limits and the project's own.

| Row             | Bench    | Worst figure (corner)       | Range over corners | Limit            | Status  |
|-----------------|----------|-----------------------------|--------------------|------------------|---------|
| function_tt     | mix      | 7.01 dB (tt)                | tt only            | at least 2 dB    | met     |
| function        | mix      | 82.7 dB purity (slow_cold)  | 82.7 to 88.9 dB    | at least 30 dB   | met     |
| conversion_gain | mix      | 5.37 dB (ss_hot_low)        | 5.37 to 8.07 dB    | at least 2 dB    | met     |
| iip3            | iip3     | -6.31 dBm (slow_cold)       | -6.31 to -5.42 dBm | at least -12 dBm | met     |
| supply_current  | current  | 285 uA (tt)                 | tt only            | at most 600 uA   | met     |
| power           | current  | 0.513 mW (tt)               | tt only            | at most 0.55 mW  | met (stretch) |
| tail_current    | tails    | -8.1 % (slow_cold)          | -8.1 to -3.2 %     | within 15 %      | met     |
| offset          | offset   | -8.75 mV, mean less 3 sigma of 40 (tt) | -8.75 to 8.26 mV | at most 30 mV | met |
| model_agreement | model    | 0.42 dB (tt)                | 0.34 to 0.42 dB    | within 1 dB      | met     |
| noise_figure    | noise    | 19.6 dB DSB (tt)            | tt only            | at most 20 dB    | met (stretch) |
| rf_headroom     | headroom | 122 mV (slow_cold)          | 122 to 233 mV      | at least 50 mV   | met     |

rf_headroom is the project's own row: the RF pair's Vds over Vdsat with both
quad gates at lo_bias. The noise figure is estimated from held .noise runs
and referred through the transient gain, because ngspice has no periodic
noise analysis. The model row compares the Python model of model/, fed by
block runs at each corner, with one transistor transient of the whole circuit.
The planted tail slip (tests/faults/tail_slip.patch) reads -28.4 % at
slow_cold and fails tail_current at every corner. The planted quad fault
(tests/faults/quad_swap.patch) collapses the transistor gain while the model
holds, so model_agreement fails by 27.6 to 57.5 dB. The run ends SIGNOFF PASS.

The drawn core has its own sign-off, `signoff run signoff/mixer_core.toml`,
in the same CI run. It passes DRC, LVS and extraction, and its core_gain row
(the core alone between real source impedances and its load resistors) gives
8.22 to 10.15 dB against 6.5 dB. The core covers 1825 um2 with 163 fF of
extracted wiring. The planted dropped via (tests/faults/tail_contact.patch)
fails LVS.

![Drawn core](doc/mixer_core.png)

The degeneration factor was chosen from a sweep of RS (doc/degeneration.rst,
schematic): D = 1.35 at tt keeps about 2 dB over both the 4 dB gain target
and the -8 dBm IIP3 target at every corner, with a noise figure of 19.4 dB.
The crossings of process, temperature and resistor corner at 1.62 V are in
doc/crossings.rst (extracted core), where no crossing misses a row or comes
close to one.

doc/datasheet.rst gives every figure with its source and run, the choice of
D, the noise method and the model. signoff/pending lists every row and part
that is not finished, and CI prints it. doc/design_review.rst keeps the review findings and the runs that cover
them, and doc/design_notes.rst the failures met on the way.

## 3. Use

Two commands set up and run everything on a fresh machine. The first runs the
mix bench at tt and prints the conversion gain (if_gain_db). The second builds
the gm/ID tables, passes the tests, draws the core from its script and runs
the sign-off of every configuration in signoff/, as CI does.

```
make mix
make check
```

The project needs these tools on the machine:

| Tool     | Use                                                     |
|----------|---------------------------------------------------------|
| signoff  | sign-off of every row over the corners, and the faults  |
| ngspice  | every bench and the gm/ID tables                        |
| sky130A  | the PDK, under $PDK_ROOT                                |
| Magic    | device generators for the drawn core, DRC and extraction |
| netgen   | LVS of the drawn core                                   |
| python3  | measurement package, tests, sizing (NumPy, Matplotlib, gdstk) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

These targets run work too long for CI and record it in doc/.

| Target                  | Work                                                         |
|-------------------------|--------------------------------------------------------------|
| make layout             | draws the core into build/gds                                |
| make plot-layout        | redraws doc/mixer_core.png                                   |
| make plots              | redraws doc/gmid.png from the gm/ID tables                   |
| make sweep-degeneration | gain, IIP3 and noise figure against D (doc/degeneration.rst) |
| make crossings          | shortest benches at the crossings (doc/crossings.rst)        |
| make model-report       | model against the benches at tt, and its records (doc/model.rst) |
| make plot-compression   | gain and IM3 against input level (doc/compression.rst)       |
| make plot-spectrum      | IF spectrum at tt (doc/spectrum.png)                         |
| make plot-corners       | gain at every corner of the last sign-off run (doc/corners.png) |

## 4. Layout of the repository

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| cells     | one hand-written SPICE subcircuit a block, and the top levels   |
| benches   | ngspice testbenches and their post scripts                      |
| mixmeas   | tone extraction, IIP3 extrapolation and noise figure arithmetic |
| sizing    | gm/ID table generator and its plot                              |
| layout    | gdstk script of the drawn core and its plot                     |
| sweeps    | degeneration sweep and crossing runs                            |
| model     | model of gain, offset and noise, its block decks, bench and report |
| plots     | datasheet plots from transistor runs                            |
| signoff   | sign-off configurations, the limits' copy and the pending list  |
| tests     | pytest tests and the planted faults                             |
| doc       | design review, design notes, sweep records and plots            |
