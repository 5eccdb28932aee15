# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
from phabit.cells import bitcell, bitcell_array, transfer_gate

CELLS = {
    "bitcell":       bitcell,
    "bitcell_array": bitcell_array,
    "transfer_gate": transfer_gate,
}
