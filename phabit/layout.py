# ---------------------------------------------------------------------------
# layout.py   Magic Tcl scripts for every drawn cell
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from phabit.cells import CELLS


def main(mag_dir, gds_dir):
    mag, gds = Path(mag_dir), Path(gds_dir).resolve()
    mag.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    for name, module in CELLS.items():
        drawing = module.layout()[0]
        (mag / f"{name}.tcl").write_text(drawing.tcl(gds / f"{name}.gds"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
