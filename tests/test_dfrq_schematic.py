import re

import pytest

import dfrq_trials
from dfrq_trials import CELL, DECK, edges, reset, reset_failures
from spicerun import CORNERS

TYPICAL = CORNERS[0]
VDD = TYPICAL[2]
MASTER_RESET = re.compile(r"(?m)^XMP_RM .*\n")


def failures(base, deck):
    """What the chosen sizing of a trial netlist gets wrong at typ_1p20V_27C."""
    found = []
    try:
        edges(base, "edges", TYPICAL, CELL, {}, deck)
    except AssertionError as error:
        found.append(str(error))
    figures = reset(base, "reset", TYPICAL, CELL, {}, deck)
    print(f"{deck.name}: Q peak {max(figures['peak_high'], figures['peak_low']) * 1e3:.1f} mV, RESET_B to Q "
          f"{figures['reset_q_high'] * 1e12:.1f} ps with CLK high and {figures['reset_q_low'] * 1e12:.1f} ps "
          f"with CLK low")
    return found + reset_failures(figures, VDD)


def test_chosen_sizing_follows_d_and_holds_reset(tmp_path):
    assert failures(tmp_path, DECK) == []


def test_netlist_without_the_master_reset_pmos_fails(tmp_path):
    text = DECK.read_text()
    chosen = dfrq_trials.subcircuit(CELL)
    without, count = MASTER_RESET.subn("", chosen)
    assert count == 1, f"{CELL} in {DECK.name} has no single XMP_RM"
    copy = tmp_path / "dfrq_trials_without_mp_rm.sp"
    copy.write_text(text.replace(chosen, without))
    run = tmp_path / "run"
    run.mkdir()

    found = failures(run, copy)
    assert any("RESET_B to Q" in failure for failure in found), found


def reset_figures(**changes):
    figures = {"peak_high": 0.01, "peak_low": 0.01, "reset_q_high": 200e-12, "reset_q_low": 200e-12}
    return figures | changes


def test_reset_peak_just_past_the_limit_fails_either_instance():
    limit = dfrq_trials.SWING_FRACTION * VDD
    assert reset_failures(reset_figures(peak_high=limit - 1e-4), VDD) == []
    assert reset_failures(reset_figures(peak_high=limit + 1e-4), VDD)
    assert reset_failures(reset_figures(peak_low=limit + 1e-4), VDD)


def test_reset_with_the_clock_high_just_past_its_factor_fails():
    factor = dfrq_trials.RESET_CLOCK_FACTOR
    assert reset_failures(reset_figures(reset_q_high=200e-12 * factor * 0.999), VDD) == []
    assert reset_failures(reset_figures(reset_q_high=200e-12 * factor * 1.001), VDD)


def test_q_levels_just_past_the_swing_fraction_fail():
    low, high = dfrq_trials.SWING_FRACTION * VDD, (1 - dfrq_trials.SWING_FRACTION) * VDD
    good = {"q_first": low - 1e-4, "q_second": high + 1e-4, "q_third": low - 1e-4}
    assert dfrq_trials.edge_failures(good, VDD) == []
    assert dfrq_trials.edge_failures(good | {"q_second": high - 1e-4}, VDD)
    assert dfrq_trials.edge_failures(good | {"q_third": low + 1e-4}, VDD)


def test_largest_move_takes_either_edge_and_direction():
    quiet = {"read_before_rise": 0.0, "read_max_rise": 0.0, "read_min_rise": 0.0,
             "read_before_fall": 1.2, "read_max_fall": 1.2, "read_min_fall": 1.2}
    assert dfrq_trials.largest_move(quiet | {"read_max_rise": 0.3, "read_min_fall": 1.1}) == pytest.approx(0.3)
    assert dfrq_trials.largest_move(quiet | {"read_max_rise": 0.1, "read_min_fall": 0.9}) == pytest.approx(0.3)


def test_garbled_liberty_names_its_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { capacitive_load_unit (1,pf); cell (sg13g2_inv_1) { pin (A) { "
                    "capacitance : oops; } } }")
    with pytest.raises(ValueError, match="garbled.lib"):
        dfrq_trials.inverter_capacitance(path)
    with pytest.raises(ValueError, match="missing.lib"):
        dfrq_trials.inverter_capacitance(tmp_path / "missing.lib")


def test_liberty_capacitance_is_read_in_its_unit(tmp_path):
    path = tmp_path / "inv.lib"
    path.write_text("library (x) { capacitive_load_unit (1,ff); cell (sg13g2_inv_1) { pin (A) { "
                    "direction : input; capacitance : 2.5; } } cell (other) { pin (A) { capacitance : 9; } } }")
    assert dfrq_trials.inverter_capacitance(path) == pytest.approx(2.5e-15)


def test_netlist_without_the_subcircuit_names_its_file(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("* nothing\n.end\n")
    with pytest.raises(ValueError, match="empty.sp"):
        dfrq_trials.default_widths(CELL, path)
