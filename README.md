# 403 MHz Split-Tail Gilbert Mixer

A double-balanced active down-conversion mixer in SKY130 for the 402 to 405 MHz
band of an implant and wearable receiver. RF at 403 MHz and LO at 401 MHz give a
2 MHz IF. It runs from one 1.8 V rail (1.62 to 1.98 V) from -20 to 85 C and
draws 277 uA at tt.

The transconductor is an NMOS pair with split tails. Each source has its own
current sink, and one res_high_po resistor joins the two sources, so the
degeneration costs no DC headroom (D = 1 + gm RS/2, near 1.6). An NMOS quad,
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

## 1. Results

Every figure below comes from the schematic with estimated wire loads, in the
sign-off run `signoff run signoff/mixer.toml` on the circuit of commit 5465298.
Gain is the differential IF amplitude over the differential source EMF, and
input power is the power available from the 100 ohm source. The worst corner
is given where a row covers several.

The table lists every row of the specification's limits.

| Row             | Figure                    | Limit           | Status  | Source    |
|-----------------|---------------------------|-----------------|---------|-----------|
| function_tt     | 4.28 dB (tt)              | at least 2 dB   | met     | schematic |
| function        | 91.0 dB purity (fast_hot) | at least 30 dB  | met     | schematic |
| conversion_gain | 3.13 dB (fast_hot)        | at least 2 dB   | met on the schematic, extracted pending | schematic |
| iip3            | -2.45 dBm (slow_cold)     | at least -12 dBm| met     | schematic |
| supply_current  | 277 uA (tt)               | at most 600 uA  | met     | schematic |
| power           | 0.499 mW (tt)             | at most 0.55 mW | met     | schematic |
| tail_current    | -5.6 % (fast_hot)         | within 15 %     | met     | schematic |
| offset          | 6.6 mV, 3 sigma of 40     | at most 30 mV   | met     | schematic |
| model_agreement | not measured              | within 1 dB     | pending | none      |
| noise_figure    | 21.9 dB DSB (tt)          | at most 20 dB   | pending | schematic |

The conversion gain row asks for the extracted core, which is not drawn yet,
so its schematic figure stands in until the drawn core (pending) replaces it. The noise figure
is a stretch row, estimated from held .noise and referred through the transient
gain. The project adds one row of its own, the RF pair's saturation margin with
both quad gates at lo_bias, which is at least 110 mV (slow_cold) against 50 mV.

signoff/pending lists every row and part that is not finished, and CI prints
it. doc/design_review.rst keeps the review findings and the runs that cover
them, and doc/design_notes.rst the failures met on the way.

## 2. Use

Two commands set up and run everything on a fresh machine. The first runs the
mix bench at tt and prints the conversion gain (if_gain_db). The second builds
the gm/ID tables, passes the tests and runs the whole sign-off, as CI does.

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
| python3  | measurement package, tests, sizing (NumPy, Matplotlib)  |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 3. Layout of the repository

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| cells     | one hand-written SPICE subcircuit a block, and the top levels   |
| benches   | ngspice testbenches and their post scripts                      |
| mixmeas   | tone extraction, IIP3 extrapolation and noise figure arithmetic |
| sizing    | gm/ID table generator and its plot                              |
| signoff   | sign-off configuration, the limits' copy and the pending list   |
| tests     | pytest tests and the planted faults                             |
| doc       | design review, design notes and plots                           |
