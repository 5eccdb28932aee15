# ---------------------------------------------------------------------------
# resize.py   characterisation studies written to the record
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import datetime
import json
import os
import subprocess
import sys
from pathlib import Path

from phabit.spicerun import SpiceError, figures

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/studies.toml"
SIMS    = ROOT / "build" / "signoff"
RECORD  = ROOT / "phabit" / "characterisation.toml"
STANDIN = ROOT / "build" / "characterisation.json"

CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS  = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
SAMPLES    = 100
CORES      = 2

SIZED_CELLS = ("bitcell", "precharge", "precharge_gbl", "transfer_gate", "write_driver")

# Capacitance bench check and the part of C_GBL not drawn yet
CAL_FF          = 10.0
CAL_TOLERANCE   = 0.01
LBL_MATCH       = 0.05
C_GBL_REST_FF   = 3.0
C_GBL_REST_FROM = ("placeholder until the sense amplifier and the foot of the column are drawn: "
                   "sense-amp input gates and foot wiring")


class StudyError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs and their figures
# ---------------------------------------------------------------------------

def command(bench, corner, samples=None, schematic=False):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if samples:
        words += ["--samples", str(samples)]
    if schematic:
        words.append("--schematic")
    return words


def simulate(bench, corner, samples=None, schematic=False):
    words = command(bench, corner, samples, schematic)
    print(" ".join(words), flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(words + ["-j", str(CORES)], cwd=ROOT, env=env)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(words)} exited with code {result.returncode}")
    return " ".join(words)


def run_folders(bench_dir, corner, samples=None):
    names = [corner] if not samples else [f"{corner}_sample_{i}" for i in range(1, samples + 1)]
    folders = [Path(bench_dir) / name for name in names]
    missing = [f.name for f in folders if not (f / "run.log").is_file()]
    if missing:
        raise StudyError(f"{bench_dir} has no run.log for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return folders


def read_run(folder, names):
    try:
        return figures((Path(folder) / "run.log").read_text(), names)
    except SpiceError as error:
        raise StudyError(f"{folder}: {error}") from None


def bench_dir(bench, sims=SIMS):
    return Path(sims) / f"studies.sim.{bench}" / "spec" / bench


# ---------------------------------------------------------------------------
# Post-processing
# ---------------------------------------------------------------------------

def discharge(folder, corner, samples):
    times, crossed = [], 0
    for run in run_folders(folder, corner, samples):
        found = read_run(run, ("discharge_ns", "crossed"))
        if found["crossed"] not in (0.0, 1.0):
            raise StudyError(f"{run}: crossed is {found['crossed']}, not 0 or 1")
        if found["discharge_ns"] <= 0:
            raise StudyError(f"{run}: discharge_ns is {found['discharge_ns']}, not positive")
        if found["crossed"] == 1.0:
            crossed += 1
            times.append(found["discharge_ns"])
    if not times:
        raise StudyError(f"{folder}: no sample of {corner} crossed 5% of VDD, so there is no worst time")
    return {"samples": samples, "crossed": crossed, "worst_ns": max(times)}


def settle(folder, corner):
    (run,) = run_folders(folder, corner)
    found = read_run(run, ("share_ns", "lbl_precharge_ns", "gbl_precharge_ns", "write_ns"))
    for name, value in found.items():
        if value <= 0:
            raise StudyError(f"{run}: {name} is {value}, not positive")
    return found


def capacitance(folder, corner="tt"):
    (run,) = run_folders(folder, corner)
    found = read_run(run, ("c_lbl_ff", "c_lblx_ff", "c_gbl_segment_ff", "c_gbl_precharge_ff",
                           "c_gbl_driver_ff", "cal_ff"))
    if abs(found["cal_ff"] - CAL_FF) > CAL_TOLERANCE * CAL_FF:
        raise StudyError(f"{run}: the {CAL_FF:g} fF bench capacitor reads {found['cal_ff']} fF, "
                         f"more than {100 * CAL_TOLERANCE:g}% off")
    lines = (found["c_lbl_ff"], found["c_lblx_ff"])
    if max(lines) - min(lines) > LBL_MATCH * min(lines):
        raise StudyError(f"{run}: LBL {found['c_lbl_ff']} fF and LBLX {found['c_lblx_ff']} fF "
                         f"differ by more than {100 * LBL_MATCH:g}%")
    for name, value in found.items():
        if value <= 0:
            raise StudyError(f"{run}: {name} is {value}, not positive")
    return {key: found[key] for key in ("c_lbl_ff", "c_gbl_segment_ff", "c_gbl_precharge_ff",
                                        "c_gbl_driver_ff")}


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def cell_sizes():
    from phabit.cells import CELLS
    sizes = {}
    for name in SIZED_CELLS:
        if name not in CELLS:
            raise StudyError(f"phabit.cells has no cell {name}, so its sizes cannot be recorded")
        values = dataclasses.asdict(CELLS[name].DEFAULT)
        values.pop("name", None)
        sizes[name] = values
    return sizes


def estimate_note(schematic):
    return " (estimate on the schematics, without wiring)" if schematic else ""


def collect(simulate=simulate, sims=SIMS, schematic=False, samples=SAMPLES):
    """Runs every study in turn and gathers the record's tables."""
    note = estimate_note(schematic)
    record = {"discharge": {}, "settle": {}, "write": {}}

    run = simulate("capacitance", "tt", schematic=schematic)
    record["capacitance"] = capacitance(bench_dir("capacitance", sims), "tt")
    record["capacitance"]["c_gbl_rest_ff"] = C_GBL_REST_FF
    record["capacitance"]["run"] = run + note
    record["capacitance"]["rest"] = C_GBL_REST_FROM

    for corner in CORNERS:
        run = simulate("discharge", corner, samples, schematic=schematic)
        record["discharge"][corner] = discharge(bench_dir("discharge", sims), corner, samples)
        record["discharge"][corner]["run"] = run + note

    for corner in CORNERS + CROSSINGS:
        run = simulate("segment_study", corner, schematic=schematic)
        found = settle(bench_dir("segment_study", sims), corner)
        record["settle"][corner] = {key: found[key] for key in
                                    ("share_ns", "lbl_precharge_ns", "gbl_precharge_ns")}
        record["settle"][corner]["run"] = run + note
        record["write"][corner] = {"write_ns": found["write_ns"], "run": run + note}
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrites the characterisation record")
    parser.add_argument("--schematic", action="store_true",
                        help="run on the schematics; the record is then an estimate")
    args = parser.parse_args(argv)
    try:
        sizes = cell_sizes()
        tables = collect(schematic=args.schematic)
    except StudyError as error:
        sys.exit(f"resize: {error}")

    record = {
        "record": {"command": "make resize", "date": datetime.date.today().isoformat(),
                   "status": "estimate" if args.schematic else "measured"},
        "sizes": sizes,
        **tables,
    }
    try:
        from phabit.sizing import write_record
    except ImportError:
        STANDIN.parent.mkdir(parents=True, exist_ok=True)
        STANDIN.write_text(json.dumps(record, indent=2) + "\n")
        print(f"resize: phabit.sizing.write_record is not there yet; the record is in "
              f"{STANDIN.relative_to(ROOT)} and {RECORD.relative_to(ROOT)} is unchanged")
        return
    write_record(record, RECORD)
    print(f"resize: wrote {RECORD.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
