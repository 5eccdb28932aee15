# ---------------------------------------------------------------------------
# netlist.py   Jinja2 rendering of cell and bench templates
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import jinja2

from phabit.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "phabit" / "templates"


def environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cell(name):
    module = CELLS[name]
    return environment(TEMPLATES).get_template(module.TEMPLATE).render(**module.DEFAULT.params())


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (out / f"{name}.spice").write_text(render_cell(name))


if __name__ == "__main__":
    main(sys.argv[1])
