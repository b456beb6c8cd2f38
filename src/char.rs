use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cell::Cell;
use crate::gate::{parse_function, Network};
use crate::ngspice::{jobs, kit_spiceinit, pool, run_ngspice};

/// The kit's index grid: input slew from 20 to 80 % in ns, and output load in pF.
pub const SLEWS_NS: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
pub const LOADS_PF: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];

/// The kit's default_max_transition, the same at every corner.
pub const MAX_TRANSITION_NS: f64 = 2.5074;

/// A segment's midpoint becomes an index point where linear interpolation misses it by more.
pub const BEND_TOLERANCE: f64 = 0.02;

/// Input slew and load at which pin capacitance is taken.
pub const CAP_SLEW_NS: f64 = 0.0966;
pub const CAP_LOAD_PF: f64 = 0.0234;

/// The output must end each edge's window within this share of the swing from its rail.
pub const SETTLED: f64 = 0.01;

/// A 20 to 80 % slew is 0.6 of a straight ramp from rail to rail.
const RAMP_SHARE: f64 = 0.6;

const FIRST_EDGE_NS: f64 = 0.1;

/// One corner of the locked specification.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The corners of `signoff/geslice.limits.toml`, in its order.
pub fn corners(root: &Path) -> Result<Vec<Corner>> {
    let path = root.join("signoff/geslice.limits.toml");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_corners(&text).with_context(|| format!("in {}", path.display()))
}

fn parse_corners(text: &str) -> Result<Vec<Corner>> {
    let table: toml::Table = toml::from_str(text)?;
    let list = table.get("corner").and_then(toml::Value::as_array).context("no [[corner]] entries")?;
    let number = |entry: &toml::Value, key: &str| -> Result<f64> {
        match entry.get(key) {
            Some(toml::Value::Float(value)) => Ok(*value),
            Some(toml::Value::Integer(value)) => Ok(*value as f64),
            _ => bail!("a [[corner]] has no number {key}"),
        }
    };
    let text_of = |entry: &toml::Value, key: &str| -> Result<String> {
        entry.get(key).and_then(toml::Value::as_str).map(str::to_string).with_context(|| format!("a [[corner]] has no {key}"))
    };
    list.iter()
        .map(|entry| {
            Ok(Corner {
                name: text_of(entry, "name")?,
                process: text_of(entry, "process")?,
                vdd: number(entry, "vdd")?,
                temp: number(entry, "temp")?,
            })
        })
        .collect()
}

/// One timing arc: an input, the levels of the other inputs, and whether the output follows.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Arc {
    pub input: String,
    pub side: Vec<(String, bool)>,
    pub positive: bool,
}

impl Arc {
    /// The side state as a Liberty condition, such as `RESET_B&!B`.
    pub fn condition(&self) -> String {
        condition(&self.side)
    }
}

/// Levels of inputs as a Liberty condition, such as `RESET_B&!B`.
pub fn condition(levels: &[(String, bool)]) -> String {
    let terms: Vec<String> = levels.iter().map(|(name, high)| if *high { name.clone() } else { format!("!{name}") }).collect();
    terms.join("&")
}

/// Every state of the inputs other than `input`, in the order of the truth table.
pub fn side_states(inputs: &[String], input: &str) -> Vec<Vec<(String, bool)>> {
    let others: Vec<&String> = inputs.iter().filter(|name| *name != input).collect();
    (0u32..(1 << others.len()))
        .map(|row| others.iter().enumerate().map(|(bit, name)| ((*name).clone(), row >> bit & 1 == 1)).collect())
        .collect()
}

fn output_high(function: &Network, inputs: &[String], row: u32) -> bool {
    let high = |name: &str| inputs.iter().position(|input| input == name).is_some_and(|bit| row >> bit & 1 == 1);
    !function.conducts(&high)
}

/// Every arc of a cell: each input with each side state in which it switches the output.
pub fn arcs(cell: &Cell) -> Result<Vec<Arc>> {
    let function = parse_function(cell.function()?).with_context(|| format!("{}: key function", cell.name))?;
    let mut found = Vec::new();
    for (bit, input) in cell.inputs.iter().enumerate() {
        for row in 0u32..(1 << cell.inputs.len()) {
            if row >> bit & 1 == 1 {
                continue;
            }
            let low = output_high(&function, &cell.inputs, row);
            let high = output_high(&function, &cell.inputs, row | 1 << bit);
            if low == high {
                continue;
            }
            let side = cell
                .inputs
                .iter()
                .enumerate()
                .filter(|(other, _)| *other != bit)
                .map(|(other, name)| (name.clone(), row >> other & 1 == 1))
                .collect();
            found.push(Arc { input: input.clone(), side, positive: high });
        }
    }
    // an input that gates only [[device]] entries, such as a trim input, has a deck of its own
    let device_inputs = cell.device_inputs()?;
    for input in &cell.inputs {
        if !found.iter().any(|arc| arc.input == *input) && !device_inputs.contains(input) {
            bail!("{}: input {input} switches the output in no state, so it has no arc", cell.name);
        }
    }
    Ok(found)
}

/// The states of every input with their Liberty condition, such as `A&!RESET_B`.
pub fn states(cell: &Cell) -> Vec<(u32, String)> {
    (0u32..(1 << cell.inputs.len()))
        .map(|row| {
            let terms: Vec<String> = cell
                .inputs
                .iter()
                .enumerate()
                .map(|(bit, name)| if row >> bit & 1 == 1 { name.clone() } else { format!("!{name}") })
                .collect();
            (row, terms.join("&"))
        })
        .collect()
}

/// The kit's grid with the midpoint of every segment between its points.
pub fn fine(grid: &[f64]) -> Vec<f64> {
    let mut out = Vec::with_capacity(2 * grid.len() - 1);
    for pair in grid.windows(2) {
        out.push(pair[0]);
        out.push(round6((pair[0] + pair[1]) / 2.0));
    }
    out.extend(grid.last());
    out
}

fn round6(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// Figures of one simulated point of an arc, both input edges, in seconds, joules and coulombs.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Point {
    /// input rising, then falling
    pub delay: [f64; 2],
    pub slew: [f64; 2],
    pub supply_charge: [f64; 2],
    pub input_charge: [f64; 2],
    pub settled: [f64; 2],
}

/// The tables of one arc over the fine grid, in Liberty's units (ns, pJ).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Tables {
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_power: Vec<Vec<f64>>,
    pub fall_power: Vec<Vec<f64>>,
}

impl Tables {
    fn timing(&self) -> [&Vec<Vec<f64>>; 4] {
        [&self.cell_rise, &self.cell_fall, &self.rise_transition, &self.fall_transition]
    }

    /// The tables cut to some rows and columns of the fine grid.
    fn select(&self, rows: &[usize], columns: &[usize]) -> Tables {
        let cut = |table: &Vec<Vec<f64>>| -> Vec<Vec<f64>> {
            rows.iter().map(|&row| columns.iter().map(|&column| table[row][column]).collect()).collect()
        };
        Tables {
            cell_rise: cut(&self.cell_rise),
            cell_fall: cut(&self.cell_fall),
            rise_transition: cut(&self.rise_transition),
            fall_transition: cut(&self.fall_transition),
            rise_power: cut(&self.rise_power),
            fall_power: cut(&self.fall_power),
        }
    }
}

/// One arc as characterised: its index, tables and the input's capacitance.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ArcResult {
    pub arc: Arc,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub tables: Tables,
    /// charge over swing of the input's rising and falling edge, pF
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_capacitance: f64,
}

/// An input that switches no output, in one state of the other inputs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinState {
    pub side: Vec<(String, bool)>,
    /// charge over swing of the input's rising and falling edge, pF
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// supply energy of each input edge less leakage, pJ
    pub rise_energy: f64,
    pub fall_energy: f64,
}

