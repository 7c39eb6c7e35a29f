=====================
WURL-RAMP crossings
=====================

The specification's rows are judged at tt, ss_cold and ff_hot. The runs
below take each block's shortest bench to the other corners that the
specification's ranges allow, to the supply ramp and order, to eight ripple
phases and to the model's safe-operating-area warnings. They ran once,
outside CI, by ``make crossings`` (configuration ``crossings/crossings.toml``)
on the design of commit d96df19 unless a section names another, with the
drawn PTAT core extracted and the other leaves as schematics. No row is
judged in these runs. The limits quoted below are those of the
specification's rows and of the project's own rows, applied to the printed
figures.

1. Corners
==========

The crossing corners are listed below. VDDD is 1.08 V with VDDA at 3.0 V,
1.2 V with 3.3 V and 1.32 V with 3.6 V.

=================  =======  =========  ====  ======  ========  ======
Corner             MOS      res, cap   npn   Temp    VDDA      VDDD
=================  =======  =========  ====  ======  ========  ======
ss_hot             ss       wcs        wcs   125 C   3.0 V     1.08 V
ff_cold            ff       bcs        bcs   -40 C   3.6 V     1.32 V
ff_hot_3v0         ff       bcs        bcs   125 C   3.0 V     1.08 V
sf                 sf       typ        typ   27 C    3.3 V     1.2 V
fs                 fs       typ        typ   27 C    3.3 V     1.2 V
ff_wcs_passives    ff       wcs        bcs   125 C   3.6 V     1.32 V
ss_bcs_passives    ss       bcs        wcs   -40 C   3.0 V     1.08 V
ff_hot_soa         ff       bcs        bcs   125 C   3.6 V     1.32 V
=================  =======  =========  ====  ======  ========  ======

ff_hot_soa is ff_hot with the hv MOS models' safe-operating-area warnings on
(SWSOA = 1).

2. Block benches at the crossings
=================================

Each block's shortest bench ran once at each crossing corner: startup and
loop for the core, comparator_delay for the comparator and the threshold,
code_linearity for the ramp generator, and conversion for the whole circuit
at code 16 and the corner's temperature. The figures are listed below.

=================  ========  ======  ==============  ========  ========  ====================
Corner             Start-up  Margin  Comparator      Spread    C(code)   Conversion
                                     delay, -40 /    of delay  residual  count, error
                                     125 C
=================  ========  ======  ==============  ========  ========  ====================
ss_hot             3.58 us   64.9    33.5 / 30.0 ns  3.5 ns    0.0004 %  497, 0 LSB
ff_cold            2.56 us   66.0    32.9 / 29.4 ns  3.4 ns    0.0001 %  813, 0 LSB
ff_hot_3v0         3.21 us   65.4    28.8 / 25.9 ns  2.9 ns    0.0028 %  329, 0 LSB
sf                 2.38 us   65.0    32.3 / 29.0 ns  3.3 ns    0.0002 %  684, 0 LSB
fs                 2.27 us   65.4    33.8 / 31.1 ns  2.7 ns    0.0002 %  683, 0 LSB
ff_wcs_passives    2.35 us   64.2    42.0 / 37.4 ns  4.6 ns    0.0036 %  480, 0 LSB
ss_bcs_passives    2.93 us   66.7    27.3 / 24.5 ns  2.8 ns    0.0002 %  824, 0 LSB
=================  ========  ======  ==============  ========  ========  ====================

The Start-up column is the startup bench's single 1 us VDDA ramp on the
core of d96df19. The present core, whose start-up was reworked for slower
ramps, is in section 3 with ramps of 1 to 20 us at every corner above.
Every corner starts within the 5 us of the startup row, keeps more than 55
degrees of phase margin, and converts with the count matching the trip time.
One case misses a row of the project's own: with ff transistors and wcs
passives at 3.6 V the comparator's delay at -40 C is 42.0 ns against the
40 ns of comparator_delay. Its spread over temperature, which is what enters
the reading, stays at 4.6 ns against 20 ns.

The comparator was reworked once estimated wire loads were put on its
internal nets (design failures, section 19), and its delay bench ran again
at each crossing corner (``signoff sim`` of comparator_delay at a9ff438,
core extracted, other leaves from their schematics). The figures below
replace the delay columns above. ss_hot and ff_cold give the ss_cold and
ff_hot figures, because the bench sets both temperatures itself. Every
corner meets both rows.

