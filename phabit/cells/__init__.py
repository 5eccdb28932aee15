# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
from phabit.cells import (bitcell, bitcell_array, precharge, precharge_gbl, segment,
                          transfer_gate, write_driver)

CELLS = {
    "bitcell":       bitcell,
    "bitcell_array": bitcell_array,
    "precharge":     precharge,
    "precharge_gbl": precharge_gbl,
    "transfer_gate": transfer_gate,
    "write_driver":  write_driver,
    "segment":       segment,
}
