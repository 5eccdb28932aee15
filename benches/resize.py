# ---------------------------------------------------------------------------
# resize.py   characterisation studies written to the record
# ---------------------------------------------------------------------------
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from phabit import benchdecks, offset, predict, sizing
from phabit.cells import input_pair
from phabit.spicerun import SpiceError, figures

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/studies.toml"
SIMS     = ROOT / "build" / "signoff"
RECORD   = ROOT / "phabit" / "characterisation.toml"
DECKS    = ROOT / "build" / "benches"
NETLISTS = ROOT / "build" / "netlists"
STUDIES  = ("discharge", "segment_study", "capacitance")

CORNERS    = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS  = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
SAMPLES    = 100
CORES      = int(os.environ.get("RESIZE_JOBS", "2"))

# Capacitance bench check
CAL_FF        = 10.0
CAL_TOLERANCE = 0.01
LBL_MATCH     = 0.05

# Referral study
REFERRAL       = "referral"
REFERRAL_CELLS = ROOT / "build" / "referral"
REFERRAL_RUNS  = "build/signoff/referral"
RESOLUTION_MV  = offset.FINE_STEP_MV / 2
ROUNDING_MV    = 1e-9
SHIFTS         = ("raised", "lowered")
GATE_SIGN      = {"sg13_lv_nmos": -1, "sg13_lv_pmos": 1}

# Not measured. The overdrives turn each pair's current-factor mismatch
# into a threshold step, which the measured gains then refer to the input.
OFFSET_BETA = {
    "input_vov_v": 0.2,
    "latch_vov_v": 0.2,
    "run": "estimate, not measured by make resize: input_vov_v is the input pair's overdrive "
           "as SAE rises with both inputs near the read's common mode, and latch_vov_v that of "
           "the latch devices as the outputs part. They scale the pairs' current-factor "
           "mismatch to a threshold step, and only that term of the offset model rests on them",
}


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


def launch(words):
    print(" ".join(words), flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(words + ["-j", str(CORES)], cwd=ROOT, env=env)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(words)} exited with code {result.returncode}")
    return " ".join(words)


def simulate(bench, corner, samples=None, schematic=False):
    return launch(command(bench, corner, samples, schematic))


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
    found = read_run(run, ("share_low_ns", "lbl_precharge_ns", "gbl_precharge_ns", "write_ns",
                           "dv_l0_mv"))
    for name, value in found.items():
        if value <= 0:
            raise StudyError(f"{run}: {name} is {value}, not positive")
    found["share_ns"] = found.pop("share_low_ns")
    return found


def capacitance(folder, corner="tt"):
    (run,) = run_folders(folder, corner)
    found = read_run(run, ("c_lbl_ff", "c_lblx_ff", "c_gbl_segment_ff", "c_gbl_precharge_ff",
                           "c_gbl_driver_ff", "c_c_segment_ff", "c_c_precharge_ff",
                           "c_c_driver_ff", "cal_ff"))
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
                                        "c_gbl_driver_ff", "c_c_segment_ff", "c_c_precharge_ff",
                                        "c_c_driver_ff")}


# ---------------------------------------------------------------------------
# Column study
# ---------------------------------------------------------------------------
# The part of C_GBL below the segments is taken from make predict's study of
# both extracted placements, as the largest C_GBL of either global line less
# the segments, the GBL trio and the write driver of this run's capacitance
# study, so that the record's total is the column's.

COLUMN_RUN   = "the capacitance study of make predict (phabit/predict.py) on both placements"
GLOBAL_LINES = {"c_gbl_ff": "GBL", "c_gblx_ff": "GBLX"}
COUPLINGS    = {"c_c_gbl_ff": "GBL", "c_c_gblx_ff": "GBLX"}


def measure_column():
    try:
        return predict.measure()
    except predict.PredictError as error:
        raise StudyError(f"column study: {error}") from None


def largest(measured, figures):
    # the largest of the named figures over both placements, with its place
    found = []
    for cell, values in measured.items():
        for figure, line in figures.items():
            if figure not in values:
                raise StudyError(f"column study: {cell} has no {figure}")
            found.append((values[figure], cell, line))
    if not found:
        raise StudyError("column study: no placement measured")
    return max(found)


