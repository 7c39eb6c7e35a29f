=============================
WURL-RAMP design review table
=============================

1. Review of the plan
=====================

The plan was reviewed before any circuit existed, by reading it against the
kit's model cards and Liberty, with hand calculations for every case. The
table below keeps each finding with its severity, the fix taken into the plan
and what covers it now. A bench or row named here is in
``signoff/wurl_ramp.toml`` unless it is marked as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - The current row took the analog alone. A sequencer of 20 to 34 flops
       at 64 MHz draws 37 to 62 uA by the kit's Liberty, so the macro could
       exceed 60 uA while the row read 13 uA.
     - blocking
     - The row takes I(VDDA) + I(VDDD) from start to done with the
       synthesised sequencer as kit cells at transistor level. Only the
       synchronisers, state, flags and three low count bits run at full
       rate; the upper eight bits go through one kit clock gate.
     - supply_current row, current bench
   * - DR2
     - The supply budget was set at 125 C and left out the core. At ss_cold
       a 1 GOhm ramp source costs 0.27 K and an OTA with 70 dB rejection
       0.74 K.
     - blocking
     - Budgets at ss_cold: ramp source above 5.6 GOhm, OTA offset change
       within 13 uV, comparator offset change within 0.2 mV.
     - supply_shift row at every corner, supply bench
   * - DR3
     - The error budget left out the copy mismatch of the ramp and
       threshold mirrors, which does not trim out.
     - serious
     - Source units of 225 um2 (sigma 0.3 mV), OTA pair of 450 um2, sinks
       of 504 um2. Insertion counts fitted over codes.
     - trim_error_mismatch row, model bench with 16 samples at tt, I_ramp
       from ramp_gen's own current in each sample; 100 samples outside CI
       reach 0.861 K, every one with its figures (WURL-RAMP crossings,
       section 7)
   * - DR4
     - The ripple target equalled the whole 0.2 K limit at 125 C.
     - serious
     - Target 3.3 ns, 0.26 mV at the trip, shared between the VDDA-VSS and
       VDDD-VSS paths. The first cut missed it through the OTA tail, see the
       design failures, section 3.
     - ripple_shift row at every corner, ripple bench
   * - DR5
     - The reset pedestal I_ramp x Ron moved with VDDD-VSS droop by about
       12 ns at ss_cold.
     - serious
     - Steering alone did not meet the targets: at ss_cold the pedestal
       was 0.41 mV and moved by 0.25 mV for a 0.2 V drop of VDDD, because
       the off trim units' floating bottom plates recovered through the
       reset switch across the release. Each off plate is now tied to the
       ramp, and the pedestal is -0.093 mV, moving by 0.005 mV (section 6,
       R3.4; WURL-RAMP crossings, section 6). The conversion bench prints
       pedestal_mv.
     - ripple_shift row; pedestal_mv of the conversion bench; runs at VDDD
       1.08 and 0.88 V outside CI
   * - DR6
     - No CI time budget, and a seven-run serial trim search.
     - serious
     - The trim fits a line over codes 0, 16 and 31, which run at once, then
       one cold run. Benches print their figures and the README keeps their
       times.
     - cold_conversion bench
   * - DR7
     - hv devices beyond the model's SOA table, a runaway ramp after an
       overflow, and the idle ramp mirror holding 3.3 V across one device.
     - blocking
     - A ramp clamp below 1.6 V, cascode bias splitting VDDA, input-pair
       wells at their tails. The 1.6 V junction limit cannot hold for a
       PMOS with its well at VDDA, which the kit's own 3.3 V cells also
       break, so it is listed as a kit inconsistency.
     - SWSOA = 1 runs at ff_hot outside CI (WURL-RAMP crossings, section 5)
   * - DR8
     - "Within 1 % of final" passes a core that never starts and one whose
       start-up never lets go.
     - serious
     - startup_us is the last exit from 1 % of a reference taken from an
       operating point of the same deck and draw, and the bench prints
       1000 us unless the current ends within 2 % of it and the start-up
       branch carries below 0.05 % (DR17 in section 6).
     - startup row at every corner; the planted start-up fault; the
       half-on start, released and held, outside CI (WURL-RAMP crossings,
       section 8)
   * - DR9
     - A hold counted from rst_n did not cover a late VDDA, and an unbounded
       vbe capacitor outgrew the hold.
     - serious
     - rst_n must stay low until VDDA has been in range for 5 us; a 128-cycle
       hold; 1.0 to 1.5 pF on vbe.
     - conversion bench releases rst_n 6 us after VDDA; start-up with a
       100 us VDDA ramp and with VDDD 100 us late, and starts every 2 us
       through the whole circuit during a 100 us VDDA ramp in both supply
       orders, outside CI (WURL-RAMP crossings, sections 3 and 8)
   * - DR10
     - A start during the hold was dropped, and rst_n release was not
       synchronised.
     - serious
     - busy from reset release through the hold, a latched start run at
       its end, and a reset synchroniser.
     - logic_mismatches row, logic bench: a start seen on edge 3, 60, 126,
       127, 128 and 129 after the synchronised release, one lost in the
       synchroniser, a start held across the release, and releases at
       several clock phases
   * - DR11
     - Slope runs at T + 2 K left the kit's range at the corners, and the
       npn13G2 card was measured at 27 C only.
     - minor
     - One-sided slope runs 4 K apart at the range ends.
     - pytest: the slope helper refuses temperatures outside -40 to 125 C
   * - DR12
     - The ramp table did not match the kit's npn13G2.
     - minor
     - Table recomputed from the VBIC card and rppd coefficients.
     - conversion_tt prints count at -40, 27 and 125 C
   * - DR13
     - The specification asks for an own script measuring LU.b and the
       wide-metal spacing.
     - minor
     - Not built. signoff's drc check runs the kit's deck, which holds both
       rules, and the project writes no second checker for what it judges.
     - listed in signoff/pending as own_rule_check

