# ---------------------------------------------------------------------------
# test_layoutcheck.py   guard ring and dummy check on synthetic cells
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import layoutcheck_cases as cases
from cases.layoutcheck_cases import pair_entry, pair_in_ring, ring_cell, ring_entry
from phabit.layoutcheck import CheckError, check, read_list

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CLEAN_PAIR = "p ring to VSS closed and contacted around 12 gates, dummies at both ends of 2 rows"

# Strips of gates, D for a dummy, A on INP, B on INN
MISSING_BOTTOM = (("A", "B", "B", "A", "D"), cases.PAIR_STRIPS[1])
MISSING_TOP    = (cases.PAIR_STRIPS[0], ("D", "B", "A", "A", "B"))
MOVED_INWARD   = (cases.PAIR_STRIPS[0], ("D", "B", "A", "A", "D", "B"))
WIDE           = (("D", "A", "D"), ("D", "B", "D"))


def run(tmp_path, drawings, entries, rotation=0, placed=False):
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    for drawing in drawings:
        drawing.write(gds / f"{drawing.name}.gds", rotation, placed=placed)
    listing = tmp_path / "rings.toml"
    listing.write_text("".join(entries))
    return check(listing, gds)


def findings(tmp_path, drawing, entries=None, rotation=0):
    entries = entries or [ring_entry(drawing.name), pair_entry(drawing.name)]
    passed, found, problems = run(tmp_path, [drawing], entries, rotation)
    assert problems == []
    assert passed == [] and found
    return found


# ---------------------------------------------------------------------------
# clean cells
# ---------------------------------------------------------------------------
def test_clean_pair_in_ring_passes(tmp_path):
    result = run(tmp_path, [pair_in_ring("pair")], [ring_entry("pair"), pair_entry("pair")])
    assert result == ([f"pair: {CLEAN_PAIR}"], [], [])


def test_clean_rings_of_both_kinds_pass(tmp_path):
    drawings = [ring_cell("ring_p", "p", 3.0, 3.0), ring_cell("ring_n", "n", 3.0, 3.0, "VDD")]
    entries = [ring_entry("ring_p", guards=()), ring_entry("ring_n", "n", "VDD", ("pmos",))]
    assert run(tmp_path, drawings, entries) == (
        ["ring_p: p ring to VSS closed and contacted",
         "ring_n: n ring to VDD closed and contacted around 1 gate"], [], [])


def test_pair_placed_turned_in_a_subcell_passes(tmp_path):
    result = run(tmp_path, [pair_in_ring("pair")], [ring_entry("pair"), pair_entry("pair")],
                 rotation=3, placed=True)
    assert result == ([f"pair: {CLEAN_PAIR}"], [], [])


def test_wide_row_is_read_across_its_gates(tmp_path):
    drawing = pair_in_ring("pair", WIDE, width=3.0)
    passed, found, problems = run(tmp_path, [drawing], [pair_entry("pair")])
    assert (passed, found, problems) == (["pair: dummies at both ends of 2 rows"], [], [])


def test_contact_stretch_at_the_limit_passes(tmp_path):
    drawing = ring_cell("ring", "p", 6.0, 6.0, bare=("right", 1.0, 3.0))
    assert run(tmp_path, [drawing], [ring_entry("ring")])[1:] == ([], [])


@pytest.mark.parametrize("good_at", [0.0, 8.0], ids=["left", "right"])
def test_one_good_loop_of_two_passes(tmp_path, good_at):
    d = cases.Drawing("ring")
    cases.ring(d, "p", good_at, 0.0, good_at + 3.0, 3.0, "VSS")
    cases.ring(d, "p", 8.0 - good_at, 0.0, 11.0 - good_at, 3.0, "VSS", bare=("bottom", -1, 99))
    cases.device(d, good_at + 1.25, 1.2)
    assert run(tmp_path, [d], [ring_entry("ring")])[1:] == ([], [])


# ---------------------------------------------------------------------------
# rings just past each limit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("options, message", [
    ({"gap": ("top", 1.0)}, "p tap is open at x 1.00..1.21, y 8.90..9.26"),
    ({"gap": ("left", 3.0), "layers": ("metal1",)},
     "Metal1 over the p ring at x -2.00..3.05, y -0.80..9.26 is open at x -2.00..-1.64, y 3.00..3.21"),
    ({"bare": ("right", 3.5, 99.0)},
     "has more than 2.00 um without contact at x 2.69..3.05, y 4.50..8.00"),
    ({"stray": True}, "NMOS gate at x 4.24..4.37, y 0.00..0.60 is outside the p ring"),
], ids=["gap", "metal_gap", "contacts_stop", "stray_device"])
def test_ring_fault_is_found(tmp_path, options, message):
    found = findings(tmp_path, pair_in_ring("pair", **options))
    assert len(found) == 1
    assert found[0].startswith("pair: guard ring missing, ")
    assert message in found[0]


