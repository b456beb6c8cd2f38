import math
import re
import tomllib

import pytest

from spicerun import ROOT, run_folder, simulate

LIBERTY = ROOT / "build" / "lib" / "typ_1p20V_27C" / "geslice_typ_1p20V_27C.lib"
SLOW_LIBERTY = ROOT / "build" / "lib" / "slow_1p08V_125C" / "geslice_slow_1p08V_125C.lib"
NETLISTS = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases"
DEVICES = ROOT / "tech" / "devices.toml"

# corner of the Liberty, and the fit of tech/devices.toml for the hand sum
PROCESS, VDD, TEMP = "tt", 1.2, 27
SLOW = ("ss", 1.08, 125)
FIT = ("tt", 27)

# cell and input levels
LEAKAGE = ("gs_nand2rst_1", {"A": 1, "RESET_B": 1})

# cell, input, output, side input levels, input slew (ns) and load (pF): a falling
# output whose energy is negative, one where the short-circuit current makes it
# positive, and an arc with a side input
ENERGY = [
    ("gs_invhs_1", "A", "Y", {}, 0.0966, 0.001),
    ("gs_invhs_1", "A", "Y", {}, 1.263, 0.0234),
    ("gs_nand2rst_1", "A", "Y", {"RESET_B": 1}, 0.0966, 0.0234),
]

# cell and input
PIN = ("gs_nand2rst_1", "A")

# cell, input, output and side input levels, at the slow corner, where the skew
# stages reach the maximum transition inside the load grid
MAX_CAPACITANCE = ("gs_invhs_1", "A", "Y", {})

# The leakage is the same operating point of the same netlist, so only the
# printed digits and the solver's tolerance separate the two.
LEAKAGE_FACTOR = 1.05

# Both simulations integrate the same supply current and differ in their ramp
# source, window, time step and leakage correction, which moves these entries
# by 0.2 % at most. The band fails a change of 13 % in either edge's table.
# Past 0.1 pF the internal energy is a small difference of two large terms, and
# the characteriser's coarser step there reads up to 2.5 % lower, so no entry
# is taken from there.
ENERGY_FACTOR = 1.05

# The hand sum counts each gate and wire once and leaves out the Miller charge
# through the gate-drain overlaps and the wiring to Y, which swings against the
# input. The band is that of tests/test_nand_bench.py, and it still fails a
# factor of two and the other input of gs_nand2rst_1.
CAP_FACTOR = 1.3

# max_capacitance is interpolated linearly in the slew tables along the load
# axis, where the slew grows almost linearly with the load.
SLEW_FACTOR = 1.05

EDGE_NAMES = ["in_slew_ns", "fall_slew_ns", "rise_slew_ns", "rise_supply_fj", "cycle_supply_fj"]


class LibertyError(ValueError):
    pass


COMMENT = re.compile(r"/\*.*?\*/", re.S)
HEADER = re.compile(r"\s*(\w+)\s*\(\s*([^()]*?)\s*\)\s*")
SIMPLE = re.compile(r'\s*(\w+)\s*:\s*("[^"]*"|[^";]*[^";\s])\s*')
COMPLEX = re.compile(r"\s*(\w+)\s*\(([^()]*)\)\s*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
LITERAL = re.compile(r"\s*(!?)\s*(\w+)\s*")


def number(text, where):
    text = text.strip().strip('"').strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"{where}: '{text[:40]}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text} is not finite")
    return value


