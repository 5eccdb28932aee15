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

The cells built so far are listed below, with the figures of the signoff run of 2026-12-24 on this machine.

| Cell | Devices (W/L in um) | Area | Read SNM, worst corner |
|---|---|---|---|
| bitcell | pull-down 0.40/0.13, access 0.40/0.20, pull-up 0.30/0.13 | 2.86 um x 3.64 um (10.50 um2) | 133.7 mV at ff_hot |

The bitcell is drawn to be mirrored in y and abutted in x. The VSS and VDD rails on Metal1, with their substrate and well taps, sit on the bottom and top edges. The bitlines run vertically on Metal2 and the word line horizontally on Metal3, which leaves Metal4 for the global pair of the column.

## 5. Bench costs

Each bench is built to a measured cost. The table gives the CPU time of one ngspice run on one thread, measured on this machine (8 cores) in the signoff run of 2026-12-24.

| Bench | Runs in a signoff run | CPU seconds a run | Budget a run |
|---|---|---|---|
| snm | 5 | 0.45 | 5 |
| reseed | 5 | under 0.3 | none set |

The whole signoff run (DRC, LVS and extraction of the bitcell, and both benches) took 5.8 s of wall time and 16.8 s of CPU time on 8 cores. CI prints both figures after each signoff run.
