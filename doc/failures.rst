=========================
WURL-RAMP design failures
=========================

Each failure met while building the design is kept here with its cause and
its fix.

1. Sequencer counted ahead in co-simulation
===========================================

The sequencer's counter advanced twice on some clock cycles once the
transient step was 0.2 ns, so a fake front end with a known trip gave 1528
counts where 684 were due. The input bridge had a band between in_low and
in_high, and it puts out an unknown level while the clock crosses that band.
Icarus takes 0 to X and X to 1 as two rising edges. The bridges into the
sequencer now have equal thresholds at VDDD/2, and the conversion bench's
count_error_lsb compares every count with the trip time, so a repeat shows
as a failed row.

2. PTAT loop sign
=================

With the Q1 node on the OTA's non-inverting input, the loop through the
resistor branch wins with the wrong sign, and the core ran to 15.9 uA or
stuck at 0.19 uA with the injector on. The resistor node nb drives the
non-inverting input, because its small-signal impedance (R + 1/gm) is about
three times that of Q1.

3. Reading shift under ground ripple
====================================

The first cut shifted the ramp time by 36.7 ns under the 50 MHz ripple at
ff_hot, 1.34 K against the 0.2 K limit, with the same shift at both phases.
The 450 um2 gates of the OTA input pair tied the diode nodes na and nb to the
OTA tail, which had almost no capacitance to VSS, so na and nb rippled by
about 51 mV against VSS while nc, behind the eight Q2 units and R, rippled by
9 mV. The exponential diodes turn ripple into a lower mean VBE, more so on Q1,
so the mean delta-VBE and the PTAT current fell by 0.85 %. A 2 pF cap_cmim
from the tail to VSS and 0.5 pF on the fold cascode bias ncas hold those
nodes, and the shift fell to 0.81 ns (0.029 K) at ff_hot and 6.2 ns
(0.055 K) at ss_cold.

4. Start-up at ss_cold with the whole vbp line
==============================================

With every gate of the vbp line on it, the core took 5.25 us to settle at
ss_cold, over the 5 us limit, and the new tail capacitor added to that. A
device (MST) that charges the tail while the start-up injects brings it to
4.85 us. The settling after the injector lets go is set by the loop's
110 kHz unity-gain frequency, so this margin is small.

5. Current bench stopped on the clock node
==========================================

The current bench, with the sequencer as kit cells, stopped with "timestep
too small" on the clock node after about 1.2 us, and a run of the cells
alone did the same. The clock source drove the input buffer through 50 ohm,
so that node had a time constant well under a picosecond. The clock now
drives the buffer straight from its source, and the cells alone then ran
2 us to the end. The cells cost about 2 minutes a simulated microsecond at
reltol 1e-3 (4500 equations, most of the time in the transistor models), so
the bench starts the conversion at 0.5 us from the operating point instead
of 3.5 us.

6. Start-up overshoot
=====================

The core took 4.85 us to settle at ss_cold, and its current overshot to
about seven times its final value after the injector let go. At release the
fold cascode bias ncas was still near ground and the load mirror gate pmir
near VDDA, so the OTA could pull vbp down but not up, and the core ran on
until ncas and pmir came up through their own 0.3 uA bias lines. Two devices
on sux now precharge them while the injector runs (MSC lifts ncas, MSM turns
the load mirror on), and the injector is half as wide. The comparator's three
tail sources, which need no matching, went from 5u/45u to 1u/9u, which took
675 um2 of gate off the vbp line and raised the loop's unity-gain frequency
from 107 to 155 kHz at ss_cold (phase margin 72 to 64 degrees). Start-up is
then 2.75, 3.42 and 2.75 us at tt, ss_cold and ff_hot (startup bench,
schematic).

What is left is the loop's own settling, with a time constant of about 1 us
at ss_cold, so the 2 us target is not reached. A larger OTA bias current
(MPN 2.2u and 3.5u) raised the unity-gain frequency to 190 and 270 kHz but
cut the phase margin to 60 and 46 degrees and made start-up ring longer. The
self-biased OTA's bias lines carry about 4 pF of sink gates on nbias, and
their poles near 200 kHz sit under the unity-gain frequency once it is raised.
A pulled-down ptg (the tail mirror) during injection made start-up slower
at every corner and was dropped.

7. Start-up on the extracted core
=================================

On the extracted core the start-up took 3.49 us at tt, 4.44 us at ss_cold
and 4.54 us at ff_hot (schematic 2.74, 3.41 and 2.73 us), against the 2 us
design target. The drawn core's wiring adds about 45 fF to sux, so the
injector lets go about 0.2 us later, with the core current 50 to 200 % above
its final value and vbp 0.15 to 0.25 V low. The OTA cannot pull vbp back at
once. Its tail, precharged by MST, sits up to 0.4 V below its operating
point, and ptg is still high, so the input pair is off for up to 1 us and
the output sits still. The loop then settles from an error of 13 to 27 %
with its 155 kHz unity-gain frequency. A current kick on vbp from the
operating point showed the same loop's own settling: 1.3 us from a 10 %
error to 1 %.

