import copy
import json

import pytest

import place

# contact counts and strap rows of the row template, as src/place.rs writes them for these heights
HEIGHTS = {
    "nmos": {
        "320": {
            "kept": {"0": 1, "1": 1},
            "straps": [
                {"contacts": [0, 0], "rows": [0], "strap": [510, 770]},
            ],
        },
        "475": {
            "kept": {"0": 1, "1": 1},
            "straps": [
                {"contacts": [0, 0], "rows": [0], "strap": [585, 845]},
            ],
        },
        "950": {
            "kept": {"0": 1, "1": 2},
            "straps": [
                {"contacts": [0, 1], "rows": [0, 1], "strap": [655, 1255]},
                {"contacts": [0, 0], "rows": [0], "strap": [655, 915]},
                {"contacts": [1, 1], "rows": [0, 1], "strap": [995, 1255]},
            ],
        },
    },
    "pmos": {
        "620": {
            "kept": {"3": 1, "4": 1, "5": 1},
            "straps": [
                {"contacts": [0, 0], "rows": [5], "strap": [2860, 3120]},
            ],
        },
        "1240": {
            "kept": {"3": 3, "4": 2, "5": 1},
            "straps": [
                {"contacts": [0, 2], "rows": [3, 4, 5], "strap": [2210, 3150]},
                {"contacts": [0, 1], "rows": [3, 4, 5], "strap": [2210, 2810]},
                {"contacts": [1, 2], "rows": [4, 5], "strap": [2550, 3150]},
                {"contacts": [0, 0], "rows": [3, 4], "strap": [2210, 2470]},
                {"contacts": [1, 1], "rows": [4, 5], "strap": [2550, 2810]},
                {"contacts": [2, 2], "rows": [5], "strap": [2890, 3150]},
            ],
        },
    },
}


def geometry(columns):
    return {
        "site": 480,
        "stations": [450 + 510 * j for j in range(columns + 1)],
        "tracks": [480 * (lane + 1) for lane in range(columns + 1)],
        "gates": [[640 + 510 * c, 770 + 510 * c] for c in range(columns)],
        "rows": [840, 1260, 1680, 2100, 2520, 2940],
        "strap_half": 100,
        "pin_half": 105,
        "contact_half": 130,
        "landing": [145, 105],
        "pad_half": 150,
        "space": 180,
        "poly_space": 180,
        "area": 90000,
        "edge": 90,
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
        "geometry": geometry(columns),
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


def trim_stage():
    return request([
        device("MN0", "nmos", "A", "Y", "VSS", [320]),
        device("MP0", "pmos", "A", "Y", "VDD", [1240]),
        device("MS", "nmos", "TRIM", "Y", "C", [320]),
        device("ML", "pmos", "C", "VDD", "VDD", [1240]),
    ], ["A", "TRIM"], columns=5)


def test_an_internal_net_that_drives_a_gate_gets_a_contact_and_a_trunk_on_the_gate_row():
    reply = run(trim_stage())
    contacts = {c["net"] for c in reply["gate_contacts"]}
    assert contacts == {"A", "TRIM", "C"}
    trunk = next(t for t in reply["trunks"] if t["net"] == "C")
    assert trunk["row"] == 2
    assert {p["net"] for p in reply["pins"]} == {"A", "TRIM", "Y"}
    assert any(s["net"] == "C" and s["contacted"] for s in reply["stations"])


def test_a_gate_on_a_net_without_diffusion_is_refused():
    data = trim_stage()
    data["devices"][3]["gate"] = "D"
    with pytest.raises(place.RequestError, match=r"devices\[3\].gate: D is neither an input nor an internal net"):
        run(data)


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
    data["geometry"] = geometry(1)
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
    (lambda r: r["devices"][0].update(gate="C"), "C is neither an input nor an internal net"),
    (lambda r: r["devices"][0].update(gate="Y"), "Y is neither an input nor an internal net"),
    (lambda r: r["devices"][0].update(options=[[333]]), "height 333 is not in heights.nmos"),
    (lambda r: r["heights"]["nmos"]["320"]["kept"].pop("1"), "expected a count for each row"),
    (lambda r: r.update(width_tracks=[3]), "one width for each"),
    (lambda r: r["devices"][0].update(source="VDD"), "nmos device touches VDD"),
    (lambda r: r.pop("geometry"), "missing key 'geometry'"),
    (lambda r: r["geometry"].pop("space"), "missing key 'space' in geometry"),
    (lambda r: r["geometry"].update(space=0), r"geometry.space: 0 is outside"),
    (lambda r: r["geometry"].update(area="0.09"), "geometry.area: expected an integer"),
    (lambda r: r["geometry"]["stations"].pop(), "geometry.stations: expected 3 positions"),
    (lambda r: r["geometry"].update(tracks=[960, 480, 1440]), "geometry.tracks: positions must rise"),
    (lambda r: r["geometry"]["gates"][0].reverse(), r"geometry.gates\[0\]: \[770, 640\] is empty"),
    (lambda r: r["geometry"]["gates"].__setitem__(0, [300, 400]), "does not lie between its two stations"),
    (lambda r: r["geometry"].update(landing=[145]), "geometry.landing: expected the half width"),
    (lambda r: r["heights"]["nmos"]["320"].pop("straps"), "missing key 'straps'"),
])
def test_malformed_requests_fail_with_the_key_named(change, message):
    data = inverter()
    change(data)
    with pytest.raises(place.RequestError, match=message):
        run(data)


