import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

RING = ["ring_enable"] + [f"ring_stage{i}" for i in range(7)] + ["ring_close"]
TRIM_STAGES = [f"ring_stage{i}" for i in range(7)]
# the pins that carry the ring, on every ring instance
RING_PINS = ("A", "Y")
PROBE = ("ring_close", "Y")

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "geslice.limits.toml"

# TRIM of ring_stage0 to ring_stage6 in each state
STATES = {
    "low": (0,) * 7,
    "high": (1,) * 7,
    "first": (1,) + (0,) * 6,
}

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# The slowest state's period is 1.20 ns at slow, 0.74 ns at typ and 0.49 ns at fast,
# so each stop time holds at least 33 periods, of which 28 are counted. Each run is
# bounded by its stop time and step.
STOP_NS = {"typ_1p20V_27C": 30, "slow_1p08V_125C": 40, "fast_1p32V_m40C": 20}
MAX_STEP_PS = 2
SETTLE_PERIODS = 8
PERIODS = 20
ENABLE_PS = 100

# This only ends a hung ngspice, far above the minute or so that a deck takes.
HANG_GUARD_S = 1800

TROUBLE = re.compile(r"(?im)^.*(\bfailed\b|^\s*(error|fatal)\b).*$")


class RingError(Exception):
    pass