The attempts are listed below. The figures of the middle rows come from
hand runs of the start-up and loop decks of `signoff sim
signoff/wurl_ramp.toml` with device sizes edited in the extracted netlist.
The first and last rows come from `signoff sim signoff/wurl_ramp.toml
startup loop` on the drawn core. Every figure is extracted.

======================================  ======================  =====================
Change                                  Start-up, us            Phase margin, deg
                                        tt / ss_cold / ff_hot   tt / ss_cold / ff_hot
======================================  ======================  =====================
none                                    3.49 / 4.44 / 4.54      61.3 / 61.9 / 61.3
MSP 0.3/15 (stronger pull-up)           3.11 / 4.98 / 2.93      unchanged
MSI 2/10 (stronger injector)            5.43 / 5.94 / 4.14      unchanged
MSR 1/2 (weaker release)                3.41 / 5.43 / 3.24      unchanged
ptg pulled down by sux, 0.3/30          3.21 / 3.90 / 6.25      unchanged
MNB 4.8/42 (OTA bias up 25 %)           3.13 / 5.12 / 4.42      57.9 / 58.4 / 58.1
as above, loads MLA and MLB 2/18        2.63 / 3.37 / 3.02      64.4 / 64.7 / 64.7
MT 3.2/4.5 and MPT 0.5/4.5 (light ptg)  2.21 / 2.93 / 2.28      66.5 / 67.2 / 66.3
MT 6.4/9 and MPT 1/9 kept long          2.30 / 2.92 / 2.33      63.8 / 63.9 / 64.3
sizes of the table below, redrawn       2.33 / 3.03 / 2.34      65.2 / 65.6 / 65.4
======================================  ======================  =====================

The redrawn core has the sizes below (W/L in um).

======  ===========  ==========
Device  Before       After
======  ===========  ==========
MPN     1.75/9       2/18
MNB     6/42         2.9/42
MT      6/9          6.4/9
MLA     3/27         2/18
MLB     3/27         2/18
MSP     0.3/30       0.3/20
======  ===========  ==========

Start-up device sizes alone helped one corner and hurt another, because
they only move the moment of release and leave the OTA stalled after it.
The OTA bias raised through MNB made the loop faster but cost phase margin.
The load mirror's pole, at about 0.65 uA in 81 um2 loads, was the main
cause, and loads of 2/18 move it up while keeping the mirror's share of the
offset small. MPN now carries 0.56 uA and MNB is narrower in proportion, so
the sinks and the tail run about 20 to 30 % higher than before, and the
stronger MSP pull-up brings the injection forward. The unity-gain frequency
is now about 190 kHz.

The redrawn core was checked as below. The figures come from `signoff sim`
on the drawn core (extracted), except the offset and the current, which come
from the operating point of the extracted core at tt. The offset is the
sigma of the OTA's input offset from the kit's mismatch coefficients. The
ripple figure before the change is that of the earlier extracted run of the
same bench, and every other figure was run on both designs.

=========================================  ========  ========
Figure                                     Before    After
=========================================  ========  ========
Loop unity-gain frequency at tt, kHz       154       194
core_loop phase margin, deg                61.0      64.9
supply_shift at ss_cold, K                 0.0018    0.0018
ripple_shift at ff_hot, K                  0.038     0.012
OTA input offset, sigma, mV                0.345     0.340
VDDA current of the front end at tt, uA    11.26     11.89
=========================================  ========  ========

A tail mirror with a quarter of the gate area (MT 3.2/4.5, MPT 0.5/4.5) let
ptg follow nbias sooner, but it doubled the reading's shift over VDDA at
ss_cold (0.5 ns against 0.2 ns), so MT and MPT keep their length of 9 um.
MPN at 1/9 still left the shift at 0.3 ns, through its own channel-length
modulation, and at 2/18 it is back to 0.2 ns. Further sweeps of MSF, MST,
MSM, MSI and MSR and a ptg pull-down gave no better worst corner (for
example 3.24, 2.68 and 3.99 us with the ptg pull-down).

The remaining time is set at ss_cold by the tail. MST's precharge follows
sux less one threshold, which the slow corner raises, and the tail must
still rise about 0.4 V after the release before the pair conducts, so vbp
stays 0.2 V low for about 0.5 us. At every corner the last 1 to 1.5 us is
the loop settling from the error left at release, with a time constant of
about 0.85 us.

8. Current bench operating point
================================

