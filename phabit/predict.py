# ---------------------------------------------------------------------------
# predict.py   extracted column capacitances against the sizing record
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from phabit import benchdecks, kit, sizing, spicerun
from phabit.chargeshare import diff_swing
from phabit.netlist import ROOT, environment

CONFIG    = "signoff/column.toml"
CELLS     = ("column", "column_upper")
EXTRACTED = ROOT / "build" / "extracted"
WORK      = ROOT / "build" / "predict"
RECORD    = ROOT / "phabit" / "characterisation.toml"
DECK      = ROOT / "benches" / "column_capacitance.sp.j2"
JOBS      = int(os.environ.get("PREDICT_JOBS", "3"))

# Limits. The three capacitances may each lie 10% off, which alone would
# let the predicted swing drift by 16%, so the swing that they give is
# held within 3% of the record's as well.
TOLERANCE       = 0.10
PLACEMENT_MATCH = 0.02
SWING_MATCH     = 0.03

# Study conditions, those of the record's capacitance study except the
# step limit. On the extracted column 10 ps gave C_LBL and C_GBL within
# 0.01% of the study's 2 ps at a third to a half of the CPU time.
PROCESS       = "tt"
TEMP          = 27
GBL_SWING_V   = 0.4
STEP_PS       = 10
CAL_FF        = 10.0
CAL_TOLERANCE = 0.01

EXTRACT_TIMEOUT_S = 600
SEGMENTS          = 2
ROWS              = 8
NMOS              = "sg13_lv_nmos"
MODELS            = (NMOS, "sg13_lv_pmos")


class PredictError(Exception):
    pass


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    model:  str


@dataclass
class Netlist:
    path:    Path
    name:    str
    ports:   list
    devices: list
    joins:   list
    text:    str


