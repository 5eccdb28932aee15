# phabit

phabit is a Python library of layout primitives for the IHP SG13G2 low-voltage CMOS devices (sg13_lv_nmos, sg13_lv_pmos), and of the memory blocks built from them. Each cell is a Jinja2 SPICE template and a Python generator of Magic Tcl, drawn under the kit's ordinary logic rules. The first block is the read path of a low-voltage SRAM column at 0.9 V, in which each 8-cell local bitline pair shares its charge with a global pair, so that the sensed swing is set by a capacitance ratio rather than by cell current.

## 1. Commands

Two commands do all the set-up on a fresh machine, including the Python virtual environment in .venv.

| Command | Does |
|---|---|
| `make` | renders the netlists, draws the layouts in Magic, and runs `signoff run signoff/column.toml` |
| `make test` | unit tests, then `make`, then the layout check, `make predict` and the cross-checks on that run's figures, then prints signoff/pending |

CI runs `.ci/run`, which checks that the tools below are present and calls `make test`.

## 2. Sign-off

The project's sign-off is the `signoff` command, with signoff/column.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. The corners and every row of the specification are in signoff/column.limits.toml, an unchanged copy of the locked file.

## 3. Tools

The following tools must be on the machine. The Python packages are installed by make from pyproject.toml.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS with sizes, RC extraction and every specification row |
| Magic | drawing the cells from the generated Tcl, GDS output |
| KLayout | the kit's DRC deck (through signoff) and the project's layout checks |
| netgen | LVS (through signoff) |
| ngspice | the benches and the project's own cross-check runs |
| IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 |
| Python packages | numpy, scipy, pandas, jinja2, spicelib, klayout, matplotlib, pytest |

The Makefile exports PDK=ihp-sg13g2 for every recipe, because the machine's default is sky130A. A make with PDK_ROOT unset, a missing kit or `PDK=sky130A` on the command line stops at the kit check with a message saying what is wrong. Every ngspice run of the project copies the kit's .spiceinit beside its deck.

## 4. Cells

The cells built so far are listed below. The bitcell array is a 3-row by 2-column tile that is signed off in DRC, LVS and extraction to prove that the bitcell abuts in x and mirrors about both its VDD and its VSS edge.

| Cell | Devices (W/L in um) | Pitch |
|---|---|---|
| bitcell | pull-down 0.40/0.13, access 0.40/0.20, pull-up 0.30/0.13 | 2.86 um x 3.66 um |
| bitcell_array | 6 bitcells, 3 rows by 2 columns | 5.72 um x 10.98 um |
| precharge | PMOS pull-ups 0.50/0.13, equaliser 0.50/0.13 | 2.86 um x 2.81 um |
| precharge_gbl | PMOS pull-ups 1.00/0.13, equaliser 0.50/0.13 | 2.86 um x 3.31 um |
| transfer_gate | NMOS and PMOS pass devices 1.30/0.13 on each line, GWL inverter 0.30/0.13 and 0.45/0.13 | 2.86 um x 7.45 um |
| write_driver | NMOS pull-downs 1.00/0.13 on each line, data inverter 0.30/0.13 and 0.45/0.13 | 2.86 um x 5.09 um |
| segment | 8 bitcells, the precharge trio and the transfer-gate pair | 2.86 um x 39.54 um |
| guard_ring | p+ tap ring to VSS around a 2.0 um x 3.0 um box, no devices | 3.26 um x 4.26 um |
| guard_ring_n | n+ tap ring in NWell to VDD around a 2.0 um x 3.0 um box, no devices | 3.74 um x 4.74 um |
| input_pair | NMOS pair, 4 fingers of 1.84/0.40 a device in common centroid, 4 dummies | 2.86 um x 12.22 um |
| latch_pair | cross-coupled NMOS and PMOS, 2 fingers of 0.50/0.50 a device, 8 dummies | 2.86 um x 9.79 um |
| sense_amp | StrongARM latch of input_pair and latch_pair, tail 2 x 0.50/0.13, reset PMOS 1.00/0.13, output inverters 0.50 and 0.75/0.13, p and n guard rings | 5.72 um x 30.04 um |
| column | two segments, precharge_gbl, write_driver and sense_amp at the lower of two amplifier levels | 5.72 um x 148.30 um |
| column_upper | the same column with its sense_amp at the upper level | 5.72 um x 148.30 um |

The bitcell is drawn to be mirrored in y and abutted in x. The VSS and VDD rails on Metal1, with their substrate and well taps, sit on the bottom and top edges. The bitlines run vertically on Metal2 and the word line horizontally on Metal3, which leaves Metal4 for the global pair of the column. Its Q and QB nodes are ports on Metal1, so that the SNM bench can force them.

The extracted bitcell gave the following figures in the signoff run of 2026-12-24 on this machine. The read SNM is the locked row read_snm (at least 80 mV). The other figures are printed rows with no limit. Over 40 mismatch samples at tt the read SNM had a sigma of 7.5 mV and a least value of 126.6 mV.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Read SNM (mV) | 153.6 | 169.9 | 156.5 | 151.9 | 133.7 |
| Hold SNM, word line off (mV) | 382.8 | 407.5 | 384.7 | 383.0 | 349.2 |
| Write trip, BL level that flips the cell (mV) | 346.6 | 307.6 | 339.6 | 351.6 | 371.6 |
| Read current into a bitline at VDD (uA) | 30.3 | 20.4 | 22.5 | 39.5 | 39.5 |
| Low storage node during a read (mV) | 143.4 | 125.8 | 134.3 | 154.2 | 160.8 |

The segment stacks, from the bottom, the transfer gate, the precharge trio and 8 bitcell rows with every other row mirrored. Each piece ends in a VSS edge, but the local bitlines reach both edges on Metal2, so two segments stand a Metal2 space apart. The global pair runs on Metal4 over the trio and the bitcells, and the VSS and VDD straps run on Metal5 between GBL and GBLX, tied by via stacks to every rail they cross. Without the straps the rails of the pieces met only through the substrate.

The column stacks, from the bottom, a foot of two sense-amplifier levels, the write driver, the global trio and two segments. The foot is two pitches wide and holds the column's own amplifier at one level, so that a column and its neighbour mirrored in x share one foot, and column and column_upper are the two placements. GBL and GBLX run on Metal4 down the full height, where the neighbour's amplifier carries them as PASS and PASSX, and the straps continue over the foot together with their mirror images. The pieces stand apart where Metal2 or contacts would come within a space of the next piece (0.08 um above the driver, 0.21 um above the trio and between the segments), with the rails joined by tap and Metal1, and the two levels stand 0.22 um apart. The upper placement brings DOUT, DOUTB and SAE down to the bottom edge on Metal5, at x 0.105, 5.415 and 2.76 um. In the extraction of 2026-12-24 the upper placement's SAE track added 0.36 fF between SAE and GBLX to the 0.16 fF inside the amplifier, and its DOUT track 0.55 fF between DOUT and GBL, so the two placements differ by 0.57 fF of wiring on GBL. The write driver's WE and DIN bars reach both sides of the cell, so columns abutted in a tile share them. Each placement is 5.72 um by 148.30 um, 848.3 um2 drawn, or 53.0 um2 a bit, and signoff's area figure, which takes the GDS box with the implants' overhang, is 857.5 um2 for column and 857.4 um2 for column_upper. A column and its mirrored neighbour share one such box, so a column in a pair takes 424.1 um2, 26.5 um2 a bit; the stretch row column_area prints the cell's own area. In the clean-clone signoff run of 2026-12-25 both placements passed DRC, LVS (161 devices and 32 ports each, compared flat) and extraction (181.5 fF of wiring in column and 192.4 fF in column_upper); the drc, lvs and pex groups took 9, 2 and 4 s for all fourteen cells together, and signoff gives no time a cell. SAE rises at the decision, so the 0.52 fF between SAE and GBLX in the upper placement, against almost none to GBL, may move that placement's trip point. It is not simulated yet, and the read bench is where it will show.