The clock of the current bench drove the first kit cell straight from an
ideal source. Fed instead through 500 ohm into 40 fF of clock line, as a
clock buffer drives its net, and with every other pin fed through 1 kOhm into
20 fF, the bench's operating point failed: the HBTs' self-heating received
NaN on the first iteration from all zeros, gmin stepping and source stepping
then stopped with every node at NaN, and ngspice fell back on a transient
operating point. One such run looked five times faster (37 s of CPU for
1.2 us against 180 s), but its supply currents at the start were NaN and the
core had not started, so the speed was that of a dead circuit. The
conversion bench, with the sequencer in Icarus, meets the same NaN and its
gmin stepping recovers; the kit cells of the sequencer, alone, need gmin
stepping as well, and the two together do not converge.

On the schematic core a shunt of 1e15 ohm at every node (.option rshunt) let
gmin stepping finish. On the extracted core the operating point failed with
1e15 and 1e12 ohm and with gmin raised to 1e-10, and converged with 1e11 ohm.
Guesses for vbp, vbpc and vbe (.nodeset) did not help. A power-up run from
zero (uic) instead stopped with "timestep too small" on vbe_ref's npn at a
clock edge, between 6 and 19 us, in every variant tried: gear and trapezoidal
integration, reltol 1e-4, a raised gmin, the HBTs' self-heating off, 0.2 ns
clock edges, and a kit buffer as clock driver. The bench keeps the operating-
point start with the 1e11 ohm shunt. Against an operating point of the same
deck with the HBTs' self-heating off and no shunt, which converges, the shunts
add 0.012 uA on VDDA and 0.010 uA on VDDD at tt, about 0.05 % of the supply
current and on the high side.

9. Offset sweep stopped at the comparator's trip
================================================

The model bench first took the comparator's offset from a DC sweep of the
held ramp node, 2 mV steps and then 40 uV steps around the crossing. In one
of 16 mismatch samples the fine sweep at 125 C stopped with 'timestep too
small' at the point next to the trip, and the operating-point fallbacks
failed there as well. The comparator's output jumps within a few uV, so a
sweep point that lands on the jump can leave Newton's method with no
solution. The same point passed when the sweep was run alone, so the failure
hung on the state that the earlier analyses left. The offset is now taken
from a transient that sweeps the held node at 0.5 mV/us, whose time step
follows the jump.

10. Ripple margin at ss_cold
============================

The review of the first cut asks for a factor of two on ripple_shift at
every corner, 0.1 K against the row's 0.2 K. At ss_cold the trip moved by
14.2 ns at phase 0, 0.125 K at the bench's slope there of 0.1136 us/K, and
more at the other phases (the crossings, section 4). The runs below
are copies of the ripple deck at ss_cold, phase 0, core extracted, run by
hand; each compares a quiet run with a ripple run of the same netlist.

Runs with the supplies separated placed the cause:

