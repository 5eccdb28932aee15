# phabit

phabit is a Python library of layout primitives for the IHP SG13G2 low-voltage CMOS devices (sg13_lv_nmos, sg13_lv_pmos), and of the memory blocks built from them. Each cell is a Jinja2 SPICE template and a Python generator of Magic Tcl, drawn under the kit's ordinary logic rules. The first block is the read path of a low-voltage SRAM column at 0.9 V, in which each 8-cell local bitline pair shares its charge with a global pair, so that the sensed swing is set by a capacitance ratio rather than by cell current.

## 1. Commands

Two commands do all the set-up on a fresh machine, including the Python virtual environment in .venv.

| Command | Does |
|---|---|
| `make` | renders the netlists, draws the layouts in Magic, and runs `signoff run signoff/column.toml` |
| `make test` | unit tests, then `make`, then the cross-checks on that run's figures, then prints signoff/pending |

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

The bitcell is drawn to be mirrored in y and abutted in x. The VSS and VDD rails on Metal1, with their substrate and well taps, sit on the bottom and top edges. The bitlines run vertically on Metal2 and the word line horizontally on Metal3, which leaves Metal4 for the global pair of the column. Its Q and QB nodes are ports on Metal1, so that the SNM bench can force them.

The extracted bitcell gave the following figures in the signoff run of 2026-12-24 on this machine. The read SNM is the locked row read_snm (at least 80 mV). The other figures are printed rows with no limit. Over 40 mismatch samples at tt the read SNM had a sigma of 7.5 mV and a least value of 126.6 mV.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Read SNM (mV) | 153.6 | 169.9 | 156.5 | 151.9 | 133.7 |
| Hold SNM, word line off (mV) | 382.8 | 407.5 | 384.7 | 383.0 | 349.2 |
| Write trip, BL level that flips the cell (mV) | 346.6 | 307.6 | 339.6 | 351.6 | 371.6 |
| Read current into a bitline at VDD (uA) | 30.3 | 20.4 | 22.5 | 39.5 | 39.5 |
| Low storage node during a read (mV) | 143.4 | 125.8 | 134.3 | 154.2 | 160.8 |

Four figures are compared with a second simulation after every signoff run (tests/crosscheck). At tt in the same run, Seevinck's series noise sources on the extracted cell gave 153.3 mV against the read butterfly's 153.6 mV and 382.5 mV against the hold butterfly's 382.8 mV, a write held BL 20 mV below the trip level flipped the cell while 20 mV above it did not, and the fall rate of a 1 pF bitline gave 30.2 uA against the DC read current of 30.3 uA.

## 5. Bench costs

Each bench is built to a measured cost. The table gives the CPU time of one ngspice run on one thread, measured on this machine on the decks of the signoff run of 2026-12-24.

| Bench | Runs in a signoff run | CPU seconds a run | Budget a run |
|---|---|---|---|
| snm | 45 (5 corners, 40 mismatch samples at tt) | 0.53 | 5 |
| hold_snm | 5 | 0.39 | none set |
| write_trip | 5 | 0.49 | none set |
| read_current | 5 | 0.29 | none set |
| reseed | 5 | 0.35 | none set |

The whole signoff run (DRC, LVS and extraction of both cells, and all five benches) took 6.4 s of wall time and 40 s of CPU time on 8 cores. CI prints both figures after each signoff run. The cross-checks add about 7 s.
