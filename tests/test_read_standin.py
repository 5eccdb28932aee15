# ---------------------------------------------------------------------------
# test_read_standin.py   read stand-in deck of the column
# ---------------------------------------------------------------------------
import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import read_standin  # noqa: E402
from phabit.benchdecks import EDGE, BenchError, segment_timing  # noqa: E402

SIZING = {
    "timing": {"precharge_ns": 1.0, "write_ns": 2.0, "wl_pulse_ns": 0.9,
               "gwl_window_ns": 1.0, "sae_delay_ns": 0.5},
    "predicted": {"swing_mv": 200.0},
}
NAMES = ("xseg{seg}_q{row}", "xseg{seg}_qb{row}")
READS = [(seg, row) for seg in (0, 1) for row in (0, 1)]


def edges(line, name, old, new):
    points = line.points[name]
    return [t for (t, a), (_, b) in zip(points, points[1:]) if (a, b) == (old, new)]


@pytest.mark.parametrize("preset", [False, True], ids=["writes", "preset"])
def test_sae_fires_at_each_sense_instant_inside_the_gwl_window(preset):
    # SAE is at half swing at the sense instant, while the segment's GWL is
    # open, and falls at the decision, 1.5 ns later
    timing = segment_timing(SIZING, False)
    line = read_standin.sequence(timing, preset)
    rises = edges(line, "sae", 0, 1)
    falls = edges(line, "sae", 1, 0)
    assert len(rises) == len(falls) == len(READS)
    for k, (seg, row) in enumerate(READS):
        sense = line.marks[f"read{seg}_{row}_sense"]
        assert rises[k] + EDGE / 2 == pytest.approx(sense)
        assert rises[k] == pytest.approx(line.marks[f"read{seg}_{row}_swing"])
        assert falls[k] == pytest.approx(line.marks[f"read{seg}_{row}_decide"])
        assert line.marks[f"read{seg}_{row}_decide"] - sense == pytest.approx(read_standin.STROBE_NS)
        gwl_open = [t for t in edges(line, f"gwl{seg}", 0, 1) if t < sense][-1]
        gwl_shut = [t for t in edges(line, f"gwl{seg}", 1, 0) if t > sense][0]
        assert gwl_open + EDGE <= sense <= gwl_shut


def test_writes_come_before_their_reads():
    line = read_standin.sequence(segment_timing(SIZING, False), False)
    assert len(edges(line, "we", 0, 1)) == 6
    assert edges(line, "we", 0, 1)[1] < line.marks["read0_0_sense"]
    assert read_standin.sequence(segment_timing(SIZING, False), True).points["we"] == [(0.0, 0)]


@pytest.mark.parametrize("preset, row0, row1", [(False, 0, 1), (True, 1, 0)])
def test_cells_start_with_the_opposite_or_the_read_data(preset, row0, row1):
    # written rows start opposite to their data (1 and 0); read rows that
    # are not written hold it
    nodes = dict(read_standin.initial_nodes(*NAMES, preset))
    for seg in (0, 1):
        assert (nodes[f"xseg{seg}_q0"], nodes[f"xseg{seg}_q1"]) == (row0, row1)
        assert nodes[f"xseg{seg}_qb0"] == 1 - row0
    assert len(nodes) == 2 * 2 * 8


def test_deck_reads_four_swings_and_decisions():
    deck = read_standin.render(SIZING, "column", "50p", False, *NAMES)
    line = read_standin.sequence(segment_timing(SIZING, False), False)
    for seg, row in READS:
        at = line.marks[f"read{seg}_{row}_swing"]
        assert f"meas tran swing{seg}_{row} find pair at={at:.4f}n" in deck
    assert re.findall(r'^echo "(swing\d_\d_mv|decision\d_\d) ', deck, re.M) == \
        [name for seg, row in READS for name in (f"swing{seg}_{row}_mv", f"decision{seg}_{row}")]
    assert ".tran 1p " in deck and deck.split(".tran 1p ")[1].split()[2] == "50p"
    assert "vpassx   passx   0  {vdd - 0.2}" in deck
    assert " m=" not in deck


def test_missing_timing_fails():
    sizing = copy.deepcopy(SIZING)
    del sizing["timing"]["sae_delay_ns"]
    with pytest.raises(BenchError, match="sizing has no timing.sae_delay_ns"):
        read_standin.render(sizing, "column", "5p", False, *NAMES)


def test_held_sae_reads_the_settled_swing_as_gwl_closes():
    timing = segment_timing(SIZING, False)
    line = read_standin.sequence(timing, True, hold_sae=True)
    assert edges(line, "sae", 0, 1) == []
    deck = read_standin.render(SIZING, "column", "50p", True, *NAMES, hold_sae=True)
    for seg, row in READS:
        close = edges(line, f"gwl{seg}", 1, 0)[row]
        assert line.marks[f"read{seg}_{row}_share_end"] == pytest.approx(close)
        assert (f"meas tran settled{seg}_{row} find pair "
                f"at={line.marks[f'read{seg}_{row}_share_end']:.4f}n") in deck
        assert f'echo "settled{seg}_{row}_mv = $&settled{seg}_{row}_mv"' in deck
    assert "decision" not in deck and "find output" not in deck


@pytest.mark.parametrize("hold_sae", [False, True])
def test_every_control_of_the_column_is_driven(hold_sae):
    # a control that never moves is held at 0 V, not left floating
    deck = read_standin.render(SIZING, "column", "50p", True, *NAMES, hold_sae=hold_sae)
    instance = next(line for line in deck.splitlines() if line.startswith("xcol "))
    driven = {line.split()[1] for line in deck.splitlines() if line.startswith("v")}
    for node in instance.split()[1:-1]:
        assert node in driven or node in ("gbl", "gblx", "dout", "doutb", "0"), node
