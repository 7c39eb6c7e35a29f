==========================================
WURL-RAMP die-temperature sensor datasheet
==========================================

1. Description
==============

WURL-RAMP is a die-temperature sensor hard macro for a power-management chip
on IHP SG13G2. A PTAT current charges a MIM ramp capacitor from ground, and a
two-stage comparator trips when the ramp reaches the VBE of a diode-connected
npn13G2 fed by a copy of the same current. A 64 MHz sequencer releases the
ramp on a clock edge and counts until the trip. The conversion time is
C·VBE/I_PTAT, so the count N goes as a/T + b with T in kelvin, and a
two-insertion trim stores a and b. No supply divider or clock sits inside the
ramp loop, so the clock sets only the quantisation.

The analog runs on sg13_hv devices from VDDA, and the sequencer and the
comparator's output stage run on sg13g2_stdcell at VDDD. The block diagram is
shown below.

.. code-block:: text

   VDDA 3.0-3.6 V                                                  VDDD 1.2 V
     |                                                                  |
   +--------------+ vbp,vbpc +------------+ ramp  +-------------+ cmp  +---------------+ count[10:0]
   | ptat_core    |--------->| ramp_gen   |------>| comparator  |----->| wurl_ramp_seq |--> done
   | Q1:Q2 = 1:8  |    |     | C0 + 5-bit |   +-->| hv PMOS in, |      | 64 MHz        |--> busy
   | rppd, OTA,   |    |     | trim, reset|   |   | 2nd stage   |      |               |--> overflow
   | start-up     |    |     | steering   |   |   | on VDDD     |      |               |--> early_trip
   +--------------+    |     +------------+   |   +-------------+      +---------------+
                       |        ^ ramp_rst    | vbe                      ^ clk rst_n start
                       +---->+------------+   |        trim[4:0] ------> ramp_gen
                             | vbe_ref    |---+
                             +------------+

The blocks are listed below.

=============  ==============================================================
Block          Content
=============  ==============================================================
ptat_core      Q1 and eight Q2 units of npn13G2, rppd string, folded-cascode
               OTA with PMOS input, cascoded hv PMOS branch sources,
               start-up, 1.0 µA a branch at 27 °C; drawn and extracted
vbe_ref        cascoded copy of 0.5 µA into one diode-connected npn13G2,
               MIM decoupling on vbe
ramp_gen       cascoded copy of 0.5 µA into C0 plus five binary MIM trim
               units with hv NMOS bottom-plate switches and ties, reset
               switch, clamp
comparator     hv PMOS input pair on VDDA, hv NMOS common source with an lv
               load on VDDD, three lv inverters
rail filters   VDDA to the four analog blocks through 10 kΩ of rppd with
               2.2 pF of MIM to VSS (vdda_f), and VDDD to the comparator's
               second stage through the same (vddd_c)
wurl_ramp_seq  reset and input synchronisers, hold, reset and count phases,
               11-bit counter whose upper eight bits run on a gated clock
=============  ==============================================================

The ramp generator steers its source current into a dump node while the ramp
is held in reset, so the reset switch carries no current at the release and
the ramp starts from a pedestal that does not depend on the switch's
resistance. A half-size dummy switch on the inverted reset takes back the
switch's charge. While a trim bit is off, a small switch ties its units'
bottom plates to the ramp, because a floating plate pulled below VSS would
recover through the reset switch across the release. The trim switches are driven from VDDA through latch level
shifters with no static current, so their resistance does not follow VDDD
ripple. A clamp holds the ramp near 1.4 V after an overflow or while VDDD is
absent.

Supply ripple between VDDA and VSS reached the core's emitter nodes by
several paths, and VDDD ripple set the instant at which the comparator's
first output inverter switched. Both are filtered at about 7 MHz inside the
macro. Every source and well biased from vbp and vbpc sits on the one rail
vdda_f, so the filter's drop (90 mV at ss_cold and 3.0 V, operating point of
the conversion bench in the CI run of 122ef4a, extracted) reaches the core
and its copies alike and does not move the reading.

2. Pins
=======

The macro's pins are listed below. Logic pins are at VDDD levels.

===========  =========  ===========  ==================================================
Pin          Direction  Domain       Function
===========  =========  ===========  ==================================================
VDDA         supply     3.0-3.6 V    analog supply
VDDD         supply     1.2 V ±10 %  sequencer and comparator output stage
VSS          ground     shared       one ground for the analog and the chip's logic
clk          input      VDDD         64 MHz count clock
rst_n        input      VDDD         asynchronous reset, active low
start        input      VDDD         conversion request, rising edge
trim[4:0]    input      VDDD         ramp capacitor code, static during a conversion
count[10:0]  output     VDDD         clock cycles from ramp release to the trip
done         output     VDDD         count valid, held until the next start
busy         output     VDDD         reset, hold, and a conversion in progress
overflow     output     VDDD         no trip within 2047 cycles, count saturated
early_trip   output     VDDD         comparator already high at the ramp release
===========  =========  ===========  ==================================================