=====================================================  ==========
Ripple applied                                         Shift
=====================================================  ==========
VSS up 100 mV and VDDD down 100 mV (the row's case)    14.2 ns
VSS and VDDD up 100 mV together, VDDA quiet            17.3 ns
VDDA following VSS, VDDD down 200 mV against them      2.9 ns
VDDD down 100 mV alone                                 0.7 ns
=====================================================  ==========

So the shift comes from the ripple between VDDA and VSS across the analog.
The comparator's VDDD stage adds little: its delay at ss_cold is 33.5, 33.1
and 35.0 ns with VDDD at 1.08, 0.98 and 0.88 V (comparator_delay deck at
-40 C). Averages over 12 to 13 us and 18 to 19 us of the ramp, with and
without ripple, showed the ramp's slope 0.094 % lower under ripple and the
threshold 21 uV lower, which is what a PTAT current 0.094 % low gives on
both: the whole core current drops, not one copy of it.

Seven attempts added capacitance at one node or a pair:

========================================  ==========  ==============================
Attempt, ss_cold, phase 0                 Shift       Other effect
========================================  ==========  ==============================
1 pF from vbp to VDDA                     12.4 ns     not run
5 pF from vbp to VDDA (four MIM units)    10.0 ns     start-up 2.18, 2.34 and
                                                      4.00 us at tt, ss_cold and
                                                      ff_hot (from 2.33, 3.03 and
                                                      2.34 us); phase margin 77
                                                      to 79 degrees
1 pF from vbpc to VDDA                    22.3 ns     not run
1 pF from the comparator's tail to VSS    14.1 ns     not run
1 pF between the core's na and nb         14.0 ns     not run
1 pF from each of na and nb to VSS        5.1 ns      phase margin 57.9 to 58.7
                                                      degrees (from 65.2 to 65.6),
                                                      start-up 3.84, 4.62 and
                                                      2.54 us
0.5 pF from each of na and nb to VSS      not run     phase margin 61.5 to 62.0
                                                      degrees, start-up 3.27, 4.17
                                                      and 2.29 us
========================================  ==========  ==============================

The ripple reaches the core's emitter nodes na and nb as common-mode ripple,
and a cap between them does nothing, while caps from both to VSS take out
two thirds of the shift. That fits ripple rectified in the npn junctions:
with the branch current held by the cascoded sources, a ripple of amplitude
v on an emitter lowers the mean VBE by about v^2/(2 UT), and Q1, fed straight
from na, sees more of it than Q2 behind the resistor string, so the
difference VBE1 - VBE2, and with it the PTAT current, falls. Cold, UT is
smallest, so ss_cold is the worst corner. That explanation was not tested
apart from the runs above. The caps on na and nb add poles inside the loop,
and the phase margin and start-up they cost leave no room at the 55 degrees
and 5 us of those rows. A fix belongs in the next drawing of the core: less
ripple injected into na and nb (the cascodes' drain junctions in the VDDA
well are one path) or the loop recompensated for caps there. None of the
attempts was kept. The ripple_shift row is met at every corner; the factor
of two stands in signoff/pending (ripple_margin).

11. Logic testbench clock ran slow
==================================

The first logic testbench ran at 1 ps precision, so its half period of
7.8125 ns became 7.813 ns and the clock ran at 15.626 ns. After 300 to 500
cycles the edges had drifted by half a nanosecond, and trips placed 0.3 ns
after an edge gave one count less than the trip time predicts. The
testbenches now run at 1 fs precision, where the period is exact.

12. Early trip within the last two reset cycles
===============================================

early_trip takes the synchronised comparator in the last cycle of the ramp
reset, which holds the comparator as it stood two edges before the release.
The logic bench's trip-time check first expected the flag with every count
of 0, and failed on a comparator that rose 1.5 cycles ahead of the release:
the count stopped at 0 with no flag. A comparator that rises one to two
cycles ahead of the release gives count 0, and one within the last cycle
gives count 1, both without the flag. The flag stays as specified, the check
expects it only for a comparator two or more cycles ahead, and the
WURL-RAMP datasheet, section 4, states the window. No ramp at any corner or
code trips within 100 counts of the release, so a count below 2 is never a
reading.

13. Start lost while the reset synchroniser releases
====================================================

A start pulse aimed at the first edge after the synchronised release ran no
conversion. The start synchroniser is reset by the synchronised reset, so it
first samples on that edge and the sequencer can see a start edge no sooner
than the third. A pulse that ends within two edges of rst_n rising is lost,
as one during reset is, while a start held high across the release runs. The
sequencer keeps this behaviour. The WURL-RAMP datasheet, section 4, states
it, and the logic bench checks both the lost pulse and a start seen on the
third edge.

14. Flow core below 100 um
==========================

A core of 20 to 120 um on each side came out of the floorplan 99.84 by
94.50 um, because the flow moved its lower left corner onto the site grid
(0.48 by 3.78 um) at (20.16, 22.68) and kept only whole rows and sites. The
core's corners are now given on that grid, and the core is 100.32 by
102.06 um with 20.16 and 22.68 um between core and die.

15. Model parameters dropped by ngspice
=======================================

The first model card carried quartic terms of I_ramp and VBE and a quintic
swing term that the compiled model did not declare. ngspice printed
"unrecognized parameter ... ignored" and ran on with those terms at zero, and
the model's ramp at code 16 came out 130 ns short of the conversion equation
at 25 °C (358 ns at -40 °C). The model now declares every coefficient that
the fit writes, and the bench fails when a model run's log holds that
warning.

16. Ramp capacitance over temperature
=====================================

With the ramp node's capacitance over its swing taken at the corner
temperature alone, the model's trip at code 16 was 34.8 ns late at -40 °C
and 25.6 ns early at 125 °C against the transistors at tt, -0.37 and 0.75 K
(agreement bench). AC runs of the held ramp at code 16 at -40, 27 and
125 °C, in a copy of the block deck at tt run by hand, placed the cause. At 0.3 V the node holds 8.262, 8.265 and 8.310 pF,
and the bump of about 40 fF from the comparator's input follows VBE, near
0.75 V cold and near 0.4 V hot. The block deck now takes the swing at each of
the five comparator temperatures, and the model holds its excess as a
quintic in the ramp voltage whose coefficients are parabolas in temperature.
The differences fell to -1.3, 1.9 and 1.8 ns, 0.014, 0.034 and 0.052 K in
size.

17. Trim fault stopped the model bench
======================================

With the planted trim fault (bit 4's switches driven from the inverted
level), code 0 holds more capacitance than code 31, and the comparator fit,
which took code 0's slope as the steeper one, stopped the model bench with an
error. signoff counts a crash as no catch. The fit now orders the two slopes
itself, so the faulty array reaches the trim and shows as trim_error.

18. Current bench stopped after the sequencer changed
=====================================================

Once the sequencer gained the early_trip flop, the current bench stopped at
1.02 us with "timestep too small" at one of Q2's units in the extracted core
(CI run of 65e19e6), where the run of 8144d5c had passed. Only the
synthesised netlist had changed, so the step sequence, not the circuit, set
it. Runs to 1.6 us passed with a 2 ns maximum step, with a node shunt of
1e10 ohm and with tighter abstol and vntol, each at the same speed. The
bench now takes a 2 ns maximum step, which leaves the figure unbiased.

19. Comparator slowed by its wire loads
=======================================

With an estimated wire load on every internal net of the comparator, 35 um
of line on each first-stage output and 20 um on p and y, comparator_delay
at ff_hot rose from 32.9 to 44.79 ns against the 40 ns of the project's own
row (signoff sim of comparator_delay at 8b1aa63, schematic), and the
crossing corner ff_wcs_passives had given 42.0 ns before them. The first
stage lags on a and b, which carry their wire and the load units' gates, and
y needs more overdrive to reach its inverter's threshold. The load units are
now 1 um long instead of 2 um, the mirror has six units a side instead of
four, the two cascodes stand in the VDDD row so that p and y are 8 um long,
and a minimum inverter on y leads a chain of three. The worst delay is
35.4 ns at ff_wcs_passives (signoff sim at a9ff438), for 1.25 uA more idle
VDDD current at tt. Eight mirror units alone gave 39.9 ns, and a 10 um input
pair 42.1 ns. A 2 um lv mirror was fast (18.9 ns) but moved the balance of
y against the inverter's threshold with temperature, so the spread at tt
reached 21.9 ns against its 20 ns row. The change costs 0.013 K of noise at
ff_hot and raises ripple_shift at ss_cold from 0.159 to 0.172 K, within its
0.2 K row.

20. Block deck found no operating point hot after the wire loads
================================================================

Once the wire loads were in, the model bench's block deck failed its
operating point at 125 °C at tt nominal, as it had done for mismatch
samples 40 and 45 of the 100-sample run and for sample 14 of a draw with
seed 7. The first Newton step is singular at the npn array's inner nodes.
The block deck now starts with a node shunt of 1e11 ohm, which finds the
same point as a transient power-up, and every one of those draws gives its
figures (commit dc0bd6f). The shunt moved the ramp times of the samples by
3.6 ns at most.

21. Reset pedestal from floating trim plates
============================================

At ss_cold the pedestal was 0.41 mV at VDDD 1.08 V and 0.66 mV at 0.88 V,
against the 0.1 mV and 0.05 mV change of design review DR5, although the
steering pair carries the ramp's current during reset. The bottom plates of
the off trim units floated. When the ramp was cleared from the clamp they
went to about -0.6 V, and their recovery through their switches flowed
through the reset switch, whose resistance follows its VDDD gate, and on
across the release. A 0.15/1 um hv NMOS now ties each off plate to the
ramp, and the pedestal is -0.076 mV, moving by 0.005 mV (signoff sim of
the conversion bench at 0fca93e). At 1 um the ties added 3.9 ns to the worst
ripple phase at ss_cold (0.191 K), so they are 0.45 um long, which keeps the
pedestal and costs 1.1 ns (0.168 K, 16b2da6).

22. Power-up table found no figures
===================================

The power-up table read each run's run.log, where the post script writes
its conversions into post.log, so every power-up run would have shown no
figure. The table reads both logs, and a test holds it. Its first full
table then gave a first count of 1225 at ss_cold against 1223 from the
conversion bench. Before the plate ties the conversion bench, which starts
2.4 us after its operating point, read 0.4 to 0.6 mV of pedestal still
settling from it, so the power-up is compared with a conversion started at
40.4 us.

23. Trim fault no longer planted
================================

The CI run of c9aa232 met every row but ended SIGNOFF FAIL on its faults
check: the planted trim fault is a patch of the ramp generator's generator,
and its context had moved when the trim units gained their plate ties, so
it no longer applied. The patch now gives bit 4's switches the inverted
gate and its ties the plain one, which inverts the bit as before, and a
pytest applies every planted patch with --dry-run, so a stale one fails in
seconds and not at the end of a run. ``signoff run --only faults`` on a
copy of that clone with the new patch caught the fault by trim_error at
24.8 to 67.4 K.

24. Trim out of codes over mismatch
===================================

The kit draws each npn13G2 instance's emitter area on its own, so Q1's one
instance against Q2's eight gives a ΔVBE mismatch near 2.7 mV, 5 % of the
PTAT current, and the first-insertion code moved by about 2.5 codes per σ
with the 0.164 pF trim unit. The nominal codes already ran from 6 at
ss_cold to 27 at ff_hot, and the model bench at 718aeee with 16 draws at
ff_hot picked code 31, the last, for three of them and 29 or 30 for five
more. The unit is now 0.267 pF, 3.2 % of the former mid-scale of 8.27 pF,
and C0 is 4 × 1.10 pF, so codes 0 to 31 span 0.55 to 1.55 of that
mid-scale and the nominal codes are 14, 8 and 21. ``make trim-samples`` at
eafa43b (model fitted to the extracted core and the schematic leaves) gave
codes 11 to 15, 6 to 9 and 18 to 23 at tt, ss_cold and ff_hot, with at
least six codes left at either end (WURL-RAMP crossings, section 10). A
code now moves the count by about 22, against 14 before, and the second
insertion takes out the residue.

25. Ripple at each corner's own code
====================================

The ripple runs at each corner's own first-insertion code on 0bf66e7 (core
extracted) gave 0.122 K at tt over 20 phases (code 14), 0.175 K at ss_cold
over 16 (code 8) and 0.094 K at ff_hot over eight (code 21), against the
review's 0.1 K. The shift had two parts, which the runs below took apart.

