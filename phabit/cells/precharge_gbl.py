# ---------------------------------------------------------------------------
# precharge_gbl.py   global bitline precharge and equalise trio
# ---------------------------------------------------------------------------
from phabit.cells.precharge import Precharge, TEMPLATE, PORTS

DEFAULT = Precharge(name="precharge_gbl", width=1.0, eq_width=0.5, length=0.13)
