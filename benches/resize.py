# ---------------------------------------------------------------------------
# resize.py   characterisation studies written to the record
# ---------------------------------------------------------------------------
import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

from phabit import benchdecks, sizing
from phabit.spicerun import SpiceError, figures

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/studies.toml"
SIMS    = ROOT / "build" / "signoff"
RECORD  = ROOT / "phabit" / "characterisation.toml"
DECKS   = ROOT / "build" / "benches"
STUDIES = ("discharge", "segment_study", "capacitance")

CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS  = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
SAMPLES    = 100
CORES      = int(os.environ.get("RESIZE_JOBS", "2"))

# Capacitance bench check
CAL_FF        = 10.0
CAL_TOLERANCE = 0.01
LBL_MATCH     = 0.05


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


# The record's share time is that of the low global line. The difference
# of the pair also follows the high line, which the precharge leaves above
# VDD and which leaks back at ff_hot long after the charge has been shared.
def settle(folder, corner):
    (run,) = run_folders(folder, corner)
    found = read_run(run, ("share_low_ns", "lbl_precharge_ns", "gbl_precharge_ns", "write_ns"))
    for name, value in found.items():
        if value <= 0:
            raise StudyError(f"{run}: {name} is {value}, not positive")
    found["share_ns"] = found.pop("share_low_ns")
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

def study_sizing(record):
    """Bench values of the current record, without its size checks.

    The study decks are rendered from the record itself, not from
    build/sizing.json, because sizing.py refuses a record measured with
    other sizes, and only a new study can mend that.
    """
    try:
        sizing.check_record(record)
        wl_pulse_ns, _ = sizing.wl_pulse_rule(record)
        sae_delay_ns, _ = sizing.sae_delay_rule(record)
        capacitance = sizing.capacitance_rule(record)
    except (sizing.SizingError, KeyError) as error:
        raise StudyError(f"the record cannot set the study benches: {error}") from None
    return {
        "capacitance": capacitance,
        "timing": {"precharge_ns": sizing.PRECHARGE_NS, "write_ns": sizing.WRITE_NS,
                   "wl_pulse_ns": wl_pulse_ns, "gwl_window_ns": sizing.GWL_WINDOW_NS,
                   "sae_delay_ns": sae_delay_ns},
    }


def write_decks(values, out=DECKS):
    out.mkdir(parents=True, exist_ok=True)
    try:
        decks = {name: benchdecks.DECKS[name](values) for name in STUDIES}
    except benchdecks.BenchError as error:
        raise StudyError(str(error)) from None
    for name, deck in decks.items():
        (out / f"{name}.sp").write_text(deck)


def estimate_note(schematic):
    return "estimate on the schematics, without wiring: " if schematic else ""


def collect(rest, simulate=simulate, sims=SIMS, schematic=False, samples=SAMPLES):
    """Runs every study in turn and gathers the record's tables.

    No study measures the part of C_GBL that is not drawn yet, so rest
    carries c_gbl_rest_ff and its reason over from the present record.
    """
    note = estimate_note(schematic)
    record = {"discharge": {}, "settle": {}, "write": {}}

    run = note + simulate("capacitance", "tt", schematic=schematic)
    record["capacitance"] = capacitance(bench_dir("capacitance", sims), "tt")
    record["capacitance"]["c_gbl_rest_ff"] = rest["c_gbl_rest_ff"]
    record["capacitance"]["run"] = run
    record["capacitance"]["rest"] = rest["rest"]

    for corner in CORNERS:
        run = note + simulate("discharge", corner, samples, schematic=schematic)
        record["discharge"][corner] = discharge(bench_dir("discharge", sims), corner, samples)
        record["discharge"][corner]["run"] = run

    for corner in CORNERS + CROSSINGS:
        run = note + simulate("segment_study", corner, schematic=schematic)
        found = settle(bench_dir("segment_study", sims), corner)
        record["settle"][corner] = {key: found[key] for key in
                                    ("share_ns", "lbl_precharge_ns", "gbl_precharge_ns")}
        record["settle"][corner]["run"] = run
        record["write"][corner] = {"write_ns": found["write_ns"], "run": run}
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrites the characterisation record")
    parser.add_argument("--schematic", action="store_true",
                        help="run on the schematics; the record is then an estimate")
    args = parser.parse_args(argv)
    try:
        # The sizes are not checked here, since remaking the record is the mend
        previous = sizing.read_record(RECORD, drawn={})
        write_decks(study_sizing(previous))
        sizes = sizing.drawn_sizes()
        tables = collect(previous["capacitance"], schematic=args.schematic)
        record = {
            "record": {"command": "make resize", "date": datetime.date.today().isoformat(),
                       "status": "estimate" if args.schematic else "measured"},
            "sizes": sizes,
            "offset": previous["offset"],
            **tables,
        }
        sizing.write_record(RECORD, record)
    except (StudyError, sizing.SizingError) as error:
        sys.exit(f"resize: {error}")
    print(f"resize: wrote {RECORD.relative_to(ROOT)}")

    # The record keeps a sample that never crossed, and sizing.py refuses it
    for corner, table in record["discharge"].items():
        if table["crossed"] < table["samples"]:
            print(f"resize: {table['samples'] - table['crossed']} of {table['samples']} samples at "
                  f"{corner} never crossed 5% of VDD in the discharge window")


if __name__ == "__main__":
    main()
