# 403 MHz Split-Tail Gilbert Mixer and I/Q Pair

A double-balanced active down-conversion mixer in SKY130 for the 402 to 405 MHz
band of an implant and wearable receiver, and an I/Q pair built on the same
transconductor. RF at 403 MHz and LO at 401 MHz give a 2 MHz IF. Both run from
one 1.8 V rail (1.62 to 1.98 V) from -20 to 85 C. The mixer draws 285 uA
(0.51 mW) at tt and the I/Q pair 375 uA (0.676 mW). Both sleep at a few nA
with en low and wake in under 1.2 us, and hg high trades IIP3 for 2 to 3 dB
more gain and less noise.

The transconductor is an NMOS pair with split tails. Each source has its own
current sink, and one res_high_po resistor joins the two sources, so the
degeneration costs no DC headroom (D = 1 + gm RS/2, 1.35 at tt). In the mixer
an NMOS quad, driven through kit MIM capacitors, commutates the pair's current
into two res_high_po loads. Two deep n-well NMOS followers with body tied to
source drive the 10 kohm differential, 1 pF per side load. A mirror bias block
copies a 10 uA reference into the tails and follower sinks and sets both gate
biases from replicas. A MIM capacitor at each load node filters the LO and RF
before the followers. With en low, bias_gen pulls the tail and sink lines to
vss and the replica lines to vdd, so no branch conducts. With hg high, an
NMOS switch across RS lowers D from 1.35 to about 1.03.

```
 rf_p/rf_n ─► rf_coupling ─► mixer_core ─────────────────────► mixer_loads ─► if_follower x2 ─► out_p/out_n
                  ▲           (RF pair, RS, split tails, quad)      ▲
 lo_p/lo_n ─► lo_coupling ──────────┘                                │
 iref ──────► bias_gen ── rf_bias, lo_bias, tail_bias, sink_bias ────┘
```

The I/Q pair shares the RF pair, RS and tails between two quads. The I quad
is driven by the LO and the Q quad by the LO a quarter period later, so on
each side one I and one Q device carry half the side current between LO
edges. Each channel has loads of twice the mixer's resistance (12 kohm) and
its own two followers, so its gain and output level match the mixer's. The
I/Q quads have longer fingers than the mixer's quad, their own 2 pF LO
coupling, and a gate bias two thirds of the way from lo_bias down to rf_bias
(iq_gate_bias), which keeps the held quad devices out of triode.

