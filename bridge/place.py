#!/usr/bin/env python3
import json
import sys

from request import RequestError, check_integer, check_keys, load, serve

try:
    import z3
except ImportError as error:
    z3 = None
    IMPORT_ERROR = error

NONE = -1
KINDS = ("nmos", "pmos")
STRAP, PIN, STRAP_PIN, LANDING, CONTACT, COLUMN_CONTACT = "strap", "pin", "strap pin", "landing", "contact", "column contact"
# metal kept for the joining model on a track, as wide as a pin
LEAD = "lead"
# a lane holds two vertical positions, its station and its track, each with an owner on every row
STATION, TRACK = "station", "track"
BOTH = (STATION, TRACK)
POSITION = {
    STRAP: STATION, STRAP_PIN: STATION, PIN: TRACK, LANDING: TRACK, CONTACT: TRACK, COLUMN_CONTACT: TRACK,
    LEAD: TRACK,
}
REQUEST_KEYS = (
    "cell", "seed", "rlimit", "rows", "gate_row", "band_rows", "supplies", "inputs", "output",
    "columns", "width_tracks", "devices", "heights", "geometry",
)
DEVICE_KEYS = ("name", "kind", "gate", "drain", "source", "options")
HEIGHT_KEYS = ("kept", "straps")
STRAP_KEYS = ("contacts", "rows", "strap")
GEOMETRY_KEYS = (
    "site", "stations", "tracks", "gates", "rows", "strap_half", "pin_half", "contact_half", "landing",
    "pad_half", "space", "poly_space", "area", "edge",
)
GEOMETRY_SIZES = ("site", "strap_half", "pin_half", "contact_half", "pad_half", "space", "poly_space", "area", "edge")
# a stage of a cell of several stages: its lane in the cell, the nets it shares, and its left neighbour
STAGE_KEYS = ("name", "lane", "terminals", "left", "fixed", "reach", "metal2", "leads")
LEAD_KEYS = ("net", "side", "row")
SIDES = ("left", "right", "through")
FIXED_KEYS = ("net", "row", "x", "lane", "position")
REACH_KEYS = ("net", "kind", "x", "rows")
RUN_KEYS = ("net", "lane", "rows")


def check_name(value, where):
    if not isinstance(value, str) or not value or not (value[0].isalpha() or value[0] == "_") \
            or not all(c.isalnum() or c == "_" for c in value):
        raise RequestError(f"{where}: {json.dumps(value)} is not a net or cell name")
    return value


def check_rows(value, where, rows):
    if not isinstance(value, list) or not value:
        raise RequestError(f"{where}: expected a non-empty array of rows")
    for i, row in enumerate(value):
        check_integer(row, f"{where}[{i}]", 0, rows - 1)
    if sorted(value) != list(range(min(value), max(value) + 1)):
        raise RequestError(f"{where}: rows {value} are not one run of neighbours")
    return sorted(value)


