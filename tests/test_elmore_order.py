import math
import os
import re
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

from spicerun import ROOT, run_folder, simulate

# the benchmark builds into its own target folder
TARGET = Path(os.environ.get("CARGO_TARGET_DIR", "target"))
GESLICE = (TARGET if TARGET.is_absolute() else ROOT / TARGET) / "release" / "geslice"
CASES = ROOT / "tests" / "cases"
HEADER = ["edge", "last", "delay", "best", "best_delay", "penalty", "delay_ps", "best_delay_ps", "penalty_ps"]
KINDS = {"nmos": "wn", "pmos": "wp"}
NAMES = ["inner_last_ps", "outer_last_ps"]
FACTOR = 2.0

# the decks put A next to the output and the last input next to VSS, and the test
# checks that the estimator's devices connect the same way
STACKS = {
    "nand2": (["elmore", "!(A&B)", "--asym", "A=4/3", "--last", "B", "--tech", "sg13g2"], "elmore_nand2.sp", "AB"),
    "nand3": (["elmore", "!(A&B&C)", "--last", "C", "--tech", "sg13g2"], "elmore_nand3.sp", "ABC"),
}
WIDTHS = re.compile(r"(?m)^\.param\s+wn.*$")


def parse_elmore(text):
    """Device widths in um by (input, kind) and the fall edge's penalty_ps from `geslice elmore`."""
    widths = {}
    nodes = {}
    header = None
    edges = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"line {number} '{line.strip()}'"

        if fields[0] == "device":
            if len(fields) != 7 or fields[2] not in KINDS:
                raise ValueError(f"{where} is not 'device INPUT nmos|pmos DRAIN SOURCE WIDTH_UNITS WIDTH_UM'")
            name, kind, drain, source, units, width = fields[1:]
            try:
                units = Fraction(units)
                width = float(width)
            except (ValueError, ZeroDivisionError):
                raise ValueError(f"{where} has a width that is not a number") from None
            if units <= 0 or not math.isfinite(width) or width <= 0:
                raise ValueError(f"{where} has a width that is not positive")
            if (name, kind) in widths:
                raise ValueError(f"{where} repeats the {kind} of {name}")
            widths[name, kind] = width
            nodes[name, kind] = (drain, source)

        elif fields[0] == "edge":
            if fields != HEADER or header is not None:
                raise ValueError(f"{where} is not the single header '{' '.join(HEADER)}'")
            header = fields

        elif fields[0] in ("fall", "rise"):
            if header is None:
                raise ValueError(f"{where} comes before the header line")
            if len(fields) != len(header) or fields[0] in edges:
                raise ValueError(f"{where} does not match the header or repeats its edge")
            edges[fields[0]] = dict(zip(header, fields))

    if header is None:
        raise ValueError("no header line 'edge last delay ...'")
    if "fall" not in edges:
        raise ValueError("no fall line")
    try:
        penalty = float(edges["fall"]["penalty_ps"])
    except ValueError:
        raise ValueError(f"fall penalty_ps '{edges['fall']['penalty_ps']}' is not a number") from None
    if not math.isfinite(penalty):
        raise ValueError(f"fall penalty_ps is {penalty}")
    return widths, nodes, penalty


def check_connections(template, nodes):
    """The deck's stack must connect as the estimator's devices do."""
    def node(name):
        return {"0": "VSS"}.get(name, name).upper()

    for (name, kind), (drain, source) in sorted(nodes.items()):
        prefix = "XN" if kind == "nmos" else "XP"
        lines = re.findall(rf"(?mi)^{prefix}{name}\s+(\S+)\s+\S+\s+(\S+)\s", template)
        if len(lines) != 1:
            raise ValueError(f"the deck has no single {kind} of input {name}")
        deck = tuple(node(name) for name in lines[0])
        if deck != (node(drain), node(source)):
            raise ValueError(f"the {kind} of {name} connects {deck[0]} to {deck[1]} in the deck, "
                             f"{drain} to {source} in the estimator")


def sized_deck(template, widths, inputs):
    """The deck text with its width line set from the estimator's devices."""
    wanted = {(name, kind) for name in inputs for kind in KINDS}
    if set(widths) != wanted:
        missing = ", ".join(f"{kind} {name}" for name, kind in sorted(wanted - set(widths)))
        extra = ", ".join(f"{kind} {name}" for name, kind in sorted(set(widths) - wanted))
        raise ValueError(f"devices do not match the deck's inputs (missing: {missing or 'none'}, extra: {extra or 'none'})")

    lines = WIDTHS.findall(template)
    if len(lines) != 1:
        raise ValueError(f"the deck has {len(lines)} width lines, expected one")
    names = sorted(re.findall(r"\b(w[np][a-z])=", lines[0]))
    order = sorted(widths, key=lambda device: (device[1], device[0]))
    line = " ".join(f"{KINDS[kind]}{name.lower()}={widths[name, kind]:.6g}u" for name, kind in order)
    if sorted(re.findall(r"\b(w[np][a-z])=", line)) != names:
        raise ValueError(f"the deck's widths {names} do not match the devices")
    return WIDTHS.sub(lambda _: ".param " + line, template)