def read_netlist(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PredictError(f"{path}: no such netlist, run signoff extract {CONFIG} "
                           f"{path.stem}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: cannot read ({error})") from None
    return parse_netlist(text, path)


def parse_netlist(text, path):
    # continuation lines joined first, each keeping its first line number
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise PredictError(f"{path}:{number}: continuation with nothing before it")
            statements[-1][1].extend(" ".join(words)[1:].split())
            continue
        statements.append((number, words))

    name, ports, devices, joins, ends = None, [], [], [], 0
    for number, words in statements:
        key = words[0].lower()
        where = f"{path}:{number}"
        if key == ".subckt":
            if name is not None:
                raise PredictError(f"{where}: a second .subckt; a flat netlist holds one")
            if len(words) < 3:
                raise PredictError(f"{where}: .subckt without ports")
            name, ports = words[1], words[2:]
        elif key == ".ends":
            ends += 1
        elif name is None or ends:
            raise PredictError(f"{where}: {words[0]} outside the subcircuit")
        elif key.startswith("x"):
            if len(words) < 6 or words[5] not in MODELS:
                raise PredictError(f"{where}: unparsed device line, expected "
                                   f"'X D G S B {' or '.join(MODELS)} ...': {' '.join(words)}")
            devices.append(Device(words[0], words[1], words[2], words[3], words[5]))
        elif key.startswith("r"):
            if len(words) < 4:
                raise PredictError(f"{where}: unparsed resistor line: {' '.join(words)}")
            joins.append((words[1], words[2]))
        elif key.startswith("c"):
            if len(words) < 4:
                raise PredictError(f"{where}: unparsed capacitor line: {' '.join(words)}")
        else:
            raise PredictError(f"{where}: unparsed line: {' '.join(words)}")
    if name is None:
        raise PredictError(f"{path}: no .subckt line")
    if ends != 1:
        raise PredictError(f"{path}: {ends} .ends lines, expected one")
    if not devices:
        raise PredictError(f"{path}: no devices")
    return Netlist(path, name, ports, devices, joins, text)


class Nodes:
    """Nets joined by the extraction's resistors, one node each."""

    def __init__(self, joins):
        self.parent = {}
        for a, b in joins:
            self.parent[self.find(a)] = self.find(b)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def name(self, root):
        # the shortest of its nets, the trunk where the extraction named one
        members = [net for net in self.parent if self.find(net) == root]
        return min(members, key=lambda net: (len(net), net))


# ---------------------------------------------------------------------------
# Local bitlines
# ---------------------------------------------------------------------------
# LBL is not a port of the column. Each local line is found as the far side
# of the NMOS pass device that GWL of its segment opens onto the global
# line, and it must meet one access device of each of the segment's rows.

def local_lines(netlist):
    missing = [port for port in ["GBL", "GBLX"] + [f"GWL{k}" for k in range(SEGMENTS)]
               + [f"WL{r}" for r in range(SEGMENTS * ROWS)] if port not in netlist.ports]
    if missing:
        raise PredictError(f"{netlist.path}: {netlist.name} has no port {', '.join(missing)}")
    nodes = Nodes(netlist.joins)
    node = nodes.find
    found = {}
    for k in range(SEGMENTS):
        gwl = node(f"GWL{k}")
        rows = {node(f"WL{r}"): f"WL{r}" for r in range(k * ROWS, (k + 1) * ROWS)}
        for line, global_line in (("LBL", "GBL"), ("LBLX", "GBLX")):
            where = f"{netlist.path}: {line} of segment {k}"
            shared = node(global_line)
            far = set()
            for device in netlist.devices:
                ends = {node(device.drain), node(device.source)}
                if device.model == NMOS and node(device.gate) == gwl and shared in ends:
                    far |= ends - {shared}
            if len(far) != 1:
                raise PredictError(f"{where}: GWL{k} opens {len(far)} nets onto {global_line}, "
                                   "expected one")
            (lbl,) = far
            met = sorted(rows[node(device.gate)] for device in netlist.devices
                         if device.model == NMOS and node(device.gate) in rows
                         and lbl in (node(device.drain), node(device.source)))
            if met != sorted(rows.values()):
                raise PredictError(f"{where}: meets access devices on {', '.join(met) or 'no row'}, "
                                   f"expected one on each of {', '.join(sorted(rows.values()))}")
            found[f"{line}{k}"] = nodes.name(lbl)
    return found


# Left without a state, every bitcell settles at its metastable point near
# 0.44 V and may flip during a sweep, which cost one run of the extracted
# column 79 s against 2 s. Each cell is set to the segment bench's data.
def storage_nodes(netlist, lines):
    """Storage node of each access device on the local lines, and whether it is high."""
    nodes = Nodes(netlist.joins)
    node = nodes.find
    rows = {node(f"WL{r}"): r for r in range(SEGMENTS * ROWS)}
    local = {node(net): role for role, net in lines.items()}
    found = {}
    for device in netlist.devices:
        row = rows.get(node(device.gate))
        if device.model != NMOS or row is None:
            continue
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            role = local.get(node(near))
            if role is not None:
                data = benchdecks.SEGMENT_DATA[row % ROWS]
                found[nodes.name(node(far))] = bool(data) != role.startswith("LBLX")
    if len(found) != 2 * SEGMENTS * ROWS:
        raise PredictError(f"{netlist.path}: {len(found)} storage nodes on the local lines, "
                           f"expected {2 * SEGMENTS * ROWS}")
    return found


def probe_copy(netlist, lines):
    """The netlist with the local lines added to its ports."""
    extra = [net for net in lines.values() if net not in netlist.ports]
    header = f".subckt {netlist.name} {' '.join(netlist.ports + extra)}\n"
    out, skipping = [], False
    for line in netlist.text.splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out.append(header)
            skipping = True
        elif skipping and words and words[0].startswith("+"):
            continue
        else:
            skipping = False
            out.append(line)
    return "".join(out), netlist.ports + extra


# ---------------------------------------------------------------------------
# Study deck
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Line:
    figure: str
    port:   str
    global_line: bool
    coupling: str = ""
    other:    str = ""


# Each global line's sweep holds the other by a source of its own, whose
# charge gives the coupling between them.
LINES = (
    Line("c_lbl0_ff",  "LBL0",  False),
    Line("c_lblx0_ff", "LBLX0", False),
    Line("c_lbl1_ff",  "LBL1",  False),
    Line("c_lblx1_ff", "LBLX1", False),
    Line("c_gbl_ff",   "GBL",   True, "c_c_gbl_ff", "GBLX"),
    Line("c_gblx_ff",  "GBLX",  True, "c_c_gblx_ff", "GBL"),
)
COUPLINGS = tuple(line.coupling for line in LINES if line.coupling)
CALIBRATION = ("cal_lbl_ff", "cal_gbl_ff")

READ_STATE = {
    "PREB_G": "vdd", "SAE": "0", "WE": "0", "DIN": "0", "GBL": "vdd", "GBLX": "vdd",
    "PASS": "vdd", "PASSX": "vdd", "VDD": "vdd", "VSS": "0",
}
OUTPUTS = ("DOUT", "DOUTB")


def read_level(port):
    if re.fullmatch(r"WL\d+|GWL\d+", port):
        return "0"
    if re.fullmatch(r"PREB_L\d+", port):
        return "vdd"
    return READ_STATE.get(port)


def instance_nodes(ports, lines, swept):
    """Nodes of one column instance that sweeps one line."""
    local = {net: role for role, net in lines.items()}
    node = swept.port.lower()
    nodes = []
    for port in ports:
        role = local.get(port, port)
        if role == swept.port:
            nodes.append(node)
        elif swept.global_line and port == swept.other:
            nodes.append(f"{node}_held")
        elif role in lines:
            nodes.append("vdd")
        elif port in OUTPUTS:
            nodes.append(f"{node}_{port.lower()}")
        # DIN turns on the data device of the swept global line, as the
        # record's write driver figure was measured with its stack node on.
        elif port == "DIN" and swept.port == "GBLX":
            nodes.append("vdd")
        elif read_level(port) is not None:
            nodes.append(read_level(port))
        else:
            raise PredictError(f"column port {port} has no level in the read state")
    return nodes


def render(cell, netlist_file, ports, lines, line, stored):
    gbl_low = f"{{vdd - {GBL_SWING_V}}}"
    swept = [{"node": line.port.lower(), "figure": line.figure,
              "low": gbl_low if line.global_line else "0",
              "nodes": instance_nodes(ports, lines, line),
              "stored": sorted(stored.items()),
              "held": f"{line.port.lower()}_held" if line.coupling else "",
              "coupling": line.coupling}]
    calibration = [{"node": figure[:-3], "figure": figure} for figure in CALIBRATION]
    return environment(DECK.parent).get_template(DECK.name).render(
        corner_lib=kit.corner_lib(), process=PROCESS, temp=TEMP, vdd=sizing.VDD,
        netlist=netlist_file, cell=cell, lines=swept, calibration=calibration,
        gbl_low=gbl_low, cal_ff=CAL_FF, step_ps=STEP_PS)


def study_figures(text, where, line):
    measured = (line.figure,) + ((line.coupling,) if line.coupling else ())
    try:
        found = spicerun.figures(text, measured + CALIBRATION)
    except spicerun.SpiceError as error:
        raise PredictError(f"{where}: {error}") from None
    for figure in CALIBRATION:
        if abs(found[figure] - CAL_FF) > CAL_TOLERANCE * CAL_FF:
            raise PredictError(f"{where}: the {CAL_FF:g} fF bench capacitor of {figure} reads "
                               f"{found[figure]} fF, more than {100 * CAL_TOLERANCE:g}% off")
    for figure in measured:
        if found[figure] <= 0:
            raise PredictError(f"{where}: {figure} is {found[figure]}, not positive")
    return {figure: found[figure] for figure in measured}


def log_path(cell, line, work=WORK):
    return Path(work) / cell / line.port.lower() / "capacitance.log"


def read_log(path, line):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PredictError(f"{path}: no study log, run make predict") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PredictError(f"{path}: cannot read ({error})") from None
    return study_figures(text, path, line)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def extract(cell, config=CONFIG):
    target = EXTRACTED / f"{cell}.spice"
    target.unlink(missing_ok=True)
    env = dict(os.environ, PDK=kit.KIT)
    words = ["signoff", "extract", config, cell]
    try:
        result = subprocess.run(words, cwd=ROOT, env=env, capture_output=True, text=True,
                                timeout=EXTRACT_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PredictError(f"{' '.join(words)} did not run ({error})") from None
    if result.returncode != 0:
        raise PredictError(f"{' '.join(words)} exited with code {result.returncode}:\n"
                           f"{result.stdout}{result.stderr}")
    if not target.is_file():
        raise PredictError(f"{' '.join(words)} wrote no {target}")
    return target


def prepare(cell, work=WORK):
    """Copy of the extracted netlist with its local lines as ports, and one deck a line."""
    netlist = read_netlist(EXTRACTED / f"{cell}.spice")
    lines = local_lines(netlist)
    text, ports = probe_copy(netlist, lines)
    folder = Path(work) / cell
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}_lbl.spice"
    copy.write_text(text)
    stored = storage_nodes(netlist, lines)
    decks = {line: render(netlist.name, str(copy.resolve()), ports, lines, line, stored)
             for line in LINES}
    return decks, lines


def simulate(cell, line, deck, work=WORK):
    log = log_path(cell, line, work)
    try:
        spicerun.run(deck, log.parent, log.stem)
    except (spicerun.SpiceError, kit.KitError) as error:
        raise PredictError(f"{cell} {line.port}: {error}") from None
    return read_log(log, line)


def measure(cells=CELLS, work=WORK, config=CONFIG):
    """Extracts each placement and runs its study, one line a run."""
    for cell in cells:
        extract(cell, config)
    prepared = {cell: prepare(cell, work) for cell in cells}
    for cell, (_, lines) in prepared.items():
        print(f"predict: {cell} local lines "
              f"{', '.join(f'{role} {net}' for role, net in lines.items())}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = {cell: [pool.submit(simulate, cell, line, deck, work)
                       for line, deck in decks.items()]
                for cell, (decks, _) in prepared.items()}
        return {cell: {figure: value for run in found for figure, value in run.result().items()}
                for cell, found in runs.items()}


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def record_values(record):
    capacitance = sizing.capacitance_rule(record)
    dv_l0_mv = record["settle"][sizing.OFFSET_CORNER][sizing.SETTLE_DV_KEY]
    return {"c_lbl_ff": capacitance["c_lbl_ff"], "c_gbl_ff": capacitance["c_gbl_ff"],
            "c_c_ff": capacitance["c_c_ff"], "dv_l0_mv": dv_l0_mv,
            "swing_mv": sizing.swing_rule(capacitance, dv_l0_mv)}