def test_contact_stretch_past_the_limit_fails(tmp_path):
    drawing = ring_cell("ring", "p", 6.0, 6.0, bare=("right", 1.0, 3.01))
    found = findings(tmp_path, drawing, [ring_entry("ring")])
    assert found == ["ring: guard ring missing, the p ring at x 0.00..6.00, y 0.00..6.00 has more "
                     "than 2.00 um without contact at x 5.64..6.00, y 2.00..2.01"]


def test_side_without_contacts_fails(tmp_path):
    drawing = ring_cell("ring", "p", 2.0, 2.0, bare=("right", -1.0, 99.0))
    found = findings(tmp_path, drawing, [ring_entry("ring")])
    assert found == ["ring: guard ring missing, the p ring at x 0.00..2.00, y 0.00..2.00 has no "
                     "contact on its right side"]


@pytest.mark.parametrize("entry, message", [
    (ring_entry("ring", supply="VDD"), "Metal1 over the p ring at x 0.00..3.00, y 0.00..3.00 "
                                       "reaches no VDD port"),
    (ring_entry("ring", kind="n"), "n tap is not drawn"),
], ids=["supply", "kind"])
def test_ring_listed_otherwise_fails(tmp_path, entry, message):
    found = findings(tmp_path, ring_cell("ring", "p", 3.0, 3.0), [entry])
    assert found == [f"ring: guard ring missing, {message}"]


@pytest.mark.parametrize("bad", ["small", "large"])
@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_each_cell_is_judged_on_its_own_ring(tmp_path, bad, order):
    sizes = {"small": 2.4, "large": 7.0}
    drawings = [ring_cell(name, "p", size, size, **({"gap": ("bottom", 1.0)} if name == bad else {}))
                for name, size in sizes.items()]
    entries = [ring_entry(name) for name in sizes][::order]
    passed, found, problems = run(tmp_path, drawings, entries)
    good = "large" if bad == "small" else "small"
    assert passed == [f"{good}: p ring to VSS closed and contacted around 1 gate"]
    assert found == [f"{bad}: guard ring missing, p tap is open at x 1.00..1.21, y 0.00..0.36"]
    assert problems == []


# ---------------------------------------------------------------------------
# pairs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("strips, rotation, message", [
    (MISSING_BOTTOM, 0, "bottom end of the row at x 0.40..1.15, y 0.00..3.29, the outermost "
                        "gate is on INP"),
    (MISSING_TOP, 0, "top end of the row at x 0.40..1.15, y 4.53..7.82, the outermost gate "
                     "is on INN"),
    (MOVED_INWARD, 0, "top end of the row at x 0.40..1.15, y 4.53..8.46, the outermost gate "
                      "is on INN"),
    (MISSING_BOTTOM, 1, "right end of the row at x -3.29..0.00, y 0.40..1.15, the outermost "
                        "gate is on INP"),
    (MISSING_TOP, 1, "left end of the row at x -7.82..-4.53, y 0.40..1.15, the outermost gate "
                     "is on INN"),
], ids=["bottom", "top", "inward", "turned_bottom", "turned_top"])
def test_missing_dummy_is_found(tmp_path, strips, rotation, message):
    found = findings(tmp_path, pair_in_ring("pair", strips), rotation=rotation)
    assert found == [f"pair: dummy missing at the {message}"]


def test_wide_row_missing_dummy_is_found(tmp_path):
    drawing = pair_in_ring("pair", (WIDE[0], ("D", "B")), width=3.0)
    found = findings(tmp_path, drawing, [pair_entry("pair")])
    assert found == ["pair: dummy missing at the top end of the row at x 0.40..3.40, "
                     "y 2.61..3.98, the outermost gate is on INN"]


@pytest.mark.parametrize("order, rotation, end", [
    (("D", "A", "D"), 0, None),
    (("D", "A", "D"), 1, None),
    (("D", "A"), 0, "top"),
    (("D", "A"), 1, "left"),
], ids=["tall", "long", "tall_top", "long_left"])
def test_row_without_field_poly_takes_its_longer_side(tmp_path, order, rotation, end):
    passed, found, problems = run(tmp_path, [cases.flush_row("row", order)],
                                  [pair_entry("row", ("INP",))], rotation)
    assert problems == []
    if end is None:
        assert (passed, found) == (["row: dummies at both ends of 1 row"], [])
    else:
        assert passed == [] and len(found) == 1
        assert found[0].startswith(f"row: dummy missing at the {end} end")


def test_input_on_no_gate_fails(tmp_path):
    result = run(tmp_path, [pair_in_ring("pair")], [pair_entry("pair", ("INP", "INX"))])
    assert result == ([], [], ["pair: input INX is found on no gate"])