/// An input that switches no output, such as a trim input, in every state of the other inputs.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinResult {
    pub input: String,
    pub states: Vec<PinState>,
}

/// What `geslice char` writes for one cell at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: Corner,
    pub netlist: String,
    /// pW, for each state in the order of `states`
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcResult>,
    #[serde(default)]
    pub pins: Vec<PinResult>,
}

/// One ngspice run: the leakage of every state, one arc over the fine grid, or an input that
/// switches no output.
#[derive(Debug, Clone)]
enum Job {
    Leakage,
    Arc(Arc),
    Pin(String),
}

struct Run<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    job: Job,
    folder: PathBuf,
}

/// A cell as its decks see it: the subcircuit's name and ports in order, its inputs and output.
#[derive(Debug, Clone, PartialEq)]
pub struct Subject {
    pub name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub output: String,
}

impl Subject {
    pub fn of(cell: &Cell) -> Subject {
        Subject { name: cell.name.clone(), ports: cell.ports(), inputs: cell.inputs.clone(), output: cell.output.clone() }
    }
}

fn node(port: &str) -> String {
    match port {
        "VDD" => "vdd".to_string(),
        "VSS" => "vss".to_string(),
        _ => format!("n_{port}"),
    }
}

fn deck_head(title: &str, cell: &Subject, corner: &Corner, netlist: &Path) -> String {
    let ports: Vec<String> = cell.ports.iter().map(|port| node(port)).collect();
    let mut deck = String::new();
    let _ = writeln!(deck, "* {title}, {} ({} {} V {} C)", corner.name, corner.process, corner.vdd, corner.temp);
    let _ = writeln!(deck, "\n.lib cornerMOSlv.lib mos_{}", corner.process);
    let _ = writeln!(deck, ".temp {}", corner.temp);
    let _ = writeln!(deck, ".include {}", netlist.display());
    let _ = writeln!(deck, "\nVvdd vdd 0 {}", corner.vdd);
    let _ = writeln!(deck, "Vvss vss 0 0");
    let _ = writeln!(deck, "xdut {} {}", ports.join(" "), cell.name);
    deck
}

