# ---------------------------------------------------------------------------
# benchdecks.py   bench templates rendered from build/sizing.json
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

from phabit import offset
from phabit import sizing as sizing_code
from phabit.netlist import ROOT, environment

BENCHES = ROOT / "benches"

# Control edges and the pause between dependent edges, in ns
EDGE = 0.05
GAP  = 0.05

# Phase length of the settle study, and the discharge study's window and precharge
STUDY_PHASE_NS         = 5.0
DISCHARGE_WINDOW_NS    = 3.0
DISCHARGE_PRECHARGE_NS = 2.0

# Initial data of the segment's rows, chosen so that every write flips its cell
SEGMENT_DATA = (0, 1, 0, 1, 0, 1, 0, 1)

ROWS = 8

# Offset bench cycle. On the schematic at ss_cold, DP and DN are back within
# 1% of VDD 0.7 ns after SAE falls, and a 0.25 mV input puts DOUT and DOUTB
# 80% of VDD apart 3.0 ns after SAE rises.
OFFSET_RESET_NS    = 2.0
OFFSET_EVALUATE_NS = 5.0

# The largest step stays below the latch's regeneration time constant near
# its metastable point, about 0.16 ns at ff_hot. The trapezoidal rule grows
# such a mode by (1 + h/2T) / (1 - h/2T) a step: at h = 2T the matrix is
# singular, and past it the mode changes sign every step. At 0.5 ns a
# strobe near balance at ff_hot stopped on "timestep too small" at DOUT,
# and decisions near balance turned with the history of the run.
OFFSET_STEP_NS = 0.15

# Level of the offset deck's decision node with DOUT and DOUTB equal
OFFSET_DECISION_LEVEL = 10

# The decision is read in a pulse of twice this width whose apex lies this
# far before SAE starts to fall, and a ramp stops where DOUT less DOUTB
# passes the level in it. The stop thresholds sit ten times the node's
# convergence tolerance (reltol times the level) from the level, since
# with the pulse at 0 the node was seen 0.18 uV off its level.
OFFSET_READ_NS      = 0.01
OFFSET_STOP_MARGIN  = 1e-3

# Breakpoints in each reset, ns after SAE starts to fall. Each restarts the
# integration with one backward-Euler step, which clears the trapezoidal
# rule's undamped ringing on the extracted wiring's fastest nodes. Left to
# ring, OUTP and OUTN entered the next evaluation up to 0.35 mV apart at
# ss_cold, the sign set by the last decision, and the rising and falling
# trips of two samples in 200 lay 1.25 mV apart.
OFFSET_SETTLE_NS = (1.0, 1.5)


class BenchError(Exception):
    pass


class Timeline:
    """Piecewise-linear control levels, 0 or 1 of VDD, and named instants."""

    def __init__(self, levels):
        self.now = 0.0
        self.levels = dict(levels)
        self.points = {name: [(0.0, level)] for name, level in levels.items()}
        self.marks = {}

    def set(self, name, level):
        if self.levels[name] != level:
            self.points[name].append((self.now, self.levels[name]))
            self.points[name].append((self.now + EDGE, level))
            self.levels[name] = level

    def wait(self, ns):
        self.now += ns

    def mark(self, name):
        if name in self.marks:
            raise BenchError(f"instant {name} is marked twice")
        self.marks[name] = self.now

    def edge_mark(self, name):
        # 50% of an edge that starts now
        self.mark(name)
        self.marks[name] += EDGE / 2

    def pwl(self, name):
        parts = []
        for time, level in self.points[name]:
            parts.append(f"{time:.4f}n {'{vdd}' if level else '0'}")
        return "pwl(" + " ".join(parts) + ")"


def lookup(sizing, *keys):
    value = sizing
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"sizing has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"sizing {'.'.join(keys)} is not a number: {value!r}")
    if value <= 0:
        raise BenchError(f"sizing {'.'.join(keys)} is not positive: {value}")
    return float(value)


def segment_timing(sizing, study):
    timing = {key: lookup(sizing, "timing", key)
              for key in ("precharge_ns", "write_ns", "wl_pulse_ns", "gwl_window_ns", "sae_delay_ns")}
    if study:
        for key in ("precharge_ns", "write_ns", "wl_pulse_ns", "gwl_window_ns"):
            timing[key] = STUDY_PHASE_NS
    if timing["sae_delay_ns"] >= timing["gwl_window_ns"] - EDGE:
        raise BenchError(f"sense instant {timing['sae_delay_ns']} ns lies outside the GWL window "
                         f"of {timing['gwl_window_ns']} ns")
    return timing


