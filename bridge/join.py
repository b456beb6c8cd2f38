import copy
import time

import z3

import place
from place import KINDS, NONE, RequestError, check_name, check_request, gap
from request import check_integer, check_keys

STAGE_KEYS = ("name", "output", "devices", "columns")


def check_cell(request):
    """A cell of several stages: the request of a one-stage cell over every device, and its stages."""
    stages = request.get("stages")
    one = {key: value for key, value in request.items() if key != "stages"}
    if not isinstance(one.get("geometry"), dict) or "wire_half" not in one["geometry"]:
        raise RequestError("missing key 'wire_half' in geometry")
    check_integer(one["geometry"]["wire_half"], "geometry.wire_half", 1, 10**7)
    one["geometry"] = {key: value for key, value in one["geometry"].items() if key != "wire_half"}
    check_request(one, staged=True)
    if not isinstance(stages, list) or len(stages) < 2:
        raise RequestError("stages: expected an array of two or more stages")
    names, placed, total = set(), [], 0
    devices = {device["name"]: device for device in request["devices"]}
    for i, stage in enumerate(stages):
        where = f"stages[{i}]"
        check_keys(stage, STAGE_KEYS, where)
        check_name(stage["name"], f"{where}.name")
        if stage["name"] in names:
            raise RequestError(f"{where}: stage {stage['name']} is named twice")
        names.add(stage["name"])
        check_name(stage["output"], f"{where}.output")
        total += check_integer(stage["columns"], f"{where}.columns", 1, 32)
        if not isinstance(stage["devices"], list) or not stage["devices"]:
            raise RequestError(f"{where}.devices: expected a non-empty array of device names")
        for name in stage["devices"]:
            if name not in devices:
                raise RequestError(f"{where}.devices: {name} is no device of the request")
            placed.append(name)
        diffusion = {devices[name][key] for name in stage["devices"] for key in ("drain", "source")}
        if stage["output"] not in diffusion:
            raise RequestError(f"{where}.output: {stage['output']} is on no drain or source of the stage")
    if sorted(placed) != sorted(devices):
        raise RequestError("stages: every device must stand in exactly one stage")
    if total != request["columns"]:
        raise RequestError(f"stages: the stages' columns add up to {total}, not the request's {request['columns']}")
    return request


def elapsed(start):
    return round((time.monotonic() - start) * 1000)


def steps(optimizer):
    statistics = optimizer.statistics()
    return int(statistics.get_key_value("rlimit count")) if "rlimit count" in statistics.keys() else 0


def spans(request):
    """For each net of two or more stages, the first and last stage that uses it."""
    supplies = set(request["supplies"].values())
    devices = {device["name"]: device for device in request["devices"]}
    users = {}
    for i, stage in enumerate(request["stages"]):
        for name in stage["devices"]:
            device = devices[name]
            for key in ("gate", "drain", "source"):
                if device[key] not in supplies:
                    users.setdefault(device[key], set()).add(i)
    return {net: (min(used), max(used), used) for net, used in users.items() if len(used) > 1}


def stage_leads(request, index, meet):
    """A stage's leads: from the pin of each shared net towards the other stages that use it, and across the stage
    for a net of stages on both sides."""
    leads = []
    for net, (first, last, used) in sorted(spans(request).items()):
        if not first <= index <= last:
            continue
        if index not in used:
            leads.append({"net": net, "side": "through", "row": meet.get(net)})
            continue
        if first < index:
            leads.append({"net": net, "side": "left", "row": meet.get(net)})
        if last > index:
            leads.append({"net": net, "side": "right", "row": None})
    return leads


