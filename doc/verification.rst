==========================================
WURL-RAMP model and sequencer verification
==========================================

The front end has a Verilog-A model that the accuracy rows run on, and the
sequencer has its own testbenches and an OpenROAD flow. Both are described
below, with the benches that fit, compare and check them.

1. Conversion model
===================

The conversion is modelled in Verilog-A (``model/wurl_ramp_afe.va``), compiled
by OpenVAF into ``build/model/wurl_ramp_afe.osdi`` (``make model``, part of
``make views``) and loaded into every simulation through ``[spice] osdi``. The
model has the analog pins of wurl_ramp_afe (VDDA, VDDD, VSS, rst, trim0 to
trim4, cmp) and two inner nodes, the ramp and the comparator's lag. It has no
events: every pin is read as a smooth logic level against VDDD, and the
comparator is continuous in time.

The model's equations are listed below, with T = T_circuit + dtemp and
dT = T - 300.15 K. The instance parameter dtemp lets one run hold a whole
temperature sweep.

============  ====================================================================================
Part          Equation
============  ====================================================================================
Ramp current  I_ramp = Σ iramp_k dT^k, k = 0 to 4, from VDDA into the ramp
Ramp charge   Q = C(code) V + ∫ from 0 to V of Σ swing_pq v^p dT^q dv, p = 0 to 5, q = 0 to 2
Trim          C(code) = cap0 + Σ cap_bit_k b_k, b_k = (1 + tanh((V(trim_k) - VDDD/2) / 50 mV)) / 2
Reset         conductance s(rst) / ron from the ramp to VSS, s() as for a trim bit, ron = 1 Ω
Threshold     V_th = Σ vbe_k dT^k + offset(T), k = 0 to 4
Comparator    u = (1 + tanh((V_ramp - V_th) / width(T))) / 2, then tau(T) dy/dt = u - y
Output        V(cmp) = y · VDDD through 100 Ω
============  ====================================================================================

offset, width and tau are parabolas in dT. The swing terms give the ramp
node's capacitance over its swing less its value at 0.3 V and the corner
temperature, which C(code) holds. The comparator's input capacitance rises
by about 40 fF as the ramp nears VBE, and that bump moves down the swing as
VBE falls with temperature (WURL-RAMP design failures, section 16).

1.1. Block figures and the fit
------------------------------

The model bench (``wurl_ramp/model_bench.py``) runs one ngspice deck,
``benches/model_blocks.sp``, on the whole front end with its kit-cell drivers
and load, at one corner or mismatch sample. One deck keeps every figure on
the same mismatch draw. The ramp is released and held through a 1 Ω sense
resistor, and the figures below are taken from the blocks in place.

================  ===================================================================================================  ======================================
Figure            How it is taken                                                                                      Where
================  ===================================================================================================  ======================================
I_ramp(T)         ramp_gen's own current into the ramp held at 0.3 V, -40 to 125 °C in 5 K steps                       ``.dc temp``
VBE(T)            vbe_ref's own diode, same sweep                                                                      ``.dc temp``
C(code)           ramp node at 0.3 V, all 32 codes, corner temperature                                                 AC at 100 kHz
C over the swing  code 16, ramp at 0 to 0.9 V in 0.1 V steps, at the corner temperature and at -40, 0, 40, 85, 125 °C  AC at 100 kHz
V_offset(T)       ramp level at the output's crossing of VDDD/2 less VBE, input swept at 0.5 mV/µs                     transient at -40, 0, 40, 85, 125 °C
t_delay(T)        from the ramp crossing that level to the output, with the slopes of codes 0 and 31                   transient of 0.6 µs, same temperatures
OTA offset        V(nb) - V(na) of the core at the operating point                                                     ``.op``
================  ===================================================================================================  ======================================

``wurl_ramp/afe_model.py`` fits the coefficients by least squares: I_ramp and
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

1.2. Counts and trim
--------------------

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
the design constants in ``wurl_ramp/trim.py`` (code 14 and a, b from the model
bench at tt without mismatch) and gives the signed error of largest size over
the same range.

The conversion equation of ``wurl_ramp/model.py`` is kept as the model's
reference::

    t = C(code) · (VBE + V_offset) / I_ramp + t_delay

C(code) is averaged over the swing at the run's temperature, and the delay
is interpolated in C between codes 0 and 31.
pytest runs the Verilog-A model in ngspice on a hand-made parameter set and
holds its ramp times within 1 ns of the equation at codes 0, 16 and 31 and
-40, 25 and 125 °C.

1.3. Agreement with the transistors
-----------------------------------

The agreement bench (``wurl_ramp/agreement.py``) runs the block deck and the
front end at code 16 through the same harness (``benches/agreement.sp``), one
transistor run at each of -40, 27 and 125 °C, at most two ngspice processes
at once. The ramp is released by a 0.2 ns edge through the harness's rst
driver. It fits the model, runs it at those temperatures and 4 K beside them,
and converts each difference of ramp time into K with the model's own dt/dT
there. model_error_k is the worst of the three. The locked row
model_agreement holds it at tt, and the row model_agreement_corners of the
project's own at every corner.