LABELS = {
    "c_lbl0_ff":  "C_LBL  LBL  segment 0",
    "c_lblx0_ff": "C_LBL  LBLX segment 0",
    "c_lbl1_ff":  "C_LBL  LBL  segment 1",
    "c_lblx1_ff": "C_LBL  LBLX segment 1",
    "c_gbl_ff":   "C_GBL  GBL",
    "c_gblx_ff":  "C_GBL  GBLX",
    "c_c_gbl_ff":  "C_c    GBL swept",
    "c_c_gblx_ff": "C_c    GBLX swept",
}

# Each read shares one local line with the global line of its side, which
# the other line follows through their coupling
READS = (("c_lbl0_ff", "c_gbl_ff", "c_c_gbl_ff"), ("c_lblx0_ff", "c_gblx_ff", "c_c_gblx_ff"),
         ("c_lbl1_ff", "c_gbl_ff", "c_c_gbl_ff"), ("c_lblx1_ff", "c_gblx_ff", "c_c_gblx_ff"))


def reference(recorded, figure):
    if figure in COUPLINGS:
        return recorded["c_c_ff"]
    if figure in ("c_gbl_ff", "c_gblx_ff"):
        return recorded["c_gbl_ff"]
    return recorded["c_lbl_ff"]


def against(value, wanted, limit):
    """Per cent off the wanted value, and past the limit which way, else None."""
    off = 100 * (value / wanted - 1)
    way = None if abs(off) <= limit else "above" if off > 0 else "below"
    return off, way


