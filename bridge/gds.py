#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

from request import RequestError, check_integer, check_keys, describe, load, serve

try:
    import klayout.db as db
except ImportError as error:
    db = None
    IMPORT_ERROR = error

REQUEST_KEYS = ("cell", "output", "dbu_um", "grid", "boxes", "texts")
BOX_KEYS = ("layer", "datatype", "box")
TEXT_KEYS = ("layer", "datatype", "text", "x", "y")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LAYER_MAX = 65535
COORDINATE_MIN = -(2**31)
COORDINATE_MAX = 2**31 - 1

def check_coordinate(value, where, grid):
    check_integer(value, where, COORDINATE_MIN, COORDINATE_MAX)
    if value % grid:
        raise RequestError(f"{where}: {value} is not a multiple of grid {grid}")
    return value


def check_layer(item, where):
    check_integer(item["layer"], f"{where}.layer", 0, LAYER_MAX)
    check_integer(item["datatype"], f"{where}.datatype", 0, LAYER_MAX)


def check_list(value, where):
    if not isinstance(value, list):
        raise RequestError(f"{where}: expected an array, got {describe(value)}")
    return value


def check_box(item, where, grid):
    check_keys(item, BOX_KEYS, where)
    check_layer(item, where)

    box = check_list(item["box"], f"{where}.box")
    if len(box) != 4:
        raise RequestError(f"{where}.box: expected 4 coordinates, got {len(box)}")
    for i, value in enumerate(box):
        check_coordinate(value, f"{where}.box[{i}]", grid)

    x1, y1, x2, y2 = box
    if x1 >= x2:
        raise RequestError(f"{where}.box: x1 >= x2 ({x1} >= {x2})")
    if y1 >= y2:
        raise RequestError(f"{where}.box: y1 >= y2 ({y1} >= {y2})")


def check_text(item, where, grid):
    check_keys(item, TEXT_KEYS, where)
    check_layer(item, where)

    text = item["text"]
    if not isinstance(text, str):
        raise RequestError(f"{where}.text: expected a string, got {describe(text)}")
    if not text:
        raise RequestError(f"{where}.text: empty string")
    if any(character.isspace() for character in text):
        raise RequestError(f"{where}.text: {text!r} contains white space")

    check_coordinate(item["x"], f"{where}.x", grid)
    check_coordinate(item["y"], f"{where}.y", grid)


def check_request(request):
    check_keys(request, REQUEST_KEYS, "request")

    cell = request["cell"]
    if not isinstance(cell, str):
        raise RequestError(f"cell: expected a string, got {describe(cell)}")
    if not CELL_NAME.fullmatch(cell):
        raise RequestError(f"cell: {cell!r} is not a valid cell name ([A-Za-z_][A-Za-z0-9_]*)")

    output = request["output"]
    if not isinstance(output, str):
        raise RequestError(f"output: expected a string, got {describe(output)}")
    if not output or "\0" in output:
        raise RequestError(f"output: {output!r} is not a usable path")

    dbu = request["dbu_um"]
    if type(dbu) not in (int, float):
        raise RequestError(f"dbu_um: expected a number, got {describe(dbu)}")
    if not (math.isfinite(dbu) and dbu > 0):
        raise RequestError(f"dbu_um: {dbu} is not a positive finite number")

    grid = check_integer(request["grid"], "grid", 1, COORDINATE_MAX)

    boxes = check_list(request["boxes"], "boxes")
    if not boxes:
        raise RequestError("boxes: empty list")
    for i, item in enumerate(boxes):
        check_box(item, f"boxes[{i}]", grid)

    texts = check_list(request["texts"], "texts")
    for i, item in enumerate(texts):
        check_text(item, f"texts[{i}]", grid)

    return request


def parse_request(data):
    return check_request(load(data))


def build_layout(request):
    layout = db.Layout()
    layout.dbu = request["dbu_um"]
    top = layout.create_cell(request["cell"])

    for item in request["boxes"]:
        layer = layout.layer(item["layer"], item["datatype"])
        top.shapes(layer).insert(db.Box(*item["box"]))

    for item in request["texts"]:
        layer = layout.layer(item["layer"], item["datatype"])
        top.shapes(layer).insert(db.Text(item["text"], db.Trans(item["x"], item["y"])))

    return layout


def write_gds(request):
    if db is None:
        raise RequestError(
            f"module klayout.db is not available ({IMPORT_ERROR}); "
            "install it with pip install -r bridge/requirements.txt"
        )

    layout = build_layout(request)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # leave the timestamps out so that equal requests give byte-identical files
    options.gds2_write_timestamps = False

    output = Path(request["output"])
    temporary = output.with_name(f".{output.name}.{os.getpid()}.tmp")
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        try:
            layout.write(str(temporary), options)
            os.replace(temporary, output)
        finally:
            temporary.unlink(missing_ok=True)
    except (OSError, RuntimeError) as error:
        raise RequestError(f"output: cannot write {str(output)!r}: {error}") from None

    return {
        "cell": request["cell"],
        "output": request["output"],
        "boxes": len(request["boxes"]),
        "texts": len(request["texts"]),
    }


def main(argv=None, data=None):
    return serve("gds.py", lambda text: write_gds(parse_request(text)), argv, data)


if __name__ == "__main__":
    sys.exit(main())