=================  ==============  ========
Corner             Delay, -40 /    Spread
                   125 C
=================  ==============  ========
ff_hot_3v0         21.3 / 19.6 ns  1.7 ns
sf                 25.1 / 22.6 ns  2.5 ns
fs                 27.0 / 25.7 ns  1.3 ns
ff_wcs_passives    35.4 / 35.0 ns  0.4 ns
ss_bcs_passives    21.0 / 15.9 ns  5.1 ns
=================  ==============  ========

The other columns were not run again on the reworked comparator and the
tied trim plates.

3. Supply ramp and order
========================

The startup bench runs VDDA ramps of 1, 3, 5, 10 and 20 us in turn, with
VDDD up from the start, and gives the worst as startup_us, the time from the
end of the ramp until the core's current stays within 1 % of its operating
point. It ran at the signed-off corners, at the corners of section 1 but
ff_hot_soa, and at the other crossings of 3.0 and 3.6 V with -40 and 125 C
at tt, ss and ff (``signoff sim`` of the startup bench through
``crossings/crossings.toml`` on 32f3122, core extracted). The crossings
carry the passives of their transistor corner: wcs with ss and bcs with ff.
The figures are listed below. A negative figure means that the core was
within 1 % before VDDA reached its final value.

=================  =======  =======  =======  =======  =======
Corner             1 us     3 us     5 us     10 us    20 us
=================  =======  =======  =======  =======  =======
tt                 3.25 us  2.79 us  3.04 us  2.18 us  0.02 us
ss_cold            4.31 us  3.63 us  3.33 us  1.85 us  0.03 us
ff_hot             2.85 us  2.48 us  1.84 us  0.02 us  -5.75 us
ss_hot             3.87 us  3.36 us  3.05 us  1.33 us  -3.46 us
ff_cold            3.08 us  2.45 us  1.84 us  0.20 us  0.02 us
ff_hot_3v0         3.42 us  2.89 us  2.42 us  0.02 us  -4.52 us
sf                 2.75 us  2.83 us  3.03 us  1.99 us  0.02 us
fs                 3.59 us  2.75 us  2.93 us  2.93 us  0.02 us
ff_wcs_passives    3.83 us  2.41 us  1.88 us  0.03 us  0.01 us
ss_bcs_passives    3.40 us  3.28 us  2.83 us  1.30 us  0.01 us
ff_cold_3v0        2.95 us  3.00 us  2.48 us  0.79 us  0.01 us
ss_cold_3v6        3.69 us  3.04 us  2.62 us  0.88 us  0.03 us
ss_hot_3v6         3.94 us  2.73 us  2.28 us  0.59 us  0.01 us
tt_cold_3v0        3.76 us  3.28 us  2.90 us  1.29 us  0.02 us
tt_cold_3v6        3.37 us  2.73 us  2.23 us  0.59 us  0.02 us
tt_hot_3v0         3.65 us  3.10 us  2.73 us  0.07 us  -3.96 us
tt_hot_3v6         3.59 us  2.57 us  2.06 us  0.18 us  -2.01 us
=================  =======  =======  =======  =======  =======

Every ramp at every corner starts within the 5 us of the startup row. The
worst is the 1 us ramp at ss_cold, 4.31 us. In every run the current ends
within 0.08 % of its operating point and the start-up branch below 0.002 %
of it. Ramps between those run, and ramps shorter than 1 us, were not run.

The startup bench also ran at the three signed-off corners with VDDA
ramping in 100 us, and with VDDD rising 100 us after a 1 us VDDA ramp
(``signoff sim`` through ``crossings/crossings.toml`` on 32f3122, core
extracted; the slow ramp's figure is the bench's startup_us_ramp100,
because the bench of that commit clamped a single negative time to 0 in
startup_us). With the slow ramp the core reached its final current before
VDDA reached its final value, so the figure, counted from the end of the
ramp, is negative. With VDDD late the ramp generator's reset is not driven,
and the ramp node is held by the clamp alone. The figures are listed below.

=========  =======================  ============================  =================
Corner     100 us VDDA ramp,        VDDD 100 us late, last exit   Ramp while VDDD
           figure                   after the VDDA ramp           is down
=========  =======================  ============================  =================
tt         -40.9 us                 99.79 us                      0.03 V
ss_cold    -30.7 us                 99.96 us                      1.06 V
ff_hot     -43.7 us                 99.63 us                      0.88 V
=========  =======================  ============================  =================