The trim code goes from the pins straight to the ramp generator's switches.
It is not registered, so it must be static from the start edge until done
rises.

3. Operating conditions
=======================

The macro is specified over the conditions below.

===========================  ===============  ====================================
Parameter                    Range            Note
===========================  ===============  ====================================
VDDA                         3.0 to 3.6 V     sg13_hv devices
VDDD                         1.08 to 1.32 V   sg13g2_stdcell
Die temperature              -40 to 125 °C
clk                          64 MHz           one LSB is 15.625 ns
rst_n low after VDDA rises   5 µs or more     with VDDA within 3.0 to 3.6 V, from the end of its ramp; ramps of 1 to 20 µs and of 100 µs were run
===========================  ===============  ====================================

The sign-off corners are listed below. The slow and fast corners also move
the resistors, the MIM capacitors and the npn13G2 to their worst and best
cases.

=========  ====  ===========  =======  ======  ======
Corner     MOS   Passives     Temp     VDDA    VDDD
=========  ====  ===========  =======  ======  ======
tt         tt    typical      27 °C    3.3 V   1.2 V
ss_cold    ss    wcs          -40 °C   3.0 V   1.08 V
ff_hot     ff    bcs          125 °C   3.6 V   1.32 V
=========  ====  ===========  =======  ======  ======

4. Sequencer timing and status outputs
======================================

rst_n is asserted asynchronously and released through a two-stage
synchroniser. While rst_n is low and after its release busy is high, and the
ramp is held in reset for 128 cycles (2 µs) from the synchronised release, so
the threshold node can settle. start and the comparator output each pass a
two-stage synchroniser, so a start edge is seen three clock edges after it
arrives. A start edge seen during the hold is latched and runs when the hold
ends. A start pulse that ends within two edges of rst_n rising is lost, as
one while rst_n is low is, and a start held high across the release runs.

A start edge while the sequencer is idle clears done, overflow and
early_trip and begins 64 cycles of ramp reset (1 µs). ramp_rst then falls on
a clock edge, which is the release, and the counter runs until the
synchronised comparator output is high. On that edge the count is held,
ramp_rst rises, done is set and busy falls. If no trip comes, the count
saturates at 2047, overflow is set and the ramp is reset. A start while busy
is ignored, and rst_n low aborts a conversion with the ramp held at ground.

The phases are listed below.

=========  ===========  ========  ===========================================
Phase      Length       busy      ramp_rst
=========  ===========  ========  ===========================================
hold       128 cycles   high      high
idle       until start  low       high
reset      64 cycles    high      high
count      to the trip  high      low
=========  ===========  ========  ===========================================

With a trip time t from the release, the count is

.. math::

   N = \lfloor t \cdot 64\,\mathrm{MHz} \rfloor + 2

where the two cycles are the comparator's synchroniser.

The status outputs are listed below. Each is valid while done is high and is
cleared by the next start.

==========  =========================================================  ====================
Output      Set when                                                   Count
==========  =========================================================  ====================
overflow    the count reaches 2047 with no trip                        2047
early_trip  the synchronised comparator is high in the last cycle of   0, not a reading
            the ramp reset, so the ramp was never below the threshold
==========  =========================================================  ====================

early_trip samples the synchronised comparator on the release edge, which
holds the comparator as it stood two cycles before. A flagged conversion
ends with count 0, done high and overflow low, which would read as about
500 °C with the typical coefficients. A comparator that rises within the
last two cycles of the reset gives count 0 or 1 without the flag. No ramp at
any corner or code trips within 100 counts of the release, so a count below
2 is never a reading and must be discarded with or without the flag.

5. Trim procedure
=================

The trim takes two insertions, the first at T1 = 25 °C and the second at
T2 = 125 °C. At each insertion the macro converts at a set of codes, and the
counts are fitted as a straight line in the code. Production and the model
bench use every code.

1. At T1, choose the code whose fitted count is nearest 686 and store it,
   with the fitted count N1 at that code.
2. At T2, convert at the same set of codes and store the fitted count N2 at
   the stored code.
3. Compute the slope and offset, with T in kelvin:

.. math::

   a = \frac{N_1 - N_2}{1/T_1 - 1/T_2}, \qquad b = N_1 - \frac{a}{T_1}

