import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "tests" / "cases" / "skew_schematic.sp"

# halving one network doubles the resistance of its edge, and the unit's edges are equal
HAND_RATIO = 0.5
FACTOR = 1.5

FIGURE = re.compile(r"(?m)^\s*(hs_edge|ls_edge)\s*=\s*(\S+)")
TROUBLE = re.compile(r"(?im)^.*(\bfailed\b|^\s*(error|fatal)\b).*$")


def run_folder(tmp_path, name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit_init = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    return folder


def simulate(folder, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    trouble = [match.group(0).strip() for match in TROUBLE.finditer(log)]
    assert done.returncode == 0 and not trouble, \
        f"ngspice failed on {deck} (exit {done.returncode}): {trouble[:4]}, see {folder / 'run.log'}"

    figures = {}
    for name, value in FIGURE.findall(log):
        assert name not in figures, f"{name} was printed twice, see {folder / 'run.log'}"
        figures[name] = float(value)
    assert sorted(figures) == ["hs_edge", "ls_edge"], f"figures missing, see {folder / 'run.log'}"
    assert all(math.isfinite(value) and value > 0 for value in figures.values()), figures
    return figures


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
    figures = simulate(run_folder(tmp_path, "schematic"), WRAPPER)
    for name, value in figures.items():
        assert HAND_RATIO / FACTOR <= value <= HAND_RATIO * FACTOR, f"{name} = {value:.4g}, hand ratio {HAND_RATIO}"


def test_exchanged_sizes_reverse_the_sense(tmp_path):
    folder = run_folder(tmp_path, "exchanged")
    figures = simulate(folder, exchanged_deck(folder))
    for name, value in figures.items():
        assert value > 1.0, f"{name} = {value:.4g} with the skew sizes exchanged"