With VDDD late the bench counts the last exit from the 1 % band, and that
comes as VDDD rises. At tt the current is within 1 % from 3.27 us after the
VDDA ramp until VDDD rises at 100 us, leaves it by up to 13 % from 100.47 to
100.80 us, and settles again (the same run with the core current written
out). The first settling at ss_cold and ff_hot was not read out. The core of
7a7639c, before the start-up rework, gave 99.65 us at tt in the same run,
where the design of d96df19 gave 2.33 us, so the disturbance came with a
later change of the front end; its path is not yet traced.

In every case the core ends within 2 % of its PTAT value and its start-up
branch below 0.05 % of its current, and the ramp node stays below the 1.6 V
junction limit of the plan.

4. Ripple at eight phases
=========================

The ripple bench ran with eight phases of the 50 MHz ripple against the
release, 45 degrees apart, where the ripple_shift row takes two (0 and 180
degrees). The shifts of the trip time are listed below, with the worst of the
eight converted to K by the bench's own slope. The runs are the
ripple_phases bench of ``make crossings``, run alone at each corner on the
design of c9aa232, the front end's second revision (core extracted, 14.0,
42.7 and 7.3 CPU-minutes at tt, ss_cold and ff_hot).

=========  =====  =====  =====  =====  =====  =====  =====  =====  ========
Corner     0      45     90     135    180    225    270    315    Worst
=========  =====  =====  =====  =====  =====  =====  =====  =====  ========
tt         6.68   -2.53  -0.22  2.00   1.91   2.30   2.99   4.57   0.116 K
ss_cold    9.06   11.34  13.70  16.08  18.40  20.50  19.43  6.91   0.179 K
ff_hot     -2.14  -1.76  -0.86  1.01   1.07   -5.07  -3.77  -3.16  0.183 K
=========  =====  =====  =====  =====  =====  =====  =====  =====  ========

The shifts are in ns, and the slopes are 0.0579, 0.1148 and 0.0277 us/K.
The 0.2 K of the row holds at every phase and corner, but the factor of two
(0.1 K) that the review of the first cut asks does not hold at any corner:
ss_cold reaches 0.179 K at 225 degrees, where the row's two phases give
0.160 K, and ff_hot 0.183 K at 225 degrees, where they give 0.077 K.

