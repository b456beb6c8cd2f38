import concurrent.futures
import re
import sys

import pytest

from spicerun import ROOT, run_folder, simulate
from test_trim_figures import BENCH_NAMES, bench_deck, netlist

sys.path.insert(0, str(ROOT / "block"))
import ring  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ring"
NETLIST = CASES / "core.v"
SPEF = CASES / "ring.spef.txt"
CELL_FILES = {cell: CASES / "cells.spice" for cell in ("gs_nand2rst_1", "gs_dcotrim_1", "gs_invhs_1", "sg13g2_buf_1")}
SLOW = ring.corners()[1]

BLOCK = ROOT / "build" / "block" / "results"
EXTRACTED = ROOT / "build" / "extracted"

# The routed ring's step is compared with the trim bench's step per trimmed stage,
# scaled by the number of trimmed stages. The block's stages drive routed wires and
# the bench's do not, so the two differ by about a tenth. The band still fails a
# factor of two and the typical Liberty's step of 3.3 ps a stage in the block.
FACTOR = 1.25


def test_the_small_ring_gives_its_deck_lines():
    deck = ring.Ring(NETLIST, SPEF, CELL_FILES).deck(SLOW, "first").splitlines()
    assert deck[0].startswith("* routed ring of adpll_core at slow_1p08V_125C (ss 1.08 V 125 C), trim[6:0] = 0000001")
    for line in [".lib cornerMOSlv.lib mos_ss", ".param vdd=1.08", ".temp 125", f".include {CASES / 'cells.spice'}",
                 "Ven en 0 pwl(0 0 100p 0 110p {vdd})",
                 "xring_enable ring_enable_A en ring_enable_Y vdd 0 gs_nand2rst_1",
                 "xring_stage0 ring_stage0_A vdd ring_stage0_Y vdd 0 gs_dcotrim_1",
                 "xring_stage1 ring_stage1_A 0 ring_stage1_Y vdd 0 gs_dcotrim_1",
                 "xring_close ring_close_A ring_close_Y vdd 0 gs_invhs_1",
                 "xtap_buffer tap_buffer_X tap_buffer_A vdd 0 sg13g2_buf_1",
                 # ring[0]: two resistors and a coupling capacitor to ground
                 "Rring_0__1 ring_enable_Y ring_0__1 10.5",
                 "Rring_0__2 ring_0__1 ring_stage0_A 20.25",
                 "Cring_0__1 ring_0__1 0 1e-15",
                 "Cring_0__2 ring_0__1 0 5e-17",
                 # ring[3] has no resistor, so its pins share one node
                 "xring_stage2 ring_stage2_A 0 ring_3_ vdd 0 gs_dcotrim_1",
                 "xring_stage3 ring_3_ 0 ring_stage3_Y vdd 0 gs_dcotrim_1",
                 "Cring_3__1 ring_3_ 0 1.3e-15",
                 "Rring_out_3 ring_out_1 tap_buffer_A 5",
                 ".tran 0.5p 40n 0 2p",
                 ".meas tran span trig v(ring_close_Y) val={vdd/2} rise=8 targ v(ring_close_Y) val={vdd/2} rise=28",
                 ".meas tran period_ps param='span/20*1e12'"]:
        assert line in deck, line
    assert not any(line.startswith("Rring_3_") for line in deck)
    assert deck[-1] == ".end"


def test_every_trim_high_ties_every_trim_to_vdd():
    deck = ring.Ring(NETLIST, SPEF, CELL_FILES).deck(ring.corners()[0], "high").splitlines()
    trims = [line.split()[2] for line in deck if line.startswith("xring_stage")]
    assert trims == ["vdd"] * 7
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".temp 27" in deck


def test_a_ring_net_missing_from_the_spef_fails(tmp_path):
    spef = tmp_path / "missing.spef"
    spef.write_text(re.sub(r"(?s)\*D_NET \*6 .*?\*END\n", "", SPEF.read_text()))
    with pytest.raises(ring.RingError, match=r"missing\.spef has no \*D_NET for the ring net ring\[4\]"):
        ring.Ring(NETLIST, spef, CELL_FILES)


def test_a_garbled_spef_line_fails(tmp_path):
    spef = tmp_path / "garbled.spef"
    lines = SPEF.read_text().splitlines()
    number = lines.index("1 *13:Y *3:1 11.5")
    lines[number] = "1 *13:Y *3:1"
    spef.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring.RingError, match=rf"garbled\.spef:{number + 1}: cannot read the resistance"):
        ring.Ring(NETLIST, spef, CELL_FILES)

    lines[number] = "1 *13:Y *3:1 11,5"
    spef.write_text("\n".join(lines) + "\n")
    with pytest.raises(ring.RingError, match=rf"garbled\.spef:{number + 1}: '11,5' is not a number"):
        ring.Ring(NETLIST, spef, CELL_FILES)


def test_capacitors_that_miss_the_net_total_fail(tmp_path):
    spef = tmp_path / "total.spef"
    spef.write_text(SPEF.read_text().replace("*D_NET *4 1.2500", "*D_NET *4 1.3500"))
    with pytest.raises(ring.RingError, match=r"total\.spef:\d+: the capacitors of ring\[2\] add to 1.25 fF"):
        ring.Ring(NETLIST, spef, CELL_FILES)


