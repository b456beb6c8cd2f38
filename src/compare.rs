use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::cell::{Cell, Skew};
use crate::char::{self, arcs, read_points, read_states, Arc, Corner, Point, Subject, CAP_LOAD_PF, CAP_SLEW_NS, LOADS_PF, SETTLED};
use crate::liberty::{lef_size, number};
use crate::ngspice::{jobs, kit_spiceinit, pool, run_ngspice};

/// The configuration that extracts the kit's cells as the library's cells are extracted.
pub const KIT_CONFIG: &str = "signoff/kit.toml";

pub const COMPARE_CSV: &str = "runs/compare.csv";
pub const SWEEP_CSV: &str = "runs/compare-sweep.csv";

const COMPARE_HEADER: &str = "date,cell,kit_cell,corner,figure,unit,cell_value,kit_value,ratio,slew_ns,load_pf,note";
const SWEEP_HEADER: &str = "cell,kit_cell,corner,pin,edge,slew_ns,load_pf,cell_delay_ps,kit_delay_ps";

/// Steps from a 0.0966 ns ramp towards the kit cell's own output slew at a fan-out of four.
const FAN_OUT_STEPS: usize = 3;
const FAN_OUT: f64 = 4.0;

/// One figure of a cell and its kit cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub kit_cell: String,
    pub corner: String,
    pub figure: String,
    pub unit: &'static str,
    pub cell_value: f64,
    /// none where the kit cell has no such figure
    pub kit_value: Option<f64>,
    pub at: Option<(f64, f64)>,
    pub note: String,
}

/// One load of the sweep: both cells' delay of one output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct SweepRow {
    pub cell: String,
    pub kit_cell: String,
    pub corner: String,
    pub pin: String,
    pub edge: &'static str,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub cell_delay_ps: f64,
    pub kit_delay_ps: f64,
}

/// The kit cell's name for each port of the cell.
pub fn kit_port(cell: &Cell, port: &str) -> String {
    cell.kit_pins.get(port).cloned().unwrap_or_else(|| port.to_string())
}

/// The kit cell as its decks see it, with the cell's arcs renamed to its ports. An input that
/// gates only [[device]] entries, such as a trim input, has no kit port, so each arc's kit twin
/// leaves it out of the side state.
pub fn kit_subject(cell: &Cell, ports: Vec<String>) -> Result<(Subject, Vec<Arc>)> {
    let kit = &cell.nearest_kit_cell;
    let device_inputs = cell.device_inputs()?;
    let inputs: Vec<String> =
        cell.inputs.iter().filter(|input| !device_inputs.contains(input)).map(|input| kit_port(cell, input)).collect();
    let output = kit_port(cell, &cell.output);
    for port in inputs.iter().chain([&output]).chain(["VDD".to_string(), "VSS".to_string()].iter()) {
        if !ports.contains(port) {
            bail!(
                "{kit} has no port {port} (its ports are {}); name the kit cell's ports in key kit_pins of {}",
                ports.join(" "),
                cell.source.display()
            );
        }
    }
    if ports.len() != inputs.len() + 3 {
        bail!("{kit} has the ports {}, and {} has {}", ports.join(" "), cell.name, cell.ports().join(" "));
    }
    let renamed = arcs(cell)?
        .into_iter()
        .map(|arc| Arc {
            input: kit_port(cell, &arc.input),
            side: arc
                .side
                .iter()
                .filter(|(name, _)| !device_inputs.contains(name))
                .map(|(name, high)| (kit_port(cell, name), *high))
                .collect(),
            positive: arc.positive,
        })
        .collect();
    Ok((Subject { name: kit.clone(), ports, inputs, output }, renamed))
}

/// The figure a cell exists for.
#[derive(Debug, Clone, PartialEq)]
pub enum Purpose {
    /// a comparison row of that figure, with a note
    Figure(String, String),
    /// the step of an input's delay between every input that gates only a [[device]] low and every
    /// one high, on the output edge that moves more
    Step { input: String, low: String, high: String },
}