def corners(path=LIMITS):
    """The locked corners as (name, model section, supply, temperature), in the order of the limits file."""
    path = pathlib.Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"cannot read the corners of {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append((str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise RingError(f"{path}: cannot read the corner {entry}") from None
    if not found:
        raise RingError(f"{path} has no [[corner]]")
    missing = [name for name, *_ in found if name not in STOP_NS]
    if missing:
        raise RingError(f"{path} has the corners {', '.join(missing)}, for which block/ring.py has no stop time")
    return found


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_netlist(path):
    """Instances of a flat structural Verilog netlist, as {instance: (cell, {pin: net})}."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RingError(f"cannot read the block's netlist {path}: {error.strerror}") from None
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    instances = {}
    statement = re.compile(r"^\s*(\S+)\s+(\\\S+|\S+)\s*\((.*)\)\s*$", re.S)
    connection = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
    declarations = ("module", "input", "output", "inout", "wire", "assign", "supply0", "supply1", "endmodule")
    for part in text.split(";"):
        part = part.strip()
        if not part or part.split()[0] in declarations:
            continue
        found = statement.match(part)
        if not found:
            raise RingError(f"{path}: cannot read the statement {part.splitlines()[0]!r}")
        cell, name, body = found.groups()
        pins = {pin: unescape(net.strip()) for pin, net in connection.findall(body)}
        instances[unescape(name.strip())] = (cell, pins)
    if not instances:
        raise RingError(f"{path} holds no instance")
    return instances


UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


class Net:
    def __init__(self, name, total):
        self.name = name
        self.total = total
        self.pins = []
        self.caps = []
        self.resistors = []


def read_spef(path):
    """Every net of a SPEF file as {name: Net}, capacitance in F and resistance in ohm."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RingError(f"cannot read the SPEF {path}: {error.strerror}") from None

    names = {}
    scale = {}
    delimiter = ":"
    nets = {}
    net = None
    section = None

    def fail(number, message):
        raise RingError(f"{path}:{number}: {message}")

    def resolve(number, token):
        # a node is net:index or instance:pin, each part possibly a name-map index
        head, sep, tail = token.rpartition(delimiter)
        if not sep:
            head, tail = token, ""
        if head.startswith("*"):
            if head not in names:
                fail(number, f"{head} is not in the name map")
            head = names[head]
        else:
            head = unescape(head)
        return head + (delimiter + tail if sep else "")

    def owns(net, point):
        return point == net.name or point.startswith(net.name + delimiter) or tuple(point.rsplit(delimiter, 1)) in net.pins

    def value(number, text, unit):
        try:
            number_value = float(text)
        except ValueError:
            fail(number, f"{text!r} is not a number")
        if not math.isfinite(number_value) or number_value < 0:
            fail(number, f"{text!r} is not a positive number")
        if unit not in scale:
            fail(number, f"no *{unit}_UNIT before the first value")
        return number_value * scale[unit]

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or line.startswith("//"):
            continue
        key = fields[0]
        if key in ("*C_UNIT", "*R_UNIT"):
            unit = key[1]
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                fail(number, f"cannot read the unit line {line.strip()!r}")
            try:
                scale[unit] = float(fields[1]) * UNITS[fields[2].upper()]
            except ValueError:
                fail(number, f"cannot read the unit line {line.strip()!r}")
        elif key == "*DELIMITER" and len(fields) == 2:
            delimiter = fields[1]
        elif key == "*NAME_MAP":
            section = "map"
        elif key == "*D_NET":
            if len(fields) != 3:
                fail(number, f"cannot read {line.strip()!r}")
            name = resolve(number, fields[1])
            net = Net(name, value(number, fields[2], "C"))
            nets[name] = net
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                fail(number, f"{key} outside a *D_NET")
            section = key
        elif key == "*END":
            if net is None:
                fail(number, "*END outside a *D_NET")
            listed = sum(farad for _, farad in net.caps)
            if abs(listed - net.total) > 0.01 * net.total + 1e-18:
                fail(number, f"the capacitors of {net.name} add to {listed * 1e15:.4g} fF, "
                             f"its *D_NET line gives {net.total * 1e15:.4g} fF")
            net = None
            section = None
        elif section == "map":
            if len(fields) != 2 or not re.fullmatch(r"\*\d+", key):
                if key.startswith("*") and not key[1:].isdigit():
                    section = None
                    continue
                fail(number, f"cannot read the name map line {line.strip()!r}")
            names[key] = unescape(fields[1])
        elif section == "*CONN":
            if key == "*I":
                if len(fields) < 3 or delimiter not in fields[1]:
                    fail(number, f"cannot read the connection {line.strip()!r}")
                instance, _, pin = resolve(number, fields[1]).rpartition(delimiter)
                net.pins.append((instance, pin))
            elif key == "*P":
                if len(fields) < 3:
                    fail(number, f"cannot read the connection {line.strip()!r}")
                net.pins.append((None, resolve(number, fields[1])))
            elif key != "*N":
                fail(number, f"cannot read the connection {line.strip()!r}")
        elif section == "*CAP":
            if len(fields) == 3:
                point = resolve(number, fields[1])
                if not owns(net, point):
                    fail(number, f"the capacitor {line.strip()!r} is not on {net.name}")
                net.caps.append((point, value(number, fields[2], "C")))
            elif len(fields) == 4:
                # a coupling capacitor names this net's node first or second
                points = [resolve(number, field) for field in fields[1:3]]
                own = [point for point in points if owns(net, point)]
                if len(own) != 1:
                    fail(number, f"the coupling capacitor {line.strip()!r} does not join one node of {net.name} to another net")
                net.caps.append((own[0], value(number, fields[3], "C")))
            else:
                fail(number, f"cannot read the capacitance {line.strip()!r}")
        elif section == "*RES":
            if len(fields) != 4:
                fail(number, f"cannot read the resistance {line.strip()!r}")
            net.resistors.append((resolve(number, fields[1]), resolve(number, fields[2]), value(number, fields[3], "R")))
        elif net is not None:
            fail(number, f"cannot read {line.strip()!r} inside *D_NET {net.name}")
    if net is not None:
        raise RingError(f"{path}: *D_NET {net.name} has no *END")
    if not nets:
        raise RingError(f"{path} holds no *D_NET")
    return nets, delimiter


