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
  | start-up     |    |     | steering   |   |   | on VDDD     |      +---------------+--> early_trip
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
loads and holds the two RC filters that feed the analog blocks from VDDA and
the comparator's second stage from VDDD, and `rtl/wurl_ramp_seq.sv` is the
sequencer.

The pins, the operating conditions, the sequencer's timing with its status
outputs (overflow and early_trip), the trim procedure and every figure with
its limit are given in the WURL-RAMP datasheet, which is kept in `doc/`
with its curves. In every subcircuit of the sequencer and of the macro,
early_trip follows overflow.

The PTAT core is the one block that is drawn. `layout/ptat_core.tcl` places and
wires it in Magic from a table of device sizes, and `make layout` writes its GDS
into `build/layout/`. Q2's eight units surround Q1, the resistor string's halves
stand mirrored about the array with a dummy on each side of every unit, the
input pair and the branch sources are in common centroid, and the OTA's sinks
and loads are split into half-width units in common centroid.
`signoff/ptat_core.toml` checks the drawn core alone (DRC, LVS and its loop's
phase margin), and every whole-circuit bench simulates its extracted netlist
in place of the schematic. `doc/ptat_core_layout.png` shows the drawing. The
drawn core measures 159.5 by 106.1 µm, 16 928 µm², the bounding box of the
GDS that `make layout` wrote at commit 32f3122.

The Verilog-A model of the front end, its fit to the block runs, the
sequencer's testbenches and its OpenROAD flow are described in WURL-RAMP
model and sequencer verification, in `doc/`.

## 2. Results

The last CI run, on a clean clone of commit 4eec024 on 2026-12-26 (`.ci/run`,
which calls `signoff run` on both configurations), ended SIGNOFF FAIL. The
drawn core's configuration ended SIGNOFF PASS (DRC clean, LVS matched,
core_phase_margin 64.2 to 64.6°, its planted fault caught by DRC as LU.b).
The macro's faults check caught the start-up and logic faults but not the
trim fault: with it the model bench found no operating point at ff_hot,
and at tt and ss_cold trim_error stayed within its limit (WURL-RAMP design
failures, section 30). In its spec check 17 of 22 rows passed, and five
gave no figure: supply_current, because the current bench stopped on
"timestep too small" at a clock edge (section 26), ripple_shift at ss_cold
and conversion_time_cold, whose runs had not finished after signoff's 30
minutes, and trim_error_mismatch and trim_code_spare_mismatch, because
mismatch samples 7, 13 and 16 of the model bench stopped at the
comparator's output jump and sample 11 found no operating point (section
30). These are open faults of the present front end, not settled here, and
each stands in `signoff/pending`, the trim fault among them. A CI run of
d7b9953, which adds that row and the documents to 4eec024, ended SIGNOFF
OPEN for the macro with the same figures, and `.ci/run` exited 0 (50.2
minutes, 283.1 CPU-minutes).

The figures below come from that run. Extracted is a whole-circuit or
front-end run with the PTAT core as its extracted netlist (capacitance only)
and the other leaves as schematics with estimated wire loads, model is the
Verilog-A model fitted to block runs of the same corner and sample, logic is
the RTL in Icarus, and routed is the sequencer after the OpenROAD flow. The
runs outside CI are written up in WURL-RAMP crossings.

