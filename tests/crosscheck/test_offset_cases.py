# ---------------------------------------------------------------------------
# test_offset_cases.py   fresh-draw offset samples that once failed
# ---------------------------------------------------------------------------
# Each case rebuilds one sample of a fresh draw as signoff ran it: the
# offset deck of this build behind the corner's mismatch library, the
# sample's seed and the extracted amplifier. signoff gives a draw of
# `--seed S` the sample seeds (S mod 100000) * 10000 + 1 to + N, so
# ff_hot sample 225010107 is the 107th sample of
# `signoff sim signoff/column.toml offset --corner ff_hot --samples 200
# --seed 122501`. The draw rests only on cornerMOSlv.lib: with the kit's
# other libraries left out, that sample printed the same strobes.
import math
import os
import re
import subprocess
import tomllib

import pytest

from phabit import kit, offset, spicerun
from phabit.values import ROOT

LIMITS    = ROOT / "signoff" / "column.limits.toml"
DECK      = ROOT / "build" / "benches" / "offset.sp"
EXTRACTED = ROOT / "build" / "extracted" / "sense_amp.spice"
WORK      = ROOT / "build" / "crosscheck" / "offset_cases"

HYSTERESIS_MAX_MV = 1.0

# ngspice ends a failed transient and runs on through the control section.
# "doAnalyses: pause requested" is a ramp's stop, not a failure.
FAILED = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error\b", re.I | re.M)


@pytest.fixture(scope="module")
def extracted_amplifier():
    env = dict(os.environ, PDK=kit.KIT)
    result = subprocess.run(["signoff", "extract", "signoff/column.toml", "sense_amp"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"signoff extract did not write {EXTRACTED.relative_to(ROOT)}"
    return EXTRACTED


def corner(name):
    with open(LIMITS, "rb") as f:
        corners = {entry["name"]: entry for entry in tomllib.load(f)["corner"]}
    return corners[name]


def sample_deck(corner_name, seed, body):
    # the netlist and control section of the bench, behind the sample's header
    found = corner(corner_name)
    title, rest = body.split("\n", 1)
    assert title.startswith("*"), "the offset deck has no title line"
    assert rest.count(".control\n") == 1, "the offset deck has no single control section"
    rest = rest.replace(".control\n", ".control\nset num_threads=1\n")
    header = (f"* offset bench, {corner_name} sample {seed}\n"
              f".lib {kit.corner_lib()} mos_{found['process']}_mismatch\n"
              f".option seed={seed}\n"
              f".temp {found['temp']}\n"
              f".param vdd={found['vdd']}\n"
              f".include {EXTRACTED.name}\n")
    return header + rest


def run_sample(name, deck, amplifier):
    work = WORK / name
    work.mkdir(parents=True, exist_ok=True)
    (work / EXTRACTED.name).write_text(amplifier.read_text())
    log = spicerun.run(deck, work, name)
    failed = FAILED.search(log)
    assert not failed, f"ngspice stopped in {work}: {failed[0]}"
    return log


# ---------------------------------------------------------------------------
# Survivors of the fresh draws of 2026-12-25
# ---------------------------------------------------------------------------
# ff_hot 225010107 stopped on "timestep too small" at DOUT, 1.67 ns into
# the evaluation of the rising fine ramp's strobe at -20.5 mV, as the
# latch left its metastable point with a step of about 0.25 ns. ss_cold
# 225020026 and 225020086 placed their falling trips 1.25 mV below their
# rising ones, against the 1 mV of sa_hysteresis.

@pytest.mark.parametrize("corner_name, seed", [
    ("ff_hot", 225010107), ("ss_cold", 225020026), ("ss_cold", 225020086),
])
def test_survivor_holds_the_hysteresis_row(corner_name, seed, extracted_amplifier):
    deck = sample_deck(corner_name, seed, DECK.read_text())
    figures = offset.analyse(run_sample(f"{corner_name}_{seed}", deck, extracted_amplifier))
    assert not figures["why"], f"{corner_name} sample {seed}: {figures['why']}"
    assert figures["hysteresis_mv"] <= HYSTERESIS_MAX_MV, (
        f"{corner_name} sample {seed}: rising trip {figures['up_trip_mv']} mV, "
        f"falling trip {figures['down_trip_mv']} mV")


# ---------------------------------------------------------------------------
# A strobe at the trip
# ---------------------------------------------------------------------------
# DC strobes of ff_hot sample 225010107, each led by one strobe 16 mV
# below, find its trip by bisection between the ramp's falling and rising
# trips, split on the sign of DOUT less DOUTB at the read instant. Every
# strobe on the way lies nearer the trip than the last, and the strobes
# at the end lie within 1e-9 mV of it, where the latch is still balanced
# as SAE falls and the reset starts from its metastable point. Each must
# end without an ngspice error.

TRIP_SEED   = 225010107
TRIP_CORNER = "ff_hot"
BISECTIONS  = 28
STROBES     = 3


def strobe_deck(body, input_mv, strobes):
    netlist = body.split(".control\n")[0]
    step = re.search(r"^tran 7\.0n \S+ 0 (\S+)$", body, re.M)[1]
    stop = (strobes + 1) * 7.0
    lines = [".control",
             "set num_threads=1",
             f"alter vfirst dc = {input_mv / 1000:.15f}",
             "alter vstep dc = 0",
             f"alter vlead dc = {-offset.LEAD_MV / 1000}",
             f"tran 7.0n {stop:.4f}n 0 {step}",
             "let points = vector(length(time))"]
    for k in range(strobes):
        read = (k + 2) * 7.0 - 0.01
        lines += [f"let sample = vecmax((time le {read:.4f}e-9 + 1e-15) * points)",
                  "let apart = 1000 * (v(dout)[sample] - v(doutb)[sample])",
                  f'echo "read {k} $&apart"']
    return netlist + "\n".join(lines + [".endc", ".end", ""])


def reads(log, strobes):
    found = [float(x) for x in re.findall(r"^read \d+ (\S+)$", log, re.M)]
    assert len(found) == strobes and all(math.isfinite(x) for x in found), (
        f"the strobe deck printed {found}")
    return found


def test_strobe_at_a_trip_ends_without_an_error(extracted_amplifier):
    body = sample_deck(TRIP_CORNER, TRIP_SEED, DECK.read_text())
    figures = offset.analyse(run_sample("trip_ramps", body, extracted_amplifier))
    low, high = figures["down_trip_mv"], figures["up_trip_mv"]
    assert low < high, f"the ramps give {low} and {high} mV"
    supply_mv = 1000 * corner(TRIP_CORNER)["vdd"]
    level = offset.RESOLVED * supply_mv

    for step in range(BISECTIONS):
        middle = (low + high) / 2
        apart = reads(run_sample("trip_bisection", strobe_deck(body, middle, 1),
                                 extracted_amplifier), 1)[0]
        if apart > 0:
            high = middle
        else:
            low = middle
    assert high - low <= 1e-9

    at_trip = reads(run_sample("trip_strobes", strobe_deck(body, (low + high) / 2, STROBES),
                               extracted_amplifier), STROBES)
    assert abs(at_trip[0]) < level, (
        f"the strobe at the trip resolved ({at_trip[0]} mV), so it was not at the trip")