def test_a_ring_pin_off_its_net_fails(tmp_path):
    spef = tmp_path / "open.spef"
    spef.write_text(SPEF.read_text().replace("2 *2:1 *13:A 20.25", "2 *2:1 *2:2 20.25"))
    with pytest.raises(ring.RingError, match=r"open\.spef: the resistors of ring\[0\] do not join"):
        ring.Ring(NETLIST, spef, CELL_FILES)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ring.RingError, match="cannot read the block's netlist .*nothing.v"):
        ring.Ring(tmp_path / "nothing.v", SPEF, CELL_FILES)


def test_the_period_must_be_printed_once_as_a_number(tmp_path):
    log = tmp_path / "ngspice.log"
    assert ring.read_period("span = 1.4e-08 targ= 1.5e-08 trig= 1e-09\nperiod_ps = 7.0948e+02\n", log) == 709.48
    for text, message in [("span = 1.4e-08\n", "prints period_ps 0 times"),
                          ("period_ps = 700\nperiod_ps = 700\n", "prints period_ps 2 times"),
                          ("period_ps = failed\n", "prints period_ps = failed, which is not a number"),
                          ("period_ps = -3\n", "prints period_ps = -3, which is no period")]:
        with pytest.raises(ring.RingError, match=rf"ngspice\.log {message}"):
            ring.read_period(text, log)


def test_a_measure_that_ngspice_cannot_take_fails(tmp_path):
    # a square wave of 40 rises in 40 ns stops before the 28th rise
    deck = "\n".join(["* square wave of 1 ns, stopped at 20 ns", "V1 a 0 pulse(0 1 0.5n 10p 10p 0.49n 1n)", "R1 a 0 1k",
                      ".tran 10p 20n", ".meas tran span trig v(a) val=0.5 rise=8 targ v(a) val=0.5 rise=28",
                      ".meas tran period_ps param='span/20*1e12'", ".end", ""])
    spiceinit = tmp_path / "blank.spiceinit"
    spiceinit.write_text("* no kit models\n")
    with pytest.raises(ring.RingError, match=r"ngspice failed on .*short.ring\.sp .*see .*short.ngspice\.log"):
        ring.simulate(tmp_path / "short", deck, spiceinit)

    long_deck = deck.replace(".tran 10p 20n", ".tran 10p 40n")
    assert ring.simulate(tmp_path / "long", long_deck, spiceinit) == pytest.approx(1000, abs=0.5)


def test_a_results_file_without_every_run_fails(tmp_path):
    results = tmp_path / "ring.csv"
    rows = [(corner[0], state, 700.0) for corner in ring.corners() for state in ring.STATES]
    ring.write_results(results, rows[:-1], "2026-12-21")
    with pytest.raises(ring.RingError, match="ring.csv has no period for fast_1p32V_m40C first"):
        ring.read_results(results)
    ring.write_results(results, rows, "2026-12-21")
    assert ring.read_results(results)[0][("slow_1p08V_125C", "high")] == 700.0


def test_the_routed_ring_steps_as_the_trim_bench_scaled(tmp_path):
    for path in [BLOCK / "6_final.v", BLOCK / "6_final.spef"]:
        if not path.is_file():
            pytest.fail(f"{path} is missing, run make block")
    cells = {cell: EXTRACTED / f"{cell}.spice" for cell in ("gs_nand2rst_1", "gs_dcotrim_1", "gs_invhs_1")}
    for path in cells.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing, run signoff extract signoff/geslice.toml")
    kit_cells = ring.kit_file(ring.KIT_CELLS)
    routed = ring.Ring(BLOCK / "6_final.v", BLOCK / "6_final.spef", cells, kit_cells)
    spiceinit = ring.kit_file(ring.KIT_SPICEINIT)

    bench_folder = run_folder(tmp_path, "bench")
    (bench_folder / "cell.spice").write_text(netlist())

    # two ngspice runs at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {state: pool.submit(ring.simulate, tmp_path / state, routed.deck(ring.corners()[0], state), spiceinit)
                for state in ring.STATES}
        bench = pool.submit(simulate, bench_folder, bench_deck(bench_folder), BENCH_NAMES).result()
        periods = {state: run.result() for state, run in runs.items()}
    bench_step = bench["period_trim1_ps"] - bench["period_trim0_ps"]

    summary = (f"routed ring {periods['low']:.2f} / {periods['high']:.2f} / {periods['first']:.2f} ps, "
               f"trim bench step {bench_step:.2f} ps a stage")
    print(summary)
    for state, stages in [("first", 1), ("high", len(ring.TRIM_STAGES))]:
        ratio = (periods[state] - periods["low"]) / stages / bench_step
        assert 1 / FACTOR <= ratio <= FACTOR, f"{state} is {ratio:.3f} of the bench's step: {summary}"


def test_the_corners_are_the_locked_ones_and_a_garbled_entry_fails(tmp_path):
    assert ring.corners() == [("typ_1p20V_27C", "tt", 1.2, 27.0), ("slow_1p08V_125C", "ss", 1.08, 125.0),
                              ("fast_1p32V_m40C", "ff", 1.32, -40.0)]
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ_1p20V_27C"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(ring.RingError, match="limits.toml: cannot read the corner"):
        ring.corners(limits)
    limits.write_text('[[corner]]\nname = "other_1p00V_0C"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ring.RingError, match="limits.toml has the corners other_1p00V_0C, for which block/ring.py has no stop time"):
        ring.corners(limits)
    with pytest.raises(ring.RingError, match="cannot read the corners of .*nothing.toml"):
        ring.corners(tmp_path / "nothing.toml")
