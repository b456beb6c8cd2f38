import copy
import json

import pytest

import join
import place
from test_place import device, request


def staged(stages, devices, inputs, output="Y", cell="gs_test_1"):
    """A request of several stages, as src/place.rs writes it for the row template."""
    columns = sum(stage["columns"] for stage in stages)
    data = request(devices, inputs, columns=columns, cell=cell)
    data["output"] = output
    # the last station, 0.15 um of diffusion and 0.15 um of room, in sites, and two sites more than the columns
    data["width_tracks"] = [max(-(-(450 + 510 * c + 300) // 480), c + 2) for c in range(1, columns + 1)]
    data["geometry"]["wire_half"] = 80
    data["stages"] = stages
    return data


def inverter(name, gate, out, n=320, p=620):
    return [device(f"{name}N", "nmos", gate, out, "VSS", [n]), device(f"{name}P", "pmos", gate, out, "VDD", [p])]


def buffer(first="first", second="second"):
    """Two inverters, A to n0 and n0 to Y."""
    devices = inverter("M0", "A", "n0") + inverter("M1", "n0", "Y", 475, 1240)
    return staged([
        {"name": first, "output": "n0", "devices": ["M0N", "M0P"], "columns": 3},
        {"name": second, "output": "Y", "devices": ["M1N", "M1P"], "columns": 3},
    ], devices, ["A"])


def swapped():
    """The same two inverters in the other order, n0 to Y on the left of A to n0."""
    devices = inverter("M1", "n0", "Y", 475, 1240) + inverter("M0", "A", "n0")
    return staged([
        {"name": "second", "output": "Y", "devices": ["M1N", "M1P"], "columns": 3},
        {"name": "first", "output": "n0", "devices": ["M0N", "M0P"], "columns": 3},
    ], devices, ["A"])


def run(data):
    return place.place(place.parse_request(json.dumps(data)))


def pads(reply, data):
    """Each gate contact's pad in nm, with its net."""
    geometry = data["geometry"]
    spans = []
    for contact in reply["gate_contacts"]:
        if contact["on_column"]:
            centre = sum(geometry["gates"][contact["position"]]) // 2
        else:
            centre = geometry["tracks"][contact["position"]]
        spans.append((contact["net"], (centre - geometry["pad_half"], centre + geometry["pad_half"])))
    return spans


def gates(reply, data):
    """Each occupied gate column in nm, with its gate net."""
    nets = {d["name"]: d["gate"] for d in data["devices"]}
    return {(nets[f["device"]], tuple(data["geometry"]["gates"][f["column"]])) for f in reply["fingers"]}


@pytest.mark.parametrize("order", [buffer, swapped], ids=["A first", "n0 first"])
def test_a_joined_pair_keeps_gat_b_from_every_pad_to_the_other_stage_gates(order):
    data = order()
    reply = run(data)
    for net, pad in pads(reply, data):
        for other, gate in gates(reply, data):
            if other != net:
                assert place.gap(pad, gate) >= data["geometry"]["poly_space"], (net, pad, other, gate)
    # no contact beside a gate stands on a stage's first or last lane, where a neighbour's gate could come
    for contact in reply["gate_contacts"]:
        stage = next(s for s in reply["stages"] if s["columns"][0] <= contact["position"] <= s["columns"][1] + 1)
        if not contact["on_column"]:
            assert stage["columns"][0] < contact["position"] <= stage["columns"][1], (contact, stage)


def test_an_inverter_placed_alone_puts_its_pad_where_a_left_neighbour_breaks_gat_b():
    # as a cell of its own the inverter contacts A beside its gate on lane 0, 70 nm from the gate that a
    # stage on its left would have one column further left
    data = request(inverter("M0", "A", "Y"), ["A"], columns=2)
    reply = run(data)
    assert reply["gate_contacts"] == [{"net": "A", "on_column": False, "position": 0}]
    neighbour = (640 - 510, 770 - 510)
    assert place.gap(pads(reply, data)[0][1], neighbour) == 70


def test_the_pair_joins_n0_and_shares_its_supplies():
    reply = run(buffer())
    assert reply["joining"]["nets"] == ["n0"]
    assert [stage["name"] for stage in reply["stages"]] == ["first", "second"]
    ends = [pin for pin in reply["pins"] + reply["terminals"] if pin["net"] == "n0"]
    assert len(ends) == 2
    assert reply["wires"] or reply["runs"]
    lanes = {(s["kind"], s["lane"]) for s in reply["stations"]}
    assert len(lanes) == len(reply["stations"]), "a shared station is listed once"


def test_same_staged_request_gives_the_same_placement():
    def steady(reply):
        reply = copy.deepcopy(reply)
        for stage in reply["stages"]:
            del stage["milliseconds"]
        del reply["joining"]["milliseconds"]
        return reply
    assert steady(run(buffer())) == steady(run(buffer()))


def terminal(net, lane, rows):
    centre = 480 * (lane + 1)
    return {"net": net, "lane": lane, "rows": rows, "on_strap": False, "x": [centre - 105, centre + 105]}


def test_the_joining_names_the_nets_it_cannot_connect():
    # n0 and n1 each run from lane 0 to lane 3, and a wall of another net stands on lane 2
    data = buffer()
    nets = {
        "n0": [terminal("n0", 0, [0, 1]), terminal("n0", 3, [0, 1])],
        "n1": [terminal("n1", 0, [3, 4]), terminal("n1", 3, [3, 4])],
    }
    wall = [{"net": "m1", "row": r, "x": [1340, 1540], "lane": 2, "position": "both"} for r in range(6)]
    join_nets = lambda nets, fixed: join.join_nets(data, 4, 6, nets, fixed, [], [], [])
    with pytest.raises(place.RequestError, match="gs_test_1: the joining model is unsat; it cannot connect n0$"):
        join_nets({"n0": nets["n0"]}, wall)
    with pytest.raises(place.RequestError, match="it cannot connect n0, n1$"):
        join_nets(nets, wall)

    # with row 3 open, either net passes alone and the two together do not
    gate = [item for item in wall if item["row"] != 3]
    for net in nets:
        wires, runs, count = join_nets({net: nets[net]}, gate)
        assert {wire["net"] for wire in wires} == {net} and count > 0
    with pytest.raises(place.RequestError, match="it cannot connect n0, n1 together$"):
        join_nets(nets, gate)


def test_a_stage_that_cannot_be_placed_is_named():
    data = buffer()
    data["stages"][1]["columns"] = 1
    data["stages"][0]["columns"] = 5
    data["devices"][2]["options"] = [[320, 320]]
    with pytest.raises(place.RequestError, match="gs_test_1: stage second is unsat"):
        run(data)


@pytest.mark.parametrize("change, message", [
    (lambda d: d["stages"].pop(), "two or more stages"),
    (lambda d: d["stages"][1]["devices"].pop(), "every device must stand in exactly one stage"),
    (lambda d: d["stages"][1]["devices"].append("M0N"), "every device must stand in exactly one stage"),
    (lambda d: d["stages"][1].__setitem__("columns", 4), "add up to 7, not the request's 6"),
    (lambda d: d["stages"][0].__setitem__("output", "Y"), "Y is on no drain or source of the stage"),
    (lambda d: d["stages"][1].__setitem__("name", "first"), "named twice"),
    (lambda d: d["geometry"].pop("wire_half"), "wire_half"),
])
def test_malformed_stages_are_refused(change, message):
    data = buffer()
    change(data)
    with pytest.raises(place.RequestError, match=message):
        place.parse_request(json.dumps(data))
