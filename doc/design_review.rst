Design review of the charge-share read column
=============================================

1. Findings
-----------

Each finding of the design review of the charge-share read column (R1 to
R14), each case of the second review (S1 to S3), each finding of the
third review (R15 to R19) and the findings R20 to R24 and R27 of the
fourth review have one row in the table below. The severity is high where a row could pass on a failing design or a
block would not work, medium where a figure would be wrong or a budget
missed, and low for clarity or cost. Where the part is not built yet, the
last column names the step of the order of work that will cover it and the
row of signoff/pending that stands for it meanwhile.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With an NMOS pass device the shared level sits near mid-rail, where
       the device stops conducting at VDD minus its threshold. A lumped
       segment gave 245 mV of swing at ss -40 C and 357 mV at ff 85 C, so
       the swing follows the threshold over corners and mismatch.
     - high
     - The transfer gate is CMOS, sized so that the share settles to within
       2% of the equation at the slowest corner found.
     - The swing rows alone do not catch it, since the NMOS gate still
       gives more than their 100 mV. What catches it is
       tests/crosscheck/test_segment_crosscheck.py::test_swing_follows_the_capacitance_ratio,
       which holds the segment's swing at tt within 10% of the differential
       swing that the record predicts for the segment bench, with its own
       coupling (197.65 mV on the record of 2026-12-25; the NMOS study below
       ran against 282.4 mV, the GBL drop of the record of its day).
       benches/nmos_gate_study.py runs the segment bench on the schematics
       with and without the pass PMOS devices. Its run of 2026-12-24 gave
       261.1 mV of swing (reading a 1 and a 0) at tt, 261.4 and 261.5 mV
       at ss_cold and 254.5 and 254.3 mV at ff_hot with the CMOS gate,
       against 136.1 mV at tt, 107.2 mV at ss_cold and 155.0 and 154.9 mV
       at ff_hot with the NMOS devices alone, 52% below the prediction at
       tt, where the cross-check reads it, and 62% and 45% below it at the
       other two corners.
   * - R2
     - Halving one input device moves the mean offset by tens of millivolts
       while sigma grows by about a fifth, so sa_offset_sigma still passes
       and the planted fault is not caught.
     - high
     - The locked row sa_offset_3sigma holds the offset within plus and
       minus 45 mV about the mean, and the fault names that row.
     - The row sa_offset_3sigma with the offset bench, and the [[fault]]
       sa_input_half_width (tests/faults/sa_input_half_width.patch). In
       signoff's faults check of 2026-12-24 the fault moved the mean to 54
       to 78 mV and gave 101.6 mV for mean plus 3 sigma at ff_hot, against
       33.6 mV for the clean amplifier.
   * - R3
     - On a clean checkout sizing.py needs discharge times and extracted
       capacitances that exist only after studies outside CI or after the
       signoff run, so it crashes or sizes from estimates.
     - high
     - A committed characterisation record, written by make resize, names
       the run behind each value. sizing.py does arithmetic only and fails
       on a missing record, other sizes or a sample that never crossed.
     - The equations are in phabit/chargeshare.py with
       tests/test_chargeshare.py against hand calculations, and the
       mismatch coefficients are read from the kit at run time
       (tests/test_kit.py). phabit/sizing.py reads
       phabit/characterisation.toml, written by make resize, and
       tests/test_sizing.py holds each rule against a hand calculation and
       fails a record that is missing, garbled, measured with other sizes or
       holding a sample that never crossed. The input-pair rule and make
       predict are still open (study:sizing).
   * - R4
     - The first budget came to about 14,000 CPU seconds, about 117 minutes
       on 2 cores before DRC, LVS and extraction, over the 60-minute limit
       of CI.
     - medium
     - Every bench has a costed line, fault repeats included (about 8,400
       CPU seconds), and the cost a run is the lever, since samples and
       corners are locked.
     - The README records each bench's measured CPU seconds a run, and
       make signoff prints the wall and CPU time of every signoff run.
   * - R5
     - A ramp of 0.5 mV a cycle over the span of a half-width device takes
       hundreds of latch cycles, and a ramp sized for the clean design never
       trips on the faulty one, so the run is void and the fault is not
       caught.
     - high
     - The ramp runs in three resolutions (architecture, section 5): a
       coarse ramp of 16 mV a cycle from -128 mV, a medium ramp of 2 mV a
       cycle across the coarse step that tripped, and fine ramps of 0.25 mV
       a cycle up and down about the medium trip. A sample with no coarse
       trip within plus and minus 128 mV prints 250 mV with its sign. The
       first version, a 4 mV coarse ramp over plus and minus 250 mV, took
       about 95 strobes a run; the three resolutions take 20 to 31.
     - benches/offset.sp.j2 and phabit/offset.py, with tests/test_offset.py
       (each stage's trip from printed strobes, a coarse ramp with no trip
       printing 250 mV with its sign, trips on the second and last strobe,
       a garbled or missing run). tests/crosscheck/test_offset_crosscheck.py
       strobes one sample 2 mV either side of its found offset.
       tests/test_benchdecks.py::test_offset_decision_node_stays_far_from_zero
       holds the decision node away from 0 V, where runs near balance
       stopped on "timestep too small". The faults check caught
       sa_input_half_width at every corner in the run of 2026-12-24
       (README, section 4).
   * - R6
     - Reading a 0 in segment 0 and a 1 in segment 1 never passes a
       discharged line through segment 0's GBLX gate or segment 1's GBL
       gate, so an open in either leaves gbl_swing_min passing.
     - high
     - A 1 and a 0 are read in each segment in every sample, and the fault
       tg_contact_swing opens segment 1's GBLX gate.
     - Steps 6 and 7: the read bench and the fault. Not built yet
       (column:spec:gbl_swing_min, faults:tg_contact_swing).
   * - R7
     - The offset was to be found with GBL and GBLX held by bench sources,
       which absorb kickback. A sample that latches the wrong way would
       still print a positive margin, and its access time would be the edge
       of the wrong output.
     - high
     - The locked row read_errors compares DOUT with the written data.
       Access time runs to the expected output, and the offset search lets
       the pair float before SAE at the read's common mode.
     - Step 6: the read bench. Not built yet (column:spec:read_errors).
   * - R8
     - When the word line falls, its coupling pulls a fully discharged LBL a
       few millivolts below VSS, so a residual with a lone maximum is met
       only by being negative, which signoff fails on a healthy column.
     - medium
     - The locked row lbl_discharged holds 100 * (VDD - V_LBL) / VDD with a
       minimum of 95.
     - Step 6: the read bench. Not built yet (column:spec:lbl_discharged).
   * - R9
     - The word-line pulse was taken from ss at -40 C alone, while ss at
       85 C may be slower at 0.9 V. A discharge measured under the pulse it
       sets lets the slowest samples fail to cross, and a maximum that skips
       them hides them.
     - high
     - The discharge study holds the word line open until every sample
       crosses, at every corner and crossing, and each timing rule takes the
       slowest corner found.
     - The discharge study of make resize (benches/discharge.sp.j2) holds
       the word line open for 3 ns, counts a sample that does not cross as
       not crossed, and runs at the five corners over 100 samples.
       tests/test_sizing.py gives the pulse to the slower of ss_hot and
       ss_cold in both orders, and tests/crosscheck compares the nominal tt
       time with a DC integral of the read current. The 500 samples and the
       crossings are open (study:discharge, study:crossings).
   * - R10
     - A write leaves a line at VSS. A precharge sized from a read's partial
       drop can leave GBL or LBLX tens of millivolts low at the next read,
       and the write is weakest at sf, which no bench ran.
     - high
     - Every read follows a write of the opposite data in its segment, both
       precharges are sized from the post-write state, and a write-then-read
       runs at the sf and fs crossings.
     - The segment bench (benches/segment.sp.j2) reads each datum after a
       write of the opposite one, and make resize times both precharges
       after a write at all nine corners and crossings. The rows
       segment_lbl_precharged and segment_gbl_precharged hold both lines at
       99% of VDD at the five corners, and tests/crosscheck runs the bench
       again at the record's slowest corner for each line. The column's
       read bench is step 6 (study:crossings for its crossings).
   * - R11
     - A miss:* row, or column:faults kept until the column lands, would
       excuse any failing test or a fault that is not caught.
     - high
     - Miss rows are exact and name a strict expected failure, a miss row
       that names no test fails, and rows under column: name exact items.
     - tests/test_pending.py, and the collection hook of tests/conftest.py,
       which make unit switches on. signoff/pending holds no wildcard row.
   * - R12
     - pytest ran ahead of the signoff run, so every comparison with a
       signed-off figure had no input.
     - medium
     - make test runs the unit tests, then the build and the signoff run,
       then the cross-checks on that run's values.csv, which fail when an
       input is missing.
     - The test target of the Makefile, and tests/crosscheck, whose reader
       (phabit/values.py) is tested in tests/test_values.py.
   * - R13
     - The column step held the layout, extraction, five rows over Monte
       Carlo and four faults, and the study step held 5,000 runs, far over
       three hours each.
     - low
     - Eleven steps, with the column split into layout, read rows and
       faults, and mc500 run in the background across steps.
     - The order of work. Nothing to test.
   * - R14
     - The discharge row over Monte Carlo (about 200 more column runs) and a
       vddmin search of several reads a step were not priced.
     - medium
     - The discharge figures come from the read bench's own transient at no
       extra runs, and vddmin is a five-step bisection with its own budget
       line.
     - Step 6 for the discharge figures and step 9 for vddmin. Not built
       yet (column:spec:lbl_discharged, study:mc500).
   * - S1
     - If reset expanded the netlist with a fresh draw, each of the ten
       strobes of the offset bisection would test a different amplifier,
       and a sample with a 65 mV offset against a 100 mV swing would print
       about 90 mV of margin.
     - high
     - None needed for benches run by signoff, which seeds each run and
       keeps one draw across alterparam and reset. A deck run outside
       signoff has no such guarantee, so the read bench runs only through
       signoff.
     - The project rows reseed_drift (at most 10 uV within a run) and
       reseed_spread (at least 5 mV between samples) with benches/reseed.sp
       in every signoff run. In the signoff run of 2026-12-24 the level
       moved by at most 0.42 uV within a run, with 98 mV of sigma between
       5 samples at tt.
   * - S2
     - A bench source that ramps a 50 fF control load up and down returns
       its charge, so a read that costs 160 fJ prints about 120 fJ and
       passes the 150 fJ row.
     - high
     - Each control input is charged VDD times the charge delivered on its
       rising edges with no credit for falling ones, on top of the integral
       of V * I of the VDD supply.
     - Step 6: the read bench. Not built yet (column:spec:read_energy_tt,
       whose reason states the rule).
   * - S3
     - With a swing of 100 mV and a trip point of -65 mV, a read of a 0 has
       35 mV of margin, but swing plus the offset gives 165 mV and passes.
     - high
     - margin = d * (V(GBL) - V(GBLX) - Vt), with d = +1 for a stored 1
       and -1 for a stored 0, tested with offsets of both signs.
     - Step 6: the read bench and its post-processing tests. Not built yet
       (column:spec:swing_margin_min, whose reason states the rule).
   * - R15
     - The extracted segment bench costs 7.8 s a run, so a read bench built
       the same way on the column would cost about 35 s, and 603 runs about
       21,000 CPU seconds, past CI's time on 2 cores. Rows without named
       corners run at all five corners, so the conventional and vddmin
       stretch rows are 200 runs each.
     - medium
     - The budget table counts 200 runs for those rows and holds the whole
       run to about 11,500 CPU seconds, and the read step starts by timing a
       stand-in on the extracted column before the bench is written.
     - The stand-in (benches/read_standin.py, bench read_standin of
       signoff/studies.toml) ran the segment bench's writes and reads on
       the extracted column at the five corners on 2026-12-25: 76 to 100 s
       a run at the 5 ps limit, 16 to 18 s at 50 ps, 8 to 11 s with the
       read cells set by .ic at 50 ps, and 3.2 s so with "c" at tt, every
       swing within 0.4% of the first (README, section 5). The read bench
       itself is step 6 and not built yet (column:spec:gbl_swing_min).
   * - R16
     - The record's C_LBL and C_GBL come from charge integration and include
       junctions and gates, while a sum of an extracted netlist's
       capacitors holds wiring only, so make predict would fail a healthy
       column or hide a change of device load.
     - medium
     - make predict runs the capacitance study on the extracted column in
       the read state, with the amplifier in reset, and compares those
       totals with the record.
     - make predict (phabit/predict.py), run by make test after the
       layout, with tests/test_predict.py (totals just inside and outside
       10% on each side, each line off alone, placements 1.9% and 2.1%
       apart, missing and garbled netlists and logs) and
       tests/crosscheck/test_predict_crosscheck.py (C_LBL against a hand
       count, within 30%). Its first run on the column found C_GBL 57 to
       62% above the record, whose rest of the global line was an
       estimate, and make resize now takes that rest from the column.
   * - R17
     - The second column of a pair runs its global pair about 30 um further
       over the first column's amplifier, about 3 fF more on C_GBL, which
       lowers the swing by about 20 mV at ss_cold, and the first amplifier
       carries a foreign pair over its internal nodes.
     - high
     - Every column runs its pair the full height of both amplifier levels,
       every amplifier carries the neighbour's pair as a feedthrough, driven
       by the read bench and held by the offset bench, and make predict
       holds C_GBL of the two placements within 2%.
     - The cells column and column_upper, clean in signoff's DRC, LVS and
       extraction, with tests/test_column.py (both placements from one
       generator, the pair and straps over the full height, the
       feedthrough tracks free of other Metal4). make predict holds C_GBL
       of the two placements within 2% (1.51% apart on GBL in its first
       run). The offset bench holds PASS and PASSX at a read's levels.
   * - R18
     - With one reset device removed, the falling fine ramp tripped on its
       first strobe in every run, so every run ended in an error, the rows
       read "not measured", and the faults check would count such a fault
       as not caught.
     - high
     - Every stage that cannot place its trip (no trip, or a trip on its
       first strobe) prints an offset and a hysteresis of 250 mV with the
       coarse trip's sign and says why in the log. The falling fine ramp
       starts two fine steps above the rising trip, and a fine ramp that
       cannot place its trip runs once more, wider, before the trip is
       called unplaced, since a decision near balance can move by 0.75 mV
       with the strobes before it. The project row
       sa_hysteresis holds the rising trip less the falling one at most
       1 mV at every corner over 40 samples. Each ramp is led by an
       uncounted strobe one coarse step outside its first input, since a
       strobe led at the first input lost a falling ramp at ss_cold in 1 of
       200 runs.
     - tests/test_offset.py (an unplaced trip at each stage, its sign, a
       hysteresis just past 1 mV, a rising trip below and above the falling
       one, a memory near the falling ramp's end) and
       tests/test_benchdecks.py (the leading strobe's place and the read
       instant of the decision). The row sa_hysteresis was met at every corner in
       the run of 2026-12-24 (README, section 4). A removed reset device was
       run as a probe only (README, section 4); it is not a planted fault.
   * - R19
     - The record holds discharge and share times at 0.9 V only, so a step
       at 0.6 V reads with timing sized for 0.9 V, still decides right on
       a partly discharged LBL, and counts as a pass.
     - medium
     - make resize measures the studies from 0.5 V to 0.9 V in 0.1 V steps,
       sizing.py interpolates only between measured supplies, and a step
       passes only when the decision, the 95% discharge, the 100 mV swing
       and the 40 mV margin all hold.
     - Step 9: VDDmin. Not built yet. vddmin is a stretch row, which fails
       nothing, so no pending row stands for it.
   * - R20
     - The plan held CI to 120 minutes and the whole run to about 11,500
       CPU seconds, about 100 minutes on 2 cores, against the
       specification's 60.
     - medium
     - A whole CI run is held to about 5,700 CPU seconds (architecture,
       section 9), and the read bench's budget falls from 8 to 4 CPU
       seconds a run.
     - make signoff prints the wall and CPU time of every signoff run, and
       README section 5 gives each bench's measured cost and the CPU total
       of the clean-clone CI run. The offset bench stays on the pending
       list as study:offset_cost, since by Newton iterations it takes 9 to
       14% more than the deck that measured 2.63 to 3.32 s a run against
       its 3 s. The read bench is step 6 and not built yet.
   * - R21
     - In 200 fresh samples at ff_hot one run stopped on "timestep too
       small" at DOUT, and the three offset rows of the draw read "not
       measured". In 200 at ss_cold two samples placed their trips 1.25 mV
       apart against the 1 mV of sa_hysteresis.
     - high
     - The stop was the trapezoidal rule at a step of 0.2 to 0.3 ns, near
       twice the latch's regeneration time constant as it left its
       metastable point, where the circuit matrix turns singular. The
       carried decision was the same rule's undamped ringing through the
       reset, which left OUTP and OUTN up to 0.35 mV apart after a high and
       a low decision; it was not a node of the amplifier, so the amplifier
       and its reset are unchanged. The deck's largest step is 0.15 ns, two
       breakpoints in each reset restart the integration with a
       backward-Euler step, and the decision is read at one instant before
       SAE falls, where an unresolved strobe is low in every ramp, the rule
       that the read bench's bisection is to take.
     - tests/crosscheck/test_offset_cases.py holds the three samples, each
       rebuilt from its seed, to a clean end and sa_hysteresis, and finds
       one sample's trip at ff_hot by bisection to run strobes at it; all
       four fail on the deck of ab1e9a1. tests/test_benchdecks.py holds the
       step limit, the breakpoints and the read instant, and
       tests/test_offset.py the rule for unresolved strobes in both ramps.
       Fresh draws of 200 at each corner after the mend, and the review's
       two draws again, lost no run and gave a hysteresis of at most
       0.75 mV (README, section 5).
   * - R22
     - make predict held the opposite global line with a source and so
       counted the 6.61 fF between GBL and GBLX once, as capacitance to
       ground, while in a read that line floats and follows the falling one.
       The read stand-in swung 177.4 to 187.3 mV against 197.7 mV predicted,
       a ratio of 0.897 at ss_cold, below the 0.9 of swing_vs_equation.
     - high
     - The differential swing dV_diff = dV_L0 * C_LBL / (C_LBL + C_GBL +
       C_c), with C_c measured on the column as the charge drawn from the
       held line and dV_L0 the local difference at GWL rise, measured in
       the segment study at each corner. Both are in the record, make
       predict holds C_c, and a Metal4 VSS shield between the pair was
       drawn as a variant and not kept, since it loaded GBL with 13.9 fF and
       lowered the least swing from 180.2 to 160.1 mV at ff_cold.
     - phabit/chargeshare.py diff_swing with tests/test_chargeshare.py
       (hand points, no coupling giving the GBL drop, a missing or negative
       term). make predict compares C_c with the record within 10% and the
       placements within 2% (tests/test_predict.py), and
       tests/crosscheck/test_predict_crosscheck.py holds it between the
       extracted wiring between the pair and 1.3 times that. The stand-in on the
       extracted column gave 0.994 to 1.018 of dV_diff at the five corners
       (README, section 5). tests/crosscheck/test_segment_crosscheck.py
       holds the segment bench to the same equation with its own coupling.
   * - R23
     - SAE fired at the share's 2% settle time, 0.508 ns after GWL at
       ss_cold, where 3.6 to 4.3 mV of the swing was still to come at SAE's
       50% point, and Monte Carlo samples straddle that instant.
     - medium
     - The SAE delay is 1.25 times the settle time at the slowest corner,
       0.64 ns, and sizing.py fails a delay that does not fall inside the
       GWL window. The stand-in reads the swing as SAE starts to rise.
     - tests/test_sizing.py (the hand point, a delay just inside and just
       past the window). With SAE held low the stand-in's swing at the new
       sense instant lay 0.76 to 0.96 mV below the settled swing at ss_cold
       and within 0.01 mV of it at tt (README, section 5).
   * - R24
     - signoff runs a row with samples and no corners at tt alone, so the
       stretch rows vddmin and the two swing spreads, and a project row
       written without corners, never see ss_cold.
     - high
     - Every sampled row names its corners. The locked stretch rows run at
       tt, ss_cold and ff_hot, and make mc500 is to pass --corner.
     - signoff/column.limits.toml is the locked copy, and
       tests/test_signoff_rows.py holds every sampled row of it and of
       signoff/column.toml to named corners, with a row without corners
       that must be found. make mc500 is not built yet (study:mc500).
   * - R27
     - C_LBL 8% low and C_GBL 8% high each pass make predict's 10%, but
       together they put the swing at 0.886 of the record's, and
       swing_vs_equation would fail at 0.876 to 0.925.
     - high
     - make predict recomputes dV_diff of the least read from the
       capacitances just measured, at the record's local difference, and
       fails when it lies more than 3% from the record's.
     - tests/test_predict.py (the swing 2.9% and 3.1% off on either side,
       the least read taken from either global line). make predict on the
       drawn column gave 181.2 and 180.3 mV against the record's 181.0 mV.

2. Bitcell
----------

The bitcell's read SNM is signed off at all five corners on the extracted
cell by the snm bench and the row read_snm. The SNM code (phabit/snm.py) is
tested on a synthetic butterfly of known square, on lobes of unequal size in
both orders, and against a direct search of inscribed squares on a committed
ngspice butterfly (tests/test_snm.py). After the signoff run, tests/crosscheck
compares the signed-off read and hold SNM at tt with Seevinck's series-source
method on the extracted cell, within 5 mV, and holds the printed write trip
and read current against transient runs of the extracted cell.

The bitcell_array cell proves the abutment of the bitcell in x and its
mirroring about both supply edges. A first tiling probe found a pSD spacing
fault between neighbouring substrate taps and a contact spacing fault across
the VSS edge, and both were mended in the bitcell.

3. Segment
----------

Building the segment, its bench and the first record brought up the
following findings, each mended before the record was taken.

- A write pulls only one global line low, so the other line of the pair
  must be precharged first. The segment bench precharges both pairs before
  every write and every read.
- The rails of the transfer gate, the precharge trio and the bitcells met
  only through the substrate, about 208 kOhm in the extraction. VSS and VDD
  straps on Metal5, with a via stack at every rail they cross, now join
  them.
- Supply straps on Metal4 at the least spacing beside GBL added about 8 fF
  to it. With the straps on Metal5, one segment adds 6.33 fF to GBL at
  0.6 um pass devices, against 12.0 fF before.
- The share time was first taken on the difference of the pair, which
  leakage kept moving at ff_hot. It is now taken on the low global line.
- A via1 of the transfer gate lay partly over a contact and shorted LBL to
  GBL in the GDS read back by the extraction. The generator keeps the two
  apart.
- With pass devices of 0.6 um the share took 1.80 ns at ss_cold against the
  1.0 ns GWL window, so the rule asked for 1.08 um. They were widened to
  1.3 um, which raised C_LBL from 9.66 to 11.06 fF and the segment's part
  of C_GBL from 6.33 to 7.77 fF, and the share then took 0.855 ns. The
  width rule scales the time by the width alone and neglects this
  self-loading.
- Magic's erase keeps the subcells of an earlier view, so a second
  make resize drew the segment with the old instances beside the new ones
  and failed DRC. The layout runs now remove the old view first
  (tests/test_layout.py).

4. Guard rings and dummies
--------------------------

The kit's DRC does not check that a guard ring or a dummy gate is present,
so phabit/layoutcheck.py checks the cells that phabit/cells/rings.toml lists,
on the GDS of each build, in make layout-check. The input devices are found
by tracing each gate through the contacts and metals to the input ports, and
the outermost gate at both ends of every row that holds one must be tied to
VSS. Each listed ring must be a closed loop of tap diffusion of its kind
with a closed Metal1 loop over it, contacts on all four sides with no more
than 2 um between two of them, every guarded gate inside it, and a path to
its supply's port.

tests/test_layoutcheck.py builds its cases in KLayout at test time
(tests/cases/layoutcheck_cases.py). A clean pair inside a clean ring passes.
A ring cut by one gap of 0.21 um, a ring whose contacts stop on one side, a
ring that leaves one guarded gate outside, and a row without its dummy at
the bottom end or at the top end each fail, as does a row whose end gate is
an input with the dummy moved inward. Two cells with rings of different
sizes are listed in both orders, and each is judged on its own ring. A
missing, empty, garbled or cell-less GDS, and a missing or garbled list,
each fail with a message.

The check does not see a dummy tied to VSS only through diffusion, does not
tell apart two rings of one kind in one cell, cuts the sides of a ring by
the bounding box of its hole, so a ring that is not rectangular may be
misread, and takes any text on a metal as a port.

The same make layout-check measures two of the kit's rules on every built
cell with the project's own code (phabit/kitrules.py): LU.b, as the
distance from N+ outside NWell to the nearest contacted p+ tap, and the
wide-line spacing of Metal1 to Metal5 and TopMetal2 with the rule's width,
run and spacing terms. tests/test_kit_rules.py draws layouts just inside
and just outside each bound with the wide line on either side, the 10 um
and TopMetal2 cases, an N+ area 19.9 and 20.1 um from its tap, two cells
with unequal margins in both orders, and a missing, truncated or foreign
GDS and a stray layer, which fail. It compares the rule values with the
kit deck's defaults. Each cell is measured alone, not as placed in the
column, and a neighbour more than 1 um beyond the required spacing is not
measured, so that margin prints as above 1 um.

5. Sense amplifier
------------------

The offset rows are met after extraction, with 10.76 mV of sigma and
33.6 mV for mean plus 3 sigma at ff_hot, the worst corner, and the
project row sa_hysteresis is met with at most 0.75 mV between the rising
and falling fine trips. The following was found on the way.

- After extraction the sigma was 10.57 mV at tt and 13.32 mV at ff_hot,
  against 6.09 and 8.67 mV for the schematic. The wiring capacitance of
  2.6 fF between DP and OUTP (and DN and OUTN), from the SP and OUTP lines
  running 0.21 um apart on Metal2 through the latch pair, made nearly all
  of the difference: without it a capacitance-only extraction gave 6.59 mV at tt
  against 9.85 mV with it. SP and SN now run on Metal3, the coupling is
  0.96 fF, and the sigma is 7.67 mV at tt and 10.76 mV at ff_hot
  (doc/offset_study.md, section "Wiring after extraction").
  tests/test_latch_pair.py::test_source_lines_leave_metal2_to_the_outputs
  holds SP and SN on Metal3 and their Metal2 to the NMOS column.
- The offset equation's transconductance ratios were estimates (0.5 for the
  latch NMOS), and it predicted 5.2 mV at tt against 7.67 mV measured. A
  study of the schematic at the first sizes, with a threshold step on one
  device at a time, found the latch NMOS referred to the input with a gain
  of 1.61 at ff_hot and 1.18 at tt. make resize now measures these gains at
  the drawn sizes with the offset bench on the schematic (README, section
  "Referral gains"). The latch NMOS gives 0.58 at tt and 0.92 at ff_hot,
  and the equation predicts 5.62 mV at tt, about a quarter below the
  extracted amplifier, since the schematic lacks the DP to OUTP coupling.
  The overdrives of the current-factor term are still estimates.