2. Second review of the plan
============================

A second reading of the plan raised the two cases below. Each was checked
with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2.1
     - A comparator delay that drifts over temperature at the slow or fast
       corner is not trimmed out, and no row saw it: the conversion row
       compares the count with the same late trip, the shift rows take
       differences, and agreement is judged at tt only.
     - serious
     - The comparator's delay is held at every corner by two rows of the
       project's own, the worst delay at -40 and 125 C (at most 40 ns) and
       its change over that range (at most 20 ns). At ss_cold the first cut
       gives 35.7 ns and 4.5 ns. The model bench takes the offset and the
       delay at the ramp slopes of codes 0 and 31 at five temperatures from
       -40 to 125 C, at every corner.
     - comparator_delay and comparator_delay_spread rows; trim_error row
       through the model bench; model_agreement_corners row (section 4)
   * - R2.2
     - An off trim bit still loads the ramp through its switch, so a
       straight line fitted over the codes misstates C at the chosen code.
       With 14 fF a bit the stored counts are 0.26 % low, about 0.5 K.
     - serious
     - Each bit is 2^k copies of one unit cell (capacitor and switch), so
       parasitics scale with the weight. The worst residual of C(code) from
       a straight line over codes 0, 1, 2, 4, 8, 16 and 31 is held at
       0.05 % at every corner, and the first cut gives 0.0027 % at ff_hot.
       The model bench takes C(code) for all 32 codes from AC runs of the
       front end and adds the ramp node's excess capacitance over its swing.
     - code_linearity row; trim_error row through the model bench, whose
       ratios C(0)/C(16) and C(31)/C(16) agree with the code_linearity
       transient at tt to 1e-4

3. Review of the first cut
==========================