The first front end, run the same way at d96df19, gave 0.094, 0.171 and
0.023 K, with 2.69 to 5.40 ns at tt, 14.24 to 19.48 ns at ss_cold and -0.34
to 0.62 ns at ff_hot. The second revision moved the shift at ff_hot most, to
-5.07 ns at 225 degrees; which of its changes did so (the wire loads, the
comparator's second stage or the plate ties) has not been run apart. At
ss_cold the shift is large at every phase, so the ripple is rectified there;
the design failures, section 10, traces it to the ripple between VDDA and
VSS on the core's emitter nodes and gives seven attempts, none kept. The
case is listed in ``signoff/pending`` (ripple_margin).

5. Safe operating area
======================

At ff_hot_soa the startup and conversion benches ran with the model's
warnings on. The model warns at every evaluation, Newton iterates included,
so ``wurl_ramp.soa_report`` keeps only values up to 3.65 V and reports the
worst value of each device's exceeded limit. The counts are listed below.

==========  ==========================  ==========================
Bench       Devices above a terminal    Devices above a junction
            limit (Vgs, Vgd, Vgb, Vds)  limit (Vdb, Vsb)
==========  ==========================  ==========================
startup     66                          59
conversion  186                         136
==========  ==========================  ==========================

The hv devices flagged see the whole 3.6 V supply by design: the latch level
shifters and the trim switches gated from VDDA, the source and cascode units
on vbp and vbpc while the core starts, and the core's fold and bias devices.
The junction warnings come from every PMOS whose well is at VDDA. The plan
keeps every voltage within the 3.6 V supply and takes the model's table
(3.0 V on terminals, 1.6 V on junctions) as stricter than the kit's own 3.3 V
cells. The conversion run also flags lv devices, among them the comparator's
output inverter (MPO, MNO) with Vgd up to 3.58 V against 1.6 V, and the kit
cells at the sequencer's pins. Each lv device was flagged 2 to 39 times
only, which points at Newton iterates of the operating point.

To tell converged points from iterates, the conversion bench ran once more at
ff_hot (commit 65e19e6, ``signoff sim`` of the ``conversion_wave`` deck of
``make curves``, copied by hand to write the lv nodes instead of the
waveforms), and the nodes of every lv device flagged in the front end were
read at all 33 708 accepted points, the operating point included. The
extremes are listed below, against VDDD = 1.32 V.

=====================================  =========  =========
Node                                   Least      Greatest
=====================================  =========  =========
comparator y (MPB, MPO, MNO gates)     -0.005 V   1.320 V
comparator p (MPA, MPB)                0.640 V    1.318 V
cmp (MPO, MNO drains, pin cell input)  -0.001 V   1.320 V
ramp_gen rst_b                         -0.037 V   1.368 V
rst (ramp_gen inverter input)          -0.022 V   1.340 V
ramp_gen trim0_b to trim4_b            0 V        1.320 V
trim0 to trim4 (pin cell outputs)      0 V        1.320 V
=====================================  =========  =========

No pair of these nodes is more than 1.41 V apart at any accepted point, so
the lv flags of the SOA run are Newton iterates and the lv devices stay
within the model's 1.6 V. The internal nodes of the kit cells at the pins
were not written out; their supplies and pins are the VDDD nets above.

6. Reset pedestal against VDDD
==============================

Design review DR5 asks that the ramp's pedestal at the release stay below
0.1 mV at ss_cold and move by less than 0.05 mV when VDDD drops by 0.2 V.
The conversion bench ran at ss_cold with VDDD at 1.08 V and at 0.88 V
(``signoff sim`` of the conversion bench with ``--at vddd=1.08`` and
``--at vddd=0.88``, core extracted, other leaves from their schematics).
The table below gives the pedestal before and after the off trim units'
bottom plates were tied to the ramp.

==================================  ===========  ===========  ==========
Commit                              1.08 V       0.88 V       Change
==================================  ===========  ===========  ==========
8b1aa63, plates floating            0.410 mV     0.658 mV     0.248 mV
0fca93e, ties 0.15/1 um             -0.076 mV    -0.081 mV    0.005 mV
16b2da6, ties 0.15/0.45 um          -0.076 mV    -0.081 mV    0.005 mV
6a9f657, with the new comparator    -0.093 mV    -0.099 mV    0.005 mV
==================================  ===========  ===========  ==========

Both targets are met at 16b2da6 and on the merged design of 6a9f657, whose
1.08 V figure comes from the conversion bench at ss_cold of the crossings
configuration, the same corner. The merge with the reworked comparator
moved the pedestal by about -0.02 mV, which leaves 7 uV of margin on the
0.1 mV target at 1.08 V. A floating plate went to about -0.6 V when the
ramp was cleared from the clamp, and its recovery through its switch
flowed through the reset switch and on across the release, so the pedestal
followed the switch's VDDD-gated resistance. With the ties the steering pair
carries the copy current during reset and the reset switch none. The ties at
1 um added 3.9 ns to the worst ripple phase at ss_cold (0.191 K), and at
0.45 um 1.1 ns (0.168 K), against 0.159 K before them (``signoff sim`` of the
ripple bench at ss_cold). The pedestal was measured at code 16, the bench's
code. A copy of the conversion deck stopped 2 us after the release, run by
hand at ss_cold and VDDD 1.08 V, gave about -0.18 mV at code 0 and
-0.05 mV at code 31.

7. Model bench with 100 samples
===============================

Design review DR3 asks for a 100-sample run of the model bench, where CI runs
16. ``make model-samples`` ran it at tt (commit 0ee2497, core extracted,
other leaves from their schematics, Verilog-A model fitted to each sample,
153 CPU-minutes). Every one of the 100 samples gave its figures, samples 40
and 45 among them, which found no operating point before the block deck
took its node shunt (design failures, section 20). The table below sums
them up.

==================================  ============================
Figure                              100 samples
==================================  ============================
trim_error_k, worst                 0.861 K (sample 13)
trim_error_k, mean and sigma        0.458 K and 0.150 K
trim_error_corrected_k, worst       0.499 K (sample 95)
trim_error_corrected_k, mean        0.250 K
untrimmed_k, 3 sigma                30.0 K
ota_offset_mv, sigma                0.373 mV
First-insertion code                9 to 20
==================================  ============================

Every sample meets the 1.5 K of the trim_error_mismatch row and the 1.0 K of
its stretch. With the fixed curvature correction every sample stays within
the 0.5 K of the project's own stretch row, the worst by 0.6 mK. The
sample's own table is ``build/model_samples/table.txt``.

8. Start-up over mismatch, half-on start and power-up
====================================================

The start-up bench takes its reference from an operating point of the same
deck and mismatch draw, found with a 1e11 ohm node shunt that is then
removed, and checks it loosely against NF·kT/q·ln 8/R (within 30 %) and
against the OTA's balance (within 1.5 mV). startup_us is the last exit of
the core's current from 1 % of that reference, and the run fails unless
the current ends within 2 % of it and the start-up branch carries below
0.05 % of it (design review DR8, DR17).

``make startup-samples`` ran the bench, with its five VDDA ramps, over 16
mismatch samples and the nominal draw at ss_cold and at ff_hot (its two
runs by hand with four jobs each, on b26ada1, core extracted,
9.4 CPU-minutes). Every run gave its figures and passed. The table below
gives the range over the 17 runs of each corner, each run's startup_us
being the worst of its five ramps.

==================================  ==================  ==================
Figure                              ss_cold             ff_hot
==================================  ==================  ==================
startup_us                          3.689 to 4.313 us   2.775 to 3.301 us
Final current against reference     -0.086 to -0.057 %  -0.031 to -0.021 %
Start-up branch                     below 3e-6 %        below 1.9e-3 %
Reference against the formula       -8.8 to 15.6 %      -8.7 to 15.8 %
OTA balance                         -0.39 to 0.70 mV    -0.39 to 0.68 mV
==================================  ==================  ==================

The spread of the reference against the formula, 7.4 % sigma at ss_cold,
comes from the core's own mismatch and that of the replica string. On
6a9f657 the same runs gave 5.3 % sigma; why the draws moved was not
traced.

``make startup-half-on`` holds the core's branches at half the reference
current for 10 us after a 1 us VDDA ramp and then releases them, and runs
the same start with the hold kept to the end (b26ada1, core extracted).
Released, the core settles in 4.013, 4.273 and 3.425 us at tt, ss_cold and
ff_hot. Held, it ends 43 to 47 % below the reference and reads 1000 us at
every corner, where settling against the run's own end would have passed
it.

``make power-up`` runs the whole circuit with the sequencer in
co-simulation while VDDA ramps to its corner's supply in 100 us, with a
start pulse every 2 us from 1 us on, VDDD up from the start or rising 100 us
after VDDA, and rst_n released 5 us after both supplies are in range (design
review DR9). Each conversion's count is compared with its own trip time and
with a conversion of the conversion bench started at 40.4 us. The runs below
were made on branch startup at 3b8d637, whose front end was that of
8b1aa63, before the comparator's rework and the plate ties (core extracted,
185 CPU-minutes for the six runs).

