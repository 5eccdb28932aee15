# ---------------------------------------------------------------------------
# snm.py   read butterfly and static noise margin
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from phabit import kit, spicerun
from phabit.gatesplit import noise_cell
from phabit.netlist import environment

GRID = 20001
ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "benches" / "snm_noise.sp.j2"
NOISE_STEP = 1e-4


class SnmError(Exception):
    pass


# ---------------------------------------------------------------------------
# wrdata readers
# ---------------------------------------------------------------------------
def read_columns(path, count=3):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise SnmError(f"{path}: cannot read ({e.strerror})") from None

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise SnmError(f"{path}:{number}: expected {count} fields, found {len(fields)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise SnmError(f"{path}:{number}: field is not a number") from None
        if not all(math.isfinite(x) for x in row):
            raise SnmError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise SnmError(f"{path}: file is empty")
    return rows


def read_butterfly(path):
    rows = read_columns(path)
    if len(rows) < 10:
        raise SnmError(f"{path}: only {len(rows)} sweep points, need at least 10")
    s, fa, fb = np.array(rows).T
    if np.any(np.diff(s) <= 0):
        raise SnmError(f"{path}: sweep is not strictly increasing")
    if not (fa[0] > fa[-1] and fb[0] > fb[-1]):
        raise SnmError(f"{path}: an inverter output does not fall across the sweep")
    return s, fa, fb


# ---------------------------------------------------------------------------
# rotated axes (Seevinck)
# ---------------------------------------------------------------------------
def snm_rotated(s, fa, fb):
    r = math.sqrt(2)
    ua, va = (s - fa) / r, (s + fa) / r
    ub, vb = (fb - s) / r, (fb + s) / r
    if np.any(np.diff(ua) <= 0) or np.any(np.diff(ub) >= 0):
        raise SnmError("a transfer curve folds back in rotated axes")

    # curve B runs right to left in u
    u = np.linspace(max(ua[0], ub[-1]), min(ua[-1], ub[0]), GRID)
    gap = np.interp(u, ua, va) - np.interp(u, ub[::-1], vb[::-1])

    # A missing lobe, as in a monostable cell, is clipped to zero, not negative.
    upper_left = max(gap.max(), 0.0) / r
    lower_right = max(-gap.min(), 0.0) / r
    return upper_left, lower_right


# ---------------------------------------------------------------------------
# direct square search
# ---------------------------------------------------------------------------
def _upper_left_squares(s, fa, fb):
    # Upper-right corners are kept inside the sweep, since np.interp would
    # otherwise extend curve A flat past its end and admit false squares.
    y = np.linspace(s[0], s[-1], GRID)
    x = np.interp(y, s, fb)
    lo = np.zeros(GRID)
    hi = np.full(GRID, s[-1] - s[0])
    for _ in range(40):
        side = (lo + hi) / 2
        inside = (y + side <= np.interp(x + side, s, fa)) & (x + side <= s[-1])
        lo = np.where(inside, side, lo)
        hi = np.where(inside, hi, side)
    return lo.max()


def snm_squares(s, fa, fb):
    # swapping the inverters mirrors the plane about Q = QB
    return _upper_left_squares(s, fa, fb), _upper_left_squares(s, fb, fa)


def read_snm(s, fa, fb):
    return min(snm_rotated(s, fa, fb))


# ---------------------------------------------------------------------------
# series noise sources (Seevinck)
# ---------------------------------------------------------------------------
def flip_point(vn, q, qb, start):
    if start not in ("low", "high"):
        raise SnmError(f"start state must be low or high, got {start!r}")
    try:
        vn, q, qb = (np.asarray(x, dtype=float) for x in (vn, q, qb))
    except (TypeError, ValueError):
        raise SnmError("noise sweep holds a value that is not a number") from None
    if vn.ndim != 1 or q.shape != vn.shape or qb.shape != vn.shape:
        raise SnmError("noise sweep columns differ in length")
    if vn.size < 2:
        raise SnmError(f"only {vn.size} noise sweep points, need at least 2")
    if not (np.all(np.isfinite(vn)) and np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise SnmError("noise sweep holds a value that is not finite")
    if np.any(np.diff(vn) <= 0):
        raise SnmError("noise sweep is not strictly increasing")
    if abs(vn[0]) > 1e-12:
        raise SnmError(f"noise sweep starts at {vn[0]:g} V, not at 0")

    # margin of the held state, positive until the cell flips
    held = qb - q if start == "low" else q - qb
    if held[0] <= 0:
        raise SnmError(f"cell is not in its {start} state at vn = 0")
    lost = np.flatnonzero(held <= 0)
    if lost.size == 0:
        raise SnmError(f"cell held its {start} state up to vn = {vn[-1]:g} V, "
                       "so the sweep never reached the flip")
    i = lost[0]
    return float(vn[i - 1] + held[i - 1] * (vn[i] - vn[i - 1]) / (held[i - 1] - held[i]))


def read_noise_sweep(path):
    return tuple(np.array(read_columns(path)).T)


def noise_snm(extracted, workdir, process="tt", vdd=0.9, temp=27, hold=False):
    extracted, work = Path(extracted), Path(workdir)
    try:
        text = extracted.read_text()
    except OSError as e:
        raise SnmError(f"{extracted}: cannot read ({e.strerror})") from None
    try:
        cell = noise_cell(text)
    except ValueError as e:
        raise SnmError(f"{extracted}: {e}") from None

    work.mkdir(parents=True, exist_ok=True)
    (work / "bitcell_noise.spice").write_text(cell)
    outputs = {"low": "noise_low.txt", "high": "noise_high.txt"}
    deck = environment(NOISE_DECK.parent).get_template(NOISE_DECK.name).render(
        corner_lib=kit.corner_lib(), process=process, temp=temp, vdd=vdd,
        wl_node="0" if hold else "vdd", cell_file="bitcell_noise.spice", cell="bitcell_noise",
        stop=vdd / 2, step=NOISE_STEP,
        low_file=outputs["low"], high_file=outputs["high"])
    try:
        spicerun.run(deck, work, "snm_noise", outputs.values())
    except spicerun.SpiceError as e:
        raise SnmError(str(e)) from None
    return tuple(flip_point(*read_noise_sweep(work / path), start)
                 for start, path in outputs.items())
