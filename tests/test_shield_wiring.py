# ---------------------------------------------------------------------------
# test_shield_wiring.py   capacitor sums of the shield study
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import shield_wiring  # noqa: E402

NETLIST = """* column, extracted by Magic
.subckt column GBL GBLX VSS VDD
C0 GBL GBLX 0.5f
C1 GBLX__label0xt1 GBL__label2xt0 0.25f
C2 GBL VSS 2f
C3 VSS__label1xt4 GBLX 1.5f
C4 GBL VDD 0.75f
C5 GBL GBL__label2xt0 9f
C6 VDD VSS 4f
.ends
"""


def written(tmp_path, text):
    path = tmp_path / "column.spice"
    path.write_text(text)
    return path


def test_sums_by_hand(tmp_path):
    # pair 0.5 + 0.25, GBL to VSS 2, GBLX to VSS 1.5, GBL all 0.5 + 0.25 +
    # 2 + 0.75, GBLX all 0.5 + 0.25 + 1.5; C5 joins two pieces of GBL
    pair, to_vss, total = shield_wiring.sums(written(tmp_path, NETLIST))
    assert pair == pytest.approx(0.75e-15)
    assert to_vss == pytest.approx({"GBL": 2e-15, "GBLX": 1.5e-15})
    assert total == pytest.approx({"GBL": 3.5e-15, "GBLX": 2.25e-15})


@pytest.mark.parametrize("word, farads", [("2f", 2e-15), ("0.3p", 0.3e-12), ("1e-15", 1e-15),
                                          ("5a", 5e-18), ("2F", 2e-15)])
def test_value_units(word, farads):
    assert shield_wiring.farads(word) == pytest.approx(farads)


@pytest.mark.parametrize("word", ["2x", "f", "", "1.2.3f"])
def test_garbled_value_fails(word, tmp_path):
    with pytest.raises(ValueError):
        shield_wiring.farads(word)
    with pytest.raises(ValueError):
        shield_wiring.sums(written(tmp_path, NETLIST.replace("0.5f", word or "?")))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shield_wiring, "EXTRACTED", tmp_path)
    with pytest.raises(ValueError, match="no .*column.spice, run signoff extract"):
        shield_wiring.table()