===========  ====================  ====================  =========
Corner       Conversions, VDDD     Conversions, VDDD     Count
             first                 100 us late
===========  ====================  ====================  =========
tt           3                     3                     689
ss_cold      2                     2                     1225
ff_hot       6                     6                     332
===========  ====================  ====================  =========

Every conversion counted its trip time to 0 LSB with no flag raised, and
its count equalled the steady conversion's. rst_n came 5.03 us (VDDD
first) and 5.10 us (VDDD late) after the supplies were in range. In that
front end a conversion started 2.4 us after the operating point read 0.4 to
0.6 mV of pedestal still settling, up to two counts at ss_cold, so the
steady count is taken from a start at 40.4 us. On the merged design of
6a9f657 a start at 2.4 us and one at 40.4 us both give 1228 counts and a
pedestal of -0.093 mV at ss_cold, so the slow settling went with the
floating plates.

``make power-up STARTUP_RUNS=ss_cold POWER_UP_JOBS=2`` ran ss_cold again on
the merged design, at commit c9aa232 (core extracted, 70.8 CPU-minutes of
the target, of which the two power-up runs took 33.6 and 18.0 minutes as
ngspice printed them). Both supply orders gave two conversions, releases at
108.02 and 130.03 us with VDDD first and 109.02 and 130.03 us with VDDD
late, each counting 1228 against 1228 from its trip time, 0 LSB, with no
flag raised, and equal to the steady conversion's 1228. rst_n came 5.03 us
(VDDD first) and 5.10 us (VDDD late) after the supplies were in range. tt
and ff_hot have not been run on the merged design; their figures above are
those of 3b8d637.

9. CI runs of the second revision
=================================

