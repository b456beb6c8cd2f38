import re

import pytest

from spicerun import ROOT, run_folder, simulate

CELL = "gs_dcotrim_1"
PORTS = ["A", "TRIM", "Y", "VDD", "VSS"]

# The cell is not drawn yet, so the test reads the extracted netlist that
# signoff will write and fails while it is missing.
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BENCH = ROOT / "benches" / "trim.sp"
CHAIN = ROOT / "tests" / "cases" / "trim_edges.sp"

PROCESS, VDD, TEMP = "tt", 1.2, 27
BENCH_NAMES = ["period_trim0_ps", "period_trim1_ps", "step_pct"]
CHAIN_NAMES = ["chain_period_trim0_ps", "chain_period_trim1_ps", "chain_step_pct",
               "rise_trim0_ps", "fall_trim0_ps", "rise_trim1_ps", "fall_trim1_ps"]

# The chain runs each stage with the input edge and the load of its ring, so
# its sums differ from the ring's periods only by the chain's drive and the
# state of C. The band still fails a factor of two and the step of the trimmed
# stage's own edges alone, which reads less than half of the ring's.
FACTOR = 1.1


def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run signoff extract signoff/geslice.toml")
    text = NETLIST.read_text()
    found = re.findall(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", text)
    if len(found) != 1 or found[0][0] != CELL:
        pytest.fail(f"{NETLIST} holds no single .subckt {CELL}")
    if found[0][1].split() != PORTS:
        pytest.fail(f"{CELL} has ports {found[0][1]}, the decks expect {' '.join(PORTS)}")
    return text


def corner_lines(title):
    return (f"{title}\n\n.lib cornerMOSlv.lib mos_{PROCESS}\n.param vdd={VDD}\n.temp {TEMP}\n\n"
            ".include cell.spice\n")


def bench_deck(folder):
    deck = folder / "trim.sp"
    deck.write_text(corner_lines(f"* trim bench on {CELL}, typ_1p20V_27C") + f".include {BENCH}\n\n.end\n")
    return deck


def chain_deck(folder, periods):
    source = CHAIN.read_text()
    line = ".param period_trim0={:.1f}p period_trim1={:.1f}p".format(*periods)
    source, count = re.subn(r"(?m)^\.param period_trim0=.*$", line, source)
    assert count == 1, f"{CHAIN.name} has no single line for {line}"
    for pattern, expected in [(r"(?m)^\.lib cornerMOSlv\.lib mos_(\w+)$", PROCESS),
                              (r"(?m)^\.param vdd=(\S+)$", str(VDD)),
                              (r"(?m)^\.temp (\S+)$", str(TEMP))]:
        assert re.findall(pattern, source) == [expected], f"{CHAIN.name} is not at {PROCESS} {VDD} V {TEMP} C"
    deck = folder / CHAIN.name
    deck.write_text(source)
    return deck


def within(value, reference, factor):
    return value > 0 and reference > 0 and 1 / factor <= value / reference <= factor


def test_ring_periods_are_the_sums_of_stage_delays(tmp_path):
    text = netlist()

    bench_folder = run_folder(tmp_path, "bench")
    (bench_folder / "cell.spice").write_text(text)
    bench = simulate(bench_folder, bench_deck(bench_folder), BENCH_NAMES)

    chain_folder = run_folder(tmp_path, "chain")
    (chain_folder / "cell.spice").write_text(text)
    periods = (bench["period_trim0_ps"], bench["period_trim1_ps"])
    chain = simulate(chain_folder, chain_deck(chain_folder, periods), CHAIN_NAMES)

    own_step = chain["rise_trim1_ps"] + chain["fall_trim1_ps"] - chain["rise_trim0_ps"] - chain["fall_trim0_ps"]
    summary = (f"bench {bench['period_trim0_ps']:.2f} / {bench['period_trim1_ps']:.2f} ps, step {bench['step_pct']:.3f} %; "
               f"chain {chain['chain_period_trim0_ps']:.2f} / {chain['chain_period_trim1_ps']:.2f} ps, "
               f"step {chain['chain_step_pct']:.3f} %; trimmed stage's own step {own_step:.2f} ps")
    print(summary)
    for name in ["period_trim0_ps", "period_trim1_ps"]:
        assert within(chain[f"chain_{name}"], bench[name], FACTOR), f"{name} apart by more than {FACTOR}: {summary}"
    assert within(chain["chain_step_pct"], bench["step_pct"], FACTOR), f"steps apart by more than {FACTOR}: {summary}"