/// The figure a cell exists for: the favoured edge of a skew stage, the delay of the input that
/// arrives last, or the delay step that the inputs gating only [[device]] entries make.
pub fn purpose(cell: &Cell) -> Result<Option<Purpose>> {
    let device_inputs = cell.device_inputs()?;
    let first = cell.inputs.iter().find(|input| !device_inputs.contains(input)).context("every input gates only a [[device]]")?;
    Ok(match (cell.skew, &cell.arrival) {
        (Skew::Hi, _) => Some(Purpose::Figure(format!("cell_rise:{first}"), "the favoured rising edge of a HI-skew stage".into())),
        (Skew::Lo, _) => Some(Purpose::Figure(format!("cell_fall:{first}"), "the favoured falling edge of a LO-skew stage".into())),
        (Skew::None, Some(arrival)) => {
            let last = arrival.last().context("key arrival is empty")?;
            let arc = arcs(cell)?.into_iter().find(|arc| arc.input == *last).context("the last input has no arc")?;
            let edge = if arc.positive { "cell_rise" } else { "cell_fall" };
            Some(Purpose::Figure(format!("{edge}:{last}"), format!("{last} rising last")))
        }
        (Skew::None, None) if !device_inputs.is_empty() => {
            let levels = |high: bool| -> Vec<(String, bool)> { device_inputs.iter().map(|input| (input.clone(), high)).collect() };
            Some(Purpose::Step {
                input: first.clone(),
                low: char::condition(&levels(false)),
                high: char::condition(&levels(true)),
            })
        }
        (Skew::None, None) => None,
    })
}

/// The purpose row of a cell from its other rows at one corner.
fn purpose_row(purpose: &Purpose, rows: &[Row]) -> Result<Row> {
    let find = |figure: &str| rows.iter().find(|row| row.figure == figure).cloned().with_context(|| format!("no figure {figure}"));
    match purpose {
        Purpose::Figure(figure, note) => Ok(Row { figure: "purpose".into(), note: format!("{figure}, {note}"), ..find(figure)? }),
        Purpose::Step { input, low, high } => {
            let step = |edge: &str| -> Result<(f64, Row)> {
                let from = find(&format!("{edge}:{input} when {low}"))?;
                let to = find(&format!("{edge}:{input} when {high}"))?;
                Ok((to.cell_value - from.cell_value, from))
            };
            let (rise, rise_from) = step("cell_rise")?;
            let (fall, fall_from) = step("cell_fall")?;
            let (edge, value, from) = if rise.abs() >= fall.abs() { ("cell_rise", rise, rise_from) } else { ("cell_fall", fall, fall_from) };
            Ok(Row {
                figure: "purpose".into(),
                cell_value: value,
                kit_value: None,
                note: format!(
                    "{edge}:{input} when {high} minus when {low}, the step of the edge that moves more, {} % of {} ps",
                    number(100.0 * value / from.cell_value),
                    number(from.cell_value)
                ),
                ..from
            })
        }
    }
}

