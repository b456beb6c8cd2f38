#!/usr/bin/env python3
"""Runs the NAND bench on schematic trial sizings of gs_nand2rst_1 at the three locked
corners and prints the table of doc/nand_trials.rst."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import spicerun
from spicerun import CORNERS, ROOT, rst_table, run_folder, simulate
from test_elmore_order import GESLICE, parse_elmore

DECK = ROOT / "tests" / "cases" / "nand_trials.sp"
NAMES = ["fast_ratio", "cap_ratio", "a_last_fall", "a_first_rise"]
FAST_MAX = 1.0
CAP_MIN = 1.4

# asym value and the pMOS widths in um that replace the estimator's, if any
TRIALS = [
    ("4/3", None, None),
    ("7/5", None, None),
    ("10/7", None, None),
    ("3/2", None, None),
    ("8/5", None, None),
    ("4/3", 0.62, None),
    ("7/5", 0.84, None),
    ("7/5", 0.62, None),
    ("3/2", 0.84, None),
    ("3/2", 0.62, None),
    ("7/5", None, 2.48),
    ("3/2", None, 1.86),
    ("3/2", None, 2.48),
    ("3/2", 0.84, 2.48),
    ("8/5", None, 1.86),
    ("8/5", None, 2.48),
    ("5/3", None, 2.48),
]


def estimator_widths(asym):
    """nMOS and pMOS widths in um from `geslice elmore`, on the cell's 10 nm step."""
    arguments = ["elmore", "!(A&RESET_B)", "--asym", f"A={asym}", "--tech", "sg13g2", "--last", "RESET_B"]
    done = subprocess.run([str(GESLICE), *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    widths, nodes, _ = parse_elmore(done.stdout)

    # the deck puts A next to the output, as the estimator does
    assert nodes["A", "nmos"] == ("Y", "n1") and nodes["RESET_B", "nmos"] == ("n1", "VSS"), nodes
    return {device: round(width, 2) for device, width in widths.items()}


def trial_deck(folder, corner, widths):
    sizes = ".param wna={}u wnr={}u wpa={}u wpr={}u".format(
        widths["A", "nmos"], widths["RESET_B", "nmos"], widths["A", "pmos"], widths["RESET_B", "pmos"])
    return spicerun.trial_deck(DECK, folder, corner, [(r"(?m)^\.param wna=.*$", sizes)], "nand_trial.sp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="folder that keeps the run folders")
    arguments = parser.parse_args()
    if not GESLICE.is_file():
        sys.exit(f"{GESLICE} is missing, build it with cargo build --release --locked")

    base = arguments.keep or Path(tempfile.mkdtemp(prefix="nand_trials_"))
    base.mkdir(parents=True, exist_ok=True)
    rows = []
    for number, (asym, pmos_a, pmos_reset) in enumerate(TRIALS, 1):
        widths = estimator_widths(asym)
        if pmos_a:
            widths["A", "pmos"] = pmos_a
        if pmos_reset:
            widths["RESET_B", "pmos"] = pmos_reset

        figures = []
        for corner in CORNERS:
            folder = run_folder(base, f"trial{number}_{corner[0]}")
            figures.append(simulate(folder, trial_deck(folder, corner, widths), NAMES))
        fast_margin = (FAST_MAX - max(f["fast_ratio"] for f in figures)) / FAST_MAX * 100
        cap_margin = (min(f["cap_ratio"] for f in figures) - CAP_MIN) / CAP_MIN * 100
        rows.append([
            asym,
            "{:.2f} / {:.2f}".format(widths["A", "nmos"], widths["RESET_B", "nmos"]),
            "{:.2f} / {:.2f}".format(widths["A", "pmos"], widths["RESET_B", "pmos"]),
            *(f"{f['fast_ratio']:.3f}" for f in figures),
            *(f"{f['cap_ratio']:.3f}" for f in figures),
            f"{fast_margin:.1f} / {cap_margin:.1f}",
            f"{figures[1]['a_last_fall'] * 1e12:.1f}",
            f"{figures[1]['a_first_rise'] * 1e12:.1f}",
        ])

    header = ["asym", "nMOS A / RESET_B (um)", "pMOS A / RESET_B (um)",
              "fast_ratio typ", "fast_ratio slow", "fast_ratio fast",
              "cap_ratio typ", "cap_ratio slow", "cap_ratio fast",
              "margin fast / cap (%)", "Y fall, A last, slow (ps)", "Y rise, A falls, slow (ps)"]
    print(rst_table(header, rows))
    print(f"run folders in {base}", file=sys.stderr)


if __name__ == "__main__":
    main()