def test_guards_without_device_fail(tmp_path):
    result = run(tmp_path, [ring_cell("ring", "p", 3.0, 3.0)], [ring_entry("ring", guards=("pmos",))])
    assert result == ([], [], ["ring: the p ring guards pmos, but the cell has no PMOS gate"])


# ---------------------------------------------------------------------------
# inputs that cannot be checked
# ---------------------------------------------------------------------------
def absent(path):
    pass


def empty(path):
    path.write_bytes(b"")


def blank(path):
    cases.Drawing("pair").write(path)


def other(path):
    pair_in_ring("pair").write(path, name="pair_other")


def junk(path):
    path.write_text("not a layout\n")


def truncated(path):
    pair_in_ring("pair").write(path)
    path.write_bytes(path.read_bytes()[:4000])


@pytest.mark.parametrize("make, message", [
    (absent, "pair.gds: no such file"),
    (empty, "pair.gds: empty file"),
    (blank, "pair.gds: cell pair holds no shapes"),
    (other, "pair.gds: holds no cell pair"),
    (junk, "pair.gds: not a GDS file"),
    (truncated, "pair.gds: cannot read (Unexpected end-of-file"),
], ids=["absent", "empty", "blank", "other_cell", "junk", "truncated"])
def test_unreadable_gds_fails(tmp_path, make, message):
    make(tmp_path / "pair.gds")
    listing = tmp_path / "rings.toml"
    listing.write_text(ring_entry("pair") + pair_entry("pair"))
    passed, found, problems = check(listing, tmp_path)
    assert passed == [] and found == []
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ((CASES / "layoutcheck_garbled.toml").read_text(), "cannot read"),
    ("# nothing listed\n", "lists no cell"),
    ('[[ring]]\ncell = "r"\nkind = "x"\nsupply = "VSS"\nguards = []\n', "kind 'x' is neither"),
    ('[[pair]]\ncell = "p"\ninputs = ["INP"]\n', "pair 1: no tie"),
    ('[[pair]]\ncell = "p"\ninputs = []\ntie = "VSS"\n', "inputs is empty"),
    ('[ring]\ncell = "r"\n', "ring is not written as [[ring]] tables"),
    (ring_entry("r") + ring_entry("r", supply="VDD"), "r has a p ring listed already"),
], ids=["absent", "garbled", "empty", "kind", "no_tie", "no_inputs", "table", "twice"])
def test_bad_list_fails(tmp_path, text, message):
    listing = tmp_path / "rings.toml"
    if text is not None:
        listing.write_text(text)
    with pytest.raises(CheckError, match=message.replace("[", r"\[").replace("(", r"\(")):
        read_list(listing)


def test_project_list_reads():
    checks = read_list(ROOT / "phabit" / "cells" / "rings.toml")
    assert list(checks) == ["guard_ring", "guard_ring_n", "sense_amp", "input_pair"]
    assert checks["input_pair"]["pair"].inputs == ("INP", "INN")
    assert [(ring.kind, ring.supply, ring.guards) for ring in checks["sense_amp"]["rings"]] == [
        ("p", "VSS", ("nmos",)), ("n", "VDD", ("pmos",))]
    assert checks["sense_amp"]["pair"].inputs == ("INP", "INN")


# ---------------------------------------------------------------------------
# command line and make
# ---------------------------------------------------------------------------
def command(*arguments):
    return subprocess.run([sys.executable, "-m", "phabit.layoutcheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    pair_in_ring("pair").write(gds / "pair.gds")
    pair_in_ring("bad", MISSING_TOP).write(gds / "bad.gds")
    good_list, bad_list = tmp_path / "good.toml", tmp_path / "bad.toml"
    good_list.write_text(ring_entry("pair") + pair_entry("pair"))
    bad_list.write_text(pair_entry("pair") + pair_entry("bad") + pair_entry("absent"))

    clean = command(good_list, gds, "pair")
    assert clean.returncode == 0
    assert clean.stdout.splitlines()[0] == f"pair: {CLEAN_PAIR}"
    dirty = command(bad_list, gds, "pair")
    assert dirty.returncode == 1
    assert "bad: dummy missing at the top end" in dirty.stdout
    assert "layoutcheck: " in dirty.stderr and "absent.gds: no such file" in dirty.stderr
    for arguments in ((tmp_path / "none.toml", gds), (good_list,)):
        refused = command(*arguments)
        assert refused.returncode == 1 and refused.stdout == "" and refused.stderr


def test_make_runs_the_check_after_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("MAKE")}
    result = subprocess.run(["make", "-n", "--no-print-directory", "test"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    order = [next(k for k, line in enumerate(lines) if key in line)
             for key in ("signoff run", "phabit.layoutcheck phabit/cells/rings.toml build/gds",
                         "pytest -q tests/crosscheck")]
    assert order == sorted(order)