def stage_request(request, stage, lane, left, fixed, reach, metal2, leads):
    """The request of one stage, on the lanes of the cell from its first station on."""
    members = set(stage["devices"])
    devices = [device for device in request["devices"] if device["name"] in members]
    others = [device for device in request["devices"] if device["name"] not in members]
    supplies = set(request["supplies"].values())
    diffusion = []
    for device in devices:
        for key in ("drain", "source"):
            if device[key] not in diffusion:
                diffusion.append(device[key])
    gates = []
    for device in devices:
        if device["gate"] not in gates:
            gates.append(device["gate"])
    elsewhere = {device[key] for device in others for key in ("gate", "drain", "source")}
    ports = set(request["inputs"]) | {request["output"]}
    inputs = [net for net in gates if net not in diffusion]
    terminals = [
        net for net in diffusion
        if net not in supplies and net != stage["output"] and (net in elsewhere or net in ports)
    ]
    columns = stage["columns"]
    if lane + columns > request["columns"]:
        raise RequestError(f"{request['cell']}: stage {stage['name']} runs past the request's {request['columns']} columns")
    geometry = copy.deepcopy(request["geometry"])
    del geometry["wire_half"]
    geometry["stations"] = geometry["stations"][lane:lane + columns + 1]
    geometry["tracks"] = geometry["tracks"][lane:lane + columns + 1]
    geometry["gates"] = geometry["gates"][lane:lane + columns]
    return {
        "cell": request["cell"],
        "seed": request["seed"],
        "rlimit": request["rlimit"],
        "rows": request["rows"],
        "gate_row": request["gate_row"],
        "band_rows": copy.deepcopy(request["band_rows"]),
        "supplies": dict(request["supplies"]),
        "inputs": inputs,
        "output": stage["output"],
        "columns": columns,
        "width_tracks": request["width_tracks"][lane:lane + columns],
        "devices": copy.deepcopy(devices),
        "heights": copy.deepcopy(request["heights"]),
        "geometry": geometry,
        "stage": {
            "name": stage["name"],
            "lane": lane,
            "terminals": terminals,
            "left": left,
            "fixed": [dict(item, lane=item["lane"] - lane) for item in fixed],
            "reach": reach,
            "metal2": [dict(item, lane=item["lane"] - lane) for item in metal2],
            "leads": leads,
        },
    }


def place_stage(request, cell):
    try:
        model = place.Model(request)
    except RequestError as error:
        raise RequestError(f"{cell}: stage {request['stage']['name']}: {error}") from None
    verdict = model.optimizer.check()
    name = request["stage"]["name"]
    if verdict == z3.unsat:
        raise RequestError(f"{cell}: stage {name} is unsat; no placement meets the constraints")
    if verdict != z3.sat:
        reason = model.optimizer.reason_unknown()
        raise RequestError(f"{cell}: stage {name} is unknown ({reason}) within rlimit {request['rlimit']}")
    return model.reply(model.optimizer.model()), steps(model.optimizer)


def right_edge(reply, request, used):
    """The nets and finger heights of a placed stage's last station, for the stage on its right."""
    kinds = {device["name"]: device["kind"] for device in request["devices"]}
    edge = {kind: None for kind in KINDS}
    for station in reply["stations"]:
        if station["lane"] != used:
            continue
        fingers = [f for f in reply["fingers"] if f["column"] == used - 1 and kinds[f["device"]] == station["kind"]]
        edge[station["kind"]] = {"net": station["net"], "height": fingers[0]["w"]}
    return edge


