# Design-review findings and their coverage

## 1. First review

Each finding of the design review of the charge-share read column is listed below with the test or run that covers it. Where the part is not built yet, the step of the order of work that will cover it is named, and the item stands in signoff/pending.

| Finding | Subject | Covered by |
|---|---|---|
| R1 | An NMOS transfer gate makes the swing follow its threshold | step 2: the CMOS transfer gate, and the segment bench run once with an NMOS-only gate at ss_cold and ff_hot. Not built yet. |
| R2 | The offset sigma row cannot see a half-width input device | step 4: the locked row sa_offset_3sigma and the fault sa_input_half_width. Not built yet. |
| R3 | Sizing needs results that CI does not have | The equations are in phabit/chargeshare.py, with tests/test_chargeshare.py against hand calculations. The mismatch coefficients are read from the kit's sg13g2_moslv_mismatch.lib at run time (tests/test_kit.py). sizing.py and the characterisation record come in step 2. |
| R4 | CI does not fit 60 minutes on two cores | The README records each bench's measured CPU seconds a run, and `make signoff` prints the wall and CPU time of every signoff run. The signoff run of 2026-12-24 took 6.4 s of wall time and 40 s of CPU time. |
| R5 | The offset ramp is slow and can miss a faulty sample's trip point | step 4: the coarse and fine ramp, and the test of a sample that never trips. Not built yet. |
| R6 | The read bench covers two of four transfer-gate paths | step 6: four reads in every sample, and the fault tg_contact_swing on segment 1's GBLX gate in step 7. Not built yet. |
| R7 | The margin is arithmetic and the sense amplifier's decision is never checked | step 6: the locked row read_errors. Not built yet. |
| R8 | The discharge row fails on a healthy column | step 6: the locked row lbl_discharged in percent of VDD. Not built yet. |
| R9 | Control timing rests on one assumed corner | step 2: the discharge study with the word line held open at every corner, and step 9 for the crossings. Not built yet. |
| R10 | The switch from write to read is not measured under mismatch | steps 2 and 6: a write of the opposite data before every read, and the precharge sized from the post-write state. Not built yet. |
| R11 | Wildcard pending rows can excuse misses | tests/test_pending.py, and the collection hook in tests/conftest.py, which `make unit` switches on. A miss row must name a collected test marked as a strict expected failure, every expected failure must have its row, and a wildcard miss row is refused. signoff/pending holds no wildcard row. |
| R12 | The cross-checks would run before the figures they check exist | `make test` runs the unit tests, then the build and the signoff run, then tests/crosscheck, which reads that run's values.csv and fails when it or its row is missing. |
| R13 | Some steps were far larger than three hours | the order of work. Nothing to test. |
| R14 | Two benches were missing from the budget | step 6 for the discharge figures taken from the read bench, and step 9 for the vddmin bisection. Not built yet. |

## 2. Bitcell

The bitcell's read SNM is signed off at all five corners on the extracted cell by the snm bench and the row read_snm. The SNM code (phabit/snm.py) is tested on a synthetic butterfly of known square, on lobes of unequal size in both orders, and against a second method, a direct search of inscribed squares, on a committed ngspice butterfly (tests/test_snm.py). After the signoff run, tests/crosscheck compares the signed-off read and hold SNM at tt with Seevinck's series-source method on the extracted cell, within 5 mV. It also holds the printed write trip and read current against transient runs of the extracted cell. The bitcell_array cell proves the abutment of the bitcell in x and its mirroring about both supply edges, after a first tiling probe found a pSD spacing fault between neighbouring substrate taps and a contact spacing fault across the VSS edge, both mended in the bitcell.

## 3. Second review of the plan

The cases of a second review, made by reading the plan, are listed below with what was found. Cases 2 and 3 held for the plan as written, and case 1 did not hold for benches run by signoff.

| Case | Subject | Finding |
|---|---|---|
| 1 | The offset bisection draws a new mismatch sample at every strobe | signoff sets a seed for each run, and the draw survives both reset and alterparam. The bench benches/reseed.sp re-runs one operating point of the bitcell after reset and after alterparam. In the signoff run of 2026-12-24, over 5 samples at tt, the level moved by at most 0.42 uV within a run (the print resolution), while its sigma between samples was 98 mV. The project rows reseed_drift and reseed_spread keep this in every signoff run. A deck run outside signoff, with no seed, is not covered, so the read bench is run only through signoff. |
| 2 | The energy integral counts the control lines as almost zero | Held. A bench source that charges a line and discharges it again returns the charge, so its integral of V * I is near zero. The read bench will count, for each control input, VDD times the charge delivered on its rising edges with no credit for charge returned, and will keep the integral of V * I for the VDD supply. The read bench is not built yet, and the rule stands with the row read_energy_tt in signoff/pending. |
| 3 | The margin formula has the wrong offset sign for reads of a 0 | Held. With Vt the signed trip point of GBL minus GBLX, the margin of a read is d * (V(GBL) - V(GBLX) - Vt), with d = +1 for a stored 1 and -1 for a stored 0. The read bench will use this form and its post-processing will be tested with offsets of both signs. The read bench is not built yet, and the rule stands with the row swing_margin_min in signoff/pending. |
