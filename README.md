# WURL-RAMP

WURL-RAMP is a die-temperature sensor hard macro for a power-management chip on
IHP SG13G2. A PTAT current charges a MIM ramp capacitor from ground, a two-stage
comparator trips when the ramp reaches the VBE of a diode-connected npn13G2 fed
by a copy of the same current, and a 64 MHz sequencer counts the ramp. The
conversion time is C·VBE/I_PTAT, so the count goes as a/T + b, and no supply
divider or clock sits inside the ramp loop. The analog runs on sg13_hv devices
from VDDA = 3.0 to 3.6 V, the sequencer and the comparator's output stage on
sg13g2_stdcell at VDDD = 1.2 V, and both share one VSS with the chip's logic.

## 1. Block diagram

```
  VDDA 3.0-3.6 V                                                  VDDD 1.2 V
    |                                                                  |
  +--------------+ vbp,vbpc +------------+ ramp  +-------------+ cmp  +---------------+ count[10:0]
  | ptat_core    |--------->| ramp_gen   |------>| comparator  |----->| wurl_ramp_seq |--> done
  | Q1:Q2 = 1:8  |    |     | C0 + 5-bit |   +-->| hv PMOS in, |      | (SV, 64 MHz)  |--> busy
  | rppd, OTA,   |    |     | trim, reset|   |   | 2nd stage   |      |               |--> overflow
  | start-up     |    |     | steering   |   |   | on VDDD     |      +---------------+
  +--------------+    |     +------------+   |   +-------------+          ^ clk rst_n start
                      |        ^ rst, trim   | vbe                        |
                      +---->+------------+   |          rst <-------------+
                            | vbe_ref    |---+
                            +------------+
```

The leaves are xschem schematics in `xschem/`. Three of them are typed out by
the generator beside them (`gen_ptat_core.py`, `gen_ramp_gen.py`,
`gen_comparator.py`), because they repeat regular units; `vbe_ref.sch` is
hand-written. `spice/wurl_ramp_afe.spice` joins the leaves with estimated wire
loads, and `rtl/wurl_ramp_seq.sv` is the sequencer.