# ---------------------------------------------------------------------------
# Segment bench
# ---------------------------------------------------------------------------

# Precharges that follow a write, with the local and global line that the write left at VSS
AFTER_WRITE = ((0, "lblx", "gblx"), (1, "lbl", "gbl"), (2, "lblx", "gblx"))


def segment_sequence(timing):
    rows = [f"wl{r}" for r in range(3)]
    line = Timeline({"preb": 0, "preb_g": 0, "gwl": 0, "we": 0, "din": 0, **{w: 0 for w in rows}})

    def write(row, data):
        wl = f"wl{row}"
        line.set("preb", 1)
        line.set("preb_g", 1)
        line.set("din", data)
        line.wait(EDGE + GAP)
        line.set("gwl", 1)
        line.set("we", 1)
        line.wait(EDGE + GAP)
        line.edge_mark(f"write{row}")
        line.set(wl, 1)
        line.wait(EDGE + timing["write_ns"])
        line.mark(f"write{row}_end")
        line.set(wl, 0)
        line.wait(EDGE + GAP)
        line.set("we", 0)
        line.set("gwl", 0)
        line.wait(EDGE + GAP)

    def precharge(k):
        line.edge_mark(f"precharge{k}")
        line.set("preb", 0)
        line.set("preb_g", 0)
        line.wait(EDGE + timing["precharge_ns"])
        line.mark(f"precharge{k}_end")
        line.set("preb", 1)
        line.wait(EDGE + GAP)

    def read(row):
        wl = f"wl{row}"
        line.edge_mark(f"read{row}_wl")
        line.set(wl, 1)
        line.wait(EDGE + timing["wl_pulse_ns"])
        line.edge_mark(f"read{row}_wl_close")
        line.set(wl, 0)
        line.wait(EDGE + GAP)
        line.set("preb_g", 1)
        line.wait(EDGE + GAP)
        line.edge_mark(f"read{row}_gwl")
        line.marks[f"read{row}_sense"] = line.marks[f"read{row}_gwl"] + timing["sae_delay_ns"]
        line.set("gwl", 1)
        line.wait(EDGE + timing["gwl_window_ns"])
        line.mark(f"read{row}_share_end")
        line.set("gwl", 0)
        line.wait(EDGE + GAP)

    # Every write and read starts from a full precharge, because the write
    # driver only pulls one line low and leaves the other to the precharge.
    precharge("start")
    write(0, 1)
    precharge(0)
    write(1, 0)
    precharge(1)
    read(0)
    precharge("between")
    write(2, 1)
    precharge(2)
    read(1)
    line.wait(GAP)
    return line


def render_segment(sizing, study=False):
    timing = segment_timing(sizing, study)
    line = segment_sequence(timing)
    return environment(BENCHES).get_template("segment.sp.j2").render(
        study=study,
        c_gbl_ff=lookup(sizing, "capacitance", "c_gbl_bench_ff"),
        data=SEGMENT_DATA, rows=ROWS, line=line, marks=line.marks, stop=line.now,
        after_write=AFTER_WRITE,
    )


# ---------------------------------------------------------------------------
# Discharge study
# ---------------------------------------------------------------------------

def discharge_sequence():
    line = Timeline({"preb": 0, "wl0": 0, "wl1": 0})
    for row in (0, 1):
        line.wait(DISCHARGE_PRECHARGE_NS)
        line.set("preb", 1)
        line.wait(EDGE + GAP)
        line.edge_mark(f"wl{row}")
        line.set(f"wl{row}", 1)
        line.wait(EDGE + DISCHARGE_WINDOW_NS)
        line.mark(f"wl{row}_end")
        line.set(f"wl{row}", 0)
        line.wait(EDGE + GAP)
        line.set("preb", 0)
        line.wait(EDGE)
    return line


def render_discharge(sizing):
    # The study times the cells as drawn, so no sizing value enters this deck.
    line = discharge_sequence()
    return environment(BENCHES).get_template("discharge.sp.j2").render(
        rows=ROWS, line=line, marks=line.marks, stop=line.now, window=DISCHARGE_WINDOW_NS,
    )


# ---------------------------------------------------------------------------
# Capacitance bench
# ---------------------------------------------------------------------------

def render_capacitance(sizing):
    # The cells are measured as drawn, so no sizing value enters this deck.
    return environment(BENCHES).get_template("capacitance.sp.j2").render(rows=ROWS,
                                                                        data=SEGMENT_DATA)


