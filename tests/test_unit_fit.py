import math
import tomllib

import pytest

from spicerun import ROOT, run_folder, simulate

DECK = ROOT / "tests" / "cases" / "unit_ieff.sp"
DEVICES = ROOT / "tech" / "devices.toml"
NAMES = ["ieff_n_ua_um", "ieff_p_ua_um", "ieff_ratio"]

# a factor of two, or n and p swapped (1/m), lands well outside this band
FACTOR = 1.35


def fitted_pn_ratio():
    if not DEVICES.is_file():
        pytest.fail(f"{DEVICES.relative_to(ROOT)} is missing")
    with DEVICES.open("rb") as source:
        unit = tomllib.load(source).get("unit", {})
    if "pn_ratio" not in unit:
        pytest.fail(f"{DEVICES.relative_to(ROOT)} has no [unit] pn_ratio")
    ratio = float(unit["pn_ratio"])
    assert math.isfinite(ratio) and ratio > 0, f"pn_ratio = {ratio}"
    return ratio


def test_pn_ratio_matches_effective_current_ratio(tmp_path):
    pn_ratio = fitted_pn_ratio()
    figures = simulate(run_folder(tmp_path, "ieff"), DECK, NAMES, timeout=15)
    ieff_ratio = figures["ieff_ratio"]
    assert math.isclose(ieff_ratio, figures["ieff_n_ua_um"] / figures["ieff_p_ua_um"], rel_tol=1e-3), figures

    # equal delay needs equal current, which makes Wp / Wn equal to Ieff(n) / Ieff(p)
    assert pn_ratio / FACTOR <= ieff_ratio <= pn_ratio * FACTOR, \
        f"ieff_ratio = {ieff_ratio:.4g} against pn_ratio = {pn_ratio:.4g} in tech/devices.toml"
