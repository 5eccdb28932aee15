# ---------------------------------------------------------------------------
# layoutcheck.py   guard rings, dummy gates and kit rules on GDS
# ---------------------------------------------------------------------------
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from phabit import kitrules
from phabit.cells import CELLS

# GDS layers as Magic writes them
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METAL1  = (8, 0)
TEXT    = 25

# Conductors from the gate up, each joined to the next
STACK = (
    ("poly",   GATPOLY),
    ("cont",   CONT),
    ("metal1", METAL1),
    ("via1",   (19, 0)),
    ("metal2", (10, 0)),
    ("via2",   (29, 0)),
    ("metal3", (30, 0)),
    ("via3",   (49, 0)),
    ("metal4", (50, 0)),
    ("via4",   (66, 0)),
    ("metal5", (67, 0)),
)
TOP_STACK = (
    ("topvia1",   (125, 0)),
    ("topmetal1", (126, 0)),
    ("topvia2",   (133, 0)),
    ("topmetal2", (134, 0)),
)
LAYERS = dict(STACK)
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
NAMES  = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
          "metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
PIN    = 2

# Layer table
# A shape on any other layer fails the read. A layer such as nSD:block or
# PWell:block would change what counts as N+ or as PWell, and a renumbered
# metal would drop out of the spacing rules unseen.
KNOWN_LAYERS = frozenset(
    [ACTIV, PSD, NWELL] + [layer for _, layer in STACK + TOP_STACK]
    + [(layer, datatype) for name, (layer, _) in STACK + TOP_STACK if name in NAMES
       for datatype in (PIN, TEXT)])

# A ring contacted at the rule pitch of 0.34 um leaves 0.18 um between
# contacts, so the 2 um limit flags about six missing contacts in a row.
CONTACT_STRETCH = 2.0
# Openings up to twice this wide are located, wider ones are reported by
# the extent of the tap or Metal1.
OPENING_SEARCH  = 0.3

GDS_HEADER = b"\x00\x06\x00\x02"
KINDS      = ("p", "n")
GUARDS     = {"nmos": "NMOS", "pmos": "PMOS"}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Ring:
    cell:   str
    kind:   str
    supply: str
    guards: tuple


@dataclass(frozen=True)
class Pair:
    cell:   str
    inputs: tuple
    tie:    str


@dataclass(frozen=True)
class Gate:
    polygon: db.Polygon
    kind:    str
    ports:   frozenset
    run:     str


# ---------------------------------------------------------------------------
# List
# ---------------------------------------------------------------------------
FIELDS = {
    "ring": {"cell": str, "kind": str, "supply": str, "guards": list},
    "pair": {"cell": str, "inputs": list, "tie": str},
}


def entry_fields(entry, table, where):
    if not isinstance(entry, dict):
        raise CheckError(f"{where}: not a table")
    fields = FIELDS[table]
    missing = sorted(set(fields) - set(entry))
    extra = sorted(set(entry) - set(fields))
    if missing:
        raise CheckError(f"{where}: no {missing[0]}")
    if extra:
        raise CheckError(f"{where}: unknown field {extra[0]}")
    for name, kind in fields.items():
        value = entry[name]
        if not isinstance(value, kind) or (kind is str and not value):
            raise CheckError(f"{where}: {name} is not a {'list' if kind is list else 'name'}")
        if kind is list and not all(isinstance(item, str) and item for item in value):
            raise CheckError(f"{where}: {name} holds something other than names")
        if kind is list and len(set(value)) != len(value):
            raise CheckError(f"{where}: {name} names one entry twice")