def estimator_output(arguments):
    if not (GESLICE.is_file() and os.access(GESLICE, os.X_OK)):
        pytest.fail(f"{GESLICE} is missing, build it with make")
    command = " ".join([GESLICE.name, *arguments])
    try:
        done = subprocess.run([str(GESLICE), *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command} did not finish in 60 s")
    if done.returncode != 0:
        pytest.fail(f"{command} exited {done.returncode}: {done.stderr.strip()[-600:]}")
    return command, done.stdout


@pytest.mark.parametrize("stack", sorted(STACKS))
def test_order_penalty_within_a_factor_of_two(tmp_path, stack):
    arguments, deck, inputs = STACKS[stack]
    command, output = estimator_output(arguments)
    try:
        widths, nodes, estimator = parse_elmore(output)
        template = (CASES / deck).read_text()
        check_connections(template, nodes)
        text = sized_deck(template, widths, inputs)
    except ValueError as error:
        pytest.fail(f"{command}: {error}")

    folder = run_folder(tmp_path, stack)
    (folder / deck).write_text(text)
    figures = simulate(folder, folder / deck, NAMES)
    ngspice = figures["outer_last_ps"] - figures["inner_last_ps"]

    # a zero or negative estimate fails with the same phrase, because the fault that drops the internal nodes prints 0
    within = estimator > 0 and ngspice > 0 and 1 / FACTOR <= ngspice / estimator <= FACTOR
    assert within, f"order penalty: ngspice {ngspice:.3g} ps, estimator {estimator:.3g} ps, not within a factor of two"


ELMORE_NAND2 = """\
device A nmos Y n1 4/3 0.8667
device B nmos n1 VSS 4 2.6
device A pmos Y VDD 1 1.24
device B pmos Y VDD 1 1.24
edge last delay best best_delay penalty delay_ps best_delay_ps penalty_ps
fall B 5.12 A 4.97 0.15 30.1 29.1 1.03
rise B 4.0 B 4.0 0 25.2 25.2 0
"""


def test_parser_reads_widths_and_the_fall_penalty():
    widths, nodes, penalty = parse_elmore(ELMORE_NAND2)
    assert widths == {("A", "nmos"): 0.8667, ("B", "nmos"): 2.6, ("A", "pmos"): 1.24, ("B", "pmos"): 1.24}
    assert penalty == 1.03
    assert nodes[("B", "nmos")] == ("n1", "VSS")


@pytest.mark.parametrize("old, new, message", [
    ("device B nmos n1 VSS 4 2.6", "device B nmos n1 VSS four 2.6", "not a number"),
    ("device B nmos n1 VSS 4 2.6", "device B nmos n1 VSS 4", "is not 'device"),
    ("device B nmos n1 VSS 4 2.6", "device B pnp n1 VSS 4 2.6", "is not 'device"),
    ("fall B 5.12 A 4.97 0.15 30.1 29.1 1.03", "fall B 5.12 A 4.97 0.15 30.1 29.1", "does not match the header"),
    ("penalty_ps\n", "penalty\n", "is not the single header"),
    ("29.1 1.03", "29.1 n/a", "is not a number"),
    ("29.1 1.03", "29.1 nan", "fall penalty_ps is nan"),
])
def test_parser_rejects_a_garbled_line(old, new, message):
    assert old in ELMORE_NAND2
    with pytest.raises(ValueError, match=re.escape(message)):
        parse_elmore(ELMORE_NAND2.replace(old, new, 1))


@pytest.mark.parametrize("dropped, message", [
    ("fall ", "no fall line"),
    ("edge ", "comes before the header line"),
])
def test_parser_rejects_a_missing_line(dropped, message):
    text = "\n".join(line for line in ELMORE_NAND2.splitlines() if not line.startswith(dropped))
    with pytest.raises(ValueError, match=message):
        parse_elmore(text)


def test_sized_deck_takes_the_estimator_widths():
    widths, _, _ = parse_elmore(ELMORE_NAND2)
    text = sized_deck((CASES / "elmore_nand2.sp").read_text(), widths, "AB")
    assert ".param wna=0.8667u wnb=2.6u wpa=1.24u wpb=1.24u" in text.splitlines()


def test_sized_deck_rejects_a_missing_device():
    widths, _, _ = parse_elmore(ELMORE_NAND2.replace("device B pmos Y VDD 1 1.24\n", ""))
    with pytest.raises(ValueError, match="missing: pmos B"):
        sized_deck((CASES / "elmore_nand2.sp").read_text(), widths, "AB")


def test_deck_connections_match_the_estimator():
    _, nodes, _ = parse_elmore(ELMORE_NAND2)
    check_connections((CASES / "elmore_nand2.sp").read_text(), nodes)


def test_reversed_stack_is_refused():
    # the estimator putting B next to the output does not match the deck
    text = ELMORE_NAND2.replace("device A nmos Y n1", "device A nmos n1 VSS").replace("device B nmos n1 VSS", "device B nmos Y n1")
    _, nodes, _ = parse_elmore(text)
    with pytest.raises(ValueError, match="the nmos of A connects Y to N1 in the deck, n1 to VSS in the estimator"):
        check_connections((CASES / "elmore_nand2.sp").read_text(), nodes)
