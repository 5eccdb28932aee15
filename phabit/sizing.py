# ---------------------------------------------------------------------------
# sizing.py   sizing rules applied to the characterisation record
# ---------------------------------------------------------------------------
import dataclasses
import datetime
import json
import math
import os
import sys
import tomllib
from pathlib import Path

from phabit import kit
from phabit.cells import (bitcell, input_pair, latch_pair, precharge, precharge_gbl, sense_amp,
                          transfer_gate, write_driver)
from phabit.chargeshare import Pair, diff_swing, offset_sigma, pair_sigma

VDD = 0.9

# Budgets
PRECHARGE_NS  = 1.0
GWL_WINDOW_NS = 1.0
WRITE_NS      = 2.0
WL_MARGIN     = 1.25
SAE_MARGIN    = 1.25
OFFSET_MV     = 8.0

# Rounding and tolerances
TIME_STEP_NS   = 0.001
SAE_STEP_NS    = 0.01
WIDTH_STEP     = 0.001
SIZE_TOLERANCE = 1e-9
LEAST_SAMPLES  = 100

STATUSES      = ("measured", "estimate")
CORNERS       = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CROSSINGS     = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")
WRITE_CORNERS = ("ss_cold", "sf_cold", "sf_hot")
OFFSET_CORNER = "tt"

CELLS = {
    "bitcell":       bitcell,
    "precharge":     precharge,
    "precharge_gbl": precharge_gbl,
    "transfer_gate": transfer_gate,
    "write_driver":  write_driver,
    "input_pair":    input_pair,
    "latch_pair":    latch_pair,
    "sense_amp":     sense_amp,
}

# The sense amplifier's sizes belong to the referral study alone
SENSE_CELLS = ("input_pair", "latch_pair", "sense_amp")

# Record layout
RECORD_KEYS      = ("command", "date", "status")
CAPACITANCE_KEYS = ("c_lbl_ff", "c_gbl_segment_ff", "c_gbl_precharge_ff", "c_gbl_driver_ff",
                    "c_gbl_rest_ff")
CAPACITANCE_TEXT = ("run", "rest")
GAIN_KEYS        = ("input_pair_gain", "latch_n_gain", "latch_p_gain")
BETA_KEYS        = ("input_vov_v", "latch_vov_v")

# Coupling between GBL and GBLX and the local difference at GWL rise, which
# make resize measures in the same run that reads the record's other tables
COUPLING_KEYS = ("c_c_segment_ff", "c_c_precharge_ff", "c_c_driver_ff", "c_c_ff")
COUPLING_TEXT = ("coupling",)
SETTLE_DV_KEY = "dv_l0_mv"

STUDIES = {
    "discharge": (CORNERS, ("worst_ns",)),
    "settle":    (CORNERS, ("share_ns", "lbl_precharge_ns", "gbl_precharge_ns")),
    "write":     (WRITE_CORNERS, ("write_ns",)),
    "offset":    (CORNERS, GAIN_KEYS),
}
OFFSET_TABLES = ("offset", "offset_beta")
TABLES = ("record", "sizes", "capacitance", "offset", "offset_beta", "discharge", "settle", "write")
NESTED = ("sizes", "offset", "discharge", "settle", "write")

# sizing.json layout
REQUIRED_FIELDS = {
    "precharge":     ("width",),
    "precharge_gbl": ("width",),
    "transfer_gate": ("n_width", "p_width"),
    "write_driver":  ("width",),
    "input_pair":    ("gate_area_um2",),
}
SIZING_FIELDS = {
    "capacitance": ("c_lbl_ff", "c_gbl_ff", "c_gbl_bench_ff", "c_c_ff", "c_c_bench_ff"),
    "timing":      ("precharge_ns", "write_ns", "wl_pulse_ns", "gwl_window_ns", "sae_delay_ns"),
}
SLOWEST_FIELDS = ("discharge", "share", "lbl_precharge", "gbl_precharge", "write")


class SizingError(Exception):
    pass


def cell_sizes(cell):
    sizes = dataclasses.asdict(cell)
    sizes.pop("name", None)
    return sizes


def drawn_sizes():
    return {name: cell_sizes(module.DEFAULT) for name, module in CELLS.items()}


def round_up(value, step):
    # The quotient is rounded first so that 0.7125 / 0.001 does not land
    # a hair above 712.5 and take the next step.
    return round(math.ceil(round(value / step, 6)) * step, 6)


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------

