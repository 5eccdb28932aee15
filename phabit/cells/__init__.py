# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
from phabit.cells import bitcell, bitcell_array, write_driver

CELLS = {
    "bitcell":       bitcell,
    "bitcell_array": bitcell_array,
    "write_driver":  write_driver,
}