/// Width and height of a kit cell from the kit's LEF.
pub fn kit_size(kit: &str) -> Result<(f64, f64)> {
    let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set, so the kit's LEF is missing")?;
    let path = Path::new(&pdk_root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the kit's LEF {}", path.display()))?;
    macro_size(&text, kit).with_context(|| format!("in the kit's LEF {}", path.display()))
}

fn macro_size(lef: &str, name: &str) -> Result<(f64, f64)> {
    let start = lef
        .lines()
        .position(|line| line.split_whitespace().collect::<Vec<_>>() == ["MACRO", name])
        .with_context(|| format!("{name} is not a cell of the kit"))?;
    let body: Vec<&str> = lef.lines().skip(start).take_while(|line| line.trim() != format!("END {name}")).collect();
    lef_size(&body.join("\n"))
}

/// Extracts the kit cell with `signoff extract`, as the library's cells are extracted.
fn extract_kit(root: &Path, build: &Path, kit: &str) -> Result<PathBuf> {
    let netlist = root.join(build).join(format!("extracted/{kit}.spice"));
    if netlist.exists() {
        std::fs::remove_file(&netlist).with_context(|| format!("cannot remove the old {}", netlist.display()))?;
    }
    let output = Command::new("signoff")
        .args(["extract", KIT_CONFIG, kit])
        .current_dir(root)
        .output()
        .context("signoff is missing: cannot start signoff extract")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let failed = log.lines().find(|line| line.starts_with("FAIL") || line.starts_with("SIGNOFF ERROR"));
    if !output.status.success() || failed.is_some() || !netlist.is_file() {
        bail!(
            "signoff extract {KIT_CONFIG} {kit} wrote no {}: {}",
            netlist.display(),
            failed.unwrap_or(log.trim())
        );
    }
    Ok(netlist)
}

/// Figures of one simulated cell at one slew and load, and its load sweep.
struct Measured {
    /// for each arc: the point at the compared slew and load, then the sweep
    arcs: Vec<(Point, Vec<Point>)>,
    leakage_pw: Vec<f64>,
}

struct Job<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    netlist: PathBuf,
    kit: Subject,
    kit_arcs: Vec<Arc>,
    kit_netlist: PathBuf,
    folder: PathBuf,
}

fn run_one(folder: &Path, deck: &str, spiceinit: &Path) -> Result<String> {
    run_ngspice(folder, "deck.sp", deck, spiceinit).map_err(|error| anyhow!("{}: {error:#}", folder.join("deck.sp").display()))
}

fn single_point(folder: &Path, deck: &str, spiceinit: &Path) -> Result<Point> {
    let log = run_one(folder, deck, spiceinit)?;
    let grid = read_points(&log, 1, 1).with_context(|| folder.join("deck.sp").display().to_string())?;
    Ok(grid[0][0])
}

/// The kit cell's slew and load at a fan-out of four: four times the charge over swing of its
/// first arc's input, and the mean of its two output slews when driven by a ramp of that slew.
fn fan_out_point(job: &Job, spiceinit: &Path) -> Result<(f64, f64)> {
    let arc = &job.kit_arcs[0];
    let folder = job.folder.join("fan_out");
    let deck = char::arc_deck(&job.kit, job.corner, &job.kit_netlist, arc, &[CAP_SLEW_NS], &[CAP_LOAD_PF]);
    let point = single_point(&folder.join("capacitance"), &deck, spiceinit)?;
    let capacitance_pf = (point.input_charge[0].abs() + point.input_charge[1].abs()) / 2.0 / job.corner.vdd * 1e12;
    let load = significant(FAN_OUT * capacitance_pf);
    let mut slew = CAP_SLEW_NS;
    for step in 0..FAN_OUT_STEPS {
        let deck = char::arc_deck(&job.kit, job.corner, &job.kit_netlist, arc, &[slew], &[load]);
        let point = single_point(&folder.join(format!("step{step}")), &deck, spiceinit)?;
        slew = significant((point.slew[0] + point.slew[1]) / 2.0 * 1e9);
    }
    Ok((slew, load))
}

/// A value rounded to the six significant digits that the CSV files print.
fn significant(value: f64) -> f64 {
    number(value).parse().expect("number() prints a number")
}

fn measure(subject: &Subject, arcs: &[Arc], corner: &Corner, netlist: &Path, folder: &Path, at: (f64, f64), spiceinit: &Path) -> Result<Measured> {
    let mut loads = vec![at.1];
    loads.extend(LOADS_PF);
    let mut measured = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        let deck = char::arc_deck(subject, corner, netlist, arc, &[at.0], &loads);
        let run = folder.join(format!("arc{index}"));
        let log = run_one(&run, &deck, spiceinit)?;
        let mut grid = read_points(&log, 1, loads.len()).with_context(|| run.join("deck.sp").display().to_string())?;
        let row = grid.remove(0);
        for (point, load) in row.iter().zip(&loads) {
            let edges = if arc.positive { [corner.vdd, 0.0] } else { [0.0, corner.vdd] };
            for edge in 0..2 {
                if (point.settled[edge] - edges[edge]).abs() > SETTLED * corner.vdd {
                    bail!("{}: the output of {} did not settle at load {load} pF", run.join("deck.sp").display(), subject.name);
                }
            }
        }
        measured.push((row[0], row[1..].to_vec()));
    }
    let run = folder.join("leakage");
    let log = run_one(&run, &char::leakage_deck(subject, corner, netlist), spiceinit)?;
    let leakage = read_states(&log, 1 << subject.inputs.len()).with_context(|| run.join("deck.sp").display().to_string())?;
    Ok(Measured { arcs: measured, leakage_pw: leakage.iter().map(|watts| watts * 1e12).collect() })
}