The first cut was reviewed at the state in which it first passed CI. The
review read the four leaf netlists, the benches, the sequencer and the pending
list, ran CI on a clean clone, and ran DC and transient checks of its own. It
found no circuit fault. Ramp-node leakage stays below 3.1e-4 of I_ramp (ff,
125 C), the ramp and threshold copies match within about 1 ppm, and the
comparator's input stage keeps its headroom at ss, -40 C and 3.0 V. The cases
below were found and fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - FC1
     - The current bench drove the clock input straight from an ideal
       source, with no source impedance and no line.
     - minor
     - Every bench pin is fed through its driver's resistance into its
       line's capacitance: the clock through 500 ohm into 40 fF, the other
       logic pins through 1 kOhm into 20 fF of the kit's cparasitic. The
       current bench then needed a node shunt for its operating point, see
       the design failures, section 8.
     - current, conversion and cold_conversion benches, and every bench on
       the front-end harness
   * - FC2
     - Start-up at ss_cold was 4.85 us against the 5 us limit, and a drawn
       core adds capacitance on every node of the loop.
     - serious
     - While the injector runs, two devices precharge the fold cascode bias
       and the load mirror. The injector is half as wide, the comparator's
       tail sources are small, and on the drawn core the load mirror is
       faster and the OTA bias higher. On the extracted core start-up is
       2.33, 3.03 and 2.34 us at tt, ss_cold and ff_hot (startup bench). The
       2 us target is not reached. The loop's own settling, with a time
       constant near 0.85 us, and the tail precharge at ss_cold set the rest,
       see the design failures, sections 6 and 7.
     - startup row at every corner, on the extracted core
   * - FC3
     - The start-up bench's check that the start-up branch ends below
       0.05 % of the core current left out MST, the tail precharge.
     - serious
     - The check sums every device that sux or its inverse sxb drives (MSI,
       MSV, MSF, MST, MSC, MSM and MSL), read from replicas held at their
       terminal voltages because the extracted core numbers its devices anew.
     - startup row; the planted start-up fault
   * - FC4
     - The conversion bench ran tt at 27 C twice, once for the row
       conversion and once for conversion_tt.
     - minor
     - Both rows are locked, and signoff runs a bench once for each row's
       conditions, so the second run stays and is listed as a tool row in
       signoff/pending. Every conversion now starts 1.1 us earlier and ends
       when done rises, so the repeated run costs about 3.3 CPU-minutes
       (199 s in a signoff sim run of the conversion bench at tt).
     - conversion bench times in the README
   * - FC5
     - The comment on the ramp clamp MCL did not describe the device.
     - minor
     - The comment now says that its drain is the ramp, gate and source are
       VSS and its well is at VDDA, and that hot its drain junction pushes
       10 to 14 pA into the ramp.
     - ramp_gen sheet
   * - FC6
     - Outside the two phases of the ripple row the shift reached twice the
       row's figure at ff_hot, so two phases do not bound it.
     - serious
     - The ripple bench takes its phases from one list, and make crossings
       runs it with eight phases at every corner. At ff_hot the worst of eight
       phases is 0.023 K and at tt 0.094 K; at ss_cold the shift is 0.125 to
       0.171 K over the eight phases, from ripple between VDDA and VSS
       rectified in the core. Seven added capacitances were tried and none
       kept (design failures, section 10), so the factor of two is missed
       at ss_cold and listed in signoff/pending; the 0.2 K of the row is
       met.
     - ripple_shift row at every corner; eight-phase runs in the
       crossings, section 4

4. Verilog-A model at every corner
==================================

R2.1 also asks whether the model, which sets every trim row, holds at the
slow and fast corners, where the specification's agreement row does not
look. The model of the front end is now Verilog-A, fitted at each corner to
the block runs of that corner, and the agreement bench compares its ramp time
at code 16 with the transistors' at -40, 27 and 125 °C. Its figure,
model_error_k, is held at 0.3 K at tt by the locked row model_agreement and
at every corner by the row model_agreement_corners of the project's own. The
bench costs about 2 to 2.6 CPU-minutes a corner.

The worst differences below come from ``signoff sim`` runs of the agreement
bench at commit 2cc1e49, with the PTAT core extracted and the other blocks
from their schematics.

=========  ===============  ==================
Corner     model_error_k    Worst at
=========  ===============  ==================
tt         0.052 K          125 °C (1.75 ns)
ss_cold    0.083 K          125 °C (3.39 ns)
ff_hot     0.045 K          125 °C (1.22 ns)
=========  ===============  ==================

5. Status output, logic bench and flow
======================================

The sequencer's own verification and its layout raised the cases below.
Each was run in the logic bench or the flow before it was written here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R5.1
     - A comparator already high when the count starts ended the conversion
       with count 0, done high and overflow low, which reads as about
       500 C with no flag.
     - serious
     - The status output early_trip samples the synchronised comparator on
       the release edge and is cleared by the next start. A comparator that
       rises within the last two reset cycles still gives count 0 or 1
       without it, so a count below 2 is never a reading (design failures,
       section 12).
     - logic_mismatches row, logic bench: comparator held high, and rising
       0.5 to 3.5 cycles ahead of the release
   * - R5.2
     - A start pulse that ends within two edges of rst_n rising is lost,
       because the start synchroniser leaves reset with the sequencer.
     - minor
     - Kept, and stated in the datasheet, section 4; a start held across the
       release runs (design failures, section 13).
     - logic_mismatches row, logic bench
   * - R5.3
     - The trim code reaches ramp_gen straight from its pins, so a code that
       changes during a conversion moves C in the middle of the ramp.
     - minor
     - Not registered. A host sets the code between conversions, while it
       sweeps the codes at the first insertion and once after it, so the
       code must be static from start to done (datasheet, section 2).
     - datasheet, section 2
   * - R5.4
     - A slip that took overflow from the saturated count instead of the
       comparator passes every conversion but one tripping on count 2047.
     - serious
     - The logic bench trips on counts 2046 and 2047 and one count later.
       The slip is planted as the fault overflow_from_count.
     - logic_mismatches row; the planted logic fault
   * - R5.5
     - The flow's floorplan moved the core onto the site grid and left it
       below the 100 um that the power ring needs.
     - minor
     - The core's corners are given on the grid (design failures,
       section 14).
     - flow bench, route_violations
   * - R5.6
     - The flow's own LVS target fails as installed, so the routed
       sequencer has no LVS.
     - minor
     - Not run. The models configuration does not read the sequencer's
       layout, so the check is listed in the datasheet's caveats.
     - none