The front end's second revision went through two CI runs on clean clones.
The first, on commit c9aa232, met every row at every corner, and the drawn
core's configuration ended SIGNOFF PASS (DRC clean, LVS matched,
core_phase_margin 64.9 to 65.3° over the three corners, its planted fault
caught by DRC as LU.b). The macro's configuration ended SIGNOFF FAIL on its
faults check alone. Its start-up and logic faults were caught, but the
planted trim fault's patch no longer applied to the ramp generator's
generator, whose trim units had gained plate ties (WURL-RAMP design
failures, section 23). The patch was rewritten to swap the gates of bit 4's
switches and ties, and a pytest now applies every planted patch with
--dry-run. On a copy of that clone with the new patch, ``signoff run --only
faults`` built the faulty ramp generator and failed trim_error at 24.8 to
67.4 K (codes 16, 31 and 0).

The second CI run, on commit 9e8f9d7, held the new patch and the documents.
It gave the same figures for every row and ended SIGNOFF PASS for both
configurations. The faults check caught all three faults of the macro
(startup 1000 us, trim_error 24.8 to 67.4 K, logic_mismatches 9). It took
49.7 minutes and 159.4 CPU-minutes, of which the current bench ran for
43.4 minutes. The first took 49.2 minutes and 150.8 CPU-minutes.

In the CI run of c9aa232 the ripple shift at ss_cold, 0.160 K at the row's
two phases, was the largest figure against its limit (0.148 K in the CI run
of 2a58396, before the second revision). The sequencer's share of the supply
current was 40.4 µA on VDDD, against the 25 µA target of design review DR1;
that figure also holds the comparator's second stage and the pin cells.

10. Trim reach over mismatch
============================

The trim unit was enlarged to 0.267 pF so that the first insertion finds its
code inside the array at every corner and sample (WURL-RAMP design failures,
section 24). ``make trim-samples`` ran the model bench over CI's 16 mismatch
draws at tt, ss_cold and ff_hot on commit eafa43b (Verilog-A model fitted to
the extracted core and the schematic leaves of each draw). Without mismatch
the codes are 14, 8 and 21. Every sample's first-insertion code is listed
below.

======  ====  =======  ======
Sample  tt    ss_cold  ff_hot
======  ====  =======  ======
1       12    7        19    
2       13    8        20    
3       11    6        18    
4       12    7        19    
5       12    6        18    
6       15    9        23    
7       13    8        20    
8       12    6        18    
9       14    8        22    
10      14    9        22    
11      14    8        21    
12      14    8        21    
13      11    6        18    
14      14    9        22    
15      15    9        22    
16      13    7        20    
======  ====  =======  ======

The spread of each corner is summarised in the table below, where the
fewest spare is the smaller number of codes left on either side of a
sample's code, over the 16 samples.

=======  ========  =====  =====  ==============  ==============  ============
Corner   Codes     Mean   σ      Mean - 3σ       Mean + 3σ       Fewest spare
=======  ========  =====  =====  ==============  ==============  ============
tt       11 to 15  13.06  1.29   9.19            16.93           11
ss_cold  6 to 9    7.56   1.15   4.10            11.02           6
ff_hot   18 to 23  20.19  1.72   15.02           25.35           8
=======  ========  =====  =====  ==============  ==============  ============

Every sample keeps at least two codes at either end, and each corner's mean
± 3σ lies within 0 to 31. The same target on commit 9b2c5e4, before the
core was redrawn with its dummies, whose added instances change the draws,
gave codes 10 to 17, 5 to 11 and 17 to 25, σ up to 2.23 codes and a highest
mean + 3σ of 27.87 at ff_hot, also within the range. The samples at ss_cold
and ff_hot are run outside CI, which holds the 16 samples at tt only
(trim_code_spare_mismatch). The target took 54.7 CPU-minutes (18.5, 18.7
and 17.5 at tt, ss_cold and ff_hot, the sum of its ngspice runs).

11. Ripple at each corner's own code
====================================

``make ripple-phases`` runs the ripple bench at each corner's own
first-insertion code, which it reads from a run of the model bench at that
corner: 14, 8 and 21 at tt, ss_cold and ff_hot. Each corner gets sixteen
phases 22.5 degrees apart, four more 5.625 degrees either side of the two
neighbours whose shifts differ most, the quiet run and two slope runs 4 K
apart, each a run of its own, and then the supply bench at the same code.
The shift is converted to K with the corner's own slope.

