# ---------------------------------------------------------------------------
# test_bitcell_crosscheck.py   write trip and read current by transient
# ---------------------------------------------------------------------------
import pytest

from phabit import kit, spicerun
from phabit.netlist import environment
from phabit.values import ROOT, VALUES, signed_off

DECK = ROOT / "benches" / "bitcell_check.sp.j2"
WORK = ROOT / "build" / "crosscheck" / "bitcell_tt"
MARGIN_MV = 20
C_BITLINE = 1e-12
SETTLE = 0.005
DROP = 0.02
CURRENT_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def transient(extracted_bitcell):
    trip_mv = signed_off(VALUES, "bitcell_write_trip", "mV")
    current_ua = signed_off(VALUES, "bitcell_read_current", "uA")
    deck = environment(DECK.parent).get_template(DECK.name).render(
        corner_lib=kit.corner_lib(), process="tt", temp=27, vdd=0.9,
        cell_file=str(extracted_bitcell),
        below_trip=(trip_mv - MARGIN_MV) / 1000, above_trip=(trip_mv + MARGIN_MV) / 1000,
        c_bitline=C_BITLINE, settle=SETTLE, drop=DROP, stop="20n")
    log = spicerun.run(deck, WORK, "bitcell_check")
    found = spicerun.figures(log, ["below_q_mv", "above_q_mv", "discharge_ua"])
    return trip_mv, current_ua, found


def test_write_flips_below_trip(transient):
    trip_mv, _, found = transient
    assert found["below_q_mv"] < -500, (
        f"BL at {trip_mv - MARGIN_MV:.1f} mV left Q - QB at {found['below_q_mv']:.1f} mV")


def test_write_holds_above_trip(transient):
    trip_mv, _, found = transient
    assert found["above_q_mv"] > 500, (
        f"BL at {trip_mv + MARGIN_MV:.1f} mV left Q - QB at {found['above_q_mv']:.1f} mV")


def test_discharge_rate_gives_read_current(transient):
    _, current_ua, found = transient
    assert abs(found["discharge_ua"] / current_ua - 1) <= CURRENT_TOLERANCE, (
        f"BL discharge gives {found['discharge_ua']:.2f} uA, "
        f"signed-off read current at tt is {current_ua:.2f} uA")
