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
       reach 0.871 K, two of them without figures (WURL-RAMP crossings,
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
     - The ramp current is steered away during reset, so the switch carries
       none at the release, and a dummy takes back its charge (WURL-RAMP
       datasheet, section 1). The conversion bench prints pedestal_mv.
       At ss_cold the pedestal is 0.41 mV and moves by 0.25 mV for a
       0.2 V drop of VDDD, so both targets are missed (WURL-RAMP crossings,
       section 6).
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
     - startup_us is the last exit from 1 % of the final current, and the
       bench prints 1000 us unless the current ends within 2 % of
       NF kT/q ln 8 / R and the start-up branch carries below 0.05 %.
     - startup row at every corner; the planted start-up fault
   * - DR9
     - A hold counted from rst_n did not cover a late VDDA, and an unbounded
       vbe capacitor outgrew the hold.
     - serious
     - rst_n must stay low until VDDA has been in range for 5 us; a 128-cycle
       hold; 1.0 to 1.5 pF on vbe.
     - conversion bench releases rst_n 6 us after VDDA; start-up with a
       100 us VDDA ramp and with VDDD 100 us late, outside CI (WURL-RAMP
       crossings); starts every 2 us through the whole circuit during the
       ramp not run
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
     - The check sums every device that sux drives (MSI, MSV, MSF, MST, MSC
       and MSM), read from replicas held at their terminal voltages because
       the extracted core numbers its devices anew.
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