At ss_cold the shift was large at every phase (5.7 to 16.1 ns). AC runs of
the ripple deck in reset, VDDA driven against a quiet VSS, showed about
2.6 % of the VDDA-to-VSS ripple on the core's emitter nodes na and nb at
50 MHz, entering by several paths that all start at VDDA. Setting the branch
cascodes' drain junctions to zero area removed 14 % of it, holding vbp to
VDDA 28 %, and holding vbpc to VSS 37 %, while holding vbpc to VDDA added
13 %, as the 1 pF of section 10 did. No path could be cut on its own, so the
four analog blocks now share one rail, vdda_f, fed from VDDA through a
10 kΩ rppd and held to VSS by 2.2 pF of MIM. The ripple on na and nb falls
about tenfold, and the ripple between the comparator's inputs from 0.44 %
to 0.046 %. Every source and well biased from vbp and vbpc sits on the same
rail, so the 90 mV drop at ss_cold and 3.0 V stays out of their gate drive
(the quiet trip time did not move, and supply_shift at code 8 is 0.000 K).
Seven phases at ss_cold gave -6.9 to +0.7 ns, 0.075 K.

At ff_hot the shift was a sawtooth of 6.1 ns peak to peak whose sign turned
with phase. The trip locked onto the rising VDDD edges at the comparator's
y node. Near the trip y is held mostly by capacitance to VSS and follows
only about 0.3 of a VDDD step, while the first output inverter's threshold
follows VDDD, so a rising edge lifted the threshold past y and the chain
fired on that edge. In a waveform run at 135 degrees a 190 mV step lifted y
by 55 mV and n1 snapped from 0.29 to 0.89 V. With the second stage and
output of 8b1aa63 the sawtooth was 4.10 ns peak to peak, without the
comparator's wire loads 3.38 ns, and without the plate ties 6.22 ns, so the
rework of section 19 and its wire loads set it and the ties do not. With
the analog rail filtered alone, the sawtooth stayed and moved by about
-3 ns, so 19 phases gave -6.91 to +0.47 ns, 0.204 K, above the 0.2 K row. The
comparator's VDDD stage now has its own filter, a 10 kΩ rppd and 2.2 pF of
MIM from VDDD, and eleven phases at ff_hot gave -1.62 to -1.92 ns, 0.057 K.

