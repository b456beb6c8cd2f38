import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import figures  # noqa: E402

REPORT = ROOT / "tests" / "cases" / "block" / "cells.rpt"
LOW = ROOT / "tests" / "cases" / "block" / "cells_trim_low.rpt"
HIGH = ROOT / "tests" / "cases" / "block" / "cells_trim_high.rpt"
CORNERS = ROOT / "tests" / "cases" / "block" / "corners.rpt"


def test_ring_period_sums_both_edges_of_every_stage_in_each_state():
    _, rings, paths = figures.read_report(REPORT)
    # NAND 0.09, seven trim stages at 0.05 (0.055 with TRIM), the closing inverter 0.12 (0.11 after TRIM stages)
    assert figures.ring_period(rings, "low", REPORT) == pytest.approx(0.09 + 7 * 0.05 + 0.12)
    assert figures.ring_period(rings, "high", REPORT) == pytest.approx(0.09 + 7 * 0.055 + 0.11)
    # ring_stage0 on its TRIM arc, ring_stage1 slower after it
    assert figures.ring_period(rings, "first", REPORT) == pytest.approx(0.09 + 0.055 + 0.052 + 5 * 0.05 + 0.12)
    assert paths == [("worst path through gs_dcotrim_1", ["  Startpoint: ring_stage0"])]


def test_trim_stages_take_the_arc_of_their_trim_state():
    _, rings, _ = figures.read_report(REPORT)
    stages = figures.ring_stages(rings, "first", REPORT)
    assert stages[1] == ("ring_stage0", "TRIM", ("gs_dcotrim_1", 0.035, 0.02))
    assert stages[2] == ("ring_stage1", "!TRIM", ("gs_dcotrim_1", 0.032, 0.02))
    assert stages[0][1] == "A" and stages[-1][1] == "-"


def test_a_state_timed_with_both_trim_arcs_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    both = REPORT.read_text() + "ring low ring_stage3 gs_dcotrim_1 TRIM 0.03500 0.02000\n"
    report.write_text(both)
    _, rings, _ = figures.read_report(report)
    with pytest.raises(ValueError, match="cells.rpt times ring_stage3 on its TRIM arc too with every TRIM low"):
        figures.ring_period(rings, "low", report)

    report.write_text(REPORT.read_text() + "ring high ring_stage3 gs_dcotrim_1 !TRIM 0.03000 0.02000\n")
    _, rings, _ = figures.read_report(report)
    with pytest.raises(ValueError, match="cells.rpt times ring_stage3 on its !TRIM arc too with every TRIM high"):
        figures.ring_period(rings, "high", report)


def test_a_missing_state_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    report.write_text("\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("ring first")))
    _, rings, _ = figures.read_report(report)
    with pytest.raises(KeyError, match="cells.rpt has no ring arcs with the TRIM of ring_stage0 high"):
        figures.ring_period(rings, "first", report)


def test_the_liberty_copies_must_give_the_same_periods():
    _, rings, _ = figures.read_report(REPORT)
    periods = {state: figures.ring_period(rings, state, REPORT) for state in figures.STATE_NAMES}
    copies = {state: (figures.ring_period(figures.read_report(copy)[1], state, copy), copy)
              for state, copy in (("low", LOW), ("high", HIGH))}
    figures.check_copies(periods, copies)

    # just past the tolerance, above and below
    for change in (figures.COPY_TOLERANCE_NS * 1.1, -figures.COPY_TOLERANCE_NS * 1.1):
        moved = dict(copies, high=(copies["high"][0] + change, HIGH))
        with pytest.raises(ValueError, match="cells_trim_high.rpt gives .* with every TRIM high"):
            figures.check_copies(periods, moved)
    figures.check_copies(periods, dict(copies, low=(copies["low"][0] + figures.COPY_TOLERANCE_NS * 0.9, LOW)))


def test_a_copy_timed_in_the_other_state_fails():
    _, rings, _ = figures.read_report(LOW)
    with pytest.raises(KeyError, match="cells_trim_low.rpt has no ring arcs with every TRIM high"):
        figures.ring_period(rings, "high", LOW)


def test_spice_steps_are_relative_to_every_trim_low():
    periods = {(corner, state): value for corner, *_ in figures.ring.corners()
               for state, value in (("low", 800.0), ("high", 840.0), ("first", 804.0))}
    lines = figures.spice_ring(periods, {"low": 0.5, "high": 0.51, "first": 0.5})
    assert lines[1].split() == ["typ_1p20V_27C", "0.80000", "0.84000", "5.00", "%", "0.80400", "0.50", "%"]
    assert lines[-1].split() == ["STA", "typ_1p20V_27C", "0.5000", "0.5100", "2.00", "%", "0.5000", "0.00", "%"]


def test_line_total_alternates_the_edges_in_both_orders():
    arcs, _, _ = figures.read_report(REPORT)
    # LO-skew stages rise in 0.02 and fall in 0.01, HI-skew stages rise in 0.01 and fall in 0.03
    assert figures.line_total(arcs, True) == pytest.approx(4 * (0.02 + 0.03))
    assert figures.line_total(arcs, False) == pytest.approx(4 * (0.01 + 0.01))


def test_a_missing_stage_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    report.write_text("\n".join(line for line in REPORT.read_text().splitlines() if "ring_stage5" not in line))
    _, rings, _ = figures.read_report(report)
    with pytest.raises(KeyError, match="ring_stage5"):
        figures.ring_period(rings, "low", report)


def test_a_garbled_arc_line_fails(tmp_path):
    report = tmp_path / "cells.rpt"
    report.write_text(REPORT.read_text().replace("ring low ring_close gs_invhs_1 - 0.04000 0.08000",
                                                 "ring low ring_close gs_invhs_1 0.04000"))
    with pytest.raises(ValueError, match=r"cells.rpt:11: cannot read the arc 'ring low ring_close gs_invhs_1 0.04000'"):
        figures.read_report(report)

    report.write_text(REPORT.read_text().replace("arc line_stage3 gs_invhs_1 - 0.01000 0.03000",
                                                 "arc line_stage3 gs_invhs_1 - 0.01000 fast"))
    with pytest.raises(ValueError, match=r"cells.rpt:\d+: cannot read the arc 'arc line_stage3"):
        figures.read_report(report)


def corner_paths(report):
    _, sections = figures.read_corner_report(report)
    return {(corner, check): figures.corner_slacks(sections, corner, check, report)
            for corner, check in figures.CORNER_CHECKS}


def test_corner_slacks_take_the_least_path_in_either_order():
    found = corner_paths(CORNERS)
    # the least path first at slow and second at fast
    least, paths, _ = found[("slow_1p08V_125C", "setup")]
    assert (least["group"], least["endpoint"], least["slack"]) == ("dco", "count_reg3", -0.3)
    assert [path["group"] for path in paths] == ["dco", "ref_clk"]
    least, paths, _ = found[("fast_1p32V_m40C", "hold")]
    assert (least["group"], least["endpoint"], least["slack"]) == ("dco", "count_reg0", 0.12)
    assert [path["group"] for path in paths] == ["ref_clk", "dco"]
    assert figures.read_corner_report(CORNERS)[0] == ["kit_slow.lib", "geslice_slow_1p08V_125C.lib"]


def without_section(text, corner):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"slack {corner}"))
    end = next((index for index, line in enumerate(lines[start + 1:], start + 1) if line.startswith("slack ")),
               len(lines))
    return "\n".join(lines[:start] + lines[end:]) + "\n"


