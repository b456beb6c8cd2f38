import json
import os
import subprocess

import pytest

from spicerun import ROOT
from test_elmore_order import GESLICE


def place(tmp_path, name):
    """Sizes and places a template test cell of several stages in a build folder of the test."""
    if not (GESLICE.is_file() and os.access(GESLICE, os.X_OK)):
        pytest.fail(f"{GESLICE} is missing, build it with make")
    build = tmp_path / "build"
    source = f"tests/cases/{name}.toml"
    for step in ("size", "place"):
        done = subprocess.run([str(GESLICE), "--build", str(build), step, source],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, f"geslice {step} {source}: {done.stderr.strip()}"
    return json.loads((build / name / "placement.json").read_text()), done.stdout


def test_the_and2_places_in_two_stages_and_joins_x_b(tmp_path):
    placement, printed = place(tmp_path, "gs_tmpand2_1")
    assert [stage["name"] for stage in placement["stages"]] == ["nand", "inverter"]
    assert placement["joining"]["nets"] == ["X_B"]
    assert "gs_tmpand2_1: joining of X_B in " in printed
    shared = [s for s in placement["stations"] if s["kind"] == "nmos" and s["lane"] == placement["stages"][1]["columns"][0]]
    assert [s["net"] for s in shared] == ["VSS"], "the NAND and the inverter share VSS on the joint"


def test_the_buffer_places(tmp_path):
    place(tmp_path, "gs_tmpbuf_1")


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:gs_tmplatr_1 in signoff/pending")
def test_the_latch_places_and_joins(tmp_path):
    place(tmp_path, "gs_tmplatr_1")