The target ran on 0bf66e7, before the rail filters, at tt in full and at
ss_cold without its fine phases, with the core extracted and the other
leaves as schematics. Its shifts in ns are listed below.

=====  ======  =======
Phase  tt      ss_cold
=====  ======  =======
0      6.1     9.2
22.5   7.0     10.4
45     5.8     11.6
67.5   5.5     12.8
90     -0.8    14.0
112.5  0.3     15.1
135    1.4     16.1
157.5  2.5     16.1
180    2.5     15.5
202.5  2.7     15.4
225    2.9     15.1
247.5  3.1     11.1
270    3.4     10.8
292.5  3.7     5.7
315    4.2     6.8
337.5  5.1     8.0
=====  ======  =======

The fine phases at tt were 61.875, 73.125, 84.375 and 95.625 degrees, with
5.6, 5.4, -1.1 and -0.6 ns. The slopes were 0.0574 and 0.0921 us/K, so the
worst shifts were 0.122 K at tt (22.5 degrees) and 0.175 K at ss_cold (135
degrees). Eight phases at ff_hot, run apart from the target, gave -3.16 to
+2.97 ns at 0.0338 us/K, 0.094 K (WURL-RAMP design failures, section 25).

On the design with both rail filters the target was started, and its runs
were stopped so that the CI run of section 12 had the machine. The runs it
and the runs of section 25 of the design failures made are listed below,
core extracted.

=======  ====  ===============================================  ========  ===============
Corner   Code  Phases (degrees)                                 Shift     Worst
=======  ====  ===============================================  ========  ===============
tt       14    0, 22.5, 45                                      -1.9 to   0.035 K
                                                                -2.0 ns
ss_cold  8     67.5                                             -1.2 ns   0.013 K
ff_hot   21    0, 22.5, 45, 56.25, 67.5, 90, 135, 180, 225,     -1.62 to  0.057 K
               270, 315                                         -1.92 ns
=======  ====  ===============================================  ========  ===============

The runs at tt and ss_cold are on 122ef4a, and those at ff_hot on 6c509ca,
which lacks only the 60 fF and 30 fF wire loads on the two filtered rails.
The phases that gave the worst shift before the filters (22.5 degrees at
tt, 67.5 degrees at ss_cold with the analog rail filtered alone, 61.875 to
67.5 degrees at ff_hot) are among them, but the sixteen phases and their
fine phases were not run on this design at any corner, so the case stays in
``signoff/pending`` (ripple_margin). The supply runs at each corner's own
code were not made either, except at ss_cold on 90c96c8 (0.000 K at code 8).

12. CI run of the trim, the redrawn core and the rail filters
=============================================================

The CI run on a clean clone of 122ef4a ended SIGNOFF PASS for the drawn
core's configuration and SIGNOFF FAIL for the macro's, where 17 of 22 rows
passed. supply_current gave no figure, because the current bench stopped on
"timestep too small" at a clock edge (design failures, section 26).
ripple_shift at ss_cold and conversion_time_cold gave none because their
runs had not finished after signoff's 30 minutes, and trim_error_mismatch
and trim_code_spare_mismatch none because mismatch samples 6 and 9 found no
transient operating point in the model bench's block deck (design failures,
section 27). Every other row was met, and the faults check caught all
three planted faults. The run
took 47.5 minutes and 258 CPU-minutes, over the 200 that a 2-core landing
allows. Two earlier CI runs on 0c45020 and 99026d0 were stopped once the
current bench had failed in them.

13. CI runs of the start-up rework
==================================

The CI runs on clean clones of 0075272 and 4eec024, the core with the
release pair and the nbias lift of design failures, section 29, ended
SIGNOFF PASS for the drawn core's configuration and SIGNOFF FAIL for the
macro's. In each, 17 of 22 rows passed and the same five rows as on 122ef4a
gave no figure, and the faults check caught the start-up and logic faults
but not the trim fault, whose model run at ff_hot found no operating point
(design failures, section 30). In the run of 4eec024 startup gave 3.25,
4.31 and 2.85 us at tt, ss_cold and ff_hot over its five VDDA ramps. The run of 4eec024, whose
figures are the README's results, took 45.2 minutes and 259.6 CPU-minutes,
and that of 0075272 238.6 CPU-minutes.
A CI run of d7b9953, with the trim fault in ``signoff/pending``, ended
SIGNOFF OPEN for the macro and took 50.2 minutes and 283.1 CPU-minutes.