```
                          ┌─► quad I ─► iq_loads ─► if_follower x2 ─► out_i_p/out_i_n
 rf_p/rf_n ─► rf_coupling ─► RF pair, RS, split tails   (mixer_iq_core)
                          └─► quad Q ─► iq_loads ─► if_follower x2 ─► out_q_p/out_q_n
 lo_i_p/lo_i_n ─► iq_lo_coupling (I)      lo_q_p/lo_q_n ─► iq_lo_coupling (Q)
 iref ─► bias_gen ─► rf_bias, lo_bias ─► iq_gate_bias ─► quad_bias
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
| en           | input     | CMOS, 0 or vdd                        | high to run, low to power down                |
| hg           | input     | CMOS, 0 or vdd                        | high for the high-gain mode                   |
| rf_p, rf_n   | input     | set by the source (coupled by MIM)    | RF, 403 MHz, from 50 ohm a side               |
| lo_p, lo_n   | input     | set by the source (coupled by MIM)    | LO, 401 MHz, 0.4 V a side from 50 ohm         |
| out_p, out_n | output    | 644 mV (371 to 926 mV)                | 2 MHz IF into 10 kohm differential, 1 pF a side |

mixer_path, in the same file, is the mixer without its LO coupling. The
tails, headroom, offset and noise benches drive its quad gates directly.

| Pin            | Direction | DC level                          | Function                                   |
|----------------|-----------|-----------------------------------|--------------------------------------------|
| vdd, vss, iref | as mixer  | as mixer                          | supply, ground and reference               |
| en, hg         | input     | as mixer                          | mode pins                                  |
| rf_p, rf_n     | input     | set by the source                 | RF inputs, as mixer                        |
| gate_p, gate_n | input     | lo_bias                           | quad gates, each driving two quad devices  |
| lo_bias        | output    | 1.293 V (1.271 to 1.390 V)        | quad gate bias from the LO replica         |
| out_p, out_n   | output    | as mixer                          | IF outputs                                 |

The I/Q pair is the subcircuit mixer_iq of cells/mixer_iq.spice. Its DC
levels come from an operating-point deck with both quads held in quadrature,
run with `signoff sim` on a scratch copy of commit 783375a with the extracted
I/Q core (not part of the project or of CI).

| Pin              | Direction | DC level                           | Function                                       |
|------------------|-----------|------------------------------------|------------------------------------------------|
| vdd              | supply    | 1.8 V (1.62 to 1.98 V)             | supply                                         |
| vss              | ground    | 0 V                                | ground, substrate and guard ring               |
| iref             | input     | 644 mV (597 to 687 mV)             | 10 uA reference current into the pin           |
| en               | input     | CMOS, 0 or vdd                     | high to run, low to power down                 |
| hg               | input     | CMOS, 0 or vdd                     | high for the high-gain mode                    |
| rf_p, rf_n       | input     | set by the source (coupled by MIM) | RF, 403 MHz, from 50 ohm a side                |
| lo_i_p, lo_i_n   | input     | set by the source (coupled by MIM) | LO of the I quad, 0.4 V a side from 50 ohm     |
| lo_q_p, lo_q_n   | input     | set by the source (coupled by MIM) | LO of the Q quad, a quarter period after I     |
| out_i_p, out_i_n | output    | 641 mV (377 to 916 mV)             | I channel IF into 10 kohm differential, 1 pF a side |
| out_q_p, out_q_n | output    | 641 mV (377 to 916 mV)             | Q channel IF, as I                             |

mixer_iq_path is the pair without its LO couplings. Its quad gates
(gate_i_p, gate_i_n, gate_q_p, gate_q_n) are pins, and quad_bias (1.133 V at
tt, 1.134 to 1.200 V) is brought out in place of lo_bias, so the benches that
hold the quads drive the gates from it.

## 2. Results

Every figure below comes from `signoff run` of the four configurations in a
run of `make signoff` on the working tree at commit b9ac140, whose cells,
layout script and benches are those of this release. The cores are simulated from
the extraction of their layouts and the other blocks from their SPICE
netlists, so signoff labels each row of the models configurations "met on the
schematic". Gain is the differential IF amplitude over the differential
source EMF, and input power is the power available from the 100 ohm source.
The rows are held at tt, slow_cold and fast_hot, and at ss_hot_low (ss, 85 C,
1.62 V, resistors and capacitors low), the mixer's crossing of lowest gain,
which the project adds as a corner of its own.

The table lists every row of the mixer, the specification's and the project's
own.

| Row                | Bench     | Worst figure (corner)                   | Range over corners   | Limit            | Status        |
|--------------------|-----------|-----------------------------------------|----------------------|------------------|---------------|
| function_tt        | mix       | 6.92 dB (tt)                            | tt only              | at least 2 dB    | met           |
| function           | mix       | 86.4 dB purity (slow_cold)              | 86.4 to 98.2 dB      | at least 30 dB   | met           |
| conversion_gain    | mix       | 5.29 dB (ss_hot_low)                    | 5.29 to 7.99 dB      | at least 2 dB    | met           |
| iip3               | iip3      | -5.30 dBm (slow_cold)                   | -5.30 to -4.26 dBm   | at least -12 dBm | met           |
| supply_current     | current   | 285 uA (tt)                             | tt only              | at most 600 uA   | met           |
| power              | current   | 0.513 mW (tt)                           | tt only              | at most 0.55 mW  | met (stretch) |
| tail_current       | tails     | -8.1 % (slow_cold)                      | -8.1 to -3.2 %       | within 15 %      | met           |
| offset             | offset    | 8.84 mV, mean plus 3 sigma of 40 (tt)   | -7.30 to 8.84 mV     | at most 30 mV    | met           |
| model_agreement    | model     | 0.51 dB (tt)                            | 0.42 to 0.51 dB      | within 1 dB      | met           |
| noise_figure       | noise     | 19.65 dB DSB (tt)                       | tt only              | at most 20 dB    | met (stretch) |
| rf_headroom        | headroom  | 122 mV (slow_cold)                      | 122 to 232 mV        | at least 50 mV   | met           |
| iip2               | iip2      | not measured, +84.6 dBm taken at -30 dBm | tt only             | at least +50 dBm | pending       |
| lo_leakage         | mix       | -117.8 dBV (fast_hot)                   | -120.8 to -117.8 dBV | at most -80 dBV  | met           |
| powerdown_current  | powerdown | 1.82 nA (fast_hot)                      | 0.25 to 1.82 nA      | at most 1000 nA  | met           |
| wakeup_time        | wakeup    | 1.12 us (slow_cold)                     | 0.82 to 1.12 us      | at most 3 us     | met           |
| hg_gain            | hg_mix    | 1.99 dB step (ss_hot_low)               | 1.99 to 2.94 dB      | at least 1.5 dB  | met           |
| hg_iip3            | hg_iip3   | -9.05 dBm (slow_cold)                   | -9.05 to -6.89 dBm   | at least -12 dBm | met           |
| hg_noise_figure    | hg_noise  | 17.9 dB DSB (tt)                        | tt only              | at most 18.5 dB  | met (stretch) |
| hg_model_agreement | model     | 0.63 dB (tt)                            | 0.50 to 0.63 dB      | within 1 dB      | met           |

Every row from rf_headroom down is the project's own. rf_headroom is
the RF pair's Vds over Vdsat with both quad gates at lo_bias. iip2 takes tones
at 403 and 404.5 MHz, -30 dBm each, so that IM2 and both IM3 products fall on
bins of their own. lo_leakage is the differential 401 MHz at the output at
-40 dBm RF. The noise figure is estimated from held .noise runs and referred
through the transient gain, because ngspice has no periodic noise analysis.
The model row compares the Python model of model/, fed by block runs at each
corner, with one transistor transient of the whole circuit. The planted tail
slip (tests/faults/tail_slip.patch) fails tail_current at every corner, and
the planted quad fault (tests/faults/quad_swap.patch) collapses the
transistor gain while the model holds, so it fails model_agreement.

The mode rows hold the power-down and high-gain modes (doc/datasheet.rst,
section 11). powerdown_current is the supply current with en low at the end
of a transient that starts in power-down, with the reference fed from a
supply of its own and the LO stopped. wakeup_time runs from the en edge until
the supply current stays within 1 % and both output levels within 5 mV of
their settled values. hg_gain is the gain with hg high less that with hg
low, from two copies of the mixer in one run. hg_model_agreement holds the
model, which takes the switch as one more resistance in parallel with RS,
against a transistor transient with hg high. The planted fault
tests/faults/sink_switch.patch drops the switch that pulls sink_bias to vss
and fails powerdown_current at every corner.

In that run every other row of both top levels was met. The iip2 run
reached its time limit on a machine shared with two other jobs, and the
verdicts of signoff/mixer.toml and signoff/mixer_iq.toml were FAIL for that
and because signoff/pending still listed the mode rows that the run met.
Both are mended in this release. Run alone (`signoff sim signoff/mixer.toml
iip2 --corner tt`, commit 07d01a3), the iip2 bench refuses its figure: the
1.5 MHz bin grows 3.40 dB per dB between -34 and -30 dBm, outside its
second-order slope check, and two more attempts gave 2.92 and 2.89 dB per dB
(doc/design_notes.rst, note 20). Counting the whole bin as IM2 gives
+84.6 dBm at -30 dBm, but the row is not met until the bench states it, and
it stands in signoff/pending, so signoff/mixer.toml ends SIGNOFF OPEN.
signoff/mixer_core.toml and signoff/mixer_iq_core.toml ended SIGNOFF PASS.

The I/Q pair's rows are all the project's own (signoff/mixer_iq.toml). The
table lists them.

| Row                         | Bench        | Worst figure (corner)                    | Range over corners | Limit            | Status           |
|-----------------------------|--------------|------------------------------------------|--------------------|------------------|------------------|
| iq_gain                     | iq_mix       | 5.68 dB (ss_hot_low)                     | 5.68 to 8.63 dB    | at least 2 dB    | met              |
| iq_image_rejection          | iq_mix       | 66.7 dB (fast_hot)                       | 66.7 to 69.9 dB    | at least 40 dB   | met              |
| iq_image_rejection_mismatch | iq_mismatch  | 39.3 dB, worst of 40 (tt)                | 39.3 to 83.9 dB    | at least 30 dB   | met              |
| iq_iip3                     | iq_iip3      | -6.12 dBm (slow_cold)                    | -6.12 to -4.95 dBm | at least -12 dBm | met              |
| iq_supply_current           | iq_current   | 375 uA, 0.676 mW (tt)                    | tt only            | at most 390 uA   | met              |
| iq_offset_i                 | iq_offset    | -12.70 mV, mean less 3 sigma of 40 (tt)  | -12.70 to 12.48 mV | at most 30 mV    | met              |
| iq_offset_q                 | iq_offset    | -18.37 mV, mean less 3 sigma of 40 (tt)  | -18.37 to 17.46 mV | at most 30 mV    | met              |
| iq_rf_headroom              | iq_headroom  | 218 mV (slow_cold)                       | 218 to 305 mV      | at least 50 mV   | met              |
| iq_noise_figure             | iq_noise     | 23.8 dB DSB (tt)                         | tt only            | at most 20 dB    | missed (stretch) |
| iq_powerdown_current        | iq_powerdown | 2.45 nA (fast_hot)                       | 0.36 to 2.45 nA    | at most 1000 nA  | met              |
| iq_wakeup_time              | iq_wakeup    | 1.20 us (slow_cold)                      | 0.88 to 1.20 us    | at most 3 us     | met              |
| iq_hg_gain                  | iq_hg_mix    | 2.03 dB step (ss_hot_low)                | 2.03 to 3.01 dB    | at least 1.5 dB  | met              |

Each channel's gain and IIP3 are printed and held separately. The image
rejection is that of an ideal quadrature combiner after the pair, from the I
and Q phasors at 2 MHz of one transient. The mismatch row holds every one of
40 fixed-seed samples. The offset rows average the output over the four held
states of the two quads. The noise figure misses its stretch row and is
listed in signoff/pending. The planted Q-swap fault (tests/faults/q_swap.patch)
crosses the Q quad's LO inputs at the top level and fails iq_image_rejection
at every corner. The mode rows are those of the mixer.

The drawn cores have their own sign-off. signoff/mixer_core.toml passes DRC,
LVS and extraction, its core_gain row (the core alone between real source
impedances and its load resistors) gives 8.13 to 10.06 dB against 6.5 dB, and
the planted dropped via (tests/faults/tail_contact.patch) fails LVS.
signoff/mixer_iq_core.toml passes DRC, LVS and extraction, and its
iq_core_gain row gives 8.76 to 10.40 dB against 6.5 dB. Both hold the symmetry
of the extracted wiring: each p/n pair's capacitance within 2 %, its junction
areas within 1 %, and at most 0.1 fF of net differential coupling into it
from any other pair (worst 0.52 % of pair imbalance and 0.017 fF of coupling).

![Drawn core](doc/mixer_core.png)

![Drawn I/Q core](doc/mixer_iq_core.png)

The degeneration factor was chosen from a sweep of RS (doc/degeneration.rst,
schematic): D = 1.35 at tt keeps about 2 dB over both the 4 dB gain target
and the -8 dBm IIP3 target at every corner. The crossings of process,
temperature and resistor corner at 1.62 V are in doc/crossings.rst for both
tops (extracted cores). No crossing misses a row or comes close to one. The I/Q pair's lowest channel gain there is 5.67 dB (ss_hot_low), and its lowest image rejection 65.3 dB (ff, -20 C, 1.62 V, resistors low).

doc/datasheet.rst gives every figure with its source and run, the choice of
D, the noise method, the model and the I/Q pair. signoff/pending lists every
row and part that is not finished, and CI prints it. doc/design_review.rst
keeps the review findings and the runs that cover them, and
doc/design_notes.rst the failures met on the way.

## 3. Use

Two commands set up and run everything on a fresh machine. The first runs the
mix bench at tt and prints the conversion gain (if_gain_db). The second builds
the gm/ID tables, draws every block from its script, passes the tests and
runs the sign-off of every configuration in signoff/, as CI does. The sign-off
runs the short configurations of the drawn blocks first, one a core, and then
the two top levels side by side on eight cores, or one after the other with
every core on a smaller machine (the schedule table in the Makefile).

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
| Magic    | device generators for the drawn blocks, DRC and extraction |
| netgen   | LVS of the drawn blocks                                 |
| python3  | measurement package, tests, sizing (NumPy, Matplotlib, gdstk) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

These targets run work too long for CI and record it in doc/.

| Target                  | Work                                                         |
|-------------------------|--------------------------------------------------------------|
| make layout             | draws every block into build/gds                             |
| make plot-layout        | redraws doc/mixer_core.png, doc/mixer_iq_core.png and doc/leaves.png |
| make plots              | redraws doc/gmid.png from the gm/ID tables                   |
| make sweep-degeneration | gain, IIP3 and noise figure against D (doc/degeneration.rst) |
| make crossings          | shortest benches of both tops at the crossings (doc/crossings.rst) |
| make steps              | long benches at each step and tolerance (doc/steps.rst)      |
| make iip2-mismatch      | IIP2 bound of 20 mismatch samples at tt (doc/iip2_mismatch.rst) |
| make model-report       | model against the benches at tt, and its records (doc/model.rst) |
| make plot-compression   | gain, IM2 and IM3 against input level (doc/compression.rst)  |
| make plot-spectrum      | IF spectrum at tt (doc/spectrum.png)                         |
| make plot-corners       | gain at every corner of the last sign-off run (doc/corners.png) |
| make plot-wakeup        | supply current and output levels after en rises (doc/wakeup.png) |

## 4. Layout of the repository

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| cells     | one hand-written SPICE subcircuit a block, and the top levels   |
| benches   | ngspice testbenches and their post scripts                      |
| mixmeas   | tone extraction, IIP2, IIP3, image rejection, noise figure, wake-up, device roles and wiring symmetry |
| sizing    | gm/ID table generator and its plot                              |
| layout    | gdstk script of each drawn block, the floor plan, the symmetry command and plots |
| sweeps    | degeneration sweep, crossing runs, step comparison and IIP2 with mismatch |
| model     | model of gain, offset and noise, its block decks, bench and report |
| plots     | datasheet plots from transistor runs                            |
| signoff   | sign-off configurations, the limits' copy and the pending list  |
| tests     | pytest tests and the planted faults                             |
| doc       | datasheet, design review, design notes, sweep records and plots |