class Group:
    """One Liberty group, with its statements parsed when first asked for."""

    def __init__(self, kind, name, body, where):
        self.kind = kind
        self.name = name
        self.body = body
        self.where = where
        self.statements = None

    def parse(self):
        if self.statements is not None:
            return self.statements
        attributes, groups = [], []
        body = self.body
        depth = 0
        start = 0
        opened = 0
        index = 0
        while index < len(body):
            char = body[index]
            if char == '"':
                end = body.find('"', index + 1)
                if end < 0:
                    raise LibertyError(f"{self.where}: a string is not closed")
                index = end + 1
                continue

            if char == "{":
                if depth == 0:
                    opened = index
                depth += 1
            elif char == "}":
                depth -= 1
                if depth < 0:
                    raise LibertyError(f"{self.where}: a '}}' closes no group")
                if depth == 0:
                    header = HEADER.fullmatch(body[start:opened])
                    if not header:
                        raise LibertyError(f"{self.where}: '{body[start:opened].strip()[:60]}' is no group header")
                    kind, name = header[1], header[2].strip('"')
                    groups.append(Group(kind, name, body[opened + 1:index], f"{self.where}/{kind}({name})"))
                    start = index + 1
            elif char == ";" and depth == 0:
                statement = body[start:index]
                simple, complex_ = SIMPLE.fullmatch(statement), COMPLEX.fullmatch(statement)
                if simple:
                    attributes.append((simple[1], simple[2].strip('"')))
                elif complex_:
                    attributes.append((complex_[1], complex_[2]))
                else:
                    raise LibertyError(f"{self.where}: '{statement.strip()[:60]}' is no attribute")
                start = index + 1
            index += 1

        if depth != 0:
            raise LibertyError(f"{self.where}: {depth} group(s) not closed, the file may be cut short")
        if body[start:].strip():
            raise LibertyError(f"{self.where}: '{body[start:].strip()[:60]}' ends no statement")
        self.statements = (attributes, groups)
        return self.statements

    def text(self, name):
        values = [value for key, value in self.parse()[0] if key == name]
        if len(values) != 1:
            raise LibertyError(f"{self.where} has {len(values)} '{name}' attributes, expected one")
        return values[0]

    def value(self, name):
        return number(self.text(name), f"{self.where}/{name}")

    def groups(self, kind):
        return [group for group in self.parse()[1] if group.kind == kind]

    def group(self, kind, name=None, **attributes):
        found = [group for group in self.groups(kind)
                 if (name is None or group.name == name)
                 and all(group.text(key) == wanted for key, wanted in attributes.items())]
        if len(found) != 1:
            label = f"{kind}({name or ''})" + "".join(f" {key}={wanted}" for key, wanted in attributes.items())
            raise LibertyError(f"{self.where} has {len(found)} groups {label}, expected one")
        return found[0]


def parse_liberty(text, where="liberty"):
    text = COMMENT.sub(" ", text)
    if "/*" in text:
        raise LibertyError(f"{where}: a comment is not closed")
    top = Group("file", "", text.replace("\\\n", " "), where)
    libraries = top.groups("library")
    if len(libraries) != 1 or top.parse()[0]:
        raise LibertyError(f"{where} holds no single library group and nothing else")
    return libraries[0]


def read_liberty(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing, build the library first")
    return parse_liberty(path.read_text(), path.name)


def numbers(text, where):
    return [number(item, where) for item in text.strip().strip('"').split(",")]


def table(group):
    """index_1, index_2 and the rows of values of a table group, rows by index_1."""
    index_1 = numbers(group.text("index_1"), f"{group.where}/index_1")
    index_2 = numbers(group.text("index_2"), f"{group.where}/index_2")
    for axis, name in ((index_1, "index_1"), (index_2, "index_2")):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{group.where}/{name} does not rise")
    rows = re.findall(r'"([^"]*)"', group.text("values"))
    values = [numbers(row, f"{group.where}/values") for row in rows]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{group.where} has {len(values)} rows of {sorted({len(row) for row in values})} values, "
                           f"expected {len(index_1)} of {len(index_2)}")
    return index_1, index_2, values


def entry(group, slew, load):
    index_1, index_2, values = table(group)
    rows = [row for row, point in enumerate(index_1) if math.isclose(point, slew, rel_tol=1e-6)]
    columns = [column for column, point in enumerate(index_2) if math.isclose(point, load, rel_tol=1e-6)]
    if len(rows) != 1 or len(columns) != 1:
        raise LibertyError(f"{group.where} has no index point at {slew} ns and {load} pF")
    return values[rows[0]][columns[0]]


def pins(cell, direction):
    return {pin.name for pin in cell.groups("pin") if pin.text("direction") == direction}


def inputs(cell):
    return pins(cell, "input")


def state_of(when, names, where):
    """The input levels of a `when` that ANDs literals, leaving out literals of other pins."""
    levels = {}
    for literal in re.split(r"[&*]", when):
        match = LITERAL.fullmatch(literal)
        if not match:
            raise LibertyError(f"{where}: when '{when}' is not a product of pins")
        if match[2] in names:
            levels[match[2]] = 0 if match[1] else 1
    return levels


