#!/usr/bin/env python3
"""Runs schematic trials of gs_dfrq_1 beside sg13g2_dfrbpq_1 at the three locked corners and
prints the tables of doc/dfrq_trials.rst."""

import argparse
import itertools
import math
import os
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun
from spicerun import CORNERS, ROOT, rst_table, run_folder, simulate

DECK = ROOT / "tests" / "cases" / "dfrq_trials.sp"
DEVICES = ROOT / "tech" / "devices.toml"
KIT = "sg13g2_dfrbpq_1"
CELL = "gs_dfrq_1"
PORTS = ["D", "CLK", "RESET_B", "Q"]
BANDS = {"n": 0.96, "p": 1.24}

# at most two ngspice at once on a shared machine
JOBS = 2

# the kit's Liberty files of the corners (its typical corner is at 25 C)
LIBERTY = {
    "typ_1p20V_27C": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast_1p32V_m40C": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
LOAD_INVERTERS = 4

# port order of each subcircuit and the node that its slave transmission gate reads
CELLS = {
    CELL: (["D", "CLK", "RESET_B", "Q"], "mb"),
    "dfrq_slave_m": (["D", "CLK", "RESET_B", "Q"], "m"),
    "dfrq_q_nand": (["D", "CLK", "RESET_B", "Q"], "mb"),
    KIT: (["Q", "CLK", "D", "RESET_B"], "net4"),
}

# label, subcircuit and the widths in um that replace those of the subcircuit. "path" takes the
# path method's widths at the best stage effort, and "path, unit CLK" those with CLK on a unit
# inverter.
TRIALS = [
    ("kit", KIT, {}),
    ("A1", "dfrq_slave_m", {}),
    ("A2", "dfrq_slave_m", {"wnfm": 0.96, "wpfm": 1.24}),
    ("B1", "dfrq_q_nand", {}),
    ("C1", CELL, "path"),
    ("C2", CELL, "path, unit CLK"),
    ("C3", CELL, {}),
    ("C4", CELL, {"wnck1": 0.34, "wpck1": 0.66}),
    ("C5", CELL, {"wnq": 0.80, "wpq": 1.56}),
    ("C6", CELL, {"wnts": 0.63, "wpts": 0.83, "wnm": 0.63, "wnrm": 0.63, "wpm": 0.83}),
    ("C7", CELL, {"wpd": 0.44, "wprd": 0.44}),
    ("C8", CELL, {"wpd": 0.44, "wprd": 0.44, "wndp": 0.42, "wpdp": 0.82, "wntm": 0.42, "wptm": 0.82}),
    ("C9", CELL, {"wpd": 0.44, "wprd": 0.44, "wndp": 0.30, "wpdp": 0.59, "wntm": 0.30, "wptm": 0.59}),
]
CHOSEN_TRIAL = "C3"

# trials that also run setup and hold
CONSTRAINED = ["kit", "C3", "C7", "C8", "C9"]

# clock-to-Q of a setup or hold trial within 10 % of its relaxed value
PUSH_OUT = 1.10
# a latch node or Q within 10 % of the swing of its rail
SWING_FRACTION = 0.10
# The reset forces both latches through devices that no clock gates, so RESET_B reaches Q about
# as fast with CLK high, when the slave gate joins mb to s, as with CLK low.
RESET_CLOCK_FACTOR = 1.10
# bisection to the larger of 0.2 ps and 2 % of the value, with a bound on the steps
RESOLUTION_S = 0.2e-12
RESOLUTION_FRACTION = 0.02
BISECTION_STEPS = 14
# largest time step of every transient
STEP = "2p"

# setup and hold arcs: the level of D before 1.2 ns, up to the edge under test, and after it,
# and the edge of Q that the capture gives
ARCS = {
    "setup_rise": ("setup", 0, 0, 1, "rise"),
    "setup_fall": ("setup", 1, 1, 0, "fall"),
    "hold_rise": ("hold", 1, 0, 1, "fall"),
    "hold_fall": ("hold", 0, 1, 0, "rise"),
}
# the end of each bracket where the trial passes and the end where it fails, in s
BRACKETS = {"setup": (500e-12, -200e-12), "hold": (400e-12, -400e-12)}

# groups placed together for the layout estimate, each transmission gate with its latch's feedback
PLACEMENT_GROUPS = {
    "clock": ["MN_CLKB", "MP_CLKB", "MN_CLKP", "MP_CLKP"],
    "input": ["MN_D", "MN_RD", "MP_D", "MP_RD", "MN_DP", "MP_DP"],
    "master": ["MN_TM", "MP_TM", "MN_FM1", "MN_FM2", "MP_FM1", "MP_FM2", "MN_M", "MN_RM", "MP_M", "MP_RM"],
    "slave": ["MN_TS", "MP_TS", "MN_FS1", "MN_FS2", "MN_FS3", "MP_FS1", "MP_FS2", "MP_RS", "MN_Q", "MP_Q"],
}
TRANSMISSION_GATES = {"MN_TM", "MP_TM", "MN_TS", "MP_TS"}
# the placement model's geometry (Placement model, Columns, fingers and diffusion, and Objective)
STATION_0_UM = 0.45
COLUMN_PITCH_UM = 0.51
ACTIV_HALF_UM = 0.15
EDGE_ROOM_UM = 0.15
SITE_UM = 0.48
KIT_SITES = 27
# the D capacitance that sizes the input NAND, about that of sg13g2_dfrbpq_1 in the kit's
# typical Liberty (1.42 fF)
D_BUDGET_F = 1.4e-15
D_CAP_MAX_F = 2.5e-15

# width factors of the feedback devices for the trial with their clock devices held on
FEEDBACK_FACTORS = [1, 1.5, 2, 2.5, 3, 4, 6, 8]
# for each latch, its node, the widths of its feedback and its clocked feedback devices with
# the rail that holds each on
LATCHES = {
    "master": ("m", ["wnfm", "wpfm"], {"XMN_FM1": "VDD", "XMP_FM1": "VSS"}),
    "slave": ("s", ["wnfs", "wpfs"], {"XMN_FS1": "VDD", "XMP_FS1": "VSS"}),
}
# the level of m at the end of each CLK-low phase and of s at the end of each CLK-high phase
LATCH_LEVELS = {"m": (1, 0, 1), "s": (0, 1, 0)}


def subcircuit(name, path=DECK, text=None):
    """The text of a subcircuit of a netlist."""
    text = Path(path).read_text() if text is None else text
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends(?: {name})?[ \t]*$", text)
    if not found:
        raise ValueError(f"{path} has no subcircuit {name}")
    return found[0]


def default_widths(name, path=DECK, text=None):
    """The widths in um that a subcircuit gives its devices on its continued .subckt line."""
    header = re.match(r"(?s)\.subckt [^\n]*\n(?:\+[^\n]*\n)*", subcircuit(name, path, text) + "\n")[0]
    widths = {key: float(value) for key, value in re.findall(r"\b(w\w+)=([\d.]+)u\b", header)}
    if not widths:
        raise ValueError(f"{path} gives subcircuit {name} no widths as parameters")
    return widths


def transistors(name, path, text=None):
    return len(re.findall(r"(?mi)^X\S+\s+(?:\S+\s+){4}sg13_lv_[np]mos\b", subcircuit(name, path, text)))


def kit_netlist():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not path.is_file():
        raise ValueError(f"the kit has no netlist at {path}")
    return path


def liberty_path(corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    return Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBERTY[corner])


def inverter_capacitance(path):
    """The capacitance of pin A of sg13g2_inv_1 in F from a Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the Liberty file {path}: {error}") from None
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(pf|ff)\s*\)", text)
    if not unit:
        raise ValueError(f"{path} has no capacitive_load_unit of 1pf or 1ff")
    cell = re.search(r"(?s)cell\s*\(\s*\"?sg13g2_inv_1\"?\s*\)\s*\{(.*?)\bcell\s*\(", text + "cell (")
    pin = cell and re.search(r"(?s)pin\s*\(\s*\"?A\"?\s*\)\s*\{[^{}]*?\bcapacitance\s*:\s*([^;\s]+)\s*;", cell[1])
    if not pin:
        raise ValueError(f"{path} gives no capacitance of pin A of sg13g2_inv_1")
    try:
        value = float(pin[1])
    except ValueError:
        raise ValueError(f"{path} gives the capacitance '{pin[1]}' for pin A of sg13g2_inv_1") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path} gives the capacitance {value} for pin A of sg13g2_inv_1")
    return value * (1e-12 if unit[1] == "pf" else 1e-15)


def inverter_load(corner):
    """Four input capacitances of sg13g2_inv_1 in F, read from the kit's Liberty of the corner."""
    return LOAD_INVERTERS * inverter_capacitance(liberty_path(corner))


def instance(cell, widths, nets, name="X1"):
    ports, _ = CELLS[cell]
    wanted = dict(zip(PORTS, nets))
    line = f"{name} {' '.join(wanted[port] for port in ports)} vdd vss {cell}"
    return line + "".join(f" {key}={value:.3f}u" for key, value in sorted(widths.items()))


def ramp(time, before, after):
    """Two points of a PWL ramp centred on time (ns), between two levels given in volts."""
    return f"{{{time}n-ramp/2}} {before} {{{time}n+ramp/2}} {after}"


def supplies():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n"


def edges_bench(cell, widths, vdd):
    """Clock-to-Q with relaxed data, D capacitance with CLK high and low, the slave's input node."""
    read = f"v(x1.{CELLS[cell][1]})"
    half = vdd / 2
    return f"""* generated by tests/dfrq_trials.py: clock-to-Q, D capacitance and the node the slave reads
{supplies()}Vrb rb 0 pwl(0 0 {ramp(0.2, 0, '{vdd}')})
Vclk clk 0 pwl(0 0 {ramp(1, 0, '{vdd}')} {ramp(2, '{vdd}', 0)} {ramp(3, 0, '{vdd}')} {ramp(4, '{vdd}', 0)} {ramp(5, 0, '{vdd}')} {ramp(6, '{vdd}', 0)})
Vd d 0 pwl(0 0 {ramp(2.2, 0, '{vdd}')} {ramp(4.2, '{vdd}', 0)} {ramp(5.1, 0, '{vdd}')} {ramp(5.55, '{vdd}', 0)} {ramp(6.1, 0, '{vdd}')} {ramp(6.55, '{vdd}', 0)})
{instance(cell, widths, ["d", "clk", "rb", "q"])}
Cq q 0 {{load}}

.tran 1p 6.98n 0 {STEP}

* the edge at 1 ns keeps Q at 0, the edge at 3 ns captures 1 and the edge at 5 ns captures 0
.meas tran q_first find v(q) at=2.9n
.meas tran q_second find v(q) at=4.9n
.meas tran q_third find v(q) at=6.95n
.meas tran cq_rise trig v(clk) val={half} rise=2 targ v(q) val={half} td=2.9n rise=1
.meas tran cq_fall trig v(clk) val={half} rise=3 targ v(q) val={half} td=4.9n fall=1

* the node that the slave transmission gate reads, before and after it opens
.meas tran read_before_rise find {read} at=2.95n
.meas tran read_max_rise max {read} from=2.95n to=3.4n
.meas tran read_min_rise min {read} from=2.95n to=3.4n
.meas tran read_before_fall find {read} at=4.95n
.meas tran read_max_fall max {read} from=4.95n to=5.4n
.meas tran read_min_fall min {read} from=4.95n to=5.4n

* charge of D over each edge, with CLK high and then low
.meas tran charge_rise_high integ i(vd) from=5.05n to=5.5n
.meas tran charge_fall_high integ i(vd) from=5.5n to=5.95n
.meas tran charge_rise_low integ i(vd) from=6.05n to=6.5n
.meas tran charge_fall_low integ i(vd) from=6.5n to=6.95n
"""


EDGES_NAMES = ["q_first", "q_second", "q_third", "cq_rise", "cq_fall",
               "read_before_rise", "read_max_rise", "read_min_rise",
               "read_before_fall", "read_max_fall", "read_min_fall",
               "charge_rise_high", "charge_fall_high", "charge_rise_low", "charge_fall_low"]


def reset_bench(cell, widths, vdd):
    """RESET_B asserted with CLK high and with CLK low while Q is 1, then the clock runs with D high."""
    half = vdd / 2
    return f"""* generated by tests/dfrq_trials.py: Q during reset with the clock running
{supplies()}Vclk clk 0 pwl(0 0 {ramp(0.3, 0, '{vdd}')} {ramp(1.8, '{vdd}', 0)} {ramp(2.8, 0, '{vdd}')} {ramp(3.8, '{vdd}', 0)} {ramp(4.8, 0, '{vdd}')} {ramp(5.8, '{vdd}', 0)} {ramp(6.8, 0, '{vdd}')} {ramp(7.8, '{vdd}', 0)})
Vrbh rbh 0 pwl(0 {{vdd}} {ramp(1.0, '{vdd}', 0)})
Vrbl rbl 0 pwl(0 {{vdd}} {ramp(2.0, '{vdd}', 0)})
Vd d 0 {{vdd}}
{instance(cell, widths, ["d", "clk", "rbh", "qh"], "X1")}
{instance(cell, widths, ["d", "clk", "rbl", "ql"], "X2")}
Cqh qh 0 {{load}}
Cql ql 0 {{load}}

.tran 1p 8.3n 0 {STEP}

* the edge at 0.3 ns captures 1, and RESET_B falls at 1 ns with CLK high and at 2 ns with CLK low
.meas tran q_high_before find v(qh) at=0.95n
.meas tran q_low_before find v(ql) at=1.95n
.meas tran reset_q_high trig v(rbh) val={half} fall=1 targ v(qh) val={half} fall=1
.meas tran reset_q_low trig v(rbl) val={half} fall=1 targ v(ql) val={half} fall=1

* from 50 ps before the first rising clock after both resets to the end, three rising clocks
.meas tran peak_high max v(qh) from=2.75n to=8.3n
.meas tran peak_low max v(ql) from=2.75n to=8.3n
"""


RESET_NAMES = ["q_high_before", "q_low_before", "reset_q_high", "reset_q_low", "peak_high", "peak_low"]


def arc_bench(cell, widths, vdd, arc, relaxed):
    """One setup or hold arc by bisection in one ngspice run, each trial a transient of its own."""
    kind, before, prepared, after, edge = ARCS[arc]
    passing, failing = BRACKETS[kind]
    sign = "-" if kind == "setup" else "+"
    low, high, half = SWING_FRACTION * vdd, (1 - SWING_FRACTION) * vdd, vdd / 2
    capture, end = 2e-9, 3.4e-9
    if edge == "rise":
        wrong_side, reached, crossing, held = f"q_capture > {low}", f"q_end > {high}", "rise=1", f"q_after > {half}"
        settled = "min"
    else:
        wrong_side, reached, crossing, held = f"q_capture < {high}", f"q_end < {low}", "fall=1", f"q_after < {half}"
        settled = "max"
    return f"""* generated by tests/dfrq_trials.py: {arc} of {cell} by bisection
.param tdata=1.5n
{supplies()}Vrb rb 0 pwl(0 0 {ramp(0.2, 0, '{vdd}')})
Vclk clk 0 pwl(0 0 {ramp(0.6, 0, '{vdd}')} {ramp(1.3, '{vdd}', 0)} {ramp(2, 0, '{vdd}')} {ramp(2.7, '{vdd}', 0)})
Vd d 0 pwl(0 {before * vdd} {{1.2n-ramp/2}} {before * vdd} {{1.2n+ramp/2}} {prepared * vdd} {{tdata-ramp/2}} {prepared * vdd} {{tdata+ramp/2}} {after * vdd})
{instance(cell, widths, ["d", "clk", "rb", "q"])}
Cq q 0 {{load}}

.control
let relaxed = {relaxed:.6e}
let passing = {passing:.6e}
let failing = {failing:.6e}
let phase = 0
let steps = 0
let done = 0
let ok = 0
let x = 0
let tdata_value = 0
let cq = 0
let gap = 0
let tolerance = 0
while done = 0
  if phase = 0
    let x = passing
  else
    if phase = 1
      let x = failing
    else
      let x = (passing + failing) / 2
    end
  end
  let tdata_value = {capture:.6e} {sign} x
  alterparam tdata = $&tdata_value
  reset
  tran 1p {end:.6e} 0 {STEP}
  meas tran q_capture find v(q) at={capture:.6e}
  meas tran q_end find v(q) at={end - 20e-12:.6e}
  if {wrong_side}
    echo "error: Q is not at its old level at the capture edge of {arc} at $&x s"
    quit 1
  end
  let ok = 0
  if {reached}
    meas tran t_q when v(q)={half} {crossing} td={capture:.6e}
    let cq = t_q - {capture:.6e}
    if cq <= {PUSH_OUT} * relaxed
      let t_after = t_q + 0.1 * relaxed
      meas tran q_after {settled} v(q) from=$&t_after to={end:.6e}
      if {held}
        let ok = 1
      end
    end
  end
  echo "trial at $&x s, capture $&ok"
  if phase = 0
    if ok = 0
      echo "error: {arc} does not pass at the passing end of its bracket, $&x s"
      quit 1
    end
  end
  if phase = 1
    if ok = 1
      echo "error: {arc} passes at the failing end of its bracket, $&x s"
      quit 1
    end
  end
  if phase > 1
    if ok = 1
      let passing = x
    else
      let failing = x
    end
    let steps = steps + 1
  end
  let phase = phase + 1
  let gap = abs(passing - failing)
  let tolerance = {RESOLUTION_FRACTION} * abs(passing)
  if tolerance < {RESOLUTION_S:.6e}
    let tolerance = {RESOLUTION_S:.6e}
  end
  if gap <= tolerance
    let done = 1
  end
  if steps >= {BISECTION_STEPS}
    let done = 1
  end
  destroy all
end
let value_ps = passing * 1e12
let gap_ps = gap * 1e12
echo "{arc}_ps = $&value_ps"
echo "{arc}_gap_ps = $&gap_ps"
echo "{arc}_steps = $&steps"
.endc
"""


def held_subcircuit(netlist, latch):
    """The chosen subcircuit with the clock devices of one latch's feedback held on."""
    name = f"{CELL}_{latch}_held"
    text = subcircuit(CELL, DECK, netlist).replace(f".subckt {CELL} ", f".subckt {name} ").replace(f".ends {CELL}", f".ends {name}")
    for device, rail in LATCHES[latch][2].items():
        text, count = re.subn(rf"(?m)^({device} \S+) \S+ ", rf"\1 {rail} ", text)
        if count != 1:
            raise ValueError(f"{CELL} in {DECK} has no single device {device}")
    return text


def feedback_bench(widths, vdd, netlist):
    """Each latch written against its feedback held on, at each width factor of the feedback devices,
    beside the circuit as it is. D changes while CLK is high, so the master is written as CLK falls
    and the slave as CLK rises."""
    half = vdd / 2
    subcircuits, instances, measures = [], [], []
    for number, (latch, (node, names, _)) in enumerate(LATCHES.items(), 1):
        fixed = {key: value for key, value in widths.items() if key not in names}
        line = instance(CELL, fixed, ["d", "clk", "rb", f"q{latch}"], f"X{number}")
        line = line.replace(f" {CELL}", f" {CELL}_{latch}_held", 1)
        line += "".join(f" {key}={{fbk*{widths[key]:.3f}u}}" for key in names)
        subcircuits.append(held_subcircuit(netlist, latch))
        instances.append(line + f"\nCq{latch} q{latch} 0 {{load}}")
    ends = {"m": ("2.45n", "4.45n", "6.45n"), "s": ("3.45n", "5.45n", "7.38n")}
    for factor in FEEDBACK_FACTORS:
        measures.append(f"alterparam fbk = {factor}\nreset\ntran 1p 7.4n 0 {STEP}")
        for number, (latch, (node, _, _)) in enumerate(LATCHES.items(), 1):
            for count, time in enumerate(ends[node], 1):
                measures.append(f"meas tran {latch}_{tag(factor)}_{count} find v(x{number}.{node}) at={time}")
        if factor == FEEDBACK_FACTORS[0]:
            measures.append(f"""meas tran free_m_flip trig v(clk) val={half} fall=1 targ v(x9.m) val={half} rise=1
meas tran free_s_flip trig v(clk) val={half} rise=2 targ v(x9.s) val={half} fall=1""")
        measures.append("destroy all")
    body = "\n".join(measures)
    held = "\n\n".join(subcircuits)
    lines = "\n".join(instances)
    return f"""* generated by tests/dfrq_trials.py: feedback held on against the forward paths
.param fbk=1
{held}

{supplies()}Vrb rb 0 pwl(0 0 {ramp(0.2, 0, '{vdd}')})
Vclk clk 0 pwl(0 0 {ramp(0.5, 0, '{vdd}')} {ramp(1.5, '{vdd}', 0)} {ramp(2.5, 0, '{vdd}')} {ramp(3.5, '{vdd}', 0)} {ramp(4.5, 0, '{vdd}')} {ramp(5.5, '{vdd}', 0)} {ramp(6.5, 0, '{vdd}')})
Vd d 0 pwl(0 0 {ramp(1.0, 0, '{vdd}')} {ramp(3.0, '{vdd}', 0)} {ramp(5.0, 0, '{vdd}')})
{lines}
{instance(CELL, widths, ["d", "clk", "rb", "qfree"], "X9")}
Cqfree qfree 0 {{load}}

.control
{body}
.endc
"""


def tag(factor):
    return f"{factor:g}".replace(".", "p")


def feedback_names():
    names = ["free_m_flip", "free_s_flip"]
    for factor in FEEDBACK_FACTORS:
        names += [f"{latch}_{tag(factor)}_{count}" for latch in LATCHES for count in (1, 2, 3)]
    return names


def trial_deck(folder, corner, bench, deck=DECK):
    """The trial netlist at a corner, with its load, including a bench written beside it."""
    (folder / "dfrq_bench.sp").write_text(bench)
    load = f".param load={inverter_load(corner[0]) * 1e15:.3f}f"
    return spicerun.trial_deck(deck, folder, corner, [(r"(?m)^\.param load=\S+$", load)], "dfrq_trial.sp")


def run(base, name, corner, bench, names, deck=DECK):
    folder = run_folder(base, name)
    return simulate(folder, trial_deck(folder, corner, bench, deck), names, signed=True)


def edge_failures(figures, vdd):
    """Q follows D on the three clock edges of the edge bench: 0, then 1, then 0."""
    low, high = SWING_FRACTION * vdd, (1 - SWING_FRACTION) * vdd
    levels = (figures["q_first"], figures["q_second"], figures["q_third"])
    if levels[0] < low and levels[1] > high and levels[2] < low:
        return []
    return [f"Q does not follow D on the rising clock, Q after the three edges = {levels} V"]


def largest_move(figures):
    """The largest excursion of the node that the slave reads, over both edges and directions."""
    return max(figures["read_max_rise"] - figures["read_before_rise"],
               figures["read_before_rise"] - figures["read_min_rise"],
               figures["read_max_fall"] - figures["read_before_fall"],
               figures["read_before_fall"] - figures["read_min_fall"])


def reset_failures(figures, vdd):
    """Q stays under 10 % of the swing during reset with the clock running, and the reset acts on Q
    no slower with CLK high than with CLK low."""
    failures = []
    peak = max(figures["peak_high"], figures["peak_low"])
    if peak >= SWING_FRACTION * vdd:
        failures.append(f"Q reaches {peak:.3f} V during reset with the clock running, "
                        f"{SWING_FRACTION:.0%} of the swing is {SWING_FRACTION * vdd:.3f} V")
    if figures["reset_q_high"] > RESET_CLOCK_FACTOR * figures["reset_q_low"]:
        failures.append(f"RESET_B to Q takes {figures['reset_q_high'] * 1e12:.1f} ps with CLK high against "
                        f"{figures['reset_q_low'] * 1e12:.1f} ps with CLK low")
    return failures


def edges(base, name, corner, cell, widths, deck=DECK):
    vdd = corner[2]
    figures = run(base, name, corner, edges_bench(cell, widths, vdd), EDGES_NAMES, deck)
    failures = edge_failures(figures, vdd)
    if failures:
        raise AssertionError(f"{name}: {failures[0]}")
    return {
        "cq_rise": figures["cq_rise"], "cq_fall": figures["cq_fall"],
        "cap_high": (figures["charge_fall_high"] - figures["charge_rise_high"]) / (2 * vdd),
        "cap_low": (figures["charge_fall_low"] - figures["charge_rise_low"]) / (2 * vdd),
        "read_moved": largest_move(figures),
    }


def reset(base, name, corner, cell, widths, deck=DECK):
    vdd = corner[2]
    figures = run(base, name, corner, reset_bench(cell, widths, vdd), RESET_NAMES, deck)
    high = (1 - SWING_FRACTION) * vdd
    if figures["q_high_before"] < high or figures["q_low_before"] < high:
        raise AssertionError(f"{name}: Q is not 1 before RESET_B falls")
    return figures


def constraint(base, name, corner, cell, widths, arc, relaxed):
    figures = run(base, name, corner, arc_bench(cell, widths, corner[2], arc, relaxed),
                  [f"{arc}_ps", f"{arc}_gap_ps", f"{arc}_steps"])
    return figures[f"{arc}_ps"]


def feedback(base, name, corner, widths):
    """Figures of the feedback bench and, for each latch, whether it was written at each factor."""
    vdd = corner[2]
    figures = run(base, name, corner, feedback_bench(widths, vdd, DECK.read_text()), feedback_names())
    low, high = SWING_FRACTION * vdd, (1 - SWING_FRACTION) * vdd
    written = {}
    for latch, (node, _, _) in LATCHES.items():
        written[latch] = [all(figures[f"{latch}_{tag(factor)}_{count}"] > high if level
                              else figures[f"{latch}_{tag(factor)}_{count}"] < low
                              for count, level in enumerate(LATCH_LEVELS[node], 1))
                          for factor in FEEDBACK_FACTORS]
    return figures, written


def run_trial(base, label, cell, widths, constrained):
    """Every figure of one trial at the three corners."""
    results = {}
    for corner in CORNERS:
        key = f"{label}_{corner[0]}"
        figures = edges(base, f"{key}_edges", corner, cell, widths)
        figures.update(reset(base, f"{key}_reset", corner, cell, widths))
        if constrained:
            for arc, (_, _, _, _, edge) in ARCS.items():
                relaxed = figures[f"cq_{edge}"]
                figures[arc] = constraint(base, f"{key}_{arc}", corner, cell, widths, arc, relaxed)
        results[corner[0]] = figures
    return results


def device_constants(process="tt", temp=27):
    """The fitted constants of tech/devices.toml at a process and temperature."""
    try:
        fits = tomllib.loads(DEVICES.read_text())["fit"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"cannot read the device constants {DEVICES}: {error}") from None
    for fit in fits:
        if fit.get("process") == process and fit.get("temp") == temp:
            return fit
    raise ValueError(f"{DEVICES} has no fit for {process} at {temp} C")



def unit_inverter():
    """The fitted nMOS resistance, the pMOS to nMOS resistance ratio, gate and diffusion
    capacitances per um, and the unit inverter's nMOS width and input capacitance, with its pMOS a
    full finger."""
    fit = device_constants()
    r_n, r_p = fit["r_n_ohm_um"], fit["r_p_ohm_um"]
    c_n, c_p = fit["c_g_n_ff_um"] * 1e-15, fit["c_g_p_ff_um"] * 1e-15
    d_n, d_p = fit["c_d_n_ff_um"] * 1e-15, fit["c_d_p_ff_um"] * 1e-15
    ratio = r_p / r_n
    unit_n = BANDS["p"] / ratio
    return r_n, ratio, c_n, c_p, d_n, d_p, unit_n, unit_n * c_n + BANDS["p"] * c_p

def best_stage_effort(parasitic):
    """The stage effort rho of least path delay, rho (1 - ln rho) + p = 0."""
    low, high = 1.0, math.e * 4
    for _ in range(100):
        middle = (low + high) / 2
        if middle * (1 - math.log(middle)) + parasitic > 0:
            low = middle
        else:
            high = middle
    return middle


def path_sizes(widths, load_f, clock_in=None):
    """Sizes of the clock-to-Q path of the rising Q edge by the path method, with the clock nets'
    other devices as fixed branch loads, at the best stage effort or for a given CLK capacitance.

    Stage 1 is the CLK inverter, stage 2 the clkb inverter, stage 3 the slave transmission
    gate's nMOS on clkp in series with the two nMOS of the master NAND, all three of one
    width, and stage 4 the output inverter. Stage 3 pulls s down for the rising Q edge,
    and its pMOS path (gate and NAND pMOS in series) takes 2/3 m times that width, so
    both edges of s see the same resistance."""
    r_n, ratio, c_n, c_p, d_n, d_p, unit_n, unit_c = unit_inverter()
    tau = r_n / unit_n * unit_c
    inverter_parasitic = (unit_n * d_n + BANDS["p"] * d_p) / unit_c
    effort_3 = 3 * r_n * c_n / tau

    # loads that the path does not size: clock devices of the master gate and both feedbacks
    other_clkb = widths["wntm"] * c_n + widths["wpfm"] * c_p + widths["wnfs"] * c_n
    other_clkp = widths["wptm"] * c_p + widths["wnfm"] * c_n + widths["wpfs"] * c_p
    on_s = widths["wnfs"] * d_n + widths["wpfs"] * d_p + widths["wprs"] * d_p

    def inverter(capacitance):
        width_n = capacitance / (c_n + ratio * c_p)
        return width_n, ratio * width_n

    def backwards(effort):
        c_4 = load_f / effort
        c_s = c_4 + on_s
        c_3 = effort_3 * c_s / effort
        gate_n = c_3 / c_n
        gate_p = 2 / 3 * ratio * gate_n
        clkp = c_3 + other_clkp
        c_2 = clkp / effort
        clkb = c_2 + other_clkb + gate_p * c_p
        c_1 = clkb / effort
        return [
            ("CLK inverter, clkb", 1.0, c_1, clkb, inverter(c_1)),
            ("clkb inverter, clkp", 1.0, c_2, clkp, inverter(c_2)),
            ("slave gate and master NAND, s", effort_3, c_3, c_s, (gate_n, gate_p)),
            ("output inverter, Q", 1.0, c_4, load_f, inverter(c_4)),
        ]

    rho = best_stage_effort(inverter_parasitic)
    effort = rho
    if clock_in is not None:
        low, high = 1.0, 20.0
        for _ in range(100):
            effort = (low + high) / 2
            if backwards(effort)[0][2] > clock_in:
                low = effort
            else:
                high = effort
    stages = backwards(effort)
    path_effort = 1.0
    for _, logical, c_in, c_out, _ in stages:
        path_effort *= logical * c_out / c_in
    electrical = load_f / stages[0][2]
    return {
        "stages": stages, "rho": rho, "f": effort, "tau_ps": tau * 1e12, "p_inv": inverter_parasitic,
        "unit_c": unit_c, "G": effort_3, "H": electrical, "F": path_effort,
        "B": path_effort / effort_3 / electrical,
    }


def data_path_sizes(widths, clock_in=D_BUDGET_F):
    """Sizes of the data path from D to m by the path method: the input NAND, sized for the series
    resistance of a unit NAND2 and scaled to its D capacitance, then the input inverter driving m
    through the master gate, whose devices take the inverter's widths so that the pair has twice an
    inverter's resistance (g = 2)."""
    r_n, ratio, c_n, c_p, d_n, d_p, unit_n, unit_c = unit_inverter()
    nand_c = 2 * unit_n * c_n + BANDS["p"] * c_p
    nand_effort = nand_c / unit_c
    scale = clock_in / nand_c
    on_m = widths["wnm"] * c_n + widths["wpm"] * c_p + widths["wnfm"] * d_n + widths["wpfm"] * d_p
    effort = math.sqrt(nand_effort * 2 * on_m / clock_in)
    inverter_c = 2 * on_m / effort
    inverter_n = inverter_c / (c_n + ratio * c_p)
    return {
        "stages": [
            ("input NAND, Db", nand_effort, clock_in, inverter_c, (2 * unit_n * scale, BANDS["p"] * scale)),
            ("input inverter and master gate, m", 2.0, inverter_c, on_m, (inverter_n, ratio * inverter_n)),
        ],
        "f": effort, "F": effort ** 2,
    }


def contacted(width_n, width_p):
    """An nMOS and pMOS width on the 10 nm step, the nMOS at least the contacted 0.30 um with the
    pMOS keeping their ratio."""
    if width_n < 0.30:
        width_p *= 0.30 / width_n
        width_n = 0.30
    return round(width_n, 2), round(width_p, 2)


def path_widths(sizes):
    """The widths of a trial from the path method's stages."""
    (_, _, _, _, clk), (_, _, _, _, clkb), (_, _, _, _, gate), (_, _, _, _, out) = sizes["stages"]
    clk, clkb, gate, out = contacted(*clk), contacted(*clkb), contacted(*gate), contacted(*out)
    return {"wnck1": clk[0], "wpck1": clk[1], "wnck2": clkb[0], "wpck2": clkb[1],
            "wnts": gate[0], "wnm": gate[0], "wnrm": gate[0], "wpts": gate[1], "wpm": gate[1],
            "wnq": out[0], "wpq": out[1]}


def stage_table(sizes):
    """The rst table of a path's stages: logical effort, input and output capacitance, stage effort
    and widths."""
    rows = []
    for name, effort, c_in, c_out, (width_n, width_p) in sizes["stages"]:
        rows.append([name, f"{effort:.3f}", f"{c_in * 1e15:.2f}", f"{c_out * 1e15:.2f}",
                     f"{effort * c_out / c_in:.2f}", f"{width_n:.2f} / {width_p:.2f}"])
    header = ["stage, output", "g", "Cin (fF)", "Cout (fF)", "stage effort", "nMOS / pMOS (um)"]
    return rst_table(header, rows)


def data_path_table(sizes):
    return stage_table(sizes) + f"\nF {sizes['F']:.2f}, f {sizes['f']:.2f}"


def path_table(sizes):
    summary = (f"tau {sizes['tau_ps']:.2f} ps, p_inv {sizes['p_inv']:.3f}, best stage effort {sizes['rho']:.2f}, "
               f"f {sizes['f']:.2f}, G {sizes['G']:.3f}, B {sizes['B']:.2f}, H {sizes['H']:.2f}, "
               f"F {sizes['F']:.1f}")
    return stage_table(sizes) + "\n" + summary


def ps(value):
    return f"{value * 1e12:.1f}"


def netlist_devices(name, path=DECK):
    """Each transistor of a subcircuit as name, kind, gate, drain and source."""
    found = re.findall(r"(?mi)^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos\b",
                       subcircuit(name, path))
    return {device: (kind, gate, drain, source) for device, drain, gate, source, kind in found}


def group_arrangements(devices, names):
    """The fewest columns for one placement group, for each pair of diffusion nets that its first and
    last columns present to a neighbour (None where that row of the column is empty)."""
    kinds = {name: devices[name] for name in names}
    columns = []
    for n_device in [name for name in names if kinds[name][0] == "n"] + [None]:
        for p_device in [name for name in names if kinds[name][0] == "p"] + [None]:
            pair = [device for device in (n_device, p_device) if device]
            if not pair or len({kinds[device][1] for device in pair}) > 1:
                continue
            if len(pair) == 1 and pair[0] in TRANSMISSION_GATES:
                continue
            for n_flip in ([False, True] if n_device else [None]):
                for p_flip in ([False, True] if p_device else [None]):
                    columns.append((n_device, n_flip, p_device, p_flip))

    def ends(device, flip):
        if device is None:
            return None, None
        _, _, drain, source = kinds[device]
        return (source, drain) if flip else (drain, source)

    everything = frozenset(names)
    frontier = {(frozenset(), "start", "start", None, None): (0, ())}
    done = {}
    while frontier:
        following = {}
        for (placed, left_n, left_p, right_n, right_p), (count, sequence) in frontier.items():
            if placed == everything:
                key = (left_n, left_p, right_n, right_p)
                if key not in done or done[key][0] > count:
                    done[key] = (count, sequence)
                continue
            for n_device, n_flip, p_device, p_flip in columns:
                if n_device in placed or p_device in placed:
                    continue
                n_left, n_right = ends(n_device, n_flip)
                p_left, p_right = ends(p_device, p_flip)
                gap = (right_n and n_left and right_n != n_left) or (right_p and p_left and right_p != p_left)
                first = left_n == "start"
                state = (placed | {n_device, p_device} - {None},
                         n_left if first else left_n, p_left if first else left_p, n_right, p_right)
                value = (count + 1 + bool(gap), sequence + (("gap",) if gap else ()) + ((n_device, p_device),))
                if state not in following or following[state][0] > value[0]:
                    following[state] = value
        frontier = following
    return done


def layout_estimate(name=CELL):
    """The fewest columns of the placement groups joined in their best order, where neighbours share a
    diffusion station only on equal nets and otherwise leave a column empty, and the sites that the
    placement model's width rule gives that count."""
    devices = netlist_devices(name)
    placed = [device for group in PLACEMENT_GROUPS.values() for device in group]
    if sorted(placed) != sorted(devices):
        raise ValueError(f"the placement groups do not hold the devices of {name} in {DECK}")
    widths = default_widths(name)
    for device, (kind, _, _, _) in devices.items():
        parameter = re.search(rf"(?m)^X{device} .* w={{(\w+)}}", subcircuit(name))
        if not parameter or widths[parameter[1]] > BANDS[kind] + 1e-9:
            raise ValueError(f"the estimate takes one finger for each device, and {device} is wider")
    arrangements = {group: group_arrangements(devices, names) for group, names in PLACEMENT_GROUPS.items()}
    best = None
    for order in itertools.permutations(PLACEMENT_GROUPS):
        states = {(None, None): (0, ())}
        for group in order:
            joined = {}
            for (right_n, right_p), (count, sequence) in states.items():
                for (left_n, left_p, end_n, end_p), (columns, cells) in arrangements[group].items():
                    gap = (right_n and left_n and right_n != left_n) or (right_p and left_p and right_p != left_p)
                    value = (count + columns + bool(gap), sequence + (("gap",) if gap else ()) + cells)
                    if (end_n, end_p) not in joined or joined[end_n, end_p][0] > value[0]:
                        joined[end_n, end_p] = value
            states = joined
        count, sequence = min(states.values(), key=lambda value: value[0])
        if best is None or count < best[0]:
            best = (count, order, sequence)
    count, order, sequence = best
    right = STATION_0_UM + COLUMN_PITCH_UM * count + ACTIV_HALF_UM + EDGE_ROOM_UM
    sites = max(math.ceil(right / SITE_UM - 1e-9), count + 2)
    return {"columns": count, "sites": sites, "order": order, "sequence": sequence}


def target_table(kit, cell, estimate):
    """Each target of the chosen circuit at each corner, met or missed, with its figures."""
    rows = []
    for corner in CORNERS:
        name, _, vdd, _ = corner
        mean = (cell[name]["cq_rise"] + cell[name]["cq_fall"]) / 2
        kit_mean = (kit[name]["cq_rise"] + kit[name]["cq_fall"]) / 2
        cap = max(cell[name]["cap_high"], cell[name]["cap_low"])
        hold = max(cell[name]["hold_rise"], cell[name]["hold_fall"]) if "hold_rise" in cell[name] else None
        peak = max(cell[name]["peak_high"], cell[name]["peak_low"])
        rows += [
            [name, "clock-to-Q, mean of both Q edges", f"at most the kit's {ps(kit_mean)} ps", f"{ps(mean)} ps",
             "met" if mean <= kit_mean else "missed"],
            [name, "D capacitance", f"at most {D_CAP_MAX_F * 1e15:.1f} fF", f"{cap * 1e15:.2f} fF",
             "met" if cap <= D_CAP_MAX_F else "missed"],
            [name, "hold, the larger of both D edges", "at most 0 ps",
             "not run" if hold is None else f"{hold:.1f} ps",
             "not run" if hold is None else "met" if hold <= 0 else "missed"],
            [name, "Q during reset with the clock running", f"under {SWING_FRACTION:.0%} of the swing",
             f"{peak / vdd * 100:.2f} %", "met" if peak < SWING_FRACTION * vdd else "missed"],
        ]
    rows.append(["all", "layout estimate", f"at most {KIT_SITES} sites",
                 f"{estimate['columns']} columns, {estimate['sites']} sites",
                 "met" if estimate["sites"] <= KIT_SITES else "missed"])
    return rst_table(["corner", "target", "bound", "gs_dfrq_1", "result"], rows)


def resolve(widths, paths):
    return paths[widths] if isinstance(widths, str) else widths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="folder that keeps the run folders")
    parser.add_argument("--only", nargs="*", help="labels of the trials to run")
    arguments = parser.parse_args()
    trials = [trial for trial in TRIALS if not arguments.only or trial[0] in arguments.only]
    chosen = default_widths(CELL)
    counts = {cell: transistors(cell, DECK) for cell in CELLS if cell != KIT}
    counts[KIT] = transistors(KIT, kit_netlist())

    # the path method for four unit inverters on Q
    print(data_path_table(data_path_sizes(chosen)))
    print()
    best = path_sizes(chosen, LOAD_INVERTERS * path_sizes(chosen, 1e-15)["unit_c"])
    unit_clock = path_sizes(chosen, LOAD_INVERTERS * best["unit_c"], best["unit_c"])
    paths = {"path": path_widths(best), "path, unit CLK": path_widths(unit_clock)}
    print(path_table(best))
    print()
    print(path_table(unit_clock))
    print()
    estimate = layout_estimate()
    print(f"layout estimate: {estimate['columns']} columns, {estimate['sites']} sites against {KIT_SITES}, "
          f"groups {', '.join(estimate['order'])}")
    print("nMOS: " + " ".join("gap" if cell == "gap" else (cell[0] or "-") for cell in estimate["sequence"]))
    print("pMOS: " + " ".join("gap" if cell == "gap" else (cell[1] or "-") for cell in estimate["sequence"]))
    print()

    base = arguments.keep or Path(tempfile.mkdtemp(prefix="dfrq_trials_"))
    base.mkdir(parents=True, exist_ok=True)
    slow = next(corner for corner in CORNERS if corner[0].startswith("slow"))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {label: pool.submit(run_trial, base, label, cell, resolve(widths, paths), label in CONSTRAINED)
                   for label, cell, widths in trials}
        held = pool.submit(feedback, base, "feedback_slow", slow, chosen) \
            if any(label == CHOSEN_TRIAL for label, _, _ in trials) else None
        results = {label: future.result() for label, future in futures.items()}
        held = held.result() if held else None

    rows = []
    for label, cell, widths in trials:
        changed = resolve(widths, paths)
        rows.append([label, cell, counts[cell],
                     ", ".join(f"{key} {value:.2f}" for key, value in sorted(changed.items())) or "none"])
    print(rst_table(["trial", "subcircuit", "transistors", "widths that differ from the subcircuit (um)"], rows))
    print()

    # clock-to-Q, D capacitance, the node that the slave reads and Q in reset, every trial
    rows = []
    for label, cell, widths in trials:
        figures = results[label]
        rows.append([
            label,
            *(f"{ps(figures[c[0]]['cq_rise'])} / {ps(figures[c[0]]['cq_fall'])}" for c in CORNERS),
            " / ".join(ps((figures[c[0]]["cq_rise"] + figures[c[0]]["cq_fall"]) / 2) for c in CORNERS),
            f"{max(figures[CORNERS[0][0]]['cap_high'], figures[CORNERS[0][0]]['cap_low']) * 1e15:.2f}",
            f"{max(figures[c[0]]['read_moved'] for c in CORNERS) * 1e3:.0f}",
            f"{max(max(figures[c[0]]['peak_high'], figures[c[0]]['peak_low']) / c[2] for c in CORNERS) * 100:.2f}",
        ])
    header = ["trial", "Q rise / fall, typ (ps)", "slow (ps)", "fast (ps)", "mean, typ / slow / fast (ps)",
              "D cap, typ (fF)", "read node moves (mV)", "Q in reset (%)"]
    print(rst_table(header, rows))
    print()

    # setup, hold and D capacitance at each corner
    rows = []
    for label, cell, widths in trials:
        if label not in CONSTRAINED:
            continue
        for corner in CORNERS:
            figures = results[label][corner[0]]
            rows.append([label, corner[0],
                         f"{ps(figures['cq_rise'])} / {ps(figures['cq_fall'])}",
                         ps((figures["cq_rise"] + figures["cq_fall"]) / 2),
                         f"{figures['setup_rise']:.1f} / {figures['setup_fall']:.1f}",
                         f"{figures['hold_rise']:.1f} / {figures['hold_fall']:.1f}",
                         f"{figures['cap_high'] * 1e15:.2f} / {figures['cap_low'] * 1e15:.2f}"])
    if rows:
        print(rst_table(["trial", "corner", "clock-to-Q, Q rise / fall (ps)", "mean (ps)",
                         "setup, D rise / fall (ps)", "hold, D rise / fall (ps)",
                         "D cap, CLK high / low (fF)"], rows))
        print()

    # reset with the clock running
    rows = []
    for label in ("kit", CHOSEN_TRIAL, "A1"):
        if label not in results:
            continue
        for corner in CORNERS:
            figures = results[label][corner[0]]
            rows.append([label, corner[0],
                         f"{figures['peak_high'] * 1e3:.1f} / {figures['peak_low'] * 1e3:.1f}",
                         f"{max(figures['peak_high'], figures['peak_low']) / corner[2] * 100:.2f}",
                         f"{ps(figures['reset_q_high'])} / {ps(figures['reset_q_low'])}"])
    print(rst_table(["trial", "corner", "Q peak, reset at CLK high / low (mV)", "largest (% of swing)",
                     "RESET_B to Q, CLK high / low (ps)"], rows))
    print()

    if held:
        figures, written = held
        rows = []
        for index, factor in enumerate(FEEDBACK_FACTORS):
            row = [f"{factor:g}"]
            for latch, (node, names, _) in LATCHES.items():
                row += [" / ".join(f"{factor * chosen[key]:.2f}" for key in names),
                        " / ".join(f"{figures[f'{latch}_{tag(factor)}_{count}']:.2f}" for count in (1, 2, 3)),
                        "yes" if written[latch][index] else "no"]
            rows.append(row)
        print(rst_table(["factor", "master feedback nMOS / pMOS (um)", "m at the ends of CLK low (V)",
                         "master written", "slave feedback nMOS / pMOS (um)", "s at the ends of CLK high (V)",
                         "slave written"], rows))
        print(f"feedback as sized, {slow[0]}: m crosses 50 % {ps(figures['free_m_flip'])} ps after CLK falls, "
              f"s {ps(figures['free_s_flip'])} ps after CLK rises")
        print()

    if "kit" in results and CHOSEN_TRIAL in results:
        print(target_table(results["kit"], results[CHOSEN_TRIAL], estimate))
        print()

    print(f"run folders in {base}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"dfrq_trials: {error}")