def check_span(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise RequestError(f"{where}: expected [low, high] in nm")
    low = check_integer(value[0], f"{where}[0]", -10**7, 10**7)
    high = check_integer(value[1], f"{where}[1]", -10**7, 10**7)
    if low >= high:
        raise RequestError(f"{where}: {value} is empty")
    return value


def check_places(value, where, count):
    if not isinstance(value, list) or len(value) != count:
        raise RequestError(f"{where}: expected {count} positions in nm")
    for i, x in enumerate(value):
        check_integer(x, f"{where}[{i}]", 0, 10**7)
    if any(b <= a for a, b in zip(value, value[1:])):
        raise RequestError(f"{where}: positions must rise")
    return value


def check_geometry(geometry, request):
    check_keys(geometry, GEOMETRY_KEYS, "geometry")
    for key in GEOMETRY_SIZES:
        check_integer(geometry[key], f"geometry.{key}", 1, 10**7)
    columns = request["columns"]
    check_places(geometry["stations"], "geometry.stations", columns + 1)
    check_places(geometry["tracks"], "geometry.tracks", columns + 1)
    check_places(geometry["rows"], "geometry.rows", request["rows"])
    gates = geometry["gates"]
    if not isinstance(gates, list) or len(gates) != columns:
        raise RequestError(f"geometry.gates: expected {columns} gate spans in nm")
    for c, gate in enumerate(gates):
        check_span(gate, f"geometry.gates[{c}]")
        if not geometry["stations"][c] < gate[0] < gate[1] < geometry["stations"][c + 1]:
            raise RequestError(f"geometry.gates[{c}]: the gate does not lie between its two stations")
    landing = geometry["landing"]
    if not isinstance(landing, list) or len(landing) != 2:
        raise RequestError("geometry.landing: expected the half width and half height of a landing in nm")
    for i, half in enumerate(landing):
        check_integer(half, f"geometry.landing[{i}]", 1, 10**7)
    return geometry


def check_stage(stage, request):
    check_keys(stage, STAGE_KEYS, "stage")
    check_name(stage["name"], "stage.name")
    check_integer(stage["lane"], "stage.lane", 0, 1000)
    terminals = stage["terminals"]
    if not isinstance(terminals, list):
        raise RequestError("stage.terminals: expected an array of names")
    diffusion = {device[key] for device in request["devices"] for key in ("drain", "source")}
    for i, name in enumerate(terminals):
        check_name(name, f"stage.terminals[{i}]")
        if name not in diffusion or name in request["inputs"] + [request["output"]]:
            raise RequestError(f"stage.terminals[{i}]: {name} is a port or on no drain or source of the stage")
    left = stage["left"]
    check_keys(left, KINDS, "stage.left")
    for kind in KINDS:
        if left[kind] is not None:
            check_keys(left[kind], ("net", "height"), f"stage.left.{kind}")
            check_name(left[kind]["net"], f"stage.left.{kind}.net")
            check_integer(left[kind]["height"], f"stage.left.{kind}.height", 1, 10**6)
    rows = request["rows"]
    if not isinstance(stage["leads"], list):
        raise RequestError("stage.leads: expected an array")
    pins = request["inputs"] + [request["output"]] + terminals
    for i, lead in enumerate(stage["leads"]):
        where = f"stage.leads[{i}]"
        check_keys(lead, LEAD_KEYS, where)
        check_name(lead["net"], f"{where}.net")
        if lead["side"] not in SIDES:
            raise RequestError(f"{where}.side: expected left, right or through")
        if (lead["side"] == "through") == (lead["net"] in pins):
            raise RequestError(f"{where}: a lead to a side starts on a pin of the stage, and one through it on none")
        if lead["row"] is not None:
            check_integer(lead["row"], f"{where}.row", 0, rows - 1)
    for key, keys in (("fixed", FIXED_KEYS), ("reach", REACH_KEYS), ("metal2", RUN_KEYS)):
        if not isinstance(stage[key], list):
            raise RequestError(f"stage.{key}: expected an array")
        for i, item in enumerate(stage[key]):
            where = f"stage.{key}[{i}]"
            check_keys(item, keys, where)
            check_name(item["net"], f"{where}.net")
            if "x" in item:
                check_span(item["x"], f"{where}.x")
            if "row" in item:
                check_integer(item["row"], f"{where}.row", 0, rows - 1)
            if "rows" in item:
                check_rows(item["rows"], f"{where}.rows", rows)
            if key == "fixed" and item["position"] not in (STATION, TRACK, "both"):
                raise RequestError(f"{where}.position: expected station, track or both")
            if key == "reach" and item["kind"] not in (PIN, LANDING):
                raise RequestError(f"{where}.kind: expected pin or landing")
            if "lane" in item:
                check_integer(item["lane"], f"{where}.lane", -1000, 1000)
    return stage


def check_request(request, staged=False):
    """A placement request; a cell of several stages (staged) may drive gates from its output."""
    check_keys({key: value for key, value in request.items() if key != "stage"}, REQUEST_KEYS, "request")
    check_name(request["cell"], "cell")
    check_integer(request["seed"], "seed", 0, 2**32 - 1)
    check_integer(request["rlimit"], "rlimit", 1, 2**32 - 1)
    rows = check_integer(request["rows"], "rows", 3, 32)
    gate_row = check_integer(request["gate_row"], "gate_row", 1, rows - 2)
    columns = check_integer(request["columns"], "columns", 1, 64)

    bands = request["band_rows"]
    check_keys(bands, KINDS, "band_rows")
    for kind in KINDS:
        bands[kind] = check_rows(bands[kind], f"band_rows.{kind}", rows)
    if max(bands["nmos"]) >= gate_row or min(bands["pmos"]) <= gate_row:
        raise RequestError("band_rows: the nMOS rows must lie below gate_row and the pMOS rows above it")
    if min(bands["nmos"]) != 0 or max(bands["pmos"]) != rows - 1:
        raise RequestError("band_rows: the bands must reach the first and the last row")

    supplies = request["supplies"]
    check_keys(supplies, KINDS, "supplies")
    for kind in KINDS:
        check_name(supplies[kind], f"supplies.{kind}")
    inputs = request["inputs"]
    if not isinstance(inputs, list) or not (inputs or "stage" in request):
        raise RequestError("inputs: expected a non-empty array of names")
    for i, name in enumerate(inputs):
        check_name(name, f"inputs[{i}]")
    output = check_name(request["output"], "output")
    ports = inputs + [output]
    if len(set(ports)) != len(ports) or set(ports) & set(supplies.values()):
        raise RequestError("inputs and output must be distinct names other than the supplies")

    widths = request["width_tracks"]
    if not isinstance(widths, list) or len(widths) != columns:
        raise RequestError(f"width_tracks: expected one width for each of 1 to {columns} columns")
    for i, width in enumerate(widths):
        check_integer(width, f"width_tracks[{i}]", i + 3, 10000)
    if widths != sorted(widths):
        raise RequestError("width_tracks: widths must not shrink as columns are added")

    heights = request["heights"]
    check_keys(heights, KINDS, "heights")
    for kind in KINDS:
        if not isinstance(heights[kind], dict):
            raise RequestError(f"heights.{kind}: expected an object")
        for key, entry in heights[kind].items():
            where = f"heights.{kind}.{key}"
            if not key.isdigit() or int(key) <= 0:
                raise RequestError(f"{where}: the key must be a height in nm")
            check_keys(entry, HEIGHT_KEYS, where)
            straps = entry["straps"]
            if not isinstance(straps, list) or not straps:
                raise RequestError(f"{where}.straps: expected a non-empty array")
            for s, strap in enumerate(straps):
                check_keys(strap, STRAP_KEYS, f"{where}.straps[{s}]")
                signal = check_rows(strap["rows"], f"{where}.straps[{s}].rows", rows)
                if not set(signal) <= set(bands[kind]):
                    raise RequestError(f"{where}.straps[{s}].rows: rows {signal} leave the {kind} band")
                contacts = strap["contacts"]
                if not isinstance(contacts, list) or len(contacts) != 2:
                    raise RequestError(f"{where}.straps[{s}].contacts: expected the first and last contact")
                first = check_integer(contacts[0], f"{where}.straps[{s}].contacts[0]", 0, 63)
                check_integer(contacts[1], f"{where}.straps[{s}].contacts[1]", first, 63)
                check_span(strap["strap"], f"{where}.straps[{s}].strap")
            full = straps[0]["contacts"]
            if any(strap["contacts"][1] - strap["contacts"][0] > full[1] - full[0] for strap in straps):
                raise RequestError(f"{where}.straps: the first strap must keep every contact")
            kept = entry["kept"]
            if not isinstance(kept, dict) or sorted(kept, key=int) != [str(row) for row in bands[kind]]:
                raise RequestError(f"{where}.kept: expected a count for each row of the {kind} band")
            for row, count in kept.items():
                check_integer(count, f"{where}.kept.{row}", 0, 64)

    devices = request["devices"]
    if not isinstance(devices, list) or not devices:
        raise RequestError("devices: expected a non-empty array")
    names = set()
    for i, device in enumerate(devices):
        where = f"devices[{i}]"
        check_keys(device, DEVICE_KEYS, where)
        check_name(device["name"], f"{where}.name")
        if device["name"] in names:
            raise RequestError(f"{where}: device {device['name']} is named twice")
        names.add(device["name"])
        if device["kind"] not in KINDS:
            raise RequestError(f"{where}.kind: {json.dumps(device['kind'])} is neither nmos nor pmos")
        for key in ("gate", "drain", "source"):
            check_name(device[key], f"{where}.{key}")
        diffusion = {other[key] for other in devices if isinstance(other, dict) for key in ("drain", "source")}
        outside = list(supplies.values()) + ([] if "stage" in request or staged else ports)
        internal = device["gate"] in diffusion and device["gate"] not in outside
        if device["gate"] not in inputs and not internal:
            raise RequestError(f"{where}.gate: {device['gate']} is neither an input nor an internal net on a drain or source")
        options = device["options"]
        if not isinstance(options, list) or not options:
            raise RequestError(f"{where}.options: expected a non-empty array of finger splits")
        for o, option in enumerate(options):
            if not isinstance(option, list) or not option:
                raise RequestError(f"{where}.options[{o}]: expected a non-empty array of finger heights")
            for f, height in enumerate(option):
                check_integer(height, f"{where}.options[{o}][{f}]", 1, 10**6)
                if str(height) not in heights[device["kind"]]:
                    raise RequestError(f"{where}.options[{o}][{f}]: height {height} is not in heights.{device['kind']}")
    for name in inputs:
        if not any(device["gate"] == name for device in devices):
            raise RequestError(f"inputs: {name} drives no device")
    check_geometry(request["geometry"], request)
    if "stage" in request:
        check_stage(request["stage"], request)
    return request


def parse_request(data):
    request = load(data)
    if isinstance(request, dict) and "stages" in request:
        import join
        return join.check_cell(request)
    return check_request(request)


def gap(a, b):
    """Space between two x spans in nm, negative where they overlap, in either order."""
    return max(b[0] - a[1], a[0] - b[1])


def least_width(extent, geometry):
    """Sites a cell needs so that a feature keeps half of M1.b inside its outline, or None if none can."""
    if extent[0] < geometry["edge"]:
        return None
    return -(-(extent[1] + geometry["edge"]) // geometry["site"])


def merged_area(a, b):
    """Area of two rectangles (x0, y0, x1, y1) that touch or overlap, else the smaller one's."""
    across = min(a[2], b[2]) - max(a[0], b[0])
    up = min(a[3], b[3]) - max(a[1], b[1])
    area = lambda r: (r[2] - r[0]) * (r[3] - r[1])
    if across < 0 or up < 0:
        return min(area(a), area(b))
    return area(a) + area(b) - across * up


def pick(value, table, default):
    """z3 term: table[value] for an integer term over the table's keys."""
    term = default
    for key, entry in sorted(table.items(), reverse=True):
        term = z3.If(value == key, entry, term)
    return term


class Model:
    def __init__(self, request):
        self.request = request
        self.rows = request["rows"]
        self.gate_row = request["gate_row"]
        self.columns = request["columns"]
        self.lanes = self.columns + 1
        self.bands = request["band_rows"]
        self.supplies = request["supplies"]
        self.inputs = request["inputs"]
        self.output = request["output"]
        self.devices = request["devices"]
        self.geometry = request["geometry"]
        # a stage stands between neighbours: as if gates stood beyond both its edges, beside the features of those placed before
        self.stage = request.get("stage")
        self.terminals = self.stage["terminals"] if self.stage else []

        nets = [self.supplies["nmos"], self.supplies["pmos"], *self.inputs, self.output]
        for device in self.devices:
            for key in ("drain", "source"):
                if device[key] not in nets:
                    nets.append(device[key])
        self.nets = nets
        self.id = {net: i for i, net in enumerate(nets)}
        self.signals = [net for net in nets if net not in self.supplies.values()]
        self.ports = self.inputs + [self.output] + self.terminals
        self.internal = [net for net in self.signals if net not in self.ports]
        # nets with a gate contact: the inputs, and internal nets that drive a gate
        drives = lambda net: any(d["gate"] == net for d in self.devices)
        if self.stage:
            self.gated = self.inputs + [net for net in self.signals if net not in self.inputs and drives(net)]
        else:
            self.gated = self.inputs + [net for net in self.internal if drives(net)]
        # nets of neighbouring stages only, for the owners of the features they left
        for item in self.stage_items():
            self.id.setdefault(item["net"], len(self.id))
        for device in self.devices:
            if device["drain"] in self.inputs or device["source"] in self.inputs:
                raise RequestError(f"device {device['name']}: an input net is on a drain or source")
            other = self.supplies["pmos" if device["kind"] == "nmos" else "nmos"]
            if other in (device["drain"], device["source"]):
                raise RequestError(f"device {device['name']}: a {device['kind']} device touches {other}")

        # a context of its own, so a second model in one process starts from the same state
        self.context = z3.Context()
        self.true = z3.BoolVal(True, self.context)
        self.false = z3.BoolVal(False, self.context)
        self.optimizer = z3.Optimize(ctx=self.context)
        self.optimizer.set("random_seed", request["seed"])
        self.optimizer.set("rlimit", request["rlimit"])
        self.add = self.optimizer.add
        self.build()

    def stage_items(self):
        if not self.stage:
            return []
        return self.stage["fixed"] + self.stage["reach"] + self.stage["metal2"] + self.stage["leads"]

    def Int(self, name):
        return z3.Int(name, self.context)

    def Bool(self, name):
        return z3.Bool(name, self.context)

    def any(self, terms):
        return z3.Or(terms) if terms else self.false

    def sum(self, terms):
        return z3.Sum(terms) if terms else z3.IntVal(0, self.context)

    def heights(self, kind):
        return {int(key): value for key, value in self.request["heights"][kind].items()}

    def build(self):
        self.place_fingers()
        self.stations()
        self.gates()
        self.routes()
        self.objectives()

    def place_fingers(self):
        self.fingers = []
        for device in self.devices:
            options = device["options"]
            choose = [self.Bool(f"{device['name']}_option{o}") for o in range(len(options))]
            self.add(z3.PbEq([(c, 1) for c in choose], 1))
            most = max(len(option) for option in options)
            previous = None
            for i in range(most):
                active = self.any([choose[o] for o, option in enumerate(options) if len(option) > i])
                height = self.Int(f"{device['name']}_{i}_height")
                for o, option in enumerate(options):
                    if len(option) > i:
                        self.add(z3.Implies(choose[o], height == option[i]))
                finger = {
                    "device": device,
                    "index": i,
                    "kind": device["kind"],
                    "active": active,
                    "height": height,
                    "column": self.Int(f"{device['name']}_{i}_column"),
                    "flip": self.Bool(f"{device['name']}_{i}_flip"),
                }
                self.add(z3.And(finger["column"] >= 0, finger["column"] < self.columns))
                # fingers of one device differ by one grid step at most, so they keep their order
                if previous is not None:
                    self.add(z3.Implies(active, previous["column"] < finger["column"]))
                self.fingers.append(finger)
                previous = finger

        for a in range(len(self.fingers)):
            for b in range(a + 1, len(self.fingers)):
                f, g = self.fingers[a], self.fingers[b]
                if f["kind"] == g["kind"]:
                    self.add(z3.Implies(z3.And(f["active"], g["active"]), f["column"] != g["column"]))

        self.used = self.Int("used_columns")
        self.add(self.used >= 1, self.used <= self.columns)
        for finger in self.fingers:
            self.add(z3.Implies(finger["active"], finger["column"] < self.used))
        self.add(self.any([z3.And(f["active"], f["column"] == self.used - 1) for f in self.fingers]))
        self.width = pick(self.used, {c + 1: w for c, w in enumerate(self.request["width_tracks"])}, 0)

    def at(self, finger, column):
        return z3.And(finger["active"], finger["column"] == column)

    def stations(self):
        self.net_at = {}
        self.height_at = {}
        self.contacted = {}
        count = {net: [] for net in self.nets}
        for kind in KINDS:
            fingers = [f for f in self.fingers if f["kind"] == kind]
            for j in range(self.lanes):
                net = self.Int(f"{kind}_station{j}_net")
                left = self.any([self.at(f, j - 1) for f in fingers]) if j > 0 else self.false
                right = self.any([self.at(f, j) for f in fingers]) if j < self.columns else self.false
                left_height = self.Int(f"{kind}_station{j}_left_height")
                right_height = self.Int(f"{kind}_station{j}_right_height")
                for f in fingers:
                    device = f["device"]
                    drain, source = self.id[device["drain"]], self.id[device["source"]]
                    # an unflipped finger has its source on the left
                    if j > 0:
                        self.add(z3.Implies(self.at(f, j - 1), z3.And(
                            net == z3.If(f["flip"], source, drain), left_height == f["height"])))
                    if j < self.columns:
                        self.add(z3.Implies(self.at(f, j), z3.And(
                            net == z3.If(f["flip"], drain, source), right_height == f["height"])))
                self.add(z3.Implies(z3.Not(z3.Or(left, right)), net == NONE))
                self.net_at[kind, j] = net
                neighbour = self.stage["left"][kind] if self.stage and j == 0 else None
                if neighbour is not None:
                    # a station is shared with the stage on the left only where both carry its supply
                    if neighbour["net"] == self.supplies[kind]:
                        self.add(z3.Or(net == NONE, net == self.id[neighbour["net"]]))
                        self.add(z3.Implies(net != NONE, left_height == neighbour["height"]))
                        left = net != NONE
                    else:
                        self.add(net == NONE)
                self.height_at[kind, j] = z3.If(
                    z3.And(left, right),
                    z3.If(left_height < right_height, left_height, right_height),
                    z3.If(left, left_height, right_height),
                )
                for name in self.nets:
                    count[name].append(z3.If(net == self.id[name], 1, 0))

        # an internal node on one shared diffusion needs no contact
        for (kind, j), net in self.net_at.items():
            single = self.any([
                z3.And(net == self.id[name], self.sum(count[name]) == 1) for name in self.internal if name not in self.gated
            ])
            self.contacted[kind, j] = z3.And(net != NONE, z3.Not(single))

    def gates(self):
        self.gate_at = [self.Int(f"column{c}_gate") for c in range(self.columns)]
        for c in range(self.columns):
            for f in self.fingers:
                self.add(z3.Implies(self.at(f, c), self.gate_at[c] == self.id[f["device"]["gate"]]))
            self.add(z3.Implies(z3.Not(self.any([self.at(f, c) for f in self.fingers])), self.gate_at[c] == NONE))

        # the columns of one gate net form one run, joined by a poly bar on the gate row
        self.first, self.last = {}, {}
        for name in self.gated:
            first, last = self.Int(f"{name}_first_column"), self.Int(f"{name}_last_column")
            self.add(0 <= first, first <= last, last < self.columns)
            for c in range(self.columns):
                self.add((self.gate_at[c] == self.id[name]) == z3.And(first <= c, c <= last))
            self.first[name], self.last[name] = first, last

    def empty_column(self, column):
        """True where a column index holds no gate, or lies outside the columns."""
        if self.stage:
            # a stage's neighbours may hold gates beyond both its edges
            return z3.Or([z3.And(column == c, self.gate_at[c] == NONE, c < self.used) for c in range(self.columns)])
        return z3.Or(
            [z3.And(column == c, self.gate_at[c] == NONE) for c in range(self.columns)]
            + [column < 0, column >= self.columns]
        )

    def occupy(self, condition, positions, lane, row, net):
        owners = []
        for position in positions:
            owner = self.owner[position][lane][row]
            if not any(owner is other for other in owners):
                owners.append(owner)
                self.add(z3.Implies(condition, owner == self.id[net]))

    def owner_of(self, kind, anchor, row):
        return self.owner[POSITION[kind]][anchor][row]

    def extent(self, kind, anchor):
        """x span in nm of a vertical Metal1 feature, and of the gate pad under a gate contact."""
        g = self.geometry
        centre = {
            STRAP: lambda: g["stations"][anchor],
            STRAP_PIN: lambda: g["stations"][anchor],
            PIN: lambda: g["tracks"][anchor],
            LEAD: lambda: g["tracks"][anchor],
            LANDING: lambda: g["tracks"][anchor],
            CONTACT: lambda: g["tracks"][anchor],
            COLUMN_CONTACT: lambda: sum(g["gates"][anchor]) // 2,
        }[kind]()
        half = {
            STRAP: g["strap_half"], STRAP_PIN: g["pin_half"], PIN: g["pin_half"], LANDING: g["landing"][0],
            LEAD: g["pin_half"],
            CONTACT: g["contact_half"], COLUMN_CONTACT: g["contact_half"],
        }[kind]
        return centre - half, centre + half

    def pad(self, kind, anchor):
        low, high = self.extent(kind, anchor)
        centre = (low + high) // 2
        return centre - self.geometry["pad_half"], centre + self.geometry["pad_half"]

    def show(self, condition, kind, anchor, row):
        """Records a feature on a row; its lane is the anchor, and a contact on a column also takes the next lane."""
        self.shown.setdefault((kind, anchor, row), []).append(condition)

    def has(self, kind, anchor, row):
        key = (kind, anchor, row)
        if key not in self.present:
            self.present[key] = self.Bool(f"{kind.replace(' ', '_')}{anchor}_row{row}")
        return self.present[key]

    def routes(self):
        rows = range(self.rows)
        # a lane keeps one owner a row where no station feature and track feature of it can stand M1.b apart
        space = self.geometry["space"]
        self.split = [
            any(gap(self.extent(a, l), self.extent(b, l)) >= space
                for a in (STRAP, STRAP_PIN) for b in (PIN, LANDING, CONTACT))
            for l in range(self.lanes)
        ]
        self.owner = {STATION: [], TRACK: []}
        for l in range(self.lanes):
            if self.split[l]:
                for position in BOTH:
                    self.owner[position].append([self.Int(f"metal1_{position}{l}_row{r}") for r in rows])
            else:
                shared = [self.Int(f"metal1_lane{l}_row{r}") for r in rows]
                for position in BOTH:
                    self.owner[position].append(shared)
        self.metal2_owner = [[self.Int(f"metal2_lane{l}_row{r}") for r in rows] for l in range(self.lanes)]
        if self.stage:
            for item in self.stage["fixed"]:
                if 0 <= item["lane"] < self.lanes:
                    positions = BOTH if item["position"] == "both" else (item["position"],)
                    for position in positions:
                        self.add(self.owner[position][item["lane"]][item["row"]] == self.id[item["net"]])
            for item in self.stage["metal2"]:
                if 0 <= item["lane"] < self.lanes:
                    for r in range(item["rows"][0], item["rows"][-1] + 1):
                        self.add(self.metal2_owner[item["lane"]][r] == self.id[item["net"]])
        self.shown = {}
        self.present = {}
        self.trunk = {}
        self.wired = {}
        for name in self.signals:
            row, low, high = self.Int(f"{name}_row"), self.Int(f"{name}_low"), self.Int(f"{name}_high")
            self.add(0 <= row, row < self.rows, 0 <= low, low <= high, high < self.lanes)
            if name in self.gated:
                self.add(row == self.gate_row)
            # an internal node on one shared diffusion has no metal
            if name in self.internal and name not in self.gated:
                wired = self.any([z3.And(self.contacted[key], net == self.id[name]) for key, net in self.net_at.items()])
            else:
                wired = self.true
            self.add(z3.Implies(z3.Not(wired), high == low))
            for l in range(self.lanes):
                for r in rows:
                    self.occupy(z3.And(wired, row == r, low <= l, l <= high), BOTH, l, r, name)
            self.trunk[name] = (row, low, high)
            self.wired[name] = wired

        def on_trunk(name, lane):
            _, low, high = self.trunk[name]
            return z3.And(low <= lane, lane <= high)

        # station straps
        geometry = self.geometry
        self.reach = {}
        self.metal2 = {}
        self.choice = {}
        self.dropped = []
        self.kept = []
        self.rises = []
        self.vias = []
        for (kind, j), net in self.net_at.items():
            contacted = self.contacted[kind, j]
            heights = self.heights(kind)
            height = self.height_at[kind, j]
            band = self.bands[kind]
            supply = self.supplies[kind]

            reach = self.Int(f"{kind}_station{j}_reach")
            self.add(self.any([reach == r for r in band]))
            self.reach[kind, j] = reach
            is_supply = z3.And(contacted, net == self.id[supply])
            kept = self.Int(f"{kind}_station{j}_kept")
            for h, entry in heights.items():
                self.add(z3.Implies(height == h, kept == pick(reach, {int(r): n for r, n in entry["kept"].items()}, 0)))
            self.add(z3.Implies(is_supply, kept >= 1))
            self.kept.append(z3.If(is_supply, kept, 0))
            for r in band:
                covered = reach >= r if kind == "nmos" else reach <= r
                self.occupy(z3.And(is_supply, covered), (STATION,), j, r, supply)
                self.show(z3.And(is_supply, covered), STRAP, j, r)
            for other in KINDS:
                if other != kind:
                    self.add(z3.Implies(contacted, net != self.id[self.supplies[other]]))

            metal2 = self.Bool(f"{kind}_station{j}_metal2")
            self.metal2[kind, j] = metal2
            self.add(z3.Implies(z3.Not(contacted), z3.Not(metal2)))

            # a signal strap keeps a run of its contacts, every one unless that blocks another trunk
            choice = self.Int(f"{kind}_station{j}_strap")
            self.choice[kind, j] = choice
            is_signal = z3.And(contacted, net != self.id[supply])
            self.add(choice >= 0, z3.Implies(z3.Not(is_signal), choice == 0))
            for h, entry in heights.items():
                self.add(z3.Implies(height == h, choice < len(entry["straps"])))
            for name in self.signals:
                if name in self.inputs:
                    continue
                mine = z3.And(contacted, net == self.id[name])
                row = self.trunk[name][0]
                self.add(z3.Implies(mine, on_trunk(name, j)))
                for h, entry, o, option in self.strap_options(heights):
                    signal = option["rows"]
                    # a Metal2 run starts on the contact row deepest in the band
                    if kind == "nmos":
                        edge, deep = max(signal), min(signal)
                        beyond = lambda r: z3.And(row >= r, r > edge)
                        rise = z3.If(row > edge, row - edge, 0)
                        run = lambda r: row >= r
                    else:
                        edge, deep = min(signal), max(signal)
                        beyond = lambda r: z3.And(row <= r, r < edge)
                        rise = z3.If(row < edge, edge - row, 0)
                        run = lambda r: row <= r
                    here = z3.And(mine, height == h, choice == o)

                    # the strap reaches its trunk on its own rows or towards the gate row
                    self.add(z3.Implies(here, row >= deep if kind == "nmos" else row <= deep))
                    full = entry["straps"][0]["contacts"]
                    dropped = (full[1] - full[0]) - (option["contacts"][1] - option["contacts"][0])
                    if dropped:
                        self.dropped.append(z3.If(here, dropped, 0))
                    self.rises.append(z3.If(here, rise, 0))
                    for r in signal:
                        self.occupy(here, (STATION,), j, r, name)
                        self.show(here, STRAP, j, r)
                    for r in rows:
                        if r not in signal:
                            self.occupy(z3.And(here, z3.Not(metal2), beyond(r)), (STATION,), j, r, name)
                            self.show(z3.And(here, z3.Not(metal2), beyond(r)), STRAP, j, r)
                        self.add(z3.Implies(z3.And(here, metal2, run(r)), self.metal2_owner[j][r] == self.id[name]))
                    self.add(z3.Implies(z3.And(here, metal2), row > edge if kind == "nmos" else row < edge))

                    # the landing at the deep end merges with the strap, and the two together keep M1.d
                    low, high = self.extent(STRAP, j)
                    strap = (low, option["strap"][0], high, option["strap"][1])
                    low, high = self.extent(LANDING, j)
                    y = geometry["rows"][deep]
                    landing = (low, y - geometry["landing"][1], high, y + geometry["landing"][1])
                    if merged_area(strap, landing) < geometry["area"]:
                        self.add(z3.Not(z3.And(here, metal2)))
                        continue
                    if self.split[j]:
                        self.occupy(z3.And(here, metal2), (TRACK,), j, deep, name)
                    self.show(z3.And(here, metal2), LANDING, j, deep)
                    for r in rows:
                        if self.split[j]:
                            self.occupy(z3.And(here, metal2, row == r), (TRACK,), j, r, name)
                        self.show(z3.And(here, metal2, row == r), LANDING, j, r)
                    self.vias.append((z3.And(here, metal2), j, name, [deep, row]))
            self.add(z3.Implies(z3.And(contacted, net == self.id[supply]), z3.Not(metal2)))

        # gate contacts on the gate row: on a lane beside or inside the net's run of columns, or
        # on the middle of one of its columns, where the contact's metal reaches both neighbouring lanes
        self.contact = {}
        for name in self.gated:
            first, last = self.first[name], self.last[name]
            on_column = self.Bool(f"{name}_contact_on_column")
            position = self.Int(f"{name}_contact")
            self.add(z3.If(
                on_column,
                z3.And(first <= position, position <= last),
                z3.Or(
                    z3.And(position == first, self.empty_column(first - 1)),
                    z3.And(position == last + 1, self.empty_column(last + 1)),
                    z3.And(first < position, position <= last),
                ),
            ))
            self.add(0 <= position, position < self.lanes, position <= self.used)
            for l in range(self.lanes):
                self.occupy(position == l, (TRACK,), l, self.gate_row, name)
                if self.split[l]:
                    self.occupy(z3.And(on_column, position == l), (STATION,), l, self.gate_row, name)
                self.show(z3.And(z3.Not(on_column), position == l), CONTACT, l, self.gate_row)
                if l < self.columns:
                    self.show(z3.And(on_column, position == l), COLUMN_CONTACT, l, self.gate_row)
                if l > 0:
                    self.occupy(z3.And(on_column, position == l - 1), BOTH, l, self.gate_row, name)
            self.add(on_trunk(name, position))
            self.add(z3.Implies(on_column, on_trunk(name, position + 1)))
            self.contact[name] = (on_column, position)

        # pins cover two rows inside the cell and touch their trunk, on a vertical track or on their own strap
        self.pins = {}
        for name in self.ports:
            lane, row = self.Int(f"{name}_pin_lane"), self.Int(f"{name}_pin_row")
            on_strap = self.Bool(f"{name}_pin_on_strap")
            trunk_row = self.trunk[name][0]
            self.add(0 <= lane, lane < self.lanes)
            if self.stage:
                # a stage's terminals stand on tracks, where the joining model reaches them
                self.add(z3.Not(on_strap))
            self.add(0 <= row, row < self.rows - 1, z3.Or(trunk_row == row, trunk_row == row + 1))
            self.add(on_trunk(name, lane))
            for l in range(self.lanes):
                for r in range(self.rows - 1):
                    here = z3.And(lane == l, row == r)
                    for covered in (r, r + 1):
                        if self.split[l]:
                            self.occupy(z3.And(here, z3.Not(on_strap)), (TRACK,), l, covered, name)
                            self.occupy(z3.And(here, on_strap), (STATION,), l, covered, name)
                        else:
                            self.occupy(here, (TRACK,), l, covered, name)
                        self.show(z3.And(here, z3.Not(on_strap)), PIN, l, covered)
                        self.show(z3.And(here, on_strap), STRAP_PIN, l, covered)
                        self.add(z3.Implies(z3.And(here, on_strap), self.has(STRAP, l, covered)))
            self.pins[name] = (lane, row, on_strap)

        if self.stage:
            self.leads()
        self.spacing()

        # a trunk ends on features of its net on its row, which set its x
        for name, (row, low, high) in self.trunk.items():
            for l in range(self.lanes):
                for r in rows:
                    ends = self.features_at(l, r)
                    for end in (low, high):
                        self.add(z3.Implies(z3.And(self.wired[name], row == r, end == l), self.any(ends)))

        # every feature lies inside the outline, half of M1.b from its edges
        for (kind, anchor, row), flag in list(self.present.items()):
            need = least_width(self.extent(kind, anchor), geometry)
            self.add(z3.Not(flag) if need is None else z3.Implies(flag, self.width >= need))

    def leads(self):
        """Rows kept for the joining model, from the pin of a shared net to the edge lane on the side of the stages
        that share it, or across the stage for a net of stages on both sides. The pin is drawn up or down to the
        lead's row. A lead that does not fit is left to the joining model."""
        self.lead_rows = []
        self.leads_kept = []
        zero = z3.IntVal(0, self.context)
        for lead in self.stage["leads"]:
            net, side = lead["net"], lead["side"]
            kept = self.Bool(f"{net}_{side}_lead")
            row = self.Int(f"{net}_{side}_lead_row")
            self.add(0 <= row, row < self.rows)
            meet = lead["row"]
            if meet is not None:
                # the lead of the stage on the left ends on the edge lane's track, and a jog there joins the two
                for r in range(self.rows):
                    here = z3.And(kept, z3.Or(z3.And(row <= r, r <= meet), z3.And(meet <= r, r <= row)))
                    self.occupy(here, (TRACK,), 0, r, net)
                    self.show(here, LEAD, 0, r)
            if side == "through":
                low, high = zero, self.used
                edges = [low, high]
            else:
                lane, pin_row, _ = self.pins[net]
                low, high = (zero, lane) if side == "left" else (lane, self.used)
                edges = [low if side == "left" else high]
            for l in range(self.lanes):
                for r in range(self.rows):
                    if side != "through":
                        beyond = z3.Or(z3.And(row <= r, r < pin_row), z3.And(pin_row + 1 < r, r <= row))
                        here = z3.And(kept, lane == l, beyond)
                        self.occupy(here, (TRACK,), l, r, net)
                        self.show(here, LEAD, l, r)
                    self.occupy(z3.And(kept, row == r, low <= l, l <= high), BOTH, l, r, net)
                    for edge in edges:
                        here = z3.And(kept, row == r, edge == l)
                        self.occupy(here, (TRACK,), l, r, net)
                        self.show(here, LEAD, l, r)
            self.lead_rows.append((net, side, kept, row, low, high))
            self.leads_kept.append(z3.If(kept, 1, 0))

    def features_at(self, lane, row):
        """Features whose metal stands on a lane and row: its own, and a contact on the column to its left."""
        flags = [flag for (kind, anchor, r), flag in self.present.items()
                 if r == row and anchor == lane and kind != LEAD]
        flags += [flag for (kind, anchor, r), flag in self.present.items()
                  if r == row and kind == COLUMN_CONTACT and anchor == lane - 1]
        return flags

    def spacing(self):
        geometry = self.geometry
        space = geometry["space"]
        for key in list(self.shown):
            self.has(*key)
        for key, flag in self.present.items():
            self.add(flag == self.any(self.shown.get(key, [])))

        # M1.b on each row between features of two nets, and as a notch within one net
        keys = sorted(self.present)
        for a in range(len(keys)):
            for b in range(a + 1, len(keys)):
                (kind_a, anchor_a, row_a), (kind_b, anchor_b, row_b) = keys[a], keys[b]
                if row_a != row_b:
                    continue
                apart = gap(self.extent(kind_a, anchor_a), self.extent(kind_b, anchor_b))
                both = z3.And(self.present[keys[a]], self.present[keys[b]])
                if 0 < apart < space:
                    self.add(z3.Not(both))
                elif apart <= 0 and self.owner_of(*keys[a]) is not self.owner_of(*keys[b]):
                    self.add(z3.Implies(both, self.owner_of(*keys[a]) == self.owner_of(*keys[b])))

        # Gat.b between the gate pads of two inputs, and between a pad and another input's gates
        pads = [key for key in keys if key[0] in (CONTACT, COLUMN_CONTACT)]
        for a in range(len(pads)):
            for b in range(a + 1, len(pads)):
                if gap(self.pad(*pads[a][:2]), self.pad(*pads[b][:2])) < geometry["poly_space"] and pads[a][1] != pads[b][1]:
                    both = z3.And(self.present[pads[a]], self.present[pads[b]])
                    self.add(z3.Implies(both, self.owner_of(*pads[a]) == self.owner_of(*pads[b])))
        for key in pads:
            kind, anchor, row = key
            for c, gate_span in enumerate(geometry["gates"]):
                if gap(self.pad(kind, anchor), gate_span) < geometry["poly_space"]:
                    other = z3.And(self.gate_at[c] != NONE, self.gate_at[c] != self.owner_of(kind, anchor, row))
                    self.add(z3.Not(z3.And(self.present[key], other)))

        # pins and landings reach past their rows: off the neighbouring rows of another pin or landing near in x
        def near_x(kind_a, lane_a, kind_b, lane_b):
            return gap(self.extent(kind_a, lane_a), self.extent(kind_b, lane_b)) < space

        names = list(self.pins)
        lanes = range(self.lanes)
        for a in range(len(names)):
            for b in range(a + 1, len(names)):
                lane_a, row_a, strap_a = self.pins[names[a]]
                lane_b, row_b, strap_b = self.pins[names[b]]
                for kind_a, flag_a in ((PIN, z3.Not(strap_a)), (STRAP_PIN, strap_a)):
                    for kind_b, flag_b in ((PIN, z3.Not(strap_b)), (STRAP_PIN, strap_b)):
                        for la in lanes:
                            for lb in lanes:
                                if near_x(kind_a, la, kind_b, lb):
                                    self.add(z3.Implies(
                                        z3.And(lane_a == la, flag_a, lane_b == lb, flag_b),
                                        z3.Or(row_b >= row_a + 3, row_a >= row_b + 3)))
        for condition, j, name, via_rows in self.vias:
            for other, (lane, row, on_strap) in self.pins.items():
                for kind, flag in ((PIN, z3.Not(on_strap)), (STRAP_PIN, on_strap)):
                    for l in lanes:
                        if not near_x(LANDING, j, kind, l):
                            continue
                        for via_row in via_rows:
                            near = z3.And(row >= via_row - 2, row <= via_row + 1)
                            if other == name:
                                # its own pin joins the landing only where they overlap
                                near = z3.Or(row == via_row - 2, row == via_row + 1)
                            self.add(z3.Not(z3.And(condition, lane == l, flag, near)))
        if self.stage:
            self.beside_fixed(keys, near_x)

    def beside_fixed(self, keys, near_x):
        """M1.b to the features that the stages on the left left on each row, and their pins' and landings' reach."""
        space = self.geometry["space"]
        for key in keys:
            kind, anchor, row = key
            for item in self.stage["fixed"]:
                if item["row"] != row:
                    continue
                apart = gap(self.extent(kind, anchor), item["x"])
                if 0 < apart < space:
                    self.add(z3.Not(self.present[key]))
                elif apart <= 0:
                    self.add(z3.Implies(self.present[key], self.owner_of(*key) == self.id[item["net"]]))
        lanes = range(self.lanes)
        for item in self.stage["reach"]:
            low = item["rows"][0]
            for name, (lane, row, on_strap) in self.pins.items():
                for kind, flag in ((PIN, z3.Not(on_strap)), (STRAP_PIN, on_strap)):
                    for l in lanes:
                        if gap(self.extent(kind, l), item["x"]) >= space:
                            continue
                        if item["kind"] == PIN:
                            near = z3.And(row >= low - 2, row <= low + 2)
                        elif item["net"] == name:
                            near = z3.Or(row == low - 2, row == low + 1)
                        else:
                            near = z3.And(row >= low - 2, row <= low + 1)
                        self.add(z3.Not(z3.And(lane == l, flag, near)))
            if item["kind"] != PIN:
                continue
            for condition, j, name, via_rows in self.vias:
                if gap(self.extent(LANDING, j), item["x"]) >= space:
                    continue
                for via_row in via_rows:
                    if not z3.is_expr(via_row):
                        via_row = z3.IntVal(via_row, self.context)
                    if item["net"] == name:
                        near = z3.Or(via_row == low + 2, via_row == low - 1)
                    else:
                        near = z3.And(via_row <= low + 2, via_row >= low - 1)
                    self.add(z3.Implies(condition, z3.Not(near)))

    @staticmethod
    def strap_options(heights):
        """Each height with each strap its signal station may take."""
        for h, entry in heights.items():
            for o, option in enumerate(entry["straps"]):
                yield h, entry, o, option

    def objectives(self):
        self.metal2_count = self.sum([z3.If(m, 1, 0) for m in self.metal2.values()])
        spans = [high - low for _, low, high in self.trunk.values()]
        self.wire = self.sum(spans + self.rises)
        self.contacts = self.sum(self.kept)
        self.off_track = self.sum([z3.If(on_strap, 1, 0) for _, _, on_strap in self.pins.values()])
        if self.stage:
            # a stage widens before it leaves a shared net without a row to its neighbour
            self.optimizer.maximize(self.sum(self.leads_kept))
        self.optimizer.minimize(self.width)
        if self.stage:
            # a supply on the last station lets the stage on the right share it
            signal = lambda kind, j: z3.And(self.net_at[kind, j] != NONE, self.net_at[kind, j] != self.id[self.supplies[kind]])
            self.optimizer.minimize(self.sum([
                z3.If(z3.And(self.used == j, signal(kind, j)), 1, 0) for kind in KINDS for j in range(1, self.lanes)
            ]))
        self.optimizer.minimize(self.off_track)
        self.optimizer.minimize(self.metal2_count)
        self.optimizer.minimize(self.sum(self.dropped))
        self.optimizer.minimize(self.wire)
        self.optimizer.maximize(self.contacts)

    def kept_contacts(self, model, kind, j):
        height = model.eval(self.height_at[kind, j], model_completion=True).as_long()
        choice = model.eval(self.choice[kind, j], model_completion=True).as_long()
        return self.heights(kind)[height]["straps"][choice]["contacts"]

    def solve(self):
        cell = self.request["cell"]
        verdict = self.optimizer.check()
        if verdict == z3.unsat:
            raise RequestError(f"{cell}: the placement model is unsat; no placement meets the constraints")
        if verdict != z3.sat:
            reason = self.optimizer.reason_unknown()
            raise RequestError(f"{cell}: the placement model is unknown ({reason}) within rlimit {self.request['rlimit']}")
        return self.reply(self.optimizer.model())

    def reply(self, model):
        value = lambda term: model.eval(term, model_completion=True).as_long()
        true = lambda term: z3.is_true(model.eval(term, model_completion=True))
        name_of = {i: net for net, i in self.id.items()}

        fingers = []
        for f in self.fingers:
            if true(f["active"]):
                fingers.append({
                    "device": f["device"]["name"],
                    "index": f["index"],
                    "column": value(f["column"]),
                    "flip": true(f["flip"]),
                    "w": value(f["height"]),
                })
        fingers.sort(key=lambda f: (f["column"], f["device"]))

        stations = []
        for (kind, j), net in sorted(self.net_at.items()):
            if value(net) == NONE:
                continue
            name = name_of[value(net)]
            contacted = true(self.contacted[kind, j])
            stations.append({
                "kind": kind,
                "lane": j,
                "net": name,
                "contacted": contacted,
                "reach": value(self.reach[kind, j]) if contacted and name == self.supplies[kind] else None,
                "metal2": true(self.metal2[kind, j]),
                "contacts": self.kept_contacts(model, kind, j) if contacted and name != self.supplies[kind] else None,
            })

        # a trunk spans the features of its net on its row
        trunks = []
        for name, (row, low, high) in self.trunk.items():
            if not true(self.wired[name]):
                continue
            row, low, high = value(row), value(low), value(high)
            spans = [
                self.extent(kind, anchor) for (kind, anchor, r), flag in self.present.items()
                if r == row and true(flag) and low <= anchor <= high
                and value(self.owner_of(kind, anchor, row)) == self.id[name]
            ]
            x = [min(span[0] for span in spans), max(span[1] for span in spans)]
            trunks.append({"net": name, "row": row, "lanes": [low, high], "x": x})
        contacts = [
            {"net": name, "on_column": true(on_column), "position": value(position)}
            for name, (on_column, position) in self.contact.items()
        ]
        pins = []
        for name, (lane, row, on_strap) in self.pins.items():
            kind = STRAP_PIN if true(on_strap) else PIN
            pins.append({
                "net": name, "lane": value(lane), "rows": [value(row), value(row) + 1],
                "on_strap": true(on_strap), "x": list(self.extent(kind, value(lane))),
            })
        placement = {
            "cell": self.request["cell"],
            "width_tracks": value(self.width),
            "columns": value(self.used),
            "fingers": fingers,
            "stations": stations,
            "trunks": trunks,
            "gate_contacts": contacts,
            "pins": pins,
            "objective": {
                "width_tracks": value(self.width),
                "off_track": value(self.off_track),
                "metal2": value(self.metal2_count),
                "dropped_contacts": value(self.sum(self.dropped)),
                "wire": value(self.wire),
                "contacts": value(self.contacts),
            },
        }
        if self.stage:
            placement["features"] = self.left_behind(model, trunks, pins)
        return placement

    def left_behind(self, model, trunks, pins):
        """The Metal1 and Metal2 of a placed stage, in lanes of the cell, for the stages placed after it."""
        value = lambda term: model.eval(term, model_completion=True).as_long()
        true = lambda term: z3.is_true(model.eval(term, model_completion=True))
        name_of = {i: net for net, i in self.id.items()}
        base = self.stage["lane"]
        fixed, reach, metal2 = [], [], []
        for (kind, anchor, row), flag in sorted(self.present.items()):
            if not true(flag):
                continue
            net = name_of[value(self.owner_of(kind, anchor, row))]
            x = list(self.extent(kind, anchor))
            if kind == COLUMN_CONTACT:
                fixed.append({"net": net, "row": row, "x": x, "lane": base + anchor, "position": TRACK})
                fixed.append({"net": net, "row": row, "x": x, "lane": base + anchor + 1, "position": "both"})
            else:
                fixed.append({"net": net, "row": row, "x": x, "lane": base + anchor, "position": POSITION[kind]})
        for trunk in trunks:
            for lane in range(trunk["lanes"][0], trunk["lanes"][1] + 1):
                fixed.append({"net": trunk["net"], "row": trunk["row"], "x": trunk["x"], "lane": base + lane, "position": "both"})
        for pin in pins:
            reach.append({"net": pin["net"], "kind": PIN, "x": pin["x"], "rows": pin["rows"]})
        for condition, j, name, via_rows in self.vias:
            if not true(condition):
                continue
            rows = sorted(value(row) if z3.is_expr(row) else row for row in via_rows)
            for row in rows:
                reach.append({"net": name, "kind": LANDING, "x": list(self.extent(LANDING, j)), "rows": [row]})
            metal2.append({"net": name, "lane": base + j, "rows": list(range(rows[0], rows[1] + 1))})
        leads = [
            {"net": net, "side": side, "row": value(row), "lanes": [base + value(low), base + value(high)]}
            for net, side, kept, row, low, high in self.lead_rows if true(kept)
        ]
        return {"fixed": fixed, "reach": reach, "metal2": metal2, "leads": leads}


def place(request):
    if z3 is None:
        raise RequestError(f"module z3 is not available ({IMPORT_ERROR}); install it with pip install -r bridge/requirements.txt")
    if "stages" in request:
        import join
        return join.place_stages(request)
    return Model(request).solve()


def main(argv=None, data=None):
    return serve("place.py", lambda text: place(parse_request(text)), argv, data, indent=1)


if __name__ == "__main__":
    sys.exit(main())