6. Third review
===============

A review of main at 718aeee read the netlists, benches and layout script
with short DC, AC, noise and transient runs of its own, and found figures
that rested on conditions weaker than the specification asks. The rows
below are those taken up in the front end's second revision. R3.3, R3.7,
the layout part of R3.8 and DR14 change the trim and the drawn core and are
listed in ``signoff/pending`` until they are built. Every figure names its
run. Schematic means the leaves from their schematics with the PTAT core
extracted, as signoff simulates them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3.1
     - ramp_gen, the comparator and vbe_ref carried no wire load on any
       internal net, against the specification and the datasheet's
       caveats.
     - serious
     - Every internal net of the three leaves carries cparasitic at
       0.15 fF/um times its length in a floorplan of the block, with the
       route beside it in the schematic. The loads slowed the comparator to
       44.79 ns at ff_hot, and its second stage was reworked (design
       failures, section 19). comparator_delay is 25.98, 27.02 and
       26.48 ns at tt, ss_cold and ff_hot and 35.41 ns at ff_wcs_passives
       (signoff sim at a9ff438, schematic).
     - comparator_delay and code_linearity rows at every corner; the
       crossings, section 2
   * - R3.2
     - The noise estimate divided the comparator's first-stage output
       noise up to 1 GHz by the stage's DC gain, and the unloaded stage had
       no band limit.
     - serious
     - A second comparator with every load in place is set at its own trip
       point by three finer DC sweeps, and its output noise at check_out is
       integrated and referred to its input through its low-frequency gain.
       The post script refuses a comparator off its trip point, a gain
       below 100, a transfer that is not flat at the sweep's start, and a
       spectrum that has not fallen by its end. noise_k_rms is 0.065,
       0.046 and 0.094 K at tt, ss_cold and ff_hot (signoff sim at a9ff438,
       schematic), so the stretch row is met with no band limit of the
       comparator's own.
     - noise stretch row at every corner; pytest: a white source through
       one pole within 2 %, falling frequencies refused
   * - R3.4
     - The reset pedestal missed both targets of DR5: 0.41 mV at ss_cold,
       moving by 0.25 mV from VDDD 1.08 to 0.88 V.
     - serious
     - The off trim units' bottom plates floated. When the ramp was cleared
       from the clamp a plate went to about -0.6 V, and its recovery
       through its switch pushed a decaying current through MRST across the
       release. A 0.15/0.45 um hv NMOS now ties each off plate to the ramp.
       The pedestal is -0.076 mV at VDDD 1.08 V and -0.081 mV at 0.88 V,
       a change of 0.005 mV (signoff sim of the conversion bench at
       ss_cold, 16b2da6, schematic), and -0.093 and -0.099 mV with the
       reworked comparator (6a9f657). MRST keeps its VDDD gate (DR16).
     - pedestal runs in the crossings, section 6; ripple_shift row
   * - R3.5
     - Samples 40 and 45 of the 100-sample model run, and sample 14 of a
       draw with seed 7, found no operating point at 125 °C in the block
       deck.
     - serious
     - The block deck starts with a 1e11 ohm node shunt (design failures,
       section 20). A sample that gives no figures fails the bench, and
       ``make model-samples`` runs the 100 samples and lists each one.
       Every sample gave its figures, and the worst trim_error_k is
       0.861 K (make model-samples at 0ee2497, model).
     - model rows; the crossings, section 7
   * - R3.6
     - The start-up check compared the core's current with a formula on a
       resistor that has its own mismatch draw, so it reported 1000 us for
       samples that settled in 2.2 us, and it could not serve DR8's
       half-on start.
     - serious
     - See DR17. Start-up over 16 samples at ss_cold and ff_hot, the
       half-on start and DR9's power-up runs are make targets, written up
       in the crossings, section 8: every sample settled, in 2.869 to
       3.301 us at ss_cold and 2.197 to 2.578 us at ff_hot (6a9f657); the
       half-on start released settles in 3.280 to 3.451 us and held reads
       1000 us; power-up at ss_cold on the merged design (c9aa232) counts
       1228 to 0 LSB in both supply orders. Power-up at tt and ff_hot was
       run only on the front end of 3b8d637.
     - ``make startup-samples``, ``make startup-half-on``,
       ``make power-up``
   * - R3.8
     - vbpc's comment in the core was wrong, and the supply bench did not
       print the ramp current, the ΔVBE error and the trip level at both
       supplies, as DR2 asks.
     - minor
     - The comment gives 0.37 to 0.70 V below vbp from ss_cold to ff_hot
       (operating points at dc0bd6f). The supply bench prints the ramp
       slope at 3.0 and 3.6 V, its change in ppm, the core's OTA balance
       and the trip level at both supplies. At ss_cold the ramp current
       moves by 12.8 ppm, the balance by 0.57 uV and the trip by 3 uV
       (signoff sim of the supply bench at dc0bd6f, schematic).
     - supply_shift row at every corner
   * - DR16
     - Moving the reset gate to VDDA through the trim bits' level shifter
       would put the shifter's VDDD-dependent delay into the pedestal, and
       a VDDA-swing MRST against a VDDD-swing dummy would lose its charge
       cancellation.
     - serious
     - Not needed. With the plates tied, the ramp sits within 0.1 uV of
       VSS during reset and the steering pair dumps the copy current, so
       MRST carries no current at the release and a stronger gate has
       nothing left to remove. The release stays on the VDDD-level edge of
       the steering pair.
     - pedestal runs at VDDD 1.08 and 0.88 V (R3.4)
   * - DR17
     - A start-up check that takes the settled value from the run's own
       end passes a core that settles at a wrong point.
     - serious
     - The start-up bench takes its reference from an operating point of
       the same deck and draw with the shunt start, and checks it against
       NF kT/q ln 8 / R and against the OTA balance, beside the start-up
       branch check. A core held at half current to the end reads 1000 us
       against the reference, where its own end would have passed it.
     - startup row at every corner; the planted start-up fault; the
       crossings, section 8