A reading is then

.. math::

   T = \frac{a}{N - b}

After the trim the error is mostly one systematic bow, the curvature of VBE
that a/T + b leaves, of the same shape at every corner and sample. A reading
can take a fixed correction for it, with no third insertion:

.. math::

   T_c = T - (T - 25)(T - 125)(k_1 + k_2 T)

with T in °C, k1 = 5.1416e-5 per K and k2 = 3.2427e-7 per K². The correction is
zero at both insertion temperatures. k1 and k2 were fitted to the reading
errors of the model bench at tt without mismatch, from its ramp times
before quantisation (``wurl_ramp.trim``). The plain two-point reading is the
one that the specification's rows judge.

The code span of 0 to 31 covers C from 0.52 to 1.45 of its value at code 16
in steps of about 3.1 %, against the 0.83 to 1.26 that the wcs and bcs
corners need. The unit is sized for the PTAT current's mismatch, about 5 %
(1 σ) from the npn13G2 area drawn per instance. The model bench picks codes
14, 8 and 21 at tt, ss_cold and ff_hot, and ``make trim-samples`` lists the
codes of 16 mismatch samples at each corner, with at least two codes left at
either end (WURL-RAMP crossings, section 10).

6. Electrical characteristics
=============================

Every figure below comes from the CI run of commit c9aa232 on a clean clone
(``.ci/run``, which calls ``signoff run`` on both configurations), on the
design before the larger trim unit, the redrawn core and the rail filters.
The CI run of 4eec024 on the present design is summarised in the README's
results, and this table is not yet brought up to it, except for the startup
row. The
View column says what was simulated: extracted is the whole circuit or its
front end with the PTAT core as its extracted netlist (capacitance only) and
the other leaves as schematics, model is the Verilog-A model fitted to block
runs of the same corner and sample, logic is the sequencer's RTL in Icarus,
and routed is the sequencer after the OpenROAD flow, timed with the flow's
own parasitics. Rows marked own are the project's, and stretch rows gate
nothing. The corners are those of section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 18 10

   * - Row
     - Limit
     - Figure
     - Corner
     - View
   * - conversion, count against trip
     - ≤ 1 LSB
     - 0 LSB (counts 690, 1228, 332)
     - tt, ss_cold, ff_hot
     - extracted
   * - conversion_tt, count against trip
     - ≤ 1 LSB
     - 0 LSB (counts 1013, 690, 411)
     - tt at -40, 27, 125 °C
     - extracted
   * - conversion_time_cold
     - ≤ 20 µs
     - 16.54 µs (code 6)
     - ss_cold
     - extracted
   * - supply_current
     - ≤ 60 µA
     - 52.28 µA (VDDA 11.91, VDDD 40.37)
     - tt
     - extracted
   * - supply_shift, 3.0 to 3.6 V
     - ≤ 0.3 K
     - 0.0000, 0.0009, 0.0011 K
     - tt, ss_cold, ff_hot
     - extracted
   * - ripple_shift, worst of two phases
     - ≤ 0.2 K
     - 0.116, 0.160, 0.077 K
     - tt, ss_cold, ff_hot
     - extracted
   * - startup, worst of VDDA ramps of 1, 3, 5, 10 and 20 µs
     - ≤ 5 µs
     - 3.25, 4.31, 2.85 µs (signoff sim of the startup bench on 32f3122,
       on the present core)
     - tt, ss_cold, ff_hot
     - extracted
   * - ota_phase_margin
     - ≥ 55°
     - 65.2, 65.6, 65.4°
     - tt, ss_cold, ff_hot
     - extracted
   * - core_phase_margin, core alone
     - ≥ 55°
     - 64.9 to 65.3°
     - tt, ss_cold, ff_hot
     - extracted
   * - noise, one conversion (stretch)
     - ≤ 0.1 K
     - 0.065, 0.046, 0.094 K
     - tt, ss_cold, ff_hot
     - extracted, estimate
   * - trim_error
     - ≤ 1.5 K
     - 0.425, 0.481, 0.338 K (codes 15, 6, 27)
     - tt, ss_cold, ff_hot
     - model
   * - trim_error_mismatch, worst of 16
     - ≤ 1.5 K
     - 0.861 K (0.310 to 0.861)
     - tt
     - model
   * - trim_error_stretch (stretch)
     - ≤ 1.0 K
     - 0.425, 0.481, 0.338 K
     - tt, ss_cold, ff_hot
     - model
   * - untrimmed_spread, 3σ of 16 (stretch)
     - ±5 K
     - -32.7 to 32.7 K, missed
     - tt
     - model
   * - ota_offset, σ of 16 (stretch)
     - ≤ 0.4 mV
     - 0.313 mV
     - tt
     - extracted
   * - model_agreement
     - ≤ 0.3 K
     - 0.042 K
     - tt at -40, 27, 125 °C
     - model and extracted
   * - model_agreement_corners (own)
     - ≤ 0.3 K
     - 0.042, 0.072, 0.057 K
     - tt, ss_cold, ff_hot
     - model and extracted
   * - comparator_delay (own)
     - ≤ 40 ns
     - 26.0, 26.9, 26.5 ns
     - tt, ss_cold, ff_hot
     - extracted
   * - comparator_delay_spread (own)
     - ≤ 20 ns
     - 2.1, 5.4, 0.7 ns
     - tt, ss_cold, ff_hot
     - extracted
   * - code_linearity (own)
     - ≤ 0.05 %
     - 0.0002, 0.0000, 0.0027 %
     - tt, ss_cold, ff_hot
     - extracted
   * - trim_error_corrected (own, stretch)
     - ≤ 0.5 K
     - 0.199, 0.230, 0.179 K
     - tt, ss_cold, ff_hot
     - model
   * - trim_error_corrected_mismatch, worst of 16 (own, stretch)
     - ≤ 0.5 K
     - 0.452 K (0.179 to 0.452)
     - tt
     - model
   * - logic_mismatches
     - 0
     - 0 of 223 666 checks
     - RTL
     - logic
   * - logic_reset_unknowns
     - 0
     - 0 of 9698 checks
     - RTL
     - logic
   * - flow_setup_slack
     - ≥ 0 ns
     - 10.851 ns (slow), 11.773 ns (fast)
     - slow, fast, 5 % derate
     - routed
   * - flow_hold_slack
     - ≥ 0 ns
     - 0.387 ns (slow), 0.097 ns (fast)
     - slow, fast, 5 % derate
     - routed
   * - flow_violations
     - 0
     - 0
     - detailed route
     - routed

