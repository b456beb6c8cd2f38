import math
import re
import tomllib

import pytest

from spicerun import ROOT, run_folder, simulate
from test_elmore_order import estimator_output, parse_elmore

CASES = ROOT / "tests" / "cases"
WRAPPER = CASES / "nand_schematic.sp"
DEVICES = ROOT / "tech" / "devices.toml"
NAMES = ["fast_ratio", "cap_ratio", "a_last_fall", "reset_last_fall"]
CORNERS = {
    "typ_1p20V_27C": ("tt", 1.2, 27),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
}
ASYM = "3/2"
ELMORE = ["elmore", "!(A&RESET_B)", "--asym", f"A={ASYM}", "--tech", "sg13g2", "--last", "RESET_B"]
FINGER_UM = {"nmos": 0.96, "pmos": 1.24}
FAST_MAX = 1.0
CAP_MIN = 1.4

# The hand ratio leaves out the Miller charge of the gate-drain overlap. Both
# devices of A have their drain on Y, which swings the full supply, while the nMOS
# of RESET_B has its drain on n1, so ngspice reads 0.85 to 0.87 of the hand ratio.
# A band of 1.3 either way still fails a factor of two and the reciprocal.
CAP_FACTOR = 1.3
FACTOR = 2.0

DEVICE = re.compile(r"(?mi)^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\s+(.*)$")
CELL_INCLUDE = re.compile(r"(?m)^\.include\s+(\S*gs_nand2rst_1\S*\.spice)\s*$")


def cell_path():
    """The netlist of gs_nand2rst_1 that the wrapper includes."""
    found = CELL_INCLUDE.findall(WRAPPER.read_text())
    assert len(found) == 1, f"{WRAPPER.name} includes {len(found)} netlists of gs_nand2rst_1, expected one"
    return (CASES / found[0]).resolve()


def devices(text):
    """Each transistor as a dict of name, kind, drain, gate, source and width in um."""
    found = []
    for name, drain, gate, source, _, kind, parameters in DEVICE.findall(text):
        width = re.search(r"\bw=([\d.]+)u\b", parameters)
        assert width, f"{name} has no width in um"
        found.append({"name": name, "kind": kind, "drain": drain, "gate": gate.upper(), "source": source,
                      "w": float(width[1])})
    assert len(found) == 4, f"expected four transistors, found {len(found)}"
    return found


def device(cell, gate, kind):
    matches = [each for each in cell if each["gate"] == gate and each["kind"] == kind]
    assert len(matches) == 1, f"no single {kind} with gate {gate}"
    return matches[0]


def schematic(widths, nodes):
    """A subcircuit from the estimator's devices, wide ones split into fingers of the band."""
    lines = [".subckt gs_nand2rst_1 A RESET_B Y VDD VSS"]
    for number, ((gate, kind), width) in enumerate(sorted(widths.items())):
        drain, source = nodes[gate, kind]
        bulk = "VSS" if kind == "nmos" else "VDD"
        fingers = math.ceil(width / FINGER_UM[kind] - 1e-9)
        lines.append(f"XM{number} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l=0.13u ng={fingers} m=1")
    return "\n".join(lines + [".ends gs_nand2rst_1", ""])


def reversed_stack(text):
    """The cell text with RESET_B next to the output and A next to VSS, each keeping its width."""
    cell = devices(text)
    inner, outer = device(cell, "A", "nmos"), device(cell, "RESET_B", "nmos")
    swapped = {inner["name"]: (outer["drain"], outer["source"]), outer["name"]: (inner["drain"], inner["source"])}

    def swap(match):
        drain, source = swapped.get(match[1], (match[2], match[4]))
        return f"{match[1]} {drain} {match[3]} {source} {match[5]} sg13_lv_{match[6]} {match[7]}"

    return DEVICE.sub(swap, text)


def swapped_inputs(text):
    """The cell text with the ports A and RESET_B exchanged."""
    text, count = re.subn(r"(?mi)^(\.subckt\s+gs_nand2rst_1\s+)A\s+RESET_B\b", r"\1RESET_B A", text)
    assert count == 1, "the cell's port line does not start with A RESET_B"
    return text