def _table(data, key, label):
    if key not in data:
        raise SizingError(f"lacks [{label}]")
    value = data[key]
    if not isinstance(value, dict):
        raise SizingError(f"[{label}] is not a table")
    return value


def _number(table, key, where):
    if key not in table:
        raise SizingError(f"{where} lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where} {key} = {value!r} is not a positive finite number")
    return value


def _count(table, key, where):
    value = _number(table, key, where)
    if not isinstance(value, int):
        raise SizingError(f"{where} {key} = {value!r} is not a whole number")
    return value


def _text(table, key, where):
    if key not in table:
        raise SizingError(f"{where} lacks {key}")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise SizingError(f"{where} {key} = {value!r} is not a non-empty string")
    return value


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def check_record(record, offset=True, coupling=True):
    # offset=False leaves out the offset tables and the sense amplifier's
    # sizes, and coupling=False the coupling and the local difference,
    # which make resize reads this way because it replaces them.
    header = _table(record, "record", "record")
    for key in RECORD_KEYS:
        _text(header, key, "[record]")
    try:
        datetime.date.fromisoformat(header["date"])
    except ValueError:
        raise SizingError(f"[record] date = {header['date']!r} is not a YYYY-MM-DD date") from None
    if header["status"] not in STATUSES:
        raise SizingError(f"[record] status = {header['status']!r} is neither "
                          f"{STATUSES[0]!r} nor {STATUSES[1]!r}")

    # sizes
    sizes = _table(record, "sizes", "sizes")
    for name, module in CELLS.items():
        if name in SENSE_CELLS and not offset:
            continue
        table = _table(sizes, name, f"sizes.{name}")
        for field in cell_sizes(module.DEFAULT):
            _number(table, field, f"[sizes.{name}]")

    # capacitance
    capacitance = _table(record, "capacitance", "capacitance")
    for key in CAPACITANCE_KEYS:
        _number(capacitance, key, "[capacitance]")
    for key in CAPACITANCE_TEXT:
        _text(capacitance, key, "[capacitance]")
    if coupling:
        for key in COUPLING_KEYS:
            _number(capacitance, key, "[capacitance]")
        for key in COUPLING_TEXT:
            _text(capacitance, key, "[capacitance]")

    # current-factor term of the offset model
    if offset:
        beta = _table(record, "offset_beta", "offset_beta")
        for key in BETA_KEYS:
            _number(beta, key, "[offset_beta]")
        _text(beta, "run", "[offset_beta]")

    # corner tables
    for study, (needed, keys) in STUDIES.items():
        if study == "offset" and not offset:
            continue
        tables = _table(record, study, study)
        missing = [corner for corner in needed if corner not in tables]
        if missing:
            raise SizingError(f"[{study}] lacks the corner(s) {', '.join(missing)}")
        for corner in tables:
            if corner not in CORNERS + CROSSINGS:
                raise SizingError(f"[{study}.{corner}] is not a known corner "
                                  f"({', '.join(CORNERS + CROSSINGS)})")
            where = f"[{study}.{corner}]"
            table = _table(tables, corner, f"{study}.{corner}")
            for key in keys:
                _number(table, key, where)
            if study == "settle" and coupling:
                _number(table, SETTLE_DV_KEY, where)
            _text(table, "run", where)
            if study == "discharge":
                _check_crossings(table, corner, where)
    if header["status"] == "estimate":
        _check_estimates(record, offset, coupling)


def _check_estimates(record, offset=True, coupling=True):
    runs = [("[capacitance] run", record["capacitance"]["run"]),
            ("[capacitance] rest", record["capacitance"]["rest"])]
    if coupling:
        runs.append(("[capacitance] coupling", record["capacitance"]["coupling"]))
    if offset:
        runs.append(("[offset_beta] run", record["offset_beta"]["run"]))
    for study in STUDIES:
        if study == "offset" and not offset:
            continue
        runs += [(f"[{study}.{corner}] run", table["run"]) for corner, table in record[study].items()]
    for where, run in runs:
        if not run.startswith("estimate"):
            raise SizingError(f"{where} = {run!r} does not say it is an estimate, "
                              "though the record's status is 'estimate'")


