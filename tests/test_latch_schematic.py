import os
import re
import subprocess

import pytest

from spicerun import ROOT, run_folder, simulate
from test_elmore_order import GESLICE

SOURCE = "tests/cases/gs_tmplatr_1.toml"
DECK = ROOT / "tests" / "cases" / "latch_schematic.sp"
HIGH = ["follows_high", "holds_high", "follows_again", "released"]
LOW = ["follows_low", "holds_low", "reset_early", "reset_in_hold", "reset_peak"]
# Q in units of the supply reads as 1 above 1 - LIMIT and as 0 below LIMIT
LIMIT = 0.1


def schematic(tmp_path):
    """The latch's schematic, written by geslice from its source into a build folder of the test."""
    if not (GESLICE.is_file() and os.access(GESLICE, os.X_OK)):
        pytest.fail(f"{GESLICE} is missing, build it with make")
    build = tmp_path / "build"
    for step in (["size"], ["views", "--schematic"]):
        done = subprocess.run([str(GESLICE), "--build", str(build), *step, SOURCE],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, f"geslice {' '.join(step)} {SOURCE}: {done.stderr}"
    return (build / "spice" / "gs_tmplatr_1.spice").read_text()


def misses(tmp_path, name, text):
    """The levels of Q that the latch misses at typ_1p20V_27C with the given schematic."""
    folder = run_folder(tmp_path, name)
    (folder / "latch.spice").write_text(text)
    deck_text, count = re.subn(r"(?m)^\.include SCHEMATIC$", ".include latch.spice", DECK.read_text())
    assert count == 1, f"{DECK.name} has no single line .include SCHEMATIC"
    deck = folder / "latch.sp"
    deck.write_text(deck_text)
    figures = simulate(folder, deck, HIGH + LOW, signed=True)
    found = [f"{figure} = {figures[figure]:.3f}" for figure in HIGH if figures[figure] < 1 - LIMIT]
    return found + [f"{figure} = {figures[figure]:.3f}" for figure in LOW if figures[figure] > LIMIT]


def test_latch_follows_holds_and_resets(tmp_path):
    assert misses(tmp_path, "latch", schematic(tmp_path)) == []


def test_latch_without_its_reset_device_keeps_q_set(tmp_path):
    text, count = re.subn(r"(?m)^XMR .*\n", "", schematic(tmp_path))
    assert count == 1, "the latch's schematic has no single reset device XMR"
    found = misses(tmp_path, "without_reset", text)
    assert any(miss.startswith("reset_in_hold") for miss in found), found
