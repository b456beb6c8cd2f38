import argparse
import datetime
import json
import pathlib

import ring
from ring import RING, TRIM_STAGES

LINE = [f"line_stage{i}" for i in range(8)]
TYPICAL = "typ_1p20V_27C"
STATE_NAMES = {"low": "every TRIM low", "high": "every TRIM high", "first": "the TRIM of ring_stage0 high"}
COPY_TOLERANCE_NS = 0.0001
# setup at the slow corner and hold at the fast one, from block/corner_timing.tcl
CORNER_CHECKS = (("slow_1p08V_125C", "setup"), ("fast_1p32V_m40C", "hold"))
# The paths are printed to 0.1 ps, so a slack recomputed from the required and
# arrival times can be off by up to 0.15 ps.
SLACK_TOLERANCE_NS = 0.0002


def read_report(report):
    """The line's arcs, the ring's arcs in each TRIM state and the paths of a report of block/timing.tcl."""
    arcs = {}
    rings = {}
    paths = []
    title = None
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if line.startswith("libs "):
            continue
        if line.startswith(("arc ", "ring ")):
            fields = line.split()
            try:
                *key, cell, condition, rise, fall = fields[1:]
                arc = (cell, float(rise), float(fall))
            except ValueError:
                raise ValueError(f"{report}:{number}: cannot read the arc {line!r}") from None
            if len(key) != (1 if fields[0] == "arc" else 2):
                raise ValueError(f"{report}:{number}: cannot read the arc {line!r}")
            if fields[0] == "arc":
                arcs[(key[0], condition)] = arc
            else:
                rings.setdefault(key[0], {})[(key[1], condition)] = arc
        elif line.startswith("path "):
            title = line[len("path "):]
            paths.append((title, []))
        elif title is not None:
            paths[-1][1].append(line)
    return arcs, rings, paths


def read_corner_report(report):
    """The Liberty files and the sections of a report of block/corner_timing.tcl, each section as
    {(corner, check): (worst slack, paths, text)}."""
    libs = []
    sections = {}
    key = None
    for number, line in enumerate(report.read_text().splitlines(), 1):
        where = f"{report}:{number}"
        if line.startswith("libs "):
            libs = line.split()[1:]
            continue
        if line.startswith("spef "):
            continue
        if line.startswith("slack "):
            fields = line.split()
            try:
                _, corner, check, worst = fields
                worst = float(worst)
            except ValueError:
                raise ValueError(f"{where}: cannot read the worst slack {line!r}") from None
            key = (corner, check)
            if key in sections:
                raise ValueError(f"{where}: a second {check} section at {corner}")
            sections[key] = (worst, [], [])
            continue
        if key is None:
            if line.strip() and not line.startswith("#"):
                raise ValueError(f"{where}: {line!r} lies outside a slack section")
            continue
        _, paths, text = sections[key]
        text.append(line)
        stripped = line.strip()
        if stripped.startswith(("Startpoint:", "Endpoint:", "Path Group:")):
            label, value = stripped.split(":", 1)
            if not value.split():
                raise ValueError(f"{where}: cannot read the {label.lower()} {line!r}")
            if label == "Startpoint":
                paths.append({"startpoint": value.split()[0]})
            elif not paths:
                raise ValueError(f"{where}: {line!r} comes before any Startpoint")
            else:
                paths[-1][{"Endpoint": "endpoint", "Path Group": "group"}[label]] = value.split()[0]
        elif stripped.endswith(("data required time", "data arrival time")) or "slack (" in stripped:
            name = "slack" if "slack (" in stripped else stripped.split()[-2]
            try:
                value = float(stripped.split()[0])
            except ValueError:
                raise ValueError(f"{where}: cannot read the {name} {line!r}") from None
            if not paths:
                raise ValueError(f"{where}: {line!r} comes before any Startpoint")
            # the first required and arrival time of a path, the summary repeats them
            paths[-1].setdefault(name, value)
    return libs, sections


def corner_slacks(sections, corner, check, report):
    """The worst path of one corner's section and its paths, each slack checked against its times and the
    least against OpenSTA's worst slack."""
    if (corner, check) not in sections:
        raise ValueError(f"{report} has no {check} section at {corner}")
    worst, paths, text = sections[(corner, check)]
    if not paths:
        raise ValueError(f"{report} has no path in its {check} section at {corner}")
    for path in paths:
        missing = [name for name in ("group", "endpoint", "required", "arrival", "slack") if name not in path]
        if missing:
            raise ValueError(f"{report}: the {check} path from {path['startpoint']} at {corner} has no"
                             f" {', '.join(missing)}")
        # a hold path's slack is its arrival less its required time
        recomputed = path["required"] - path["arrival"] if check == "setup" else path["arrival"] - path["required"]
        if abs(recomputed - path["slack"]) > SLACK_TOLERANCE_NS:
            raise ValueError(f"{report}: the {check} path to {path['endpoint']} at {corner} gives a slack of"
                             f" {path['slack']:.4f} ns, its required and arrival times {recomputed:.4f} ns")
    least = min(paths, key=lambda path: path["slack"])
    if abs(least["slack"] - worst) > SLACK_TOLERANCE_NS:
        raise ValueError(f"{report} gives a worst {check} slack of {worst:.5f} ns at {corner}, its least path"
                         f" {least['slack']:.4f} ns")
    return least, paths, text