def _check_crossings(table, corner, where):
    samples = _count(table, "samples", where)
    crossed = _count(table, "crossed", where)
    if samples < LEAST_SAMPLES:
        raise SizingError(f"{where} holds {samples} samples, "
                          f"fewer than the {LEAST_SAMPLES} required")
    if crossed > samples:
        raise SizingError(f"{where} has {crossed} samples crossed of {samples} run")
    if crossed < samples:
        raise SizingError(f"{where} {samples - crossed} of {samples} samples never crossed at "
                          f"{corner}, so its worst_ns is not the worst; rerun the discharge study "
                          "with the word line held open longer")


def check_sizes(record, drawn=None, offset=True):
    drawn = drawn_sizes() if drawn is None else drawn
    for name, fields in drawn.items():
        if name in SENSE_CELLS and not offset:
            continue
        recorded = record["sizes"][name]
        for field in sorted(set(fields) | set(recorded)):
            if field not in fields:
                raise SizingError(f"[sizes.{name}] holds {field}, which the {name} cell does not "
                                  "have; remake the record with make resize")
            if abs(recorded[field] - fields[field]) > SIZE_TOLERANCE:
                raise SizingError(f"[sizes.{name}] {field} = {recorded[field]} but the drawn "
                                  f"{name} has {fields[field]}; the record was measured with "
                                  "other sizes, remake it with make resize")


