# ---------------------------------------------------------------------------
# test_predict_crosscheck.py   extracted C_LBL and C_c against a second count
# ---------------------------------------------------------------------------
# make predict measures C_LBL on the extracted column by charge integration
# over the read swing from VDD to VSS. The count below takes the Metal2
# line from the extraction rules and the devices on it from the model, at
# tt and over the same swing. Besides the drain junctions it holds the
# gate overlap and outer fringe of the same devices, which are about a
# third of the count: without them it comes to about half of the measured
# figure. It leaves out the line's Metal1 contact columns and the Metal3
# and Metal4 lines that cross or run beside it.
import sys

import pytest

from phabit import predict
from phabit.cells import bitcell, precharge, segment, transfer_gate

sys.path.insert(0, str(predict.ROOT / "benches"))
import shield_wiring  # noqa: E402

TOLERANCE = 0.30
VDD       = 0.9
EPS_OX    = 3.9 * 8.854e-12    # epsroxo of both models, F/m

# Metal2 line, as drawn (phabit/cells)
LENGTH_UM = 39.54    # segment height, layout() of segment.py
WIDTH_UM  = 0.20     # M2_WIDTH of rules.py, LBL_X of transfer_gate.py
SPACE_UM  = 2.08     # LBL to LBLX, LBL_X of transfer_gate.py mirrored in the 2.86 um pitch

# Metal2, variant () of ihp-sg13g2-extract.tech under libs.tech/magic, aF/um2 and aF/um
M2_AREA            = 18.180    # defaultareacap allm2 metal2
M2_FRINGE          = 34.798    # defaultperimeter allm2 metal2, each edge
M2_SIDEWALL        = 40.981    # defaultsidewall allm2 metal2, over the separation
M2_SIDEWALL_OFFSET = -0.033    # its offset, um

# JUNCAP2 of sg13g2_moslv_parm.lib (libs.tech/ngspice/models), at the mos_tt
# factors of 1 in cornerMOSlv.lib: cjor (F/m2 or F/m), vbir (V), p
NMOS_JUNCTION = {"bottom": (0.00097636, 0.70829, 0.31309),    # cjorbot, vbirbot, pbot
                 "sti":    (2.5279e-11, 0.79368, 0.27362),    # cjorsti, vbirsti, psti
                 "gate":   (3e-11,      2.0,     0.5424)}     # cjorgat, vbirgat, pgat
PMOS_JUNCTION = {"bottom": (0.00086306, 0.7686,  0.3618),
                 "sti":    (3.1915e-11, 1.7036,  0.2548),
                 "gate":   (2.7474e-11, 1.399,   0.6475)}

# Overlap of the same file: toxovo (m), lov less 9 nm and 8.85 nm for an
# extracted device (pre_layout=0), and cfrw (F for 1 um of width)
NMOS_OVERLAP = (2.2404e-9, 29.423e-9 - 9e-9, 2e-16)
PMOS_OVERLAP = (1.9704e-9, 25.254e-9 - 8.85e-9, 1e-16)

# Drains on LBL. A drain beside one gate runs Cnt.c + Cnt.a + Cnt.f
# (0.07 + 0.16 + 0.11) from the diffusion edge; the precharge drain lies
# between the pull-up and equaliser gates, 2 x (Cnt.c + Gat.d) + Cnt.a.
# swjuncap = 3 takes the gate edges out of the perimeter.
SINGLE = 0.34
SHARED = 0.44


def drain(width, length, gates=1):
    return {"bottom": width * length * 1e-12, "sti": (2 * length + (2 - gates) * width) * 1e-6,
            "gate": gates * width * 1e-6}


def junction_ff(model, geometry):
    # charge over the swing from 0 to VDD of reverse bias, over VDD
    total = 0.0
    for part, (cjor, vbir, p) in model.items():
        charge = cjor * vbir / (1 - p) * ((1 + VDD / vbir) ** (1 - p) - 1)
        total += geometry[part] * charge / VDD
    return 1e15 * total


