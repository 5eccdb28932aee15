# ---------------------------------------------------------------------------
# column_upper.py   read column with its amplifier at the upper level
# ---------------------------------------------------------------------------
from phabit.cells import column
from phabit.cells.column import TEMPLATE, Column

DEFAULT = Column(level="upper")


def layout(cell=DEFAULT):
    return column.layout(cell)
