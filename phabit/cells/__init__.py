# ---------------------------------------------------------------------------
# __init__.py   the cells of the library, by name
# ---------------------------------------------------------------------------
import dataclasses

from phabit.cells import (bitcell, bitcell_array, column, column_upper, guard_ring,
                          guard_ring_n, input_pair, latch_pair, precharge, precharge_gbl,
                          segment, sense_amp, transfer_gate, write_driver)

CELLS = {
    "bitcell":       bitcell,
    "bitcell_array": bitcell_array,
    "precharge":     precharge,
    "precharge_gbl": precharge_gbl,
    "transfer_gate": transfer_gate,
    "write_driver":  write_driver,
    "segment":       segment,
    "guard_ring":    guard_ring,
    "guard_ring_n":  guard_ring_n,
    "input_pair":    input_pair,
    "latch_pair":    latch_pair,
    "sense_amp":     sense_amp,
    "column":        column,
    "column_upper":  column_upper,
}


def sized(sizing=None):
    if sizing is None:
        return {name: module.DEFAULT for name, module in CELLS.items()}
    instances = {}
    for name, module in CELLS.items():
        sizes = sizing["cells"].get(name)
        instances[name] = module.DEFAULT if sizes is None else dataclasses.replace(module.DEFAULT, **sizes)
    return instances
