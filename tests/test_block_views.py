import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
SCRIPT = ROOT / "block" / "check_views.py"
CELLS = ["gs_one_1", "gs_two_1"]


@pytest.fixture
def views(tmp_path):
    for name in ["core.v", "typ.lib"] + [f"{cell}.lef" for cell in CELLS]:
        shutil.copy(CASES / name, tmp_path / name)
    for cell in CELLS:
        (tmp_path / f"{cell}.gds").write_bytes(b"")
    return tmp_path


def check(folder, cells=CELLS):
    command = [sys.executable, str(SCRIPT), "--verilog", str(folder / "core.v"), "--lef-dir", str(folder),
               "--gds-dir", str(folder), "--lib", str(folder / "typ.lib"), *cells]
    return subprocess.run(command, capture_output=True, text=True)


def test_complete_views_pass(views):
    result = check(views)
    assert result.returncode == 0, result.stderr


def test_a_cell_missing_from_the_liberty_is_named(views):
    text = (views / "typ.lib").read_text().replace('cell ("gs_two_1")', 'cell ("gs_three_1")')
    (views / "typ.lib").write_text(text)
    result = check(views)
    assert result.returncode == 1
    assert "gs_two_1 is missing from the Liberty" in result.stderr
    assert "gs_one_1" not in result.stderr


def test_a_missing_liberty_file_is_named(views):
    (views / "typ.lib").unlink()
    result = check(views)
    assert result.returncode == 1 and "cannot read the Liberty" in result.stderr and "typ.lib" in result.stderr


def test_a_missing_lef_is_named(views):
    (views / "gs_one_1.lef").unlink()
    result = check(views)
    assert result.returncode == 1
    assert "gs_one_1 has no LEF" in result.stderr
    assert "gs_two_1" not in result.stderr


def test_a_lef_of_another_macro_is_refused(views):
    text = (views / "gs_two_1.lef").read_text().replace("MACRO gs_two_1", "MACRO gs_twin_1")
    (views / "gs_two_1.lef").write_text(text)
    result = check(views)
    assert result.returncode == 1 and "holds no MACRO gs_two_1" in result.stderr


def test_a_library_cell_missing_from_the_block_is_named(views):
    result = check(views, CELLS + ["gs_three_1"])
    assert result.returncode == 1
    assert "library cell gs_three_1 is missing from the block" in result.stderr


def test_a_missing_gds_is_named(views):
    (views / "gs_two_1.gds").unlink()
    result = check(views)
    assert result.returncode == 1 and "gs_two_1 has no GDS" in result.stderr
