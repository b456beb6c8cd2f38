import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow_line"
FAULT = ROOT / "tests" / "faults" / "protect_order_reversed.patch"
LISTER = ROOT / "tests" / "library_instances.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@dataclass
class Instance:
    master: str
    dont_touch: bool
    vdd: tuple
    vss: tuple


# make takes a variable's default from the environment, so these are cleared
AMBIENT = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "GESLICE_DIR", "GESLICE_CELLS", "GESLICE_LEF_DIR", "GESLICE_GDS_DIR",
           "GESLICE_TYP_LIB", "GESLICE_SLOW_LIB", "GESLICE_FAST_LIB", "PRE_FLOORPLAN_TCL", "DONT_USE_CELLS"}


def plain_env(**extra):
    env = {name: value for name, value in os.environ.items() if name not in AMBIENT}
    env.update(extra)
    return env


def library_cells():
    done = subprocess.run(["make", "-s", "print-cells"], cwd=ROOT, capture_output=True, text=True, check=True,
                          env=plain_env())
    cells = done.stdout.split()
    assert cells, "make print-cells names no cell"
    return cells


def verilog_instances(path, cells):
    pattern = re.compile(rf"^\s*({'|'.join(cells)})\s+(\w+)\s*\(", re.MULTILINE)
    return {name: master for master, name in pattern.findall(path.read_text())}


def read_instances(text, source):
    instances = {}
    for line in text.splitlines():
        if not line.startswith("instance\t"):
            continue
        fields = line.split("\t")
        if len(fields) != 8 or fields[3] not in ("0", "1"):
            raise ValueError(f"{source}: garbled instance row {line!r}")
        _, name, master, dont_touch, vdd, vdd_type, vss, vss_type = fields
        instances[name] = Instance(master, dont_touch == "1", (vdd, vdd_type), (vss, vss_type))
    return instances


def list_instances(odb, cells):
    done = subprocess.run(["openroad", "-no_init", "-exit", str(LISTER)], capture_output=True, text=True,
                          env=plain_env(ODB=str(odb), GESLICE_CELLS=" ".join(cells)))
    assert done.returncode == 0, f"openroad could not list {odb}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}"
    return read_instances(done.stdout, odb)


def survival_problems(instances, expected):
    problems = [f"{name} ({master}) is missing" for name, master in sorted(expected.items())
                if name not in instances or instances[name].master != master]
    problems += [f"{name} ({instances[name].master}) is not in the Verilog" for name in sorted(instances)
                 if name not in expected]
    return problems


def dont_touch_problems(instances):
    return [f"{name} is not dont_touch" for name, instance in sorted(instances.items()) if not instance.dont_touch]


def supply_problems(instances):
    problems = []
    for name, instance in sorted(instances.items()):
        for pin, (net, kind), wanted in (("VDD", instance.vdd, "POWER"), ("VSS", instance.vss, "GROUND")):
            if net != pin or kind != wanted:
                problems.append(f"{name}/{pin} is on {net} ({kind}), not on {pin} ({wanted})")
    return problems


def run_floorplan(geslice_dir, work):
    # As the Makefile's BLOCK_FLOW, the flow runs from a folder of its own, so
    # that nothing lands in FLOW_HOME.
    work.mkdir(parents=True)
    command = ["make", "-C", str(work), f"--file={FLOW_HOME}/Makefile", f"DESIGN_CONFIG={CASE / 'config.mk'}",
               f"GESLICE_DIR={geslice_dir}", f"FLOW_HOME={FLOW_HOME}", f"WORK_HOME={work}",
               f"RESULTS_DIR={work}/results", f"LOG_DIR={work}/logs", f"OBJECTS_DIR={work}/objects",
               f"REPORTS_DIR={work}/reports", "NUM_CORES=2", "floorplan"]
    done = subprocess.run(command, capture_output=True, text=True, env=plain_env())
    assert done.returncode == 0, f"the flow stopped in {work}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}"
    return work / "results" / "2_floorplan.odb"


def faulty_root(folder):
    # a copy of flow/ with the fault, beside links to the rest of the project
    folder.mkdir()
    shutil.copytree(ROOT / "flow", folder / "flow")
    for entry in ROOT.iterdir():
        if entry.name != "flow" and not entry.name.startswith("."):
            (folder / entry.name).symlink_to(entry)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=folder, check=True)
    return folder


@pytest.fixture(scope="module")
def cells():
    return library_cells()


@pytest.fixture(scope="module")
def expected(cells):
    instances = verilog_instances(CASE / "flow_line.v", cells)
    assert len(instances) == 12, f"{CASE / 'flow_line.v'} should hold 12 library instances, holds {len(instances)}"
    return instances


@pytest.fixture(scope="module")
def floorplan(tmp_path_factory, cells):
    return list_instances(run_floorplan(ROOT, tmp_path_factory.mktemp("flow") / "line"), cells)


@pytest.fixture(scope="module")
def faulty_floorplan(tmp_path_factory, cells):
    work = tmp_path_factory.mktemp("fault")
    root = faulty_root(work / "geslice")
    return list_instances(run_floorplan(root, work / "line"), cells)


def test_every_library_instance_survives_the_floorplan(floorplan, expected):
    assert survival_problems(floorplan, expected) == []


def test_every_library_instance_is_dont_touch(floorplan):
    assert dont_touch_problems(floorplan) == []


def test_every_library_instance_has_both_supplies(floorplan):
    assert supply_problems(floorplan) == []