def column_rest(measured, table):
    beside = sizing.capacitance_rule({"capacitance": {**table, "c_gbl_rest_ff": 0.0}})["c_gbl_ff"]
    total, cell, line = largest(measured, GLOBAL_LINES)
    rest = round(total - beside, 6)
    if rest <= 0:
        raise StudyError(f"column study: C_GBL of {cell} on {line} is {total} fF, no more than "
                         f"the {beside:.4f} fF of the segments, the GBL trio and the write driver")

    # The coupling is the charge drawn from the held line while the other
    # falls, the largest of both sweeps in both placements.
    c_c, c_cell, c_line = largest(measured, COUPLINGS)
    return {"c_gbl_rest_ff": rest,
            "rest": f"C_GBL of the extracted {cell} on {line}, {total:.4f} fF, the largest of "
                    f"GBL and GBLX in {' and '.join(measured)}, from {COLUMN_RUN}, less two "
                    f"segments, the GBL trio and the write driver of this run, {beside:.4f} fF",
            "c_c_ff": round(c_c, 6),
            "coupling": f"charge drawn from the held other line as {c_line} of the extracted "
                        f"{c_cell} fell, the largest of both global lines in "
                        f"{' and '.join(measured)}, from {COLUMN_RUN}"}


# ---------------------------------------------------------------------------
# Referral study
# ---------------------------------------------------------------------------
# Each group's OUTP-side devices get their gates shifted by a DC source, as
# a rise or fall of their threshold magnitude by shift_mv. A rise on the
# INP input fingers or the OUTP latch NMOS slows the fall of OUTP and so
# raises the offset, and one on the OUTP latch PMOS weakens its pull-up and
# lowers it. direction holds that sign, and the gain is the offset's move
# that way per unit of threshold, so every gain is positive.

@dataclass(frozen=True)
class Group:
    cell:      str
    devices:   str
    model:     str
    count:     int
    direction: int
    shift_mv:  float


# The input fingers give exactly 1, since INP drives nothing else. Their
# 9 mV puts that offset midway between two strobes of the 2 mV medium
# ramp, off the grid on which the earlier single-ramp bench lost fine
# trips. The latch NMOS takes 12 mV: at 9 mV its raised run at ss_cold
# lost the falling fine trip, whose first strobe at 3.75 mV went low while
# the rising trip was 3.25 mV, a scatter of the decision near balance at
# ss_cold that a ramp started 1 mV higher did not show. On the single-ramp
# bench the latch PMOS moved the offset by only 0.6 mV at tt with 30 mV,
# and its 30 mV run at ss_cold stopped near balance on a time step too
# small, so it takes 50 mV.
GROUPS = {
    "input_pair": Group("input_pair", r"xa\d+", "sg13_lv_nmos", input_pair.FINGERS, 1, 9.0),
    "latch_n":    Group("latch_pair", r"xn_p_\d+", "sg13_lv_nmos", 2, 1, 12.0),
    "latch_p":    Group("latch_pair", r"xp_p_\d+", "sg13_lv_pmos", 2, -1, 50.0),
}


def gate_shift_v(group, shift):
    rise = group.shift_mv / 1000 if shift == "raised" else -group.shift_mv / 1000
    return GATE_SIGN[group.model] * rise


def shifted_netlist(text, name, gate_v):
    group = GROUPS[name]
    device = re.compile(group.devices + "$", re.I)
    lines = text.splitlines(keepends=True)
    nets = {word.lower() for line in lines for word in line.split()}
    gates = set()
    count = 0
    for k, line in enumerate(lines):
        fields = line.split()
        if not fields or not device.match(fields[0]):
            continue
        if len(fields) < 6 or fields[5] != group.model:
            raise StudyError(f"{group.cell}: {fields[0]} is not a {group.model} instance")
        gates.add(fields[2])
        fields[2] += "_shifted"
        lines[k] = " ".join(fields) + "\n"
        count += 1
    if count != group.count or len(gates) != 1:
        raise StudyError(f"{group.cell}: {count} {name} devices on {len(gates)} gate nets, "
                         f"expected {group.count} on one")
    (gate,) = gates
    if f"{gate}_shifted".lower() in nets:
        raise StudyError(f"{group.cell}: net {gate}_shifted is already taken")
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise StudyError(f"{group.cell}: {len(ends)} .ends lines, expected one subcircuit")
    lines.insert(ends[0], f"vshift {gate}_shifted {gate} dc {gate_v:.6g}\n")
    return "".join(lines)