### Sizing and the characterisation record

phabit/sizing.py sizes the transfer gate, both precharge trios and the write driver and derives the control timing from phabit/characterisation.toml, and writes build/sizing.json, which the templates, generators and benches read. It does arithmetic only. The record is written by `make resize`, outside CI, in about 15 minutes on 6 cores. It holds the capacitance totals of the extracted segment, the LBL full-discharge time at the five corners over 100 mismatch samples with the word line held open for 3 ns, and the share, precharge and write times of the settle study at the five corners and the four crossings. The rest of the global line below the segments, the sense amplifier's input gates and the foot's wiring, comes from make predict's study of the extracted column (section "Capacitance prediction" below). The record also holds the referral gains of the sense amplifier, described below.

The record that `make resize` wrote on this machine on 2026-12-25 (9.9 minutes of wall time with RESIZE_JOBS=5) gives the following values. C_LBL is 11.21 fF, with the bitcells of the capacitance study now holding the segment bench's data, as make predict's study does; left without a state they sit at their metastable point, and once the opposite line had a source of its own they parted during the sweep and the run crawled at femtosecond steps for over three minutes. One segment adds 7.77 fF to GBL, the global trio 1.69 fF, the write driver 1.86 fF and the rest below the segments 20.18 fF, so that C_GBL is 39.27 fF, the largest of GBL and GBLX in either placement. The coupling C_c between GBL and GBLX is 6.60 fF on the column, the largest of both sweeps in both placements of make predict's study, and 1.79 fF within the segment bench's own parts (1.35 fF in the segment, 0.21 fF in the trio and 0.23 fF in the driver). The local difference at GWL rise, dV_L0, is 911.9 to 924.0 mV at the five corners (921.7 mV at tt), the lesser of the segment study's two reads at each corner. The predicted differential swing is then 179.1 to 181.4 mV at the five corners and 181.0 mV at tt, against 197.7 mV from the GBL drop of the record before. The slowest corner is ss_cold for every rule. The worst discharge was 0.744 ns at ss_cold, which sets a word-line pulse of 0.93 ns. The share settled to 2% in 0.508 ns at ss_cold, and the SAE delay is now 1.25 times that, 0.64 ns, against 0.51 ns before (section "Differential swing at sense"). The GBL precharge takes 0.919 ns at ss_cold, and the rule asks for 0.919 um of the 1.0 um drawn, 8% spare. The write took 0.931 ns at ss_cold. A first record with 0.6 um pass devices gave a share of 1.80 ns at ss_cold against the 1.0 ns GWL window, and the pass devices were widened to 1.3 um, of which the rule now asks for 0.660 um.

### Differential swing at sense

phabit/chargeshare.py gives the differential swing at sense as dV_diff = dV_L0 * C_LBL / (C_LBL + C_GBL + C_c), beside the specification's GBL drop, VDD * C_LBL / (C_LBL + C_GBL), which stays as it is written. C_GBL is the global line's total with the other line held, which holds the coupling once. In a read the other line floats and follows the falling one, so C_c counts once more in the difference. dV_L0 is the high local line less the low one as GWL rises. At tt in the segment study the high line then stands 23.7 mV above VDD, lifted when the precharge lets go, and the low one 1.2 mV above VSS, back from the 22.8 mV below VSS where the falling word line left it, so dV_L0 exceeds VDD by 12 to 24 mV over the corners. A lift of both global lines by the same amount cancels in the difference. sizing.py writes dV_diff at each corner to build/sizing.json as predicted.swing_corners, and its tt value as predicted.swing_mv, which sets the offset bench's common mode. The SAE delay after GWL is 1.25 times the share's 2% settle time at the slowest corner, as the word-line pulse is 1.25 times the discharge time, and sizing.py fails a delay that does not fall inside the GWL window.

### Capacitance prediction

`make predict` holds the capacitance totals of the drawn column against the record. It extracts both placements (column and column_upper) with `signoff extract` and measures each local and global line by charge integration in the read state, as the capacitance study does on the segment. The word lines, GWL, SAE and WE are low and both precharges are off, so the amplifier is in reset. Each line is swept by its own source in a run of its own, LBL from VDD to VSS and GBL down by 0.4 V, while the other lines, PASS and PASSX are held at VDD. The junctions, the gates and the coupling to the lines that stay high then count as they do in a read. DIN turns on the write driver's data device on the swept global line, as in the record's driver figure. Two 10 fF bench capacitors, swept like LBL and like GBL, check the method within 1% in every run.

LBL is not a port of the column. The study finds each local line in the extracted netlist as the far side of the NMOS pass device that the segment's GWL opens onto GBL or GBLX, checks that the line meets one access device on each of the segment's eight word lines, and adds it to the ports of a copy of the netlist under build/predict. On a stand-in column built from the extracted cells, this gave C_LBL within 0.01% of the segment study. The bitcells hold the segment bench's data, set by .ic. Left without a state they settle at their metastable point near 0.44 V, as they do in the segment's capacitance study, and in one run of the extracted column they flipped during the sweep, which took 79 s against 2 s. The stored data raised C_LBL by 1.4%.

Each sweep of a global line holds the other by a source of its own, and the charge that source delivers over the sweep gives C_c. The check fails when a total or C_c lies more than 10% from the record, when C_GBL or C_c of the two placements differs by more than 2%, when dV_diff of the least of the four reads, at the measured capacitances and the record's dV_L0 at tt, lies more than 3% from the record's, or when a rule of sizing.py fails on the record. The 10% bounds alone would let the predicted swing drift by 16%. C_LBL is compared with c_lbl_ff, C_GBL with the record's total of two segments, the GBL trio, the write driver and c_gbl_rest_ff, and C_c with c_c_ff. Every figure is printed with the record's value and its margin. A missing tool, netlist or figure fails the check.

`make predict` on the record of 2026-12-25 gave the figures below, in fF, and passed.

| Figure | column | column_upper | Record |
|---|---|---|---|
| C_LBL, LBL of segment 0 | 11.291 | 11.291 | 11.209 |
| C_LBL, LBLX of segment 0 | 11.192 | 11.192 | 11.209 |
| C_LBL, LBL of segment 1 | 11.252 | 11.252 | 11.209 |
| C_LBL, LBLX of segment 1 | 11.152 | 11.152 | 11.209 |
| C_GBL, GBL | 38.006 | 38.581 | 39.272 |
| C_GBL, GBLX | 38.987 | 39.272 | 39.272 |
| C_c, GBL swept | 6.601 | 6.602 | 6.602 |
| C_c, GBLX swept | 6.602 | 6.602 | 6.602 |
| dV_diff of the least read (mV) | 181.2 | 180.3 | 181.0 |

The local lines lie within 0.9% of the record, and the placements 1.51% apart on GBL, 0.73% on GBLX and 0.01% on C_c. The cross-checks hold C_c of the lower placement between the wiring capacitors that the extraction puts between GBL and GBLX, 5.73 fF, and 1.3 times that; the rest of the 6.60 fF is the overlap of the devices that both lines reach. The first run of the study on the column, on the record of 2026-12-24, had found C_GBL 57 to 62% above the record, which then held an estimate of 5.1 fF for the amplifier and the foot, and `make resize` has taken that rest from the column since.