The table below gives the differences (model less transistors) from
``signoff sim`` runs of the agreement bench at commit 2cc1e49, core extracted.

=======  =================  =================  =================  =============
Corner   -40 °C             27 °C              125 °C             model_error_k
=======  =================  =================  =================  =============
tt       -1.31 ns, 0.014 K  1.93 ns, -0.034 K  1.75 ns, -0.052 K  0.052 K
ss_cold  6.05 ns, -0.053 K  5.44 ns, -0.079 K  3.39 ns, -0.083 K  0.083 K
ff_hot   -1.49 ns, 0.020 K  1.90 ns, -0.041 K  1.22 ns, -0.045 K  0.045 K
=======  =================  =================  =================  =============

The model leaves out the reset pedestal, the MIM temperature coefficient
(3.6 ppm/K) and any ramp leakage above the 0.3 V hold level, and it takes
C(code) at the corner temperature, with the swing taken at code 16 for every
code. A constant pedestal shifts the threshold like an offset and trims out.

2. Sequencer bench and flow
===========================

The logic bench (``wurl_ramp/logic_bench.py``) compiles two testbenches from
``benches/logic/`` in Icarus (``iverilog -g2012``), each with the RTL and the
kit's cell models, because the upper count bits run on the clock from
sg13g2_lgcp_1. A behavioural front end raises cmp a set time after ramp_rst
falls and drops it when ramp_rst rises, or holds it high throughout.

The self-checking testbench compares every output with a cycle reference
model (``seq_model.sv``) half a cycle after each clock edge, the count whenever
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

=======================  =====================================================================================================================================================
Sequence                 What it exercises
=======================  =====================================================================================================================================================
Reset release and hold   128 hold cycles after the synchronised release, with rst_n released at several clock phases
Start during the hold    starts seen on edges 3, 60, 126, 127, 128 (the last of the hold) and 129 after the release, one lost in the synchroniser, one held across the release
Start while busy         starts in the ramp reset and in the count, and a start held through a conversion
Back-to-back             six conversions, each started in the first idle cycle
First counts             trips 0.3 to 60 ns after the release (counts 2 to 5)
Last counts              counts 2046 and 2047 without overflow, then a trip one count later and none at all
rst_n in a conversion    rst_n asserted in the ramp reset, in the count and in the hold, then a whole hold and conversion
Comparator already high  cmp high through a whole conversion, and rising 0.5, 1.5, 2.5 and 3.5 cycles ahead of the release
Random                   30 conversions with trips up to 2100 cycles, random start widths and extra starts, every sixth with cmp held high
=======================  =====================================================================================================================================================

In ``signoff sim`` at commit 219cccf the testbench made 223 666 checks over 68
conversions (8 flagged, 2 saturated) with no mismatch, and the reset test
made 9698 checks with no unknown output. The planted fault
``tests/faults/overflow_from_count.patch`` takes overflow from the saturated
count instead of the comparator, which only a trip on the last count before
saturation shows, and must fail the logic_mismatches row. Planted at commit
d761650, it gave 9 mismatches, all on that conversion.

``flow/run_flow.sh`` runs the kit's OpenROAD-flow-scripts (``$FLOW_HOME``,
platform ihp-sg13g2) on wurl_ramp_seq and writes everything under
``build/flow/``. The flow's own ``make lvs`` fails as installed, so the script
does not call it and LVS is left to signoff. The settings in
``flow/config.mk`` and ``flow/constraint.sdc`` are listed below.

============  =============================================================================================
Setting       Value
============  =============================================================================================
Clock         15.625 ns (64 MHz), 0.1 ns uncertainty
Derate        5 % (late 1.05, early 0.95)
Corners       slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C), hold margin 0.1 ns
Ports         20 % of the period on every input and output, inputs driven by sg13g2_buf_1, 20 fF on outputs
Die and core  die 140.64 by 147.42 µm, core 100.32 by 102.06 µm with its corner at (20.16, 22.68) µm
Clock tree    CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 µm
Fill          sg13g2_fill_1 and sg13g2_fill_2, no decap cells
Tracks        0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, global routing adjustment 0.3
============  =============================================================================================

The clock gate sg13g2_lgcp_1 is instantiated in the RTL, so synthesis keeps
it although the platform lists it as a cell not to use, and the clock tree
is built through it to the eight upper count bits and early_trip. The flow
bench (``wurl_ramp/flow_bench.py``) runs the script and reads each corner's
worst setup and hold slack from the finish report, where
``flow/final_report.tcl`` writes them in the flow's final step, checks that
their worst agrees with the flow's own metrics, and takes the violations
from the detailed router's metrics and report.

The results of ``signoff sim`` at commit ca66af3 (routed layout, parasitics
extracted by the flow) are listed below.

===========  =========  =========
Figure       slow       fast
===========  =========  =========
Setup slack  10.851 ns  11.773 ns
Hold slack   0.387 ns   0.097 ns
===========  =========  =========