The attempts at ff_hot under this review are listed below, with the ripple
runs at code 21 and the slope of 0.0338 us/K.

==================================================  ===================  ======================================
Attempt                                             Worst shift          Other effect, kept or not
==================================================  ===================  ======================================
1  First output inverter skewed toward VDDD         -4.91 ns at code 27  comparator_delay 30.8 ns; kept
                                                    (from -6.45 ns);     (410c442)
                                                    0.094 K, 8 phases
                                                    at code 21
2  y's 1.2 fF wire load to VDDD instead of VSS      -3.03 ns over four   none; not kept
                                                    phases
3  4 fF MIM from y to VDDD                          2.47 ns, 0.073 K     comparator_delay 43.4, 46.5 and
                                                                         40.3 ns at tt, ss_cold and ff_hot,
                                                                         over its 40 ns row; not kept
4  VDDD stage of the comparator behind 10 kΩ and    -1.92 ns, 0.057 K    comparator_delay 30.3 ns, spread
   2.2 pF, with the analog rail filtered            over 11 phases       7.7 ns, noise 0.0905 K; kept
==================================================  ===================  ======================================

The filters cost 2 916 µm² of MIM and 0.56 us of start-up at ss_cold
(3.11 to 3.67 us), which the start-up injector's charge of the whole vbp
line through the rail's 10 kΩ probably explains, though that was not run
apart. At ss_cold the filtered rail is the eighth attempt, after the seven of
section 10.