def stage_arc(arcs, inst, trim):
    # the enable NAND's ring input is A, and the trim stages have one arc for each TRIM state
    for condition in ("A", "TRIM" if trim else "!TRIM", "-"):
        if (inst, condition) in arcs:
            return condition, arcs[(inst, condition)]
    raise KeyError(inst)


def ring_stages(rings, state, report):
    """Each ring stage's arc in a TRIM state, every trim stage on the arc of its own TRIM level."""
    if state not in rings:
        raise KeyError(f"{report} has no ring arcs with {STATE_NAMES[state]}")
    arcs = rings[state]
    stages = []
    for inst in RING:
        trim = inst in TRIM_STAGES and ring.STATES[state][TRIM_STAGES.index(inst)] == 1
        other = "!TRIM" if trim else "TRIM"
        if (inst, other) in arcs:
            raise ValueError(f"{report} times {inst} on its {other} arc too with {STATE_NAMES[state]},"
                             " so its slews are the worse of both arcs")
        stages.append((inst, *stage_arc(arcs, inst, trim)))
    return stages


def ring_period(rings, state, report):
    return sum(rise + fall for _, _, (_, rise, fall) in ring_stages(rings, state, report))


def check_copies(periods, copies):
    """Fails when a Liberty copy of one TRIM state gives another period than the disabled arcs."""
    for state, (period, report) in copies.items():
        if abs(period - periods[state]) > COPY_TOLERANCE_NS:
            raise ValueError(f"{report} gives {period:.5f} ns with {STATE_NAMES[state]}, the ring with the other"
                             f" arcs disabled {periods[state]:.5f} ns")


def line_total(arcs, first_rise):
    total = 0.0
    rise = first_rise
    for inst in LINE:
        _, rise_delay, fall_delay = arcs[(inst, "-")]
        total += rise_delay if rise else fall_delay
        rise = not rise
    return total


def finish_summary(report):
    lines = report.read_text().splitlines()
    wanted = ("tns max", "wns max", "worst slack max", "worst slack min")
    return [line.strip() for line in lines if line.strip().startswith(wanted)]


def violations(route_metrics):
    rows = []
    iteration = 0
    while f"detailedroute__route__drc_errors__iter:{iteration}" in route_metrics:
        rows.append((iteration, route_metrics[f"detailedroute__route__drc_errors__iter:{iteration}"],
                     route_metrics[f"detailedroute__route__wirelength__iter:{iteration}"]))
        iteration += 1
    return rows


def step(period, base):
    return (period / base - 1) * 100


def sta_ring(rings, report):
    """The ring's table in ns with each TRIM state on its own arcs, and the periods."""
    stages = {state: ring_stages(rings, state, report) for state in STATE_NAMES}
    out = [(f"  {'':<28}" + "".join(f"   {name:<22}" for name in ("every TRIM low", "every TRIM high", "ring_stage0 high"))).rstrip(),
           f"  {'instance':<13} {'cell':<14}" + f"   {'arc':<6} {'rise':>7} {'fall':>7}" * len(STATE_NAMES)]
    for index, inst in enumerate(RING):
        line = f"  {inst:<13} {stages['low'][index][2][0]:<14}"
        for state in STATE_NAMES:
            _, arc, (_, rise, fall) = stages[state][index]
            line += f"   {arc:<6} {rise:7.4f} {fall:7.4f}"
        out.append(line)
    periods = {state: ring_period(rings, state, report) for state in STATE_NAMES}
    for state, name in STATE_NAMES.items():
        line = f"  ring period with {name}: {periods[state]:.4f} ns ({1 / periods[state]:.3f} GHz)"
        if state != "low":
            line += f", step {step(periods[state], periods['low']):.2f} %"
        out.append(line)
    return out, periods


