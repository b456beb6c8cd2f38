import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the locked corners: name, model section, supply and temperature
CORNERS = [
    ("typ_1p20V_27C", "tt", 1.2, 27),
    ("slow_1p08V_125C", "ss", 1.08, 125),
    ("fast_1p32V_m40C", "ff", 1.32, -40),
]
TROUBLE = re.compile(r"(?im)^.*(\bfailed\b|^\s*(error|fatal)\b).*$")


def run_folder(tmp_path, name):
    """A run folder holding the kit's .spiceinit, limited to one ngspice thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    kit_init = Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not kit_init.is_file():
        pytest.fail(f"the kit has no ngspice .spiceinit at {kit_init}")
    folder = tmp_path / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    return folder


# Each deck bounds its run by its stop time and step. This only ends a hung ngspice,
# far above the few seconds that these decks take.
HANG_GUARD_S = 600


def simulate(folder, deck, names, timeout=HANG_GUARD_S, signed=False):
    """Runs a deck in batch mode and returns the figures it prints as `name = value`, which must be
    positive unless signed, as node levels that sit a little below zero and setup or hold times are."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # ngspice exits 0 after some errors inside .control, so the log is read too
    trouble = [match.group(0).strip() for match in TROUBLE.finditer(log)]
    assert done.returncode == 0 and not trouble, \
        f"ngspice failed on {deck} (exit {done.returncode}): {trouble[:4]}, see {folder / 'run.log'}"

    pattern = re.compile(r"(?m)^\s*(" + "|".join(names) + r")\s*=\s*(\S+)")
    figures = {}
    for name, value in pattern.findall(log):
        assert name not in figures, f"{name} was printed twice, see {folder / 'run.log'}"
        figures[name] = float(value)
    assert sorted(figures) == sorted(names), f"figures missing, see {folder / 'run.log'}"
    assert all(math.isfinite(value) and (signed or value > 0) for value in figures.values()), figures
    return figures


def rst_table(header, rows):
    """A simple reStructuredText table of the header and rows, columns as wide as their longest entry."""
    sizes = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(name.ljust(size) for name, size in zip(header, sizes)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(size) for cell, size in zip(row, sizes)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def trial_deck(deck, folder, corner, replacements, name):
    """Writes a schematic trial deck at a corner, each replaced line found exactly once."""
    _, process, vdd, temp = corner
    text = deck.read_text().replace("../../", f"{ROOT}/")
    replacements = [
        (r"(?m)^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{process}"),
        (r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"(?m)^\.temp \S+$", f".temp {temp}"),
        *replacements,
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text)
        assert count == 1, f"{deck.name} has no single line for {line}"
    path = folder / name
    path.write_text(text)
    return path