def test_the_reversed_hook_fails_the_supply_check_alone(faulty_floorplan, expected):
    assert survival_problems(faulty_floorplan, expected) == []
    assert dont_touch_problems(faulty_floorplan) == []
    problems = supply_problems(faulty_floorplan)
    assert len(problems) == 2 * len(expected), problems
    assert "line_trim0/VDD is on - (-), not on VDD (POWER)" in problems


def instance(master="gs_invhs_1", dont_touch=True, vdd=("VDD", "POWER"), vss=("VSS", "GROUND")):
    return Instance(master, dont_touch, vdd, vss)


def test_a_missing_and_an_extra_instance_are_named():
    found = {"stage1": instance(), "glue": instance("gs_invls_1")}
    wanted = {"stage1": "gs_invhs_1", "stage2": "gs_invls_1"}
    assert survival_problems(found, wanted) == ["stage2 (gs_invls_1) is missing",
                                                "glue (gs_invls_1) is not in the Verilog"]


def test_a_swapped_master_is_missing():
    assert survival_problems({"stage1": instance("sg13g2_inv_2")}, {"stage1": "gs_invhs_1"}) == [
        "stage1 (gs_invhs_1) is missing"]


def test_each_open_or_swapped_supply_is_named():
    found = {"a": instance(vdd=("-", "-")), "b": instance(vss=("VDD", "POWER")), "c": instance(),
             "d": instance(vdd=("VDD", "SIGNAL"))}
    assert supply_problems(found) == ["a/VDD is on - (-), not on VDD (POWER)",
                                      "b/VSS is on VDD (POWER), not on VSS (GROUND)",
                                      "d/VDD is on VDD (SIGNAL), not on VDD (POWER)"]


def test_an_instance_that_is_not_dont_touch_is_named():
    assert dont_touch_problems({"a": instance(), "b": instance(dont_touch=False)}) == ["b is not dont_touch"]


def test_a_garbled_row_names_its_source():
    with pytest.raises(ValueError, match="floor.odb: garbled instance row"):
        read_instances("instance\tstage1\tgs_invhs_1\tyes\tVDD\tPOWER\tVSS\tGROUND\n", "floor.odb")


def fragment(tmp_path, settings=""):
    makefile = tmp_path / "config.mk"
    makefile.write_text(f"{settings}\ninclude {ROOT}/flow/geslice.mk\n\n"
                        "show:\n"
                        "\t@echo 'LEFS=$(ADDITIONAL_LEFS)'\n"
                        "\t@echo 'GDS=$(ADDITIONAL_GDS)'\n"
                        "\t@echo 'LIBS=$(ADDITIONAL_LIBS)'\n"
                        "\t@echo 'TYP=$(ADDITIONAL_TYP_LIBS)'\n"
                        "\t@echo 'SLOW=$(ADDITIONAL_SLOW_LIBS)'\n"
                        "\t@echo 'FAST=$(ADDITIONAL_FAST_LIBS)'\n"
                        "\t@echo 'DONT_USE=$(DONT_USE_CELLS)'\n"
                        "\t@echo 'HOOK=$(PRE_FLOORPLAN_TCL)'\n")
    done = subprocess.run(["make", "-s", "-f", str(makefile), "show"], capture_output=True, text=True,
                          env=plain_env())
    return done, dict(line.split("=", 1) for line in done.stdout.splitlines() if "=" in line)


@pytest.fixture
def gds_dir(tmp_path, cells):
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in cells:
        (folder / f"{cell}.gds").write_bytes(b"")
    return folder


def test_the_fragment_names_every_view_of_every_cell(tmp_path, gds_dir, cells):
    done, shown = fragment(tmp_path, f"GESLICE_GDS_DIR = {gds_dir}")
    assert done.returncode == 0, done.stderr
    assert shown["LEFS"].split() == [f"{ROOT}/lef/{cell}.lef" for cell in cells]
    assert shown["GDS"].split() == [f"{gds_dir}/{cell}.gds" for cell in cells]
    assert shown["LIBS"] == shown["TYP"] == f"{ROOT}/lib/geslice_typ_1p20V_27C.lib"
    assert shown["SLOW"] == f"{ROOT}/lib/geslice_slow_1p08V_125C.lib"
    assert shown["FAST"] == f"{ROOT}/lib/geslice_fast_1p32V_m40C.lib"
    assert shown["DONT_USE"].split() == cells
    assert shown["HOOK"] == f"{ROOT}/flow/pre_floorplan.tcl"


def test_a_design_hook_is_kept(tmp_path, gds_dir):
    done, shown = fragment(tmp_path, f"GESLICE_GDS_DIR = {gds_dir}\nexport PRE_FLOORPLAN_TCL = /design/pre.tcl")
    assert done.returncode == 0, done.stderr
    assert shown["HOOK"] == "/design/pre.tcl"


def test_a_missing_gds_stops_the_fragment_and_is_named(tmp_path, gds_dir, cells):
    (gds_dir / f"{cells[-1]}.gds").unlink()
    done, _ = fragment(tmp_path, f"GESLICE_GDS_DIR = {gds_dir}")
    assert done.returncode != 0
    assert f"{ROOT}/flow/geslice.mk" in done.stderr
    assert f"missing library views: {gds_dir}/{cells[-1]}.gds (" in done.stderr


def test_a_missing_liberty_stops_the_fragment_and_is_named(tmp_path, gds_dir):
    done, _ = fragment(tmp_path, f"GESLICE_GDS_DIR = {gds_dir}\nGESLICE_SLOW_LIB = {tmp_path}/slow.lib")
    assert done.returncode != 0
    assert f"missing library views: {tmp_path}/slow.lib (" in done.stderr
