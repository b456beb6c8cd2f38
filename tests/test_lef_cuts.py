import re
import subprocess
import tomllib

import pytest

from spicerun import ROOT

try:
    import klayout.db as klayout
except ImportError as error:
    klayout = None
    IMPORT_ERROR = error

BUILD = ROOT / "build"
RULES = ROOT / "tech" / "rules.toml"
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$")


def cells():
    done = subprocess.run(["make", "-s", "print-cells"], cwd=ROOT, capture_output=True, text=True, check=True)
    names = done.stdout.split()
    assert names, "make print-cells names no cell"
    return names


def via_layer():
    layer, datatype = tomllib.loads(RULES.read_text())["layers"]["Via1"]
    return layer, datatype


def gds_cuts(cell):
    """The Via1 boxes of the cell's GDS, in nm."""
    if klayout is None:
        pytest.fail(f"klayout.db is missing ({IMPORT_ERROR}); pip install -r bridge/requirements.txt")
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing (make library writes it)")
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path} has no cell {cell}"
    index = layout.find_layer(*via_layer())
    if index is None:
        return []
    region = klayout.Region(top.begin_shapes_rec(index))
    scale = layout.dbu * 1000
    return [(round(box.left * scale), round(box.bottom * scale), round(box.right * scale), round(box.top * scale))
            for box in (polygon.bbox() for polygon in region.each())]


class LefError(ValueError):
    pass


def lef_rectangles(text, layer):
    """The rectangles of one layer in a LEF macro, under its pins and OBS, in nm."""
    found = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["LAYER"]:
            if len(words) != 3 or words[2] != ";":
                raise LefError(f"line {number}: cannot read {line.strip()!r}")
            current = words[1]
        elif words[:1] == ["RECT"]:
            match = RECT.match(line)
            if not match or current is None:
                raise LefError(f"line {number}: cannot read {line.strip()!r}")
            try:
                box = tuple(round(float(value) * 1000) for value in match.groups())
            except ValueError:
                raise LefError(f"line {number}: {line.strip()!r} holds no number") from None
            if current == layer:
                found.append(box)
        elif words[:1] in (["END"], ["PIN"], ["OBS"]):
            current = None
    if "END LIBRARY" not in text:
        raise LefError("the LEF ends before END LIBRARY")
    return found


def missing_cuts(cuts, rectangles):
    return [cut for cut in cuts if not any(r[0] <= cut[0] and r[1] <= cut[1] and cut[2] <= r[2] and cut[3] <= r[3]
                                           for r in rectangles)]


@pytest.mark.parametrize("cell", cells())
def test_every_cut_of_the_layout_is_in_the_lef(cell):
    path = BUILD / "lef" / f"{cell}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing (make library writes it)")
    missing = missing_cuts(gds_cuts(cell), lef_rectangles(path.read_text(), "Via1"))
    assert not missing, f"{cell}: Via1 cuts of the GDS missing from {path} (nm): {missing}"


def nand_lef():
    path = BUILD / "lef" / "gs_nand2rst_1.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing (make library writes it)")
    text = path.read_text()
    assert len(gds_cuts("gs_nand2rst_1")) >= 2, "the NAND's layout has fewer cuts than this test needs"
    return text


def test_a_lef_with_one_cut_taken_out_fails():
    text = nand_lef()
    lines = text.splitlines(keepends=True)
    via = next(k for k, line in enumerate(lines) if line.split() == ["LAYER", "Via1", ";"])
    cut = text.replace(lines[via + 1], "", 1)
    assert len(missing_cuts(gds_cuts("gs_nand2rst_1"), lef_rectangles(cut, "Via1"))) == 1


def test_a_lef_that_cannot_be_read_fails():
    text = nand_lef()
    with pytest.raises(LefError, match="cannot read"):
        lef_rectangles(text.replace("0.575 0.935 ;", "0.575 0.935", 1), "Via1")
    with pytest.raises(LefError, match="END LIBRARY"):
        lef_rectangles(text[: len(text) // 2], "Via1")
    with pytest.raises(LefError, match="no number"):
        lef_rectangles(text.replace("RECT 0.385", "RECT O.385", 1), "Via1")