def overlap_ff(model, width, gates=1):
    toxov, lov, cfrw = model
    return gates * width * (1e15 * EPS_OX / toxov * lov * 1e-6 + 1e15 * cfrw)


def devices():
    access = bitcell.DEFAULT.access_width
    gate = transfer_gate.DEFAULT
    pre = precharge.DEFAULT
    assert pre.width == pre.eq_width
    return [
        ("8 access drains", 8 * junction_ff(NMOS_JUNCTION, drain(access, SINGLE)),
         8 * overlap_ff(NMOS_OVERLAP, access)),
        ("transfer gate NMOS", junction_ff(NMOS_JUNCTION, drain(gate.n_width, SINGLE)),
         overlap_ff(NMOS_OVERLAP, gate.n_width)),
        ("transfer gate PMOS", junction_ff(PMOS_JUNCTION, drain(gate.p_width, SINGLE)),
         overlap_ff(PMOS_OVERLAP, gate.p_width)),
        ("precharge", junction_ff(PMOS_JUNCTION, drain(pre.width, SHARED, gates=2)),
         overlap_ff(PMOS_OVERLAP, pre.width, gates=2)),
    ]


def metal2_ff():
    per_um = M2_AREA * WIDTH_UM + 2 * M2_FRINGE + M2_SIDEWALL / (SPACE_UM + M2_SIDEWALL_OFFSET)
    return 1e-3 * per_um * LENGTH_UM


def hand_count():
    return metal2_ff() + sum(junction + overlap for _, junction, overlap in devices())


def test_drawing_matches_the_count():
    assert segment.layout()[2] == pytest.approx(LENGTH_UM)
    assert transfer_gate.LBL_X[1] - transfer_gate.LBL_X[0] == pytest.approx(WIDTH_UM)
    assert transfer_gate.WIDTH - 2 * transfer_gate.LBL_X[1] == pytest.approx(SPACE_UM)


def test_mean_junction_lies_between_its_end_values():
    cjor, vbir, p = NMOS_JUNCTION["bottom"]
    at_zero = 1e15 * cjor * 1e-12
    at_vdd = at_zero * (1 + VDD / vbir) ** -p
    geometry = {"bottom": 1e-12, "sti": 0.0, "gate": 0.0}
    assert at_vdd < junction_ff(NMOS_JUNCTION, geometry) < at_zero


def test_extracted_lbl_matches_the_hand_count():
    line = predict.LINES[0]
    measured = predict.read_log(predict.log_path("column", line), line)[line.figure]
    counted = hand_count()
    parts = ", ".join(f"{name} {junction:.2f} + {overlap:.2f}"
                      for name, junction, overlap in devices())
    assert abs(measured / counted - 1) <= TOLERANCE, (
        f"make predict measured C_LBL {measured:.2f} fF on the extracted column, the hand count "
        f"gives {counted:.2f} fF: Metal2 {metal2_ff():.2f}, junction + overlap of {parts}")


# ---------------------------------------------------------------------------
# C_c against the extracted wiring
# ---------------------------------------------------------------------------
# make predict's C_c is the charge drawn from the held line as the other
# falls, so it holds the wiring capacitors between GBL and GBLX in the
# extracted netlist and, on top, the overlap of the devices that both lines
# reach. On the extracted column of 2026-12-25 the wiring gave 5.73 fF and
# make predict 6.60 fF.
COUPLING_ABOVE_WIRING = 1.30


def test_coupling_follows_the_extracted_wiring():
    pair, _, _ = shield_wiring.sums(predict.EXTRACTED / "column.spice")
    wiring = 1e15 * pair
    for line in predict.LINES[4:]:
        coupling = predict.read_log(predict.log_path("column", line), line)[line.coupling]
        assert wiring <= coupling <= COUPLING_ABOVE_WIRING * wiring, (
            f"make predict measured C_c {coupling:.3f} fF sweeping {line.port}, the extracted "
            f"wiring between GBL and GBLX is {wiring:.3f} fF")
