import math
import tomllib

import pytest

from spicerun import ROOT, run_folder, simulate

DEVICES = ROOT / "tech" / "devices.toml"
FO4_DECK = ROOT / "tests" / "cases" / "unit_fo4.sp"
BISECTION_DECK = ROOT / "tests" / "cases" / "unit_pn.sp"
CONSTANTS = ["r_n_ohm_um", "r_p_ohm_um", "c_g_n_ff_um", "c_g_p_ff_um", "c_d_n_ff_um", "c_d_p_ff_um"]

# unit pMOS, one full finger of the pMOS gate band
UNIT_PMOS_UM = 1.24

# Both bands allow 1.33 either way, so a factor of two in a figure falls outside, and so
# do n and p swapped, which would put m at 0.27 of the bisection instead of the 1.03 of
# the run of 2026-12-20.
FO4_FACTOR = 1.33
PN_FACTOR = 1.33


def typical_fit():
    if not DEVICES.is_file():
        pytest.fail(f"{DEVICES.relative_to(ROOT)} is missing")
    with DEVICES.open("rb") as source:
        fits = tomllib.load(source).get("fit", [])
    typical = [fit for fit in fits if fit.get("process") == "tt" and fit.get("temp") == 27]
    if len(typical) != 1:
        pytest.fail(f"{DEVICES.relative_to(ROOT)} holds {len(typical)} fits for tt at 27 C, not one")
    fit = typical[0]
    for name in CONSTANTS:
        if name not in fit:
            pytest.fail(f"{DEVICES.relative_to(ROOT)} has no {name} for tt at 27 C")
        assert math.isfinite(fit[name]) and fit[name] > 0, f"{name} = {fit[name]}"
    return fit


def unit_widths(fit):
    pn_ratio = fit["r_p_ohm_um"] / fit["r_n_ohm_um"]
    return round(UNIT_PMOS_UM / pn_ratio, 2), UNIT_PMOS_UM


def predicted_fo4_ps(fit, wn, wp):
    c_in = fit["c_g_n_ff_um"] * wn + fit["c_g_p_ff_um"] * wp
    c_par = fit["c_d_n_ff_um"] * wn + fit["c_d_p_ff_um"] * wp
    load_ff = 4 * c_in + c_par
    return {"fo4_fall_ps": fit["r_n_ohm_um"] / wn * load_ff * 1e-3,
            "fo4_rise_ps": fit["r_p_ohm_um"] / wp * load_ff * 1e-3}


def fo4_misses(tmp_path, ramp):
    fit = typical_fit()
    wn, wp = unit_widths(fit)
    folder = run_folder(tmp_path, "fo4")
    deck = folder / "unit_fo4_run.sp"
    deck.write_text(f"* FO4 of the unit inverter, wn = {wn} um, wp = {wp} um, {ramp} rail to rail\n"
                    f".param wn={wn}u wp={wp}u\n.include {FO4_DECK}\n.param ramp={ramp}\n.end\n")
    simulated = simulate(folder, deck, ["fo4_fall_ps", "fo4_rise_ps"])
    predicted = predicted_fo4_ps(fit, wn, wp)
    misses = [f"{name}: predicted {predicted[name]:.4g}, simulated {simulated[name]:.4g}, "
              f"ratio {predicted[name] / simulated[name]:.3f}"
              for name in simulated
              if not 1 / FO4_FACTOR <= predicted[name] / simulated[name] <= FO4_FACTOR]
    return f"wn = {wn} um, wp = {wp} um, {ramp} ramp: " + "; ".join(misses) if misses else ""


def test_fo4_delay_with_a_step_input_matches_the_constants(tmp_path):
    # R x C is a step response; the run of 2026-12-20 read 0.893 (fall) and 0.905 (rise)
    misses = fo4_misses(tmp_path, "2p")
    assert not misses, misses


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:fo4_ramp in signoff/pending")
def test_fo4_delay_with_the_bench_ramp_matches_the_constants(tmp_path):
    # The run of 2026-12-20 read 0.673 (fall) and 0.684 (rise), because R x C leaves out
    # the 12 ps that the 30 ps input ramp adds over a step.
    misses = fo4_misses(tmp_path, "50p")
    assert not misses, misses


def test_pn_ratio_matches_the_bisection(tmp_path):
    fit = typical_fit()
    pn_ratio = fit["r_p_ohm_um"] / fit["r_n_ohm_um"]
    figures = simulate(run_folder(tmp_path, "bisection"), BISECTION_DECK,
                       ["wn_um", "pn_ratio", "rise_ps", "fall_ps"])
    bisected = figures["pn_ratio"]
    assert 1 / PN_FACTOR <= pn_ratio / bisected <= PN_FACTOR, \
        f"m = {pn_ratio:.4g} in tech/devices.toml against {bisected:.4g} by bisection"
