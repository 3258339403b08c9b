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

Every figure below comes from `signoff run` of the twelve configurations in
signoff/ in the run of `.ci/run` on a clean clone of commit 5dc9d53, whose
cells, layout scripts and benches are those of this release. Every block is
drawn, and both top levels simulate every block from the extraction of its
layout (signoff's "configured netlists"), with the wire loads between blocks
and the rest of the follower well's junction estimated at the top level.
Gain is the differential IF amplitude over the differential source EMF, and
input power is the power available from the 100 ohm source. The rows are
held at tt, slow_cold and fast_hot, and at ss_hot_low (ss, 85 C, 1.62 V,
resistors and capacitors low), the crossing of lowest gain, which the project
adds as a corner of its own. Every configuration ended SIGNOFF PASS.

The table lists every row of the mixer, the specification's and the project's
own.

@MIXER_TABLE@

Every row from rf_headroom down is the project's own. rf_headroom is the RF
pair's Vds over Vdsat with both quad gates at lo_bias. iip2 is a lower bound:
with tones at 403 and 404.5 MHz, -30 dBm each, the whole 1.5 MHz bin is
counted as IM2, and the IF tones must grow 1 dB per dB from -34 dBm so that
compression cannot raise it. Without mismatch that bin holds higher even
orders and the simulator's floor rather than a second-order product
(doc/design_notes.rst, note 20). IIP2 with mismatch, where the IM2 is real, is
in doc/iip2_mismatch.rst. lo_leakage is the differential 401 MHz at the
output at -40 dBm RF. The noise figures are estimated from held .noise runs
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

@IQ_TABLE@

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

@BLOCK_TABLE@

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
tops, with the cores extracted and the other blocks from their netlists
(commit 783375a). No crossing missed a row or came close to one there. That
record was not rerun with every block extracted (signoff/pending).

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
