# ---------------------------------------------------------------------------
# shield_wiring.py   global pair capacitance with and without the VSS shield
# ---------------------------------------------------------------------------
# Study of the Metal4 VSS shield between GBL and GBLX. 'build' draws and
# renders column_shield and column_upper_shield beside the cells of make
# netlists layout, which it needs first. With no argument it sums the
# capacitors of build/extracted/CELL.spice, which signoff extract writes for
# signoff/column.toml and signoff/shield.toml.
import re
import sys
from pathlib import Path

from phabit.cells import column
from phabit.cells.column import SHIELDED, Column
from phabit.layout import LayoutError, draw
from phabit.netlist import TEMPLATES, environment

ROOT      = Path(__file__).resolve().parent.parent
NETLISTS  = ROOT / "build" / "netlists"
MAG       = ROOT / "build" / "mag"
GDS       = ROOT / "build" / "gds"
EXTRACTED = ROOT / "build" / "extracted"
CELLS     = ("column", "column_upper", "column_shield", "column_upper_shield")
NETS      = ("GBL", "GBLX", "VSS")

VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def build():
    # The variants' GDS takes its subcells from the .mag views of make layout
    for path in (MAG / "sense_amp.mag", NETLISTS / "sense_amp.spice"):
        if not path.is_file():
            raise LayoutError(f"{path.relative_to(ROOT)} is missing, run make netlists layout")
    for level in SHIELDED:
        cell = Column(level=level, shield=True)
        text = environment(TEMPLATES).get_template(column.TEMPLATE).render(**cell.params())
        (NETLISTS / f"{cell.name}.spice").write_text(text)
        path = GDS.resolve() / f"{cell.name}.gds"
        draw(cell.name, column.layout(cell)[0].tcl(path), MAG, path)
        print(f"shield_wiring: {cell.name} drawn and rendered")


def farads(word):
    match = VALUE.match(word)
    suffix = "" if match is None else match.group(2).lower()[:1]
    if match is None or suffix not in SCALE:
        raise ValueError(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SCALE[suffix]


def net_of(node):
    # pieces of a net split by the resistance extraction are NET__LABEL
    for net in NETS:
        if node == net or node.startswith(f"{net}__"):
            return net
    return None


def sums(path):
    pair, to_vss, total = 0.0, {"GBL": 0.0, "GBLX": 0.0}, {"GBL": 0.0, "GBLX": 0.0}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        a, b, value = net_of(words[1]), net_of(words[2]), farads(words[3])
        if {a, b} == {"GBL", "GBLX"}:
            pair += value
        for net in ("GBL", "GBLX"):
            if net in (a, b) and a != b:
                total[net] += value
                if "VSS" in (a, b):
                    to_vss[net] += value
    return pair, to_vss, total


def table():
    print(f"{'cell':<21} {'GBL-GBLX':>9} {'GBL-VSS':>9} {'GBLX-VSS':>9} {'GBL all':>9} "
          f"{'GBLX all':>9}   (fF)")
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"no {path}, run signoff extract for {cell}")
        pair, to_vss, total = sums(path)
        figures = [pair, to_vss["GBL"], to_vss["GBLX"], total["GBL"], total["GBLX"]]
        print(f"{cell:<21} " + " ".join(f"{1e15 * value:9.3f}" for value in figures))


if __name__ == "__main__":
    try:
        build() if sys.argv[1:] == ["build"] else table()
    except (LayoutError, ValueError) as e:
        print(f"shield_wiring: {e}", file=sys.stderr)
        sys.exit(1)