- A longer latch (1.12/1.00) raised the ff_hot sigma from 14.5 to 20.3 mV on
  the schematic and did not resolve at ss_cold in the bench's cycle.
  Lowering the tail current and widening the input fingers brought it down.
- The offset deck's decision node, DOUT less DOUTB over VDD, sat near 0 V,
  where ngspice's convergence test holds a node to vntol (10 nV). Near
  balance that cannot be met, and runs stopped on "timestep too small"
  with trouble at that node: 2 of 200 runs of the half-width fault after
  SP moved to Metal3, and 1 or 2 of 200 in trials of other settings. The
  node now sits at 10 plus that difference, and the two runs of the fault
  reached their trips. tests/test_benchdecks.py holds the level and the stop
  thresholds.
- With 1 ns of reset the extracted amplifier kept its last decision for
  several millivolts at ss_cold, so fine ramps tripped on their first
  strobe. The bench resets for 2 ns.
- The single 4 mV coarse ramp cost 6.8 to 8.5 CPU seconds a run against
  the budget of 3, about 95 strobes a run, and no solver setting tried
  brought it within budget. The ramp in three resolutions took 23 to 35
  strobes and gave the same offsets within 0.125 mV on 8 samples at each
  corner (Sense amplifier offset study, section "Three resolutions"), and
  met the budget at every corner. With the column's feedthrough over the
  amplifier a run takes about 9% more iterations a strobe, and the
  committed bench, at 20 to 31 strobes, costs 3.11 and 3.32 s at tt and
  ss_cold, over the budget (README, section 5).