7. Typical curves
=================

The curves below are drawn by ``scripts/plot_curves.py`` through
``make curves``, from ``signoff sim`` runs that the target names: the model
bench at the three corners and with 16 mismatch samples at tt, the
conversion bench at tt and -40, 27 and 125 °C, and one conversion at tt with
its waveforms written out. The ripple curve reads the eight-phase runs of
the ripple_phases bench of ``make crossings``, run at each corner on the
design of commit c9aa232. This set was made by running the target's
commands in turn on commit 7e9bebc, whose design is that of c9aa232. Each PNG names its runs under the curve.
The curves were not redrawn for the larger trim unit and the rail filters of
section 1, so they show the earlier design, whose codes were 15, 6 and 27;
``make curves`` now reads the tables of ``make ripple-phases``, which has
not yet run in full on the present design.

.. figure:: curve_trim_error.png
   :width: 80 %

   Reading error after the two-point trim against temperature, from the
   Verilog-A model fitted to block runs of each corner and sample (model).
   The dashed lines are the ±1.5 K limit.

.. figure:: curve_count.png
   :width: 80 %

   Count against temperature at the trimmed code of each corner (model),
   with the counts of whole-circuit conversions at tt and code 16
   (extracted).

.. figure:: curve_conversion.png
   :width: 80 %

   One conversion at tt and 27 °C (extracted): the end of the hold, the
   start at 2.4 µs, 64 cycles of ramp reset, the ramp against the threshold,
   the comparator's trip and the count.

.. figure:: curve_ripple_phase.png
   :width: 80 %

   Reading shift under the 100 mV, 50 MHz supply ripple against its phase
   at the ramp release, eight phases at each corner (extracted). The dashed
   line is the 0.2 K limit.

8. Area
=======

Only the PTAT core and the sequencer are laid out. The areas below are the
bounding box of the core's GDS from ``make layout``, the sequencer's block
from ``make flow``, and the MIM capacitors of the two leaves not yet drawn,
summed from their schematic sizes.

=================================  ============  ================================
Part                               Area          Source
=================================  ============  ================================
ptat_core, drawn                   16 928 µm²    159.5 by 106.1 µm, GDS
wurl_ramp_seq, routed block        20 733 µm²    140.64 by 147.42 µm die, flow
wurl_ramp_seq, cells               2 731 µm²     168 cells without fill, flow
ramp_gen MIM, C0 and trim units    8 400 µm²     schematic sizes
vbe_ref MIM                        666 µm²       schematic sizes
rail filters' MIM                  2 916 µm²     front-end netlist sizes
=================================  ============  ================================