/// The kit cell's state for a state of the cell: the same levels without the inputs that have no kit port.
fn kit_state(cell: &Cell, device_inputs: &[String], row: usize) -> usize {
    cell.inputs
        .iter()
        .enumerate()
        .filter(|(_, name)| !device_inputs.contains(name))
        .enumerate()
        .map(|(kit_bit, (bit, _))| (row >> bit & 1) << kit_bit)
        .sum()
}

/// Delays and slews of a point by output edge, in ps: (rise delay, fall delay, rise slew, fall slew).
fn by_edge(point: &Point, positive: bool) -> [f64; 4] {
    let (rise, fall) = if positive { (0, 1) } else { (1, 0) };
    [point.delay[rise] * 1e12, point.delay[fall] * 1e12, point.slew[rise] * 1e12, point.slew[fall] * 1e12]
}

/// The slower of two edges' delays.
pub fn slower(rise: f64, fall: f64) -> f64 {
    rise.max(fall)
}

fn compare_corner(job: &Job, spiceinit: &Path, areas: ((f64, f64), (f64, f64))) -> Result<(Vec<Row>, Vec<SweepRow>)> {
    let cell = job.cell;
    let corner = job.corner;
    let at = fan_out_point(job, spiceinit)?;
    let cell_arcs = arcs(cell)?;
    let mine = measure(&Subject::of(cell), &cell_arcs, corner, &job.netlist, &job.folder.join("cell"), at, spiceinit)?;
    let theirs = measure(&job.kit, &job.kit_arcs, corner, &job.kit_netlist, &job.folder.join("kit"), at, spiceinit)?;

    let mut rows = Vec::new();
    let mut row = |figure: String, unit: &'static str, cell_value: f64, kit_value: f64, at: Option<(f64, f64)>, note: String| {
        rows.push(Row {
            cell: cell.name.clone(),
            kit_cell: cell.nearest_kit_cell.clone(),
            corner: corner.name.clone(),
            figure,
            unit,
            cell_value,
            kit_value: Some(kit_value),
            at,
            note,
        });
    };
    let ((width, height), (kit_width, kit_height)) = areas;
    row("area".into(), "um2", width * height, kit_width * kit_height, None, String::new());
    row("width_sites".into(), "sites", (width / 0.48).round(), (kit_width / 0.48).round(), None, String::new());

    let mut sweep = Vec::new();
    let mut seen = Vec::new();
    let device_inputs = cell.device_inputs()?;
    for (index, arc) in cell_arcs.iter().enumerate() {
        // an input with several side states is compared in its first, and in each state of the
        // inputs that have no kit port, which the figure's name gives
        let levels: Vec<(String, bool)> = arc.side.iter().filter(|(name, _)| device_inputs.contains(name)).cloned().collect();
        if seen.contains(&(&arc.input, levels.clone())) {
            continue;
        }
        seen.push((&arc.input, levels.clone()));
        let pin = &if levels.is_empty() { arc.input.clone() } else { format!("{} when {}", arc.input, char::condition(&levels)) };
        let (point, points) = &mine.arcs[index];
        let (kit_point, kit_points) = &theirs.arcs[index];
        let capacitance = |point: &Point| (point.input_charge[0].abs() + point.input_charge[1].abs()) / 2.0 / corner.vdd * 1e15;
        row(format!("capacitance:{pin}"), "fF", capacitance(point), capacitance(kit_point), Some(at), String::new());
        let edges = by_edge(point, arc.positive);
        let kit_edges = by_edge(kit_point, arc.positive);
        for (k, name) in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"].iter().enumerate() {
            row(format!("{name}:{pin}"), "ps", edges[k], kit_edges[k], Some(at), String::new());
        }
        row(
            format!("delay:{pin}"),
            "ps",
            slower(edges[0], edges[1]),
            slower(kit_edges[0], kit_edges[1]),
            Some(at),
            "the slower output edge".into(),
        );
        let energy = |point: &Point| -(point.supply_charge[0] + point.supply_charge[1]) * corner.vdd * 1e15;
        row(format!("energy:{pin}"), "fJ", energy(point), energy(kit_point), Some(at), "supply energy of one cycle".into());
        for ((point, kit_point), &load) in points.iter().zip(kit_points).zip(LOADS_PF.iter()) {
            let edges = by_edge(point, arc.positive);
            let kit_edges = by_edge(kit_point, arc.positive);
            for (k, edge) in ["rise", "fall"].into_iter().enumerate() {
                sweep.push(SweepRow {
                    cell: cell.name.clone(),
                    kit_cell: cell.nearest_kit_cell.clone(),
                    corner: corner.name.clone(),
                    pin: pin.clone(),
                    edge,
                    slew_ns: at.0,
                    load_pf: load,
                    cell_delay_ps: edges[k],
                    kit_delay_ps: kit_edges[k],
                });
            }
        }
    }

    for (k, (_, when)) in char::states(cell).iter().enumerate() {
        let kit_state = kit_state(cell, &device_inputs, k);
        row(format!("leakage:{when}"), "pW", mine.leakage_pw[k], theirs.leakage_pw[kit_state], None, String::new());
    }
    let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
    row("leakage".into(), "pW", mean(&mine.leakage_pw), mean(&theirs.leakage_pw), None, "mean of the states".into());

    if let Some(purpose) = purpose(cell)? {
        let found = purpose_row(&purpose, &rows)?;
        rows.push(found);
    }
    Ok((rows, sweep))
}

