import csv
import re
import tomllib

import pytest

from spicerun import ROOT
from test_char_figures import (DEVICES, LIBERTY, NETLISTS, piece, read_liberty, spice_number, table, within,
                               wiring_capacitance)

COMPARE = ROOT / "runs" / "compare.csv"

# cell, corner and figure of the delay compared with the Liberty table
DELAY = ("gs_invhs_1", "typ_1p20V_27C", "cell_rise:A", "cell_rise")

# cell, corner and figure of the energy compared with a hand product
ENERGY = ("gs_invhs_1", "typ_1p20V_27C", "energy:A")
VDD = 1.2
FIT = ("tt", 27)

# The table is bilinear between simulated points of the same netlist, and the
# two runs differ in their time step and window.
DELAY_FACTOR = 1.05

# The hand product counts the load, the output node's diffusion and wiring, and
# leaves out the short-circuit current and the input's coupling through the
# gate overlaps, which read a few percent either way. It still fails a factor
# of two and a supply energy that leaves the load out.
ENERGY_FACTOR = 1.3


def rows():
    if not COMPARE.is_file():
        pytest.fail(f"{COMPARE} is missing (make compare writes it)")
    lines = [line for line in COMPARE.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def row(cell, corner, figure):
    found = [each for each in rows() if (each["cell"], each["corner"], each["figure"]) == (cell, corner, figure)]
    assert len(found) == 1, f"{COMPARE} has {len(found)} rows of {figure} of {cell} at {corner}, expected one"
    return found[0]


def interpolate(index_1, index_2, values, slew, load):
    """Bilinear interpolation inside a table, as a timing tool reads it."""
    def segment(axis, value):
        assert axis[0] <= value <= axis[-1], f"{value} lies outside the index {axis[0]} to {axis[-1]}"
        k = max(i for i in range(len(axis) - 1) if axis[i] <= value)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, u = segment(index_1, slew)
    j, v = segment(index_2, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def test_interpolation_reads_the_corners_and_the_middle():
    values = [[1.0, 3.0], [5.0, 11.0]]
    assert interpolate([0, 1], [0, 2], values, 0, 0) == 1.0
    assert interpolate([0, 1], [0, 2], values, 1, 2) == 11.0
    assert interpolate([0, 1], [0, 2], values, 0.5, 1) == 5.0
    with pytest.raises(AssertionError):
        interpolate([0, 1], [0, 2], values, 1.5, 1)


def test_compared_delay_follows_the_liberty():
    cell, corner, figure, kind = DELAY
    compared = row(cell, corner, figure)
    slew, load = float(compared["slew_ns"]), float(compared["load_pf"])
    library = read_liberty(LIBERTY)
    pin = figure.split(":")[1]
    timing = library.group("cell", cell).group("pin", "Y").group("timing", related_pin=pin)
    index_1, index_2, values = table(timing.group(kind))
    liberty_ps = interpolate(index_1, index_2, values, slew, load) * 1e3
    value = float(compared["cell_value"])
    assert within(value, liberty_ps, DELAY_FACTOR), \
        f"{figure} of {cell} at {corner}: compare {value:.4g} ps, Liberty {liberty_ps:.4g} ps at {slew} ns and " \
        f"{load} pF, ratio {value / liberty_ps:.4g}, allowed {DELAY_FACTOR} either way"

    # the other edge of the same table lies outside the band
    other = table(timing.group("cell_fall" if kind == "cell_rise" else "cell_rise"))
    assert not within(value, interpolate(*other, slew, load) * 1e3, DELAY_FACTOR)


def output_capacitance(text, output):
    """Diffusion of the devices whose drain or source is on the output, and the wiring on it, in fF."""
    fits = [fit for fit in tomllib.loads(DEVICES.read_text())["fit"] if (fit["process"], fit["temp"]) == FIT]
    assert len(fits) == 1, f"tech/devices.toml has no single fit at {FIT[0]} and {FIT[1]} C"
    per_um = {"nmos": fits[0]["c_d_n_ff_um"], "pmos": fits[0]["c_d_p_ff_um"]}
    diffusion = 0.0
    for drain, source, kind, rest in re.findall(r"(?mi)^[xm]\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_(nmos|pmos)\b(.*)$", text):
        width = re.search(r"\bw=(\S+)", rest)
        assert width, f"a {kind} on {output} has no width"
        sides = int(piece(drain, output)) + int(piece(source, output))
        diffusion += per_um[kind] * spice_number(width[1]) * 1e6 * sides
    return diffusion, wiring_capacitance(text, output)


def test_cycle_energy_near_the_hand_product():
    cell, corner, figure = ENERGY
    compared = row(cell, corner, figure)
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing (signoff extract signoff/geslice.toml writes it)")
    diffusion, wiring = output_capacitance(path.read_text(), "Y")
    load_ff = float(compared["load_pf"]) * 1e3
    hand = (load_ff + diffusion + wiring) * VDD ** 2
    value = float(compared["cell_value"])
    assert within(value, hand, ENERGY_FACTOR), \
        f"{figure} of {cell} at {corner}: compare {value:.4g} fJ, hand product {hand:.4g} fJ " \
        f"(load {load_ff:.4g} fF, diffusion {diffusion:.4g} fF, wiring {wiring:.4g} fF), ratio {value / hand:.4g}"
    assert not within(value, (diffusion + wiring) * VDD ** 2, ENERGY_FACTOR)
    assert not within(2 * value, hand, ENERGY_FACTOR)


def test_compare_rows_are_complete():
    found = rows()
    cells = {each["cell"] for each in found}
    assert cells == {"gs_invhs_1", "gs_invls_1", "gs_nand2rst_1", "gs_dcotrim_1"}, cells
    for each in found:
        assert each["corner"] in {"typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C"}, each
        if each["kit_value"] == "":
            # the trim stage's step has no kit figure
            assert each["figure"] == "purpose" and each["ratio"] == "" and each["cell"] == "gs_dcotrim_1", each
            continue
        assert float(each["kit_value"]) != 0 and abs(float(each["ratio"]) - float(each["cell_value"]) / float(each["kit_value"])) < 1e-4 * abs(float(each["ratio"])) + 1e-6, each
    purposes = {(each["cell"], each["corner"]) for each in found if each["figure"] == "purpose"}
    assert len(purposes) == 12