def read_list(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise CheckError(f"{path}: cannot read ({e})") from None
    unknown = sorted(set(table) - set(FIELDS))
    if unknown:
        raise CheckError(f"{path}: unknown table {unknown[0]}")

    cells = {}
    for name in FIELDS:
        entries = table.get(name, [])
        if not isinstance(entries, list):
            raise CheckError(f"{path}: {name} is not written as [[{name}]] tables")
        for number, entry in enumerate(entries, 1):
            where = f"{path}: {name} {number}"
            entry_fields(entry, name, where)
            checks = cells.setdefault(entry["cell"], {"rings": [], "pair": None})
            if name == "ring":
                if entry["kind"] not in KINDS:
                    raise CheckError(f"{where}: kind {entry['kind']!r} is neither p nor n")
                unknown = sorted(set(entry["guards"]) - set(GUARDS))
                if unknown:
                    raise CheckError(f"{where}: guards {unknown[0]!r} is neither nmos nor pmos")
                # Rings are told apart by kind alone, so a second ring of
                # the same kind would pass on the first one.
                if any(ring.kind == entry["kind"] for ring in checks["rings"]):
                    raise CheckError(f"{where}: {entry['cell']} has a {entry['kind']} ring listed "
                                     "already")
                checks["rings"].append(Ring(entry["cell"], entry["kind"], entry["supply"],
                                            tuple(entry["guards"])))
            else:
                if not entry["inputs"]:
                    raise CheckError(f"{where}: inputs is empty")
                if entry["tie"] in entry["inputs"]:
                    raise CheckError(f"{where}: tie {entry['tie']} is also an input")
                if checks["pair"] is not None:
                    raise CheckError(f"{where}: {entry['cell']} has a pair listed already")
                checks["pair"] = Pair(entry["cell"], tuple(entry["inputs"]), entry["tie"])
    if not cells:
        raise CheckError(f"{path}: lists no cell")
    return cells


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
def inner_point(polygon, dbu):
    # The mean of a trapezoid's corners lies inside it, which the centre of
    # a bounding box need not.
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    points = list(piece.each_point_hull())
    return db.DPoint(sum(p.x for p in points) * dbu / len(points),
                     sum(p.y for p in points) * dbu / len(points))


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def poly_run(gate, field):
    # Poly leaves a gate through its edges to the field, so a gate left
    # through vertical edges runs along x.
    directions = {"x" if edge.dx() == 0 else "y" for edge in (db.Edges(gate) & field).each()}
    return directions.pop() if len(directions) == 1 else ""


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


class Geometry:
    def __init__(self, name, source):
        layout = db.Layout()
        layout.dbu = source.layout().dbu
        top = layout.create_cell(name)
        top.copy_tree(source)
        top.flatten(True)
        self.name = name
        self.dbu = layout.dbu

        def region(layer):
            return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

        self.activ = region(ACTIV)
        self.poly = region(GATPOLY)
        self.cont = region(CONT)
        self.psd = region(PSD)
        self.nwell = region(NWELL)
        self.metal1 = region(METAL1)

        # nets
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.conductors = {conductor: self.netlist.make_layer(layout.layer(*layer), conductor)
                           for conductor, layer in STACK}
        for conductor in self.conductors.values():
            self.netlist.connect(conductor)
        for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
            self.netlist.connect(self.conductors[lower], self.conductors[upper])
        self.netlist.extract_netlist()

        # port texts by net
        self.ports = {}
        for metal in METALS:
            texts = db.Texts(top.begin_shapes_rec(layout.layer(LAYERS[metal][0], TEXT)))
            for text in texts.each():
                net = self.netlist.probe_net(self.conductors[metal], text.position())
                if net is not None:
                    self.ports.setdefault(net.cluster_id, set()).add(text.string)

        # gates
        field = (self.poly - self.activ).edges()
        pmos = (self.activ & self.poly).interacting(self.nwell).merged()
        nmos = (self.activ & self.poly).not_interacting(self.nwell).merged()
        self.gates = [Gate(polygon, kind, self.ports_at("poly", polygon),
                           poly_run(polygon, field))
                      for kind, region in (("pmos", pmos), ("nmos", nmos))
                      for polygon in region.each()]

    def ports_at(self, conductor, polygon):
        net = self.netlist.probe_net(self.conductors[conductor], inner_point(polygon, self.dbu))
        return frozenset(() if net is None else self.ports.get(net.cluster_id, ()))

    def tap(self, kind):
        if kind == "p":
            return ((self.activ & self.psd) - self.nwell).merged()
        return ((self.activ - self.psd) & self.nwell).merged()

    def place(self, box):
        d = self.dbu
        return (f"x {box.left * d:.2f}..{box.right * d:.2f}, "
                f"y {box.bottom * d:.2f}..{box.top * d:.2f}")


def read_layout(gds_dir, name):
    path = Path(gds_dir) / f"{name}.gds"
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise CheckError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise CheckError(f"{path}: cannot read ({str(e).splitlines()[0]})") from None
    source = layout.cell(name)
    if source is None:
        raise CheckError(f"{path}: holds no cell {name}")
    if source.bbox().empty():
        raise CheckError(f"{path}: cell {name} holds no shapes")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in KNOWN_LAYERS \
                and not source.begin_shapes_rec(index).at_end():
            raise CheckError(f"{path}: layer {info.layer}/{info.datatype} is not in the "
                             "layer table")
    return layout, source


def read_cell(gds_dir, name):
    # The layout is held here, as the cell alone does not keep it alive.
    layout, source = read_layout(gds_dir, name)
    return Geometry(name, source)


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
def across(pieces, loop):
    # Pieces that cut the loop from its hole to its outside
    outer = hull(loop)
    hole = outer - db.Region(loop)
    outside = db.Region(outer.bbox().enlarged(1, 1)) - outer
    return pieces.interacting(hole).interacting(outside)


def openings(geometry, region):
    reach = round(OPENING_SEARCH / geometry.dbu)
    closed = region.sized(reach, reach, 5).sized(-reach, -reach, 5).merged()
    places = []
    for loop in closed.each():
        if loop.holes():
            gaps = across((db.Region(loop) - region).merged(), loop)
            places += [geometry.place(gap.bbox()) for gap in gaps.each()]
    if places:
        return "open at " + " and ".join(places)
    if region.is_empty():
        return "not drawn"
    return f"open somewhere in {geometry.place(region.bbox())}"


def encircles(region, hole):
    return any(polygon.holes() and (hole - hull(polygon)).is_empty()
               for polygon in region.each())


def sides(band, hole):
    b, h = band.bbox(), hole.bbox()
    strips = {
        "bottom": db.Box(h.left, b.bottom, h.right, h.bottom),
        "top":    db.Box(h.left, h.top, h.right, b.top),
        "left":   db.Box(b.left, h.bottom, h.left, h.top),
        "right":  db.Box(h.right, h.bottom, b.right, h.top),
    }
    return {side: band & db.Region(box) for side, box in strips.items()}


def loop_findings(geometry, ring, loop, guarded):
    band = db.Region(loop)
    hole = hull(loop) - band
    where = f"the {ring.kind} ring at {geometry.place(loop.bbox())}"
    findings = []

    # Metal1 loop and supply
    metal = (geometry.metal1 & band).merged()
    if not encircles(metal, hole):
        findings.append(f"Metal1 over {where} is {openings(geometry, metal)}")
    if not any(ring.supply in geometry.ports_at("metal1", polygon) for polygon in metal.each()):
        findings.append(f"Metal1 over {where} reaches no {ring.supply} port")

    # contacts along the loop
    contacts = geometry.cont.inside(band).inside(geometry.metal1)
    for side, strip in sides(band, hole).items():
        if contacts.overlapping(strip).is_empty():
            findings.append(f"{where} has no contact on its {side} side")
    reach = round(CONTACT_STRETCH / 2 / geometry.dbu)
    bare = across((band - contacts.sized(reach, reach, 5)).merged(), loop)
    for stretch in bare.each():
        findings.append(f"{where} has more than {CONTACT_STRETCH:.2f} um without contact at "
                        f"{geometry.place(stretch.bbox())}")

    # guarded gates
    for gate in guarded:
        if db.Region(gate.polygon).not_inside(hole).count():
            findings.append(f"{GUARDS[gate.kind]} gate at {geometry.place(gate.polygon.bbox())} "
                            f"is outside {where}")
    return findings


def check_ring(geometry, ring):
    guarded = [gate for gate in geometry.gates if gate.kind in ring.guards]
    for kind in ring.guards:
        if not any(gate.kind == kind for gate in guarded):
            raise CheckError(f"{geometry.name}: the {ring.kind} ring guards {kind}, but the cell "
                             f"has no {GUARDS[kind]} gate")
    tap = geometry.tap(ring.kind)
    loops = [polygon for polygon in tap.each() if polygon.holes()]
    if not loops:
        return [f"guard ring missing, {ring.kind} tap is {openings(geometry, tap)}"], ""
    results = [loop_findings(geometry, ring, loop, guarded) for loop in loops]
    if any(not findings for findings in results):
        around = f" around {count(len(guarded), 'gate')}" if guarded else ""
        return [], f"{ring.kind} ring to {ring.supply} closed and contacted{around}"
    return [f"guard ring missing, {finding}" for findings in results for finding in findings], ""


# ---------------------------------------------------------------------------
# Pairs
# ---------------------------------------------------------------------------
def check_pair(geometry, pair):
    inputs = set(pair.inputs)
    for name in pair.inputs:
        if not any(name in gate.ports for gate in geometry.gates):
            raise CheckError(f"{geometry.name}: input {name} is found on no gate")

    def dummy(gate):
        return pair.tie in gate.ports and not gate.ports & inputs

    findings = []
    rows = 0
    for row in geometry.activ.each():
        area = db.Region(row)
        gates = [gate for gate in geometry.gates
                 if not area.interacting(db.Region(gate.polygon)).is_empty()]
        if not any(gate.ports & inputs for gate in gates):
            continue
        rows += 1
        # Gates stack across their poly. The longer side of the row is taken
        # only where the gates of the row run different ways.
        box = row.bbox()
        runs = {gate.run for gate in gates}
        if runs == {"x"} or runs != {"y"} and box.height() >= box.width():
            ends = (("bottom", lambda b: b.bottom, min), ("top", lambda b: b.top, max))
        else:
            ends = (("left", lambda b: b.left, min), ("right", lambda b: b.right, max))
        for end, edge, outermost in ends:
            limit = outermost(edge(gate.polygon.bbox()) for gate in gates)
            outer = [gate for gate in gates if edge(gate.polygon.bbox()) == limit]
            if not all(dummy(gate) for gate in outer):
                nets = sorted(set().union(*(gate.ports for gate in outer))) or ["no port"]
                findings.append(f"dummy missing at the {end} end of the row at "
                                f"{geometry.place(box)}, the outermost gate is on "
                                f"{', '.join(nets)}")
    return findings, f"dummies at both ends of {count(rows, 'row')}"


# ---------------------------------------------------------------------------
# Kit rules
# ---------------------------------------------------------------------------
def um(value):
    return f"{value:.3f} um"


def at(box):
    return f"x {box.left:.2f}..{box.right:.2f}, y {box.bottom:.2f}..{box.top:.2f}"


def kit_margins(gds_dir, name):
    layout, source = read_layout(gds_dir, name)

    def region(layer):
        return db.Region(source.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell, cont = region(ACTIV), region(PSD), region(NWELL), region(CONT)
    nplus = ((activ - psd) - nwell).merged()
    taps = ((activ & psd) - nwell).merged().interacting(cont)
    metals = {metal: region(LAYERS.get(metal) or dict(TOP_STACK)[metal])
              for metal in kitrules.WIDE_RULES}
    return kitrules.lu_b(nplus, taps, layout.dbu), kitrules.wide_spacings(metals, layout.dbu)


def lu_b_lines(name, margin):
    if margin.margin is None:
        return [f"{name}: LU.b not reached, {margin.note}"], []
    if margin.note:
        return [f"{name}: LU.b margin none, {margin.note}"], [
            f"{name}: LU.b fails, {margin.note} for the N+ at {at(margin.box)}"]
    line = (f"{name}: LU.b margin {um(margin.margin)}, N+ at most {um(margin.found)} from a "
            "contacted p tap")
    if margin.margin >= 0:
        return [line], []
    return [line], [f"{name}: LU.b fails, the N+ at {at(margin.box)} lies {um(margin.found)} "
                    f"from the nearest contacted p tap, more than {kitrules.LU_B:g} um"]


def spacing_lines(name, margins):
    rules = {spacing.rule: spacing for spacings in kitrules.WIDE_RULES.values()
             for spacing in spacings}
    measured, clear, bare, unreached, findings = [], [], [], [], []
    for margin in margins:
        spacing = rules[margin.rule]
        if margin.margin is not None:
            measured.append(f"{margin.rule} {um(margin.margin)}")
            if margin.margin < 0:
                findings.append(f"{name}: {margin.rule} fails, {um(margin.found)} between "
                                f"{NAMES[margin.metal]} lines at {at(margin.box)}, "
                                f"{um(spacing.space)} required beside a line wider than "
                                f"{spacing.width:g} um over a run above {spacing.run:g} um")
        elif margin.note.startswith("nothing"):
            clear.append(margin.rule)
        elif spacing.width < 1.0:
            bare.append(margin.rule)
        else:
            unreached.append(margin.rule)

    worst = kitrules.least(margins)
    if worst is not None:
        head = (f"wide spacing margin {um(worst.margin)} by {worst.rule} on "
                f"{NAMES[worst.metal]} at {at(worst.box)}")
    elif clear:
        head = f"wide spacing margin above {um(kitrules.SEARCH)}"
    else:
        head = "wide spacing not reached"
    parts = [", ".join(measured)] if measured else []
    if clear:
        parts.append(f"{', '.join(clear)} above {um(kitrules.SEARCH)}")
    if bare:
        parts.append(f"no wide line for {', '.join(bare)}")
    lines = [f"{name}: {head}; " + "; ".join(parts)]
    tens = [rule for rule in unreached if rule != "TM2.bR"]
    if tens:
        lines.append(f"{name}: no line reaches the 10 um case of {', '.join(tens)}")
    if "TM2.bR" in unreached:
        lines.append(f"{name}: no TopMetal2 line reaches TM2.bR")
    return lines, findings


def check_kit_rules(gds_dir, names):
    lines, findings, problems = [], [], []
    least = {"LU.b": None, "wide spacing": None}
    for name in names:
        try:
            lu_b, spacings = kit_margins(gds_dir, name)
        except CheckError as e:
            problems.append(str(e))
            continue
        for found, more in (lu_b_lines(name, lu_b), spacing_lines(name, spacings)):
            lines += found
            findings += more
        for rule, margin in (("LU.b", lu_b), ("wide spacing", kitrules.least(spacings))):
            if margin is None or margin.margin is None:
                continue
            if least[rule] is None or margin.margin < least[rule][1].margin:
                least[rule] = (name, margin)
    if not names:
        problems.append("no cell to measure the kit rules on")
    summary = [f"least {rule} margin {um(margin.margin)} on {name}"
               + (f" by {margin.rule}" if rule != "LU.b" else "")
               for rule, (name, margin) in
               ((rule, found) for rule, found in least.items() if found is not None)
               if not math.isinf(margin.margin)]
    if summary:
        lines.append("kit rules: " + ", ".join(summary))
    return lines, findings, problems


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def check_cell(geometry, checks):
    findings, summaries = [], []
    for ring in checks["rings"]:
        found, summary = check_ring(geometry, ring)
        findings += found
        summaries.append(summary)
    if checks["pair"] is not None:
        found, summary = check_pair(geometry, checks["pair"])
        findings += found
        summaries.append(summary)
    return findings, ", ".join(summaries)


def check(list_path, gds_dir):
    passed, findings, problems = [], [], []
    for name, checks in read_list(list_path).items():
        try:
            found, summary = check_cell(read_cell(gds_dir, name), checks)
        except CheckError as e:
            problems.append(str(e))
            continue
        findings += [f"{name}: {finding}" for finding in found]
        if not found:
            passed.append(f"{name}: {summary}")
    return passed, findings, problems


def main(arguments):
    if len(arguments) < 2:
        print("usage: python -m phabit.layoutcheck LIST GDS_FOLDER [CELL ...]", file=sys.stderr)
        return 1
    list_path, gds_dir, names = arguments[0], arguments[1], arguments[2:]
    if not names:
        names = list(CELLS)
    try:
        passed, findings, problems = check(list_path, gds_dir)
    except CheckError as e:
        print(f"layoutcheck: {e}", file=sys.stderr)
        return 1
    measured, broken, unread = check_kit_rules(gds_dir, names)
    for line in passed + findings + measured + broken:
        print(line)
    for problem in problems + unread:
        print(f"layoutcheck: {problem}", file=sys.stderr)
    return 1 if findings or problems or broken or unread else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