def test_garbled_json_is_refused(capsys):
    assert place.main([], b"{\"cell\": ") == 1
    assert "request is not JSON" in capsys.readouterr().err


# exact geometry: the rules the model keeps between features, at and around their limits
SPACE = 180


@pytest.mark.parametrize("a,b,expected", [
    ([0, 100], [279, 400], 179),
    ([0, 100], [280, 400], 180),
    ([0, 100], [281, 400], 181),
    ([0, 100], [50, 400], -50),
])
def test_gap_between_features_in_both_orders(a, b, expected):
    assert place.gap(a, b) == expected
    assert place.gap(b, a) == expected


@pytest.mark.parametrize("space,near", [(179, False), (180, False), (181, True)])
def test_features_one_nanometre_inside_and_outside_m1b(space, near):
    # a strap at 0.35 to 0.55 um and a pin at 0.73 to 0.94 um are 0.18 um apart
    strap, pin = [350, 550], [730, 940]
    assert (place.gap(strap, pin) < space) == near
    assert (place.gap(pin, strap) < space) == near


def test_landing_with_its_strap_at_and_under_m1d():
    # a 200 nm strap and a 290 x 210 nm landing that overlap 200 x 35 nm
    strap = (350, 510, 550, 770)
    landing = (305, 735, 595, 945)
    assert place.merged_area(strap, landing) == 52000 + 60900 - 7000
    # 300 x 300 nm alone is exactly M1.d; 5 nm shorter is under it
    assert place.merged_area((0, 0, 300, 300), (0, 0, 300, 300)) == 90000
    assert place.merged_area((0, 0, 300, 295), (0, 0, 300, 295)) < 90000
    # shapes that do not touch do not merge
    assert place.merged_area((0, 0, 300, 300), (0, 305, 300, 405)) == 30000


def test_metal2_is_refused_where_its_landing_and_strap_stay_under_m1d():
    # Y's nMOS station of the NAND can only reach its trunk through Metal2 when its pin and the gate
    # contacts block row 2; with M1.d above every landing and strap the model must do without Metal2
    data = nand()
    strict = copy.deepcopy(data)
    strict["geometry"]["area"] = 10**6
    reply = run(strict)
    assert reply["objective"]["metal2"] == 0


def test_feature_outline():
    g = geometry(4)
    # a pin on track 4 (1.92 um) needs 1.92 + 0.105 + 0.09 um, so five sites; track 5 needs six
    assert place.least_width([1815, 2025], g) == 5
    assert place.least_width([2295, 2505], g) == 6
    assert place.least_width([89, 300], g) is None
    assert place.least_width([90, 300], g) == 1


def test_a_pin_one_lane_past_the_outline_is_refused():
    # the inverter's three sites end at 1.44 um, on the track of lane 2
    for lane, placed in ((1, True), (2, False)):
        model = place.Model(place.parse_request(json.dumps(inverter())))
        pin_lane, _, _ = model.pins["Y"]
        model.add(pin_lane == lane)
        model.add(model.width == 3)
        if placed:
            assert model.solve()["pins"]
        else:
            with pytest.raises(place.RequestError, match="unsat"):
                model.solve()


def test_pins_lie_inside_the_outline_and_a_short_width_table_is_refused():
    data = inverter()
    reply = run(data)
    assert all(pin["x"][1] + 90 <= reply["width_tracks"] * 480 for pin in reply["pins"])
    data["width_tracks"] = [2, 3]
    with pytest.raises(place.RequestError, match="outside 3 to"):
        run(data)


def test_reply_spans_each_trunk_over_its_features_on_its_row():
    reply = run(nand())
    for trunk in reply["trunks"]:
        assert trunk["x"][0] < trunk["x"][1]
    for pin in reply["pins"]:
        assert pin["x"][1] - pin["x"][0] == 210


@pytest.mark.parametrize("track,placed", [(575, True), (576, False), (1345, True), (1344, False)])
def test_a_strap_and_another_nets_pin_share_a_lane_only_m1b_apart(track, placed):
    # station 1 stands at 0.96 um; with its track 385 nm away, a 200 nm strap and a 210 nm pin are
    # exactly M1.b apart, and 1 nm closer they are inside it
    data = inverter()
    data["geometry"]["tracks"][1] = track
    model = place.Model(place.parse_request(json.dumps(data)))
    strap, pin = (place.STRAP, 1, 4), (place.PIN, 1, 4)
    model.add(model.present[strap], model.present[pin], model.owner_of(*strap) != model.owner_of(*pin))
    if placed:
        reply = model.solve()
        assert {(p["net"], p["lane"]) for p in reply["pins"]} >= {("Y", 1)}
    else:
        with pytest.raises(place.RequestError, match="unsat"):
            model.solve()