def place_stages(request):
    cell = request["cell"]
    lane = 0
    left = {kind: None for kind in KINDS}
    fixed, reach, metal2 = [], [], []
    placed = []
    meet = {}
    kept = []
    tracks = request["geometry"]["tracks"]
    wire = request["geometry"]["wire_half"]
    for index, stage in enumerate(request["stages"]):
        nearby = [item for item in fixed + kept if item["x"][1] >= request["geometry"]["stations"][lane] - 1000]
        leads = stage_leads(request, index, meet)
        stage_part = stage_request(request, stage, lane, left, nearby, reach, metal2, leads)
        start = time.monotonic()
        reply, count = place_stage(stage_part, cell)
        milliseconds = elapsed(start)
        used = reply["columns"]
        placed.append((stage, stage_part, reply, lane, milliseconds, count))
        left = right_edge(reply, stage_part, used)
        features = reply.pop("features")
        fixed += features["fixed"]
        reach += features["reach"]
        metal2 += features["metal2"]
        # the next stage meets each lead that reaches its first lane, and keeps its lanes clear of other nets
        meet = {}
        for lead in features["leads"]:
            if lead["side"] != "left":
                meet[lead["net"]] = lead["row"]
            low, high = lead["lanes"]
            x = [tracks[low] - wire, tracks[high] + wire]
            for l in range(low, high + 1):
                kept.append({"net": lead["net"], "row": lead["row"], "x": x, "lane": l, "position": "both"})
        lane += used
    return joined(request, placed, fixed, reach, metal2, lane)


def joined(request, placed, fixed, reach, metal2, columns):
    """The stages side by side in lanes of the cell, with their shared nets joined."""
    cell = request["cell"]
    ports = request["inputs"] + [request["output"]]
    fingers, stations, trunks, contacts, pins, terminals, stages = [], [], [], [], [], [], []
    objective = {}
    width = 0
    for stage, part, reply, lane, milliseconds, count in placed:
        used = reply["columns"]
        width = max(width, reply["width_tracks"])
        for finger in reply["fingers"]:
            fingers.append(dict(finger, column=finger["column"] + lane))
        for station in reply["stations"]:
            station = dict(station, lane=station["lane"] + lane)
            shared = [s for s in stations if s["kind"] == station["kind"] and s["lane"] == station["lane"]]
            if shared:
                # a supply station shared with the stage on the left: the strap that reaches further
                first = shared[0]
                if station["reach"] is not None and first["reach"] is not None:
                    further = max if station["kind"] == "nmos" else min
                    first["reach"] = further(first["reach"], station["reach"])
                continue
            stations.append(station)
        for trunk in reply["trunks"]:
            trunks.append(dict(trunk, lanes=[trunk["lanes"][0] + lane, trunk["lanes"][1] + lane]))
        for contact in reply["gate_contacts"]:
            contacts.append(dict(contact, position=contact["position"] + lane))
        for pin in reply["pins"]:
            pin = dict(pin, lane=pin["lane"] + lane)
            if pin["net"] in ports and not any(p["net"] == pin["net"] for p in pins):
                pins.append(pin)
            else:
                terminals.append(pin)
        for key, term in reply["objective"].items():
            objective[key] = objective.get(key, 0) + term
        stages.append({
            "name": stage["name"], "columns": [lane, lane + used - 1], "milliseconds": milliseconds, "steps": count,
        })
    objective["width_tracks"] = width
    stations.sort(key=lambda s: (s["kind"], s["lane"]))
    fingers.sort(key=lambda f: (f["column"], f["device"]))
    pins.sort(key=lambda p: ports.index(p["net"]))

    # every net on terminals of two or more stages is joined
    nets = {}
    for pin in pins + terminals:
        nets.setdefault(pin["net"], []).append(pin)
    nets = {net: sorted(ends, key=lambda p: p["lane"]) for net, ends in nets.items() if len(ends) > 1}
    pin_lanes = sorted({pin["lane"] for pin in pins if not pin["on_strap"]})
    start = time.monotonic()
    wires, runs, count = join_nets(request, columns, width, nets, fixed, reach, metal2, pin_lanes)
    milliseconds = elapsed(start)
    placement = {
        "cell": cell,
        "width_tracks": width,
        "columns": columns,
        "fingers": fingers,
        "stations": stations,
        "trunks": trunks,
        "gate_contacts": contacts,
        "pins": pins,
        "objective": objective,
        "stages": stages,
        "terminals": terminals,
        "wires": wires,
        "runs": runs,
    }
    placement["joining"] = {
        "milliseconds": milliseconds, "steps": count, "nets": sorted(nets),
        "crossings": crossings(request, placement, [s for _, s, _, _, _, _ in placed]),
    }
    return placement