def project_path(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_variants(cells=NETLISTS, out=REFERRAL_CELLS):
    """Copies of the schematics, each with one group shifted one way.

    The nominal runs take the schematics themselves.
    """
    cells, out = Path(cells), Path(out)
    variants = {"nominal": project_path(cells)}
    for name, group in GROUPS.items():
        source = cells / f"{group.cell}.spice"
        try:
            text = source.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StudyError(f"{source}: cannot read ({error}); run make netlists") from None
        for shift in SHIFTS:
            variant = f"{name}_{shift}"
            folder = out / variant
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(cells, folder)
            (folder / source.name).write_text(shifted_netlist(text, name, gate_shift_v(group, shift)))
            variants[variant] = project_path(folder)
    return variants


def referral_command(variant, netlists):
    return ["signoff", "sim", CONFIG, REFERRAL, "--schematic", "--corner", ",".join(CORNERS),
            "-D", f"netlists={netlists}", "--out", f"{REFERRAL_RUNS}.{variant}"]


def simulate_referral(variant, netlists):
    return launch(referral_command(variant, netlists))


def referral_dir(variant, root=ROOT):
    return Path(root) / f"{REFERRAL_RUNS}.{variant}" / "spec" / REFERRAL


def offset_of(folder, corner):
    (run,) = run_folders(folder, corner)
    log = run / "run.log"
    try:
        found = offset.analyse(log.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{log}: cannot read ({error})") from None
    except offset.OffsetError as error:
        raise StudyError(f"{log}: {error}") from None
    if abs(found["offset_mv"]) >= offset.COARSE_SPAN_MV - ROUNDING_MV:
        raise StudyError(f"{log}: the coarse ramp never tripped, offset {found['offset_mv']} mV")
    return found["offset_mv"]


def referral_gain(name, nominal_mv, raised_mv, lowered_mv):
    # Each half must move the offset the expected way by at least one step
    # of the bench, or its sign could not be told from a rounding.
    group = GROUPS[name]
    moves = {"raised": group.direction * (raised_mv - nominal_mv),
             "lowered": group.direction * (nominal_mv - lowered_mv)}
    for shift, move in moves.items():
        if move < RESOLUTION_MV - ROUNDING_MV:
            way = "the wrong way" if move < 0 else "less than one step of the bench"
            raise StudyError(f"{name}: the threshold {shift} by {group.shift_mv} mV moved the "
                             f"offset from {nominal_mv} mV to "
                             f"{raised_mv if shift == 'raised' else lowered_mv} mV, {way}")
    return round((moves["raised"] + moves["lowered"]) / (2 * group.shift_mv), 4)


def referral_run(variants, note):
    shifts = ", ".join(f"{name} {group.shift_mv:g} mV" for name, group in GROUPS.items())
    nominal = referral_command("nominal", variants["nominal"])
    return (note + " ".join(nominal) + ", and the same with -D netlists and --out "
            f"naming each of {', '.join(v for v in variants if v != 'nominal')}, copies of "
            f"{variants['nominal']} written by benches/resize.py under "
            f"{project_path(REFERRAL_CELLS)} with the OUTP-side gates of one group shifted by "
            f"a DC source ({shifts})")


def referral(simulate=simulate_referral, root=ROOT, cells=NETLISTS, out=REFERRAL_CELLS, note=""):
    variants = write_variants(cells, out)
    for variant, netlists in variants.items():
        simulate(variant, netlists)
    offsets = {variant: {corner: offset_of(referral_dir(variant, root), corner)
                         for corner in CORNERS}
               for variant in variants}
    run = referral_run(variants, note)
    table = {}
    for corner in CORNERS:
        nominal = offsets["nominal"][corner]
        if abs(nominal) > RESOLUTION_MV + ROUNDING_MV:
            raise StudyError(f"the unshifted amplifier gives {nominal} mV at {corner}, more than "
                             f"one step of the bench ({RESOLUTION_MV} mV) from balance")
        table[corner] = {}
        for name in GROUPS:
            raised = offsets[f"{name}_raised"][corner]
            lowered = offsets[f"{name}_lowered"][corner]
            table[corner][f"{name}_gain"] = referral_gain(name, nominal, raised, lowered)
            print(f"resize: {corner:8} {name:10} offset {lowered:+8.3f} mV lowered, "
                  f"{nominal:+8.3f} mV nominal, {raised:+8.3f} mV raised, "
                  f"gain {table[corner][f'{name}_gain']}")
        table[corner]["run"] = run
    return table


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def study_sizing(record, coupling=True):
    """Bench values of the current record, without its size checks.

    The study decks are rendered from the record itself, not from
    build/sizing.json, because sizing.py refuses a record measured with
    other sizes, and only a new study can mend that. Without the coupling
    and the local difference there is no predicted swing, which only the
    referral deck reads.
    """
    try:
        sizing.check_record(record, offset=False, coupling=coupling)
        wl_pulse_ns, _ = sizing.wl_pulse_rule(record)
        sae_delay_ns, _ = sizing.sae_delay_rule(record)
        capacitance = sizing.capacitance_rule(record)
        values = {
            "capacitance": capacitance,
            "timing": {"precharge_ns": sizing.PRECHARGE_NS, "write_ns": sizing.WRITE_NS,
                       "wl_pulse_ns": wl_pulse_ns, "gwl_window_ns": sizing.GWL_WINDOW_NS,
                       "sae_delay_ns": sae_delay_ns},
        }
        if coupling:
            dv_l0 = record["settle"][sizing.OFFSET_CORNER][sizing.SETTLE_DV_KEY]
            values["predicted"] = {"swing_mv": sizing.swing_rule(capacitance, dv_l0)}
    except (sizing.SizingError, KeyError) as error:
        raise StudyError(f"the record cannot set the study benches: {error}") from None
    return values


# The referral study runs the column's offset bench under its own name
RENDER = {**{name: benchdecks.DECKS[name] for name in STUDIES},
          REFERRAL: benchdecks.DECKS["offset"]}


def write_decks(values, names=tuple(RENDER), out=DECKS):
    out.mkdir(parents=True, exist_ok=True)
    try:
        decks = {name: RENDER[name](values) for name in names}
    except benchdecks.BenchError as error:
        raise StudyError(str(error)) from None
    for name, deck in decks.items():
        (out / f"{name}.sp").write_text(deck)


def estimate_note(schematic):
    return "estimate on the schematics, without wiring: " if schematic else ""


def collect(rest, simulate=simulate, sims=SIMS, schematic=False, samples=SAMPLES, column=None,
            redeck=None):
    """Runs every study in turn and gathers the record's tables.

    column measures the extracted column, whose C_GBL sets c_gbl_rest_ff,
    and redeck then renders the decks that depend on C_GBL again. Without
    it rest carries c_gbl_rest_ff and its reason over from the present record.
    """
    note = estimate_note(schematic)
    record = {"discharge": {}, "settle": {}, "write": {}}

    run = note + simulate("capacitance", "tt", schematic=schematic)
    record["capacitance"] = capacitance(bench_dir("capacitance", sims), "tt")
    record["capacitance"]["c_gbl_rest_ff"] = rest["c_gbl_rest_ff"]
    record["capacitance"]["run"] = run
    record["capacitance"]["rest"] = rest["rest"]
    if schematic and not rest["rest"].startswith("estimate"):
        record["capacitance"]["rest"] = "estimate, carried over from the record: " + rest["rest"]
    if column is not None:
        record["capacitance"].update(column_rest(column(), record["capacitance"]))
        if redeck is not None:
            redeck(record["capacitance"])
    else:
        if "c_c_ff" not in rest or "coupling" not in rest:
            raise StudyError("the present record holds no coupling between GBL and GBLX to "
                             "carry over; run make resize on the extracted column first")
        record["capacitance"]["c_c_ff"] = rest["c_c_ff"]
        record["capacitance"]["coupling"] = rest["coupling"]
        if schematic and not rest["coupling"].startswith("estimate"):
            record["capacitance"]["coupling"] = ("estimate, carried over from the record: "
                                                 + rest["coupling"])

    for corner in CORNERS:
        run = note + simulate("discharge", corner, samples, schematic=schematic)
        record["discharge"][corner] = discharge(bench_dir("discharge", sims), corner, samples)
        record["discharge"][corner]["run"] = run

    for corner in CORNERS + CROSSINGS:
        run = note + simulate("segment_study", corner, schematic=schematic)
        found = settle(bench_dir("segment_study", sims), corner)
        record["settle"][corner] = {key: found[key] for key in
                                    ("share_ns", "lbl_precharge_ns", "gbl_precharge_ns",
                                     "dv_l0_mv")}
        record["settle"][corner]["run"] = run
        record["write"][corner] = {"write_ns": found["write_ns"], "run": run}
    return record


def partial_record(previous, schematic):
    """Header, sizes and tables of a run of the referral study alone.

    The segment cells keep the sizes their tables were measured with, and
    the sense amplifier takes its drawn sizes.
    """
    status = previous["record"]["status"]
    if schematic != (status == "estimate"):
        raise StudyError(f"the present record is {status!r}, so --only offset "
                         f"{'cannot' if schematic else 'must'} take --schematic")
    drawn = sizing.drawn_sizes()
    sizes = {name: drawn[name] if name in sizing.SENSE_CELLS else previous["sizes"][name]
             for name in drawn}
    command = (f'make resize RESIZE_FLAGS="--only offset" on the record of '
               f'{previous["record"]["date"]}')
    tables = {name: previous[name] for name in ("capacitance", "discharge", "settle", "write")}
    return {"command": command, "status": status}, sizes, tables


def main(argv=None):
    parser = argparse.ArgumentParser(description="rewrites the characterisation record")
    parser.add_argument("--schematic", action="store_true",
                        help="run on the schematics; the record is then an estimate")
    parser.add_argument("--only", choices=("offset",),
                        help="run the referral study alone and keep the other tables")
    args = parser.parse_args(argv)
    try:
        # The sizes are not checked here, since remaking the record is the mend.
        # The offset tables are not read either, as the referral study
        # replaces them, and a whole run replaces the coupling too.
        whole = not args.only
        previous = sizing.read_record(RECORD, drawn={}, offset=False, coupling=not whole)
        values = study_sizing(previous, coupling=not whole)
        if args.only:
            header, sizes, tables = partial_record(previous, args.schematic)
            write_decks(values, (REFERRAL,))
        else:
            header = {"command": "make resize",
                      "status": "estimate" if args.schematic else "measured"}
            write_decks(values, STUDIES)
            sizes = sizing.drawn_sizes()

            # The settle study's bench capacitor follows the column's C_GBL
            def redeck(table):
                write_decks(study_sizing({**previous, "capacitance": table}, coupling=False),
                            ("segment_study",))

            column = None if args.schematic else measure_column
            tables = collect(previous["capacitance"], schematic=args.schematic, column=column,
                             redeck=redeck)

            # The referral deck's common mode follows the swing that the new
            # tables predict
            write_decks(study_sizing({**previous, **tables}), (REFERRAL,))
        note = estimate_note(True) if header["status"] == "estimate" else ""
        record = {
            "record": {"command": header["command"], "date": datetime.date.today().isoformat(),
                       "status": header["status"]},
            "sizes": sizes,
            "offset": referral(note=note),
            "offset_beta": dict(OFFSET_BETA),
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
