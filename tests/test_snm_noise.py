# ---------------------------------------------------------------------------
# test_snm_noise.py   flip point, gate splits and noise-source runner
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from phabit import kit
from phabit.gatesplit import noise_cell, split_gates
from phabit.snm import SnmError, flip_point, noise_snm, read_noise_sweep

VDD = 0.9
ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "snm_noise_extracted.spice"


def low_sweep(held):
    # Q and QB placed about mid-rail so that QB - Q equals held
    held = np.asarray(held, dtype=float)
    return VDD / 2 - held / 2, VDD / 2 + held / 2


def devices(text):
    found, last = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "+" and last:
            found[last] += fields[1:]
        elif fields and fields[0][0] in "XE":
            found[fields[0]], last = fields, fields[0]
        else:
            last = None
    return found


def subckt_body(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


# ---------------------------------------------------------------------------
# flip point
# ---------------------------------------------------------------------------
def test_linear_crossing_is_interpolated():
    vn = np.linspace(0, VDD / 2, 4501)
    q, qb = low_sweep(0.8 - 3 * vn)
    assert flip_point(vn, q, qb, "low") == pytest.approx(0.8 / 3, abs=1e-9)


def test_fold_is_placed_within_its_step():
    vn = np.linspace(0, VDD / 2, 4501)
    held = np.where(vn <= 0.15335, 0.6, -0.2)
    q, qb = low_sweep(held)
    # the jump lies between 153.3 mV and 153.4 mV, and held falls by 0.8 V
    assert flip_point(vn, q, qb, "low") == pytest.approx(0.1533 + 1e-4 * 0.6 / 0.8, abs=1e-9)


@pytest.mark.parametrize("held, expected", [
    ([0.3, -0.1, -0.5, -0.5], 0.075),
    ([0.5, 0.4, 0.3, -0.3], 0.25),
    ([0.2, 0.0, -0.2, -0.2], 0.1),
], ids=["first_step", "last_step", "on_point"])
def test_crossing_at_sweep_edges(held, expected):
    vn = np.array([0.0, 0.1, 0.2, 0.3])
    q, qb = low_sweep(held)
    assert flip_point(vn, q, qb, "low") == pytest.approx(expected, abs=1e-12)


def test_both_start_states():
    vn = np.linspace(0, VDD / 2, 451)
    q, qb = low_sweep(0.7 - 4 * vn)
    low = flip_point(vn, q, qb, "low")
    assert flip_point(vn, qb, q, "high") == pytest.approx(low, abs=1e-12)
    assert low == pytest.approx(0.175, abs=1e-12)


def test_sweep_that_never_flips_is_refused():
    vn = np.linspace(0, VDD / 2, 451)
    q, qb = low_sweep(0.7 - vn)
    with pytest.raises(SnmError, match="never reached the flip"):
        flip_point(vn, q, qb, "low")


@pytest.mark.parametrize("start", ["low", "high"])
def test_wrong_start_state_is_refused(start):
    vn = np.linspace(0, VDD / 2, 451)
    q, qb = low_sweep(0.7 - 4 * vn)
    if start == "low":
        q, qb = qb, q
    with pytest.raises(SnmError, match=f"not in its {start} state"):
        flip_point(vn, q, qb, start)


@pytest.mark.parametrize("vn, q, qb, message", [
    ([], [], [], "need at least 2"),
    ([0.0], [0.1], [0.8], "need at least 2"),
    ([0.0, 0.1], [0.1], [0.8, 0.8], "differ in length"),
    ([0.0, 0.1, 0.1], [0.1, 0.1, 0.9], [0.8, 0.8, 0.0], "not strictly increasing"),
    ([0.0, 0.2, 0.1], [0.1, 0.1, 0.9], [0.8, 0.8, 0.0], "not strictly increasing"),
    ([0.0, 0.1, 0.2], [0.1, np.nan, 0.9], [0.8, 0.8, 0.0], "not finite"),
    ([0.0, 0.1, 0.2], [0.1, "x", 0.9], [0.8, 0.8, 0.0], "not a number"),
    ([0.1, 0.2, 0.3], [0.1, 0.1, 0.9], [0.8, 0.8, 0.0], "not at 0"),
], ids=["empty", "one_point", "lengths", "repeated", "backwards", "nan", "text", "late_start"])
def test_garbled_sweep_is_refused(vn, q, qb, message):
    with pytest.raises(SnmError, match=message):
        flip_point(vn, q, qb, "low")


def test_unknown_start_state_is_refused():
    with pytest.raises(SnmError, match="low or high"):
        flip_point([0.0, 0.1], [0.1, 0.9], [0.8, 0.0], "up")


# ---------------------------------------------------------------------------
# sweep reader
# ---------------------------------------------------------------------------
def test_sweep_reader(tmp_path):
    path = tmp_path / "noise_low.txt"
    path.write_text(" 0.0 0.14 0.90 \n 1.0e-4 0.15 0.89 \n\n")
    vn, q, qb = read_noise_sweep(path)
    assert list(vn) == [0.0, 1e-4] and list(q) == [0.14, 0.15] and list(qb) == [0.90, 0.89]


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("\n", "empty"),
    ("0.0 0.1 0.8\n0.1 0.2\n", r"noise_low\.txt:2: expected 3 fields"),
    ("0.0 0.1 0.8\n0.1 0.2 abc\n", r"noise_low\.txt:2: field is not a number"),
], ids=["missing", "empty", "short_line", "text"])
def test_bad_sweep_file_is_refused(tmp_path, content, message):
    path = tmp_path / "noise_low.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SnmError, match=message):
        read_noise_sweep(path)


