# 403 MHz Split-Tail Gilbert Mixer and I/Q Pair

A double-balanced active down-conversion mixer in SKY130 for the 402 to 405 MHz
band of an implant and wearable receiver, and an I/Q pair built on the same
transconductor. RF at 403 MHz and LO at 401 MHz give a 2 MHz IF. Both run from
one 1.8 V rail (1.62 to 1.98 V) from -20 to 85 C. The mixer draws 285 uA
(0.51 mW) at tt and the I/Q pair 385 uA (0.693 mW). Both sleep at a few nA
with en low and wake in under 2 us, and hg high trades IIP3 for 2 to 3 dB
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
(iq_gate_bias), which keeps the held quad devices out of triode. A PMOS
follower drives quad_bias from the divider's tap, so it settles quickly after
power-down.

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
(gate_i_p, gate_i_n, gate_q_p, gate_q_n) are pins, and quad_bias (1.138 V at
tt, 1.138 to 1.204 V, settled in the iq_wakeup runs of the sign-off run) is
brought out in place of lo_bias, so the benches that hold the quads drive the
gates from it.

## 2. Results

Every figure below comes from `signoff run` of the twelve configurations in
signoff/ in the run of `.ci/run` on a clean clone of commit 8c08af5, whose
cells, layout scripts and benches are those of this release. Every block is
drawn, and both top levels simulate every block from Magic's extraction of
its layout (signoff's "configured netlists"), each group of parallel fingers
merged into one instance (layout/merge_fingers.py), with the wire loads
between blocks and the rest of the follower well's junction estimated at the
top level. Every bench without mismatch gives the same figures within
0.048 dB on Magic's netlists finger by finger, in a fifth of the time
(doc/steps_netlists.rst).
Gain is the differential IF amplitude over the differential source EMF, and
input power is the power available from the 100 ohm source. The rows are
held at tt, slow_cold and fast_hot, and at ss_hot_low (ss, 85 C, 1.62 V,
resistors and capacitors low), the crossing of lowest gain, which the project
adds as a corner of its own. Every configuration ended SIGNOFF PASS.

The table lists every row of the mixer, the specification's and the project's
own.

| Row                | Bench     | Worst figure (corner)               | Range over corners   | Limit                       | Status        |
|--------------------|-----------|-------------------------------------|----------------------|-----------------------------|---------------|
| function_tt        | mix       | 6.83 dB (tt)                        | tt only              | at least 2 dB               | met           |
| function           | mix       | 85.8 dB (slow_cold)                 | 85.8 to 98.1 dB      | at least 30 dB              | met           |
| conversion_gain    | mix       | 5.21 dB (ss_hot_low)                | 5.21 to 7.94 dB      | at least 2 dB               | met           |
| iip3               | iip3      | -5.24 dBm (slow_cold)               | -5.24 to -4.18 dBm   | at least -12 dBm            | met           |
| supply_current     | current   | 285.2 uA (tt)                       | tt only              | at most 600 uA              | met           |
| power              | current   | 0.513 mW (tt)                       | tt only              | at most 0.55 mW             | met (stretch) |
| tail_current       | tails     | -7.30 % (slow_cold)                 | -7.30 to -3.76 %     | at least -15, at most 15 %  | met           |
| offset             | offset    | 9.16 mV (tt, 3sigma of 40 samples)  | -8.44 to 9.16 mV     | at least -30, at most 30 mV | met           |
| model_agreement    | model     | 0.512 dB (tt)                       | 0.427 to 0.512 dB    | at least -1, at most 1 dB   | met           |
| noise_figure       | noise     | 19.72 dB (tt)                       | tt only              | at most 20 dB               | met (stretch) |
| rf_headroom        | headroom  | 121.8 mV (slow_cold)                | 121.8 to 231.9 mV    | at least 50 mV              | met           |
| iip2               | iip2      | 85.2 dBm (tt)                       | tt only              | at least 50 dBm             | met           |
| lo_leakage         | mix       | -118.5 dBV (fast_hot)               | -121.2 to -118.5 dBV | at most -80 dBV             | met           |
| powerdown_current  | powerdown | 1.85 nA (fast_hot)                  | 0.268 to 1.85 nA     | at most 1000 nA             | met           |
| wakeup_time        | wakeup    | 1.69 us (slow_cold)                 | 1.51 to 1.69 us      | at most 3 us                | met           |
| hg_gain            | hg_mix    | 2.00 dB (ss_hot_low)                | 2.00 to 2.95 dB      | at least 1.5 dB             | met           |
| hg_iip3            | hg_iip3   | -9.00 dBm (slow_cold)               | -9.00 to -6.80 dBm   | at least -12 dBm            | met           |
| hg_noise_figure    | hg_noise  | 17.96 dB (tt)                       | tt only              | at most 18.5 dB             | met (stretch) |
| hg_model_agreement | hg_model  | 0.637 dB (slow_cold)                | 0.506 to 0.637 dB    | at least -1, at most 1 dB   | met           |

Every row from rf_headroom down is the project's own. rf_headroom is the RF
pair's Vds over Vdsat with both quad gates at lo_bias. iip2 is a lower bound:
with tones at 403 and 404.5 MHz, -30 dBm each, the whole 1.5 MHz bin is
counted as IM2, and the IF tones must grow 1 dB per dB from -34 dBm so that
compression cannot raise it. Without mismatch that bin holds higher even
orders and the simulator's floor rather than a second-order product
(doc/design_notes.rst, note 20). IIP2 with mismatch, where the IM2 is real,
is what `make iip2-mismatch` records in doc/iip2_mismatch.rst: +42.4 dBm at
the median and +28.4 dBm at worst over 20 samples at tt (commit e78f831),
well under the row's +50 dBm without mismatch. lo_leakage is the
differential 401 MHz at the output at -40 dBm RF, without mismatch. With mismatch
at tt the LO at the output exceeds the row's -80 dBV. The noise figures are estimated from held .noise runs
and referred through the transient gain, because ngspice has no periodic
noise analysis. The model rows compare the Python model of model/, fed by
block runs at each corner, with one transistor transient of the whole
circuit. The planted tail slip (tests/faults/tail_slip.patch) fails
tail_current at every corner, and the planted quad fault
(tests/faults/quad_swap.patch) collapses the transistor gain while the model
holds, so it fails model_agreement.

The mode rows hold the power-down and high-gain modes (doc/datasheet.rst,
section 11). powerdown_current is the supply current with en low at the end
of a transient that starts in power-down, with the reference fed from a
supply of its own and the LO stopped. wakeup_time runs from the en edge, with
the RF on at -40 dBm, until the supply current stays within 1 %, both output
levels and the rf_bias and lo_bias lines within 5 mV of their settled values,
and the IF gain of each 0.5 us window within 0.3 dB. hg_gain is the gain with
hg high less that with hg low, from two copies of the mixer in one run. The
planted fault tests/faults/sink_switch.patch drops the switch that pulls
sink_bias to vss, from the schematic and the drawn bias block alike, and fails
powerdown_current at every corner.

The I/Q pair's rows are all the project's own (signoff/mixer_iq.toml). The
table lists them.

| Row                         | Bench        | Worst figure (corner)                | Range over corners | Limit                       | Status           |
|-----------------------------|--------------|--------------------------------------|--------------------|-----------------------------|------------------|
| iq_gain                     | iq_mix       | 5.59 dB (ss_hot_low)                 | 5.59 to 8.55 dB    | at least 2 dB               | met              |
| iq_image_rejection          | iq_mix       | 67.3 dB (fast_hot)                   | 67.3 to 69.2 dB    | at least 40 dB              | met              |
| iq_image_rejection_mismatch | iq_mismatch  | 40.1 dB (tt sample 8)                | 40.1 to 74.6 dB    | at least 30 dB              | met              |
| iq_iip3                     | iq_iip3      | -6.05 dBm (slow_cold)                | -6.05 to -4.83 dBm | at least -12 dBm            | met              |
| iq_supply_current           | iq_current   | 384.8 uA (tt)                        | tt only            | at most 390 uA              | met              |
| iq_offset_i                 | iq_offset    | 18.09 mV (tt, 3sigma of 40 samples)  | -16.52 to 18.09 mV | at least -30, at most 30 mV | met              |
| iq_offset_q                 | iq_offset    | -18.38 mV (tt, 3sigma of 40 samples) | -18.38 to 16.62 mV | at least -30, at most 30 mV | met              |
| iq_rf_headroom              | iq_headroom  | 211.2 mV (slow_cold)                 | 211.2 to 306.0 mV  | at least 50 mV              | met              |
| iq_noise_figure             | iq_noise     | 23.90 dB (tt)                        | 23.90 to 23.90 dB  | at most 20 dB               | missed (stretch) |
| iq_powerdown_current        | iq_powerdown | 2.54 nA (fast_hot)                   | 0.411 to 2.54 nA   | at most 1000 nA             | met              |
| iq_wakeup_time              | iq_wakeup    | 1.94 us (slow_cold)                  | 1.66 to 1.94 us    | at most 3 us                | met              |
| iq_hg_gain                  | iq_hg_mix    | 2.04 dB (ss_hot_low)                 | 2.04 to 3.03 dB    | at least 1.5 dB             | met              |

Each channel's gain and IIP3 are printed and held separately. The image
rejection is that of an ideal quadrature combiner after the pair, from the I
and Q phasors at 2 MHz of one transient. The mismatch row holds every one of
40 fixed-seed samples. The offset rows average the output over the four held
states of the two quads. The wake-up row also waits for quad_bias, which a
PMOS follower of its divider now drives (doc/design_notes.rst, note 24). The
noise figure misses its stretch row and is listed in signoff/pending. The
planted Q-swap fault (tests/faults/q_swap.patch) crosses the Q quad's LO
inputs at the top level and fails iq_image_rejection at every corner.

Every block has its own sign-off, signoff/CELL.toml: DRC in both of the kit's
decks, LVS, extraction and one row on the block alone at the four corners. The
table lists them.

| Configuration  | Row                    | Range over corners     | Limit                           | Status |
|----------------|------------------------|------------------------|---------------------------------|--------|
| mixer_core     | core_gain              | 8.12 to 10.06 dB       | at least 6.5 dB                 | met    |
| mixer_iq_core  | iq_core_gain           | 8.76 to 10.40 dB       | at least 6.5 dB                 | met    |
| mixer_loads    | load_impedance_low     | 4.98 to 6.14 kohm      | at least 4.8, at most 7.2 kohm  | met    |
| mixer_loads    | load_impedance_high    | 4.98 to 6.14 kohm      | at least 4.8, at most 7.2 kohm  | met    |
| mixer_loads    | load_match             | 5.38e-05 to 9.68e-05 % | at most 1 %                     | met    |
| iq_loads       | iq_load_impedance_low  | 9.98 to 12.28 kohm     | at least 9.6, at most 14.4 kohm | met    |
| iq_loads       | iq_load_impedance_high | 9.98 to 12.28 kohm     | at least 9.6, at most 14.4 kohm | met    |
| iq_loads       | iq_load_match          | 0.000107 to 0.000196 % | at most 1 %                     | met    |
| if_follower    | follower_gain          | -2.18 to -1.87 dB      | at least -2.5 dB                | met    |
| bias_gen       | bias_copy              | 85.0 to 86.8 uA        | at least 81, at most 99 uA      | met    |
| rf_coupling    | coupling_loss          | 0.0883 to 0.112 dB     | at most 0.5 dB                  | met    |
| lo_coupling    | coupling_loss          | 0.179 to 0.22 dB       | at most 1 dB                    | met    |
| iq_lo_coupling | coupling_loss          | 0.36 to 0.433 dB       | at most 1 dB                    | met    |
| iq_gate_bias   | divider_ratio          | 0.656 to 0.68          | at least 0.65, at most 0.69     | met    |

The differential blocks hold the symmetry of their extracted wiring: each
p/n pair's capacitance within 2 %, at most 0.1 fF of net differential
coupling into it from any other pair, and in the cores the junction areas
within 1 % (worst 0.85 % of pair imbalance, iq_loads, and 0.031 fF of
coupling). The planted dropped via (tests/faults/tail_contact.patch) fails
the core's LVS. doc/datasheet.rst, section 9, gives each block's drawing and
area: 17 484 um2 of blocks for the mixer and 32 832 um2 for the I/Q pair, in
floor plans of 29 297 and 58 418 um2.

![Drawn core](doc/mixer_core.png)

![Drawn I/Q core](doc/mixer_iq_core.png)

![Drawn leaf blocks](doc/leaves.png)

The degeneration factor was chosen from a sweep of RS (doc/degeneration.rst,
schematic): D = 1.35 at tt keeps about 2 dB over both the 4 dB gain target
and the -8 dBm IIP3 target at every corner. The crossings of process,
temperature and resistor corner at 1.62 V are in doc/crossings.rst for both
tops, with every block extracted (make crossings, commit ceaed57, 180 runs).
No crossing missed a row or came close to one: the least gain is 5.21 dB
(5.59 dB a channel for the I/Q pair), both at ss_hot_low, the least image
rejection 65.9 dB, and the longest wake-up 2.01 us (2.27 us for the I/Q
pair), both at ss, 85 C, resistors high.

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
| make netlists           | Magic's netlist of every drawn block, and the same with its parallel fingers merged (build/netlists) |
| make plot-layout        | redraws doc/mixer_core.png, doc/mixer_iq_core.png and doc/leaves.png |
| make plots              | redraws doc/gmid.png from the gm/ID tables                   |
| make sweep-degeneration | gain, IIP3 and noise figure against D (doc/degeneration.rst) |
| make crossings          | shortest benches of both tops at the crossings (doc/crossings.rst) |
| make steps              | long benches at each step and tolerance (doc/steps.rst)      |
| make steps-transients   | the other transients at each step and tolerance (doc/steps_transients.rst) |
| make steps-settling     | the mismatch bench at each settling time (doc/steps_settling.rst) |
| make steps-netlists     | every bench without mismatch on both netlists (doc/steps_netlists.rst) |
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
| layout    | gdstk script of each drawn block, the floor plan, the finger merger, the symmetry command and plots |
| sweeps    | degeneration sweep, crossing runs, step comparison and IIP2 with mismatch |
| model     | model of gain, offset and noise, its block decks, bench and report |
| plots     | datasheet plots from transistor runs                            |
| signoff   | sign-off configurations, the limits' copy and the pending list  |
| tests     | pytest tests and the planted faults                             |
| doc       | datasheet, design review, design notes, sweep records and plots |