- A strobe straight from the operating point finds the tail node near
  0.74 V rather than the 0.49 V that an evaluation leaves, and at tt its
  trip moved by more than 0.9 mV; the latch carries part of that decision
  into the next strobe. With the leading strobe at the ramp's first input,
  a falling fine ramp, which starts 0.5 mV above its trip, went low on its
  first counted strobe at ss_cold (1 of 200 runs). The leading strobe now
  sits one coarse step outside the first input, on the side the ramp
  starts from. In an earlier trial of the deck, a falling ramp at ss_cold
  (sample 5) stopped on the low decision that the leading strobe had left
  on the outputs, since the deck read the decision from the end of the
  first period; it now reads it only after the first reset. The first-strobe
  failures of the earlier study (Sense amplifier offset study,
  section "Variants", "a history effect") fit the first of these
  mechanisms, but they were not run again on the present bench.
- The decision near balance can depend by about 0.5 mV on the strobes
  before it, the other way from a memory. In the referral study at ss_cold,
  with the latch NMOS gates shifted by 9 mV, the falling fine ramp,
  started 0.5 mV above the rising trip as the plan has it, went low on its
  first strobe, and started 1 mV and 2 mV above it placed its trip 0 mV and
  0.5 mV above the rising one. In the signoff run on the plan, 3 of 200
  clean runs placed the falling trip 0.25 mV above the rising one, the most
  that plan places, and 2 of 200 half-width runs lost it. The falling ramp
  was moved to 0.75 mV above the rising trip, and the rising ramp to
  1.75 mV rather than 2 mV below the middle of the medium step, at the
  same number of strobes (Sense amplifier offset study, section "Three
  resolutions").
  With the neighbour's pair drawn over the amplifier, the draws changed
  and 2 of 200 runs lost the falling trip on its first strobe again, with
  the decision at one input moving by 0.75 mV between the first and the
  second strobe of a ramp. A fine ramp that cannot place its trip now runs
  once more, 4 mV either side of the middle of the medium step for the
  rising one and from 2 mV above the rising trip for the falling one, and
  both runs were placed so. The bench prints how many wide ramps a run
  needed. With that in place the falling ramp is back at the plan's two
  fine steps above the rising trip, and the rising ramp starts 1.25 mV
  below the middle of the medium step, which saves three strobes a run.
- With the record remade on the drawn column, the predicted swing fell
  from 282.4 to 197.7 mV, the offset bench's common mode rose by 42 mV and
  the sigma rose by about a fifth, to 12.92 mV and a mean plus 3 sigma of
  40.3 mV at ff_hot. In that run a ramp at ss_cold stopped where DOUT
  overshot VDD before a slow latch had resolved, and sa_hysteresis failed
  at 1.75 mV, and one half-width run stopped on "timestep too small" at
  the decision node. The decision is now read only in a window at the end
  of each evaluation, with ramped edges; both runs were then placed, and
  the next clean-clone run met every offset row.
- Fresh draws at review lost a run at ff_hot on "timestep too small" and
  placed two trips at ss_cold 1.25 mV apart. Both came from the
  integration, not the amplifier. As the latch leaves its metastable point
  near balance, OUTP less OUTN grows with a time constant of about 0.16 ns
  at ff_hot, and the trapezoidal rule at the steps of 0.2 to 0.3 ns that
  the 0.5 ns limit allowed grows such a mode wrongly, with a singular
  matrix at twice the time constant. Through the reset the same rule rang
  undamped on the extracted wiring's fastest nodes (DOUTB by 4 mV, OUTN by
  0.4 mV at ss_cold), so OUTP less OUTN entered the next evaluation with
  the sign of the last decision. The deck's largest step is now 0.15 ns and
  two breakpoints in each reset restart the integration with a
  backward-Euler step. The earlier findings above of a decision that moves
  by 0.5 to 0.75 mV with the strobes before it, and of a memory at ss_cold
  with 1 ns of reset, were made with that integration. With the mend the
  fine ramps start a step nearer (the rising one at the medium ramp's last
  low strobe, the falling one a step above the rising trip), and 6 fresh
  runs of 1,400 needed a wide ramp, each with its rising trip at the
  input where that ramp starts.
