# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
from phabit.cells import (bitcell, bitcell_array, precharge, precharge_gbl, transfer_gate,
                          write_driver)

CELLS = {
    "bitcell":       bitcell,
    "bitcell_array": bitcell_array,
    "precharge":     precharge,
    "precharge_gbl": precharge_gbl,
    "write_driver":  write_driver,
    "transfer_gate": transfer_gate,
}
