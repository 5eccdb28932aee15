# ---------------------------------------------------------------------------
# test_snm_crosscheck.py   noise-source SNM against the signed-off butterfly
# ---------------------------------------------------------------------------
# Stage 2, run after `signoff run signoff/column.toml`.
import csv
import os
import subprocess
from pathlib import Path

import pytest

from phabit.snm import noise_snm

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "column" / "spec" / "values.csv"
EXTRACTED = ROOT / "build" / "extracted" / "bitcell.spice"
WORK = ROOT / "build" / "crosscheck" / "snm_noise_tt"
TOLERANCE_MV = 5.0


class ValuesError(Exception):
    pass


@pytest.fixture(autouse=True)
def ihp_pdk(monkeypatch):
    # The machine's default PDK is sky130A.
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def signed_off(path, row="read_snm", where="tt"):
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
    if value.get("unit") != "mV" or value.get("netlist") != "layout":
        raise ValuesError(f"{path}: {row} at {where} is in {value.get('unit')} on the "
                         f"{value.get('netlist')} netlist, expected mV on the layout netlist")
    try:
        return float(value["value"])
    except (TypeError, ValueError):
        raise ValuesError(f"{path}: {row} at {where} is {value['value']!r}, not a number") from None


# ---------------------------------------------------------------------------
# values reader
# ---------------------------------------------------------------------------
def test_missing_values_fail(tmp_path):
    with pytest.raises(ValuesError, match="cannot read"):
        signed_off(tmp_path / "values.csv")


@pytest.mark.parametrize("rows, message", [
    ("read_snm,ss_cold,169.86,mV,layout\n", "expected one read_snm row at tt, found 0"),
    ("read_snm,tt,153.55,mV,schematic\n", "expected mV on the layout netlist"),
    ("read_snm,tt,n/a,mV,layout\n", "not a number"),
], ids=["no_tt_row", "schematic", "text"])
def test_bad_values_fail(tmp_path, rows, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + rows)
    with pytest.raises(ValuesError, match=message):
        signed_off(path)


def test_values_reader(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "read_snm,tt,153.55,mV,layout\nread_snm,ff_hot,133.74,mV,layout\n")
    assert signed_off(path) == 153.55


# ---------------------------------------------------------------------------
# cross-check at tt
# ---------------------------------------------------------------------------
def test_noise_sources_agree_with_butterfly():
    butterfly_mv = signed_off(VALUES)

    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["signoff", "extract", "signoff/column.toml", "bitcell"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"signoff extract did not write {EXTRACTED.relative_to(ROOT)}"

    low, high = noise_snm(EXTRACTED, WORK, process="tt", vdd=0.9, temp=27)
    noise_mv = min(low, high) * 1000
    assert abs(noise_mv - butterfly_mv) <= TOLERANCE_MV, (
        f"noise sources give {noise_mv:.2f} mV (lobes {low * 1000:.2f} and "
        f"{high * 1000:.2f} mV), signed-off read_snm at tt is {butterfly_mv:.2f} mV")