/// Compares each cell with its nearest kit cell at every corner, and writes both CSV files,
/// keeping the rows of other cells.
pub fn compare(root: &Path, build: &Path, cells: &[Cell], corners: &[Corner], date: &str) -> Result<()> {
    let spiceinit = kit_spiceinit().context("geslice compare cannot run")?;
    let mut jobs_list = Vec::new();
    let mut areas = Vec::new();
    for cell in cells {
        let kit = &cell.nearest_kit_cell;
        let kit_area = kit_size(kit).with_context(|| format!("{}: key nearest_kit_cell", cell.name))?;
        let lef = root.join(build).join(format!("lef/{}.lef", cell.name));
        let text = std::fs::read_to_string(&lef).with_context(|| format!("cannot read {} (run geslice draw {})", lef.display(), cell.name))?;
        let area = lef_size(&text).with_context(|| format!("in {}", lef.display()))?;
        areas.push((cell.name.clone(), (area, kit_area)));

        let netlist = root.join(build).join(format!("extracted/{}.spice", cell.name));
        if !netlist.is_file() {
            bail!("{}: there is no extracted netlist {} (run signoff extract signoff/geslice.toml)", cell.name, netlist.display());
        }
        let kit_netlist = extract_kit(root, build, kit)?;
        let (subject, kit_arcs) = kit_subject(cell, char::netlist_ports(kit, &kit_netlist)?)?;
        for corner in corners {
            jobs_list.push(Job {
                cell,
                corner,
                netlist: std::fs::canonicalize(&netlist)?,
                kit: subject.clone(),
                kit_arcs: kit_arcs.clone(),
                kit_netlist: std::fs::canonicalize(&kit_netlist)?,
                folder: root.join(build).join(format!("compare/{}/{}", corner.name, cell.name)),
            });
        }
    }

    let results = pool(&jobs_list, jobs()?, |job| {
        let area = areas.iter().find(|(name, _)| *name == job.cell.name).map(|(_, area)| *area).expect("every cell has its areas");
        compare_corner(job, &spiceinit, area).with_context(|| format!("{} at {}", job.cell.name, job.corner.name))
    });
    let mut rows = Vec::new();
    let mut sweep = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok((more, more_sweep)) => {
                rows.extend(more);
                sweep.extend(more_sweep);
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} comparisons failed, {COMPARE_CSV} is left as it was:\n  {}", failures.len(), jobs_list.len(), failures.join("\n  "));
    }

    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    let compare_path = root.join(COMPARE_CSV);
    let sweep_path = root.join(SWEEP_CSV);
    let kept = kept_lines(&compare_path, COMPARE_HEADER, &names)?;
    let kept_sweep = kept_lines(&sweep_path, SWEEP_HEADER, &names)?;
    let compare_text = csv(COMPARE_HEADER, kept, rows.iter().map(|row| compare_line(row, date)));
    let sweep_text = csv(SWEEP_HEADER, kept_sweep, sweep.iter().map(sweep_line));
    crate::files::write_atomic(&compare_path, &compare_text)?;
    crate::files::write_atomic(&sweep_path, &sweep_text)
}