def corner_deck(folder, corner, cell_text):
    """The wrapper at one corner, with the cell text in the run folder."""
    process, vdd, temp = CORNERS[corner]
    (folder / "gs_nand2rst_1.spice").write_text(cell_text)
    text = CELL_INCLUDE.sub(".include gs_nand2rst_1.spice", WRAPPER.read_text())
    replacements = [
        (r"(?m)^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{process}"),
        (r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"(?m)^\.temp \S+$", f".temp {temp}"),
    ]
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text)
        assert count == 1, f"{WRAPPER.name} has no single line for {line}"
    deck = folder / "nand_schematic.sp"
    deck.write_text(text.replace("../../", f"{ROOT}/"))
    return deck


def bench(tmp_path, name, corner, cell_text):
    folder = run_folder(tmp_path, name)
    return simulate(folder, corner_deck(folder, corner, cell_text), NAMES)


def gate_capacitances(cell):
    fits = tomllib.loads(DEVICES.read_text())["fit"]
    typical = [fit for fit in fits if fit["process"] == "tt" and fit["temp"] == 27]
    assert len(typical) == 1, "tech/devices.toml has no single fit at tt and 27 C"
    per_um = {"nmos": typical[0]["c_g_n_ff_um"], "pmos": typical[0]["c_g_p_ff_um"]}
    return {gate: sum(per_um[each["kind"]] * each["w"] for each in cell if each["gate"] == gate)
            for gate in ("A", "RESET_B")}


def test_cell_is_the_estimator_stack():
    cell = devices(cell_path().read_text())
    inner, outer = device(cell, "A", "nmos"), device(cell, "RESET_B", "nmos")
    assert (inner["drain"].upper() == "Y" and outer["source"].upper() == "VSS"
            and inner["source"].upper() == outer["drain"].upper()), \
        "the nMOS of A must sit next to Y and that of RESET_B next to VSS"

    command, output = estimator_output(ELMORE)
    widths, _, _ = parse_elmore(output)
    for gate, each in (("A", inner), ("RESET_B", outer)):
        assert each["w"] == pytest.approx(round(widths[gate, "nmos"], 2), abs=1e-6), \
            f"nMOS of {gate} is {each['w']} um, {command} gives {widths[gate, 'nmos']} um"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_bench_meets_both_rows(tmp_path, corner):
    figures = bench(tmp_path, "cell", corner, cell_path().read_text())
    assert figures["fast_ratio"] < FAST_MAX, f"fast_ratio = {figures['fast_ratio']:.4g} at {corner}"
    assert figures["cap_ratio"] >= CAP_MIN, f"cap_ratio = {figures['cap_ratio']:.4g} at {corner}"


def test_cap_ratio_near_the_gate_capacitances(tmp_path):
    text = cell_path().read_text()
    capacitance = gate_capacitances(devices(text))
    hand = capacitance["RESET_B"] / capacitance["A"]
    assert 1 / hand < hand / CAP_FACTOR, f"hand ratio {hand:.3g} is too near 1 to tell swapped inputs"

    value = bench(tmp_path, "cell", "typ_1p20V_27C", text)["cap_ratio"]
    assert hand / CAP_FACTOR <= value <= hand * CAP_FACTOR, f"cap_ratio = {value:.4g}, hand ratio {hand:.4g}"

    swapped = bench(tmp_path, "swapped", "typ_1p20V_27C", swapped_inputs(text))["cap_ratio"]
    assert not hand / CAP_FACTOR <= swapped <= hand * CAP_FACTOR, \
        f"cap_ratio = {swapped:.4g} with A and RESET_B swapped, still near the hand ratio {hand:.4g}"


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_reversed_stack_reads_above_one(tmp_path, corner):
    figures = bench(tmp_path, "reversed", corner, reversed_stack(cell_path().read_text()))
    assert figures["fast_ratio"] > FAST_MAX, f"fast_ratio = {figures['fast_ratio']:.4g} at {corner} with the stack reversed"


def test_delay_difference_near_the_elmore_penalty(tmp_path):
    # The Elmore penalty has no pMOS term. The cell's RESET_B pMOS is twice the
    # estimator's and fights the stack through the RESET_B ramp, which adds about
    # 2 ps at tt, so the bench runs here on the estimator's own sizes.
    command, output = estimator_output(ELMORE)
    widths, nodes, penalty = parse_elmore(output)
    figures = bench(tmp_path, "estimator", "typ_1p20V_27C", schematic(widths, nodes))

    difference = (figures["reset_last_fall"] - figures["a_last_fall"]) * 1e12
    within = penalty > 0 and difference > 0 and 1 / FACTOR <= difference / penalty <= FACTOR
    assert within, f"t(RESET_B last) - t(A last) = {difference:.3g} ps, {command} gives {penalty:.3g} ps"