@pytest.mark.parametrize("corner, check", [("slow_1p08V_125C", "setup"), ("fast_1p32V_m40C", "hold")])
def test_a_report_without_a_corner_section_fails(tmp_path, corner, check):
    report = tmp_path / "corners.rpt"
    report.write_text(without_section(CORNERS.read_text(), corner))
    with pytest.raises(ValueError, match=f"corners.rpt has no {check} section at {corner}"):
        corner_paths(report)


def test_a_garbled_slack_line_fails(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text(CORNERS.read_text().replace("slack slow_1p08V_125C setup -0.30000",
                                                  "slack slow_1p08V_125C setup -0.3O000"))
    with pytest.raises(ValueError, match=r"corners.rpt:4: cannot read the worst slack"):
        figures.read_corner_report(report)

    report.write_text(CORNERS.read_text().replace("-0.3000   slack (VIOLATED)", "-0.3O00   slack (VIOLATED)"))
    with pytest.raises(ValueError, match=r"corners.rpt:29: cannot read the slack"):
        figures.read_corner_report(report)

    report.write_text(CORNERS.read_text().replace("4.2500   slack (MET)", "4.2500   slak (MET)"))
    with pytest.raises(ValueError, match="the hold path from tap_reg5 at fast_1p32V_m40C has no slack"):
        corner_paths(report)


def test_a_slack_off_its_times_fails(tmp_path):
    report = tmp_path / "corners.rpt"
    # just past the tolerance and just inside it, a setup and a hold path
    for old, new, fails in (("15.4000   slack", "15.4003   slack", True), ("15.4000   slack", "15.3999   slack", False),
                            ("0.1200   slack", "0.1197   slack", True), ("0.1200   slack", "0.1201   slack", False)):
        report.write_text(CORNERS.read_text().replace(old, new))
        if fails:
            with pytest.raises(ValueError, match="gives a slack of .* its required and arrival times"):
                corner_paths(report)
        else:
            corner_paths(report)


def test_a_worst_slack_off_the_least_path_fails(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text(CORNERS.read_text().replace("hold 0.12000", "hold 0.12030"))
    with pytest.raises(ValueError, match="gives a worst hold slack of 0.12030 ns at fast_1p32V_m40C, its least path"
                                         " 0.1200 ns"):
        corner_paths(report)
    report.write_text(CORNERS.read_text().replace("hold 0.12000", "hold 0.11990"))
    corner_paths(report)


@pytest.mark.parametrize("text", [None, "library (garbled) { cell (a) {\n"])
def test_the_corner_script_fails_on_a_liberty_it_cannot_read(tmp_path, text):
    liberty = tmp_path / "geslice_slow_1p08V_125C.lib"
    if text is not None:
        liberty.write_text(text)
    env = dict(os.environ, RESULTS_DIR=str(tmp_path), TIMING_REPORT=str(tmp_path / "slow.rpt"),
               TIMING_LIBS=str(liberty), TIMING_CORNER="slow_1p08V_125C", TIMING_CHECK="setup")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "corner_timing.tcl")], env=env,
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0
    assert f"cannot read the Liberty file {liberty}" in run.stderr
    assert not (tmp_path / "slow.rpt").exists()