| Row | Limit | Figure | Corner | Bench | View |
|---|---|---|---|---|---|
| conversion_tt, count against trip | ≤ 1 LSB | 0 LSB (counts 1069, 728, 434) | tt at -40, 27, 125 °C | conversion | extracted |
| conversion, count against trip | ≤ 1 LSB | 0 LSB (counts 728, 1296, 350 at code 16) | tt, ss_cold, ff_hot | conversion | extracted |
| conversion_time_cold, first-insertion code | ≤ 20 µs | no figure (run not finished in 30 min) | ss_cold | cold_conversion | extracted |
| supply_current, over a conversion | ≤ 60 µA | no figure (timestep too small at 1.28 µs) | tt | current | extracted |
| supply_shift, 3.0 to 3.6 V | ≤ 0.3 K | 0.0016, 0.0000, 0.0041 K | tt, ss_cold, ff_hot | supply | extracted |
| ripple_shift, worst of two phases | ≤ 0.2 K | 0.0038 K, no figure, 0.041 K | tt, ss_cold, ff_hot | ripple | extracted |
| startup, worst of VDDA ramps of 1, 3, 5, 10 and 20 µs | ≤ 5 µs | 3.25, 4.31, 2.85 µs | tt, ss_cold, ff_hot | startup | extracted |
| ota_phase_margin | ≥ 55° | 64.3, 64.7, 64.5° | tt, ss_cold, ff_hot | loop | extracted |
| noise (stretch, gates nothing) | ≤ 0.1 K | 0.063, 0.046, 0.091 K | tt, ss_cold, ff_hot | noise | extracted |
| trim_error, after two-point trim | ≤ 1.5 K | 0.445, 0.431, 0.421 K (codes 14, 8, 21) | tt, ss_cold, ff_hot | model | model |
| trim_error_mismatch | ≤ 1.5 K | no figure (samples 7, 11, 13 and 16); 0.220 to 0.661 K over the other 12 | tt | model | model |
| trim_error_stretch (gates nothing) | ≤ 1.0 K | 0.445, 0.431, 0.421 K | tt, ss_cold, ff_hot | model | model |
| model_agreement | ≤ 0.3 K | 0.0505 K | tt at -40, 27, 125 °C | agreement | model, extracted |
| model_agreement_corners (own row) | ≤ 0.3 K | 0.0505, 0.0886, 0.0553 K | tt, ss_cold, ff_hot | agreement | model, extracted |
| comparator_delay (own row) | ≤ 40 ns | 30.1, 30.3, 29.6 ns | tt, ss_cold, ff_hot | comparator_delay | extracted |
| comparator_delay_spread (own row) | ≤ 20 ns | 5.9, 7.7, 5.6 ns | tt, ss_cold, ff_hot | comparator_delay | extracted |
| code_linearity (own row) | ≤ 0.05 % | 0.0003, 0.0001, 0.0039 % | tt, ss_cold, ff_hot | code_linearity | extracted |
| trim_code_spare (own row) | ≥ 2 codes | 14, 8, 10 | tt, ss_cold, ff_hot | model | model |
| trim_code_spare_mismatch (own row) | ≥ 2 codes | no figure (samples 7, 11, 13 and 16); fewest 11 over the other 12 | tt | model | model |
| trim_error_corrected (own stretch row) | ≤ 0.5 K | 0.173, 0.190, 0.222 K | tt, ss_cold, ff_hot | model | model |
| logic_mismatches | 0 | 0 (223 666 checks, 68 conversions) | none | logic | logic |
| logic_reset_unknowns | 0 | 0 (9698 checks) | none | logic | logic |
| flow_setup_slack | ≥ 0 ns | 10.851 ns (slow), 11.773 ns (fast) | slow, fast | flow | routed |
| flow_hold_slack | ≥ 0 ns | 0.387 ns (slow), 0.097 ns (fast) | slow, fast | flow | routed |
| flow_violations | 0 | 0 | none | flow | routed |

