import re

from spicerun import ROOT, run_folder, simulate

WRAPPER = ROOT / "tests" / "cases" / "skew_schematic.sp"
NAMES = ["hs_edge", "ls_edge"]

# halving one network doubles the resistance of its edge, and the unit's edges are equal
HAND_RATIO = 0.5
FACTOR = 1.5


def exchanged_deck(folder):
    # the HI-skew sizes go to gs_invls_1 and the LO-skew sizes to gs_invhs_1
    other = {"gs_invhs_1": "gs_invls_1", "gs_invls_1": "gs_invhs_1"}
    cells = ""
    for name in other:
        text = (ROOT / "spice" / f"{name}.spice").read_text()
        text, count = re.subn(r"(?m)^(\.subckt|\.ends)\s+" + name, lambda m: f"{m[1]} {other[name]}", text)
        assert count == 2, f"spice/{name}.spice has no .subckt and .ends of {name}"
        cells += text

    deck = folder / "skew_exchanged.sp"
    lines = [line for line in WRAPPER.read_text().splitlines() if "spice/gs_inv" not in line]
    deck.write_text("\n".join(line.replace("../../", f"{ROOT}/") for line in lines[:-1]) + "\n" + cells + ".end\n")
    return deck


def test_skew_figures_near_the_hand_ratio(tmp_path):
    figures = simulate(run_folder(tmp_path, "schematic"), WRAPPER, NAMES)
    for name, value in figures.items():
        assert HAND_RATIO / FACTOR <= value <= HAND_RATIO * FACTOR, f"{name} = {value:.4g}, hand ratio {HAND_RATIO}"


def test_exchanged_sizes_reverse_the_sense(tmp_path):
    folder = run_folder(tmp_path, "exchanged")
    figures = simulate(folder, exchanged_deck(folder), NAMES)
    for name, value in figures.items():
        assert value > 1.0, f"{name} = {value:.4g} with the skew sizes exchanged"