With both filters, the runs of WURL-RAMP crossings, section 11, gave
0.035 K at tt over three phases, 0.013 K at ss_cold at 67.5 degrees and
0.057 K at ff_hot over eleven phases, each at the corner's own code. The
sixteen phases were not run on this design, so ripple_margin stays in
``signoff/pending`` until they are.

26. Current bench stopped at a clock edge
=========================================

On the front end of this issue the current bench stopped with "timestep too
small" at 0.69 us, at the start pin, in the CI run of 0c45020, where the
deck of c9aa232 had run through. Copies of the deck run by hand to 1.6 to
3 us each stopped at a rising clock edge, between 0.19 and 1.94 us, with
the trouble reported at the clock pin, the start pin, the clock pin cell or
an npn of the core: node shunts of 1e11 and 1e10 ohm, reltol 1e-4 and
3e-4, a 1 ns maximum step, itl4 raised to 100, trapezoidal and first-order
integration, abstol 1e-10 and 1e-13, a tanh-shaped clock without
breakpoints, both rail filters removed, and the filters' rppd as ideal
resistors. The deck and leaves of c9aa232, run the same way on this
machine, passed 2.5 us. The run without the rail filters stopped too, so
the redrawn core, the larger trim or the skewed output inverter sets it,
alone or together, and which one was not run apart. The bench
keeps its 1e11 ohm shunt and 2 ns step, supply_current is not measured, and
the row stands in ``signoff/pending`` with the last figure of c9aa232.

27. Slow and unconverged runs on the present front end
======================================================

In the CI run of 122ef4a the ripple bench at ss_cold (five runs in series at
code 16) had used 23 CPU-minutes when signoff stopped it at 30 minutes,
where the whole bench took 18.5 CPU-minutes at c9aa232, and the conversion
at ss_cold took about 23 CPU-minutes against 10.2. The ripple runs of
``make ripple-phases`` at ss_cold took about 10 CPU-minutes each on 0bf66e7
already, before the rail filters, so the larger trim or the redrawn core
slowed them, and which of the two was not run apart. Mismatch samples 6 and
9 of the model bench stopped in the same run with "Transient op failed,
timestep too small" in the block deck, which all 16 samples had passed at
eafa43b before the rail filters. Neither fault is fixed, and the rows they
leave without a figure stand in ``signoff/pending``.

28. Bench windows too short for code 16 at ss_cold
==================================================

With the larger trim unit, code 16 at ss_cold trips about 22.4 us into the
ripple and supply runs, and the supply bench at ss_cold gave no figure in its
22 us window (signoff sim on 90c96c8, extracted). The code_linearity window
of 12 us left 0.13 us after code 31 reached 0.25 V, and the conversion's
21.6 us window 0.3 us after done. The windows are now 26, 14 and 24 us, and
each run still ends at its stop condition, so the longer window costs
nothing where the ramp trips earlier.

29. Start-up after slow VDDA ramps
==================================

With VDDA ramping in 3 to 20 us the core took up to 9.26 us after the end of
the ramp to come within 1 % of its operating point (ss, 3.0 V, 125 C, 10 us
ramp), and 6.31, 5.14 and 5.54 us at tt, ss_cold and ff_hot (10 us ramp),
where the 1 us ramp of the startup bench gave 2.64, 3.67 and 2.60 us
(signoff sim of the startup bench on 7a7639c, core extracted). The start-up
let go on its current sense alone, at 14 to 20 % of the final current and
about 2 V of VDDA (schematic, 10 us ramp at tt). Its precharges of nbias,
the tail and ncas are NMOS followers of sux, one threshold below it, so at
release nbias sat about 0.2 V below its bias. The sinks were then weak, the
load mirror that MSM had turned on lifted the fold nodes above the tail, and
the input pair was off (seen on the first attempt below). The tail rose only as fast as MT, whose gate ptg
follows nbias through MNT, and as it rose the pair's gate-to-body
capacitance lifted na and nb, so the core current overshot before the loop
took hold. On the first attempt below, at ss_cold with a 3 us ramp, nbias
was 0.78 V against 1.01 V and the tail 0.80 V against 1.50 V at release. On
that attempt's netlist, an ideal source holding nbias at 1.0 V while sux was
high brought ss_cold and tt at 3.0 V, -40 C under 3.3 us for ramps of 1 to
10 us, which pointed at nbias.