The stretch rows untrimmed_spread, ota_offset and
trim_error_corrected_mismatch gave no figure for the same four samples.
`signoff/pending` lists what is open: the five rows without a figure
above, the trim fault that the faults check did not catch, the ripple margin of the design review (0.1 K over sixteen phases at
each corner's own code, not yet run in full on the filtered design), the
sequencer's current target of DR1, the plan's 2 µs start-up target, the
untrimmed spread (stretch), an own rule check, the CI budget, and the
power-down mode, which is not built. The trim fault's row and the new
sample numbers were written into it after the run of this section, and the
run of d7b9953 took them in.

## 3. Tools

The tools below must be on the PATH, with the IHP SG13G2 kit under
`$PDK_ROOT` and KLayout's Python module found through `$PYTHON_EXE`. The
versions are those that made the figures of section 2.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | the project's sign-off command (`signoff help`), required |
| ngspice | 45, with d_cosim | every analog bench, and the sequencer in co-simulation |
| OpenVAF | OpenVAF-reloaded (prints its version as unknown) | compiles the Verilog-A model |
| xschem | 3.4.7 | netlists the leaves |
| Magic | 8.3.629 | draws and extracts the PTAT core |
| KLayout | 0.30.8 | the kit's DRC and LVS decks, layout picture |
| Netgen | 1.5.321 | LVS |
| Icarus Verilog | 13.0 | the sequencer's testbenches |
| Yosys | 0.69, read_slang built in | maps the sequencer onto sg13g2_stdcell |
| OpenROAD | 26Q2, with OpenROAD-flow-scripts in `$FLOW_HOME` | places and routes the sequencer |
| IHP SG13G2 PDK | 0.3.0 | devices, cells, DRC and LVS decks |
| Python | 3.11.7, with numpy, scipy, pytest and matplotlib | benches, fits, plots, pytest |

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF
OPEN means that every failing item stands in `signoff/pending`, and SIGNOFF
FAIL that one does not.

## 4. Build and test

Two commands do all the set-up and the test.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the PTAT core, compiles the Verilog-A model of the front end, compiles the sequencer for Icarus, maps it onto sg13g2_stdcell, and runs one conversion at typical, printing the count and the reading |
| `make test` | runs pytest, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages, builds every view from source and
calls `make test`. It fails on SIGNOFF FAIL and prints `signoff/pending` on
every run. The targets below run outside CI. Each writes its results under
`build/`, lists every run that gave no figure, and fails when one did. Their
results are written up in WURL-RAMP crossings.

| Target | What it runs |
|---|---|
| `make ripple-phases` | the ripple bench at each corner's own first-insertion code: 16 phases, 4 more around the largest step, the quiet and slope runs, and the supply bench; a table per corner in `build/ripple_phases/` |
| `make trim-samples` | the model bench over CI's 16 mismatch samples at tt, ss_cold and ff_hot, with each sample's code and the codes to spare |
| `make model-samples` | the model bench over 100 mismatch samples at tt |
| `make startup-samples` | the start-up bench over 16 samples at ss_cold and ff_hot |
| `make startup-half-on` | the core started from half its current |
| `make power-up` | a conversion through a 100 µs VDDA ramp in both supply orders, with the sequencer in co-simulation |
| `make crossings` | the crossing corners, the start-up's VDDA ramps at the other crossings of 3.0 and 3.6 V with -40 and 125 °C, the model's SOA warnings, supply ramp and order |
| `make curves` | the model bench, the conversion at tt over temperature and one conversion with its waveforms, and redraws the datasheet's curves from these and the tables of `make ripple-phases` |
| `make logic` | the sequencer's testbenches in Icarus |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow/` |
| `make layout-png`, `make flow-png` | redraw the committed pictures of the core and the routed block |

## 5. Bench times

The CPU time of each bench was not collected in the run of section 2. The
times below come from the CI run of commit c9aa232, before the larger trim,
the redrawn core and the rail filters, on 8 cores with one thread a run. In
the run of section 2 the ripple run at ss_cold and the cold conversion ran
for 30 minutes without finishing, and in the CI run of 122ef4a a conversion
at ss_cold took about 23 CPU-minutes against 10.2 before, so the present
front end is slower at ss_cold and the total below no longer holds. The run
of section 2 took 45.2 minutes and 259.6 CPU-minutes (user and system time
of `.ci/run`), over the 200 CPU-minutes that a 2-core landing allows, with
the two runs that signoff stopped at 30 minutes counted. The CI run of
c9aa232 took 49.2 minutes and 150.8 CPU-minutes, builds and pytest
included.

| Bench | Runs | CPU-minutes (c9aa232) |
|---|---|---|
| current | 1 at tt | 44.8 |
| conversion | 6 (tt also at -40, 27 and 125 °C) | 31.5 (2.6 to 10.2 each) |
| ripple | 5 a corner in series (quiet, two phases, two for the slope) | 29.5 (tt 7.3, ss_cold 18.5, ff_hot 3.7) |
| cold_conversion | 3 at once, then 1, at ss_cold | 26.3 (5.0, 6.5, 7.5 and 7.3) |
| model | 19 (3 corners, 16 samples at tt) | 20.8 (1.0 to 1.2 each) |
| agreement | 1 block deck and 3 transistor runs a corner | 5.1 (4.9, 5.1 and 4.2 in the run of section 2) |
| supply | 4 in series a corner | 4.6 |
| code_linearity | 7 a corner | 3.2 |
| comparator_delay | 2 a corner | 1.9 |
| flow | one OpenROAD flow, two threads | 1.1 (1.7 in the run of section 2) |
| startup | 5 VDDA ramps in series a corner | 2.3 (0.76, 0.78 and 0.72 at tt, ss_cold and ff_hot, timed by hand on the decks of 32f3122) |
| loop, noise | 2 AC, 2 op and 3 noise a corner | 1.1 together with the single-ramp startup bench |
| logic | two Icarus testbenches | below 0.1 |

The targets outside CI cost the following, as sums of their ngspice runs.

| Target | CPU-minutes |
|---|---|
| `make ripple-phases` | about 10 for each of its 27 runs at ss_cold and about 2.4 at ff_hot (the ripple runs of WURL-RAMP design failures, section 25); the runs at tt were not timed |
| `make trim-samples` | 54.7 (18.5, 18.7 and 17.5 at tt, ss_cold and ff_hot, on eafa43b) |
| `make startup-samples` | 9.4 (4.7 at each of ss_cold and ff_hot, five VDDA ramps a run, on b26ada1, by ngspice's own time) |
| `make startup-half-on` | 1.7 (0.2 to 0.3 for each of its six runs, on b26ada1, by ngspice's own time) |