def spice_ring(periods, sta_periods):
    """The ngspice periods in ns at each corner and their steps, beside the typical STA step."""
    out = [f"  {'corner':<17} {'TRIM low':>9} {'TRIM high':>10} {'step':>8} {'stage0 high':>12} {'step':>8}"]
    for corner, *_ in ring.corners():
        low, high, first = (periods[(corner, state)] / 1000 for state in ("low", "high", "first"))
        out.append(f"  {corner:<17} {low:9.5f} {high:10.5f} {step(high, low):6.2f} % {first:12.5f} {step(first, low):6.2f} %")
    low, high, first = (sta_periods[state] for state in ("low", "high", "first"))
    out.append(f"  {'STA ' + TYPICAL:<17} {low:9.4f} {high:10.4f} {step(high, low):6.2f} % {first:12.4f} {step(first, low):6.2f} %")
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block-dir", default="build/block")
    parser.add_argument("--timing", default="runs/block-timing.txt")
    parser.add_argument("--figures", default="runs/block.csv")
    args = parser.parse_args()
    block = pathlib.Path(args.block_dir)
    reports = block / "reports"

    final = json.loads((block / "logs/6_report.json").read_text())
    route = json.loads((block / "logs/5_2_route.json").read_text())
    date = datetime.date.fromtimestamp((block / "logs/6_report.json").stat().st_mtime).isoformat()
    report = reports / f"6_cells_{TYPICAL}.rpt"
    arcs, rings, paths = read_report(report)
    ring_lines, sta_periods = sta_ring(rings, report)
    copies = {}
    for state in ("low", "high"):
        copy = reports / f"6_cells_{TYPICAL}_trim_{state}.rpt"
        copies[state] = (ring_period(read_report(copy)[1], state, copy), copy)
    check_copies(sta_periods, copies)
    sta_date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
    spice_periods, spice_date = ring.read_results(block / "ring/ring.csv")
    corners = []
    for corner, check in CORNER_CHECKS:
        corner_report = reports / f"6_{check}_{corner}.rpt"
        libs, sections = read_corner_report(corner_report)
        corner_date = datetime.date.fromtimestamp(corner_report.stat().st_mtime).isoformat()
        least, corner_paths, text = corner_slacks(sections, corner, check, corner_report)
        corners.append({"corner": corner, "check": check, "libs": libs, "date": corner_date, "least": least,
                        "paths": corner_paths, "text": text})

    # timing
    out = [f"# Generated by make block-report (block/figures.py) from build/block, flow run of {date} (make block)",
           f"Typical corner: kit cells at typ 1.20 V 25 C, geslice cells at {TYPICAL},"
           " wiring from the flow's OpenRCX extraction of the routed block.",
           "",
           "Final report of the flow (reports/6_finish.rpt)"]
    out += ["  " + line for line in finish_summary(block / "reports/6_finish.rpt")]
    out += ["",
            f"Ring stage delays in ns, Liberty arcs at the routed slews and loads (block/timing.tcl), run of {sta_date}",
            "  Each TRIM state is timed with the other state's A to Y arc of every trim stage disabled on that",
            "  instance, because OpenSTA takes a pin's slew as the worse of the arcs that drive it. With both arcs",
            "  every TRIM low would be timed at the TRIM slews. Copies of the Liberty in which gs_dcotrim_1 holds",
            "  the !TRIM or the TRIM arc alone (block/trim_liberty.py) give the same periods with every TRIM low",
            f"  ({copies['low'][0]:.5f} ns) and every TRIM high ({copies['high'][0]:.5f} ns)."]
    out += ring_lines
    out.append("  The NAND's A arc is disabled in the SDC and computed by report_dcalc. The first trim stage")
    out.append("  sees the slew that the NAND's RESET_B arc gives, because the loop is broken at A.")
    out += ["",
            f"Ring period in ns from ngspice (block/ring.py), run of {spice_date}",
            "  The extracted cells of the ring (build/extracted) with the resistance and capacitance of its nets",
            "  from the SPEF, coupling capacitance to ground, and the two tap buffers from the kit's netlist.",
            f"  The period is taken over {ring.PERIODS} periods after the first {ring.SETTLE_PERIODS} at ring_close/Y.",
            "  The Liberty's tables understate a trim step in the ring, because a trimmed stage's falling output",
            "  has a slow tail that delays the next stage's rise more than a ramp of the same 20-80 % slew.",
            "  The last row is the typical STA above."]
    out += spice_ring(spice_periods, sta_periods)
    out += ["",
            "Line stage delays in ns",
            f"  {'instance':<13} {'cell':<14} {'rise':>7} {'fall':>7}"]
    for inst in LINE:
        cell, rise, fall = arcs[(inst, "-")]
        out.append(f"  {inst:<13} {cell:<14} {rise:7.4f} {fall:7.4f}")
    for first_rise, edge in ((True, "rising"), (False, "falling")):
        total = line_total(arcs, first_rise)
        out.append(f"  eight stages, first output {edge}: {total:.4f} ns, {total / 8:.4f} ns a stage")
    out += ["", "Worst paths through the geslice cells and in each clock (block/timing.tcl)"]
    for title, text in paths:
        out.append("")
        out.append(f"-- {title}")
        out += [line for line in text if line.strip()]
    corner_dates = sorted({entry["date"] for entry in corners})
    out += ["",
            f"Setup at slow and hold at fast (block/corner_timing.tcl), run of {', '.join(corner_dates)}",
            "  The kit's cells and the geslice cells are timed from the Liberty files of each corner, listed",
            "  below, with the flow's SDC. The wiring is the same SPEF as at the typical corner, extracted once",
            "  by the flow with the platform's single OpenRCX model, so its resistance and capacitance are not",
            "  scaled to the corner. Each slack is checked against its path's required and arrival times, and the",
            "  worst against OpenSTA's worst slack."]
    for entry in corners:
        out.append(f"  {entry['corner']}: {' '.join(pathlib.Path(lib).name for lib in entry['libs'])}")
    out.append(f"  {'corner':<17} {'check':<6} {'group':<9} {'endpoint':<12} {'slack (ns)':>10}")
    for entry in corners:
        for path in entry["paths"]:
            state = "MET" if path["slack"] >= 0 else "VIOLATED"
            out.append(f"  {entry['corner']:<17} {entry['check']:<6} {path['group']:<9} {path['endpoint']:<12}"
                       f" {path['slack']:10.4f} {state}")
    for entry in corners:
        out.append(f"  worst {entry['check']} slack at {entry['corner']}: {entry['least']['slack']:.4f} ns"
                   f" ({entry['least']['group']}, {entry['least']['endpoint']})")
    for entry in corners:
        out.append("")
        out.append(f"-- {entry['corner']}, {entry['check']}")
        for index, line in enumerate(line for line in entry["text"] if line.strip()):
            if index and line.startswith("Startpoint:"):
                out.append("")
            out.append(line)

    # figures
    rows = [
        (date, "die_area", final["finish__design__die__area"], "um2"),
        (date, "core_area", final["finish__design__core__area"], "um2"),
        (date, "instance_area", final["finish__design__instance__area"], "um2"),
        (date, "utilisation", round(100 * final["finish__design__instance__utilization"], 1), "%"),
        (date, "instances", final["finish__design__instance__count"], ""),
        (date, "fill_cells", final.get("finish__design__instance__count__class:fill_cell", 0), ""),
        (date, "wire_length", route["detailedroute__route__wirelength"], "um"),
        (date, "vias", route["detailedroute__route__vias"], ""),
        (date, "setup_worst_slack", round(final["finish__timing__setup__ws"], 3), "ns"),
        (date, "hold_worst_slack", round(final["finish__timing__hold__ws"], 3), "ns"),
    ]
    for iteration, count, length in violations(route):
        rows.append((date, f"drt_violations_iteration{iteration}", count, ""))
        rows.append((date, f"drt_wire_length_iteration{iteration}", length, "um"))
    rows.append((date, "drt_violations", route["detailedroute__route__drc_errors"], ""))
    for state in STATE_NAMES:
        rows.append((sta_date, f"sta_ring_period_{TYPICAL}_trim_{state}", f"{sta_periods[state]:.4f}", "ns"))
    for state in ("high", "first"):
        rows.append((sta_date, f"sta_ring_step_{TYPICAL}_trim_{state}",
                     f"{step(sta_periods[state], sta_periods['low']):.2f}", "%"))
    for entry in corners:
        name = f"sta_{entry['check']}"
        rows.append((entry["date"], f"{name}_worst_slack_{entry['corner']}", f"{entry['least']['slack']:.4f}", "ns"))
        rows.append((entry["date"], f"{name}_worst_group_{entry['corner']}", entry["least"]["group"], ""))
        rows.append((entry["date"], f"{name}_worst_endpoint_{entry['corner']}", entry["least"]["endpoint"], ""))
        for path in entry["paths"]:
            rows.append((entry["date"], f"{name}_slack_{entry['corner']}_{path['group']}", f"{path['slack']:.4f}",
                         "ns"))
    for corner, *_ in ring.corners():
        for state in STATE_NAMES:
            rows.append((spice_date, f"spice_ring_period_{corner}_trim_{state}",
                         f"{spice_periods[(corner, state)] / 1000:.5f}", "ns"))
        for state in ("high", "first"):
            change = step(spice_periods[(corner, state)], spice_periods[(corner, "low")])
            rows.append((spice_date, f"spice_ring_step_{corner}_trim_{state}", f"{change:.2f}", "%"))
    csv = ["# Generated by make block-report (block/figures.py) from the logs of make block in build/block,"
           " block/timing.tcl, block/corner_timing.tcl and block/ring.py",
           "date,figure,value,unit"]
    csv += [f"{row_date},{name},{value},{unit}" for row_date, name, value, unit in rows]

    pathlib.Path(args.timing).write_text("\n".join(out) + "\n")
    pathlib.Path(args.figures).write_text("\n".join(csv) + "\n")


if __name__ == "__main__":
    main()
