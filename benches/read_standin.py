# ---------------------------------------------------------------------------
# read_standin.py   timed stand-in for the column's read bench
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from phabit import benchdecks, sizing
from phabit.benchdecks import EDGE, GAP, BenchError, Timeline, segment_timing
from phabit.netlist import environment

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches"

# Strobe window from the sense instant to the decision
STROBE_NS = 1.5

# Written and read rows of each segment, as in the segment bench
WRITES = ((0, 1), (1, 0), (2, 1))
READS  = ((0, 1), (1, -1))


def sequence(timing, preset, hold_sae=False):
    rows = [f"wl{8 * seg + row}" for seg in (0, 1) for row, _ in WRITES]
    line = Timeline({"preb": 0, "preb_g": 0, "gwl0": 0, "gwl1": 0, "we": 0, "din": 0, "sae": 0,
                     **{wl: 0 for wl in rows}})

    def precharge():
        line.set("preb", 0)
        line.set("preb_g", 0)
        line.wait(EDGE + timing["precharge_ns"])
        line.set("preb", 1)
        line.wait(EDGE + GAP)

    def write(seg, row, data):
        wl = f"wl{8 * seg + row}"
        line.set("preb_g", 1)
        line.set("din", data)
        line.wait(EDGE + GAP)
        line.set(f"gwl{seg}", 1)
        line.set("we", 1)
        line.wait(EDGE + GAP)
        line.set(wl, 1)
        line.wait(EDGE + timing["write_ns"])
        line.set(wl, 0)
        line.wait(EDGE + GAP)
        line.set("we", 0)
        line.set(f"gwl{seg}", 0)
        line.wait(EDGE + GAP)

    def read(seg, row):
        wl = f"wl{8 * seg + row}"
        line.set(wl, 1)
        line.wait(EDGE + timing["wl_pulse_ns"])
        line.set(wl, 0)
        line.wait(EDGE + GAP)
        line.set("preb_g", 1)
        line.wait(EDGE + GAP)
        line.edge_mark(f"read{seg}_{row}_gwl")
        sense = line.marks[f"read{seg}_{row}_gwl"] + timing["sae_delay_ns"]
        line.marks[f"read{seg}_{row}_sense"] = sense
        line.set(f"gwl{seg}", 1)
        line.wait(timing["sae_delay_ns"])
        # the swing is read as SAE starts to rise, before its edge couples
        # into the pair; SAE's 50% point comes a half edge later
        line.mark(f"read{seg}_{row}_swing")
        if not hold_sae:
            line.set("sae", 1)
        line.wait(EDGE + timing["gwl_window_ns"] - timing["sae_delay_ns"])
        line.mark(f"read{seg}_{row}_share_end")
        line.set(f"gwl{seg}", 0)
        line.wait(STROBE_NS - (line.now - sense))
        line.mark(f"read{seg}_{row}_decide")
        line.set("sae", 0)
        line.wait(EDGE + GAP)

    for seg in (0, 1):
        precharge()
        if preset:
            for row, _ in READS:
                read(seg, row)
                precharge()
            continue
        write(seg, 0, 1)
        precharge()
        write(seg, 1, 0)
        precharge()
        read(seg, 0)
        precharge()
        write(seg, 2, 1)
        precharge()
        read(seg, 1)
        precharge()
    line.wait(GAP)
    return line


def initial_nodes(q_name, qb_name, preset):
    # Every row starts with the opposite of the data written to it, or with
    # the data to be read where the writes are left out.
    nodes = []
    for seg in (0, 1):
        for row in range(8):
            data = benchdecks.SEGMENT_DATA[row]
            if preset and row < len(READS):
                data = 1 - data
            nodes.append((q_name.format(seg=seg, row=row), data))
            nodes.append((qb_name.format(seg=seg, row=row), 1 - data))
    return nodes


def render(values, cell, step, preset, q_name, qb_name, hold_sae=False):
    timing = segment_timing(values, False)
    line = sequence(timing, preset, hold_sae)
    controls = [name for name in line.points if line.points[name] != [(0.0, 0)]]
    swing_v = round(benchdecks.lookup(values, "predicted", "swing_mv") / 1000, 6)
    return environment(ROOT / "benches").get_template("read_standin.sp.j2").render(
        controls=controls, line=line, marks=line.marks, stop=line.now, step=step, cell=cell,
        preset=preset, initial=initial_nodes(q_name, qb_name, preset), swing_v=swing_v,
        hold_sae=hold_sae,
        reads=[(seg, row, sign) for seg in (0, 1) for row, sign in READS],
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="renders the read bench's stand-in")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--step", default="5p", help="largest time step")
    parser.add_argument("--preset", action="store_true", help="read cells set by .ic, no writes")
    parser.add_argument("--hold-sae", action="store_true",
                        help="SAE held low, and the swing printed again as GWL closes")
    parser.add_argument("--q", default="xseg{seg}_q{row}", help="flat name of a cell's Q")
    parser.add_argument("--qb", default="xseg{seg}_qb{row}", help="flat name of a cell's QB")
    parser.add_argument("--out", default=str(DECKS / "read_standin.sp"))
    args = parser.parse_args(argv)
    try:
        values = sizing.load(ROOT / "build" / "sizing.json")
        deck = render(values, args.cell, args.step, args.preset, args.q, args.qb, args.hold_sae)
    except (BenchError, sizing.SizingError) as error:
        sys.exit(f"read_standin: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(deck)


if __name__ == "__main__":
    main()
