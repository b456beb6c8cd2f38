import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import figures  # noqa: E402

REPORT = ROOT / "tests" / "cases" / "block" / "cells.rpt"


def test_ring_period_sums_both_edges_of_every_stage():
    arcs, paths = figures.read_arcs(REPORT)
    # NAND 0.09, seven trim stages at 0.05 (0.055 with TRIM), the closing inverter 0.12
    assert figures.ring_period(arcs, False) == pytest.approx(0.09 + 7 * 0.05 + 0.12)
    assert figures.ring_period(arcs, True) == pytest.approx(0.09 + 7 * 0.055 + 0.12)
    assert paths == [("worst path through gs_dcotrim_1", ["  Startpoint: ring_stage0"])]


def test_trim_stages_take_the_arc_of_their_trim_state():
    arcs, _ = figures.read_arcs(REPORT)
    assert figures.stage_arc(arcs, "ring_stage3", False) == ("!TRIM", ("gs_dcotrim_1", 0.03, 0.02))
    assert figures.stage_arc(arcs, "ring_stage3", True) == ("TRIM", ("gs_dcotrim_1", 0.035, 0.02))
    assert figures.stage_arc(arcs, "ring_enable", True)[0] == "A"


def test_line_total_alternates_the_edges_in_both_orders():
    arcs, _ = figures.read_arcs(REPORT)
    # LO-skew stages rise in 0.02 and fall in 0.01, HI-skew stages rise in 0.01 and fall in 0.03
    assert figures.line_total(arcs, True) == pytest.approx(4 * (0.02 + 0.03))
    assert figures.line_total(arcs, False) == pytest.approx(4 * (0.01 + 0.01))


def test_a_missing_stage_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    report.write_text("\n".join(line for line in REPORT.read_text().splitlines() if "ring_stage5" not in line))
    arcs, _ = figures.read_arcs(report)
    with pytest.raises(KeyError, match="ring_stage5"):
        figures.ring_period(arcs, False)


def test_a_garbled_arc_line_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    report.write_text(REPORT.read_text().replace("arc ring_close gs_invhs_1 - 0.04000 0.08000", "arc ring_close gs_invhs_1 0.04000"))
    with pytest.raises(ValueError):
        figures.read_arcs(report)
