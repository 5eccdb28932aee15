# ---------------------------------------------------------------------------
# layout.py   Magic runs of every drawn cell
# ---------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

from phabit import kit, sizing
from phabit.cells import CELLS, sized

COUNT = re.compile(r"^drc_count = (\S+)$", re.MULTILINE)
WHY = re.compile(r"^drc_error = (.*)$", re.MULTILINE)


class LayoutError(Exception):
    pass


def check_log(text, cell):
    counts = COUNT.findall(text)
    if len(counts) != 1:
        raise LayoutError(f"{cell}: Magic printed {len(counts)} DRC counts, expected one")
    if not counts[0].isdigit():
        raise LayoutError(f"{cell}: Magic DRC count {counts[0]!r} is not a number")
    if int(counts[0]) != 0:
        reasons = "; ".join(WHY.findall(text)) or "no reason printed"
        raise LayoutError(f"{cell}: {counts[0]} Magic DRC errors: {reasons}")


def draw(cell, tcl, mag_dir, gds_path):
    mag = Path(mag_dir)
    script = mag / f"{cell}.tcl"
    script.write_text(tcl)
    gds_path.unlink(missing_ok=True)
    # Magic's erase leaves the subcells of an earlier view in place, so a
    # rebuilt parent would keep its old instances beside the new ones.
    (mag / f"{cell}.mag").unlink(missing_ok=True)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
            cwd=mag, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise LayoutError(f"{cell}: Magic did not run ({e})") from None
    (mag / f"{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"{cell}: Magic exited with code {result.returncode}")
    check_log(result.stdout, cell)
    if not gds_path.is_file() or gds_path.stat().st_size == 0:
        raise LayoutError(f"{cell}: Magic wrote no GDS")


def main(sizing_path, mag_dir, gds_dir):
    instances = sized(None if sizing_path == "--drawn" else sizing.load(sizing_path))
    mag, gds = Path(mag_dir), Path(gds_dir).resolve()
    mag.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    for name, module in CELLS.items():
        path = gds / f"{name}.gds"
        draw(name, module.layout(instances[name])[0].tcl(path), mag, path)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (LayoutError, kit.KitError, sizing.SizingError) as e:
        print(f"layout: {e}", file=sys.stderr)
        sys.exit(1)