def join_nets(request, columns, width, nets, fixed, reach, metal2, pin_lanes):
    """The joining model's wires and runs, or an error that names the nets it cannot connect."""
    joining = Joining(request, columns, width, nets, fixed, reach, metal2, pin_lanes)
    verdict = joining.check()
    if verdict != z3.sat:
        # name the nets that cannot be joined even alone, or every net where only all of them together fail
        alone = [
            net for net in sorted(nets)
            if Joining(request, columns, width, {net: nets[net]}, fixed, reach, metal2, pin_lanes).check() != z3.sat
        ]
        reason = "unsat" if verdict == z3.unsat else f"unknown ({joining.optimizer.reason_unknown()}) within rlimit {request['rlimit']}"
        which = ", ".join(alone) if alone else f"{', '.join(sorted(nets))} together"
        raise RequestError(f"{request['cell']}: the joining model is {reason}; it cannot connect {which}")
    return joining.solve()


class Joining:
    """The joining model: each shared net on free Metal1 rows between its terminals, with jogs and Metal2 runs."""

    def __init__(self, request, columns, width, nets, fixed, reach, metal2, pin_lanes):
        self.cell = request["cell"]
        self.rlimit = request["rlimit"]
        geometry = request["geometry"]
        self.geometry = geometry
        self.rows = request["rows"]
        self.lanes = columns + 1
        self.tracks = geometry["tracks"][:self.lanes]
        self.ys = geometry["rows"]
        self.space = geometry["space"]
        self.wire = geometry["wire_half"]
        self.landing = geometry["landing"]
        self.outline = (geometry["edge"], geometry["site"] * width - geometry["edge"])
        self.nets = nets
        self.fixed = fixed
        self.reach = reach
        self.metal2 = metal2
        self.pin_lanes = set(pin_lanes)

        self.context = z3.Context()
        self.optimizer = z3.Optimize(ctx=self.context)
        self.optimizer.set("random_seed", request["seed"])
        self.optimizer.set("rlimit", self.rlimit)
        self.add = self.optimizer.add
        self.id = {}
        for net in list(nets) + [item["net"] for item in fixed + metal2]:
            self.id.setdefault(net, len(self.id))
        self.build()

    def Int(self, name):
        return z3.Int(name, self.context)

    def Bool(self, name):
        return z3.Bool(name, self.context)

    def centre(self, net, lane):
        """x of a net's metal on a lane: its terminal's centre there, else the lane's track."""
        for end in self.nets[net]:
            if end["lane"] == lane:
                return sum(end["x"]) // 2
        return self.tracks[lane]

    def build(self):
        rows, lanes = range(self.rows), range(self.lanes)
        w = self.wire
        self.shapes = []
        self.edges = {}
        self.runs = {}
        metal2_owner = [[self.Int(f"metal2_lane{l}_row{r}") for r in rows] for l in lanes]
        for item in self.metal2:
            for r in item["rows"]:
                if 0 <= item["lane"] < self.lanes:
                    self.add(metal2_owner[item["lane"]][r] == self.id[item["net"]])
        self.cost = []
        for net, ends in self.nets.items():
            tag = f"join_{net}"
            used = {(l, r): self.Bool(f"{tag}_lane{l}_row{r}") for l in lanes for r in rows}
            depth = {(l, r): self.Int(f"{tag}_lane{l}_row{r}_depth") for l in lanes for r in rows}
            links = {key: [] for key in used}

            def link(a, b, flag):
                links[a].append((b, flag))
                links[b].append((a, flag))
                self.add(z3.Implies(flag, z3.And(used[a], used[b])))

            # Metal1 along a row, and jogs between rows on a lane
            for l in lanes:
                for r in rows:
                    if l + 1 < self.lanes:
                        flag = self.Bool(f"{tag}_h{l}_row{r}")
                        link((l, r), (l + 1, r), flag)
                        x = (self.centre(net, l) - w, self.centre(net, l + 1) + w)
                        self.shapes.append((flag, net, [r], x, "wire"))
                        self.edges[net, "h", l, r] = flag
                        self.cost.append(z3.If(flag, 1, 0))
                    if r + 1 < self.rows:
                        flag = self.Bool(f"{tag}_v{l}_row{r}")
                        link((l, r), (l, r + 1), flag)
                        centre = self.centre(net, l)
                        self.shapes.append((flag, net, [r, r + 1], (centre - w, centre + w), "wire"))
                        self.edges[net, "v", l, r] = flag
                        self.cost.append(z3.If(flag, 1, 0))

            # Metal2 runs between two landings, never on a pin's track
            for l in lanes:
                if l in self.pin_lanes or self.centre(net, l) != self.tracks[l]:
                    continue
                landings = {r: [] for r in rows}
                for a in rows:
                    for b in range(a + 1, self.rows):
                        flag = self.Bool(f"{tag}_metal2_{l}_rows{a}_{b}")
                        link((l, a), (l, b), flag)
                        for r in range(a, b + 1):
                            self.add(z3.Implies(flag, metal2_owner[l][r] == self.id[net]))
                        landings[a].append(flag)
                        landings[b].append(flag)
                        self.runs[net, l, a, b] = flag
                        self.cost.append(z3.If(flag, 3, 0))
                x = (self.tracks[l] - self.landing[0], self.tracks[l] + self.landing[0])
                for r, flags in landings.items():
                    self.shapes.append((z3.Or(flags), net, [r], x, "landing"))

            # the two rows of a terminal are joined by its own metal
            for end in ends:
                low, high = end["rows"]
                link((end["lane"], low), (end["lane"], high), z3.BoolVal(True, self.context))
                self.add(z3.Or(used[end["lane"], low], used[end["lane"], high]))

            # each used point reaches the first terminal through used points nearer to it
            root = ends[0]
            roots = {(root["lane"], r) for r in root["rows"]}
            for key, flag in used.items():
                if key in roots:
                    self.add(depth[key] == 0)
                    continue
                self.add(depth[key] >= 1)
                self.add(z3.Implies(flag, z3.Or([
                    z3.And(edge, used[other], depth[other] < depth[key]) for other, edge in links[key]
                ])))
        self.spacing()
        self.optimizer.minimize(z3.Sum(self.cost))

    def spacing(self):
        space = self.space
        low, high = self.outline
        by_row = {}
        fixed = {}
        for item in self.fixed:
            fixed.setdefault(item["row"], []).append(item)
        for shape in self.shapes:
            flag, net, rows, x, kind = shape
            if x[0] < low or x[1] > high:
                self.add(z3.Not(flag))
                continue
            for r in rows:
                by_row.setdefault(r, []).append(shape)
            for item in (item for r in rows for item in fixed.get(r, [])):
                apart = gap(x, item["x"])
                if apart < space and (item["net"] != net or apart > 0):
                    self.add(z3.Not(flag))
            if kind != "landing":
                continue
            # a landing's Via1 room keeps it off a pin on the next row
            for item in self.reach:
                if item["kind"] != "pin" or gap(x, item["x"]) >= space:
                    continue
                if rows[0] not in item["rows"] and (rows[0] - 1 in item["rows"] or rows[0] + 1 in item["rows"]):
                    self.add(z3.Not(flag))
        for r, shapes in by_row.items():
            shapes.sort(key=lambda shape: shape[3][0])
            for a in range(len(shapes)):
                for b in range(a + 1, len(shapes)):
                    flag_a, net_a, _, x_a, _ = shapes[a]
                    flag_b, net_b, _, x_b, _ = shapes[b]
                    if x_b[0] - x_a[1] >= space and x_b[0] >= x_a[1]:
                        # sorted by left edge, so only wider shapes further on could still come near
                        continue
                    apart = gap(x_a, x_b)
                    if apart < space and (net_a != net_b or apart > 0):
                        self.add(z3.Not(z3.And(flag_a, flag_b)))

    def check(self):
        return self.optimizer.check()

    def solve(self):
        model = self.optimizer.model()
        true = lambda term: z3.is_true(model.eval(term, model_completion=True))
        w = self.wire
        wires = []
        for (net, kind, l, r), flag in self.edges.items():
            if not true(flag):
                continue
            if kind == "h":
                rect = [self.centre(net, l) - w, self.ys[r] - w, self.centre(net, l + 1) + w, self.ys[r] + w]
            else:
                centre = self.centre(net, l)
                rect = [centre - w, self.ys[r] - w, centre + w, self.ys[r + 1] + w]
            wires.append({"net": net, "rect": rect})
        runs = [
            {"net": net, "lane": l, "rows": [a, b]}
            for (net, l, a, b), flag in self.runs.items() if true(flag)
        ]
        wires.sort(key=lambda wire: (wire["net"], wire["rect"]))
        runs.sort(key=lambda run: (run["net"], run["lane"], run["rows"]))
        return wires, runs, steps(self.optimizer)