The run took 16.7 s of wall time and 35 s of CPU time in extraction and ngspice, twelve ngspice runs on three cores, and 32 s with make's own steps. The step limit is 10 ps, against 2 ps in the capacitance study. On the extracted column the two gave every line tried (LBL of both segments, GBL and GBLX) within 0.01%, at 1.7 to 2.9 s a run against 5.8 to 7.1 s.

The cross-checks hold C_LBL of LBL in segment 0 of the lower placement against a hand count of 9.18 fF. The count holds 3.69 fF of Metal2 (39.54 um of 0.2 um line, its area, both fringes and the sidewall to LBLX from the extraction rules), 2.28 fF of drain junctions (the model's JUNCAP2 parameters over the swing from 0 to 0.9 V) and 3.21 fF of gate overlap and outer fringe of the same devices. The measured 11.29 fF lies 23% above it, within the 30% allowed. The count leaves out the line's Metal1 contact columns and the Metal3 and Metal4 lines that cross it, and without the overlap terms it comes to 5.97 fF, 47% low.

### Referral gains

The offset equation needs the gain with which a threshold step on each pair of the sense amplifier reaches the input. benches/resize.py measures it with the column's offset bench on the schematic, without mismatch, at the five corners. For each group it writes two copies of build/netlists under build/referral, in which the gates of the group's devices on the OUTP side are fed through a DC source that stands for a rise or a fall of their threshold magnitude. The groups are the input fingers on INP, the latch NMOS that pulls OUTP down and the latch PMOS that pulls it up. The input fingers are shifted by 9 mV, the latch NMOS by 12 mV and the latch PMOS by 50 mV, since 30 mV moved the offset by only 0.6 mV at tt on the earlier single-ramp bench. At 9 mV the latch NMOS's raised run at ss_cold lost its falling fine trip (Sense amplifier offset study, section "Three resolutions").

The gain is the difference of the two offsets over twice the shift, counted positive in the direction that a threshold rise should move the offset. That is upward for the two NMOS groups, whose rise slows the fall of OUTP, and downward for the latch PMOS, whose rise weakens the pull-up of OUTP. The study stops without writing the record when a run fails, when the unshifted amplifier lies more than 0.125 mV (one step of the bench) from zero, or when either shift moves the offset the wrong way or by less than one step. `make resize RESIZE_FLAGS="--only offset" RESIZE_JOBS=3` runs this study alone, 35 runs in 53 s of wall time with RESIZE_JOBS=4, and keeps the other tables of the record.

The record holds the following gains, from the whole `make resize` of 2026-12-25, on the committed offset bench at the common mode of the predicted differential swing of 181.0 mV at tt. On the record before, at the common mode of 197.7 mV, `make resize RESIZE_FLAGS="--only offset"` on the bench with the mended integration gave 0.729, 0.438, 0.771, 0.719 and 1.115 for the latch NMOS, and on the bench before that 0.734 and 0.448 at tt and ss_cold and the same elsewhere.

| Group | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input fingers on INP | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Latch NMOS on OUTP | 0.760 | 0.479 | 0.802 | 0.740 | 1.167 |
| Latch PMOS on OUTP | 0.025 | 0.008 | 0.033 | 0.018 | 0.068 |

The input fingers give 1 by construction, since INP drives nothing else, so their runs check the method. The latch PMOS at ss_cold moved the offset by 0.375 mV each way, three steps of the bench, so that gain is coarse. At the swing of 282.4 mV the same study gave the same gains on the single-ramp bench, with the latch NMOS shifted by 9 mV, and on the bench in three resolutions within 0.011. The latch NMOS gains lie well below the 1.18 at tt of the earlier study (Sense amplifier offset study, section "Referral gains"), which was run before the tail was halved and the input fingers widened. The current-factor term of each pair still rests on estimated overdrives of 0.2 V, held in the record's [offset_beta], and adds less than 1% to the predicted sigma.

With these gains the equation predicts the sigma below, set against the extracted amplifier's 40 samples of the clean-clone run at 1fa375c (section "Offset bench" below). sizing.py reads the gains at tt; the other corners were computed with the same equation, sizing.offset_terms, at each corner's gains by a scratch script. The prediction is 26 to 34% low, and 29.8% at tt, just within the cross-check's 30% there. On the record of 2026-12-24 it was 25 to 33% low, and 28.5% at tt. The schematic lacks the coupling between DP and OUTP across each latch NMOS, which raised the extracted sigma (Sense amplifier offset study, section "Wiring after extraction").

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Predicted sigma (mV) | 6.80 | 4.97 | 7.09 | 6.66 | 9.73 |
| Extracted, 40 samples (mV) | 9.70 | 6.99 | 10.68 | 9.05 | 13.45 |

### Segment bench

The segment bench writes a 1 and a 0 through the write driver, then reads each after a write of the opposite data, with the global trio and a capacitor of 27.95 fF on each global line for the rest of C_GBL. In the signoff run of .ci/run on a clean clone at 1fa375c (2026-12-25), on the present record, it gave the figures below. The rows are the project's own, with the column's bounds.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Swing reading a 1 (mV) | 197.7 | 197.2 | 199.0 | 196.2 | 196.6 |
| Swing reading a 0 (mV) | 197.0 | 196.5 | 198.3 | 195.5 | 195.9 |
| LBL discharged when the word line closes (%) | 102.5 | 102.2 | 102.1 | 102.7 | 102.6 |
| Least LBL level after precharge (% of VDD) | 100.0 | 100.0 | 100.0 | 100.0 | 99.996 |
| Least GBL level after precharge (% of VDD) | 99.935 | 99.564 | 99.580 | 99.989 | 99.983 |

A discharge above 100% means that the falling word line pulled the line below VSS. The bench's rest of the global line is a capacitor, so the pair couples only through the segment, the trio and the driver (1.79 fF), and dV_diff with that coupling and dV_L0 at tt is 197.65 mV, which the swing reading a 1 meets within 0.01% and reading a 0 within 0.33%. The cross-checks hold it within 10%. The sense instant moved from 0.51 to 0.64 ns after GWL with the new SAE rule, which raised the swing at ss_cold by 3.1 to 3.3 mV against the run of 2026-12-24 and left the other corners within 0.6 mV. The GBL precharge ends 0.44% below VDD at ss_cold, inside the row's 1%, as the rule's 0.92 um of the 1.0 um drawn leaves little spare. The cross-checks also run the DC read current of the extracted bitcell from VDD to 5% of VDD and integrate C_LBL dV / I, which gave 0.414 ns against 0.468 ns from the transient of the nominal segment at tt. The transient counts from the middle of the word line's 50 ps edge, and the junction capacitance grows as the line falls.

### Sense-amplifier parts

The input pair stacks two vertical diffusion strips, read from the bottom as dummy, A, B, B, A, dummy and dummy, B, A, A, B, dummy, so the two devices share one centroid. The upper strip and its wiring are the lower one turned through 180 degrees, and at 0.75 um fingers the extraction gave equal wiring on both sides (3.82 fF on each drain, 3.06 fF on each gate). The latch pair is drawn as two mirrored halves. Its two cross-coupling links both cross the centre line and cannot be exact mirror images, which is listed as a miss. sizing.py checks the input pair by the offset equation against a target of 8 mV at tt. The equation refers the threshold mismatch of each pair to the input with the referral gains that make resize measures on the schematic (section "Referral gains" below). With the kit's mismatch coefficients and the record of 2026-12-25 it asks for 1.096 um2 of gate a device and predicts 6.80 mV for the drawn 2.94 um2. The extracted amplifier measured 9.70 mV at tt in the clean-clone signoff run at 1fa375c, so the prediction is 29.8% low, just inside the 30% that the cross-check allows, and the amplifier lies above the 8 mV sizing target at tt, though inside the row's 15 mV. On the record of 2026-12-24 it measured 9.26 mV against a prediction of 6.62 mV, and on the one before, with a swing of 282.4 mV, 7.67 mV against 5.62 mV. The sizing rule reads the prediction, so it does not see this. The schematic does not hold the coupling between DP and OUTP across each latch NMOS, which raised the extracted sigma (Sense amplifier offset study, section "Wiring after extraction").

The sense amplifier is a StrongARM latch two column pitches wide, so that two amplifiers stacked in y can serve two columns. From the bottom it holds the output inverters' NMOS, an n ring round the inverter PMOS, the four reset PMOS and the latch pair, then the tail and the input pair, with one p ring round everything. INP and INN are Metal4 ports at one column's GBL and GBLX positions. A study of the schematic with a threshold step on one device at a time found the latch NMOS referred to the input with a gain of 1.61 at ff_hot, 1.18 at tt and 0.76 at ss_cold, against 1.0 for the input pair and below 0.2 for every other device. The offset was cut by lowering the tail current (tail fingers 1.0 to 0.5 um) and widening the input fingers (0.75 to 1.84 um), and the reset PMOS were widened to 1.0 um so that DP and DN are reset in time. After extraction the offset sigma at tt was 10.57 mV against 6.09 mV for the schematic over 40 samples each. The wiring capacitance between DP and OUTP (and DN and OUTN), 2.6 fF, from the SP and OUTP lines running side by side on Metal2 through the latch pair, made most of that difference. In a capacitance-only extraction of the amplifier, which gave 9.85 mV at tt, taking out only that coupling gave 6.59 mV and taking out all wiring capacitance 6.58 mV. SP and SN now run on Metal3 through the latch pair and past it in the amplifier, which cut the coupling to 0.96 fF and the sigma at tt to 7.67 mV (doc/offset_study.md, section "Wiring after extraction").

### Offset bench

The offset bench steps V(INP) - V(INN) about the read's common mode (VDD less half the predicted swing), one strobe a 7 ns cycle with 2 ns of reset, in three resolutions (architecture, section 5). A coarse ramp of 16 mV a strobe rises from -128 mV until it trips. A medium ramp of 2 mV a strobe then rises across the 16 mV step that tripped, with one spare step beyond each end. A rising fine ramp of 0.25 mV a strobe runs from 1.0 mV below to 2 mV above the middle of the medium step that tripped, so that it starts at the medium ramp's last low strobe, and a falling fine ramp starts one fine step above the rising trip and runs down to 4 mV below it. The plan (architecture, section 5) starts the rising ramp 2 mV below the middle and the falling one two fine steps above the rising trip. Its spare strobes were kept for decisions near balance that moved by up to 0.75 mV with the strobes before them. That movement came from the integration of the latch (below), and once it was mended the nearer starts gave the same figures as the plan's on 40 runs and saved two strobes a run (section 5). A fine ramp that cannot place its trip is run once more, wider (below). Each ramp stops at its trip, and the deck sets the next ramp's start from it as it runs. phabit/offset.py checks the printed strobes against this plan and gives the mean of the two fine trips as the offset, and the magnitude of the rising trip less the falling one as hysteresis_mv. A run holds 18 to 33 counted strobes, 24.6 on the mean, in the 200 offset runs of the clean-clone run at 1fa375c, against about 95 for the single 4 mV coarse ramp over plus and minus 250 mV that came before; on 8 samples at each corner the two gave offsets within 0.125 mV of each other (Sense amplifier offset study, section "Three resolutions").

Each ramp is led by one uncounted strobe, one coarse step (16 mV) outside its first input on the side the ramp starts from. A strobe straight from the operating point finds the tail node near 0.74 V rather than the 0.49 V that an evaluation leaves, and trips up to about 1 mV away. The decision, DOUT less DOUTB, is read 10 ps before SAE starts to fall in each counted evaluation, in a pulse 20 ps wide that skips the leading strobe. A strobe is high where DOUT then leads DOUTB by 80% of VDD, and every other strobe, an unresolved one included, is low, in the rising and the falling ramps alike. The read bench's bisection is to take the same rule. A rising ramp stops at its first high strobe and a falling one at its first low strobe. The stop thresholds lie 0.1% of VDD from the level, ten times the convergence tolerance of the decision node, and phabit/offset.py takes a strobe within 1 mV of the level as the deck took it. Before this, the decision was read in a window of 0.5 ns and a falling ramp stopped only on a strobe resolved low, so an unresolved strobe counted as high in a falling ramp and as low in a rising one, and each unresolved strobe at the trip widened the hysteresis by a step. Read at any time, a slow latch at ss_cold (sample 7 of the clean-clone run on the record with the column) had stopped a rising ramp where DOUT overshot VDD by 67 mV before the latch had resolved, which is why the decision is read at the end of the evaluation.

The transient's largest step is 0.15 ns, and two breakpoints fall in each reset, 1.0 and 1.5 ns after SAE starts to fall. Near balance the latch leaves its metastable point with a time constant of about 0.16 ns at ff_hot, read from the growth of OUTP less OUTN in ff_hot sample 225010107. The trapezoidal rule grows such a mode by (1 + h/2T) / (1 - h/2T) a step of length h. At h = 2T the circuit matrix is singular, and past it the mode changes sign every step. With the former limit of 0.5 ns the solver took steps of 0.2 to 0.3 ns there, and in a fresh draw of 200 samples at ff_hot one run stopped on "timestep too small" at DOUT, 1.67 ns into the evaluation of a strobe at -20.5 mV, as OUTP and OUTN left 0.37 V together. DOUT and DOUTB printed 873 and 886 mV because the run stopped there, not because a strobe had ended unresolved. Single strobes of that sample with the former deck ended the same way at isolated inputs (at -20.1875 mV, one of 33 inputs tried from -20.30 to -20.15 mV). Each breakpoint starts the integration again with one backward-Euler step, which ends the trapezoidal rule's undamped ringing on the fastest nodes of the extracted wiring. With the former deck DOUTB rang by 4 mV and OUTN by 0.4 mV through the whole reset at ss_cold, and OUTP less OUTN entered the next evaluation 0.14 mV above zero after a high decision and 0.21 mV below it after a low one (ss_cold sample 225020026, input -2.75 mV, 20 ps before SAE rose). With the step limit and the breakpoints the two differ by 0.0003 mV. That carried difference, a product of the integration and not a node of the amplifier, gave the hysteresis of 1.25 mV that 2 of 200 samples showed at ss_cold. The tail node, which floats through the reset, still ends it 1.7 mV apart between the two histories, against 0.2 mV with the former step at trtol=7, and the fresh draws below show no hysteresis above 0.5 mV with it. No longer or stronger reset was needed, so the read timing in build/sizing.json carries none.

A fine ramp that trips on its first strobe or never is run once more, wider: the rising one from 4 mV below to 4 mV above the middle of the medium step, the falling one from 2 mV above the rising trip down to 4 mV below it. The bench prints wide, the number of wide ramps a run needed. With the former integration 2 of 200 runs lost their falling trip on its first strobe, at ss_cold and ff_cold. Of the 1,400 fresh runs of section 5 on the committed deck, 6 needed a wide ramp for the rising fine trip, which then lay at the input where that ramp starts. A stage that still cannot place its trip, that is a coarse ramp with no trip within plus and minus 128 mV, a medium ramp that trips on its first strobe or never, or a fine ramp whose wide ramp fails too, gives an offset and a hysteresis of 250 mV with the sign of the coarse trip, and the log names the stage and why. Such a run fails its rows rather than being lost. An amplifier that remembers its last decision by more than 1 mV fails sa_hysteresis, and by more than 4 mV it prints 250 mV. With 1 ns of reset the extracted amplifier kept its last decision for several millivolts at ss_cold, so the reset was lengthened to 2 ns. That was seen with the former integration and 1 ns was not tried again.

A probe, not a planted fault, tried the case of the design review's R18 on the schematic: `signoff sim signoff/studies.toml referral --schematic --corner tt,ff_hot --samples 8 -D netlists=DIR`, where DIR was a scratch copy of build/netlists with one reset PMOS taken out of sense_amp.spice (2026-12-24). Without the reset of OUTP, all 16 runs were kept and printed 250 mV: in 11 the coarse ramp never went high, and in 5 the medium ramp went high on its first strobe, at 110 mV. Without the reset of DP the amplifier forgot its decisions (hysteresis 0 to 0.25 mV) but its offset lay at -112 to -83 mV, which the offset rows fail.

The rows sa_offset_sigma and sa_offset_3sigma and the project row sa_hysteresis (at most 1 mV at every corner over 40 samples: the amplifier must forget its last decision before it evaluates again) were met at all five corners over 40 samples of the extracted amplifier, with the neighbour's pair over it, as the table shows. Its three sets of figures come from the samples that CI draws: before the mend, the signoff run of .ci/run on a clean clone at ab1e9a1; after the mend of the integration, `signoff sim signoff/column.toml offset -j 7` on the record of 2026-12-24 (common mode VDD less 98.9 mV); and on the present record, whose differential swing of 181.0 mV puts the common mode at VDD less 90.5 mV, the signoff run of .ci/run on a clean clone at 1fa375c (2026-12-25). No run was lost in any of them, and none needed a wide ramp after the mend, against one of 200 before.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Offset mean (mV), before / mended / present record | 1.35 / 1.35 / 1.36 | 1.24 / 1.27 / 1.31 | 1.43 / 1.47 / 1.52 | 1.27 / 1.26 / 1.31 | 1.50 / 1.51 / 1.51 |
| Offset sigma (mV), at most 15 | 9.26 / 9.27 / 9.70 | 6.77 / 6.76 / 6.99 | 10.22 / 10.23 / 10.68 | 8.65 / 8.64 / 9.05 | 12.92 / 12.91 / 13.45 |
| Mean plus 3 sigma (mV), at most 45 | 29.1 / 29.2 / 30.4 | 21.6 / 21.5 / 22.3 | 32.1 / 32.2 / 33.6 | 27.2 / 27.2 / 28.5 | 40.3 / 40.2 / 41.9 |
| Largest hysteresis (mV), at most 1 | 0.75 / 0.25 / 0.25 | 0.5 / 0.25 / 0.5 | 0.75 / 0.25 / 0.5 | 0.5 / 0.25 / 0.5 | 0.5 / 0.25 / 0.25 |

With the common mode 8.4 mV higher the sigma rose by 3 to 5%, and ff_hot keeps 3.1 mV of the 45 mV. An earlier change of the same kind is described next.

On the record of 2026-12-24 the figures had risen by about a fifth from the run before, because the record with the drawn column predicted a swing of 197.7 mV rather than 282.4 mV, so the bench's common mode, VDD less half the swing, rose from 759 to 801 mV. The input pair then runs at a higher overdrive and refers the latch NMOS to the input with more gain (section "Referral gains"). ff_hot keeps 4.7 mV of the 45 mV. The feedthrough itself moved the sigmas by at most 0.13 mV. The second table compares runs on the record before, with the swing of 282.4 mV: without the feedthrough (the clean-clone run on the plan's fine ramps), and with it (`signoff sim signoff/column.toml offset --samples 40` before the amplifier's supply stacks to Metal5 were drawn). The two draw different samples, since the extracted netlists differ.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Sigma without the feedthrough (mV) | 7.67 | 5.75 | 8.29 | 7.02 | 10.76 |
| Sigma with it (mV) | 7.65 | 5.81 | 8.20 | 6.92 | 10.63 |
| Mean plus 3 sigma without (mV) | 24.2 | 18.4 | 26.2 | 22.1 | 33.6 |
| Mean plus 3 sigma with (mV) | 24.1 | 18.5 | 25.9 | 21.9 | 33.3 |

With SP and SN on Metal2 the amplifier had given a sigma of 10.57, 9.19, 11.45, 9.56 and 13.32 mV and a mean plus 3 sigma of 41.5 mV at ff_hot, on the first record.

The cross-checks hold the found offset against two strobes of one sample at tt, with the input held 2 mV above and below it, which must resolve opposite ways. The planted fault sa_input_half_width, with one input device at half width, moved the mean offset to 55 to 81 mV in the same run's faults check, and mean plus 3 sigma lay past the row's 45 mV at every corner, from 71.1 mV at ss_cold to 109.0 mV at ff_hot. All 200 of its runs placed both fine trips, four of them with a wide ramp. The fault guard_ring_removed was caught by make layout-check, which said "guard ring missing".

The guard rings are a closed loop of tap diffusion, contacts at the rule pitch and Metal1, and `ring()` in phabit/cells/guard_ring.py draws one around any box. signoff's LVS refuses a cell without devices, so the two ring cells stand in signoff/pending with a 'tool:' row.

`make layout-check`, run by `make test` after the signoff run, reads the built GDS with KLayout and checks the rings and dummies that phabit/cells/rings.toml lists. It finds the input devices by tracing their gates to the input ports, and it fails when a row of the pair lacks a dummy tied to VSS at either end, or when a listed ring is not a closed loop of tap and Metal1, has a side without contacts or more than 2 um between two contacts, leaves a guarded gate outside, or does not reach its supply. The list is kept apart from the generators, so a change that stops drawing a ring cannot drop its entry.

The same command measures two of the kit's rules on every built cell, with the values of the kit's KLayout DRC rule table (sections 5.16, 5.17, 5.25 and 7.2). For LU.b it finds the greatest distance from any N+ diffusion outside NWell to the nearest p+ tap with a contact, which must not pass 20 um. The kit's own deck counts a p+ tap without a contact too, so the project's reading is the stricter one. For the wide-line rules it takes the parts of each metal wider than the rule's width and measures the spacing beside them over a parallel run above the rule's run, as the kit's deck does. These are 0.22 um beside Metal1 wider than 0.3 um (M1.e), 0.24 um beside Metal2 to Metal5 wider than 0.39 um (M2.e to M5.e), both over a run above 1 um, 0.6 um where the line is wider than 10 um over a run above 10 um (M1.f to M5.f), and 5 um beside TopMetal2 wider than 5 um over a run above 50 um (TM2.bR). A negative margin, an unreadable GDS or a shape on a layer outside the check's layer table fails the command. No cell reaches M1.f to M5.f or TM2.bR, which the command states for each cell, so those bounds are held only by the layouts that tests/test_kit_rules.py draws. The run of `make layout && make layout-check` on 2026-12-25 gave the margins below. A wide-spacing margin given as above 1 um means that no metal lies within 1 um past the spacing beside a wide line. Each cell is measured alone, not as placed in a larger cell.

| Cell | LU.b margin | Wide-spacing margin |
|---|---|---|
| bitcell | 18.760 um | above 1 um |
| bitcell_array | 18.760 um | above 1 um |
| precharge | no N+ outside NWell | 0.260 um (M1.e) |
| precharge_gbl | no N+ outside NWell | 0.260 um (M1.e) |
| transfer_gate | 17.410 um | above 1 um |
| write_driver | 17.775 um | 0.260 um (M1.e) |
| segment | 17.410 um | 0.260 um (M1.e) |
| guard_ring | no N+ outside NWell | no wide line |
| guard_ring_n | no N+ outside NWell | no wide line |
| input_pair | 17.180 um | 0.375 um (M1.e) |
| latch_pair | 15.850 um | above 1 um |
| sense_amp | 17.440 um | 0.260 um (M1.e) |
| column | 17.410 um | 0.260 um (M1.e) |
| column_upper | 17.410 um | 0.260 um (M1.e) |

Four figures are compared with a second simulation after every signoff run (tests/crosscheck). At tt in the same run, Seevinck's series noise sources on the extracted cell gave 153.3 mV against the read butterfly's 153.6 mV and 382.5 mV against the hold butterfly's 382.8 mV, a write held BL 20 mV below the trip level flipped the cell while 20 mV above it did not, and the fall rate of a 1 pF bitline gave 30.2 uA against the DC read current of 30.3 uA.

## 5. Bench costs

Each bench is built to a measured cost. The tables give the user CPU time of one ngspice run on one thread, measured one run at a time on an otherwise idle machine on 2026-12-24, on the decks of that day's signoff run (the first tt deck of each bench; for the offset bench one deck at each corner) and of that day's make resize (the discharge deck at ff_hot with mismatch, the settle study at fs_hot). Each deck ran in a copy of its run folder beside the kit's .spiceinit with `set num_threads=1` added, as signoff runs it. The machine is a virtual one, and the same deck varied by about 10% between runs.

| Bench | Runs in a signoff run | CPU seconds a run | Budget a run |
|---|---|---|---|
| snm | 45 (5 corners, 40 mismatch samples at tt) | 0.37 | 5 |
| hold_snm | 5 | 0.30 | none set |
| write_trip | 5 | 0.27 | none set |
| read_current | 5 | 0.24 | none set |
| reseed | 5 | 0.21 | none set |
| segment | 5 | 7.8 | none set |
| offset | 200 (5 corners, 40 mismatch samples), and 200 more in each of the faults check's clean and half-width runs | 2.04 to 2.23, the mean of each corner, measured when the deck of ab1e9a1 took 1.95 to 2.23 (below) | 3 |

The costs that this section gave before, except the offset bench's, were user times of ngspice runs with two threads, ngspice's default, and overstated the one-thread cost by 1.4 to 1.9 times. Signoff's own runs were on one thread throughout. The project's own runs (phabit/spicerun.py) now refuse a deck whose control section does not start with `set num_threads=1`, because ngspice's thread count overrides OMP_NUM_THREADS.

### The offset bench in three resolutions

The offset bench costs 2.04 to 2.23 CPU seconds a run on the mean of each corner, measured on 2026-12-25 on a machine that ran the deck of ab1e9a1 (the bench before the mend of the integration) at 1.95 to 2.23 s in the same passes. That deck had measured 2.63 to 3.32 s earlier the same day, so the machine ran about a third faster in these passes. By Newton iterations, which do not depend on the machine, the bench takes 9 to 14% more than that deck, and at that earlier speed it would take about 2.9 to 3.6 s against the budget of 3 CPU seconds a run (architecture, section 9). It stays on the pending list as study:offset_cost for that reason. The passes ran the deck at the common mode of the record of 2026-12-24, 8.4 mV below the present one, and were not repeated after the record changed. The figures come from samples 1 to 8 at each corner, whose decks were built as signoff builds them (the corner's mismatch library, the sample's seed and the extracted amplifier behind the bench), checked against `signoff sim signoff/column.toml offset --samples 8`. ngspice ran each alone beside the kit's .spiceinit, with `set num_threads=1` after `.control` and `rusage traniter tranpoints` before `.endc`, once in each of three passes, and the table gives the least user time of the three.

| Corner | Mean CPU s | Largest CPU s | Newton iterations, mean | Time points, mean | Counted strobes, mean | Deck of ab1e9a1 in the same passes, mean CPU s and iterations |
|---|---|---|---|---|---|---|
| tt | 2.10 | 2.32 | 9,374 | 2,749 | 24.2 | 1.95, 8,242 |
| ss_cold | 2.21 | 2.57 | 9,351 | 2,752 | 24.0 | 2.23, 8,580 |
| ss_hot | 2.04 | 2.46 | 8,938 | 2,621 | 23.4 | 1.96, 7,807 |
| ff_cold | 2.23 | 2.76 | 9,382 | 2,761 | 23.9 | 2.12, 8,201 |
| ff_hot | 2.04 | 2.83 | 8,888 | 2,579 | 22.5 | 2.13, 7,880 |

A run takes about 110 time points and 390 iterations a counted strobe, against 87 and 315 before the mend, since the step limit of 0.15 ns sets about 47 time points in each 7 ns cycle. The attempts measured this way, each on samples 1 to 8 at the five corners, are listed below as the mean CPU seconds at each corner. Attempts 1 to 5 were measured on the days and machines that their rows name in the earlier record of this section, and attempts 6 to 8 in the passes of 2026-12-25 above, when the deck of attempt 5 took 1.95, 2.23, 1.96, 2.12 and 2.13 s.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1. Three resolutions with the leading strobe at each ramp's first input, shared machine | 2.75 | 2.94 | 2.86 | 2.53 | 2.33 |
| 2. The plan's fine ramps, quiet machine | 2.70 | 2.90 | 2.44 | 2.56 | 2.53 |
| 3. Rising fine ramp 1.75 mV below the middle, falling ramp three steps above the rising trip | 2.71 | 2.82 | 2.50 | 2.62 | 2.48 |
| 4. The same with the column's amplifier and record, wide ramps and the decision window, least of two, cut short | 3.90 | 3.30 | | | |
| 5. Rising fine ramp 1.25 mV below the middle, falling ramp two steps above, wide ramps (deck of ab1e9a1) | 3.11 | 3.32 | 2.76 | 2.94 | 2.63 |
| 6. Attempt 5 with the 0.15 ns step limit, the breakpoints in the reset and the read instant | 2.39 | 2.40 | 2.21 | 2.18 | 2.23 |
| 7. Attempt 6 with the rising fine ramp 1.0 mV below the middle and the falling one a step above the rising trip (committed) | 2.10 | 2.21 | 2.04 | 2.23 | 2.04 |
| 8. Attempt 7 with one breakpoint in the reset, at 1.5 ns | 2.10 | 1.97 | 1.90 | 2.12 | 1.94 |

Attempt 6 took 10,083 Newton iterations at tt against 8,242 for attempt 5. Attempt 7 gave the same offsets and hysteresis as attempt 6 on all 40 runs and saves two strobes a run. Attempt 8 saves 2% of the iterations (9,141 at tt) and was not taken, since one breakpoint left OUTP and OUTN 0.0044 mV apart at the start of an evaluation between a high and a low history at ss_cold, against 0.0003 mV with two, and its gain would not cover a fresh draw of its own. The levers left are a lead strobe with a shorter evaluation, which saves up to 6% but breaks the uniform cycle that the deck's stop arithmetic rests on, and a shorter reset, which the read timing would have to follow.

### Fresh draws

Fresh draws of 200 samples at each corner, with seeds that CI does not use, were run with `signoff sim signoff/column.toml offset --corner C --samples 200 --seed S -j 7` on the committed deck and the present record (2026-12-25). The table gives them, with the review's draws on the deck of ab1e9a1 and those same draws run again on the committed deck.

| Corner | Seed | Deck | Sigma (mV) | Mean plus or minus 3 sigma, the larger (mV) | Largest hysteresis (mV) | Lost runs | Wide ramps |
|---|---|---|---|---|---|---|---|
| tt | 122511 | committed | 8.47 | 26.1 | 0.25 | 0 | 0 |
| ss_cold | 122512 | committed | 6.30 | 19.0 | 0.5 | 0 | 4 |
| ss_hot | 122513 | committed | 9.61 | 29.6 | 0.5 | 0 | 1 |
| ff_cold | 122514 | committed | 8.26 | 25.0 | 0.5 | 0 | 0 |
| ff_hot | 122515 | committed | 11.67 | 35.5 | 0.25 | 0 | 0 |
| ff_hot | 122501 | ab1e9a1 | 11.31 over 199 runs | 34.7 | 0.5 | 1, sample 225010107 | 0 |
| ff_hot | 122501 | committed | 11.85 | 36.2 | 0.25 | 0 | 0 |
| ss_cold | 122502 | ab1e9a1 | 5.85 | 18.0 | 1.25, samples 225020026 and 225020086 | 0 | 4 |
| ss_cold | 122502 | committed | 6.05 | 18.6 | 0.75 | 0 | 1 |

No survivor was found in the draws on the committed deck. Six of their 1,400 runs needed a wide ramp, all for the rising fine ramp: its first strobe, at the input of the medium ramp's last low strobe, went high, and the wide ramp then placed the rising trip at that very input, so the trip lay within a fraction of a fine step of the medium grid. The same draws on the mended deck at the record of 2026-12-24, whose common mode lay 8.4 mV lower, had needed none and given a hysteresis of at most 0.5 mV (sigma 8.08, 6.05, 9.20, 7.89 and 11.22 mV at the five corners). The three survivors of the review's draws are cases in tests/crosscheck/test_offset_cases.py, each rebuilt from its seed as signoff builds it, which reproduced signoff's printed strobes exactly. On the deck of ab1e9a1 the ff_hot case stops on "timestep too small" and the ss_cold cases place their trips 1.25 mV apart; on the mended deck they give a hysteresis of 0.25 mV, on both records. The same file finds the trip of ff_hot sample 225010107 by 28 bisections of single strobes, split on the sign of DOUT less DOUTB, between the ramp's two trips, and runs three strobes at it, where the latch is still balanced as SAE falls (0.48 mV apart at -20.2740072 mV on the record of 2026-12-24, and 0.20 mV apart at -21.2100355 mV on the present one, in the cross-checks of the clean-clone run at 1fa375c). Every run ends without an ngspice error on the mended deck, and the ramps of that sample already stop on "timestep too small" on the deck of ab1e9a1.

### The single ramp it replaced

The single ramp, a 4 mV coarse ramp over plus and minus 250 mV and 0.25 mV fine ramps over plus and minus 4 mV, cost 6.8 to 8.5 CPU seconds a run, from five runs at the five corners (tt sample 1, ss_cold 34, ss_hot 16, ff_cold 36, ff_hot 27) of the faults check's clean copy. A run held about 95 strobes: about 62 of the coarse ramp and about 32 of the two fine ramps. ngspice's count was 26,000 to 28,900 Newton iterations over 6,800 to 7,500 time points. The time points gather at the two SAE edges of each cycle, where the latch, DP, DN and the output inverters all swing. In each iteration the 38 PSP devices of the extracted amplifier take about 0.16 ms to load, and the matrix, which the extracted wiring makes several hundred nodes large, about 0.07 ms to factor.

The following solver settings were tried on that deck, on eight runs, two at tt and one or two at each other corner (2026-12-24), against a reference run at reltol=1e-6, trtol=7 and 0.1 ns steps, and then on all 200 samples where named. The committed settings lie within 0.75 mV of the reference on those eight runs and within 1.75 mV on 40 more (rms 0.52 mV). Of the 20 runs that stopped on "timestep too small" in these trials, 19 named the decision node in ngspice's message and one named DOUT. That node then sat near 0 V and has since been raised (design review, section 5), and these settings were not tried again after that. None of them is used: the bench in three resolutions keeps the committed solver settings.

| Change | CPU time | Result |
|---|---|---|
| Coarse ramp alone, cut after its trip, committed settings (five runs) | 4.3 to 5.1 s | the coarse ramp by itself is over the budget |
| Coarse ramp alone with the input step on the SAE edge, Sparse solver, vntol=1e-6, abstol=1e-12, 1 ns step limit and trtol=60 | 3.3 to 3.7 s | trips kept |
| The same at reltol=1e-3 | 2.3 to 2.8 s | trips up to 12 mV wrong, one ramp tripped at -154 mV |
| reltol=1e-4 | 30% less | trips moved by up to 1.5 mV; one fine ramp lost its trip |
| Input step on the SAE edge, Sparse solver, vntol=1e-6, abstol=1e-12, 1 ns step limit, trtol=60 | 26% less | 1 of 40 runs stopped on "timestep too small" |
| The same at reltol=2e-5 | 37% less | 6 of 40 runs lost a trip |
| Input step on the SAE edge, Sparse solver, vntol=1e-6, abstol=1e-12, 1 ns step limit | 10% fewer iterations | 3 of 200 runs lost (signoff sim, 40 samples) |
| Input step on the SAE edge and Sparse solver only | no gain seen | 1 of 200 runs stopped on "timestep too small" at ff_hot sample 40 |
| SAE and the step count as smooth B-sources with no corners, with the trtol=60 settings | 45% fewer time points, about 18% less CPU | up and down trips up to 5.75 mV apart, 3 of 8 runs lost |
| Capacitance-only extraction of the sense amplifier | 30% less | offsets moved by up to 1.4 mV, in six of eight runs towards zero; not the signed-off view |
| Shorter evaluation (2.5 ns), an earlier trial | | lost resolution at ss_cold |

### The read bench's stand-in

The read bench is not written yet. Its stand-in, benches/read_standin.py with the bench read_standin of signoff/studies.toml, runs the segment bench's sequence on the extracted column (the lower placement) in each segment: a 1 written to row 0 and a 0 to row 1, row 0 read, a 1 written to row 2 and row 1 read, each after a full precharge. SAE fires at the sense instant of each read and holds for 1.5 ns, and the neighbour's pair is held at a read's levels. It prints the swing at each sense instant and DOUT less DOUTB over VDD at the end of each strobe. The variants are rendered with `.venv/bin/python benches/read_standin.py [--preset] [--step 50p] --out DECK` and run with `signoff sim signoff/studies.toml read_standin --corner ... -D standin=DECK`; "c" ran from a scratch copy of signoff/studies.toml with `parasitics = "c"`. The preset variants set the cells to be read by .ic and leave the writes out. The CPU times below were measured as for the offset bench, one run at a time and once each, on the record with the column, on 2026-12-25, on the machine that ran the offset bench's reference 10% slow.

| Variant | tt | ss_cold | ss_hot | ff_cold | ff_hot | Largest swing change from the first row |
|---|---|---|---|---|---|---|
| Writes and reads, 5 ps step limit, "rc" | 77.1 | 99.7 | 93.3 | 84.6 | 76.4 | |
| Reads alone by .ic, 5 ps | 41.7 | 43.4 | 39.5 | 43.2 | 44.4 | 0.33% |
| Writes and reads, 50 ps | 15.9 | 17.9 | 18.0 | 17.4 | 16.6 | 0.21% |
| Reads alone by .ic, 50 ps | 8.4 | 10.2 | 9.0 | 9.6 | 11.1 | 0.38% |
| Writes and reads, 5 ps, "c" | 25.2 | | | | | 0.02% |
| Reads alone by .ic, 50 ps, "c" | 3.2 | | | | | 0.24% |

Every read of every variant decided the right way, with DOUT and DOUTB at least 99.8% of VDD apart, and the first row's time points (8,858) follow from its step limit. At the 5 ps limit a run takes 24,000 to 26,000 Newton iterations. The read bench's budget is 8 s a run. Reads alone at 50 ps with "c" meet it at tt, and with "c" the figures stayed within 2% of "rc" at tt as the plan asks; writes at 50 ps with "c" were not run, and the read bench needs its writes where the recovery after a write is what it measures. The read bench step therefore starts from 50 ps, "c" and .ic wherever a write is not under test.

The stand-in's swing on the record of 2026-12-24 lay from 177.4 to 187.3 mV at the five corners (reading a 1 and a 0 in both segments), 5 to 10% below the 197.7 mV that the record then predicted. A study on a copy split that gap at tt (design review, R22): the coupling between GBL and GBLX, which the GBL drop leaves out, took 23.5 to 24.5 mV, the column's own C_LBL and C_GBL gave back 3.5 to 8.9 mV, the line levels at GWL rise 5.1 mV, and reading at SAE's 50% point rather than as it starts to rise moved the swing by -1.7 to +0.9 mV. The stand-in now reads the swing as SAE starts to rise, with SAE's 50% point at the SAE delay after GWL's. Two faults of the stand-in were found on the way. The preset variants left WE and DIN undriven, since the deck drove only the controls that move, and a deck with SAE held low left SAE floating; every control is now driven, and held at 0 V where it does not move. The preset figures above were made with WE and DIN undriven.

The table gives the stand-in on the record of 2026-12-25 (writes and reads, 5 ps, "rc", `signoff sim signoff/studies.toml read_standin --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -D standin=build/benches/read_standin_full.sp -j 5`), its least swing against dV_diff of the same corner from build/sizing.json, and the ratio that the read bench's row swing_vs_equation holds between 0.9 and 1.1. A 1 read gives about 2.6 mV less than a 0, since GBLX carries 1 fF more than GBL. Every read decided the right way, DOUT and DOUTB at least 99.8% of VDD apart.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Least swing, reading a 1 (mV) | 182.25 | 181.84 | 183.87 | 180.29 | 180.99 |
| Least swing, reading a 0 (mV) | 184.90 | 184.28 | 186.49 | 182.90 | 183.57 |
| dV_diff of the record (mV) | 180.99 | 180.68 | 180.54 | 181.44 | 179.06 |
| Least swing over dV_diff | 1.007 | 1.006 | 1.018 | 0.994 | 1.011 |

With SAE held low (`read_standin.py --preset --step 50p --hold-sae`), the swing as SAE would start to rise, 0.64 ns after GWL, lay 0.76 to 0.96 mV below the swing as GWL closes at ss_cold and within 0.09 mV of it at the other corners (within 0.01 mV at tt). With the former delay of 0.51 ns the study had found 3.6 to 4.3 mV still to come at ss_cold.

### Shield between GBL and GBLX

A variant of the column carries a VSS line on Metal4 between GBL and GBLX under the VSS strap, at x = 1.115 to 1.315 um, merged with the VSS stacks' Metal4 pads and tied up to the strap by via4 in every piece. It runs unbroken from the upper amplifier level to the top edge, and over the foot it stops 0.21 um each side of the amplifier's VDD stack, which crosses its track on Metal4 at each level; over the foot a mirrored line runs under the mirrored strap. A centred line does not fit between the VDD and VSS stacks, so the shield stands 0.315 um from GBL and 0.745 um from GBLX. The variant cells column_shield and column_upper_shield (Column(shield=True) in phabit/cells/column.py, drawn by `benches/shield_wiring.py build`) passed DRC, LVS (161 devices and 32 ports each) and extraction in `signoff run signoff/shield.toml --only drc,lvs,pex` on 2026-12-25.

The table compares the two designs. C_GBL and C_c come from make predict's study of each design's lower placement (phabit/predict.measure with signoff/shield.toml for the variant), the swing from the stand-in with the reads set by .ic at 50 ps, "rc" (`signoff sim signoff/shield.toml read_standin` for the variant), and the read energy estimate from the charge that the precharges return after a read, which is C_LBL * VDD for the discharged local line whatever C_GBL is, since the shared line floats and keeps its charge. The offset-limited margin is, at the corner where it is least, the least swing less the mean plus 3 sigma of the offset rows of the clean-clone run at 1fa375c; the shield's takes the same amplifier's offset at the unshielded column's common mode.

| Figure | Without the shield | With the shield |
|---|---|---|
| C_GBL, GBL (fF) | 38.01 | 51.92 |
| C_GBL, GBLX (fF) | 38.99 | 41.72 |
| C_c (fF) | 6.60 | 1.67 |
| Wiring between GBL and GBLX in the extraction (fF) | 5.73 | 0.80 |
| Least swing, tt, ss_cold, ss_hot, ff_cold, ff_hot (mV) | 182.16, 182.02, 183.90, 180.22, 180.84 | 161.84, 162.16, 163.32, 160.10, 160.44 |
| Least swing over the least read's dV_diff at the measured capacitances, tt | 1.005 | 1.010 |
| Offset-limited margin, least over the corners (mV) | 138.9 at ff_hot | 118.5 at ff_hot |
| Read energy estimate of the bitlines, C_LBL * VDD^2 (fJ) | 9.08 | 9.08 |

The shield takes 4.9 fF of wiring coupling off the pair but adds 20.3 fF of capacitance to VSS on GBL and 7.9 fF on GBLX, so reads that discharge GBL lose 23 mV and those that discharge GBLX gain 5 mV, and the least swing falls by 20 mV at every corner. A write drives a global line to VSS, so the shield would also cost about C_GBL * VDD^2, 11 fJ more, on each write of GBL. The column is kept without the shield. The variant stays as a study, and make test does not build it.

| Study, outside CI | Runs in make resize | CPU seconds a run |
|---|---|---|
| capacitance | 1 | 12.8 |
| discharge | 500 (5 corners, 100 mismatch samples) | 3.9 |
| segment_study | 9 | 24.1 |
| referral (schematic, no mismatch) | 35 (5 corners, 7 netlists) | 1.8 to 2.5 |
| discharge_check (cross-check, DC) | 1 in the cross-checks | 0.15 |

The referral runs were timed as the offset bench was, on the raised latch NMOS decks at tt, ss_cold and ff_hot of the record's run, least of three, on the bench in three resolutions.

The whole signoff run (DRC, LVS and extraction of fourteen cells, seven benches, and the faults check, which runs the offset rows again on a clean copy and on the half-width copy) took 259 s of wall time and 1,309 s of user CPU time on 8 cores in .ci/run on a clean clone at 1fa375c on 2026-12-25 (the faults check 176 s of it), and the whole .ci/run 435 s of wall time and 1,525 s of CPU time (1,482 s user, 43 s system), against the 5,700 CPU seconds of the budget. At 2874888, before the record change, the same took 261 s and 1,284 s for the signoff run and 421 s and 1,485 s for the whole run. The run before the offset bench's three resolutions took 716 s and 3,707 s for the signoff run. CI prints the signoff run's figures after it. In the run at 1fa375c make predict took 11.7 s of wall time (24.3 s of CPU in extraction and ngspice) and the cross-checks 51 s.
