# 403 MHz Split-Tail Gilbert Mixer and I/Q Pair

A double-balanced active down-conversion mixer in SKY130 for the 402 to 405 MHz
band of an implant and wearable receiver, and an I/Q pair built on the same
transconductor. RF at 403 MHz and LO at 401 MHz give a 2 MHz IF. Both run from
one 1.8 V rail (1.62 to 1.98 V) from -20 to 85 C. The mixer draws 285 uA
(0.51 mW) at tt and the I/Q pair 375 uA (0.676 mW).

The transconductor is an NMOS pair with split tails. Each source has its own
current sink, and one res_high_po resistor joins the two sources, so the
degeneration costs no DC headroom (D = 1 + gm RS/2, 1.35 at tt). In the mixer
an NMOS quad, driven through kit MIM capacitors, commutates the pair's current
into two res_high_po loads. Two deep n-well NMOS followers with body tied to
source drive the 10 kohm differential, 1 pF per side load. A mirror bias block
copies a 10 uA reference into the tails and follower sinks and sets both gate
biases from replicas. A MIM capacitor at each load node filters the LO and RF
before the followers.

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

Every figure below comes from sign-off runs of the circuit of commit 783375a.
The single mixer's figures come from `signoff run signoff/mixer.toml` and
`signoff run signoff/mixer_core.toml` in a run of `make check` on the working
tree at commit 71a2e80, whose single-mixer cells, layout script, benches and
measurement code are those of 783375a. The I/Q pair's come from `signoff run
signoff/mixer_iq.toml` and `signoff run signoff/mixer_iq_core.toml` on the
working tree at 783375a. The noise post scripts moved their shared steps into
mixmeas during that run (commit 111869f), and give the same figures from the
same run folders. The cores are simulated from
the extraction of their layouts and the other blocks from their SPICE
netlists, so signoff labels each row of the models configurations "met on the
schematic". Gain is the differential IF amplitude over the differential
source EMF, and input power is the power available from the 100 ohm source.
The rows are held at tt, slow_cold and fast_hot, and at ss_hot_low (ss, 85 C,
1.62 V, resistors and capacitors low), the mixer's crossing of lowest gain,
which the project adds as a corner of its own.

The table lists every row of the mixer, the specification's and the project's
own.

| Row             | Bench    | Worst figure (corner)       | Range over corners  | Limit            | Status  |
|-----------------|----------|-----------------------------|---------------------|------------------|---------|
| function_tt     | mix      | 6.91 dB (tt)                | tt only             | at least 2 dB    | met     |
| function        | mix      | 85.8 dB purity (slow_cold)  | 85.8 to 98.9 dB     | at least 30 dB   | met     |
| conversion_gain | mix      | 5.28 dB (ss_hot_low)        | 5.28 to 7.97 dB     | at least 2 dB    | met     |
| iip3            | iip3     | -5.26 dBm (slow_cold)       | -5.26 to -4.28 dBm  | at least -12 dBm | met     |
| supply_current  | current  | 285 uA (tt)                 | tt only             | at most 600 uA   | met     |
| power           | current  | 0.513 mW (tt)               | tt only             | at most 0.55 mW  | met (stretch) |
| tail_current    | tails    | -8.1 % (slow_cold)          | -8.1 to -3.2 %      | within 15 %      | met     |
| offset          | offset   | -11.21 mV, mean less 3 sigma of 40 (tt) | -11.21 to 11.19 mV | at most 30 mV | met |
| model_agreement | model    | 0.52 dB (tt)                | 0.43 to 0.52 dB     | within 1 dB      | met     |
| noise_figure    | noise    | 19.7 dB DSB (tt)            | tt only             | at most 20 dB    | met (stretch) |
| rf_headroom     | headroom | 122 mV (slow_cold)          | 122 to 233 mV       | at least 50 mV   | met     |
| iip2            | iip2     | +86.8 dBm (tt)              | tt only             | at least +50 dBm | met     |
| lo_leakage      | mix      | -117.8 dBV (fast_hot)       | -120.8 to -117.8 dBV | at most -80 dBV | met     |

rf_headroom, iip2 and lo_leakage are the project's own rows. rf_headroom is
the RF pair's Vds over Vdsat with both quad gates at lo_bias. iip2 takes tones
at 403 and 404.5 MHz, -30 dBm each, so that IM2 and both IM3 products fall on
bins of their own. lo_leakage is the differential 401 MHz at the output at
-40 dBm RF. The noise figure is estimated from held .noise runs and referred
through the transient gain, because ngspice has no periodic noise analysis.
The model row compares the Python model of model/, fed by block runs at each
corner, with one transistor transient of the whole circuit. The planted tail
slip (tests/faults/tail_slip.patch) fails tail_current at every corner, and
the planted quad fault (tests/faults/quad_swap.patch) collapses the
transistor gain while the model holds, so it fails model_agreement. The run
ends SIGNOFF PASS.

The I/Q pair's rows are all the project's own (signoff/mixer_iq.toml). The
table lists them.

| Row                         | Bench       | Worst figure (corner)          | Range over corners | Limit            | Status  |
|-----------------------------|-------------|--------------------------------|--------------------|------------------|---------|
| iq_gain                     | iq_mix      | 5.67 dB (ss_hot_low)           | 5.67 to 8.61 dB    | at least 2 dB    | met     |
| iq_image_rejection          | iq_mix      | 66.7 dB (fast_hot)             | 66.7 to 69.8 dB    | at least 40 dB   | met     |
| iq_image_rejection_mismatch | iq_mismatch | 40.5 dB, worst of 40 (tt)      | 40.5 to 73.8 dB    | at least 30 dB   | met     |
| iq_iip3                     | iq_iip3     | -6.11 dBm (slow_cold)          | -6.11 to -4.97 dBm | at least -12 dBm | met     |
| iq_supply_current           | iq_current  | 375 uA, 0.676 mW (tt)          | tt only            | at most 390 uA   | met     |
| iq_offset_i                 | iq_offset   | 19.45 mV, mean plus 3 sigma of 40 (tt) | -16.93 to 19.45 mV | at most 30 mV | met |
| iq_offset_q                 | iq_offset   | -16.36 mV, mean less 3 sigma of 40 (tt) | -16.36 to 15.13 mV | at most 30 mV | met |
| iq_rf_headroom              | iq_headroom | 220 mV (slow_cold)             | 220 to 305 mV      | at least 50 mV   | met     |
| iq_noise_figure             | iq_noise    | 23.8 dB DSB (tt)               | tt only            | at most 20 dB    | missed (stretch) |

Each channel's gain and IIP3 are printed and held separately. The image
rejection is that of an ideal quadrature combiner after the pair, from the I
and Q phasors at 2 MHz of one transient. The mismatch row holds every one of
40 fixed-seed samples. The offset rows average the output over the four held
states of the two quads. The noise figure misses its stretch row and is
listed in signoff/pending. The planted Q-swap fault (tests/faults/q_swap.patch)
crosses the Q quad's LO inputs at the top level and fails iq_image_rejection
at every corner. The run ends SIGNOFF PASS and prints the missed stretch row.

The drawn cores have their own sign-off. signoff/mixer_core.toml passes DRC,
LVS and extraction, its core_gain row (the core alone between real source
impedances and its load resistors) gives 8.12 to 10.04 dB against 6.5 dB, and
the planted dropped via (tests/faults/tail_contact.patch) fails LVS.
signoff/mixer_iq_core.toml passes DRC, LVS and extraction, and its
iq_core_gain row gives 8.75 to 10.39 dB against 6.5 dB. Both hold the symmetry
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
the gm/ID tables, passes the tests, draws both cores from their script and
runs the sign-off of every configuration in signoff/, as CI does.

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
| Magic    | device generators for the drawn cores, DRC and extraction |
| netgen   | LVS of the drawn cores                                  |
| python3  | measurement package, tests, sizing (NumPy, Matplotlib, gdstk) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

These targets run work too long for CI and record it in doc/.

| Target                  | Work                                                         |
|-------------------------|--------------------------------------------------------------|
| make layout             | draws both cores into build/gds                              |
| make plot-layout        | redraws doc/mixer_core.png and doc/mixer_iq_core.png         |
| make plots              | redraws doc/gmid.png from the gm/ID tables                   |
| make sweep-degeneration | gain, IIP3 and noise figure against D (doc/degeneration.rst) |
| make crossings          | shortest benches of both tops at the crossings (doc/crossings.rst) |
| make model-report       | model against the benches at tt, and its records (doc/model.rst) |
| make plot-compression   | gain, IM2 and IM3 against input level (doc/compression.rst)  |
| make plot-spectrum      | IF spectrum at tt (doc/spectrum.png)                         |
| make plot-corners       | gain at every corner of the last sign-off run (doc/corners.png) |

## 4. Layout of the repository

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| cells     | one hand-written SPICE subcircuit a block, and the top levels   |
| benches   | ngspice testbenches and their post scripts                      |
| mixmeas   | tone extraction, IIP2, IIP3, image rejection, noise figure and wiring symmetry |
| sizing    | gm/ID table generator and its plot                              |
| layout    | gdstk script of both drawn cores, its symmetry command and plot |
| sweeps    | degeneration sweep and crossing runs                            |
| model     | model of gain, offset and noise, its block decks, bench and report |
| plots     | datasheet plots from transistor runs                            |
| signoff   | sign-off configurations, the limits' copy and the pending list  |
| tests     | pytest tests and the planted faults                             |
| doc       | datasheet, design review, design notes, sweep records and plots |
