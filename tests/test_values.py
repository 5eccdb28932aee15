# ---------------------------------------------------------------------------
# test_values.py   reader of signed-off figures
# ---------------------------------------------------------------------------
import pytest

from phabit.values import ValuesError, signed_off

HEADER = "row,where,value,unit,netlist\n"


def test_missing_values_fail(tmp_path):
    with pytest.raises(ValuesError, match="cannot read"):
        signed_off(tmp_path / "values.csv", "read_snm", "mV")


@pytest.mark.parametrize("rows, message", [
    ("read_snm,ss_cold,169.86,mV,layout\n", "expected one read_snm row at tt, found 0"),
    ("read_snm,tt,153.55,mV,layout\nread_snm,tt,150.00,mV,layout\n", "found 2"),
    ("read_snm,tt,153.55,mV,schematic\n", "expected mV on the layout netlist"),
    ("read_snm,tt,0.15355,V,layout\n", "expected mV on the layout netlist"),
    ("read_snm,tt,n/a,mV,layout\n", "not a number"),
], ids=["no_tt_row", "two_rows", "schematic", "other_unit", "text"])
def test_bad_values_fail(tmp_path, rows, message):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + rows)
    with pytest.raises(ValuesError, match=message):
        signed_off(path, "read_snm", "mV")


def test_row_and_corner_picked(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "read_snm,tt,153.55,mV,layout\nread_snm,ff_hot,133.74,mV,layout\n"
                    "bitcell_read_current,tt,30.28,uA,layout\n")
    assert signed_off(path, "read_snm", "mV") == 153.55
    assert signed_off(path, "read_snm", "mV", where="ff_hot") == 133.74
    assert signed_off(path, "bitcell_read_current", "uA") == 30.28