The PTAT core is the one block that is drawn. `layout/ptat_core.tcl` places and
wires it in Magic from a table of device sizes, and `make layout` writes its GDS
into `build/layout/`. Q2's eight units surround Q1, the resistor string's halves
stand mirrored about the array, and the input pair and the branch sources are
in common centroid. `signoff/ptat_core.toml` checks the drawn core alone (DRC,
LVS and its loop's phase margin), and every whole-circuit bench simulates its
extracted netlist in place of the schematic. `doc/ptat_core_layout.png` shows
the drawing.

## 2. Results

Every figure below comes from the CI run of 2026-12-24 on a clean clone of the
first cut (`signoff run signoff/wurl_ramp.toml`, on the schematic: leaves as
transistors, the sequencer in Icarus through d_cosim, or mapped onto kit cells
at transistor level for the current). That run predates the drawn core, so no
figure is extracted. Rows whose part is not built yet are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench | View |
|---|---|---|---|---|---|
| conversion_tt, count against trip | ≤ 1 LSB | 0 LSB (counts 1003, 683, 408) | tt at -40, 27, 125 °C | conversion | schematic |
| conversion, count against trip | ≤ 1 LSB | 0 LSB (counts 1216 and 329 at code 16) | ss_cold, ff_hot | conversion | schematic |
| conversion_time_cold, first-insertion code | ≤ 20 µs | 16.66 µs (code 7, count 999) | ss_cold | cold_conversion | schematic |
| supply_current, over a conversion | ≤ 60 µA | 48.36 µA (VDDA 11.13, VDDD 37.23) | tt | current | schematic |
| supply_shift, 3.0 to 3.6 V | ≤ 0.3 K | 0, 0.0018, 0.0015 K | tt, ss_cold, ff_hot | supply | schematic |
| ripple_shift, worst of two phases | ≤ 0.2 K | 0.023, 0.055, 0.029 K | tt, ss_cold, ff_hot | ripple | schematic |
| startup | ≤ 5 µs | 4.15, 4.85, 3.61 µs | tt, ss_cold, ff_hot | startup | schematic |
| ota_phase_margin | ≥ 55° | 71.6, 72.0, 71.6° | tt, ss_cold, ff_hot | loop | schematic |
| noise (stretch, gates nothing) | ≤ 0.1 K | 0.093, 0.072, 0.126 K: missed at ff_hot | tt, ss_cold, ff_hot | noise | schematic |
| comparator_delay (own row) | ≤ 40 ns | 34.9, 35.7, 34.7 ns | tt, ss_cold, ff_hot | comparator_delay | schematic |
| comparator_delay_spread (own row) | ≤ 20 ns | 4.0, 4.5, 4.3 ns | tt, ss_cold, ff_hot | comparator_delay | schematic |
| code_linearity (own row) | ≤ 0.05 % | 0.0004, 0.0001, 0.0027 % | tt, ss_cold, ff_hot | code_linearity | schematic |

The model's rows were run after that CI run, with `signoff sim
signoff/wurl_ramp.toml model` at each corner and then with 16 mismatch samples
at tt. Their figures are the model's (section 6), fed by the leaves as
transistors on the schematic.

| Row | Limit | Figure | Corner | Bench | View |
|---|---|---|---|---|---|
| trim_error, after two-point trim | ≤ 1.5 K | 0.423, 0.378, 0.435 K (codes 16, 7, 27) | tt, ss_cold, ff_hot | model | model |
| trim_error_mismatch | ≤ 1.5 K | 0.706 K, worst of 16 (0.295 to 0.706) | tt | model | model |
| trim_error_stretch (gates nothing) | ≤ 1.0 K | 0.423, 0.378, 0.435 K | tt, ss_cold, ff_hot | model | model |
| untrimmed_spread, 3σ (stretch) | ±5 K | -28.3 to 32.5 K: missed | tt | model | model |
| ota_offset, σ (stretch) | ≤ 0.4 mV | 0.304 mV | tt | model | model |

The untrimmed spread is set by the PTAT current, which ranges from 457 to
553 nA at 25 °C over the 16 samples, and the trim takes it out. The rows of
the agreement, the logic bench and the flow are not in these tables: their
parts are not built yet, and they stand in `signoff/pending`.
So does the sequencer's share of the supply current, 37.2 µA on VDDD against
the 25 µA target of design review DR1 (that figure also holds the comparator's
second stage and the pin buffers). The last line of that run was SIGNOFF OPEN.

## 3. Tools

The project needs the tools of the `chip` machine on the PATH: ngspice 45 with
d_cosim, xschem, Icarus Verilog, Yosys with read_slang, Magic, KLayout with its
Python module (found through `$PYTHON_EXE`), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and
`signoff`, the project's sign-off command (`signoff help`). Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

## 4. Build and test

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the PTAT core, compiles the sequencer for Icarus, maps it onto sg13g2_stdcell, and runs one conversion at typical, printing the count and the reading |
| `make test` | runs pytest, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make layout-png` redraws the committed picture of the core. `.ci/run` installs
the Python packages, builds every view from source and calls `make test`. It fails on SIGNOFF FAIL and prints `signoff/pending` on every run.

## 5. Bench times

The times below are wall-clock times of each corner in the CI run of
2026-12-24 on 8 cores, where signoff ran up to ten ngspice processes at once,
each on one thread. The whole CI run took 39 minutes; the spec check took
2302 s of it.

| Bench | Runs a corner | Time a corner |
|---|---|---|
| conversion | 1 (tt also at -40, 27 and 125 °C) | 4.3 to 6.3 min |
| cold_conversion | 3 at once, then 1 | 11.6 min |
| current | 1 at tt | 38.4 min |
| supply | 4 in series | 1.9 to 2.1 min |
| ripple | 5 in series | 8.7 to 13.2 min |
| startup | 1 | 4 s |
| loop | 2 AC | 2 s |
| noise | 2 op, 3 noise | 2 to 6 s |
| comparator_delay | 2 | 0.8 min |
| code_linearity | 7 | 1.2 to 1.5 min |
| model | 1 command run a corner and a sample, 51 in all | 0.6 to 1.1 min of CPU each (`signoff sim`, -j 2) |

The current bench sets the length of CI, above the 30-minute aim: it simulates
15.5 µs of the whole circuit with the sequencer as about 4500 equations of kit
cells at transistor level, which cost about 150 s a simulated microsecond at
reltol 1e-3. Every other bench ends within 15 minutes. The model bench's
times were taken apart from that CI run, and this machine's speed moved by a
factor of 1.7 while they were taken: the same run cost 30 s of CPU at its
fastest.

## 6. Conversion model

The model bench (`wurl_ramp/model_bench.py`) runs one ngspice deck,
`benches/model_blocks.sp`, on the whole front end with its kit-cell drivers
and load, at one corner or mismatch sample. One deck keeps every figure on
the same mismatch draw. The ramp is released and held through a 1 Ω sense
resistor, and the figures below are taken from the blocks in place.

| Figure | How it is taken | Where |
|---|---|---|
| I_ramp(T) | ramp_gen's own current into the ramp held at 0.3 V, -40 to 125 °C in 5 K steps | `.dc temp` |
| VBE(T) | vbe_ref's own diode, same sweep | `.dc temp` |
| C(code) | ramp node at 0.3 V, all 32 codes, corner temperature | AC at 100 kHz |
| C over the swing | code 16, ramp at 0 to 0.9 V in 0.1 V steps | AC at 100 kHz |
| V_offset(T) | ramp level at the output's crossing of VDDD/2 less VBE, input swept at 0.5 mV/µs | transient at -40, 0, 40, 85, 125 °C |
| t_delay(T) | from the ramp crossing that level to the output, with the slopes of codes 0 and 31 | transient of 0.6 µs, same temperatures |
| OTA offset | V(nb) - V(na) of the core at the operating point | `.op` |

The conversion time from the release edge is

    t = C(code) · (VBE + V_offset) / I_ramp + t_delay

and the count is floor(t · 64 MHz) + 2, the two being the synchroniser. C(code)
includes the mean excess of the ramp node's capacitance over its swing from
0 V to the trip, taken at code 16 (24 fF at tt, 25 °C). Without it C(0)/C(16)
and C(31)/C(16) are 0.68355 and 1.29666 against 0.6852 and 1.2951 from the
code_linearity transient at tt. With the excess over that bench's own window
of 0.05 to 0.25 V (43 fF), the model gives 0.68520 and 1.29513. The offset
and delays are fitted with a parabola in temperature, and the delay is
interpolated in C between codes 0 and 31.

The trim of architecture section 5 runs on the model's counts at every code,
at 25 and 125 °C, and trim_error_k is the worst |reading - T| from -40 to
125 °C in 5 K steps, quantisation included. untrimmed_k reads the counts with
the design constants in `wurl_ramp/trim.py` (code 16 and a, b from the model
bench at tt without mismatch) and gives the signed error of largest size over
the same range.

At tt and 27 °C the model's ramp time at code 16 is 10.665 µs, against
10.654 µs (ramp_us) from the conversion bench, 0.19 K at 58 ns/K. The
model leaves out the reset pedestal (0.35 mV at tt, which starts the
transistor ramp about 6 ns early), the MIM temperature coefficient
(3.6 ppm/K) and any ramp leakage above the 0.3 V hold level. A constant
pedestal shifts the threshold like an offset and trims out.
