# ---------------------------------------------------------------------------
# values.py   signed-off figures from a signoff run's values.csv
# ---------------------------------------------------------------------------
import csv
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "column" / "spec" / "values.csv"


class ValuesError(Exception):
    pass


def signed_off(path, row, unit, where="tt"):
    path = Path(path)
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise ValuesError(f"{path}: cannot read ({e.strerror}), "
                          "run `signoff run signoff/column.toml` first") from None
    found = [entry for entry in rows if entry.get("row") == row and entry.get("where") == where]
    if len(found) != 1:
        raise ValuesError(f"{path}: expected one {row} row at {where}, found {len(found)}")
    value = found[0]
    if value.get("unit") != unit or value.get("netlist") != "layout":
        raise ValuesError(f"{path}: {row} at {where} is in {value.get('unit')} on the "
                          f"{value.get('netlist')} netlist, expected {unit} on the layout netlist")
    try:
        return float(value["value"])
    except (TypeError, ValueError):
        raise ValuesError(f"{path}: {row} at {where} is {value['value']!r}, not a number") from None
