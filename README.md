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
loads, and `rtl/wurl_ramp_seq.sv` is the sequencer.

The pins, the operating conditions, the sequencer's timing with its status
outputs (overflow and early_trip), the trim procedure and every figure with
its limit are given in the WURL-RAMP datasheet, which is kept in `doc/`
with its curves. In every subcircuit of the sequencer and of the macro,
early_trip follows overflow.

The PTAT core is the one block that is drawn. `layout/ptat_core.tcl` places and
wires it in Magic from a table of device sizes, and `make layout` writes its GDS
into `build/layout/`. Q2's eight units surround Q1, the resistor string's halves
stand mirrored about the array, and the input pair and the branch sources are
in common centroid. `signoff/ptat_core.toml` checks the drawn core alone (DRC,
LVS and its loop's phase margin), and every whole-circuit bench simulates its
extracted netlist in place of the schematic. `doc/ptat_core_layout.png` shows
the drawing. The drawn core measures 117.5 by 102.6 µm, 12 060 µm², the
bounding box of the GDS that `make layout` wrote at commit 8144d5c.

## 2. Results

Every figure below comes from the CI run of 2026-12-25 on a clean clone of
commit c9aa232 (`.ci/run`, which calls `signoff run` on both configurations),
except the line on the trim fault, which comes from `signoff run --only
faults` on a copy of that clone with the fault's patch brought up to date
(see the end of this section).
The PTAT core is its extracted netlist there (capacitance only); vbe_ref,
ramp_gen and the comparator are transistors from their schematics, with an
estimated wire load on every internal net; the
sequencer runs in Icarus through d_cosim, or as kit cells at transistor level
for the current. The View column says which: extracted means a whole-circuit
or front-end run with the core extracted, model means the Verilog-A model
fitted to block runs of the same corner and sample, logic means the RTL in
Icarus, and routed means the sequencer after the OpenROAD flow. The WURL-RAMP
datasheet gives the same figures with the conditions behind them.

| Row | Limit | Figure | Corner | Bench | View |
|---|---|---|---|---|---|
| conversion_tt, count against trip | ≤ 1 LSB | 0 LSB (counts 1013, 690, 411) | tt at -40, 27, 125 °C | conversion | extracted |
| conversion, count against trip | ≤ 1 LSB | 0 LSB (counts 690, 1228, 332 at code 16) | tt, ss_cold, ff_hot | conversion | extracted |
| conversion_time_cold, first-insertion code | ≤ 20 µs | 16.54 µs (code 6) | ss_cold | cold_conversion | extracted |
| supply_current, over a conversion | ≤ 60 µA | 52.28 µA (VDDA 11.91, VDDD 40.37) | tt | current | extracted |
| supply_shift, 3.0 to 3.6 V | ≤ 0.3 K | 0.0000, 0.0009, 0.0011 K | tt, ss_cold, ff_hot | supply | extracted |
| ripple_shift, worst of two phases | ≤ 0.2 K | 0.116, 0.160, 0.077 K | tt, ss_cold, ff_hot | ripple | extracted |
| startup | ≤ 5 µs | 2.34, 3.04, 2.35 µs | tt, ss_cold, ff_hot | startup | extracted |
| ota_phase_margin | ≥ 55° | 65.2, 65.6, 65.4° | tt, ss_cold, ff_hot | loop | extracted |
| noise (stretch, gates nothing) | ≤ 0.1 K | 0.065, 0.046, 0.094 K | tt, ss_cold, ff_hot | noise | extracted |
| trim_error, after two-point trim | ≤ 1.5 K | 0.425, 0.481, 0.338 K (codes 15, 6, 27) | tt, ss_cold, ff_hot | model | model |
| trim_error_mismatch | ≤ 1.5 K | 0.861 K, worst of 16 (0.310 to 0.861) | tt | model | model |
| trim_error_stretch (gates nothing) | ≤ 1.0 K | 0.425, 0.481, 0.338 K | tt, ss_cold, ff_hot | model | model |
| untrimmed_spread, 3σ (stretch) | ±5 K | -32.7 to 32.7 K: missed | tt | model | model |
| ota_offset, σ (stretch) | ≤ 0.4 mV | 0.313 mV | tt | model | extracted |
| model_agreement | ≤ 0.3 K | 0.042 K | tt at -40, 27, 125 °C | agreement | model, extracted |
| model_agreement_corners (own row) | ≤ 0.3 K | 0.042, 0.072, 0.057 K | tt, ss_cold, ff_hot | agreement | model, extracted |
| comparator_delay (own row) | ≤ 40 ns | 26.0, 26.9, 26.5 ns | tt, ss_cold, ff_hot | comparator_delay | extracted |
| comparator_delay_spread (own row) | ≤ 20 ns | 2.1, 5.4, 0.7 ns | tt, ss_cold, ff_hot | comparator_delay | extracted |
| code_linearity (own row) | ≤ 0.05 % | 0.0002, 0.0000, 0.0027 % | tt, ss_cold, ff_hot | code_linearity | extracted |
| trim_error_corrected (own stretch row) | ≤ 0.5 K | 0.199, 0.230, 0.179 K | tt, ss_cold, ff_hot | model | model |
| trim_error_corrected_mismatch (own stretch row) | ≤ 0.5 K | 0.452 K, worst of 16 (0.179 to 0.452) | tt | model | model |
| logic_mismatches | 0 | 0 (223 666 checks, 68 conversions) | none | logic | logic |
| logic_reset_unknowns | 0 | 0 (9698 checks) | none | logic | logic |
| flow_setup_slack | ≥ 0 ns | 10.851 ns (slow), 11.773 ns (fast) | slow, fast | flow | routed |
| flow_hold_slack | ≥ 0 ns | 0.387 ns (slow), 0.097 ns (fast) | slow, fast | flow | routed |
| flow_violations | 0 | 0 | none | flow | routed |

Every row above passed in that run, and the drawn core's own configuration,
`signoff/ptat_core.toml`, ended SIGNOFF PASS: DRC clean, LVS matched,
core_phase_margin 64.9 to 65.3° over the three corners, and its planted
fault caught by DRC as LU.b. The macro's configuration ended SIGNOFF FAIL on
its faults check alone: its start-up and logic faults were caught, but the
planted trim fault's patch no longer applied to the ramp generator's
generator, whose trim units had gained plate ties (WURL-RAMP design
failures, section 23). The patch now swaps the gates of bit 4's switches
and ties, and a pytest applies every planted patch with --dry-run. On a copy of that clone with the new patch,
`signoff run --only faults` built the faulty ramp generator and failed
trim_error at 24.8 to 67.4 K (codes 16, 31 and 0). A second CI run on a
clean clone of commit 9e8f9d7, which holds the new patch and the documents
of this section, gave the same figures for every row and ended SIGNOFF PASS
for both configurations: the faults check caught all three faults of the
macro (startup 1000 us, trim_error 24.8 to 67.4 K, logic_mismatches 9). It
took 49.7 minutes and 159.4 CPU-minutes.

The untrimmed spread is set by the PTAT current's spread over mismatch, and
the two-point trim takes it out. The ripple shift at ss_cold is the largest
figure against its limit, 0.160 K at the row's two phases (0.148 K in the
CI run of 2a58396, before the front end's second revision). Over eight
phases it reaches 0.116, 0.179 and 0.183 K at tt, ss_cold and ff_hot
(WURL-RAMP crossings, section 4), so the review's factor of two is missed
at every corner (WURL-RAMP design failures, section 10). The sequencer's share of the supply current,
40.4 µA on VDDD against the 25 µA target of design review DR1, also holds
the comparator's second stage and the pin cells. Both stand in
`signoff/pending`.

## 3. Tools

The project needs the tools of the `chip` machine on the PATH: ngspice 45 with
d_cosim, OpenVAF, xschem, Icarus Verilog, Yosys with read_slang, Magic,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout with its Python
module (found through `$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`, the
project's sign-off command (`signoff help`). Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

## 4. Build and test

Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | netlists the leaves, draws the PTAT core, compiles the Verilog-A model of the front end, compiles the sequencer for Icarus, maps it onto sg13g2_stdcell, and runs one conversion at typical, printing the count and the reading |
| `make test` | runs pytest, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make layout-png` redraws the committed picture of the core. `make logic`
runs the sequencer's testbenches in Icarus, `make flow` runs the sequencer
through the OpenROAD flow into `build/flow/`, and `make flow-png` redraws the
committed picture of the routed block (section 7). `make crossings`
runs the checks of the plan outside CI (crossing corners, the model's SOA
warnings, supply ramp and order, eight ripple phases) into `build/crossings/`;
their results are written up in WURL-RAMP crossings. `make curves` runs the
model bench, the conversion at tt over temperature and one conversion with
its waveforms written out, and redraws the datasheet's curves in `doc/` with
`scripts/plot_curves.py`; it reads the ripple runs of `make crossings`, which
must exist. `make model-samples` runs the model bench over 100 mismatch
samples at tt and lists every sample in `build/model_samples/table.txt`.
`make startup-samples` runs the start-up bench over 16 samples at ss_cold
and ff_hot, `make startup-half-on` starts the core from half its current,
and `make power-up` converts through a 100 µs VDDA ramp in both supply
orders with the sequencer in co-simulation. Each writes its table into
`build/`, lists every run that gave no figure, and fails when one did.
Their results are written up in WURL-RAMP crossings, sections 7 and 8.
`.ci/run` installs the
Python packages, builds every view from source and calls `make test`. It fails
on SIGNOFF FAIL and prints `signoff/pending` on every run.

## 5. Bench times

The times below come from the CI run of section 2 on 8 cores, where signoff
ran several ngspice processes at once, each on one thread. A deck's time is
the wall-clock time of its run, taken from its run folder, and a command
bench's is the CPU time of its ngspice runs as it prints it (cpu_s). Other
simulations shared the machine during that run, so a run's wall-clock time
overstates its CPU time, and the rows add up to more than the whole. The
whole run took 49.2 minutes and 150.8 CPU-minutes (user and system time of
`.ci/run`, builds, pytest and both configurations included), and the second
run of section 2, at 9e8f9d7, 49.7 minutes and 159.4 CPU-minutes, within
the 200 CPU-minutes that a 2-core landing allows. Its current bench ran for
43.4 minutes.

| Bench | Runs | CPU-minutes |
|---|---|---|
| current | 1 at tt | 44.8 |
| conversion | 6 (tt also at -40, 27 and 125 °C) | 31.5 (2.6 to 10.2 each) |
| ripple | 5 a corner in series (quiet, two phases, two for the slope) | 29.5 (tt 7.3, ss_cold 18.5, ff_hot 3.7) |
| cold_conversion | 3 at once, then 1, at ss_cold | 26.3 (5.0, 6.5, 7.5 and 7.3) |
| model | 19 (3 corners, 16 samples at tt) | 20.8 (1.0 to 1.2 each) |
| agreement | 1 block deck and 3 transistor runs a corner | 5.1 (tt 1.6, ss_cold 1.8, ff_hot 1.7) |
| supply | 4 in series a corner | 4.6 |
| code_linearity | 7 a corner | 3.2 |
| comparator_delay | 2 a corner | 1.9 |
| flow | one OpenROAD flow, two threads | 1.1 |
| startup, loop, noise | 1, 2 AC, 2 op and 3 noise a corner | 1.1 together |
| logic | two Icarus testbenches | below 0.1 |
| faults of the macro | startup and trim_error at 3 corners each, logic once | 127 s wall in the run of 9e8f9d7 (10 s in that of c9aa232, where the trim fault stopped at its patch) |
| ptat_core configuration | DRC, LVS, extraction, core_loop at 3 corners | 0.3 |

The conversion bench runs at tt twice, once for the row conversion and once
for conversion_tt at 27 °C, which is the same point. Both rows are locked,
so the second run stays, at about 3.8 CPU-minutes.

The current bench simulates 14 µs of the whole circuit with the sequencer as
about 4500 equations of kit cells at transistor level, at reltol 1e-3 with a
2 ns maximum step. Its start from the operating point needs a node shunt
(WURL-RAMP design failures, sections 8 and 18). The specification's aim of
30 minutes on 8 cores is missed, because the current bench alone runs for
45 minutes on one thread. In the CI run of 65e19e6, where the current bench
stopped after 7 minutes (design failures, section 18), signoff's spec checks
took 28 minutes.

## 6. Conversion model

The conversion is modelled in Verilog-A (`model/wurl_ramp_afe.va`), compiled
by OpenVAF into `build/model/wurl_ramp_afe.osdi` (`make model`, part of
`make views`) and loaded into every simulation through `[spice] osdi`. The
model has the analog pins of wurl_ramp_afe (VDDA, VDDD, VSS, rst, trim0 to
trim4, cmp) and two inner nodes, the ramp and the comparator's lag. It has no
events: every pin is read as a smooth logic level against VDDD, and the
comparator is continuous in time.

The model's equations are listed below, with T = T_circuit + dtemp and
dT = T - 300.15 K. The instance parameter dtemp lets one run hold a whole
temperature sweep.

| Part | Equation |
|---|---|
| Ramp current | I_ramp = Σ iramp_k dT^k, k = 0 to 4, from VDDA into the ramp |
| Ramp charge | Q = C(code) V + ∫ from 0 to V of Σ swing_pq v^p dT^q dv, p = 0 to 5, q = 0 to 2 |
| Trim | C(code) = cap0 + Σ cap_bit_k b_k, b_k = (1 + tanh((V(trim_k) - VDDD/2) / 50 mV)) / 2 |
| Reset | conductance s(rst) / ron from the ramp to VSS, s() as for a trim bit, ron = 1 Ω |
| Threshold | V_th = Σ vbe_k dT^k + offset(T), k = 0 to 4 |
| Comparator | u = (1 + tanh((V_ramp - V_th) / width(T))) / 2, then tau(T) dy/dt = u - y |
| Output | V(cmp) = y · VDDD through 100 Ω |

offset, width and tau are parabolas in dT. The swing terms give the ramp
node's capacitance over its swing less its value at 0.3 V and the corner
temperature, which C(code) holds. The comparator's input capacitance rises
by about 40 fF as the ramp nears VBE, and that bump moves down the swing as
VBE falls with temperature (WURL-RAMP design failures, section 16).

### 6.1 Block figures and the fit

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
| C over the swing | code 16, ramp at 0 to 0.9 V in 0.1 V steps, at the corner temperature and at -40, 0, 40, 85, 125 °C | AC at 100 kHz |
| V_offset(T) | ramp level at the output's crossing of VDDD/2 less VBE, input swept at 0.5 mV/µs | transient at -40, 0, 40, 85, 125 °C |
| t_delay(T) | from the ramp crossing that level to the output, with the slopes of codes 0 and 31 | transient of 0.6 µs, same temperatures |
| OTA offset | V(nb) - V(na) of the core at the operating point | `.op` |

`wurl_ramp/afe_model.py` fits the coefficients by least squares: I_ramp and
VBE as quartics in dT, C(code) as cap0 plus one weight a bit, the swing as a
quintic in V with parabolic coefficients in dT, and the offset as a parabola.
A tanh of width w followed by a lag tau reaches half swing
tau · g(w / (s tau)) after a ramp of slope s crosses the threshold, where
g rises from ln 2 for a step towards 1. At each comparator temperature, tau
and w are solved from the delays at the slopes of codes 0 and 31, and then
fitted as parabolas. In this form the slower slope can lengthen the delay by
about 9 % at most, and the transistors show 12 % at tt (28.2 against
31.6 ns at -40 °C), so the two delays are met in the least-squares sense,
within about 0.4 ns.

### 6.2 Counts and trim

The bench then runs the model alone in ngspice, in one run on one thread:
an instance for every code at every temperature from -40 to 125 °C in 5 K
steps (1088 instances) and one at code 16 and 27 °C, all released by one
0.2 ns edge on rst. A count is the whole 64 MHz cycles from rst crossing
VDDD/2 to cmp crossing VDDD/2, plus the two cycles of the synchroniser. The
run takes about 12 s.

The trim follows the architecture, section 5 (Trim and reading). At 25 °C it
fits the model's count against the code over every code, keeps the code whose
fitted count is nearest 686 and the count N1 there, and at 125 °C takes N2 at
the same code. Then a = (N1 - N2) / (1/T1 - 1/T2), b = N1 - a/T1, and a
reading is T = a / (N - b). trim_error_k is the worst |reading - T| from -40 to
125 °C in 5 K steps, quantisation included. untrimmed_k reads the counts with
the design constants in `wurl_ramp/trim.py` (code 15 and a, b from the model
bench at tt without mismatch) and gives the signed error of largest size over
the same range.

The conversion equation of `wurl_ramp/model.py`,

    t = C(code) · (VBE + V_offset) / I_ramp + t_delay

with C(code) averaged over the swing at the run's temperature and the delay
interpolated in C between codes 0 and 31, is kept as the model's reference.
pytest runs the Verilog-A model in ngspice on a hand-made parameter set and
holds its ramp times within 1 ns of the equation at codes 0, 16 and 31 and
-40, 25 and 125 °C.

### 6.3 Agreement with the transistors

The agreement bench (`wurl_ramp/agreement.py`) runs the block deck and the
front end at code 16 through the same harness (`benches/agreement.sp`), one
transistor run at each of -40, 27 and 125 °C, at most two ngspice processes
at once. The ramp is released by a 0.2 ns edge through the harness's rst
driver. It fits the model, runs it at those temperatures and 4 K beside them,
and converts each difference of ramp time into K with the model's own dt/dT
there. model_error_k is the worst of the three. The locked row
model_agreement holds it at tt, and the row model_agreement_corners of the
project's own at every corner.

The table below gives the differences (model less transistors) from
`signoff sim` runs of the agreement bench at commit 2cc1e49, core extracted.

| Corner | -40 °C | 27 °C | 125 °C | model_error_k |
|---|---|---|---|---|
| tt | -1.31 ns, 0.014 K | 1.93 ns, -0.034 K | 1.75 ns, -0.052 K | 0.052 K |
| ss_cold | 6.05 ns, -0.053 K | 5.44 ns, -0.079 K | 3.39 ns, -0.083 K | 0.083 K |
| ff_hot | -1.49 ns, 0.020 K | 1.90 ns, -0.041 K | 1.22 ns, -0.045 K | 0.045 K |

The model leaves out the reset pedestal, the MIM temperature coefficient
(3.6 ppm/K) and any ramp leakage above the 0.3 V hold level, and it takes
C(code) at the corner temperature, with the swing taken at code 16 for every
code. A constant pedestal shifts the threshold like an offset and trims out.

## 7. Sequencer bench and flow

The logic bench (`wurl_ramp/logic_bench.py`) compiles two testbenches from
`benches/logic/` in Icarus (`iverilog -g2012`), each with the RTL and the
kit's cell models, because the upper count bits run on the clock from
sg13g2_lgcp_1. A behavioural front end raises cmp a set time after ramp_rst
falls and drops it when ramp_rst rises, or holds it high throughout.

The self-checking testbench compares every output with a cycle reference
model (`seq_model.sv`) half a cycle after each clock edge, the count whenever
done is high, and each finished conversion with its trip time. From the
trip, the count is floor(t · 64 MHz) + 2, saturated at 2047 with overflow,
and a comparator that rose two or more cycles ahead of the release must give
count 0 with early_trip. The testbench prints mismatches, the number of
failed checks. The reset test starts from power-up with every flop unknown
and start and cmp floating, asserts rst_n with the clock running, stopped
high, stopped low and in a conversion, and prints reset_unknowns, the number
of checks that found an output at X or Z. The bench fails when a testbench
does not compile, stops early or prints its figure other than once.

The sequences of the self-checking testbench are listed below.

| Sequence | What it exercises |
|---|---|
| Reset release and hold | 128 hold cycles after the synchronised release, with rst_n released at several clock phases |
| Start during the hold | starts seen on edges 3, 60, 126, 127, 128 (the last of the hold) and 129 after the release, one lost in the synchroniser, one held across the release |
| Start while busy | starts in the ramp reset and in the count, and a start held through a conversion |
| Back-to-back | six conversions, each started in the first idle cycle |
| First counts | trips 0.3 to 60 ns after the release (counts 2 to 5) |
| Last counts | counts 2046 and 2047 without overflow, then a trip one count later and none at all |
| rst_n in a conversion | rst_n asserted in the ramp reset, in the count and in the hold, then a whole hold and conversion |
| Comparator already high | cmp high through a whole conversion, and rising 0.5, 1.5, 2.5 and 3.5 cycles ahead of the release |
| Random | 30 conversions with trips up to 2100 cycles, random start widths and extra starts, every sixth with cmp held high |

In `signoff sim` at commit 219cccf the testbench made 223 666 checks over 68
conversions (8 flagged, 2 saturated) with no mismatch, and the reset test
made 9698 checks with no unknown output. The planted fault
`tests/faults/overflow_from_count.patch` takes overflow from the saturated
count instead of the comparator, which only a trip on the last count before
saturation shows, and must fail the logic_mismatches row. Planted at commit
d761650, it gave 9 mismatches, all on that conversion.

`flow/run_flow.sh` runs the kit's OpenROAD-flow-scripts (`$FLOW_HOME`,
platform ihp-sg13g2) on wurl_ramp_seq and writes everything under
`build/flow/`. The flow's own `make lvs` fails as installed, so the script
does not call it and LVS is left to signoff. The settings in
`flow/config.mk` and `flow/constraint.sdc` are listed below.

| Setting | Value |
|---|---|
| Clock | 15.625 ns (64 MHz), 0.1 ns uncertainty |
| Derate | 5 % (late 1.05, early 0.95) |
| Corners | slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C), hold margin 0.1 ns |
| Ports | 20 % of the period on every input and output, inputs driven by sg13g2_buf_1, 20 fF on outputs |
| Die and core | die 140.64 by 147.42 µm, core 100.32 by 102.06 µm with its corner at (20.16, 22.68) µm |
| Clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 µm |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| Tracks | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, global routing adjustment 0.3 |

The clock gate sg13g2_lgcp_1 is instantiated in the RTL, so synthesis keeps
it although the platform lists it as a cell not to use, and the clock tree
is built through it to the eight upper count bits and early_trip. The flow
bench (`wurl_ramp/flow_bench.py`) runs the script and reads each corner's
worst setup and hold slack from the finish report, where
`flow/final_report.tcl` writes them in the flow's final step, checks that
their worst agrees with the flow's own metrics, and takes the violations
from the detailed router's metrics and report.

The results of `signoff sim` at commit ca66af3 (routed layout, parasitics
extracted by the flow) are listed below.

| Figure | slow | fast |
|---|---|---|
| Setup slack | 10.851 ns | 11.773 ns |
| Hold slack | 0.387 ns | 0.097 ns |

Detailed routing ended with 0 violations. The block holds 168 cells of
2730.7 µm² besides the fill: 27 flops, the clock gate, 15 clock buffers and
inverters, 34 buffers added for timing (10 of them for hold after the clock
tree) and 91 other gates. Core and die are 10 239 and 20 733 µm².
`doc/wurl_ramp_seq_routed.png` shows the routed block.
