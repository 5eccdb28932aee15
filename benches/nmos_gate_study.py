# ---------------------------------------------------------------------------
# nmos_gate_study.py   segment swing with an NMOS-only transfer gate
# ---------------------------------------------------------------------------
# Design-review study of the CMOS transfer gate. It copies the schematics of
# build/netlists to build/nmos_gate/netlists with both pass PMOS devices of
# the transfer gate deleted, keeps the GWL inverter so that GWL sees the
# same load, and runs the segment bench on both sets at tt, where the swing
# cross-check compares it with the equation, and at ss_cold and ff_hot.
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from resize import ROOT, CONFIG, CORES, StudyError, read_run, run_folders

CELLS    = ROOT / "build" / "netlists"
VARIANT  = ROOT / "build" / "nmos_gate" / "netlists"
CORNERS  = ("tt", "ss_cold", "ff_hot")
FIGURES  = ("swing_one_mv", "swing_zero_mv")
PASS_P   = re.compile(r"^xpass_px?\s[^\n]*sg13_lv_pmos[^\n]*\n", re.M)


def build_variant():
    if VARIANT.exists():
        shutil.rmtree(VARIANT)
    shutil.copytree(CELLS, VARIANT)
    gate = VARIANT / "transfer_gate.spice"
    text, count = PASS_P.subn("", gate.read_text())
    if count != 2:
        raise StudyError(f"{gate} has {count} pass PMOS devices, not 2")
    gate.write_text(text)


def run(gate, netlists):
    out = f"build/signoff/{gate}_gate.segment"
    words = ["signoff", "sim", CONFIG, "segment", "--schematic", "--corner", ",".join(CORNERS),
             "-D", f"netlists={netlists}", "--out", out, "-j", str(CORES)]
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if subprocess.run(words, cwd=ROOT, env=env).returncode != 0:
        raise StudyError(f"{' '.join(words)} failed")
    results = {}
    for corner in CORNERS:
        (folder,) = run_folders(ROOT / out / "spec" / "segment", corner)
        results[corner] = read_run(folder, FIGURES)
    return results


def main():
    try:
        build_variant()
        results = {"cmos": run("cmos", "build/netlists"),
                   "nmos": run("nmos", "build/nmos_gate/netlists")}
    except StudyError as error:
        sys.exit(f"nmos_gate_study: {error}")
    print(f"{'gate':6} {'corner':8} {'swing_one_mv':>13} {'swing_zero_mv':>14}")
    for gate, corners in results.items():
        for corner, found in corners.items():
            print(f"{gate:6} {corner:8} {found['swing_one_mv']:13.1f} {found['swing_zero_mv']:14.1f}")


if __name__ == "__main__":
    main()