fn csv(header: &str, kept: Vec<String>, new: impl Iterator<Item = String>) -> String {
    let lines: Vec<String> = kept.into_iter().chain(new).collect();
    let mut out = String::from("# Generated by geslice compare; regenerate with make compare\n");
    let _ = writeln!(out, "{header}");
    for line in lines {
        let _ = writeln!(out, "{line}");
    }
    out
}

fn compare_line(row: &Row, date: &str) -> String {
    let (slew, load) = row.at.map_or((String::new(), String::new()), |(slew, load)| (number(slew), number(load)));
    format!(
        "{date},{},{},{},{},{},{},{},{},{slew},{load},{}",
        row.cell,
        row.kit_cell,
        row.corner,
        row.figure,
        row.unit,
        number(row.cell_value),
        row.kit_value.map_or(String::new(), number),
        row.kit_value.map_or(String::new(), |kit| number(row.cell_value / kit)),
        row.note.replace(',', ";")
    )
}

fn sweep_line(row: &SweepRow) -> String {
    format!(
        "{},{},{},{},{},{},{},{},{}",
        row.cell,
        row.kit_cell,
        row.corner,
        row.pin,
        row.edge,
        number(row.slew_ns),
        number(row.load_pf),
        number(row.cell_delay_ps),
        number(row.kit_delay_ps)
    )
}