7. Fourth review
================

A review of main at 8f08b5f, with a clean-clone CI run and short runs of its
own, found every row met at every corner and two margins that a design
review would not pass: the trim ran out of codes over mismatch at the fast
corner, and the ripple shift over eight phases sat within 10 % of its row at
ff_hot and ss_cold. It also asked for the core to be drawn again with the
matching of the plan. The rows below are its repairs. Extracted means the
drawn core's extracted netlist with the other leaves from their schematics,
as signoff simulates them, and model the Verilog-A model fitted to block
runs of the same corner and draw.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3.3
     - The kit draws each npn13G2 instance's area on its own, so σ(ΔVBE)
       is near 2.7 mV and the first-insertion code moves by about 2.5
       codes per σ. The corners used codes 6 to 27 of 31, and at ff_hot
       three of CI's 16 draws picked code 31, while mismatch ran at tt only.
     - serious
     - The trim unit is 0.267 pF and C0 4 × 1.10 pF, so the 32 codes span
       0.55 to 1.55 of the former mid-scale and the nominal codes are 14,
       8 and 21 (design failures, section 24). Over CI's 16 draws the codes
       are 11 to 15, 6 to 9 and 18 to 23 at tt, ss_cold and ff_hot, at
       least six codes from either end, and the highest mean + 3σ is 25.35
       at ff_hot (``make trim-samples`` at eafa43b, model).
       In the CI run of 122ef4a the codes are 14, 8 and 21 with 14, 8 and
       10 codes to spare, and trim_error is 0.452, 0.431 and 0.442 K
       (model). Mismatch samples 6 and 9 of that run found no transient
       operating point in the block deck, so trim_code_spare_mismatch gave
       no figure there and stays open.
     - trim_code_spare at every corner and trim_code_spare_mismatch at tt;
       ``make trim-samples``; the crossings, section 10
   * - R3.8
     - The core's rppd units had a dummy at each end of the string only,
       against the plan's interleaving, and the OTA's sinks and loads were
       drawn as single devices.
     - minor
     - Every rppd unit now stands between dummies tied to VSS. The sinks
       MN1 and MN2 are each two half-width units stacked A B B A, and the
       loads MLA and MLB a cross-coupled quad of such units. R3.3 took a
       larger trim unit rather than more npn instances, so the 1:8 array
       is unchanged. ``signoff/ptat_core.toml`` passes DRC, LVS (83
       devices) and core_phase_margin, 64.3 to 64.7° over the three
       corners, and its planted fault is still caught as LU.b (CI run of
       122ef4a, extracted). The core measures 146.3 by 104.9 µm, and
       ``doc/ptat_core_layout.png`` is redrawn.
     - ptat_core configuration: drc, lvs, core_phase_margin and its fault
   * - R3.7
     - Over eight phases at code 16 the ripple shift was 0.116, 0.179 and
       0.183 K at tt, ss_cold and ff_hot (make crossings on c9aa232),
       against the review's 0.1 K.
     - serious
     - At each corner's own code on 0bf66e7 it was 0.122, 0.175 and
       0.094 K. Two causes were found and cut (design failures, section
       25). The VDDA-to-VSS ripple reached the core's emitter nodes by
       several paths from VDDA, and the four analog blocks now share one
       rail filtered against VSS by 10 kΩ and 2.2 pF. The trip locked onto
       the VDDD ripple edges at the comparator's y node, and the
       comparator's VDDD stage now has its own filter of the same size.
       With both filters the shift at each corner's own code is 0.035 K
       at tt over three phases, 0.013 K at ss_cold at 67.5 degrees and
       0.057 K at ff_hot over eleven phases (the crossings, section 11,
       extracted). The sixteen-phase run was not made on this design, so
       ripple_margin stays in ``signoff/pending``. Three attempts at ff_hot
       before the filter are in the design failures, section 25.
     - ``make ripple-phases``; the crossings, section 11; ripple_shift row
       at every corner
   * - DR14
     - A filtered supply for the core alone would put its drop, which moves
       with temperature and does not trim out, onto the gate drive of the
       copies in ramp_gen, vbe_ref and the comparator's tail.
     - serious
     - The filtered rail vdda_f feeds the core, vbe_ref, ramp_gen and the
       comparator's first stage as one net, so every source and well biased
       from vbp and vbpc sits on it. Its drop is 90 mV at ss_cold and
       3.0 V. The quiet trip time at ss_cold did not move with the filter,
       and supply_shift at ss_cold is 0.000 K at code 8 (signoff sim of
       the supply bench on 90c96c8, extracted).
       Start-up at ss_cold rose from 3.11 to 3.67 us (signoff sim of the
       startup bench on 6c509ca, extracted).
     - supply_shift row at every corner; supply runs of
       ``make ripple-phases`` at each corner's own code
   * - DR19
     - The ripple and supply decks held the trim at code 16, while the
       corners pick their own codes, so a margin shown at code 16 held for
       no part at ss_cold.
     - serious
     - Both decks take the code as a parameter, 16 by default, which the
       rows of CI keep. ``make ripple-phases`` reads each corner's
       first-insertion code from a run of the model bench at that corner
       and runs the phases, the quiet and slope runs and the supply bench
       at that code: 14, 8 and 21 at tt, ss_cold and ff_hot. The code is
       printed in each corner's table and named in the crossings.
     - ``make ripple-phases``; the crossings, section 11
   * - DR20
     - At ff_hot the shift stepped by 6 ns between 180 and 225 degrees and
       still fell there, so eight phases could miss the worst.
     - serious
     - The phase run takes sixteen phases 22.5 degrees apart and four more
       5.625 degrees either side of the two neighbours whose shifts differ
       most, and a run without its figure fails the target.
       The target ran in full at tt on 0bf66e7, where the fine phases
       found the step between 73.1 and 84.4 degrees (the crossings,
       section 11).
     - ``make ripple-phases``; pytest of the phase choice
   * - DR21
     - Slow VDDA ramps (3 to 20 us): the start-up let go before the OTA's
       bias; settling took up to 9.3 us.
     - serious
     - Release pair on the PTAT balance; MSL lifts nbias while injecting.
     - startup row, five ramps (CI of d7b9953)