# ---------------------------------------------------------------------------
# gate splits
# ---------------------------------------------------------------------------
def test_only_gates_on_q_are_rewired():
    text = CASE.read_text()
    split = split_gates(text, "Q", "noise_q", "noise_q", 1)
    before, after = devices(text), devices(split)

    assert after["X1"][2] != after["X4"][2]
    assert {after["X1"][2], after["X4"][2]} == {"noise_q0", "noise_q1"}
    for name in ("X0", "X2", "X3", "X5"):
        assert after[name] == before[name]
    for name in ("X1", "X4"):
        assert after[name][:2] + after[name][3:] == before[name][:2] + before[name][3:]

    sources = {name: fields[1:] for name, fields in after.items() if name.startswith("E")}
    piece = {"X1": "Q__a", "X4": "Q__b"}
    assert sorted(sources.values()) == sorted(
        [after[x][2], piece[x], "VN", "0", "1"] for x in ("X1", "X4"))


def test_sources_sit_inside_the_subckt():
    split = split_gates(CASE.read_text(), "Q", "noise_q", "noise_q", -1)
    body = subckt_body(split, "bitcell")
    sources = [line for line in body if line.startswith("E")]
    assert len(sources) == 2 and all(line.split()[-1] == "-1" for line in sources)
    assert sum(1 for line in split.splitlines() if line.startswith("E")) == 2


def test_net_without_gates_is_refused():
    with pytest.raises(ValueError, match="no device gate of .subckt bitcell is on net BL"):
        split_gates(CASE.read_text(), "BL", "noise_bl", "noise_bl", 1)


@pytest.mark.parametrize("text, cell, message", [
    ("* nothing here\n", None, "netlist has no .subckt"),
    (None, "sram", "netlist has no .subckt sram"),
    (".subckt bitcell Q QB VSS\nX1 QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u\n", None, "no .ends"),
    (".subckt bitcell Q QB VSS\nX1 QB Q VSS sg13_lv_nmos w=1u\n.ends\n", None, "cannot parse"),
    (".subckt bitcell Q QB VSS\nX1 w=1u\n.ends\n", None, "cannot parse"),
    (".subckt bitcell Q QB VSS\nM1 QB Q VSS VSS nch w=1u\n.ends\n", None, "cannot parse"),
], ids=["no_subckt", "other_cell", "no_ends", "three_nodes", "no_nodes", "unknown_model"])
def test_garbled_netlist_is_refused(text, cell, message):
    text = CASE.read_text() if text is None else text
    with pytest.raises(ValueError, match=message):
        split_gates(text, "Q", "noise_q", "noise_q", 1, cell=cell)


def test_clashing_node_is_refused():
    text = CASE.read_text().replace("Q__c", "noise_q0")
    with pytest.raises(ValueError, match="clashes"):
        split_gates(text, "Q", "noise_q", "noise_q", 1)


def test_bad_polarity_is_refused():
    with pytest.raises(ValueError, match="polarity"):
        split_gates(CASE.read_text(), "Q", "noise_q", "noise_q", 2)


def test_noise_cell_pushes_q_low_state():
    cell = noise_cell(CASE.read_text())
    body = subckt_body(cell, "bitcell_noise")
    assert body[0].split() == ".subckt bitcell_noise BL BLX WL Q QB VDD VSS VN".split()
    found = devices("\n".join(body))
    gains = {fields[2]: fields[-1] for name, fields in found.items() if name.startswith("E")}
    assert gains == {"Q__a": "1", "Q__b": "1", "QB__a": "-1"}
    assert found["X0"][2] == found["X5"][2] == "noise_qb0"