/// The lines of an existing CSV file that belong to other cells. The file must carry the
/// expected header, and every line its columns.
fn kept_lines(path: &Path, header: &str, replaced: &[&str]) -> Result<Vec<String>> {
    let Ok(text) = std::fs::read_to_string(path) else { return Ok(Vec::new()) };
    let mut lines = text.lines().filter(|line| !line.starts_with('#'));
    if lines.next() != Some(header) {
        bail!("{} does not start with the header {header}", path.display());
    }
    let columns = header.split(',').count();
    let mut kept = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns {
            bail!("{}: the line {line:?} has {} columns, not {columns}", path.display(), fields.len());
        }
        let cell = if header.starts_with("date,") { fields[1] } else { fields[0] };
        if !replaced.contains(&cell) {
            kept.push(line.to_string());
        }
    }
    Ok(kept)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = include_str!("../cells/gs_nand2rst_1.toml");
    const HI: &str = include_str!("../cells/gs_invhs_1.toml");
    const LO: &str = include_str!("../cells/gs_invls_1.toml");

    fn ports(list: &str) -> Vec<String> {
        list.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn kit_arcs_take_the_kit_pin_names() {
        let cell = Cell::parse(NAND).unwrap();
        let (subject, arcs) = kit_subject(&cell, ports("Y A B VDD VSS")).unwrap();
        assert_eq!(subject.inputs, ["A", "B"]);
        assert_eq!(subject.ports, ["Y", "A", "B", "VDD", "VSS"]);
        assert_eq!(arcs[0], Arc { input: "A".into(), side: vec![("B".into(), true)], positive: false });
        assert_eq!(arcs[1].input, "B");
    }

    #[test]
    fn a_kit_cell_without_the_mapped_port_is_refused() {
        let cell = Cell::parse(NAND).unwrap();
        let error = kit_subject(&cell, ports("Y A RESET_B VDD VSS")).unwrap_err();
        assert!(format!("{error:#}").contains("sg13g2_nand2_1 has no port B"), "{error:#}");
        let error = kit_subject(&cell, ports("Y A B C VDD VSS")).unwrap_err();
        assert!(format!("{error:#}").contains("has the ports Y A B C VDD VSS"), "{error:#}");
    }

    #[test]
    fn each_cell_names_its_purpose() {
        let figure = |source: &str| match purpose(&Cell::parse(source).unwrap()).unwrap() {
            Some(Purpose::Figure(figure, _)) => figure,
            other => panic!("{other:?}"),
        };
        assert_eq!([HI, LO, NAND].map(figure), ["cell_rise:A", "cell_fall:A", "cell_fall:A"]);
        let plain = NAND.replace("arrival = [\"RESET_B\", \"A\"]\n", "").replace("asym = \"A=3/2\"\n", "");
        assert_eq!(purpose(&Cell::parse(&plain).unwrap()).unwrap(), None);
        let reversed = NAND.replace("arrival = [\"RESET_B\", \"A\"]", "arrival = [\"A\", \"RESET_B\"]").replace("asym = \"A=3/2\"\n", "");
        assert_eq!(figure(&reversed), "cell_fall:RESET_B");
    }

    #[test]
    fn trim_stage_is_compared_with_the_inverter_in_each_trim_state() {
        let cell = Cell::parse(include_str!("../cells/gs_dcotrim_1.toml")).unwrap();
        let (subject, kit_arcs) = kit_subject(&cell, ports("Y A VDD VSS")).unwrap();
        assert_eq!(subject.inputs, ["A"]);
        let plain = Arc { input: "A".into(), side: vec![], positive: false };
        assert_eq!(kit_arcs, [plain.clone(), plain]);
        assert_eq!(
            purpose(&cell).unwrap().unwrap(),
            Purpose::Step { input: "A".into(), low: "!TRIM".into(), high: "TRIM".into() }
        );

        // the cell's states !A&!TRIM, A&!TRIM, !A&TRIM and A&TRIM against the inverter's !A and A
        let device_inputs = cell.device_inputs().unwrap();
        assert_eq!((0..4).map(|row| kit_state(&cell, &device_inputs, row)).collect::<Vec<_>>(), [0, 1, 0, 1]);
        let error = kit_subject(&cell, ports("Y A TRIM VDD VSS")).unwrap_err();
        assert!(format!("{error:#}").contains("has the ports Y A TRIM VDD VSS"), "{error:#}");
    }

    fn step_rows(rise: (f64, f64), fall: (f64, f64)) -> Vec<Row> {
        let row = |figure: &str, value: f64| Row {
            cell: "gs_dcotrim_1".into(),
            kit_cell: "sg13g2_inv_1".into(),
            corner: "typ_1p20V_27C".into(),
            figure: figure.into(),
            unit: "ps",
            cell_value: value,
            kit_value: Some(60.0),
            at: Some((0.05, 0.0124)),
            note: String::new(),
        };
        vec![
            row("cell_rise:A when !TRIM", rise.0),
            row("cell_fall:A when !TRIM", fall.0),
            row("cell_rise:A when TRIM", rise.1),
            row("cell_fall:A when TRIM", fall.1),
        ]
    }

    #[test]
    fn the_trim_purpose_is_the_step_of_the_edge_that_moves_more() {
        let step = Purpose::Step { input: "A".into(), low: "!TRIM".into(), high: "TRIM".into() };
        let found = purpose_row(&step, &step_rows((60.0, 63.0), (66.0, 66.2))).unwrap();
        assert_eq!((found.figure.as_str(), found.cell_value, found.kit_value), ("purpose", 3.0, None));
        assert!(found.note.starts_with("cell_rise:A when TRIM minus when !TRIM"), "{}", found.note);
        assert!(found.note.ends_with("5 % of 60 ps"), "{}", found.note);

        // the same edges exchanged
        let found = purpose_row(&step, &step_rows((66.0, 66.2), (60.0, 63.0))).unwrap();
        assert!(found.note.starts_with("cell_fall:A"), "{}", found.note);
        assert_eq!(found.cell_value, 3.0);
        assert_eq!(compare_line(&found, "d").split(',').skip(6).take(3).collect::<Vec<_>>(), ["3", "", ""]);

        let mut missing = step_rows((60.0, 63.0), (66.0, 66.2));
        missing.remove(3);
        assert!(format!("{:#}", purpose_row(&step, &missing).unwrap_err()).contains("no figure cell_fall:A when TRIM"));
    }

    #[test]
    fn the_slower_edge_is_taken_in_either_order() {
        assert_eq!(slower(30.0, 45.0), 45.0);
        assert_eq!(slower(45.0, 30.0), 45.0);
    }

    #[test]
    fn kit_cells_are_found_in_the_kit_lef() {
        let lef = "MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\nMACRO sg13g2_inv_16\n  SIZE 9.6 BY 3.78 ;\nEND sg13g2_inv_16\n";
        assert_eq!(macro_size(lef, "sg13g2_inv_16").unwrap(), (9.6, 3.78));
        assert_eq!(macro_size(lef, "sg13g2_inv_1").unwrap(), (1.44, 3.78));
        assert!(format!("{:#}", macro_size(lef, "nokit_inv_1").unwrap_err()).contains("nokit_inv_1 is not a cell of the kit"));
        assert!(format!("{:#}", kit_size("nokit_inv_1").unwrap_err()).contains("nokit_inv_1 is not a cell of the kit"));
        assert_eq!(kit_size("sg13g2_nand2_1").unwrap(), (1.92, 3.78));
    }

    #[test]
    fn rows_print_their_ratio_and_entry() {
        let row = Row {
            cell: "gs_invhs_1".into(),
            kit_cell: "sg13g2_inv_1".into(),
            corner: "typ_1p20V_27C".into(),
            figure: "cell_rise:A".into(),
            unit: "ps",
            cell_value: 30.0,
            kit_value: Some(40.0),
            at: Some((0.0512, 0.0115)),
            note: "a, b".into(),
        };
        assert_eq!(
            compare_line(&row, "2026-12-20"),
            "2026-12-20,gs_invhs_1,sg13g2_inv_1,typ_1p20V_27C,cell_rise:A,ps,30,40,0.75,0.0512,0.0115,a; b"
        );
        assert_eq!(compare_line(&Row { at: None, ..row }, "d").split(',').nth(9), Some(""));
    }

    #[test]
    fn other_cells_rows_are_kept_and_a_garbled_file_is_refused() {
        let folder = std::env::temp_dir().join(format!("geslice-compare-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("compare.csv");
        assert!(kept_lines(&path, COMPARE_HEADER, &["gs_invhs_1"]).unwrap().is_empty());
        let text = format!(
            "# generated\n{COMPARE_HEADER}\nd,gs_invhs_1,k,c,area,um2,1,1,1,,,\nd,gs_nand2rst_1,k,c,area,um2,1,1,1,,,\n"
        );
        std::fs::write(&path, &text).unwrap();
        assert_eq!(kept_lines(&path, COMPARE_HEADER, &["gs_invhs_1"]).unwrap(), ["d,gs_nand2rst_1,k,c,area,um2,1,1,1,,,"]);
        std::fs::write(&path, text.replace("um2,1,1,1,,,\nd,gs_nand", "um2,1,1,1,,\nd,gs_nand")).unwrap();
        assert!(format!("{:#}", kept_lines(&path, COMPARE_HEADER, &[]).unwrap_err()).contains("columns"));
        std::fs::write(&path, "cell,figure\n").unwrap();
        assert!(format!("{:#}", kept_lines(&path, COMPARE_HEADER, &[]).unwrap_err()).contains("header"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
