import copy
import json

import pytest

import place

# contact counts and strap rows of the row template, as src/place.rs writes them for these heights
HEIGHTS = {
    "nmos": {
        "320": {"signal": [0], "kept": {"0": 1, "1": 1}},
        "475": {"signal": [0], "kept": {"0": 1, "1": 1}},
        "950": {"signal": [0, 1], "kept": {"0": 1, "1": 2}},
    },
    "pmos": {
        "620": {"signal": [5], "kept": {"3": 1, "4": 1, "5": 1}},
        "1240": {"signal": [3, 4, 5], "kept": {"3": 3, "4": 2, "5": 1}},
    },
}


def device(name, kind, gate, drain, source, *options):
    return {"name": name, "kind": kind, "gate": gate, "drain": drain, "source": source,
            "options": [list(option) for option in options]}


def request(devices, inputs, columns=5, cell="gs_test_1"):
    return {
        "cell": cell,
        "seed": 1,
        "rlimit": 400000000,
        "rows": 6,
        "gate_row": 2,
        "band_rows": {"nmos": [0, 1], "pmos": [3, 4, 5]},
        "supplies": {"nmos": "VSS", "pmos": "VDD"},
        "inputs": inputs,
        "output": "Y",
        "columns": columns,
        "width_tracks": [3, 4, 5, 6, 7, 8, 9, 10][:columns],
        "devices": devices,
        "heights": copy.deepcopy(HEIGHTS),
    }


def inverter():
    return request([
        device("MN0", "nmos", "A", "Y", "VSS", [320]),
        device("MP0", "pmos", "A", "Y", "VDD", [1240]),
    ], ["A"], columns=2)


def nand(inner="A", outer="B"):
    return request([
        device("MN0", "nmos", inner, "Y", "n1", [950]),
        device("MN1", "nmos", outer, "n1", "VSS", [950]),
        device("MP0", "pmos", "A", "Y", "VDD", [1240]),
        device("MP1", "pmos", "B", "Y", "VDD", [1240]),
    ], ["A", "B"], columns=4)


def run(data):
    return place.place(place.parse_request(json.dumps(data)))


def row_of(reply, kind, devices):
    names = {d["name"] for d in devices if d["kind"] == kind}
    return {f["column"]: f for f in reply["fingers"] if f["device"] in names}


def station(reply, kind, lane):
    return next(s for s in reply["stations"] if s["kind"] == kind and s["lane"] == lane)


def test_inverter_takes_one_column_in_three_tracks():
    reply = run(inverter())
    assert (reply["columns"], reply["width_tracks"]) == (1, 3)
    assert reply["objective"]["metal2"] == 0
    assert {s["net"] for s in reply["stations"]} == {"VSS", "VDD", "Y"}


def test_series_pair_shares_its_node_in_the_one_orientation_that_allows_it():
    data = nand()
    reply = run(data)
    nmos = row_of(reply, "nmos", data["devices"])
    columns = sorted(nmos)
    assert columns[1] - columns[0] == 1, "the two nMOS must abut"
    # the node between them is the shared diffusion, so each finger turns n1 towards the other
    shared = station(reply, "nmos", columns[1])
    assert shared["net"] == "n1" and not shared["contacted"]
    devices = {d["name"]: d for d in data["devices"]}
    for column, finger in nmos.items():
        d = devices[finger["device"]]
        left, right = (d["drain"], d["source"]) if finger["flip"] else (d["source"], d["drain"])
        assert (right if column == columns[0] else left) == "n1"


@pytest.mark.parametrize("inner,outer", [("A", "B"), ("B", "A")])
def test_stack_order_follows_the_request(inner, outer):
    data = nand(inner, outer)
    reply = run(data)
    nmos = row_of(reply, "nmos", data["devices"])
    gate_of = {d["name"]: d["gate"] for d in data["devices"]}
    for lane in (s["lane"] for s in reply["stations"] if s["kind"] == "nmos" and s["net"] == "Y"):
        neighbours = [nmos[c] for c in (lane - 1, lane) if c in nmos]
        assert [gate_of[f["device"]] for f in neighbours] == [inner]
    for lane in (s["lane"] for s in reply["stations"] if s["kind"] == "nmos" and s["net"] == "VSS"):
        neighbours = [nmos[c] for c in (lane - 1, lane) if c in nmos]
        assert {gate_of[f["device"]] for f in neighbours} == {outer}


def test_same_request_gives_the_same_placement():
    assert run(nand()) == run(nand())


def test_a_wide_device_may_take_two_fingers():
    data = request([
        device("MN0", "nmos", "A", "Y", "VSS", [950, 950]),
        device("MP0", "pmos", "A", "Y", "VDD", [1240], [620, 620]),
    ], ["A"], columns=4)
    reply = run(data)
    widths = sorted(f["w"] for f in reply["fingers"] if f["device"] == "MN0")
    assert widths == [950, 950]
    assert reply["width_tracks"] == 4


def test_no_room_is_unsat_and_names_the_cell():
    data = nand()
    data["columns"] = 1
    data["width_tracks"] = [3]
    with pytest.raises(place.RequestError, match="gs_test_1: the placement model is unsat"):
        run(data)


def test_too_small_a_resource_limit_is_an_error():
    data = nand()
    data["rlimit"] = 1000
    with pytest.raises(place.RequestError, match=r"gs_test_1: the placement model is unknown .* rlimit 1000"):
        run(data)


@pytest.mark.parametrize("change,message", [
    (lambda r: r.pop("rows"), "missing key 'rows'"),
    (lambda r: r.update(colour=1), "unknown key 'colour'"),
    (lambda r: r["devices"][0].update(kind="bjt"), "neither nmos nor pmos"),
    (lambda r: r["devices"][0].update(gate="C"), "C is not an input"),
    (lambda r: r["devices"][0].update(options=[[333]]), "height 333 is not in heights.nmos"),
    (lambda r: r["heights"]["nmos"]["320"]["kept"].pop("1"), "expected a count for each row"),
    (lambda r: r.update(width_tracks=[3]), "one width for each"),
    (lambda r: r["devices"][0].update(source="VDD"), "nmos device touches VDD"),
])
def test_malformed_requests_fail_with_the_key_named(change, message):
    data = inverter()
    change(data)
    with pytest.raises(place.RequestError, match=message):
        run(data)


def test_garbled_json_is_refused(capsys):
    assert place.main([], b"{\"cell\": ") == 1
    assert "request is not JSON" in capsys.readouterr().err