def test_noise_cell_needs_its_ports():
    with pytest.raises(ValueError, match="has no port QB"):
        noise_cell(CASE.read_text().replace(" QB VDD", " QBX VDD", 1))
    with pytest.raises(ValueError, match="already has a port VN"):
        noise_cell(CASE.read_text().replace(" VSS\n", " VSS VN\n", 1))


# ---------------------------------------------------------------------------
# runner, with ngspice stood in for
# ---------------------------------------------------------------------------
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    lib = tmp_path / "kit" / "cornerMOSlv.lib"
    init = tmp_path / "kit" / ".spiceinit"
    lib.parent.mkdir()
    lib.write_text("* models\n")
    init.write_text("* init\n")
    monkeypatch.setattr(kit, "corner_lib", lambda: lib)
    monkeypatch.setattr(kit, "spiceinit", lambda: init)
    return lib


def fake_ngspice(monkeypatch, code=0, write=True):
    calls = []

    def run(args, cwd, env, **options):
        calls.append((args, Path(cwd), env))
        if write:
            vn = np.linspace(0, VDD / 2, 4501)
            for name, edge in (("noise_low.txt", 0.1534), ("noise_high.txt", 0.1612)):
                q, qb = low_sweep(np.where(vn < edge - 5e-5, 0.7, -0.7))
                if name == "noise_high.txt":
                    q, qb = qb, q
                rows = np.column_stack([vn, q, qb])
                (Path(cwd) / name).write_text("".join(f"{a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in rows))
        return subprocess.CompletedProcess(args, code)

    monkeypatch.setattr(subprocess, "run", run)
    return calls


def test_runner_renders_and_reads_both_lobes(tmp_path, fake_kit, monkeypatch):
    calls = fake_ngspice(monkeypatch)
    work = tmp_path / "work"
    lobes = noise_snm(CASE, work)
    assert lobes == pytest.approx((0.15335, 0.16115), abs=1e-9)

    (args, cwd, env), = calls
    assert args == ["ngspice", "-b", "snm_noise.sp"] and cwd == work
    assert env["PDK"] == "ihp-sg13g2" and env["OMP_NUM_THREADS"] == "1"
    assert (work / ".spiceinit").read_text() == "* init\n"
    deck = (work / "snm_noise.sp").read_text()
    for line in (f".lib {fake_kit} mos_tt", ".temp 27", ".include bitcell_noise.spice",
                 "dc vnoise_low 0 0.45 0.0001", "dc vnoise_high 0 0.45 0.0001"):
        assert line in deck
    assert ".subckt bitcell_noise" in (work / "bitcell_noise.spice").read_text()


def test_runner_reports_ngspice_failure(tmp_path, fake_kit, monkeypatch):
    fake_ngspice(monkeypatch, code=1)
    with pytest.raises(SnmError, match="ngspice failed with code 1"):
        noise_snm(CASE, tmp_path / "work")


def test_runner_ignores_old_results(tmp_path, fake_kit, monkeypatch):
    work = tmp_path / "work"
    fake_ngspice(monkeypatch)
    noise_snm(CASE, work)
    fake_ngspice(monkeypatch, write=False)
    with pytest.raises(SnmError, match=r"wrote no noise_low\.txt"):
        noise_snm(CASE, work)


def test_runner_needs_a_netlist(tmp_path):
    with pytest.raises(SnmError, match="cannot read"):
        noise_snm(tmp_path / "bitcell.spice", tmp_path / "work")


def test_runner_refuses_a_garbled_netlist(tmp_path):
    path = tmp_path / "bitcell.spice"
    path.write_text("* bitcell, extracted by Magic\nX0 VDD QB\n")
    with pytest.raises(SnmError, match="no .subckt bitcell"):
        noise_snm(path, tmp_path / "work")


def test_runner_word_line_for_read_and_hold(tmp_path, fake_kit, monkeypatch):
    fake_ngspice(monkeypatch)
    noise_snm(CASE, tmp_path / "read")
    noise_snm(CASE, tmp_path / "hold", hold=True)
    assert "xlow   vdd vdd vdd q_low" in (tmp_path / "read" / "snm_noise.sp").read_text()
    assert "xlow   vdd vdd 0 q_low" in (tmp_path / "hold" / "snm_noise.sp").read_text()