The attempts are listed below. Worst is the largest startup_us over the
ramps of 1, 3, 5, 10 and 20 us at tt, ss_cold, ff_hot and the ten other
crossings of 3.0 and 3.6 V with -40 and 125 C at tt, ss and ff. The first
and last rows are ``signoff sim`` of the startup bench through
``crossings/crossings.toml`` on the drawn core. The middle row's devices
were appended to the first row's extracted netlist, without wiring of their
own. Every figure is extracted.

=====================================================  ==========================================
Change                                                 Worst startup_us
=====================================================  ==========================================
1. Release pair: na against nb on 3:2 units of a       5.70 us (tt, 3.0 V, -40 C, 3 us ramp);
   0.25 uA tail from vbp, the difference mirrored      5.62 at ss_cold, 3 us; 4.36 at ss_cold, 1 us
   onto MSR 4/1, which lets go near 3/4 of the PTAT
   current at any VDDA
2. As 1, with sux inverted (MSW 2/1, MSU 0.5/10 from   7.07 us (ff, 3.6 V, -40 C, 1 us ramp);
   vbp) and nbias lifted from VDDA by MSL 0.5/10       nbias overshoots at 3.6 V
3. As 2, MSL 0.3/20, drawn                             4.31 us (ss_cold, 1 us ramp)
=====================================================  ==========================================

On the same appended netlists, each run at four to seven of the corners with
ramps of 1 to 10 us, no other change beat row 3: four times the nbias
current in MPN and MNB (worst 4.77 us, 1.7 uA more), with it a PMOS tail
precharge from VDDA (14.4 us, the tail overcharged) or ptg pulled down by
sux (9.53 us, the tail far above its bias), the release pair's tail from
ptg, so that it waits for the OTA's tail (5.59 us, the core at 8 uA before
release), and with that a weaker injector MSI 1/30 (14.8 us), and hysteresis
on the release pair (10.1 us, the core left low without a second start). The
tail mirror taken from vbp instead of ptg left the startup bench's operating
point at zero current.

Row 3 is the core now. MSL draws no current once the core runs, since MSW is
then off and MSU holds sxb at VDDA, and the startup bench reads MSL with the
other start-up devices. The drawn core grew from 15 349 to 16 928 um2 and
passes DRC and LVS. The operating point is unchanged to five digits (1.0097,
0.71247 and 1.4825 uA at tt, ss_cold and ff_hot), the phase margin is 64.3
to 64.7 degrees and supply_shift 0.0000 to 0.0041 K at tt, ss_cold and
ff_hot (signoff sim of the loop and supply benches on the design of 32f3122,
extracted). The 1 us ramp at ss_cold is 4.31 us against 3.67 us before:
there the tail still starts 0.5 V below its bias, and the core current
overshoots to 3.6 times its final value for about 1 us after release.

30. Noise and model benches on the reworked core
================================================

On the core of section 29 the noise bench at ss_cold stopped in the fourth
of its four trip sweeps: the sweep's own operating point, 50 nV from the
trip, failed gmin and source stepping and the transient operating point
with "timestep too small" at an npn of the core, and ran for more than ten
minutes. The first attempt's core, without MSL, failed the same way in the
third sweep. With itl1 at 1000, with a 1e12 ohm node shunt, and with the
sweep started 2 uV below the last crossing, the fourth sweep still failed,
and 100 gmin steps failed the first operating point. The bench now finds
the trip in three sweeps, the last of 400 steps of 12.5 nV, which gives the
offset within the post script's window: -35.203 uV at ss_cold, and
102.382 uV and 0.06348 K at tt as with four sweeps.

In the CI run of 0075272 the model bench's comparator offset sweep, a
transient of 100 us in steps of up to 1 us, stopped with 'timestep too
small' at the comparator's output jump in tt samples 6 (at 0 C), 14 and 15,
and in the planted trim_msb_polarity fault's run at tt, with the trouble
reported at an npn of the extracted core's Q2 array, and sample 11 found no
operating point in the trim-code loop. With steps of at most 0.25 us those
decks, run by hand, finished, and sample 6's offsets moved by at most 10 uV,
but in the CI run of 4eec024 samples 7, 13 and 16 stopped in the same way
instead, and sample 11 again found no operating point. A .nodeset of the
core's nodes near their operating point let sample 11 finish by hand, but
not the fault's run at ff_hot, so it was not taken. With the planted trim
fault the run at ff_hot found no operating point in both CI runs, and at tt
and ss_cold the fault left trim_error within 1.5 K or gave no figure, so the
faults check did not catch it, where it was caught on 122ef4a. The failures
have the same form as those of samples 6 and 9 on 122ef4a and are not fixed:
trim_error_mismatch, trim_code_spare_mismatch and the trim fault stand in
``signoff/pending``.