def judge(recorded, measured):
    """Report lines and failures of the measured totals against the record.

    measured maps each placement to its figures.
    """
    report, failures = [], []
    limit = 100 * TOLERANCE
    figures = [line.figure for line in LINES] + list(COUPLINGS)
    for cell, found in measured.items():
        for figure in figures:
            value, wanted = found[figure], reference(recorded, figure)
            off, way = against(value, wanted, limit)
            report.append(f"{cell:<13} {LABELS[figure]:<22} {value:7.3f} fF  record "
                          f"{wanted:7.3f} fF  {off:+6.1f}%  margin {limit - abs(off):5.1f}% "
                          f"of {limit:g}%")
            if way:
                failures.append(f"{cell}: {LABELS[figure].split()[0]} on "
                                f"{' '.join(LABELS[figure].split()[1:])} is {value:.3f} fF, "
                                f"{abs(off):.1f}% {way} the record's {wanted:.3f} fF, "
                                f"more than {limit:g}%")

        # differential swing of the least read at the record's local difference
        swing = min(diff_swing(recorded["dv_l0_mv"], found[local], found[shared], found[coupling])
                    for local, shared, coupling in READS)
        match = 100 * SWING_MATCH
        off, way = against(swing, recorded["swing_mv"], match)
        report.append(f"{cell:<13} {'swing, least read':<22} {swing:7.1f} mV  record "
                      f"{recorded['swing_mv']:7.1f} mV  {off:+6.1f}%  margin "
                      f"{match - abs(off):5.1f}% of {match:g}%")
        if way:
            failures.append(f"{cell}: the least read's swing is {swing:.1f} mV at the measured "
                            f"capacitances, {abs(off):.1f}% {way} the record's "
                            f"{recorded['swing_mv']:.1f} mV, more than {match:g}%")

    # placements
    cells = list(measured)
    match = 100 * PLACEMENT_MATCH
    for line in (line for line in LINES if line.global_line):
        for figure in (line.figure, line.coupling):
            values = [measured[cell][figure] for cell in cells]
            apart = 100 * (max(values) - min(values)) / min(values)
            report.append(f"{'placements':<13} {LABELS[figure]:<22} "
                          f"{', '.join(f'{cell} {v:.3f} fF' for cell, v in zip(cells, values))}  "
                          f"{apart:.2f}% apart  margin {match - apart:.2f}% of {match:g}%")
            if apart > match:
                failures.append(f"{LABELS[figure].split()[0]} on {line.port} "
                                f"{'' if figure == line.figure else 'swept '}differs by "
                                f"{apart:.2f}% between {' and '.join(cells)}, more than {match:g}%")
    return report, failures


def timing_rules(path=RECORD):
    """sizing.py's rules on the record, with their summary."""
    try:
        record = sizing.read_record(path)
    except sizing.SizingError as error:
        return None, [], [f"timing rules: {error}"]
    try:
        result = sizing.size(record)
        benchdecks.segment_timing(result, study=False)
    except (sizing.SizingError, benchdecks.BenchError, kit.KitError) as error:
        return record, [], [f"timing rules: {error}"]
    return record, sizing.summary(record, result), []


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    start = time.monotonic()
    record, summary, failures = timing_rules(RECORD)
    for line in summary:
        print(f"predict: {line}")
    # A record measured with other sizes still holds totals to compare
    if record is None:
        try:
            record = sizing.read_record(RECORD, drawn={})
        except sizing.SizingError as error:
            print(f"predict: {error}", file=sys.stderr)
            return 1
    recorded = record_values(record)

    try:
        measured = measure()
    except PredictError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1

    report, more = judge(recorded, measured)
    for line in report:
        print(f"predict: {line}")
    failures += more
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"predict: {time.monotonic() - start:.1f} s wall, "
          f"{used.ru_utime + used.ru_stime:.1f} s CPU in extraction and ngspice")
    for failure in failures:
        print(f"predict: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print("predict: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