def leakage(cell, state):
    found = [group.value("value") for group in cell.groups("leakage_power")
             if state_of(group.text("when"), inputs(cell), group.where) == state]
    if len(found) != 1:
        raise LibertyError(f"{cell.where} has {len(found)} leakage_power groups for {state}, expected one")
    return found[0]


def within(value, reference, factor):
    return value > 0 and reference > 0 and 1 / factor <= value / reference <= factor


def check_figure(figure, liberty, second, source, unit, factor):
    ratio = liberty / second if second else math.inf
    assert within(liberty, second, factor), \
        f"{figure}: Liberty {liberty:.4g} {unit}, {source} {second:.4g} {unit}, ratio {ratio:.4g}, allowed {factor} either way"


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, run signoff extract signoff/geslice.toml")
    return path.read_text()


def ports(text, cell):
    found = re.findall(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", text)
    if len(found) != 1 or found[0][0] != cell:
        pytest.fail(f"the netlist of {cell} holds no single .subckt {cell}")
    return found[0][1].split()


def fixture(text, cell, nodes):
    """The cell's instance with each port on the node given, in the netlist's port order."""
    order = ports(text, cell)
    missing = sorted(set(order) - set(nodes))
    extra = sorted(set(nodes) - set(order))
    if missing or extra:
        pytest.fail(f"{cell}: ports without a node {missing}, nodes without a port {extra}")
    return f"Xcell {' '.join(nodes[port] for port in order)} {cell}\n"


def held(side, high="vdd"):
    return {pin: high if level else "0" for pin, level in side.items()}


def deck(folder, name, text, nodes, cell, parameters=None, corner=(PROCESS, VDD, TEMP)):
    """The case deck at the corner, with the cell and its fixture in the run folder."""
    process, vdd, temp = corner
    (folder / "cell.spice").write_text(text)
    (folder / "fixture.spice").write_text(fixture(text, cell, nodes | {"VDD": "vdd", "VSS": "0"}))
    source = (CASES / name).read_text()
    replacements = [
        (r"(?m)^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{process}"),
        (r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}"),
        (r"(?m)^\.temp \S+$", f".temp {temp}"),
    ]
    if parameters:
        replacements.append((r"(?m)^\.param slew=\S+ cload=\S+$", f".param slew={parameters[0]}n cload={parameters[1]}p"))
    for pattern, line in replacements:
        source, count = re.subn(pattern, line, source)
        assert count == 1, f"{name} has no single line for {line}"
    path = folder / name
    path.write_text(source)
    return path


def edges(tmp_path, label, cell, pin, output, side, slew, load, corner=(PROCESS, VDD, TEMP)):
    folder = run_folder(tmp_path, label)
    nodes = {pin: "in", output: "out"} | held(side, "high")
    path = deck(folder, "char_edges.sp", netlist(cell), nodes, cell, (slew, load), corner)
    figures = simulate(folder, path, EDGE_NAMES)
    assert math.isclose(figures["in_slew_ns"], slew, rel_tol=1e-3), \
        f"the ramp's 20-80 % time is {figures['in_slew_ns']} ns, the entry's slew {slew} ns"
    return figures


def test_leakage_of_one_state(tmp_path):
    cell, state = LEAKAGE
    library = read_liberty(LIBERTY)
    cell_group = library.group("cell", cell)
    value = leakage(cell_group, state)

    folder = run_folder(tmp_path, "leakage")
    nodes = held(state) | {output: f"out_{output.lower()}" for output in pins(cell_group, "output")}
    deck_path = deck(folder, "char_leakage.sp", netlist(cell), nodes, cell)
    ngspice = simulate(folder, deck_path, ["leakage_pw"])["leakage_pw"]
    levels = " ".join(f"{pin}={level}" for pin, level in state.items())
    check_figure(f"leakage of {cell} at {levels}", value, ngspice, "ngspice operating point", "pW", LEAKAGE_FACTOR)


def liberty_energy(library, cell, pin, output, slew, load):
    """rise_power and fall_power of the arc from the pin at one index point, in fJ."""
    power = library.group("cell", cell).group("pin", output).group("internal_power", related_pin=pin)
    return [entry(power.group(kind), slew, load) * 1e3 for kind in ("rise_power", "fall_power")]


def energy_problem(value, second, factor):
    """What is wrong with a Liberty energy against its second figure, or None. Either may be negative."""
    if value * second <= 0:
        return "the two differ in sign or one is zero"
    if not within(abs(value), abs(second), factor):
        return f"the ratio {value / second:.4g} lies outside {factor} either way"
    return None


@pytest.mark.parametrize("cell, pin, output, side, slew, load", ENERGY)
def test_energy_of_both_edges(tmp_path, cell, pin, output, side, slew, load):
    library = read_liberty(LIBERTY)
    rise_power, fall_power = liberty_energy(library, cell, pin, output, slew, load)

    figures = edges(tmp_path, "energy", cell, pin, output, side, slew, load)
    load_fj = load * VDD ** 2 * 1e3
    rise = figures["rise_supply_fj"] - load_fj
    fall = figures["cycle_supply_fj"] - figures["rise_supply_fj"]

    # the entry must tell a swapped edge and a missing C_L vdd^2 from the right value
    where = f"{cell} {pin} to {output} at {slew} ns, {load} pF"
    assert energy_problem(fall, rise, ENERGY_FACTOR), \
        f"{where}: falling {fall:.4g} fJ and rising {rise:.4g} fJ lie within {ENERGY_FACTOR}"
    assert energy_problem(rise + load_fj, rise, ENERGY_FACTOR), \
        f"{where}: C_L vdd^2 of {load_fj:.4g} fJ is too small against {rise:.4g} fJ"

    problems = []
    for kind, value, second in (("rise_power", rise_power, rise), ("fall_power", fall_power, fall)):
        problem = energy_problem(value, second, ENERGY_FACTOR)
        if problem:
            problems.append(f"{kind}: Liberty {value:.5g} fJ, ngspice transient {second:.5g} fJ, {problem}")
    assert not problems, f"{where}: " + "; ".join(problems)


@pytest.mark.parametrize("value, second, fails", [
    (1.0, 1.0, False),
    (1.049, 1.0, False),
    (1.0, 1.049, False),
    (1.051, 1.0, True),
    (1.0, 1.051, True),
    (1.13, 1.0, True),
    (0.87, 1.0, True),
    (-1.049, -1.0, False),
    (-1.13, -1.0, True),
    (-0.87, -1.0, True),
    (-1.0, 1.0, True),
    (1.0, -1.0, True),
    (0.0, 1.0, True),
])
def test_energy_judge(value, second, fails):
    assert (energy_problem(value, second, ENERGY_FACTOR) is not None) == fails


def gate_capacitance_per_um():
    fits = [fit for fit in tomllib.loads(DEVICES.read_text())["fit"] if (fit["process"], fit["temp"]) == FIT]
    assert len(fits) == 1, f"tech/devices.toml has no single fit at {FIT[0]} and {FIT[1]} C"
    return {"nmos": fits[0]["c_g_n_ff_um"], "pmos": fits[0]["c_g_p_ff_um"]}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnum]?)[a-z]*", text.lower())
    assert match, f"'{text}' is not a SPICE number"
    return float(match[1]) * scale.get(match[2], 1.0)


