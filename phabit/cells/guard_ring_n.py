# ---------------------------------------------------------------------------
# guard_ring_n.py   NWell tap guard ring joined to VDD
# ---------------------------------------------------------------------------
from phabit.cells import guard_ring
from phabit.cells.guard_ring import TEMPLATE, GuardRing

PORTS = "VDD"

DEFAULT = GuardRing(name="guard_ring_n", kind="n")


def layout(cell=DEFAULT):
    return guard_ring.layout(cell)