/// The leakage deck: an operating point in every input state, with the power drawn from the
/// supply and from each input held high.
pub fn leakage_deck(cell: &Subject, corner: &Corner, netlist: &Path) -> String {
    let mut deck = deck_head(&format!("{} leakage in every input state", cell.name), cell, corner, netlist);
    for input in &cell.inputs {
        let _ = writeln!(deck, "Vin_{input} {} 0 0", node(input));
    }
    deck.push_str("\n.control\n");
    for row in 0u32..(1 << cell.inputs.len()) {
        // an input held high draws its gate leakage from its driver, as the kit counts it
        let mut power = format!("-vvdd#branch * {}", corner.vdd);
        for (bit, input) in cell.inputs.iter().enumerate() {
            let source = format!("vin_{}", input.to_ascii_lowercase());
            let level = if row >> bit & 1 == 1 { corner.vdd } else { 0.0 };
            let _ = writeln!(deck, "alter @{source}[dc] = {level}");
            if level > 0.0 {
                let _ = write!(power, " - {source}#branch * {level}");
            }
        }
        deck.push_str("op\n");
        let _ = writeln!(deck, "let leakage = {power}");
        let _ = writeln!(deck, "echo state {row} $&leakage");
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

/// Time one edge's window lasts: the ramp, then long enough for the largest load to settle.
pub fn window_s(slew_ns: f64, load_pf: f64) -> f64 {
    (slew_ns / RAMP_SHARE + 0.5 + 40.0 * load_pf) * 1e-9
}

/// The arc deck: every point of a grid of slews and loads, each a transient with one rising and
/// one falling input ramp.
pub fn arc_deck(cell: &Subject, corner: &Corner, netlist: &Path, arc: &Arc, slews: &[f64], loads: &[f64]) -> String {
    let title = format!("{} arc {} to {} with {}", cell.name, arc.input, cell.output, describe_side(arc));
    let mut deck = deck_head(&title, cell, corner, netlist);
    let vdd = corner.vdd;
    let input = node(&arc.input);
    let output = node(&cell.output);
    let _ = writeln!(deck, "Vin {input} 0 pulse(0 {vdd} 1e-10 1e-11 1e-11 1e-9 1e-8)");
    for (name, high) in &arc.side {
        let _ = writeln!(deck, "Vside_{name} {} 0 {}", node(name), if *high { vdd } else { 0.0 });
    }
    let _ = writeln!(deck, "Cload {output} 0 1e-15");

    // the output's edges after the input's rising and falling edge
    let (first, second) = if arc.positive { ("rise", "fall") } else { ("fall", "rise") };
    let (low, high, middle) = (0.2 * vdd, 0.8 * vdd, 0.5 * vdd);
    deck.push_str("\n.control\n");
    for (i, &slew) in slews.iter().enumerate() {
        for (j, &load) in loads.iter().enumerate() {
            let ramp = slew * 1e-9 / RAMP_SHARE;
            let window = window_s(slew, load);
            let start = FIRST_EDGE_NS * 1e-9;
            let middle_time = start + window;
            let stop = start + 2.0 * window;
            let step = (ramp / 20.0).min(window / 400.0);
            let _ = writeln!(deck, "\n* slew {slew} ns, load {load} pF");
            let _ = writeln!(
                deck,
                "alter @vin[pulse] = [ 0 {vdd} {start:e} {ramp:e} {ramp:e} {:e} {:e} ]",
                window - ramp,
                4.0 * stop
            );
            let _ = writeln!(deck, "alter cload = {:e}", load * 1e-12);
            let _ = writeln!(deck, "tran {step:e} {stop:e} 0 {step:e}");
            for (edge, (input_edge, output_edge)) in [("rise", first), ("fall", second)].iter().enumerate() {
                let (from, to) = if edge == 0 { (start, middle_time) } else { (middle_time, stop) };
                let (slew_from, slew_to) = if *output_edge == "rise" { (low, high) } else { (high, low) };
                let _ = writeln!(
                    deck,
                    "meas tran d{edge} trig v({input}) val={middle} {input_edge}=1 targ v({output}) val={middle} {output_edge}=1"
                );
                let _ = writeln!(
                    deck,
                    "meas tran s{edge} trig v({output}) val={slew_from} {output_edge}=1 targ v({output}) val={slew_to} {output_edge}=1"
                );
                let _ = writeln!(deck, "meas tran e{edge} integ i(vvdd) from={from:e} to={to:e}");
                let _ = writeln!(deck, "meas tran q{edge} integ i(vin) from={from:e} to={to:e}");
                let _ = writeln!(deck, "meas tran v{edge} find v({output}) at={:e}", to - step);
            }
            let _ = writeln!(deck, "echo point {i} {j} $&d0 $&s0 $&e0 $&q0 $&v0 $&d1 $&s1 $&e1 $&q1 $&v1");
            deck.push_str("destroy all\n");
        }
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

/// The deck of an input that switches no output: in each state of the other inputs, one
/// transient with a rising and a falling ramp at the slew and load of the pin capacitance.
/// Every state is run, because a pass switch's gate charge follows the level of its drain and
/// source, and the Liberty takes the larger capacitance as for an input with several arcs.
pub fn pin_deck(cell: &Subject, corner: &Corner, netlist: &Path, input: &str) -> String {
    let title = format!("{} pin {input} in every state of the other inputs", cell.name);
    let mut deck = deck_head(&title, cell, corner, netlist);
    let vdd = corner.vdd;
    let ramp = CAP_SLEW_NS * 1e-9 / RAMP_SHARE;
    let window = window_s(CAP_SLEW_NS, CAP_LOAD_PF);
    let start = FIRST_EDGE_NS * 1e-9;
    let middle_time = start + window;
    let stop = start + 2.0 * window;
    let step = (ramp / 20.0).min(window / 400.0);
    let _ = writeln!(
        deck,
        "Vin {} 0 pulse(0 {vdd} {start:e} {ramp:e} {ramp:e} {:e} {:e})",
        node(input),
        window - ramp,
        4.0 * stop
    );
    let sides = side_states(&cell.inputs, input);
    for (name, _) in sides.first().into_iter().flatten() {
        let _ = writeln!(deck, "Vside_{name} {} 0 0", node(name));
    }
    let output = node(&cell.output);
    let _ = writeln!(deck, "Cload {output} 0 {:e}", CAP_LOAD_PF * 1e-12);

    deck.push_str("\n.control\n");
    for (k, side) in sides.iter().enumerate() {
        let _ = writeln!(deck, "\n* {}", if side.is_empty() { "no other inputs".to_string() } else { condition(side) });
        for (name, high) in side {
            let _ = writeln!(deck, "alter @vside_{}[dc] = {}", name.to_ascii_lowercase(), if *high { vdd } else { 0.0 });
        }
        let _ = writeln!(deck, "tran {step:e} {stop:e} 0 {step:e}");
        for (edge, (from, to)) in [(start, middle_time), (middle_time, stop)].into_iter().enumerate() {
            let _ = writeln!(deck, "meas tran q{edge} integ i(vin) from={from:e} to={to:e}");
            let _ = writeln!(deck, "meas tran e{edge} integ i(vvdd) from={from:e} to={to:e}");
            let _ = writeln!(deck, "meas tran v{edge} find v({output}) at={:e}", to - step);
        }
        let _ = writeln!(deck, "echo pin {k} $&q0 $&q1 $&e0 $&e1 $&v0 $&v1");
        deck.push_str("destroy all\n");
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

/// Figures of one state of a pin run, input rising then falling: input and supply charge (C),
/// and the output at the end of each edge's window (V).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinPoint {
    pub input_charge: [f64; 2],
    pub supply_charge: [f64; 2],
    pub settled: [f64; 2],
}

/// Reads the `pin K ...` lines of a pin run, every state once.
pub fn read_pin_points(log: &str, count: usize) -> Result<Vec<PinPoint>> {
    let mut found: Vec<Option<PinPoint>> = vec![None; count];
    for line in log.lines().filter(|line| line.starts_with("pin ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 8 {
            bail!("cannot read the line {line:?}: expected a state and 6 numbers after pin");
        }
        let k = fields[1].parse::<usize>().ok().filter(|k| *k < count);
        let k = k.with_context(|| format!("the line {line:?} names no state of the {count}"))?;
        let value: Vec<f64> = fields[2..]
            .iter()
            .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<_>>()
            .with_context(|| format!("cannot read the line {line:?}: a value is not a number"))?;
        if found[k].is_some() {
            bail!("state {k} was printed twice");
        }
        found[k] = Some(PinPoint {
            input_charge: [value[0], value[1]],
            supply_charge: [value[2], value[3]],
            settled: [value[4], value[5]],
        });
    }
    found.into_iter().enumerate().map(|(k, point)| point.with_context(|| format!("no figures were printed for state {k}"))).collect()
}

/// Charge over swing of an input's rising and falling edge in pF. A driver delivers charge on
/// the rising edge, so ngspice gives it a negative current there.
fn charge_over_swing(charge: [f64; 2], vdd: f64) -> Result<[f64; 2]> {
    let mut out = [0.0; 2];
    for edge in 0..2 {
        let expected_sign = if edge == 0 { -1.0 } else { 1.0 };
        if !(charge[edge] * expected_sign > 0.0) {
            bail!("the input charge of the {} edge is {} C, of the wrong sign", ["rising", "falling"][edge], charge[edge]);
        }
        out[edge] = charge[edge].abs() / vdd * 1e12;
    }
    Ok(out)
}

/// The result of a pin run, with the leakage of every state (W) subtracted from the supply energy.
fn pin_result(cell: &Cell, input: &str, corner: &Corner, points: &[PinPoint], leakage: &[f64]) -> Result<PinResult> {
    let function = parse_function(cell.function()?).with_context(|| format!("{}: key function", cell.name))?;
    let window = window_s(CAP_SLEW_NS, CAP_LOAD_PF);
    let vdd = corner.vdd;
    let mut states = Vec::new();
    for (side, point) in side_states(&cell.inputs, input).into_iter().zip(points) {
        let row = row_of(cell, &side);
        let rail = if output_high(&function, &cell.inputs, row) { vdd } else { 0.0 };
        for edge in 0..2 {
            if (point.settled[edge] - rail).abs() > SETTLED * vdd {
                bail!(
                    "with {} the output reached {:.4} V by the end of the {} edge's window, not within {} % of {rail} V",
                    condition(&side),
                    point.settled[edge],
                    ["rising", "falling"][edge],
                    SETTLED * 100.0
                );
            }
        }
        let [rise_capacitance, fall_capacitance] =
            charge_over_swing(point.input_charge, vdd).with_context(|| format!("with {}", condition(&side)))?;
        let mut high = side.clone();
        high.push((input.to_string(), true));
        let after = [leakage[row_of(cell, &high) as usize], leakage[row as usize]];
        let energy = |edge: usize| (-point.supply_charge[edge] * vdd - after[edge] * window) * 1e12;
        states.push(PinState { side, rise_capacitance, fall_capacitance, rise_energy: energy(0), fall_energy: energy(1) });
    }
    if states.len() != points.len() {
        bail!("{} states were read, and {input} has {} states of the other inputs", points.len(), states.len());
    }
    Ok(PinResult { input: input.to_string(), states })
}

fn describe_side(arc: &Arc) -> String {
    if arc.side.is_empty() {
        "no side inputs".to_string()
    } else {
        arc.side.iter().map(|(name, high)| format!("{name}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
    }
}

/// Reads the `point I J` lines of an arc run into a grid, every point once.
pub fn read_points(log: &str, rows: usize, columns: usize) -> Result<Vec<Vec<Point>>> {
    let mut grid: Vec<Vec<Option<Point>>> = vec![vec![None; columns]; rows];
    for line in log.lines().filter(|line| line.starts_with("point ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != 13 {
            bail!("cannot read the line {line:?}: expected 12 numbers after point");
        }
        let numbers: Vec<f64> = fields[1..]
            .iter()
            .map(|field| field.parse::<f64>().ok().filter(|value| value.is_finite()))
            .collect::<Option<_>>()
            .with_context(|| format!("cannot read the line {line:?}: a value is not a number"))?;
        let (i, j) = (numbers[0] as usize, numbers[1] as usize);
        if numbers[0] != i as f64 || numbers[1] != j as f64 || i >= rows || j >= columns {
            bail!("the line {line:?} names a point outside the {rows} x {columns} grid");
        }
        if grid[i][j].is_some() {
            bail!("point {i} {j} was printed twice");
        }
        let value = &numbers[2..];
        grid[i][j] = Some(Point {
            delay: [value[0], value[5]],
            slew: [value[1], value[6]],
            supply_charge: [value[2], value[7]],
            input_charge: [value[3], value[8]],
            settled: [value[4], value[9]],
        });
    }
    grid.into_iter()
        .enumerate()
        .map(|(i, row)| {
            row.into_iter()
                .enumerate()
                .map(|(j, point)| point.with_context(|| format!("no figures were printed for point {i} {j}")))
                .collect()
        })
        .collect()
}

/// Reads the `state ROW LEAKAGE` lines of the leakage run, in W.
pub fn read_states(log: &str, count: usize) -> Result<Vec<f64>> {
    let mut values = vec![None; count];
    for line in log.lines().filter(|line| line.starts_with("state ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let parsed = match fields.as_slice() {
            [_, row, value] => row.parse::<usize>().ok().zip(value.parse::<f64>().ok()),
            _ => None,
        };
        let (row, value) = parsed.with_context(|| format!("cannot read the line {line:?}"))?;
        if row >= count {
            bail!("the line {line:?} names a state past the last of {count}");
        }
        if values[row].is_some() {
            bail!("state {row} was printed twice");
        }
        if !(value.is_finite() && value > 0.0) {
            bail!("state {row} leaks {value} W, which is not a finite positive power");
        }
        values[row] = Some(value);
    }
    values.into_iter().enumerate().map(|(row, value)| value.with_context(|| format!("no leakage was printed for state {row}"))).collect()
}

/// The tables of an arc from its points, with the leakage of the states after each input edge
/// (W) subtracted from the supply energy.
fn arc_tables(arc: &Arc, corner: &Corner, points: &[Vec<Point>], leakage_after: [f64; 2]) -> Result<Tables> {
    let (rows, columns) = (points.len(), points[0].len());
    let slews = fine(&SLEWS_NS);
    let loads = fine(&LOADS_PF);
    let mut out = Tables {
        cell_rise: vec![vec![0.0; columns]; rows],
        cell_fall: vec![vec![0.0; columns]; rows],
        rise_transition: vec![vec![0.0; columns]; rows],
        fall_transition: vec![vec![0.0; columns]; rows],
        rise_power: vec![vec![0.0; columns]; rows],
        fall_power: vec![vec![0.0; columns]; rows],
    };
    let vdd = corner.vdd;
    for i in 0..rows {
        for j in 0..columns {
            let point = &points[i][j];
            let window = window_s(slews[i], loads[j]);
            for edge in 0..2 {
                let rising = (edge == 0) == arc.positive;
                let rail = if rising { vdd } else { 0.0 };
                if (point.settled[edge] - rail).abs() > SETTLED * vdd {
                    bail!(
                        "at slew {} ns and load {} pF the output reached {:.4} V by the end of its window, not within {} % of {rail} V",
                        slews[i],
                        loads[j],
                        point.settled[edge],
                        SETTLED * 100.0
                    );
                }
                if !(point.slew[edge] > 0.0) {
                    bail!("at slew {} ns and load {} pF the output slew reads {} s", slews[i], loads[j], point.slew[edge]);
                }

                // supply energy less leakage, and less the load's CV2 where the supply charges it
                let mut energy = -point.supply_charge[edge] * vdd - leakage_after[edge] * window;
                if rising {
                    energy -= loads[j] * 1e-12 * vdd * vdd;
                }
                let (delay, transition, power) = if rising {
                    (&mut out.cell_rise, &mut out.rise_transition, &mut out.rise_power)
                } else {
                    (&mut out.cell_fall, &mut out.fall_transition, &mut out.fall_power)
                };
                delay[i][j] = point.delay[edge] * 1e9;
                transition[i][j] = point.slew[edge] * 1e9;
                power[i][j] = energy * 1e12;
            }
        }
    }
    Ok(out)
}

/// For each segment of an axis of the fine grid, whether linear interpolation between its ends
/// misses the simulated midpoint by more than the bend tolerance in any timing table, at any
/// point of the kit's grid on the other axis.
pub fn kept_midpoints(tables: &Tables, along_slew: bool) -> Vec<bool> {
    let timing = tables.timing();
    let rows = timing[0].len();
    let columns = timing[0][0].len();
    let (segments, across) = if along_slew { (rows / 2, columns) } else { (columns / 2, rows) };
    (0..segments)
        .map(|segment| {
            let middle = 2 * segment + 1;
            (0..across).step_by(2).any(|other| {
                timing.iter().any(|table| {
                    let at = |k: usize| if along_slew { table[k][other] } else { table[other][k] };
                    let interpolated = (at(middle - 1) + at(middle + 1)) / 2.0;
                    let simulated = at(middle);
                    (interpolated - simulated).abs() > BEND_TOLERANCE * simulated.abs()
                })
            })
        })
        .collect()
}

/// The largest load at which the slower output edge, driven by the largest input slew, keeps its
/// slew within the maximum transition, by linear interpolation along the loads.
pub fn max_capacitance(loads: &[f64], rise_transition: &[f64], fall_transition: &[f64]) -> Result<f64> {
    let slower: Vec<f64> = rise_transition.iter().zip(fall_transition).map(|(rise, fall)| rise.max(*fall)).collect();
    if slower[0] > MAX_TRANSITION_NS {
        bail!(
            "the output slew is {:.4} ns at the smallest load {} pF, past the maximum transition of {MAX_TRANSITION_NS} ns",
            slower[0],
            loads[0]
        );
    }
    for k in 1..loads.len() {
        if slower[k] > MAX_TRANSITION_NS {
            let share = (MAX_TRANSITION_NS - slower[k - 1]) / (slower[k] - slower[k - 1]);
            return Ok(round6(loads[k - 1] + share * (loads[k] - loads[k - 1])));
        }
    }
    Ok(*loads.last().expect("the load grid is not empty"))
}

/// Indexes of the fine grid that the tables keep: the kit's points, the midpoints that bend, and
/// loads up to one step past the maximum capacitance.
fn chosen_index(tables: &Tables, max_capacitance: f64) -> (Vec<usize>, Vec<usize>) {
    let pick = |kept: Vec<bool>, count: usize| -> Vec<usize> {
        (0..count).filter(|&k| k % 2 == 0 || kept[k / 2]).collect()
    };
    let rows = pick(kept_midpoints(tables, true), tables.cell_rise.len());
    let mut columns = pick(kept_midpoints(tables, false), tables.cell_rise[0].len());
    let loads = fine(&LOADS_PF);
    if let Some(past) = columns.iter().position(|&column| loads[column] >= max_capacitance) {
        columns.truncate(past + 1);
    }
    (rows, columns)
}

fn arc_result(arc: &Arc, corner: &Corner, points: &[Vec<Point>], leakage_after: [f64; 2]) -> Result<ArcResult> {
    let full = arc_tables(arc, corner, points, leakage_after)?;
    let slews = fine(&SLEWS_NS);
    let loads = fine(&LOADS_PF);
    let last = slews.len() - 1;
    let max_capacitance = max_capacitance(&loads, &full.rise_transition[last], &full.fall_transition[last])?;
    let (rows, columns) = chosen_index(&full, max_capacitance);

    // charge over swing at one point of the grid
    let row = slews.iter().position(|&slew| slew == CAP_SLEW_NS).expect("the pin capacitance slew is on the grid");
    let column = loads.iter().position(|&load| load == CAP_LOAD_PF).expect("the pin capacitance load is on the grid");
    let [rise_capacitance, fall_capacitance] = charge_over_swing(points[row][column].input_charge, corner.vdd)?;

    Ok(ArcResult {
        arc: arc.clone(),
        slews_ns: rows.iter().map(|&k| slews[k]).collect(),
        loads_pf: columns.iter().map(|&k| loads[k]).collect(),
        tables: full.select(&rows, &columns),
        rise_capacitance,
        fall_capacitance,
        max_capacitance,
    })
}

fn row_of(cell: &Cell, levels: &[(String, bool)]) -> u32 {
    cell.inputs
        .iter()
        .enumerate()
        .filter(|(_, name)| levels.iter().any(|(other, high)| other == *name && *high))
        .map(|(bit, _)| 1 << bit)
        .sum()
}

pub fn relative(root: &Path, path: &Path) -> String {
    path.strip_prefix(root).unwrap_or(path).display().to_string()
}

/// Characterises cells at corners from `build/extracted/CELL.spice`, each arc and the leakage
/// in an ngspice run of its own, and writes `build/char/CORNER/CELL.json` for each cell that
/// succeeds at a corner. Any failed run fails the command, naming its deck.
pub fn characterise(root: &Path, build: &Path, cells: &[Cell], corners: &[Corner]) -> Result<()> {
    let spiceinit = kit_spiceinit().context("the characteriser cannot run")?;
    let mut runs = Vec::new();
    for corner in corners {
        for cell in cells {
            let netlist = root.join(build).join(format!("extracted/{}.spice", cell.name));
            check_netlist(cell, &netlist)?;
            let result = root.join(build).join(format!("char/{}/{}.json", corner.name, cell.name));
            if result.exists() {
                std::fs::remove_file(&result).with_context(|| format!("cannot remove the old {}", result.display()))?;
            }
            let folder = root.join(build).join(format!("char/{}/{}", corner.name, cell.name));
            runs.push(Run { cell, corner, job: Job::Leakage, folder: folder.join("leakage") });
            for (index, arc) in arcs(cell)?.into_iter().enumerate() {
                runs.push(Run { cell, corner, job: Job::Arc(arc), folder: folder.join(format!("arc{index}")) });
            }
            for input in cell.device_inputs()? {
                runs.push(Run { cell, corner, folder: folder.join(format!("pin_{input}")), job: Job::Pin(input) });
            }
        }
    }

    let bar = indicatif::ProgressBar::new(runs.len() as u64);
    bar.set_style(
        indicatif::ProgressStyle::with_template("characterising {bar:40} {pos}/{len} runs, {elapsed}").expect("a fixed template"),
    );
    let logs: Vec<Result<String>> = pool(&runs, jobs()?, |run| {
        let netlist = std::fs::canonicalize(root.join(build).join(format!("extracted/{}.spice", run.cell.name)))
            .unwrap_or_default();
        let deck = match &run.job {
            Job::Leakage => leakage_deck(&Subject::of(run.cell), run.corner, &netlist),
            Job::Arc(arc) => arc_deck(&Subject::of(run.cell), run.corner, &netlist, arc, &fine(&SLEWS_NS), &fine(&LOADS_PF)),
            Job::Pin(input) => pin_deck(&Subject::of(run.cell), run.corner, &netlist, input),
        };
        let log = run_ngspice(&run.folder, "deck.sp", &deck, &spiceinit);
        bar.inc(1);
        log
    });
    bar.finish_and_clear();

    let mut failures = Vec::new();
    for corner in corners {
        for cell in cells {
            let mine: Vec<(&Run, &Result<String>)> =
                runs.iter().zip(&logs).filter(|(run, _)| run.cell.name == cell.name && run.corner.name == corner.name).collect();
            match collect(root, build, cell, corner, &mine) {
                Ok(result) => {
                    let path = root.join(build).join(format!("char/{}/{}.json", corner.name, cell.name));
                    crate::files::write_atomic(&path, &serde_json::to_string_pretty(&result)?)?;
                }
                Err(error) => failures.push(format!("{} at {}: {error:#}", cell.name, corner.name)),
            }
        }
    }
    for corner in corners {
        let mut counts = String::from("cell,corner,ngspice_runs,transients,operating_points\n");
        for cell in cells {
            let (runs, transients, points) = run_counts(cell)?;
            let _ = writeln!(counts, "{},{},{runs},{transients},{points}", cell.name, corner.name);
        }
        crate::files::write_atomic(&root.join(build).join(format!("char/{}/runs.csv", corner.name)), &counts)?;
    }
    if !failures.is_empty() {
        bail!("{} of {} cell characterisations failed:\n  {}", failures.len(), cells.len() * corners.len(), failures.join("\n  "));
    }
    Ok(())
}

fn collect(root: &Path, build: &Path, cell: &Cell, corner: &Corner, runs: &[(&Run, &Result<String>)]) -> Result<CellResult> {
    let deck_of = |run: &Run| relative(root, &run.folder.join("deck.sp"));
    let (leakage_run, leakage_log) =
        runs.iter().find(|(run, _)| matches!(run.job, Job::Leakage)).context("no leakage run")?;
    let leakage_log = leakage_log.as_ref().map_err(|error| anyhow::anyhow!("{}: {error:#}", deck_of(leakage_run)))?;
    let all_states = states(cell);
    let leakage = read_states(leakage_log, all_states.len()).with_context(|| deck_of(leakage_run))?;

    let mut arcs = Vec::new();
    for (run, log) in runs {
        let Job::Arc(arc) = &run.job else { continue };
        let log = log.as_ref().map_err(|error| anyhow::anyhow!("{}: {error:#}", deck_of(run)))?;
        let points = read_points(log, fine(&SLEWS_NS).len(), fine(&LOADS_PF).len()).with_context(|| deck_of(run))?;
        let mut after_rise = arc.side.clone();
        after_rise.push((arc.input.clone(), true));
        let after_fall: Vec<(String, bool)> = arc.side.clone();
        let leakage_after = [leakage[row_of(cell, &after_rise) as usize], leakage[row_of(cell, &after_fall) as usize]];
        arcs.push(arc_result(arc, corner, &points, leakage_after).with_context(|| deck_of(run))?);
    }

    let mut pins = Vec::new();
    for (run, log) in runs {
        let Job::Pin(input) = &run.job else { continue };
        let log = log.as_ref().map_err(|error| anyhow::anyhow!("{}: {error:#}", deck_of(run)))?;
        let count = side_states(&cell.inputs, input).len();
        let points = read_pin_points(log, count).with_context(|| deck_of(run))?;
        pins.push(pin_result(cell, input, corner, &points, &leakage).with_context(|| deck_of(run))?);
    }
    Ok(CellResult {
        cell: cell.name.clone(),
        corner: corner.clone(),
        netlist: relative(root, &root.join(build).join(format!("extracted/{}.spice", cell.name))),
        leakage: all_states.into_iter().zip(leakage).map(|((_, when), watts)| (when, watts * 1e12)).collect(),
        arcs,
        pins,
    })
}

/// The ports in order of the subcircuit `name` of a netlist.
pub fn netlist_ports(name: &str, netlist: &Path) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist)
        .with_context(|| format!("{name}: cannot read the extracted netlist {}", netlist.display()))?;
    let header = text
        .lines()
        .map(|line| line.split_whitespace().collect::<Vec<_>>())
        .find(|words| words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name)
        .with_context(|| format!("{} holds no .subckt {name}", netlist.display()))?;
    Ok(header[2..].iter().map(|port| port.to_string()).collect())
}

/// The extracted netlist must exist and hold the cell with the schematic's ports in order.
fn check_netlist(cell: &Cell, netlist: &Path) -> Result<()> {
    if !netlist.is_file() {
        bail!("{}: there is no extracted netlist {} (run signoff extract signoff/geslice.toml)", cell.name, netlist.display());
    }
    let ports = netlist_ports(&cell.name, netlist)?;
    if ports != cell.ports() {
        bail!("{} gives {} the ports {}, and its source {}", netlist.display(), cell.name, ports.join(" "), cell.ports().join(" "));
    }
    Ok(())
}

/// Reads what `geslice char` wrote for a cell at a corner.
pub fn load(root: &Path, build: &Path, cell: &str, corner: &str) -> Result<CellResult> {
    let path = root.join(build).join(format!("char/{corner}/{cell}.json"));
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("cannot read {} (run geslice char {cell} --corner {corner})", path.display()))?;
    let result: CellResult = serde_json::from_str(&text).with_context(|| format!("malformed {}", path.display()))?;
    if result.cell != cell || result.corner.name != corner {
        bail!("{} holds {} at {}", path.display(), result.cell, result.corner.name);
    }
    Ok(result)
}

/// ngspice runs, transients and operating points of a cell at one corner.
pub fn run_counts(cell: &Cell) -> Result<(usize, usize, usize)> {
    let arcs = arcs(cell)?.len();
    let pins = cell.device_inputs()?;
    let pin_transients: usize = pins.iter().map(|input| side_states(&cell.inputs, input).len()).sum();
    let transients = arcs * fine(&SLEWS_NS).len() * fine(&LOADS_PF).len() + pin_transients;
    Ok((arcs + 1 + pins.len(), transients, states(cell).len()))
}

#[cfg(test)]
pub mod tests {
    use super::*;

    const NAND: &str = include_str!("../cells/gs_nand2rst_1.toml");
    const INVERTER: &str = include_str!("../cells/gs_invhs_1.toml");
    const TRIM: &str = include_str!("../cells/gs_dcotrim_1.toml");

    pub fn typical() -> Corner {
        Corner { name: "typ_1p20V_27C".into(), process: "tt".into(), vdd: 1.2, temp: 27.0 }
    }

    /// A fine-grid table whose value is linear in both indexes, with one entry changed.
    fn linear_tables(bend: Option<(usize, usize, f64)>) -> Tables {
        let slews = fine(&SLEWS_NS);
        let loads = fine(&LOADS_PF);
        let mut table: Vec<Vec<f64>> =
            slews.iter().map(|slew| loads.iter().map(|load| 0.02 + 0.3 * slew + 5.0 * load).collect()).collect();
        if let Some((row, column, factor)) = bend {
            table[row][column] *= factor;
        }
        let flat = vec![vec![1.0; loads.len()]; slews.len()];
        Tables {
            cell_rise: flat.clone(),
            cell_fall: table,
            rise_transition: flat.clone(),
            fall_transition: flat.clone(),
            rise_power: flat.clone(),
            fall_power: flat,
        }
    }

    #[test]
    fn corners_come_from_the_locked_limits() {
        let corners = parse_corners(include_str!("../signoff/geslice.limits.toml")).unwrap();
        let names: Vec<_> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C"]);
        assert_eq!(corners[2], Corner { name: "fast_1p32V_m40C".into(), process: "ff".into(), vdd: 1.32, temp: -40.0 });
    }

    #[test]
    fn corners_refuse_a_missing_or_garbled_entry() {
        assert!(format!("{:#}", parse_corners("kind = \"cells\"\n").unwrap_err()).contains("no [[corner]]"));
        let no_supply = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n";
        assert!(format!("{:#}", parse_corners(no_supply).unwrap_err()).contains("vdd"));
        assert!(parse_corners("[[corner]\nname = ").is_err());
    }

    #[test]
    fn inverter_has_one_negative_arc() {
        let cell = Cell::parse(INVERTER).unwrap();
        assert_eq!(arcs(&cell).unwrap(), [Arc { input: "A".into(), side: vec![], positive: false }]);
        assert_eq!(states(&cell), [(0, "!A".to_string()), (1, "A".to_string())]);
    }

    #[test]
    fn nand_arcs_hold_the_other_input_high() {
        let cell = Cell::parse(NAND).unwrap();
        let found = arcs(&cell).unwrap();
        assert_eq!(
            found,
            [
                Arc { input: "A".into(), side: vec![("RESET_B".into(), true)], positive: false },
                Arc { input: "RESET_B".into(), side: vec![("A".into(), true)], positive: false },
            ]
        );
        assert_eq!(found[0].condition(), "RESET_B");
        let states: Vec<_> = states(&cell).into_iter().map(|(_, when)| when).collect();
        assert_eq!(states, ["!A&!RESET_B", "A&!RESET_B", "!A&RESET_B", "A&RESET_B"]);
        assert_eq!(row_of(&cell, &[("RESET_B".into(), true), ("A".into(), false)]), 2);
    }

    #[test]
    fn trim_stage_has_an_arc_of_a_for_each_trim_state() {
        let cell = Cell::parse(TRIM).unwrap();
        let found = arcs(&cell).unwrap();
        assert_eq!(
            found,
            [
                Arc { input: "A".into(), side: vec![("TRIM".into(), false)], positive: false },
                Arc { input: "A".into(), side: vec![("TRIM".into(), true)], positive: false },
            ]
        );
        assert_eq!(found.iter().map(Arc::condition).collect::<Vec<_>>(), ["!TRIM", "TRIM"]);
        assert_eq!(cell.device_inputs().unwrap(), ["TRIM"]);
        assert_eq!(side_states(&cell.inputs, "TRIM"), [vec![("A".to_string(), false)], vec![("A".to_string(), true)]]);
        // two arcs, TRIM's run of two transients and the leakage of four states
        assert_eq!(run_counts(&cell).unwrap(), (4, 340, 4));
    }

    #[test]
    fn an_input_that_switches_nothing_in_the_gate_networks_is_refused() {
        // each input drives one device of each network, so a parsed source always switches the
        // output with it, and the function is changed after parsing
        let mut cell = Cell::parse(NAND).unwrap();
        cell.function = Some("!A".into());
        let error = arcs(&cell).unwrap_err();
        assert!(format!("{error:#}").contains("input RESET_B switches the output in no state, so it has no arc"), "{error:#}");

        // so is an input of the pull-down that gates a [[device]] too
        let mut cell = Cell::parse(TRIM).unwrap();
        cell.devices[0].gate = "A".into();
        cell.function = Some("!TRIM".into());
        assert!(cell.device_inputs().unwrap().is_empty());
        assert!(format!("{:#}", arcs(&cell).unwrap_err()).contains("input A switches the output in no state"));
    }

    #[test]
    fn pin_deck_runs_trim_in_each_state_of_a() {
        let cell = Cell::parse(TRIM).unwrap();
        let deck = pin_deck(&Subject::of(&cell), &typical(), Path::new("/x/gs_dcotrim_1.spice"), "TRIM");
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[0], "* gs_dcotrim_1 pin TRIM in every state of the other inputs, typ_1p20V_27C (tt 1.2 V 27 C)");
        assert!(lines.contains(&"xdut n_A n_TRIM n_Y vdd vss gs_dcotrim_1"));
        assert!(lines.contains(&"Vside_A n_A 0 0"));
        assert!(lines.contains(&"Cload n_Y 0 2.34e-14"));
        assert!(deck.contains("* !A\nalter @vside_a[dc] = 0\ntran "), "{deck}");
        assert!(deck.contains("* A\nalter @vside_a[dc] = 1.2\ntran "), "{deck}");
        assert_eq!(lines.iter().filter(|line| line.starts_with("tran ")).count(), 2);
        assert!(lines.contains(&"echo pin 1 $&q0 $&q1 $&e0 $&e1 $&v0 $&v1"));
        assert!(deck.trim_end().ends_with(".end"));
    }

    const PIN_LOG: &str = "pin 0 -4.2e-16 4.2e-16 3.8e-16 -3.8e-16 1.2 1.2\npin 1 -7.2e-16 6e-16 -1e-15 -1.2e-16 1e-07 5e-08\n";

    #[test]
    fn pin_lines_are_read_once_each() {
        let points = read_pin_points(PIN_LOG, 2).unwrap();
        assert_eq!(points[1].input_charge, [-7.2e-16, 6e-16]);
        assert_eq!(points[0].settled, [1.2, 1.2]);

        // a failed measure prints no line, and ngspice prints an unset value as text
        let missing = PIN_LOG.lines().next().unwrap();
        assert!(format!("{:#}", read_pin_points(missing, 2).unwrap_err()).contains("no figures were printed for state 1"));
        let garbled = PIN_LOG.replacen("6e-16", "q1", 1);
        assert!(format!("{:#}", read_pin_points(&garbled, 2).unwrap_err()).contains("not a number"));
        let short = PIN_LOG.replacen(" 5e-08", "", 1);
        assert!(format!("{:#}", read_pin_points(&short, 2).unwrap_err()).contains("expected a state and 6 numbers"));
        let twice = format!("{PIN_LOG}{missing}\n");
        assert!(format!("{:#}", read_pin_points(&twice, 2).unwrap_err()).contains("twice"));
        assert!(read_pin_points(&PIN_LOG.replacen("pin 1", "pin 2", 1), 2).is_err());
    }

    #[test]
    fn pin_result_gives_charge_over_swing_and_energy_less_leakage() {
        let cell = Cell::parse(TRIM).unwrap();
        let points = read_pin_points(PIN_LOG, 2).unwrap();
        let leakage = [40e-12, 90e-12, 41e-12, 116e-12];
        let result = pin_result(&cell, "TRIM", &typical(), &points, &leakage).unwrap();
        assert_eq!(result.states[1].side, [("A".to_string(), true)]);
        assert!((result.states[1].rise_capacitance - 6e-4).abs() < 1e-12);
        assert!((result.states[1].fall_capacitance - 5e-4).abs() < 1e-12);

        // with A high, the rising edge ends in A&TRIM and the falling one in A&!TRIM
        let window = window_s(CAP_SLEW_NS, CAP_LOAD_PF);
        assert!((result.states[1].rise_energy - (1.2e-15 - 116e-12 * window) * 1e12).abs() < 1e-12);
        assert!((result.states[1].fall_energy - (0.144e-15 - 90e-12 * window) * 1e12).abs() < 1e-12);

        // the output must hold its level, high with A low
        let mut moved = points.clone();
        moved[0].settled[1] = 1.1;
        let error = pin_result(&cell, "TRIM", &typical(), &moved, &leakage).unwrap_err();
        assert!(format!("{error:#}").contains("with !A the output reached 1.1000 V"), "{error:#}");
        let mut wrong = points;
        wrong[1].input_charge[0] = 7.2e-16;
        let error = pin_result(&cell, "TRIM", &typical(), &wrong, &leakage).unwrap_err();
        assert!(format!("{error:#}").contains("with A: the input charge of the rising edge"), "{error:#}");
    }

    #[test]
    fn a_nand_takes_three_runs_at_each_corner() {
        let cell = Cell::parse(NAND).unwrap();
        assert_eq!(run_counts(&cell).unwrap(), (3, 338, 4));
        let lines = arc_deck(&Subject::of(&cell), &typical(), Path::new("x.spice"), &arcs(&cell).unwrap()[1], &fine(&SLEWS_NS), &fine(&LOADS_PF));
        assert_eq!(lines.matches("\ntran ").count(), 338 / 2);
    }

    #[test]
    fn fine_grid_adds_each_midpoint() {
        let slews = fine(&SLEWS_NS);
        assert_eq!(slews.len(), 13);
        assert_eq!(slews[1], 0.0576);
        assert_eq!(slews[12], 2.5074);
        assert_eq!(fine(&LOADS_PF)[11], 0.24);
        assert!(slews.contains(&CAP_SLEW_NS) && fine(&LOADS_PF).contains(&CAP_LOAD_PF));
    }

    #[test]
    fn straight_tables_keep_no_midpoint() {
        let tables = linear_tables(None);
        assert!(kept_midpoints(&tables, true).iter().all(|kept| !kept));
        assert!(kept_midpoints(&tables, false).iter().all(|kept| !kept));
    }

    #[test]
    fn a_bend_just_past_the_tolerance_keeps_its_midpoint() {
        // the midpoint read 2.1 % low: interpolation misses it by just over 2 % of its value
        let tables = linear_tables(Some((5, 4, 1.0 / 1.021)));
        assert_eq!(kept_midpoints(&tables, true), [false, false, true, false, false, false]);
        assert!(kept_midpoints(&tables, false).iter().all(|kept| !kept));

        let within = linear_tables(Some((5, 4, 1.0 / 1.019)));
        assert!(kept_midpoints(&within, true).iter().all(|kept| !kept));

        // a load midpoint, on a row of the kit's slews
        let tables = linear_tables(Some((6, 11, 1.03)));
        assert_eq!(kept_midpoints(&tables, false), [false, false, false, false, false, true]);
    }

    #[test]
    fn a_bend_between_the_kit_rows_is_not_judged() {
        // a midpoint row is judged at the kit's loads only
        let tables = linear_tables(Some((5, 5, 1.5)));
        assert!(kept_midpoints(&tables, true).iter().all(|kept| !kept));
    }

    #[test]
    fn max_capacitance_is_the_whole_grid_when_the_slew_stays_within() {
        let loads = [0.001, 0.1, 0.3];
        assert_eq!(max_capacitance(&loads, &[0.1, 1.0, 2.0], &[0.1, 1.2, 2.5074]).unwrap(), 0.3);
    }

    #[test]
    fn max_capacitance_follows_the_slower_edge_in_either_order() {
        let loads = [0.001, 0.1, 0.3];
        let fast = [0.1, 1.0, 2.0];
        let slow = [0.1, 1.5074, 3.5074];
        // 2.5074 ns lies halfway from 1.5074 to 3.5074, so at 0.2 pF
        assert_eq!(max_capacitance(&loads, &fast, &slow).unwrap(), 0.2);
        assert_eq!(max_capacitance(&loads, &slow, &fast).unwrap(), 0.2);
    }

    #[test]
    fn max_capacitance_just_past_the_limit_cuts_the_last_segment() {
        let loads = [0.001, 0.1, 0.3];
        let value = max_capacitance(&loads, &[0.1, 1.0, 2.5075], &[0.1, 1.0, 2.0]).unwrap();
        assert!(value < 0.3 && value > 0.2999, "{value}");
    }

    #[test]
    fn max_capacitance_fails_when_even_the_smallest_load_is_too_slow() {
        let error = max_capacitance(&[0.001, 0.1], &[2.6, 3.0], &[0.1, 0.2]).unwrap_err();
        assert!(format!("{error:#}").contains("smallest load"), "{error:#}");
    }

    #[test]
    fn loads_end_one_step_past_max_capacitance() {
        let tables = linear_tables(None);
        let (rows, columns) = chosen_index(&tables, 0.1);
        assert_eq!(rows, [0, 2, 4, 6, 8, 10, 12]);
        let loads = fine(&LOADS_PF);
        let kept: Vec<f64> = columns.iter().map(|&column| loads[column]).collect();
        assert_eq!(kept, [0.001, 0.0234, 0.039, 0.0648, 0.108]);
        let (_, columns) = chosen_index(&tables, 0.108);
        assert_eq!(columns.last().map(|&column| loads[column]), Some(0.108));
        let (_, columns) = chosen_index(&tables, 0.3);
        assert_eq!(columns.len(), 7);
    }

    fn point_line(i: usize, j: usize) -> String {
        format!("point {i} {j} 1e-11 2e-11 -3e-15 -4e-15 0.001 5e-11 6e-11 -7e-16 8e-15 1.199\n")
    }

    #[test]
    fn points_are_read_once_each() {
        let log: String = (0..2).flat_map(|i| (0..3).map(move |j| point_line(i, j))).collect();
        let grid = read_points(&log, 2, 3).unwrap();
        assert_eq!(grid[1][2].delay, [1e-11, 5e-11]);
        assert_eq!(grid[0][0].settled, [0.001, 1.199]);

        let missing: String = log.lines().skip(1).map(|line| format!("{line}\n")).collect();
        assert!(format!("{:#}", read_points(&missing, 2, 3).unwrap_err()).contains("point 0 0"));
        let twice = format!("{log}{}", point_line(1, 1));
        assert!(format!("{:#}", read_points(&twice, 2, 3).unwrap_err()).contains("twice"));
        let outside = format!("{log}{}", point_line(2, 0));
        assert!(format!("{:#}", read_points(&outside, 2, 3).unwrap_err()).contains("outside"));
        let garbled = log.replacen("5e-11", "nan", 1);
        assert!(format!("{:#}", read_points(&garbled, 2, 3).unwrap_err()).contains("not a number"));
        let short = log.replacen(" 1.199\n", "\n", 1);
        assert!(format!("{:#}", read_points(&short, 2, 3).unwrap_err()).contains("expected 12"));
    }

    #[test]
    fn states_must_all_leak_a_positive_power() {
        assert_eq!(read_states("state 1 2e-11\nstate 0 3e-11\n", 2).unwrap(), [3e-11, 2e-11]);
        assert!(format!("{:#}", read_states("state 0 3e-11\n", 2).unwrap_err()).contains("state 1"));
        assert!(format!("{:#}", read_states("state 0 3e-11\nstate 1 -2e-11\n", 2).unwrap_err()).contains("positive"));
        assert!(format!("{:#}", read_states("state 0 3e-11\nstate 1 x\n", 2).unwrap_err()).contains("cannot read"));
        assert!(read_states("state 0 3e-11\nstate 2 3e-11\n", 2).is_err());
    }

    /// Points of a 13 x 13 grid, all alike.
    fn grid_of(point: Point) -> Vec<Vec<Point>> {
        vec![vec![point; fine(&LOADS_PF).len()]; fine(&SLEWS_NS).len()]
    }

    fn settled_point() -> Point {
        Point {
            delay: [20e-12, 30e-12],
            slew: [40e-12, 50e-12],
            supply_charge: [-1e-15, -20e-15],
            input_charge: [-3e-15, 3.6e-15],
            settled: [0.0, 1.2],
        }
    }

    #[test]
    fn rise_energy_leaves_out_the_load_and_fall_energy_does_not() {
        let arc = Arc { input: "A".into(), side: vec![], positive: false };
        let tables = arc_tables(&arc, &typical(), &grid_of(settled_point()), [0.0, 0.0]).unwrap();
        // falling output after the rising input: 1.2 fJ from the supply, all internal
        assert!((tables.fall_power[0][0] - 1.2e-3).abs() < 1e-12);
        // rising output: 24 fJ less 1 fF x 1.44 V2 = 22.56 fJ
        assert!((tables.rise_power[0][0] - 22.56e-3).abs() < 1e-12);
        assert!((tables.rise_power[0][12] - (24.0 - 300.0 * 1.44) * 1e-3).abs() < 1e-9);
        assert_eq!(tables.cell_fall[0][0], 0.02);
        assert_eq!(tables.cell_rise[0][0], 0.03);
        assert_eq!(tables.fall_transition[3][3], 0.04);

        // the same edges for a positive arc exchange the tables
        let positive = Arc { positive: true, ..arc };
        let mut point = settled_point();
        point.settled = [1.2, 0.0];
        let tables = arc_tables(&positive, &typical(), &grid_of(point), [0.0, 0.0]).unwrap();
        assert_eq!(tables.cell_rise[0][0], 0.02);
        assert!((tables.rise_power[0][0] - (1.2 - 1.44) * 1e-3).abs() < 1e-12);
    }

    #[test]
    fn leakage_over_the_window_is_taken_from_the_energy() {
        let arc = Arc { input: "A".into(), side: vec![], positive: false };
        let tables = arc_tables(&arc, &typical(), &grid_of(settled_point()), [1e-6, 0.0]).unwrap();
        let window = window_s(SLEWS_NS[0], LOADS_PF[0]);
        assert!((tables.fall_power[0][0] - (1.2e-15 - 1e-6 * window) * 1e12).abs() < 1e-12);
    }

    #[test]
    fn an_output_that_has_not_settled_stops_the_arc() {
        let arc = Arc { input: "A".into(), side: vec![], positive: false };
        let mut point = settled_point();
        point.settled = [0.013, 1.2];
        let error = arc_tables(&arc, &typical(), &grid_of(point), [0.0, 0.0]).unwrap_err();
        assert!(format!("{error:#}").contains("by the end of its window"), "{error:#}");
        point.settled = [0.011, 1.2];
        assert!(arc_tables(&arc, &typical(), &grid_of(point), [0.0, 0.0]).is_ok());
    }

    #[test]
    fn pin_capacitance_is_charge_over_swing() {
        let arc = Arc { input: "A".into(), side: vec![], positive: false };
        let result = arc_result(&arc, &typical(), &grid_of(settled_point()), [0.0, 0.0]).unwrap();
        assert!((result.rise_capacitance - 2.5e-3).abs() < 1e-12);
        assert!((result.fall_capacitance - 3e-3).abs() < 1e-12);

        let mut point = settled_point();
        point.input_charge = [3e-15, 3.6e-15];
        let error = arc_result(&arc, &typical(), &grid_of(point), [0.0, 0.0]).unwrap_err();
        assert!(format!("{error:#}").contains("wrong sign"), "{error:#}");
    }

    #[test]
    fn decks_drive_the_arc_and_hold_the_side_inputs() {
        let cell = Cell::parse(NAND).unwrap();
        let arc = &arcs(&cell).unwrap()[0];
        let deck = arc_deck(&Subject::of(&cell), &typical(), Path::new("/x/gs_nand2rst_1.spice"), arc, &fine(&SLEWS_NS), &fine(&LOADS_PF));
        let lines: Vec<&str> = deck.lines().collect();
        assert_eq!(lines[0], "* gs_nand2rst_1 arc A to Y with RESET_B=1, typ_1p20V_27C (tt 1.2 V 27 C)");
        assert!(lines.contains(&".lib cornerMOSlv.lib mos_tt"));
        assert!(lines.contains(&"xdut n_A n_RESET_B n_Y vdd vss gs_nand2rst_1"));
        assert!(lines.contains(&"Vside_RESET_B n_RESET_B 0 1.2"));
        assert_eq!(lines.iter().filter(|line| line.starts_with("tran ")).count(), 169);
        assert!(lines.contains(&"meas tran d0 trig v(n_A) val=0.6 rise=1 targ v(n_Y) val=0.6 fall=1"));
        assert!(lines.contains(&"meas tran d1 trig v(n_A) val=0.6 fall=1 targ v(n_Y) val=0.6 rise=1"));
        assert!(deck.trim_end().ends_with(".end"));

        let leakage = leakage_deck(&Subject::of(&cell), &typical(), Path::new("/x/gs_nand2rst_1.spice"));
        assert_eq!(leakage.matches("\nop\n").count(), 4);
        assert!(leakage.contains("alter @vin_reset_b[dc] = 1.2\nop\n"));
        assert!(leakage.contains("let leakage = -vvdd#branch * 1.2\necho state 0"));
        assert!(leakage.contains("let leakage = -vvdd#branch * 1.2 - vin_a#branch * 1.2 - vin_reset_b#branch * 1.2\necho state 3"));
    }

    #[test]
    fn netlist_ports_must_follow_the_schematic() {
        let cell = Cell::parse(INVERTER).unwrap();
        let folder = std::env::temp_dir().join(format!("geslice-char-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("gs_invhs_1.spice");
        std::fs::write(&path, "* extracted\n.subckt gs_invhs_1 A Y VDD VSS\n.ends\n").unwrap();
        assert!(check_netlist(&cell, &path).is_ok());
        std::fs::write(&path, "* extracted\n.subckt gs_invhs_1 Y A VDD VSS\n.ends\n").unwrap();
        assert!(format!("{:#}", check_netlist(&cell, &path).unwrap_err()).contains("ports Y A VDD VSS"));
        std::fs::write(&path, "* extracted\n.subckt gs_invls_1 A Y VDD VSS\n.ends\n").unwrap();
        assert!(format!("{:#}", check_netlist(&cell, &path).unwrap_err()).contains("no .subckt gs_invhs_1"));
        std::fs::remove_file(&path).unwrap();
        assert!(format!("{:#}", check_netlist(&cell, &path).unwrap_err()).contains("signoff extract"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
