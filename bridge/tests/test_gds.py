import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import gds

SCRIPT = Path(__file__).resolve().parents[1] / "gds.py"
DELETE = object()


def make_request(output):
    return {
        "cell": "gs_invhs_1",
        "output": str(output),
        "dbu_um": 0.001,
        "grid": 5,
        "boxes": [
            {"layer": 1, "datatype": 0, "box": [310, 480, 1120, 870]},
            {"layer": 5, "datatype": 0, "box": [650, 250, 780, 1330]},
            {"layer": 8, "datatype": 0, "box": [0, -155, 1440, 155]},
            {"layer": 8, "datatype": 0, "box": [0, 1625, 1440, 1935]},
            {"layer": 65535, "datatype": 65535, "box": [-10, -10, 0, 0]},
        ],
        "texts": [
            {"layer": 8, "datatype": 25, "text": "A", "x": 480, "y": 1680},
            {"layer": 8, "datatype": 25, "text": "VDD!", "x": 720, "y": 1780},
            {"layer": 0, "datatype": 0, "text": "Y", "x": -5, "y": 0},
        ],
    }


def changed(request, path, value):
    request = copy.deepcopy(request)
    *parents, last = path
    target = request
    for key in parents:
        target = target[key]
    if value is DELETE:
        del target[last]
    else:
        target[last] = value
    return request


def run_script(data, cwd, args=(), env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *args],
        input=data,
        capture_output=True,
        text=True,
        cwd=cwd,
        env=env,
    )


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1

    boxes = []
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in tops[0].shapes(index).each():
            if shape.is_box():
                box = shape.box
                boxes.append({
                    "layer": info.layer,
                    "datatype": info.datatype,
                    "box": [box.left, box.bottom, box.right, box.top],
                })
            elif shape.is_text():
                texts.append({
                    "layer": info.layer,
                    "datatype": info.datatype,
                    "text": shape.text_string,
                    "x": shape.text.x,
                    "y": shape.text.y,
                })
            else:
                raise AssertionError(f"unexpected shape {shape}")

    return tops[0].name, layout.dbu, boxes, texts


def assert_matches(path, request):
    name, dbu, boxes, texts = read_gds(path)
    assert name == request["cell"]
    assert dbu == pytest.approx(request["dbu_um"])
    assert sorted(boxes, key=json.dumps) == sorted(request["boxes"], key=json.dumps)
    assert sorted(texts, key=json.dumps) == sorted(request["texts"], key=json.dumps)