def read_record(path, drawn=None, offset=True, coupling=True):
    path = Path(path)
    try:
        with open(path, "rb") as f:
            record = tomllib.load(f)
    except FileNotFoundError:
        raise SizingError(f"{path}: no such record, write it with make resize") from None
    except OSError as e:
        raise SizingError(f"{path}: cannot read ({e.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise SizingError(f"{path}: not valid TOML ({e})") from None
    try:
        check_record(record, offset, coupling)
        check_sizes(record, drawn, offset)
    except SizingError as e:
        raise SizingError(f"{path}: {e}") from None
    return record


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def slowest(tables, key):
    corner = max(tables, key=lambda name: tables[name][key])
    return corner, tables[corner][key]


def required_width(recorded_width, slowest_ns, budget_ns):
    # The on-resistance falls as 1/W, so the settle time scales with it.
    # The device's own junction load, which also grows with W, is neglected.
    return recorded_width * slowest_ns / budget_ns


def check_width(cell, field, drawn, required, reason):
    if drawn < required - SIZE_TOLERANCE:
        raise SizingError(f"{cell} {field} is drawn at {drawn:.6g} um but {required:.6g} um is "
                          f"required ({reason}); widen the device and run make resize")


def width_rule(cell, fields, recorded, drawn, tables, key, budget_ns, what):
    corner, time_ns = slowest(tables, key)
    required = {}
    for field in fields:
        required[field] = required_width(recorded[field], time_ns, budget_ns)
        reason = f"{what} takes {time_ns} ns at {corner} against {budget_ns} ns"
        check_width(cell, field, drawn[field], required[field], reason)
    return {field: round_up(width, WIDTH_STEP) for field, width in required.items()}, corner


def transfer_gate_rule(record, drawn):
    return width_rule("transfer_gate", ("n_width", "p_width"), record["sizes"]["transfer_gate"],
                      drawn["transfer_gate"], record["settle"], "share_ns", GWL_WINDOW_NS,
                      "the share")


def lbl_precharge_rule(record, drawn):
    return width_rule("precharge", ("width",), record["sizes"]["precharge"], drawn["precharge"],
                      record["settle"], "lbl_precharge_ns", PRECHARGE_NS, "the LBL precharge")


def gbl_precharge_rule(record, drawn):
    return width_rule("precharge_gbl", ("width",), record["sizes"]["precharge_gbl"],
                      drawn["precharge_gbl"], record["settle"], "gbl_precharge_ns", PRECHARGE_NS,
                      "the GBL precharge")


def write_driver_rule(record, drawn):
    return width_rule("write_driver", ("width",), record["sizes"]["write_driver"],
                      drawn["write_driver"], record["write"], "write_ns", WRITE_NS, "the write")


def wl_pulse_rule(record):
    corner, worst_ns = slowest(record["discharge"], "worst_ns")
    return round_up(WL_MARGIN * worst_ns, TIME_STEP_NS), corner


def sae_delay_rule(record):
    # SAE waits 1.25 times the settle time, since at the settle time itself
    # 4 mV of the swing was still to come at ss_cold.
    corner, share_ns = slowest(record["settle"], "share_ns")
    delay_ns = round_up(SAE_MARGIN * share_ns, SAE_STEP_NS)
    if delay_ns >= GWL_WINDOW_NS:
        raise SizingError(f"the SAE delay of {delay_ns} ns ({SAE_MARGIN} x the share's "
                          f"{share_ns} ns at {corner}) does not fall inside the GWL window of "
                          f"{GWL_WINDOW_NS} ns; widen the transfer gate and run make resize")
    return delay_ns, corner


def sense_sizes():
    pair, latch = input_pair.DEFAULT, latch_pair.DEFAULT
    return {
        "input_pair": {"width": input_pair.FINGERS * pair.finger_width, "length": pair.length},
        "latch_n":    {"width": latch.n_width, "length": latch.length},
        "latch_p":    {"width": latch.p_width, "length": latch.length},
    }


def offset_terms(record, sense, mismatch, corner=OFFSET_CORNER):
    gains, beta = record["offset"][corner], record["offset_beta"]

    def pair(device, part, vov):
        return Pair(mismatch[device], sense[part]["width"], sense[part]["length"], beta[vov])

    return (
        (pair("nmos", "input_pair", "input_vov_v"), gains["input_pair_gain"]),
        (pair("nmos", "latch_n", "latch_vov_v"), gains["latch_n_gain"]),
        (pair("pmos", "latch_p", "latch_vov_v"), gains["latch_p_gain"]),
    )


def offset_rule(record, sense, mismatch):
    # sigma_os^2 = sum (g_k sigma_k)^2 over the input pair and the latch, with
    # the referral gains g_k measured at tt. The input pair's term falls as
    # 1 / (W * L), so its least area is found directly.
    (input_term, input_gain), *latch = offset_terms(record, sense, mismatch)
    target = OFFSET_MV / 1000
    latch_part = math.sqrt(sum((gain * pair_sigma(pair)) ** 2 for pair, gain in latch))
    if latch_part >= target:
        raise SizingError(f"the latch alone gives {1000 * latch_part:.2f} mV of offset sigma at "
                          f"{OFFSET_CORNER} against {OFFSET_MV} mV; enlarge the latch pair")
    unit = dataclasses.replace(input_term, w=1.0, l=1.0)
    required = (input_gain * pair_sigma(unit)) ** 2 / (target ** 2 - latch_part ** 2)
    pair = sense["input_pair"]
    drawn = pair["width"] * pair["length"]
    if drawn < required - SIZE_TOLERANCE:
        raise SizingError(f"input_pair gate area is drawn at {drawn:.6g} um2 but {required:.6g} "
                          f"um2 is required (offset sigma at most {OFFSET_MV} mV at "
                          f"{OFFSET_CORNER}); widen or lengthen the pair")
    sigma = offset_sigma([(input_term, input_gain)] + latch)
    return round_up(required, WIDTH_STEP), round(1000 * sigma, 3)


def capacitance_rule(record):
    # The segment bench holds one segment, the GBL trio and the write
    # driver beside its bench capacitor, so its coupling is theirs alone.
    c = record["capacitance"]
    beside = c["c_gbl_segment_ff"] + c["c_gbl_precharge_ff"] + c["c_gbl_driver_ff"]
    c_gbl = c["c_gbl_segment_ff"] + beside + c["c_gbl_rest_ff"]
    rule = {
        "c_lbl_ff":       c["c_lbl_ff"],
        "c_gbl_ff":       round(c_gbl, 6),
        "c_gbl_bench_ff": round(c_gbl - beside, 6),
    }
    if "c_c_ff" in c:
        rule["c_c_ff"] = c["c_c_ff"]
        rule["c_c_bench_ff"] = round(c["c_c_segment_ff"] + c["c_c_precharge_ff"]
                                     + c["c_c_driver_ff"], 6)
    return rule


def swing_rule(capacitance, dv_l0_mv, coupling="c_c_ff"):
    # differential swing at sense, in mV
    return round(diff_swing(dv_l0_mv, capacitance["c_lbl_ff"], capacitance["c_gbl_ff"],
                            capacitance[coupling]), 2)


def swing_corners(record, capacitance):
    return {corner: swing_rule(capacitance, record["settle"][corner][SETTLE_DV_KEY])
            for corner in CORNERS}


def size(record, drawn=None, sense=None, mismatch=None):
    drawn = drawn_sizes() if drawn is None else drawn
    sense = sense_sizes() if sense is None else sense
    mismatch = kit.mismatch() if mismatch is None else mismatch
    required = {}
    slow = {}
    area, sigma_mv = offset_rule(record, sense, mismatch)
    required["input_pair"] = {"gate_area_um2": area}
    required["transfer_gate"], slow["share"] = transfer_gate_rule(record, drawn)
    required["precharge"], slow["lbl_precharge"] = lbl_precharge_rule(record, drawn)
    required["precharge_gbl"], slow["gbl_precharge"] = gbl_precharge_rule(record, drawn)
    required["write_driver"], slow["write"] = write_driver_rule(record, drawn)
    wl_pulse_ns, slow["discharge"] = wl_pulse_rule(record)
    sae_delay_ns, _ = sae_delay_rule(record)
    capacitance = capacitance_rule(record)
    swings = swing_corners(record, capacitance)
    return {
        "status":   record["record"]["status"],
        "cells":    drawn,
        "required": {name: required[name] for name in REQUIRED_FIELDS},
        "capacitance": capacitance,
        "timing": {
            "precharge_ns":  PRECHARGE_NS,
            "write_ns":      WRITE_NS,
            "wl_pulse_ns":   wl_pulse_ns,
            "gwl_window_ns": GWL_WINDOW_NS,
            "sae_delay_ns":  sae_delay_ns,
        },
        "predicted": {
            "swing_mv":        swings[OFFSET_CORNER],
            "swing_corners":   swings,
            "offset_sigma_mv": sigma_mv,
            "slowest":         {name: slow[name] for name in SLOWEST_FIELDS},
        },
    }


def summary(record, sizing):
    cells, required = sizing["cells"], sizing["required"]
    slow, timing = sizing["predicted"]["slowest"], sizing["timing"]
    settle, write, discharge = record["settle"], record["write"], record["discharge"]
    c = sizing["capacitance"]

    def widths(cell):
        return ", ".join(f"{field} {cells[cell][field]:.3f} um drawn, {width:.3f} um required"
                         for field, width in required[cell].items())

    return [
        f"status         {sizing['status']}",
        f"transfer gate  {widths('transfer_gate')} "
        f"(share {settle[slow['share']]['share_ns']} ns at {slow['share']})",
        f"LBL precharge  {widths('precharge')} "
        f"({settle[slow['lbl_precharge']]['lbl_precharge_ns']} ns at {slow['lbl_precharge']})",
        f"GBL precharge  {widths('precharge_gbl')} "
        f"({settle[slow['gbl_precharge']]['gbl_precharge_ns']} ns at {slow['gbl_precharge']})",
        f"write driver   {widths('write_driver')} "
        f"(write {write[slow['write']]['write_ns']} ns at {slow['write']})",
        f"WL pulse       {timing['wl_pulse_ns']} ns "
        f"({WL_MARGIN} x {discharge[slow['discharge']]['worst_ns']} ns at {slow['discharge']})",
        f"SAE delay      {timing['sae_delay_ns']} ns after GWL "
        f"({SAE_MARGIN} x share {settle[slow['share']]['share_ns']} ns at {slow['share']})",
        f"input pair     {required['input_pair']['gate_area_um2']:.3f} um2 of gate a device "
        f"required (offset sigma {sizing['predicted']['offset_sigma_mv']} mV at tt)",
        f"swing          {sizing['predicted']['swing_mv']} mV at {OFFSET_CORNER}, "
        f"{min(sizing['predicted']['swing_corners'].values())} mV least over the corners "
        f"(C_LBL {c['c_lbl_ff']} fF, C_GBL {c['c_gbl_ff']} fF, C_c {c['c_c_ff']} fF, "
        f"bench {c['c_gbl_bench_ff']} fF)",
    ]


# ---------------------------------------------------------------------------
# sizing.json
# ---------------------------------------------------------------------------

def check_sizing(data, drawn=None):
    if not isinstance(data, dict):
        raise SizingError("is not a JSON object")
    if data.get("status") not in STATUSES:
        raise SizingError(f"status = {data.get('status')!r} is neither "
                          f"{STATUSES[0]!r} nor {STATUSES[1]!r}")
    cells = _table(data, "cells", "cells")
    for name, module in CELLS.items():
        table = _table(cells, name, f"cells.{name}")
        for field in cell_sizes(module.DEFAULT):
            _number(table, field, f"cells.{name}")
    required = _table(data, "required", "required")
    for name, fields in REQUIRED_FIELDS.items():
        table = _table(required, name, f"required.{name}")
        for field in fields:
            _number(table, field, f"required.{name}")
    for group, fields in SIZING_FIELDS.items():
        table = _table(data, group, group)
        for field in fields:
            _number(table, field, group)
    predicted = _table(data, "predicted", "predicted")
    _number(predicted, "swing_mv", "predicted")
    swings = _table(predicted, "swing_corners", "predicted.swing_corners")
    for corner in CORNERS:
        _number(swings, corner, "predicted.swing_corners")
    _number(predicted, "offset_sigma_mv", "predicted")
    slow = _table(predicted, "slowest", "predicted.slowest")
    for field in SLOWEST_FIELDS:
        if slow.get(field) not in CORNERS + CROSSINGS:
            raise SizingError(f"predicted.slowest.{field} = {slow.get(field)!r} is not a corner")

    # A sizing.json older than the cells would draw stale sizes.
    drawn = drawn_sizes() if drawn is None else drawn
    for name, fields in drawn.items():
        if cells[name] != fields:
            raise SizingError(f"cells.{name} differs from the drawn {name}; "
                              "remake it from the record")


def load(path, drawn=None):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: no such file, write it with "
                          f"python -m phabit.sizing phabit/characterisation.toml {path}") from None
    except (OSError, UnicodeDecodeError) as e:
        raise SizingError(f"{path}: cannot read ({e})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise SizingError(f"{path}: not valid JSON ({e})") from None
    try:
        check_sizing(data, drawn)
    except SizingError as e:
        raise SizingError(f"{path}: {e}") from None
    return data


# ---------------------------------------------------------------------------
# Record writer
# ---------------------------------------------------------------------------

def _toml_value(value, where):
    if isinstance(value, str):
        if any(ord(char) < 0x20 or ord(char) == 0x7F for char in value):
            raise SizingError(f"{where} holds a control character")
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} = {value!r} cannot be written")
    if not math.isfinite(value):
        raise SizingError(f"{where} = {value!r} is not finite")
    return repr(value)


