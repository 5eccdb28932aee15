# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
from phabit.cells import bitcell, bitcell_array

CELLS = {
    "bitcell":      bitcell,
    "bitcell_array": bitcell_array,
}