def test_script_writes_gds(tmp_path):
    request = make_request("build/gds/gs_invhs_1.gds")

    result = run_script(json.dumps(request), tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert json.loads(result.stdout) == {
        "cell": "gs_invhs_1",
        "output": "build/gds/gs_invhs_1.gds",
        "boxes": 5,
        "texts": 3,
    }
    assert result.stdout.count("\n") == 1
    assert_matches(tmp_path / "build/gds/gs_invhs_1.gds", request)
    assert sorted(p.name for p in (tmp_path / "build/gds").iterdir()) == ["gs_invhs_1.gds"]


def test_functions_write_gds(tmp_path):
    output = tmp_path / "gs_invhs_1.gds"
    request = gds.parse_request(json.dumps(make_request(output)))

    summary = gds.write_gds(request)

    assert summary == {"cell": "gs_invhs_1", "output": str(output), "boxes": 5, "texts": 3}
    assert_matches(output, request)


def test_no_texts(tmp_path):
    request = changed(make_request(tmp_path / "out.gds"), ("texts",), [])

    gds.write_gds(gds.parse_request(json.dumps(request)))

    assert_matches(tmp_path / "out.gds", request)


def test_rewrite_replaces_file(tmp_path):
    output = tmp_path / "out.gds"
    output.write_bytes(b"previous contents")
    request = json.dumps(make_request(output))

    assert run_script(request, tmp_path).returncode == 0
    first = output.read_bytes()
    assert run_script(request, tmp_path).returncode == 0

    assert output.read_bytes() == first
    assert [p.name for p in tmp_path.iterdir()] == ["out.gds"]


BAD_REQUESTS = [
    ("missing key", ("grid",), DELETE, "missing key 'grid' in request"),
    ("missing box key", ("boxes", 0, "datatype"), DELETE, "missing key 'datatype' in boxes[0]"),
    ("unknown key", ("colour",), "red", "unknown key 'colour' in request"),
    ("unknown text key", ("texts", 0, "colour"), "red", "unknown key 'colour' in texts[0]"),
    ("x1 equal x2", ("boxes", 1, "box"), [650, 250, 650, 1330], "boxes[1].box: x1 >= x2 (650 >= 650)"),
    ("x1 above x2", ("boxes", 1, "box"), [655, 250, 650, 1330], "boxes[1].box: x1 >= x2 (655 >= 650)"),
    ("y1 equal y2", ("boxes", 1, "box"), [650, 250, 780, 250], "boxes[1].box: y1 >= y2 (250 >= 250)"),
    ("y1 above y2", ("boxes", 1, "box"), [650, 255, 780, 250], "boxes[1].box: y1 >= y2 (255 >= 250)"),
    ("three coordinates", ("boxes", 0, "box"), [310, 480, 1120], "boxes[0].box: expected 4 coordinates, got 3"),
    ("box off grid", ("boxes", 0, "box", 0), 311, "boxes[0].box[0]: 311 is not a multiple of grid 5"),
    ("text off grid", ("texts", 0, "y"), 1679, "texts[0].y: 1679 is not a multiple of grid 5"),
    ("coordinate too large", ("boxes", 0, "box", 2), 2**31 + 2,
     "boxes[0].box[2]: 2147483650 is outside -2147483648 to 2147483647"),
    ("layer 65536", ("boxes", 0, "layer"), 65536, "boxes[0].layer: 65536 is outside 0 to 65535"),
    ("layer -1", ("texts", 0, "layer"), -1, "texts[0].layer: -1 is outside 0 to 65535"),
    ("datatype 65536", ("boxes", 2, "datatype"), 65536, "boxes[2].datatype: 65536 is outside 0 to 65535"),
    ("float coordinate", ("boxes", 0, "box", 2), 1120.0,
     "boxes[0].box[2]: expected an integer, got number 1120.0"),
    ("bool coordinate", ("texts", 0, "x"), True, "texts[0].x: expected an integer, got boolean true"),
    ("bool layer", ("boxes", 0, "layer"), False, "boxes[0].layer: expected an integer, got boolean false"),
    ("string grid", ("grid",), "5", 'grid: expected an integer, got string "5"'),
    ("grid 0", ("grid",), 0, "grid: 0 is outside 1 to 2147483647"),
    ("dbu 0", ("dbu_um",), 0, "dbu_um: 0 is not a positive finite number"),
    ("dbu negative", ("dbu_um",), -0.001, "dbu_um: -0.001 is not a positive finite number"),
    ("empty text", ("texts", 0, "text"), "", "texts[0].text: empty string"),
    ("text with space", ("texts", 1, "text"), "VDD !", "texts[1].text: 'VDD !' contains white space"),
    ("text not string", ("texts", 0, "text"), 7, "texts[0].text: expected a string, got integer 7"),
    ("cell starts with digit", ("cell",), "1inv", "cell: '1inv' is not a valid cell name ([A-Za-z_][A-Za-z0-9_]*)"),
    ("cell with dash", ("cell",), "gs-inv", "cell: 'gs-inv' is not a valid cell name ([A-Za-z_][A-Za-z0-9_]*)"),
    ("empty cell", ("cell",), "", "cell: '' is not a valid cell name ([A-Za-z_][A-Za-z0-9_]*)"),
    ("empty output", ("output",), "", "output: '' is not a usable path"),
    ("empty boxes", ("boxes",), [], "boxes: empty list"),
    ("boxes not list", ("boxes",), {}, "boxes: expected an array, got object"),
    ("box not object", ("boxes", 3), [0, 0, 5, 5], "boxes[3]: expected an object, got array"),
]

BAD_TEXTS = [
    ("not JSON", '{"cell": "gs_invhs_1",', "request is not JSON: "),
    ("empty input", "", "request is not JSON: "),
    ("array", "[]", "request: expected an object, got array"),
    ("duplicate key", '{"cell": "a", "cell": "b"}', "request has duplicate key 'cell'"),
]


@pytest.mark.parametrize(
    "path, value, message",
    [case[1:] for case in BAD_REQUESTS],
    ids=[case[0] for case in BAD_REQUESTS],
)
def test_bad_request_function(tmp_path, path, value, message):
    request = changed(make_request(tmp_path / "out.gds"), path, value)

    with pytest.raises(gds.RequestError) as caught:
        gds.parse_request(json.dumps(request))

    assert str(caught.value) == message


@pytest.mark.parametrize(
    "path, value, message",
    [case[1:] for case in BAD_REQUESTS],
    ids=[case[0] for case in BAD_REQUESTS],
)
def test_bad_request_script(tmp_path, path, value, message):
    output = tmp_path / "out.gds"
    gds.write_gds(make_request(output))
    previous = output.read_bytes()
    request = changed(make_request(output), path, value)

    result = run_script(json.dumps(request), tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"gds.py: {message}\n"
    assert output.read_bytes() == previous
    assert [p.name for p in tmp_path.iterdir()] == ["out.gds"]


@pytest.mark.parametrize(
    "text, message",
    [case[1:] for case in BAD_TEXTS],
    ids=[case[0] for case in BAD_TEXTS],
)
def test_bad_text(tmp_path, text, message):
    output = tmp_path / "out.gds"
    output.write_bytes(b"previous contents")

    result = run_script(text, tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"gds.py: {message}")
    assert result.stderr.count("\n") == 1
    assert output.read_bytes() == b"previous contents"


def test_output_parent_is_file(tmp_path):
    (tmp_path / "build").write_bytes(b"not a folder")
    request = make_request("build/out.gds")

    result = run_script(json.dumps(request), tmp_path)

    assert result.returncode == 1
    assert result.stderr.startswith("gds.py: output: cannot write 'build/out.gds': ")
    assert result.stderr.count("\n") == 1
    assert (tmp_path / "build").read_bytes() == b"not a folder"


def test_output_is_folder(tmp_path):
    # klayout writes the temporary file here and os.replace fails, which
    # exercises the removal of the temporary file
    (tmp_path / "out.gds").mkdir()
    request = make_request("out.gds")

    result = run_script(json.dumps(request), tmp_path)

    assert result.returncode == 1
    assert result.stderr.startswith("gds.py: output: cannot write 'out.gds': ")
    assert [p.name for p in tmp_path.iterdir()] == ["out.gds"]
    assert list((tmp_path / "out.gds").iterdir()) == []


def test_arguments_rejected(tmp_path):
    result = run_script(json.dumps(make_request("out.gds")), tmp_path, args=["request.json"])

    assert result.returncode == 1
    assert result.stderr == "gds.py: takes no arguments; the request is read from standard input\n"
    assert list(tmp_path.iterdir()) == []


def test_missing_klayout(tmp_path):
    # an empty klayout package ahead of site-packages hides the installed module
    shadow = tmp_path / "shadow"
    (shadow / "klayout").mkdir(parents=True)
    (shadow / "klayout" / "__init__.py").write_text("")
    env = {**os.environ, "PYTHONPATH": str(shadow)}

    result = run_script(json.dumps(make_request("out.gds")), tmp_path, env=env)

    assert result.returncode == 1
    assert result.stderr.startswith("gds.py: module klayout.db is not available (")
    assert "pip install -r bridge/requirements.txt" in result.stderr
    assert not (tmp_path / "out.gds").exists()
