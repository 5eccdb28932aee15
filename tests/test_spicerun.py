# ---------------------------------------------------------------------------
# test_spicerun.py   figure reader of the project's ngspice runs
# ---------------------------------------------------------------------------
import pytest

from phabit.spicerun import SpiceError, figures

LOG = """
Circuit: cross-check
write_trip_mv = 3.465797e+02
cell_current_ua = 30.2782
No. of Data Rows : 1
"""


def test_figures_read_by_name():
    found = figures(LOG, ["cell_current_ua", "write_trip_mv"])
    assert found == {"cell_current_ua": 30.2782, "write_trip_mv": 346.5797}


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="printed no flip_ns"):
        figures(LOG, ["write_trip_mv", "flip_ns"])


def test_garbled_figure_fails():
    with pytest.raises(SpiceError, match="not a number"):
        figures("flip_ns = 1.2e-9x\n", ["flip_ns"])


def test_non_finite_figure_fails():
    with pytest.raises(SpiceError, match="not finite"):
        figures("flip_ns = nan\n", ["flip_ns"])


def test_empty_log_fails():
    with pytest.raises(SpiceError, match="printed no"):
        figures("", ["flip_ns"])