The routed block is larger than its cells need, because the flow's power
ring wants a core of 100 µm or more. Placed beside the analog in the macro,
the sequencer's cells take about 2 700 µm², so the parts above add to about
31 600 µm² with the cells alone and 49 600 µm² with the routed block. The
wiring between the blocks, the devices of ramp_gen, vbe_ref and the
comparator, and the filters' resistors are not included, so neither sum is
the macro's area.

9. Layout
=========

The PTAT core is drawn by ``layout/ptat_core.tcl`` in Magic. Q2's eight
units surround Q1 in a 3 by 3 array. The halves of the resistor string are
placed mirrored about the array, and every rppd unit has a dummy tied to VSS
on each side. The OTA's input pair and the branch sources are in common
centroid. Each sink (MN1, MN2) is drawn as two units of half its width,
stacked in the order A B B A, and each load (MLA, MLB) as two such units in a
cross-coupled quad. Substrate ties lie within 20 µm of every N+ region. The
drawing passes the kit's DRC and matches its schematic in LVS (83 devices,
with the units of a split device merged).

The whole-circuit figures of section 6 were taken with the extracted netlist
of this drawing.

.. figure:: ptat_core_layout.png
   :width: 80 %

   PTAT core as drawn (``make layout-png``).

The sequencer is placed and routed by the kit's OpenROAD flow
(``flow/run_flow.sh``) with the slow and fast Liberty corners and a 5 %
derate. The clock tree is built through the clock gate of the upper count
bits, and the routed block has no routing violation. The flow's own LVS
target fails as installed and is not run, so the routed sequencer has no LVS
in this project.

.. figure:: wurl_ramp_seq_routed.png
   :width: 60 %

   Sequencer after detailed routing (``make flow-png``).

10. Caveats
===========

The figures of this datasheet hold under the conditions below.

1. The npn13G2 model card states a valid VBE of 0.65 to 0.96 V and was
   measured at 27 °C only. The threshold sits at 0.51 to 0.74 V over the
   range, so every accuracy figure rests on the card's VBIC temperature laws
   and not on measured silicon.
2. Only the PTAT core is drawn. vbe_ref, ramp_gen and the comparator are
   simulated from their schematics with estimated wire loads, the rail
   filters from the front end's netlist, and the extraction of the core
   holds capacitance only, with no wire resistance.
3. ngspice has no periodic noise analysis and its devices are silent in a
   transient, so the noise figure is an estimate from .noise runs of the
   front end, integrated over one conversion. The comparator's share is its
   output noise at its own trip point, with every load in place, integrated
   over the band of its transfer and referred to its input through its
   low-frequency gain.
4. The Verilog-A model leaves out the reset pedestal, the MIM capacitors'
   temperature coefficient and ramp leakage, so the trim figures of the
   model rows leave them out too. The agreement rows compare the model's
   trip time with the transistors', which hold all three.
5. A comparator that rises within the last two cycles of the ramp reset
   gives a count of 0 or 1 without early_trip. No ramp trips that early at
   any corner, so a count below 2 is never a reading and must be discarded.
6. A start pulse that ends within two clock edges of rst_n rising is lost,
   as is one while rst_n is low.
7. The routed sequencer is not checked by LVS (section 9), and the macro's
   top level is not drawn.

The checks below were skipped or are unmet, with their reasons. All but
the sequencer's LVS, which the flow leaves to sign-off, also stand in the
project's pending list.

=============================  ===============================================
Item                           Reason
=============================  ===============================================
Sequencer current target       DR1 of the design review asks for 25 µA from
                               VDDD; I(VDDD) was 40.4 µA at c9aa232, which
                               also holds the comparator's second stage and
                               the pin cells
Ripple margin                  the review asks for half the 0.2 K limit
                               over sixteen phases at each corner's own
                               code; with the rail filters the phases run
                               give 0.035, 0.013 and 0.057 K at tt, ss_cold
                               and ff_hot, but the sixteen phases were not
                               run on this design
supply_current                 not measured: the current bench stops on
                               "timestep too small" at a clock edge on this
                               front end; 52.28 µA at c9aa232
Start-up target                the plan's 2 µs is not reached (2.85 to
                               4.31 µs, worst of VDDA ramps of 1 to 20 µs);
                               the startup row's 5 µs is met for those
                               ramps
untrimmed_spread (stretch)     32.7 K against ±5 K; the PTAT current's
                               mismatch sets it, and the trim takes it out
Own rule check                 LU.b and the wide-metal spacing are judged by
                               the kit's DRC deck alone, with no own script
Sequencer LVS                  the flow's LVS target fails as installed
=============================  ===============================================