# ---------------------------------------------------------------------------
# Offset bench
# ---------------------------------------------------------------------------

def offset_sequence(cycles):
    # One uncounted strobe leads each ramp. A strobe straight from the
    # operating point finds TAIL near 0.74 V rather than the 0.49 V left by
    # an evaluation, and at tt its trip moved by more than 0.9 mV. The lead
    # shape is 1 through that strobe and 0 after, and the input steps once
    # SAE is low. The read pulse skips the leading strobe.
    line = Timeline({"sae": 0})
    steps = [(0.0, 0)]
    lead = [(0.0, 1)]
    read = [(0.0, 0)]
    settle = [(0.0, 0)]
    for strobe in range(cycles + 1):
        line.set("sae", 0)
        settle += [(line.now + delay, 0) for delay in OFFSET_SETTLE_NS]
        if strobe == 1:
            lead.append((line.now + EDGE + GAP, 1))
            lead.append((line.now + 2 * EDGE + GAP, 0))
        if strobe > 1:
            steps.append((line.now + EDGE + GAP, strobe - 2))
            steps.append((line.now + 2 * EDGE + GAP, strobe - 1))
        line.wait(OFFSET_RESET_NS)
        line.set("sae", 1)
        line.wait(OFFSET_EVALUATE_NS)
        if strobe:
            apex = line.now - OFFSET_READ_NS
            read += [(apex - OFFSET_READ_NS, 0), (apex, 1), (line.now, 0)]
            line.marks[f"decide{strobe - 1}"] = apex
    return line, steps, lead, read, settle


def render_offset(sizing, check=False):
    swing_mv = lookup(sizing, "predicted", "swing_mv")
    if swing_mv >= 1000 * sizing_code.VDD:
        raise BenchError(f"sizing predicted.swing_mv {swing_mv} is not below VDD")

    # Each later ramp starts from the trip before it, which the deck finds
    # as it runs, so the plans are drawn about a trip at 0 mV and only
    # their steps, lengths and offsets from that trip enter the deck.
    coarse = offset.coarse_ramp()
    medium = offset.medium_ramp(0.0)
    up = offset.up_ramp(0.0)
    down = offset.down_ramp(0.0)
    up_wide = offset.up_wide_ramp(0.0)
    down_wide = offset.down_wide_ramp(0.0)
    cycles = max(ramp.cycles for ramp in (coarse, medium, up, down, up_wide, down_wide))
    line, steps, lead, read, settle = offset_sequence(cycles)
    period = OFFSET_RESET_NS + OFFSET_EVALUATE_NS
    return environment(BENCHES).get_template("offset.sp.j2").render(
        check=check, half_swing_v=round(swing_mv / 2000, 6), line=line, steps=steps, lead=lead,
        read=read, settle=settle, lead_mv=offset.lead_mv,
        period=period, reset=OFFSET_RESET_NS, step_ns=OFFSET_STEP_NS, tail=GAP,
        stop_ns=lambda cycles: (cycles + 1) * period + GAP, resolved=offset.RESOLVED,
        read_ns=OFFSET_READ_NS, margin=OFFSET_STOP_MARGIN,
        coarse=coarse, medium=medium, up=up, down=down, up_wide=up_wide, down_wide=down_wide,
        check_mv=offset.CHECK_MV, medium_below_mv=-medium.first_mv, up_below_mv=-up.first_mv,
        up_wide_below_mv=-up_wide.first_mv, down_above_mv=down.first_mv,
        down_wide_above_mv=down_wide.first_mv, decision_level=OFFSET_DECISION_LEVEL,
    )


DECKS = {
    "segment":       lambda sizing: render_segment(sizing),
    "segment_study": lambda sizing: render_segment(sizing, study=True),
    "discharge":     render_discharge,
    "capacitance":   render_capacitance,
    "offset":        lambda sizing: render_offset(sizing),
    "offset_check":  lambda sizing: render_offset(sizing, check=True),
}


def render_all(sizing):
    return {name: render(sizing) for name, render in DECKS.items()}


def main(sizing_file, out_dir):
    try:
        decks = render_all(sizing_code.load(sizing_file))
    except (sizing_code.SizingError, BenchError) as error:
        raise SystemExit(f"benchdecks: {error}") from None
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, deck in decks.items():
        (out / f"{name}.sp").write_text(deck)


if __name__ == "__main__":
    main(*sys.argv[1:])