def subckt_ports(path, cell):
    """Port order of the one .subckt of a cell in a netlist file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RingError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if len(found) != 1:
        raise RingError(f"{path} holds {len(found)} .subckt {cell}, not one")
    return found[0].split()


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Ring:
    """The ring's instances and the RC of its nets, read from the block's netlist and SPEF."""

    def __init__(self, netlist, spef, cell_files, kit_cells=None):
        self.netlist = pathlib.Path(netlist)
        self.spef = pathlib.Path(spef)
        instances = read_netlist(netlist)
        nets, self.delimiter = read_spef(spef)

        self.cells = {}
        for name in RING:
            if name not in instances:
                raise RingError(f"{self.netlist} has no ring instance {name}")
            cell, pins = instances[name]
            self.cells[name] = (cell, pins)
            for pin in RING_PINS:
                if not pins.get(pin):
                    raise RingError(f"{self.netlist}: {name} has no net on {pin}")
        # each net after its driver, in the order of the ring
        self.ring_nets = list(dict.fromkeys(self.cells[name][1][pin] for pin in reversed(RING_PINS) for name in RING))

        self.nets = {}
        self.loads = {}
        for name in self.ring_nets:
            if name not in nets:
                raise RingError(f"{self.spef} has no *D_NET for the ring net {name}")
            net = nets[name]
            self.nets[name] = net
            for instance, pin in net.pins:
                if instance is None:
                    raise RingError(f"{self.spef}: the ring net {name} reaches the port {pin}")
                if instance not in instances:
                    raise RingError(f"{self.spef}: {instance}, on the ring net {name}, is not in {self.netlist}")
                cell, pins = instances[instance]
                if pins.get(pin) != name:
                    raise RingError(f"{self.spef} puts {instance}/{pin} on {name}, {self.netlist} on {pins.get(pin)}")
                if instance not in RING:
                    self.loads.setdefault(instance, (cell, {}))[1][pin] = name
            for instance in RING:
                for pin in RING_PINS:
                    if self.cells[instance][1][pin] == name and (instance, pin) not in net.pins:
                        raise RingError(f"{self.spef}: the ring net {name} does not reach {instance}/{pin}")
            self.check_connected(net)

        self.check_names()

        # the library's cells from their own netlists, kit cells from the kit's
        self.cell_files = {}
        self.ports = {}
        for cell, _ in list(self.cells.values()) + list(self.loads.values()):
            path = cell_files.get(cell, kit_cells)
            if path is None:
                raise RingError(f"no netlist for the cell {cell}")
            self.cell_files[cell] = path
            self.ports[cell] = subckt_ports(path, cell)

    def check_connected(self, net):
        if not net.resistors:
            return
        group = {}

        def find(node):
            while group.setdefault(node, node) != node:
                node = group[node]
            return node

        for first, second, _ in net.resistors:
            group[find(first)] = find(second)
        pins = [f"{instance}{self.delimiter}{pin}" for instance, pin in net.pins]
        roots = {find(pin) for pin in pins}
        if len(roots) != 1:
            raise RingError(f"{self.spef}: the resistors of {net.name} do not join all of its pins {', '.join(pins)}")

    def check_names(self):
        # ngspice folds the case of node names, and a lumped net is one node
        seen = {}
        for name, net in self.nets.items():
            points = [f"{instance}{self.delimiter}{pin}" for instance, pin in net.pins]
            points += [point for point, _ in net.caps]
            points += [point for first, second, _ in net.resistors for point in (first, second)]
            for point in points:
                owner = (name, point if net.resistors else None)
                node = self.node(name, point).lower()
                if seen.setdefault(node, owner) != owner:
                    raise RingError(f"{self.spef}: {point} and {seen[node][1] or seen[node][0]} give the same deck node {node}")

    def node(self, net, point):
        """The deck node of a SPEF node of a ring net."""
        if not self.nets[net].resistors:
            return node_name(net)
        return node_name(point)

    def pin_node(self, instance, pin):
        return self.node(self.cells.get(instance, self.loads.get(instance))[1][pin], f"{instance}{self.delimiter}{pin}")

    def instance_line(self, instance, cell, signal):
        supplies = {"VDD": "vdd", "VSS": "0"}
        nodes = [supplies[port] if port in supplies else signal(port) for port in self.ports[cell]]
        return f"x{node_name(instance)} {' '.join(nodes)} {cell}"

    def deck(self, corner, state):
        name, process, vdd, temp = corner
        trims = STATES[state]
        word = "".join(str(bit) for bit in reversed(trims))
        lines = [f"* routed ring of adpll_core at {name} ({process} {vdd:g} V {temp:g} C), trim[6:0] = {word},"
                 f" written by block/ring.py from {self.spef.name} and {self.netlist.name}",
                 "",
                 f".lib cornerMOSlv.lib mos_{process}",
                 f".param vdd={vdd:g}",
                 f".temp {temp:g}",
                 ""]
        cells = sorted({cell for cell, _ in self.cells.values()}) + sorted({cell for cell, _ in self.loads.values()})
        for path in dict.fromkeys(str(self.cell_files[cell]) for cell in cells):
            lines.append(f".include {path}")
        lines += ["",
                  "Vdd vdd 0 {vdd}",
                  f"* en rises at {ENABLE_PS} ps, after the ring has settled with the NAND's output high",
                  f"Ven en 0 pwl(0 0 {ENABLE_PS}p 0 {ENABLE_PS + 10}p {{vdd}})",
                  "",
                  "* ring"]
        for instance in RING:
            def signal(port, instance=instance):
                if port in RING_PINS:
                    return self.pin_node(instance, port)
                if port == "TRIM" and instance in TRIM_STAGES:
                    return "vdd" if trims[TRIM_STAGES.index(instance)] else "0"
                if port == "RESET_B" and instance == "ring_enable":
                    return "en"
                raise RingError(f"the deck has no node for {instance}/{port} ({self.cells[instance][0]})")
            lines.append(self.instance_line(instance, self.cells[instance][0], signal))
        if self.loads:
            lines += ["", "* loads on the ring, their other pins open"]
        for instance, (cell, pins) in sorted(self.loads.items()):
            def signal(port, instance=instance, pins=pins):
                return self.pin_node(instance, port) if port in pins else node_name(f"{instance}_{port}")
            lines.append(self.instance_line(instance, cell, signal))

        for net in self.ring_nets:
            lines += ["", f"* {net}, {self.nets[net].total * 1e15:.4g} fF in the SPEF, coupling to ground"]
            lines += self.net_lines(net)

        probe = self.pin_node(*PROBE)
        last = SETTLE_PERIODS + PERIODS
        lines += ["",
                  f".tran 0.5p {STOP_NS[name]}n 0 {MAX_STEP_PS}p",
                  "",
                  f"* {PERIODS} periods after {SETTLE_PERIODS}, at half supply on {PROBE[0]}/{PROBE[1]}",
                  f".meas tran span trig v({probe}) val={{vdd/2}} rise={SETTLE_PERIODS} targ v({probe}) val={{vdd/2}} rise={last}",
                  f".meas tran period_ps param='span/{PERIODS}*1e12'",
                  "",
                  ".end"]
        return "\n".join(lines) + "\n"

    def net_lines(self, name):
        net = self.nets[name]
        lines = []
        index = node_name(name)
        for number, (first, second, ohm) in enumerate(net.resistors, 1):
            lines.append(f"R{index}_{number} {self.node(name, first)} {self.node(name, second)} {ohm:.6g}")
        for number, (point, farad) in enumerate(net.caps, 1):
            if farad > 0:
                lines.append(f"C{index}_{number} {self.node(name, point)} 0 {farad:.6g}")
        return lines


def read_period(log, path):
    """The one period_ps figure that a ring deck prints, in ps."""
    found = re.findall(r"(?m)^\s*period_ps\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise RingError(f"{path} prints period_ps {len(found)} times, not once")
    try:
        period = float(found[0])
    except ValueError:
        raise RingError(f"{path} prints period_ps = {found[0]}, which is not a number") from None
    if not math.isfinite(period) or period <= 0:
        raise RingError(f"{path} prints period_ps = {found[0]}, which is no period")
    return period


def kit_file(relative):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RingError("PDK_ROOT is not set, so the kit's ngspice files are missing")
    path = pathlib.Path(pdk_root, relative)
    if not path.is_file():
        raise RingError(f"the kit's {path} is missing")
    return path


def simulate(folder, deck, spiceinit):
    """Runs a deck in batch mode in its own folder, one ngspice thread, and returns the period in ps."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "ring.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RingError("ngspice is not on PATH")
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        try:
            done = subprocess.run([ngspice, "-b", "ring.sp"], cwd=folder, env=os.environ | {"PDK": "ihp-sg13g2"},
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            raise RingError(f"ngspice ran {folder / 'ring.sp'} for {HANG_GUARD_S} s and was stopped as hung") from None
    text = log_path.read_text()

    # ngspice exits 0 after a failed measure, so the log is read too
    trouble = [match.group(0).strip() for match in TROUBLE.finditer(text)]
    if done.returncode != 0 or trouble:
        raise RingError(f"ngspice failed on {folder / 'ring.sp'} (exit {done.returncode}): {trouble[:3]}, see {log_path}")
    return read_period(text, log_path)


def write_results(path, rows, date):
    text = [f"# Generated by block/ring.py, ngspice runs of the routed ring on {date}",
            "date,corner,state,period_ps"]
    text += [f"{date},{corner},{state},{period:.3f}" for corner, state, period in rows]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(path)


def read_results(path):
    """{(corner, state): period_ps} and the date of a results file of block/ring.py."""
    path = pathlib.Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise RingError(f"cannot read the ring's results {path}: {error.strerror}") from None
    rows = list(csv.DictReader(lines))
    periods = {}
    dates = set()
    for row in rows:
        try:
            periods[(row["corner"], row["state"])] = float(row["period_ps"])
            dates.add(row["date"])
        except (KeyError, TypeError, ValueError):
            raise RingError(f"{path}: cannot read the row {row}") from None
    wanted = [(corner[0], state) for corner in corners() for state in STATES]
    missing = [f"{corner} {state}" for corner, state in wanted if (corner, state) not in periods]
    if missing or len(dates) != 1:
        raise RingError(f"{path} has no period for {', '.join(missing)}" if missing else f"{path} has more than one date")
    return periods, dates.pop()


def main():
    parser = argparse.ArgumentParser(description="ngspice runs of the routed block's ring")
    parser.add_argument("--block-dir", default="build/block")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    block = pathlib.Path(args.block_dir).resolve()
    extracted = pathlib.Path(args.extracted).resolve()

    try:
        cells = {cell: extracted / f"{cell}.spice" for cell in ("gs_nand2rst_1", "gs_dcotrim_1", "gs_invhs_1")}
        ring = Ring(block / "results/6_final.v", block / "results/6_final.spef", cells, kit_file(KIT_CELLS))
        spiceinit = kit_file(KIT_SPICEINIT)

        runs = [(corner, state) for corner in corners() for state in STATES]
        folder = block / "ring"
        # no results of an earlier run are left beside a failed one
        (folder / "ring.csv").unlink(missing_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = [pool.submit(simulate, folder / f"{corner[0]}_{state}", ring.deck(corner, state), spiceinit)
                       for corner, state in runs]
            periods = [future.result() for future in futures]
    except RingError as error:
        sys.exit(f"ring.py: {error}")

    rows = [(corner[0], state, period) for (corner, state), period in zip(runs, periods)]
    write_results(folder / "ring.csv", rows, datetime.date.today().isoformat())
    for corner, state, period in rows:
        print(f"{corner} {state}: {period:.2f} ps")


if __name__ == "__main__":
    main()
