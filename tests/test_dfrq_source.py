import re
import subprocess

import pytest

import dfrq_trials
from dfrq_trials import CELL, DECK, edges, reset, reset_failures
from spicerun import CORNERS, ROOT
from test_elmore_order import GESLICE

TYPICAL = CORNERS[0]
VDD = TYPICAL[2]
# the schematic written from cells/gs_dfrq_1.toml, under another name beside the trial netlist's
SOURCE = "gs_dfrq_1_source"
SLAVE_RESET = re.compile(r"(?m)^XMP_RS .*\n")
MASTER_RESET = re.compile(r"(?m)^Xmaster_MP1 .*\n")


def source_schematic(tmp_path):
    build = tmp_path / "build"
    for step in (["size"], ["views", "--schematic"]):
        done = subprocess.run([str(GESLICE), "--build", str(build), *step, CELL],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            pytest.fail(f"geslice {' '.join(step)} {CELL}: {done.stderr}")
    text = (build / "spice" / f"{CELL}.spice").read_text()
    return dfrq_trials.subcircuit(CELL, text=text, path=build / "spice" / f"{CELL}.spice")


def deck_with(tmp_path, subcircuit):
    """The trial deck with the source's subcircuit added as gs_dfrq_1_source."""
    renamed = re.sub(rf"\b{CELL}\b", SOURCE, subcircuit)
    deck = tmp_path / "dfrq_source.sp"
    text = DECK.read_text()
    end = text.rindex(".end")
    deck.write_text(text[:end] + renamed + "\n" + text[end:])
    return deck


def failures(base, deck):
    found = []
    try:
        figures = edges(base, "edges", TYPICAL, SOURCE, {}, deck)
        print(f"{deck.name}: clock-to-Q {figures['cq_rise'] * 1e12:.1f} / {figures['cq_fall'] * 1e12:.1f} ps")
    except AssertionError as error:
        found.append(str(error))
    figures = reset(base, "reset", TYPICAL, SOURCE, {}, deck)
    print(f"{deck.name}: RESET_B to Q {figures['reset_q_high'] * 1e12:.1f} ps with CLK high and "
          f"{figures['reset_q_low'] * 1e12:.1f} ps with CLK low")
    return found + reset_failures(figures, VDD)


@pytest.fixture
def source_cell(monkeypatch):
    # the slave transmission gate of the source's schematic reads M_B
    monkeypatch.setitem(dfrq_trials.CELLS, SOURCE, (dfrq_trials.CELLS[CELL][0], "m_b"))


def test_source_follows_d_and_holds_reset(tmp_path, source_cell):
    if not GESLICE.is_file():
        pytest.fail(f"{GESLICE} is missing, build it with make")
    assert failures(tmp_path, deck_with(tmp_path, source_schematic(tmp_path))) == []


def failures_without(tmp_path, device, name):
    """What the source's schematic gets wrong once one device line is taken out."""
    without, count = device.subn("", source_schematic(tmp_path))
    assert count == 1, f"the schematic of {CELL} has no single {name}"
    run = tmp_path / "run"
    run.mkdir()
    return failures(run, deck_with(run, without))


def test_source_without_the_master_reset_pmos_fails(tmp_path, source_cell):
    assert failures_without(tmp_path, MASTER_RESET, "Xmaster_MP1") != []


@pytest.mark.xfail(strict=True, reason="listed miss plan:case:dfrq_slave_reset_device in signoff/pending")
def test_source_without_the_slave_reset_device_fails(tmp_path, source_cell):
    assert failures_without(tmp_path, SLAVE_RESET, "XMP_RS") != []