def crossings(request, placement, parts):
    """How each net with metal in both bands crosses the gate row: its vertical pieces that reach or pass it."""
    gate_row = request["gate_row"]
    heights = request["heights"]
    kinds = {device["name"]: device["kind"] for device in request["devices"]}
    gate_of = {device["name"]: device["gate"] for device in request["devices"]}
    pieces = {}

    def piece(net, how, lane, rows):
        pieces.setdefault(net, []).append({"by": how, "lane": lane, "rows": [min(rows), max(rows)]})

    trunks = placement["trunks"]
    for station in placement["stations"]:
        contacts = station["contacts"]
        if contacts is None:
            continue
        net, lane, kind = station["net"], station["lane"], station["kind"]
        trunk = next(t for t in trunks if t["net"] == net and t["lanes"][0] <= lane <= t["lanes"][1])
        fingers = [f["w"] for f in placement["fingers"]
                   if kinds[f["device"]] == kind and f["column"] in (lane - 1, lane)]
        straps = heights[kind][str(min(fingers))]["straps"]
        rows = next(strap["rows"] for strap in straps if strap["contacts"] == contacts)
        how = "metal2 run from its strap" if station["metal2"] else "metal1 strap"
        piece(net, how, lane, rows + [trunk["row"]])
    for pin in placement["pins"] + placement["terminals"]:
        piece(pin["net"], "pin", pin["lane"], pin["rows"])
    for wire in placement["wires"]:
        low, high = wire["rect"][1], wire["rect"][3]
        rows = [r for r, y in enumerate(request["geometry"]["rows"]) if low <= y <= high]
        if len(rows) > 1:
            centre = (wire["rect"][0] + wire["rect"][2]) // 2
            tracks = request["geometry"]["tracks"]
            lane = min(range(len(tracks)), key=lambda l: abs(tracks[l] - centre))
            piece(wire["net"], "joining metal1 jog", lane, rows)
    for run in placement["runs"]:
        piece(run["net"], "joining metal2 run", run["lane"], run["rows"])
    columns = {}
    for finger in placement["fingers"]:
        columns.setdefault((finger["column"], gate_of[finger["device"]]), set()).add(kinds[finger["device"]])
    for (column, net), both in sorted(columns.items()):
        if len(both) == 2:
            piece(net, "poly column", column, [0, request["rows"] - 1])

    result = []
    for net, found in sorted(pieces.items()):
        below = any(min(p["rows"]) < gate_row for p in found)
        above = any(max(p["rows"]) > gate_row for p in found)
        if not (below and above):
            continue
        across = [p for p in found if min(p["rows"]) <= gate_row <= max(p["rows"])]
        result.append({"net": net, "pieces": across})
    return result