def _toml_table(header, table):
    if not isinstance(table, dict):
        raise SizingError(f"[{header}] is not a table")
    lines = [f"[{header}]"]
    width = max((len(key) for key in table), default=0)
    for key, value in table.items():
        lines.append(f"{key:<{width}} = {_toml_value(value, f'[{header}] {key}')}")
    return lines + [""]


LABELS = {
    "record":      "Record",
    "sizes":       "Device sizes the runs were made with (um)",
    "capacitance": "Capacitance (fF)",
    "offset":      "Sense-amplifier referral gains, threshold rise on the OUTP side, schematic",
    "offset_beta": "Overdrives of the offset model's current-factor term",
    "discharge":   "LBL full discharge, word line held open",
    "settle":      "Share and precharge settling after a write",
    "write":       "Write",
}


def render_record(name, data):
    unknown = [key for key in data if key not in TABLES]
    if unknown:
        raise SizingError(f"record data holds unknown table(s) {', '.join(unknown)}")
    rule = "# " + "-" * 75
    lines = [
        rule,
        f"# {name}   characterisation record read by the sizing rules",
        rule,
        "# Generated by `make resize` from the runs that each table names. It is",
        "# not to be edited but remade.",
    ]
    if data.get("record", {}).get("status") == "estimate":
        lines.append("# This version holds estimates, and each run string says what it rests on.")
    lines.append("")
    for key in TABLES:
        if key not in data:
            continue
        lines.append(f"# {LABELS[key]}")
        if key in NESTED:
            if not isinstance(data[key], dict):
                raise SizingError(f"[{key}] is not a table")
            for sub, table in data[key].items():
                lines += _toml_table(f"{key}.{sub}", table)
        else:
            lines += _toml_table(key, data[key])
    return "\n".join(lines[:-1]) + "\n"


def write_record(path, data):
    path = Path(path)
    text = render_record(path.name, data)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: python -m phabit.sizing RECORD OUT_JSON", file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        record = read_record(argv[0])
        sizing = size(record)
    except SizingError as e:
        # A failed run leaves no sizing.json, so no generator reads an old one.
        out.unlink(missing_ok=True)
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(json.dumps(sizing, indent=2) + "\n")
    os.replace(partial, out)
    for line in summary(record, sizing):
        print(f"sizing: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
