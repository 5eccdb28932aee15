# ---------------------------------------------------------------------------
# netlist.py   Jinja2 rendering of cell and bench templates
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import jinja2

from phabit import sizing
from phabit.cells import CELLS, sized

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "phabit" / "templates"


def environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cell(name, cell=None):
    module = CELLS[name]
    cell = module.DEFAULT if cell is None else cell
    return environment(TEMPLATES).get_template(module.TEMPLATE).render(**cell.params())


# make resize draws the cells at their DEFAULT sizes (--drawn), since no
# sizing.json is written while the record disagrees with them.
def main(sizing_path, out_dir):
    instances = sized(None if sizing_path == "--drawn" else sizing.load(sizing_path))
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (out / f"{name}.spice").write_text(render_cell(name, instances[name]))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except sizing.SizingError as e:
        print(f"netlist: {e}", file=sys.stderr)
        sys.exit(1)