def piece(net, pin):
    """A net of the extracted netlist that belongs to the port, such as A or A__label0xt0."""
    return net.upper() == pin.upper() or net.upper().startswith(pin.upper() + "__")


def hand_capacitance(text, pin):
    """Gate capacitance of the devices on the pin and the wiring capacitance that touches it, in fF."""
    per_um = gate_capacitance_per_um()
    gate = 0.0
    for line in re.findall(r"(?mi)^[xm]\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\b(.*)$", text):
        if piece(line[0], pin):
            width = re.search(r"\bw=(\S+)", line[2])
            multiple = re.search(r"\bm=(\S+)", line[2])
            assert width, f"a {line[1]} on {pin} has no width"
            gate += per_um[line[1]] * spice_number(width[1]) * 1e6 * (spice_number(multiple[1]) if multiple else 1)

    return gate, wiring_capacitance(text, pin)


def wiring_capacitance(text, net):
    """The extracted capacitance between the pieces of a net and other nets, in fF."""
    wiring = 0.0
    for first, second, value in re.findall(r"(?mi)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        if piece(first, net) != piece(second, net):
            wiring += spice_number(value) * 1e15
    return wiring


def test_pin_capacitance_near_the_hand_sum():
    cell, pin = PIN
    library = read_liberty(LIBERTY)
    cell_group = library.group("cell", cell)
    value = cell_group.group("pin", pin).value("capacitance") * 1e3

    text = netlist(cell)
    gate, wiring = hand_capacitance(text, pin)
    assert gate > 0, f"no device of {cell} has its gate on {pin}"
    check_figure(f"capacitance of {cell} {pin} (gate {gate:.4g} fF, wiring {wiring:.4g} fF)",
                 value, gate + wiring, "hand sum", "fF", CAP_FACTOR)

    # the band must tell this pin from the cell's other inputs
    for other in sorted(inputs(cell_group) - {pin}):
        other_sum = sum(hand_capacitance(text, other))
        assert not within(other_sum, gate + wiring, CAP_FACTOR), \
            f"hand sums of {cell} {other} ({other_sum:.4g} fF) and {pin} ({gate + wiring:.4g} fF) lie within {CAP_FACTOR}"


def max_capacitance_problem(max_capacitance, last_load, slew, limit):
    """What is wrong with max_capacitance, given the slower edge's slew there, or None."""
    ratio = slew / limit
    if max_capacitance > last_load * (1 + 1e-6):
        return f"it lies past the table's last load {last_load} pF"
    if math.isclose(max_capacitance, last_load, rel_tol=1e-6):
        return f"the slew at the last load exceeds the limit by more than {SLEW_FACTOR}" if ratio > SLEW_FACTOR else None
    if not 1 / SLEW_FACTOR <= ratio <= SLEW_FACTOR:
        return f"the slew there is not the limit within {SLEW_FACTOR}"
    return None


def test_max_capacitance_at_the_slew_limit(tmp_path):
    cell, pin, output, side = MAX_CAPACITANCE
    library = read_liberty(SLOW_LIBERTY)
    limit = library.value("default_max_transition")
    pin_group = library.group("cell", cell).group("pin", output)
    max_capacitance = pin_group.value("max_capacitance")
    timing = pin_group.group("timing", related_pin=pin)
    rise_index, rise_loads, _ = table(timing.group("rise_transition"))
    fall_index, fall_loads, _ = table(timing.group("fall_transition"))
    assert rise_index[-1] == fall_index[-1] and rise_loads[-1] == fall_loads[-1], \
        f"{timing.where}: rise_transition and fall_transition end at different index points"
    slew = rise_index[-1]

    figures = edges(tmp_path, "max_capacitance", cell, pin, output, side, slew, max_capacitance, SLOW)
    edge = max(("rise", "fall"), key=lambda name: figures[f"{name}_slew_ns"])
    slower = figures[f"{edge}_slew_ns"]
    problem = max_capacitance_problem(max_capacitance, rise_loads[-1], slower, limit)
    assert problem is None, \
        f"max_capacitance of {cell} {output}: Liberty {max_capacitance} pF, ngspice {edge} slew there {slower:.4g} ns " \
        f"at {slew} ns in, limit {limit} ns, ratio {slower / limit:.4g}: {problem}"


@pytest.mark.parametrize("max_capacitance, slew, fails", [
    (0.3, 2.2, False),
    (0.3, 2.7, True),
    (0.2, 2.5, False),
    (0.2, 1.25, True),
    (0.2, 2.8, True),
    (0.4, 2.5, True),
])
def test_max_capacitance_judge(max_capacitance, slew, fails):
    assert (max_capacitance_problem(max_capacitance, 0.3, slew, 2.5074) is not None) == fails


SAMPLE = """\
/* Generated by geslice lib, sample */
library (geslice_typ_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  default_max_transition : 2.5074;
  nom_voltage : 1.2;
  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (gs_nand2rst_1) {
    area : 7.2576;
    cell_leakage_power : 70.5;
    leakage_power () { value : 150.2; when : "A&RESET_B"; }
    leakage_power () { value : 40.8; when : "!A&RESET_B"; }
    pin (A) {
      direction : input;
      capacitance : 0.0038;           /* pF */
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0069;
    }
    pin (Y) {
      direction : output;
      function : "!(A&RESET_B)";
      max_capacitance : 0.3;
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \\
            "0.0031, 0.0033, 0.0034", \\
            "0.0032, 0.0035, 0.0036" \\
          );
        }
      }
    }
  }
}
"""


def test_reader_reads_the_sample():
    library = parse_liberty(SAMPLE)
    cell = library.group("cell", "gs_nand2rst_1")
    assert library.name == "geslice_typ_1p20V_27C" and library.value("default_max_transition") == 2.5074
    assert leakage(cell, {"A": 1, "RESET_B": 1}) == 150.2
    assert cell.group("pin", "A").value("capacitance") == 0.0038
    power = cell.group("pin", "Y").group("internal_power", related_pin="A")
    assert entry(power.group("rise_power"), 0.0966, 0.0234) == 0.0035


@pytest.mark.parametrize("length", [len(SAMPLE) // 3, SAMPLE.index("0.0035"), SAMPLE.rindex("}")])
def test_reader_refuses_a_truncated_copy(length):
    with pytest.raises(LibertyError, match="not closed|cut short"):
        library = parse_liberty(SAMPLE[:length])
        leakage(library.group("cell", "gs_nand2rst_1"), {"A": 1, "RESET_B": 1})


@pytest.mark.parametrize("old, new, message", [
    ("value : 150.2;", "value : 1S0.2;", "is not a number"),
    ("value : 150.2;", "value : 150.2", "is no attribute"),
    ('when : "A&RESET_B"', 'when : "A|RESET_B"', "is not a product of pins"),
    ('when : "!A&RESET_B"', 'when : "A&RESET_B"', "2 leakage_power groups"),
    ("capacitance : 0.0038;", "", "0 'capacitance' attributes"),
    ("pin (A) {", "pin (A) {{", "not closed"),
    ('"0.0032, 0.0035, 0.0036"', '"0.0032, 0.0035"', "expected 2 of 3"),
    ('"0.0031, 0.0033, 0.0034", \\', "", "expected 2 of 3"),
    ('index_2 ("0.001, 0.0234, 0.039");\n          values', 'index_2 ("0.001, 0.039, 0.0234");\n          values',
     "does not rise"),
    ('index_1 ("0.0186, 0.0966");\n          index_2', 'index_1 ("0.0186, 0.1");\n          index_2',
     "no index point"),
    ("internal_power () {", "internal_power () {\n        related_pin : \"A\";", "2 'related_pin'"),
    ("/* pF */", "/* pF", "comment is not closed"),
])
def test_reader_refuses_a_garbled_copy(old, new, message):
    assert old in SAMPLE
    with pytest.raises(LibertyError, match=re.escape(message)):
        library = parse_liberty(SAMPLE.replace(old, new, 1))
        cell = library.group("cell", "gs_nand2rst_1")
        leakage(cell, {"A": 1, "RESET_B": 1})
        cell.group("pin", "A").value("capacitance")
        power = cell.group("pin", "Y").group("internal_power", related_pin="A")
        entry(power.group("rise_power"), 0.0966, 0.0234)


def test_reader_names_a_missing_liberty(tmp_path):
    path = tmp_path / "geslice_typ_1p20V_27C.lib"
    with pytest.raises(pytest.fail.Exception, match=re.escape(str(path))):
        read_liberty(path)


# the sample holds no fall_power as it stands
@pytest.mark.parametrize("old, new, message", [
    ("", "", "0 groups fall_power"),
    ("rise_power (energy_2x3)", "fall_power (energy_2x3)", "0 groups rise_power"),
    ('related_pin : "A";', 'related_pin : "RESET_B";', "0 groups internal_power() related_pin=A"),
])
def test_reader_names_the_file_of_a_missing_power_table(tmp_path, old, new, message):
    path = tmp_path / "sample.lib"
    path.write_text(SAMPLE.replace(old, new, 1))
    library = read_liberty(path)
    with pytest.raises(LibertyError, match=r"^sample\.lib/.*" + re.escape(message)):
        liberty_energy(library, "gs_nand2rst_1", "A", "Y", 0.0966, 0.0234)


def test_reader_refuses_the_built_liberty_cut_short():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing, build the library first")
    text = LIBERTY.read_text()
    with pytest.raises(LibertyError):
        parse_liberty(text[:len(text) // 2]).group("cell", LEAKAGE[0])
