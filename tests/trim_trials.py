#!/usr/bin/env python3
"""Runs the trim bench on schematic trial sizings of gs_dcotrim_1 at the three locked
corners and prints the table of doc/trim_trials.rst."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun
from spicerun import CORNERS, ROOT, rst_table, run_folder, simulate

DECK = ROOT / "tests" / "cases" / "trim_trials.sp"
NAMES = ["period_trim0_ps", "period_trim1_ps", "step_pct"]
STEP_MIN = 0.5
STEP_MAX = 2.0
PMOS_FINGER_UM = 1.24

# at most four ngspice at once on a shared machine
JOBS = 4

# load, switch width, nMOS load width and pMOS load width in um (0 for no device),
# and capacitors at Y and C in fF in place of wiring
TRIALS = [
    ("nMOS", 0.15, 0.96, 0, 0, 0),
    ("nMOS", 0.15, 0.15, 0, 0, 0),
    ("nMOS", 0.15, 0.30, 0, 0, 0),
    ("nMOS", 0.15, 0.50, 0, 0, 0),
    ("nMOS", 0.15, 0.70, 0, 0, 0),
    ("nMOS", 0.30, 0.30, 0, 0, 0),
    ("nMOS", 0.30, 0.50, 0, 0, 0),
    ("nMOS", 0.30, 0.96, 0, 0, 0),
    ("nMOS", 0.50, 0.50, 0, 0, 0),
    ("nMOS", 0.50, 0.96, 0, 0, 0),
    ("pMOS", 0.15, 0, 0.15, 0, 0),
    ("pMOS", 0.15, 0, 0.31, 0, 0),
    ("pMOS", 0.15, 0, 0.62, 0, 0),
    ("pMOS", 0.15, 0, 1.24, 0, 0),
    ("pMOS", 0.15, 0, 2.48, 0, 0),
    ("pMOS", 0.30, 0, 0.62, 0, 0),
    ("pMOS", 0.30, 0, 1.24, 0, 0),
    ("pMOS", 0.30, 0, 2.48, 0, 0),
    ("none", 0.15, 0, 0, 0, 0),
    ("none", 0.30, 0, 0, 0, 0),
    ("none", 0.50, 0, 0, 0, 0),
    ("none", 0.96, 0, 0, 0, 0),
    ("both", 0.15, 0.50, 1.24, 0, 0),
    ("both", 0.15, 0.96, 2.48, 0, 0),
    ("nMOS", 0.15, 0.30, 0, 1, 0),
    ("nMOS", 0.15, 0.30, 0, 0, 1),
    ("nMOS", 0.15, 0.30, 0, 1, 1),
    ("nMOS", 0.15, 0.50, 0, 1, 0),
    ("nMOS", 0.15, 0.50, 0, 0, 1),
    ("nMOS", 0.15, 0.50, 0, 1, 1),
    ("nMOS", 0.30, 0.30, 0, 1, 0),
    ("nMOS", 0.30, 0.30, 0, 0, 1),
    ("nMOS", 0.30, 0.30, 0, 1, 1),
    ("pMOS", 0.15, 0, 0.31, 1, 0),
    ("pMOS", 0.15, 0, 0.31, 0, 1),
    ("pMOS", 0.15, 0, 0.31, 1, 1),
    ("nMOS", 0.15, 0.15, 0, 0.75, 0.5),
    ("nMOS", 0.15, 0.30, 0, 0.75, 0.5),
    ("pMOS", 0.15, 0, 0.15, 0.75, 0.5),
    ("pMOS", 0.15, 0, 0.31, 0.75, 0.5),
    ("none", 0.30, 0, 0, 0.75, 0),
    ("none", 0.50, 0, 0, 0.75, 0),
    ("nMOS", 0.15, 0.30, 0, 0.5, 0.25),
    ("nMOS", 0.15, 0.30, 0, 1, 0.75),
    ("pMOS", 0.15, 0, 0.31, 0.5, 0.25),
    ("pMOS", 0.15, 0, 0.31, 1, 0.75),
    ("nMOS", 0.15, 0.22, 0, 0, 0),
    ("nMOS", 0.15, 0.22, 0, 0.75, 0.5),
    ("nMOS", 0.15, 0.22, 0, 0.5, 0.25),
    ("nMOS", 0.15, 0.22, 0, 1, 0.75),
]


def trial_deck(folder, corner, trial):
    _, switch, nmos_load, pmos_load, wire_y, wire_c = trial
    sizes = ".param wswitch={}u wnload={}u wpload={}u cy={}f cc={}f".format(
        switch, nmos_load or 1, pmos_load or 1, wire_y, wire_c)
    replacements = [(r"(?m)^\.param wswitch=.*$", sizes)]
    if not nmos_load:
        replacements.append((r"(?m)^XMNL ", "*XMNL "))
    if not pmos_load:
        replacements.append((r"(?m)^XMPL ", "*XMPL "))
    return spicerun.trial_deck(DECK, folder, corner, replacements, "trim_trial.sp")


def run(base, number, corner, trial):
    folder = run_folder(base, f"trial{number}_{corner[0]}")
    try:
        return simulate(folder, trial_deck(folder, corner, trial), NAMES)
    except AssertionError as failure:
        print(f"trial {number} at {corner[0]}: {failure}", file=sys.stderr)
        return None


def width(value, finger=None):
    if not value:
        return "none"
    if finger and value > finger:
        return f"{value:.2f} ({round(value / finger)} fingers)"
    return f"{value:.2f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="folder that keeps the run folders")
    parser.add_argument("--first", type=int, default=1, help="number of the first trial to run")
    arguments = parser.parse_args()
    chosen = list(enumerate(TRIALS, 1))[arguments.first - 1:]

    base = arguments.keep or Path(tempfile.mkdtemp(prefix="trim_trials_"))
    base.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [[pool.submit(run, base, number, corner, trial) for corner in CORNERS]
                   for number, trial in chosen]
        results = [[future.result() for future in row] for row in futures]

    rows = []
    for (number, trial), figures in zip(chosen, results):
        load, switch, nmos_load, pmos_load, wire_y, wire_c = trial
        sizes = [number, load, f"{switch:.2f}", width(nmos_load), width(pmos_load, PMOS_FINGER_UM), f"{wire_y:g} / {wire_c:g}"]
        if any(f is None for f in figures):
            steps = [f"{f['step_pct']:.3f}" if f else "failed" for f in figures]
            rows.append([*sizes, *steps, "failed", "failed"])
            continue
        steps = [f["step_pct"] for f in figures]
        margins = f"{min(steps) - STEP_MIN:.2f} / {STEP_MAX - max(steps):.2f}"
        periods = f"{figures[0]['period_trim0_ps']:.1f} / {figures[1]['period_trim0_ps']:.1f}"
        rows.append([*sizes, *(f"{step:.3f}" for step in steps), margins, periods])

    header = ["trial", "load", "switch (um)", "nMOS load (um)", "pMOS load (um)", "wiring Y / C (fF)",
              "step typ (%)", "step slow (%)", "step fast (%)", "margin to min / max (%)",
              "period typ / slow (ps)"]
    print(rst_table(header, rows))
    print(f"run folders in {base}", file=sys.stderr)


if __name__ == "__main__":
    main()
