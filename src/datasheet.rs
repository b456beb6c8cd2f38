use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::cell::Cell;
use crate::char::Corner;
use crate::compare::{purpose, Purpose};
use crate::libcheck::{LibertyCell, Library, OutputPin, Table};
use crate::liberty::{lef_size, number};
use crate::template::Template;

/// Input slew of the datasheet's tables in ns, the second slew of the kit's grid.
const SLEW_NS: f64 = 0.0966;

/// Loads of the datasheet's tables in pF, index points of every table.
const LOADS_PF: [f64; 3] = [0.0234, 0.0648, 0.18];

/// Liberty tables of one arc, the unit they are shown in, and the factor from Liberty's unit.
const FIGURES: [(&str, &str, f64); 6] = [
    ("cell_rise", "ps", 1000.0),
    ("cell_fall", "ps", 1000.0),
    ("rise_transition", "ps", 1000.0),
    ("fall_transition", "ps", 1000.0),
    ("rise_power", "fJ", 1000.0),
    ("fall_power", "fJ", 1000.0),
];

/// Where a datasheet's inputs are, each path relative to the root.
pub struct Sources {
    pub root: PathBuf,
    pub libraries: Vec<(Corner, PathBuf)>,
    pub lef: PathBuf,
    pub compare: PathBuf,
    pub sweep: PathBuf,
    /// the routed block's figures, read for a cell whose purpose is a delay step
    pub block: PathBuf,
}

impl Sources {
    /// The Liberty of each corner and the LEF under the build folder, and the kit comparison in `runs/`.
    pub fn project(root: &Path, build: &Path, cell: &str, corners: Vec<Corner>) -> Sources {
        let libraries = corners
            .into_iter()
            .map(|corner| {
                let path = build.join(format!("lib/{0}/geslice_{0}.lib", corner.name));
                (corner, path)
            })
            .collect();
        Sources {
            root: root.to_path_buf(),
            libraries,
            lef: build.join(format!("lef/{cell}.lef")),
            compare: PathBuf::from("runs/compare.csv"),
            sweep: PathBuf::from("runs/compare-sweep.csv"),
            block: PathBuf::from("runs/block.csv"),
        }
    }

    fn path(&self, relative: &Path) -> PathBuf {
        self.root.join(relative)
    }
}

/// The row cell site in um.
pub struct Site {
    pub width: f64,
    pub height: f64,
}

impl Site {
    pub fn of(template: &Template) -> Site {
        Site { width: template.pitch_x as f64 / 1000.0, height: template.height as f64 / 1000.0 }
    }
}

/// The two files of a datasheet, `doc/cells/CELL.rst` and `doc/cells/CELL.svg`.
pub struct Sheet {
    pub rst: String,
    pub svg: String,
}

/// An arc as its timing group names it.
#[derive(Debug, Clone, PartialEq)]
struct Arc {
    input: String,
    when: Option<String>,
}

/// What the Liberty of one corner gives, in the units shown.
struct CornerFigures {
    corner: Corner,
    /// fF, for each input of the cell source
    capacitance: Vec<f64>,
    /// pF
    max_capacitance: f64,
    /// for each arc, figure and load
    arcs: Vec<[[f64; 3]; 6]>,
    /// pW, for each state
    leakage: Vec<f64>,
    cell_leakage: f64,
    /// the last input's purpose edge against each earlier input's
    order: Vec<InputOrder>,
}

/// Where on the slew index the last input's delay of one edge is the smaller, against one other input.
#[derive(Debug, Clone, PartialEq)]
struct InputOrder {
    other: String,
    /// ns, slews at which the last input is faster at every load, the other input is, or either is
    last_faster: Vec<f64>,
    other_faster: Vec<f64>,
    either: Vec<f64>,
}

/// The parts of the Liberty that every corner shares.
struct Liberty {
    area: f64,
    arcs: Vec<Arc>,
    states: Vec<Option<String>>,
    corners: Vec<CornerFigures>,
}

/// One row of `runs/compare.csv`.
struct Comparison {
    figure: String,
    unit: String,
    cell_value: String,
    kit_value: String,
    ratio: String,
    note: String,
}

/// The comparison rows of one corner and the ramp and load they were taken at.
struct CornerComparison {
    corner: String,
    /// dates of the runs that wrote the corner's rows
    dates: Vec<String>,
    slew_ns: f64,
    load_pf: f64,
    rows: Vec<Comparison>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Edge {
    Rise,
    Fall,
}

/// Delay against load of one input and output edge, for the cell and the kit cell.
#[derive(Debug, Clone, PartialEq)]
struct Curve {
    input: usize,
    /// the state of inputs that the kit cell lacks, such as TRIM
    when: Option<String>,
    edge: Edge,
    /// load in pF, cell and kit delay in ps
    points: Vec<(f64, f64, f64)>,
}

struct Panel {
    corner: String,
    slew_ns: f64,
    curves: Vec<Curve>,
}

/// The datasheet of a cell, from its source, the Liberty of every corner, its LEF and the kit comparison.
pub fn datasheet(cell: &Cell, sources: &Sources, site: &Site) -> Result<Sheet> {
    if sources.libraries.is_empty() {
        bail!("{}: no corner to read a Liberty file of", cell.name);
    }
    let liberty = read_liberty(cell, sources)?;
    let lef = read_width(cell, sources, liberty.area)?;
    let comparisons = read_comparison(cell, sources)?;
    let panels = read_sweep(cell, sources)?;
    let ring = match purpose(cell)? {
        Some(Purpose::Step { .. }) => Some(read_ring(sources)?),
        _ => None,
    };

    let mut inputs = vec![format!("cells/{}.toml", cell.name)];
    for (corner, path) in &sources.libraries {
        let path = path.display().to_string().replace(&corner.name, "CORNER");
        if !inputs.contains(&path) {
            inputs.push(path);
        }
    }
    if lef.is_some() {
        inputs.push(sources.lef.display().to_string());
    }
    inputs.push(sources.compare.display().to_string());
    inputs.push(sources.sweep.display().to_string());
    if ring.is_some() {
        inputs.push(sources.block.display().to_string());
    }
    let rst = write_rst(cell, &liberty, lef, site, &comparisons, ring.as_ref(), &inputs)?;
    let svg = write_svg(cell, &panels, &sources.sweep);
    Ok(Sheet { rst, svg })
}

fn read_liberty(cell: &Cell, sources: &Sources) -> Result<Liberty> {
    let mut area: Option<(f64, PathBuf)> = None;
    let mut shared: Option<(Vec<Arc>, Vec<Option<String>>)> = None;
    let mut corners = Vec::new();
    for (corner, relative) in &sources.libraries {
        let path = sources.path(relative);
        let library = Library::load(&path).with_context(|| format!("{}: Liberty of {}", cell.name, corner.name))?;
        let found = library.cell(&cell.name)?;
        let within = || format!("cell {} in Liberty file {}", cell.name, path.display());
        if library.leakage_power_unit.as_deref() != Some("1pW") {
            let unit = library.leakage_power_unit.as_deref().map_or("missing".to_string(), |unit| format!("{unit:?}"));
            bail!("leakage_power_unit of Liberty file {} is {unit}, and the datasheet takes \"1pW\"", path.display());
        }

        let cell_area = found.area.with_context(|| format!("{} has no area", within()))?;
        match &area {
            None => area = Some((cell_area, path.clone())),
            Some((first, first_path)) if !same(*first, cell_area) => bail!(
                "{} has area {} um2, and Liberty file {} gives {} um2",
                within(),
                number(cell_area),
                first_path.display(),
                number(*first)
            ),
            Some(_) => {}
        }

        let (arcs, states) = shared.get_or_insert_with(|| {
            let arcs = found
                .outputs
                .iter()
                .filter(|pin| pin.name == cell.output)
                .flat_map(|pin| &pin.timing)
                .map(|timing| Arc { input: timing.related_pin.clone(), when: timing.when.clone() })
                .collect();
            (arcs, found.leakage.iter().map(|leakage| leakage.when.clone()).collect())
        });
        let figures = corner_figures(cell, corner, found, arcs, states).with_context(within)?;
        corners.push(figures);
    }
    let (arcs, states) = shared.unwrap_or_default();
    let area = area.map(|(area, _)| area).unwrap_or_default();
    Ok(Liberty { area, arcs, states, corners })
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

fn arc_label(cell: &Cell, arc: &Arc) -> String {
    match &arc.when {
        Some(when) => format!("{} to {} when {when}", arc.input, cell.output),
        None => format!("{} to {}", arc.input, cell.output),
    }
}

fn state_label(when: &Option<String>) -> String {
    match when {
        Some(when) => format!("``{when}``"),
        None => "every state".to_string(),
    }
}

fn corner_figures(
    cell: &Cell,
    corner: &Corner,
    found: &LibertyCell,
    arcs: &[Arc],
    states: &[Option<String>],
) -> Result<CornerFigures> {
    // ports against the cell source
    let mut capacitance = Vec::new();
    for input in &cell.inputs {
        let pin = found.input(input).with_context(|| format!("no input pin {input}, which the cell source has"))?;
        capacitance.push(pin.capacitance * 1000.0);
    }
    if let Some(extra) = found.inputs.iter().find(|pin| !cell.inputs.contains(&pin.name)) {
        bail!("input pin {} is not an input of the cell source", extra.name);
    }
    let output = found.output(&cell.output).with_context(|| format!("no output pin {}, which the cell source has", cell.output))?;
    let function = output.function.as_deref().with_context(|| format!("output pin {} has no function", cell.output))?;
    if function.replace(' ', "") != cell.function()?.replace(' ', "") {
        bail!("output pin {} has function {function:?}, and the cell source has {:?}", cell.output, cell.function()?);
    }
    let max_capacitance =
        output.max_capacitance.with_context(|| format!("output pin {} has no max_capacitance", cell.output))?;

    // each arc's timing and internal power at the datasheet's points
    if output.timing.is_empty() {
        bail!("output pin {} has no timing group", cell.output);
    }
    let mut tables = Vec::new();
    for arc in arcs {
        let label = arc_label(cell, arc);
        let timing: Vec<_> = output.timing.iter().filter(|timing| timing.related_pin == arc.input && timing.when == arc.when).collect();
        let timing = match timing[..] {
            [one] => one,
            [] => bail!("no timing group {label}, which the first corner has"),
            _ => bail!("the timing group {label} is given twice"),
        };
        let power: Vec<_> = output.power.iter().filter(|power| power.related_pin == arc.input && power.when == arc.when).collect();
        let power = match power[..] {
            [one] => one,
            [] => bail!("no internal_power group {label}"),
            _ => bail!("the internal_power group {label} is given twice"),
        };
        let found = [
            &timing.cell_rise,
            &timing.cell_fall,
            &timing.rise_transition,
            &timing.fall_transition,
            &power.rise_power,
            &power.fall_power,
        ];
        let mut values = [[0.0; 3]; 6];
        for (k, table) in found.iter().enumerate() {
            let (name, _, scale) = FIGURES[k];
            for (j, load) in LOADS_PF.iter().enumerate() {
                values[k][j] = entry(table, SLEW_NS, *load).with_context(|| format!("arc {label}, table {name}"))? * scale;
            }
        }
        tables.push(values);
    }
    if output.timing.len() != arcs.len() {
        bail!("output pin {} has {} timing groups, and the first corner has {}", cell.output, output.timing.len(), arcs.len());
    }

    // leakage of each state
    let mut leakage = Vec::new();
    for state in states {
        let value = found.leakage.iter().find(|leakage| leakage.when == *state);
        let value = value.with_context(|| format!("no leakage_power for {}, which the first corner has", state_label(state)))?;
        leakage.push(value.value);
    }
    if found.leakage.len() != states.len() {
        bail!("{} leakage_power groups, and the first corner has {}", found.leakage.len(), states.len());
    }
    if states.is_empty() {
        bail!("no leakage_power group");
    }
    let cell_leakage = found.cell_leakage_power.context("no cell_leakage_power")?;
    let order = input_order(cell, output)?;

    Ok(CornerFigures { corner: corner.clone(), capacitance, max_capacitance, arcs: tables, leakage, cell_leakage, order })
}

/// The purpose edge of the input that arrives last against the same edge of each earlier input, at
/// every index point of the last input's table.
fn input_order(cell: &Cell, output: &OutputPin) -> Result<Vec<InputOrder>> {
    let (Some(arrival), Some(Purpose::Figure(figure, _))) = (&cell.arrival, purpose(cell)?) else {
        return Ok(Vec::new());
    };
    let Some((edge, last)) = figure.split_once(':') else {
        bail!("purpose figure {figure} names no input");
    };
    let table = |input: &str| -> Result<&Table> {
        let timing = output
            .timing
            .iter()
            .find(|timing| timing.related_pin == input)
            .with_context(|| format!("no timing group from {input}, which key arrival names"))?;
        Ok(if edge == "cell_rise" { &timing.cell_rise } else { &timing.cell_fall })
    };
    let mine = table(last)?;
    let mut order = Vec::new();
    for other in arrival.iter().filter(|input| *input != last) {
        let theirs = table(other)?;
        let mut found = InputOrder { other: other.clone(), last_faster: Vec::new(), other_faster: Vec::new(), either: Vec::new() };
        for (i, slew) in mine.index_1.iter().enumerate() {
            let mut signs = Vec::new();
            for (j, load) in mine.index_2.iter().enumerate() {
                let there = interpolate(theirs, *slew, *load)
                    .with_context(|| format!("{edge} from {other} at {} ns and {} pF", number(*slew), number(*load)))?;
                signs.push(mine.values[i][j] < there);
            }
            if signs.iter().all(|faster| *faster) {
                found.last_faster.push(*slew);
            } else if signs.iter().all(|faster| !faster) {
                found.other_faster.push(*slew);
            } else {
                found.either.push(*slew);
            }
        }
        order.push(found);
    }
    Ok(order)
}

/// Bilinear interpolation of a table inside its index range.
fn interpolate(table: &Table, slew: f64, load: f64) -> Result<f64> {
    fn bracket(index: &[f64], point: f64) -> Result<(usize, f64)> {
        let last = index.len().checked_sub(1).context("the table has an empty index")?;
        if last == 0 || point < index[0] - 1e-12 || point > index[last] + 1e-12 {
            bail!("{} lies outside the index {}", number(point), list(index));
        }
        let k = (0..last).find(|&k| point <= index[k + 1]).unwrap_or(last - 1);
        Ok((k, (point - index[k]) / (index[k + 1] - index[k])))
    }
    let (i, u) = bracket(&table.index_1, slew)?;
    let (j, v) = bracket(&table.index_2, load)?;
    let at = |a: usize, b: usize| table.values[a][b];
    Ok((1.0 - u) * (1.0 - v) * at(i, j) + u * (1.0 - v) * at(i + 1, j) + (1.0 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))
}

fn position(index: &[f64], point: f64) -> Option<usize> {
    index.iter().position(|value| same(*value, point))
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

/// The table's entry at an input slew and a load, both of which must be index points.
fn entry(table: &Table, slew: f64, load: f64) -> Result<f64> {
    let i = position(&table.index_1, slew).with_context(|| {
        format!("input slew {} ns is not an index_1 point ({})", number(slew), list(&table.index_1))
    })?;
    let j = position(&table.index_2, load)
        .with_context(|| format!("load {} pF is not an index_2 point ({})", number(load), list(&table.index_2)))?;
    Ok(table.values[i][j])
}

/// The cell's width in um from its LEF, or none when there is no LEF.
fn read_width(cell: &Cell, sources: &Sources, area: f64) -> Result<Option<f64>> {
    let path = sources.path(&sources.lef);
    let text = match std::fs::read_to_string(&path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(error) => return Err(error).with_context(|| format!("cannot read {}", path.display())),
    };
    let (width, height) = lef_size(&text).with_context(|| format!("in {}", path.display()))?;
    if (width * height - area).abs() > 1e-4 * area {
        bail!(
            "{} gives {} by {} um, and the Liberty area of {} is {} um2 (run make lib)",
            path.display(),
            number(width),
            number(height),
            cell.name,
            number(area)
        );
    }
    Ok(Some(width))
}

/// A CSV file without its comment lines, with each row's line number.
struct Csv {
    path: PathBuf,
    columns: Vec<String>,
    rows: Vec<(usize, Vec<String>)>,
}

/// The fields of one CSV line; a quoted field may hold commas and doubled quotes.
fn fields(line: &str) -> Result<Vec<String>> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut chars = line.chars().peekable();
    let mut quoted = false;
    while let Some(c) = chars.next() {
        match (quoted, c) {
            (true, '"') if chars.peek() == Some(&'"') => {
                field.push('"');
                chars.next();
            }
            (true, '"') => {
                quoted = false;
                if chars.peek().is_some_and(|next| *next != ',') {
                    bail!("a quoted field is followed by more than a comma");
                }
            }
            (false, '"') if field.is_empty() => quoted = true,
            (false, ',') => fields.push(std::mem::take(&mut field)),
            (_, c) => field.push(c),
        }
    }
    if quoted {
        bail!("a quoted field is not closed");
    }
    fields.push(field);
    Ok(fields)
}

impl Csv {
    fn load(path: &Path, maker: &str) -> Result<Csv> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {} (run {maker})", path.display()))?;
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#'));
        let (_, header) = lines.next().with_context(|| format!("{} has no header line", path.display()))?;
        let columns: Vec<String> = header.split(',').map(|column| column.trim().to_string()).collect();
        let mut rows = Vec::new();
        for (k, line) in lines {
            let row = fields(line).with_context(|| format!("{} line {}", path.display(), k + 1))?;
            if row.len() != columns.len() {
                bail!("{} line {} has {} fields, and the header has {}", path.display(), k + 1, row.len(), columns.len());
            }
            rows.push((k + 1, row.into_iter().map(|field| field.trim().to_string()).collect()));
        }
        Ok(Csv { path: path.to_path_buf(), columns, rows })
    }

    /// Positions of the named columns.
    fn columns<const N: usize>(&self, names: [&str; N]) -> Result<[usize; N]> {
        let mut found = [0; N];
        for (k, name) in names.iter().enumerate() {
            found[k] = self
                .columns
                .iter()
                .position(|column| column == name)
                .with_context(|| format!("{} has no column {name}", self.path.display()))?;
        }
        Ok(found)
    }

    fn number(&self, line: usize, column: &str, text: &str) -> Result<f64> {
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("{} line {line}: {column} {text:?} is not a number", self.path.display()),
        }
    }

    /// The rows of one cell, which must all name its nearest kit cell.
    fn rows_of<'a>(&'a self, cell: &Cell, at: [usize; 2]) -> Result<Vec<&'a (usize, Vec<String>)>> {
        let [name, kit] = at;
        let rows: Vec<_> = self.rows.iter().filter(|(_, row)| row[name] == cell.name).collect();
        if rows.is_empty() {
            bail!("{} has no row for {}", self.path.display(), cell.name);
        }
        if let Some((line, row)) = rows.iter().find(|(_, row)| row[kit] != cell.nearest_kit_cell) {
            bail!(
                "{} line {line}: kit cell {}, and the nearest kit cell of {} is {}",
                self.path.display(),
                row[kit],
                cell.name,
                cell.nearest_kit_cell
            );
        }
        Ok(rows)
    }
}

fn read_comparison(cell: &Cell, sources: &Sources) -> Result<Vec<CornerComparison>> {
    let csv = Csv::load(&sources.path(&sources.compare), "make compare")?;
    let [date, name, kit, corner_at, figure, unit, cell_value, kit_value, ratio, slew, load, note] = csv.columns([
        "date", "cell", "kit_cell", "corner", "figure", "unit", "cell_value", "kit_value", "ratio", "slew_ns", "load_pf", "note",
    ])?;
    let rows = csv.rows_of(cell, [name, kit])?;

    let mut comparisons = Vec::new();
    for (corner, _) in &sources.libraries {
        let mine: Vec<_> = rows.iter().filter(|(_, row)| row[corner_at] == corner.name).collect();
        if mine.is_empty() {
            bail!("{} has no row for {} at {}", csv.path.display(), cell.name, corner.name);
        }
        let mut comparison =
            CornerComparison { corner: corner.name.clone(), dates: Vec::new(), slew_ns: 0.0, load_pf: 0.0, rows: Vec::new() };
        let mut drive: Option<(f64, f64, usize)> = None;
        let step = matches!(purpose(cell)?, Some(Purpose::Step { .. }));
        for (line, row) in mine {
            // a delay step has no kit figure, so its purpose row leaves the kit value and ratio empty
            let no_kit = step && row[figure] == "purpose" && row[kit_value].is_empty() && row[ratio].is_empty();
            let numbers: &[usize] = if no_kit { &[cell_value] } else { &[cell_value, kit_value, ratio] };
            for &at in numbers {
                csv.number(*line, &csv.columns[at], &row[at])?;
            }
            if !row[slew].is_empty() || !row[load].is_empty() {
                let this = (csv.number(*line, "slew_ns", &row[slew])?, csv.number(*line, "load_pf", &row[load])?);
                match drive {
                    None => drive = Some((this.0, this.1, *line)),
                    Some((slew_ns, load_pf, first)) if !same(slew_ns, this.0) || !same(load_pf, this.1) => bail!(
                        "{} line {line}: slew {} ns and load {} pF, and line {first} gives {} ns and {} pF for the same cell and corner",
                        csv.path.display(),
                        row[slew],
                        row[load],
                        number(slew_ns),
                        number(load_pf)
                    ),
                    Some(_) => {}
                }
            }
            let is_date = row[date].len() == 10
                && row[date].char_indices().all(|(k, c)| if k == 4 || k == 7 { c == '-' } else { c.is_ascii_digit() });
            if !is_date {
                bail!("{} line {line}: date {:?} is not a run date such as 2026-12-20", csv.path.display(), row[date]);
            }
            if !comparison.dates.contains(&row[date]) {
                comparison.dates.push(row[date].clone());
            }
            comparison.rows.push(Comparison {
                figure: row[figure].clone(),
                unit: row[unit].clone(),
                cell_value: row[cell_value].clone(),
                kit_value: row[kit_value].clone(),
                ratio: row[ratio].clone(),
                note: row[note].clone(),
            });
        }
        let (slew_ns, load_pf, _) = drive.with_context(|| {
            format!("{} gives no slew_ns and load_pf for {} at {}", csv.path.display(), cell.name, corner.name)
        })?;
        if !comparison.rows.iter().any(|row| row.figure == "purpose") {
            bail!("{} has no purpose row for {} at {}", csv.path.display(), cell.name, corner.name);
        }
        comparison.slew_ns = slew_ns;
        comparison.load_pf = load_pf;
        comparisons.push(comparison);
    }
    Ok(comparisons)
}

fn read_sweep(cell: &Cell, sources: &Sources) -> Result<Vec<Panel>> {
    let csv = Csv::load(&sources.path(&sources.sweep), "make compare")?;
    let [name, kit, corner_at, pin, edge, slew, load, cell_delay, kit_delay] = csv.columns([
        "cell", "kit_cell", "corner", "pin", "edge", "slew_ns", "load_pf", "cell_delay_ps", "kit_delay_ps",
    ])?;
    let rows = csv.rows_of(cell, [name, kit])?;

    let mut panels = Vec::new();
    for (corner, _) in &sources.libraries {
        let mine: Vec<_> = rows.iter().filter(|(_, row)| row[corner_at] == corner.name).collect();
        if mine.is_empty() {
            bail!("{} has no row for {} at {}", csv.path.display(), cell.name, corner.name);
        }
        let mut panel = Panel { corner: corner.name.clone(), slew_ns: 0.0, curves: Vec::new() };
        for (k, (line, row)) in mine.iter().enumerate() {
            let (name, when) = match row[pin].split_once(" when ") {
                Some((name, when)) => (name, Some(when.to_string())),
                None => (row[pin].as_str(), None),
            };
            let input = cell.inputs.iter().position(|input| input == name).with_context(|| {
                format!("{} line {line}: pin {} is not an input of {}", csv.path.display(), row[pin], cell.name)
            })?;
            let output_edge = match row[edge].as_str() {
                "rise" => Edge::Rise,
                "fall" => Edge::Fall,
                other => bail!("{} line {line}: edge {other:?} is neither rise nor fall", csv.path.display()),
            };
            let slew_ns = csv.number(*line, "slew_ns", &row[slew])?;
            if k == 0 {
                panel.slew_ns = slew_ns;
            } else if !same(slew_ns, panel.slew_ns) {
                bail!(
                    "{} line {line}: slew {} ns, and the first row of {} at {} gives {} ns",
                    csv.path.display(),
                    row[slew],
                    cell.name,
                    corner.name,
                    number(panel.slew_ns)
                );
            }
            let point = (
                csv.number(*line, "load_pf", &row[load])?,
                csv.number(*line, "cell_delay_ps", &row[cell_delay])?,
                csv.number(*line, "kit_delay_ps", &row[kit_delay])?,
            );
            let at = match panel.curves.iter().position(|curve| curve.input == input && curve.when == when && curve.edge == output_edge) {
                Some(at) => at,
                None => {
                    panel.curves.push(Curve { input, when, edge: output_edge, points: Vec::new() });
                    panel.curves.len() - 1
                }
            };
            let curve = &mut panel.curves[at];
            if curve.points.iter().any(|(other, _, _)| same(*other, point.0)) {
                bail!("{} line {line}: load {} pF is given twice for pin {} {}", csv.path.display(), row[load], row[pin], row[edge]);
            }
            curve.points.push(point);
        }
        panel.curves.sort_by_key(|curve| (curve.input, curve.when.clone(), curve.edge));
        for curve in &mut panel.curves {
            curve.points.sort_by(|a, b| a.0.total_cmp(&b.0));
        }
        panels.push(panel);
    }
    Ok(panels)
}

fn title(out: &mut String, text: &str, underline: char) {
    let _ = writeln!(out, "{text}\n{}\n", underline.to_string().repeat(text.chars().count()));
}

/// A list-table with a header row; an empty entry stays empty.
fn list_table(out: &mut String, caption: &str, header: &[String], rows: &[Vec<String>]) {
    let directive = format!(".. list-table:: {caption}");
    let _ = writeln!(out, "{}\n   :header-rows: 1\n", directive.trim_end());
    for row in std::iter::once(header).chain(rows.iter().map(Vec::as_slice)) {
        for (k, entry) in row.iter().enumerate() {
            let lead = if k == 0 { "   * -" } else { "     -" };
            if entry.is_empty() {
                let _ = writeln!(out, "{lead}");
            } else {
                let _ = writeln!(out, "{lead} {entry}");
            }
        }
    }
    out.push('\n');
}

/// Words joined as "a, b and c".
fn words(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// Plain text wrapped at 78 columns.
fn paragraph(out: &mut String, text: &str) {
    let mut line = String::new();
    for word in text.split_whitespace() {
        if !line.is_empty() && line.len() + 1 + word.len() > 78 {
            let _ = writeln!(out, "{line}");
            line.clear();
        }
        if !line.is_empty() {
            line.push(' ');
        }
        line.push_str(word);
    }
    let _ = writeln!(out, "{line}\n");
}

/// Free text with reStructuredText's markup characters taken literally.
fn escape(text: &str) -> String {
    let mut out = String::new();
    for c in text.chars() {
        if matches!(c, '\\' | '*' | '`' | '|' | '_') {
            out.push('\\');
        }
        out.push(c);
    }
    out
}

fn sentence(about: &str) -> String {
    let mut chars = about.trim().trim_end_matches('.').chars();
    match chars.next() {
        Some(first) => format!("{}{}.", first.to_uppercase(), chars.as_str()),
        None => String::new(),
    }
}

fn write_rst(
    cell: &Cell,
    liberty: &Liberty,
    lef_width: Option<f64>,
    site: &Site,
    comparisons: &[CornerComparison],
    ring: Option<&Ring>,
    inputs: &[String],
) -> Result<String> {
    let mut out = String::new();
    let _ = writeln!(out, ".. Generated by geslice datasheet from {}; regenerate with make datasheets\n", words(inputs));
    title(&mut out, &cell.name, '=');

    let width = lef_width.unwrap_or(liberty.area / site.height);
    let sites = width / site.width;
    let mut text = format!(
        "{} The output follows ``{} = {}``. The cell is {} sites of {} um wide ({} um) and {} um high, with an \
         area of {} um\\ :sup:`2`.",
        sentence(&cell.about),
        cell.output,
        cell.function()?,
        number(sites),
        number(site.width),
        number(width),
        number(site.height),
        number(liberty.area)
    );
    if lef_width.is_none() {
        text.push_str(" The width is the Liberty area over the row height, because the cell has no LEF in the build folder.");
    }
    let _ = write!(text, " Its nearest kit cell is ``{}``.", cell.nearest_kit_cell);
    paragraph(&mut out, &text);
    let names: Vec<String> = liberty.corners.iter().map(|figures| format!("``{}``", figures.corner.name)).collect();
    let mut run_dates: Vec<String> = Vec::new();
    for date in comparisons.iter().flat_map(|comparison| &comparison.dates) {
        let text = format!("the run of {date}");
        if !run_dates.contains(&text) {
            run_dates.push(text);
        }
    }
    paragraph(
        &mut out,
        &format!(
            "The figures are read from the Liberty library of each corner ({}) and from the comparison with the kit \
             cell of {}.",
            words(&names),
            words(&run_dates)
        ),
    );

    // ports
    title(&mut out, "Ports", '-');
    paragraph(&mut out, "Input capacitance is the Liberty pin ``capacitance`` in fF, the mean of both input edges.");
    let mut header = vec!["Port".to_string(), "Direction".to_string()];
    header.extend(liberty.corners.iter().map(|figures| figures.corner.name.clone()));
    let mut rows = Vec::new();
    for (k, input) in cell.inputs.iter().enumerate() {
        let mut row = vec![format!("``{input}``"), "input".to_string()];
        row.extend(liberty.corners.iter().map(|figures| number(figures.capacitance[k])));
        rows.push(row);
    }
    let mut row = vec![format!("``{}``", cell.output), "output".to_string()];
    row.extend(liberty.corners.iter().map(|_| String::new()));
    rows.push(row);
    list_table(&mut out, "", &header, &rows);
    let first = liberty.corners[0].max_capacitance;
    let loads: Vec<String> = if liberty.corners.iter().all(|figures| figures.max_capacitance == first) {
        vec![format!("{} pF at every corner", number(first))]
    } else {
        liberty
            .corners
            .iter()
            .map(|figures| format!("{} pF at ``{}``", number(figures.max_capacitance), figures.corner.name))
            .collect()
    };
    paragraph(&mut out, &format!("``max_capacitance`` of {} is {}.", cell.output, words(&loads)));

    // timing and energy
    title(&mut out, "Delay, slew and energy", '-');
    paragraph(
        &mut out,
        &format!(
            "Delay (``cell_rise``, ``cell_fall``) and output slew (``rise_transition``, ``fall_transition``) are \
             given in ps, and internal energy (``rise_power``, ``fall_power``) in fJ. Each is the Liberty table's \
             entry at an input slew of {} ns and at three of its load index points. The energy of a single edge does \
             not compare with the kit's Liberty, which splits a cycle's energy differently, but the sum of both edges \
             does (``doc/characterisation.rst``).",
            number(SLEW_NS)
        ),
    );
    let mut header = vec!["Arc".to_string(), "Figure".to_string()];
    header.extend(LOADS_PF.iter().map(|load| format!("{} pF", number(*load))));
    for figures in &liberty.corners {
        let mut rows = Vec::new();
        for (arc, values) in liberty.arcs.iter().zip(&figures.arcs) {
            for (k, (name, unit, _)) in FIGURES.iter().enumerate() {
                let mut row = vec![arc_label(cell, arc), format!("``{name}`` ({unit})")];
                row.extend(values[k].iter().map(|value| number(*value)));
                rows.push(row);
            }
        }
        list_table(&mut out, &format!("``{}``", figures.corner.name), &header, &rows);
    }

    // input order
    if let (Some(arrival), Some(Purpose::Figure(figure, _))) = (&cell.arrival, purpose(cell)?) {
        if let Some(first) = liberty.corners.first().filter(|figures| !figures.order.is_empty()) {
            write_input_order(&mut out, cell, arrival, &figure, liberty, comparisons, first)?;
        }
    }

    if let Some(ring) = ring {
        write_ring(&mut out, cell, ring);
    }

    // leakage
    title(&mut out, "Leakage", '-');
    paragraph(&mut out, "Leakage power is given in pW for each input state, and ``cell_leakage_power`` is the mean of the states.");
    let mut header = vec!["State".to_string()];
    header.extend(liberty.corners.iter().map(|figures| figures.corner.name.clone()));
    let mut rows = Vec::new();
    for (k, state) in liberty.states.iter().enumerate() {
        let mut row = vec![state_label(state)];
        row.extend(liberty.corners.iter().map(|figures| number(figures.leakage[k])));
        rows.push(row);
    }
    let mut row = vec!["``cell_leakage_power``".to_string()];
    row.extend(liberty.corners.iter().map(|figures| number(figures.cell_leakage)));
    rows.push(row);
    list_table(&mut out, "", &header, &rows);

    // comparison with the kit
    title(&mut out, &format!("Comparison with {}", cell.nearest_kit_cell), '-');
    let purpose_text = match purpose(cell)? {
        Some(Purpose::Step { input, low, high }) => format!(
            " The ``purpose`` row is the figure the cell exists for, the step of the delay from {input} between \
             ``{low}`` and ``{high}`` on the output edge that moves more, which its note names. The kit cell has no \
             such step, so the row gives no kit value or ratio, and the cell is compared with the kit cell in each \
             state."
        ),
        Some(Purpose::Figure(..)) => " The ``purpose`` row repeats the figure the cell exists for, which its note names.".to_string(),
        None => String::new(),
    };
    paragraph(
        &mut out,
        &format!(
            "``geslice compare`` simulates the cell and ``{}`` alike after extraction, each driven by the same ramp \
             (the kit cell's output slew at a fan-out of four) into the same load (four input capacitances of the kit \
             cell). The ratio is the cell's value over the kit cell's.{purpose_text}",
            cell.nearest_kit_cell
        ),
    );
    let header = vec![
        "Figure".to_string(),
        "Unit".to_string(),
        format!("``{}``", cell.name),
        format!("``{}``", cell.nearest_kit_cell),
        "Ratio".to_string(),
    ];
    for comparison in comparisons {
        let rows: Vec<Vec<String>> = comparison
            .rows
            .iter()
            .map(|row| {
                let figure = if row.note.is_empty() {
                    format!("``{}``", row.figure)
                } else {
                    format!("``{}`` ({})", row.figure, escape(&row.note))
                };
                vec![figure, row.unit.clone(), row.cell_value.clone(), row.kit_value.clone(), row.ratio.clone()]
            })
            .collect();
        let caption = format!(
            "``{}``, a {} ns ramp into {} pF",
            comparison.corner,
            number(comparison.slew_ns),
            number(comparison.load_pf)
        );
        list_table(&mut out, &caption, &header, &rows);
    }

    // plot
    title(&mut out, "Delay against load", '-');
    paragraph(
        &mut out,
        &format!(
            "The plot gives the delay of each input and output edge against load at each corner, the cell in solid \
             lines and ``{}`` dashed. Each panel names its corner and the input slew of both cells.",
            cell.nearest_kit_cell
        ),
    );
    let _ = writeln!(out, ".. image:: {}.svg", cell.name);
    Ok(out)
}

/// An axis from `start` in `count` steps, each 1, 2 or 5 times a power of ten.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Axis {
    start: f64,
    step: f64,
    count: usize,
}

impl Axis {
    /// From zero, or below it for a negative least value, to the greatest value or past it.
    fn spanning(least: f64, greatest: f64) -> Axis {
        let low = least.min(0.0);
        let high = if greatest > low { greatest } else { low + 1.0 };
        let raw = (high - low) / 5.0;
        let power = 10f64.powf(raw.log10().floor());
        let step = [1.0, 2.0, 5.0, 10.0].iter().map(|factor| factor * power).find(|step| *step >= raw * (1.0 - 1e-9));
        let step = step.unwrap_or(10.0 * power);
        let start = (low / step + 1e-9).floor() * step;
        let count = ((high - start) / step - 1e-9).ceil().max(1.0) as usize;
        Axis { start, step, count }
    }

    fn end(&self) -> f64 {
        self.start + self.step * self.count as f64
    }

    fn ticks(&self) -> Vec<f64> {
        (0..=self.count).map(|k| self.start + self.step * k as f64).collect()
    }

    /// Where a value falls between `from` (at start) and `to` (at the end).
    fn place(&self, value: f64, from: f64, to: f64) -> f64 {
        from + (value - self.start) / (self.end() - self.start) * (to - from)
    }
}

/// A tick label without the rounding noise of the steps.
fn tick(value: f64, step: f64) -> String {
    number((value / step).round() * step)
}

/// Least and greatest delay, cell and kit alike, and greatest load.
fn extent(panels: &[Panel]) -> (f64, f64, f64) {
    let points = panels.iter().flat_map(|panel| &panel.curves).flat_map(|curve| &curve.points);
    let mut least = f64::INFINITY;
    let mut greatest = f64::NEG_INFINITY;
    let mut load = 0.0f64;
    for (point_load, cell_delay, kit_delay) in points {
        least = least.min(cell_delay.min(*kit_delay));
        greatest = greatest.max(cell_delay.max(*kit_delay));
        load = load.max(*point_load);
    }
    (least, greatest, load)
}

const COLOURS: [&str; 8] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#e377c2", "#17becf"];
const PANEL_WIDTH: f64 = 240.0;
const PANEL_HEIGHT: f64 = 180.0;
const LEFT: f64 = 64.0;
const GAP: f64 = 60.0;
const TOP: f64 = 40.0;
const LEGEND_ITEM: f64 = 170.0;

fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rising",
        Edge::Fall => "falling",
    }
}

fn slews(values: &[f64]) -> String {
    if values.is_empty() {
        "none".to_string()
    } else {
        values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
    }
}

/// The section on the input that arrives last: in which sense it is fast, and where its purpose edge
/// is the slower one.
fn write_input_order(
    out: &mut String,
    cell: &Cell,
    arrival: &[String],
    figure: &str,
    liberty: &Liberty,
    comparisons: &[CornerComparison],
    first: &CornerFigures,
) -> Result<()> {
    let (edge, last) = figure.split_once(':').context("purpose figure names no input")?;
    let others: Vec<String> = first.order.iter().map(|order| order.other.clone()).collect();
    let index = |input: &str| cell.inputs.iter().position(|name| name == input).context("arrival names an unknown input");
    let last_index = index(last)?;
    title(out, "Input order", '-');

    let mut capacitances = Vec::new();
    let mut smallest_everywhere = true;
    for other in &others {
        let k = index(other)?;
        capacitances.push(format!("{} fF on {other}", number(first.capacitance[k])));
        smallest_everywhere &= liberty.corners.iter().all(|figures| figures.capacitance[last_index] < figures.capacitance[k]);
    }
    let sense = if smallest_everywhere {
        format!(
            "{last} is the fast input in the sense of logical effort, because it has the smaller input capacitance at \
             every corner ({} fF against {} at ``{}``) and so loads its driver less for the same drive.",
            number(first.capacitance[last_index]),
            words(&capacitances),
            first.corner.name
        )
    } else {
        format!(
            "{last} has an input capacitance of {} fF against {} at ``{}``.",
            number(first.capacitance[last_index]),
            words(&capacitances),
            first.corner.name
        )
    };
    paragraph(
        out,
        &format!(
            "The inputs arrive in the order {} (key ``arrival``), and {last}, which arrives last, is placed on the \
             inner transistor of the stack next to {}. {sense} Its ``{edge}`` is not the smaller one at every input \
             slew. The table gives the input slews of the Liberty index (ns) at which the ``{edge}`` of each input \
             is the smaller at every load, and those at which the order changes with the load.",
            words(arrival),
            cell.output
        ),
    );
    let mut header = vec!["Corner".to_string(), "Against".to_string(), format!("{last} faster")];
    header.push("other input faster".to_string());
    header.push("depends on the load".to_string());
    let mut rows = Vec::new();
    for figures in &liberty.corners {
        for order in &figures.order {
            rows.push(vec![
                format!("``{}``", figures.corner.name),
                order.other.clone(),
                slews(&order.last_faster),
                slews(&order.other_faster),
                slews(&order.either),
            ]);
        }
    }
    list_table(out, "", &header, &rows);

    // the same edges at the comparison's drive
    let mut drives = Vec::new();
    for comparison in comparisons {
        let value = |input: &str| comparison.rows.iter().find(|row| row.figure == format!("{edge}:{input}")).map(|row| row.cell_value.clone());
        let Some(mine) = value(last) else { continue };
        let mut parts = vec![format!("{mine} ps from {last}")];
        for other in &others {
            if let Some(theirs) = value(other) {
                parts.push(format!("{theirs} ps from {other}"));
            }
        }
        drives.push(format!(
            "{} at ``{}`` ({} ns, {} pF)",
            words(&parts),
            comparison.corner,
            number(comparison.slew_ns),
            number(comparison.load_pf)
        ));
    }
    if !drives.is_empty() {
        paragraph(out, &format!("At the drive of the comparison with the kit cell, ``{edge}`` is {}.", words(&drives)));
    }
    Ok(())
}

/// The routed block's ring at transistor level and in static timing, one row a corner.
struct Ring {
    date: String,
    /// corner, periods in ns with every TRIM low, every TRIM high and the first TRIM high
    spice: Vec<(String, [f64; 3])>,
    /// the typical corner's periods from static timing, each state on its own arcs
    sta: (String, [f64; 3]),
}

const RING_STATES: [&str; 3] = ["low", "high", "first"];

fn read_ring(sources: &Sources) -> Result<Ring> {
    let path = sources.path(&sources.block);
    let csv = Csv::load(&path, "make block-report")?;
    let [date, figure, value] = csv.columns(["date", "figure", "value"])?;
    let find = |name: &str| -> Result<(f64, String)> {
        let (line, row) = csv
            .rows
            .iter()
            .find(|(_, row)| row[figure] == name)
            .with_context(|| format!("{} has no row {name}", path.display()))?;
        Ok((csv.number(*line, "value", &row[value])?, row[date].clone()))
    };
    let periods = |source: &str, corner: &str| -> Result<([f64; 3], String)> {
        let mut found = [0.0; 3];
        let mut day = String::new();
        for (k, state) in RING_STATES.iter().enumerate() {
            let (period, date) = find(&format!("{source}_ring_period_{corner}_trim_{state}"))?;
            if !(period > 0.0) {
                bail!("{}: {source}_ring_period_{corner}_trim_{state} is {period}, not a period", path.display());
            }
            found[k] = period;
            day = date;
        }
        Ok((found, day))
    };
    let mut spice = Vec::new();
    let mut date_seen = String::new();
    for (corner, _) in &sources.libraries {
        let (found, day) = periods("spice", &corner.name)?;
        spice.push((corner.name.clone(), found));
        date_seen = day;
    }
    let typical = sources.libraries.first().map(|(corner, _)| corner.name.clone()).context("no corner")?;
    let (sta, _) = periods("sta", &typical)?;
    Ok(Ring { date: date_seen, spice, sta: (typical, sta) })
}

fn percent_step(periods: &[f64; 3], k: usize) -> f64 {
    100.0 * (periods[k] / periods[0] - 1.0)
}

fn write_ring(out: &mut String, cell: &Cell, ring: &Ring) {
    title(out, "Trim step in the routed ring", '-');
    paragraph(
        out,
        &format!(
            "The ring of the routed block (``doc/block.rst``) is made of ``{}`` stages behind a NAND. \
             ``make block-report`` simulates it at transistor level with ngspice, from the extracted cells and the resistance and capacitance of the \
             ring's nets in the block's SPEF, and times it with OpenSTA at ``{}`` with each TRIM state on its own \
             arcs (run of {}). The table gives the period with every TRIM low, the step with every TRIM high and the \
             step with the first TRIM high, as a percentage of the first period, with the first step also in ps.",
            cell.name, ring.sta.0, ring.date
        ),
    );
    let header: Vec<String> =
        ["Corner", "Source", "Period (ns)", "Every TRIM high (%)", "First TRIM high (%)", "First TRIM high (ps)"].map(String::from).to_vec();
    let mut rows = Vec::new();
    let mut row = |corner: &str, source: &str, periods: &[f64; 3]| {
        rows.push(vec![
            format!("``{corner}``"),
            source.to_string(),
            number(periods[0]),
            format!("{:.2}", percent_step(periods, 1)),
            format!("{:.2}", percent_step(periods, 2)),
            format!("{:.2}", 1000.0 * (periods[2] - periods[0])),
        ]);
    };
    for (corner, periods) in &ring.spice {
        row(corner, "ngspice", periods);
        if *corner == ring.sta.0 {
            row(corner, "OpenSTA", &ring.sta.1);
        }
    }
    list_table(out, "", &header, &rows);
    let (spice, sta) = (ring.spice.iter().find(|(corner, _)| *corner == ring.sta.0).map(|(_, periods)| periods), &ring.sta.1);
    let ratio = spice.map(|periods| percent_step(periods, 1) / percent_step(sta, 1)).unwrap_or(f64::NAN);
    paragraph(
        out,
        &format!(
            "The Liberty's tables understate a trim step in a ring (here {:.2} times at ``{}``), because the trimmed \
             stage's falling output has a slow tail that delays the next stage more than a straight ramp of the same \
             20 to 80 % slew does. The tables are right at their own conditions, so the step of a ring is taken from \
             SPICE.",
            ratio, ring.sta.0
        ),
    );
}

fn write_svg(cell: &Cell, panels: &[Panel], sweep: &Path) -> String {
    let (least, greatest, load) = extent(panels);
    let delay_axis = Axis::spanning(least, greatest);
    let load_axis = Axis::spanning(0.0, load);

    // one colour for each input and edge over every panel
    let mut keys: Vec<(usize, Option<String>, Edge)> =
        panels.iter().flat_map(|panel| &panel.curves).map(|curve| (curve.input, curve.when.clone(), curve.edge)).collect();
    keys.sort();
    keys.dedup();
    let colour = |key: (usize, Option<String>, Edge)| {
        COLOURS[keys.iter().position(|other| *other == key).unwrap_or(0) % COLOURS.len()]
    };

    let width = LEFT + panels.len() as f64 * PANEL_WIDTH + panels.len().saturating_sub(1) as f64 * GAP + 20.0;
    let per_row = ((width - LEFT) / LEGEND_ITEM).floor().max(1.0) as usize;
    let legend_rows = (keys.len() + 2).div_ceil(per_row);
    let legend_top = TOP + PANEL_HEIGHT + 56.0;
    let height = legend_top + legend_rows as f64 * 20.0 + 10.0;

    let mut out = String::new();
    let _ = writeln!(
        out,
        "<!-- Generated by geslice datasheet from {}; regenerate with make datasheets -->",
        sweep.display()
    );
    let _ = writeln!(
        out,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{width:.0}\" height=\"{height:.0}\" viewBox=\"0 0 {width:.0} {height:.0}\" font-family=\"sans-serif\" font-size=\"11\">"
    );
    let _ = writeln!(out, "<rect width=\"{width:.0}\" height=\"{height:.0}\" fill=\"white\"/>");

    for (k, panel) in panels.iter().enumerate() {
        let left = LEFT + k as f64 * (PANEL_WIDTH + GAP);
        let (right, top, bottom) = (left + PANEL_WIDTH, TOP, TOP + PANEL_HEIGHT);
        let x = |value: f64| load_axis.place(value, left, right);
        let y = |value: f64| delay_axis.place(value, bottom, top);
        let _ = writeln!(out, "<g>");
        let _ = writeln!(
            out,
            "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\" font-weight=\"bold\">{}, {} ns</text>",
            (left + right) / 2.0,
            top - 12.0,
            panel.corner,
            number(panel.slew_ns)
        );

        // grid and ticks
        for value in delay_axis.ticks() {
            let at = y(value);
            let _ = writeln!(out, "<line x1=\"{left:.1}\" y1=\"{at:.1}\" x2=\"{right:.1}\" y2=\"{at:.1}\" stroke=\"#dddddd\"/>");
            let _ = writeln!(
                out,
                "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>",
                left - 6.0,
                at + 4.0,
                tick(value, delay_axis.step)
            );
        }
        for value in load_axis.ticks() {
            let at = x(value);
            let _ = writeln!(out, "<line x1=\"{at:.1}\" y1=\"{top:.1}\" x2=\"{at:.1}\" y2=\"{bottom:.1}\" stroke=\"#dddddd\"/>");
            let _ = writeln!(
                out,
                "<text x=\"{at:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>",
                bottom + 16.0,
                tick(value, load_axis.step)
            );
        }
        let _ = writeln!(
            out,
            "<rect x=\"{left:.1}\" y=\"{top:.1}\" width=\"{PANEL_WIDTH:.1}\" height=\"{PANEL_HEIGHT:.1}\" fill=\"none\" stroke=\"black\"/>"
        );
        let _ = writeln!(out, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">load (pF)</text>", (left + right) / 2.0, bottom + 34.0);
        if k == 0 {
            let (label_x, label_y) = (left - 44.0, (top + bottom) / 2.0);
            let _ = writeln!(
                out,
                "<text x=\"{label_x:.1}\" y=\"{label_y:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 {label_x:.1} {label_y:.1})\">delay (ps)</text>"
            );
        }

        // curves, kit dashed under the cell
        for curve in &panel.curves {
            let colour = colour((curve.input, curve.when.clone(), curve.edge));
            let kit: Vec<String> = curve.points.iter().map(|(load, _, delay)| format!("{:.1},{:.1}", x(*load), y(*delay))).collect();
            let mine: Vec<String> = curve.points.iter().map(|(load, delay, _)| format!("{:.1},{:.1}", x(*load), y(*delay))).collect();
            let _ = writeln!(
                out,
                "<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" stroke-dasharray=\"5 3\" points=\"{}\"/>",
                kit.join(" ")
            );
            let _ = writeln!(out, "<polyline fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" points=\"{}\"/>", mine.join(" "));
            for (load, delay, _) in &curve.points {
                let _ = writeln!(out, "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"2\" fill=\"{colour}\"/>", x(*load), y(*delay));
            }
        }
        let _ = writeln!(out, "</g>");
    }

    // legend
    let mut items: Vec<(String, &str, bool)> = keys
        .iter()
        .map(|(input, when, edge)| {
            let mut label = format!("{} to {} {}", cell.inputs[*input], cell.output, edge_word(*edge));
            if let Some(when) = when {
                let _ = write!(label, " when {}", when.replace('&', "&amp;"));
            }
            (label, colour((*input, when.clone(), *edge)), false)
        })
        .collect();
    items.push((cell.name.clone(), "black", false));
    items.push((cell.nearest_kit_cell.clone(), "black", true));
    for (k, (label, colour, dashed)) in items.iter().enumerate() {
        let left = LEFT + (k % per_row) as f64 * LEGEND_ITEM;
        let at = legend_top + (k / per_row) as f64 * 20.0;
        let dash = if *dashed { " stroke-dasharray=\"5 3\"" } else { "" };
        let _ = writeln!(
            out,
            "<line x1=\"{left:.1}\" y1=\"{at:.1}\" x2=\"{:.1}\" y2=\"{at:.1}\" stroke=\"{colour}\" stroke-width=\"1.5\"{dash}/>",
            left + 24.0
        );
        let _ = writeln!(out, "<text x=\"{:.1}\" y=\"{:.1}\">{label}</text>", left + 30.0, at + 4.0);
    }
    out.push_str("</svg>\n");
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::tests::typical;

    const NAND: &str = include_str!("../cells/gs_nand2rst_1.toml");
    const FIXTURES: [&str; 6] =
        ["sheet_typ.lib", "sheet_slow.lib", "sheet_fast.lib", "sheet_nand.lef", "sheet_compare.csv", "sheet_sweep.csv"];

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
    }

    fn corners() -> Vec<Corner> {
        let slow = Corner { name: "slow_1p08V_125C".into(), process: "ss".into(), vdd: 1.08, temp: 125.0 };
        let fast = Corner { name: "fast_1p32V_m40C".into(), process: "ff".into(), vdd: 1.32, temp: -40.0 };
        vec![typical(), slow, fast]
    }

    fn sources(root: &Path) -> Sources {
        let libraries = corners().into_iter().zip(&FIXTURES[..3]).map(|(corner, file)| (corner, PathBuf::from(file))).collect();
        Sources {
            root: root.to_path_buf(),
            libraries,
            lef: FIXTURES[3].into(),
            compare: FIXTURES[4].into(),
            sweep: FIXTURES[5].into(),
            block: "sheet_block.csv".into(),
        }
    }

    const SITE: Site = Site { width: 0.48, height: 3.78 };

    fn sheet(sources: &Sources) -> Result<Sheet> {
        datasheet(&Cell::parse(NAND).unwrap(), sources, &SITE)
    }

    /// The fixtures copied to a folder of their own, one of them changed.
    fn changed(tag: &str, file: &str, change: impl Fn(String) -> String) -> (PathBuf, Sources) {
        let root = std::env::temp_dir().join(format!("geslice-sheet-{tag}-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        for name in FIXTURES {
            let text = std::fs::read_to_string(cases().join(name)).unwrap();
            let text = if name == file { change(text) } else { text };
            std::fs::write(root.join(name), text).unwrap();
        }
        let sources = sources(&root);
        (root, sources)
    }

    fn failure(tag: &str, file: &str, change: impl Fn(String) -> String) -> String {
        let (root, sources) = changed(tag, file, change);
        let error = format!("{:#}", sheet(&sources).err().expect("the datasheet must fail"));
        std::fs::remove_dir_all(&root).unwrap();
        error
    }

    fn rows(entries: &[&str]) -> String {
        let mut text = String::new();
        for (k, entry) in entries.iter().enumerate() {
            let lead = if k == 0 { "   * -" } else { "     -" };
            if entry.is_empty() {
                text.push_str(&format!("{lead}\n"));
            } else {
                text.push_str(&format!("{lead} {entry}\n"));
            }
        }
        text
    }

    #[test]
    fn page_holds_the_expected_rows() {
        let rst = sheet(&sources(&cases())).unwrap().rst;
        let cell = Cell::parse(NAND).unwrap();
        assert!(rst.starts_with(
            ".. Generated by geslice datasheet from cells/gs_nand2rst_1.toml, sheet_typ.lib, sheet_slow.lib, sheet_fast.lib, sheet_nand.lef, sheet_compare.csv and sheet_sweep.csv; regenerate with make datasheets\n\ngs_nand2rst_1\n=============\n\n"
        ), "{rst}");
        let flat = rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains(&sentence(&cell.about)), "{flat}");
        assert!(flat.contains("The output follows ``Y = !(A&RESET_B)``. The cell is 5 sites of 0.48 um wide (2.4 um) and 3.78 um high, with an area of 9.072 um\\ :sup:`2`. Its nearest kit cell is ``sg13g2_nand2_1``."), "{flat}");
        assert!(!flat.contains("no LEF"));
        assert!(flat.contains("from the comparison with the kit cell of the run of 2026-12-20."), "{flat}");

        // ports
        assert!(rst.contains(&rows(&["Port", "Direction", "typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C"])));
        assert!(rst.contains(&rows(&["``A``", "input", "1.1", "2.1", "3.1"])), "{rst}");
        assert!(rst.contains(&rows(&["``RESET_B``", "input", "1.2", "2.2", "3.2"])), "{rst}");
        assert!(rst.contains(&rows(&["``Y``", "output", "", "", ""])), "{rst}");
        assert!(flat.contains("``max_capacitance`` of Y is 0.3 pF at ``typ_1p20V_27C``, 0.2 pF at ``slow_1p08V_125C`` and 0.25 pF at ``fast_1p32V_m40C``."), "{flat}");

        // leakage of every state, and the cell's as the Liberty gives it
        assert!(rst.contains(&rows(&["State", "typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C"])));
        for (s, state) in ["``!A&!RESET_B``", "``A&!RESET_B``", "``!A&RESET_B``", "``A&RESET_B``"].iter().enumerate() {
            let values: Vec<String> = (1..=3).map(|c| format!("{c}0{}", s + 1)).collect();
            assert!(rst.contains(&rows(&[state, &values[0], &values[1], &values[2]])), "{state}: {rst}");
        }
        assert!(rst.contains(&rows(&["``cell_leakage_power``", "109", "209", "309"])), "{rst}");

        // comparison, with the ramp and load of each corner and the purpose row's note
        assert!(rst.contains("Comparison with sg13g2_nand2_1\n------------------------------\n"));
        for (c, corner) in corners().iter().enumerate() {
            let c = c + 1;
            assert!(rst.contains(&format!(".. list-table:: ``{}``, a 0.05{c} ns ramp into 0.01{c} pF\n", corner.name)), "{rst}");
        }
        assert!(rst.contains(&rows(&["Figure", "Unit", "``gs_nand2rst_1``", "``sg13g2_nand2_1``", "Ratio"])));
        assert!(rst.contains(&rows(&["``area``", "um2", "1.11", "1.12", "1.13"])), "{rst}");
        assert!(rst.contains(&rows(&["``leakage:A&RESET_B``", "pW", "4.21", "4.22", "4.23"])), "{rst}");
        assert!(rst.contains(&rows(&["``purpose`` (cell\\_fall:A, the fast input)", "ps", "6.31", "6.32", "6.33"])), "{rst}");
        assert!(!rst.contains("9.91"), "a row of another cell");
        assert!(rst.ends_with("\n.. image:: gs_nand2rst_1.svg\n"), "{rst}");
    }

    fn delay_table(rows: &[[f64; 2]]) -> Table {
        Table { index_1: vec![0.02, 0.1, 0.3][..rows.len()].to_vec(), index_2: vec![0.001, 0.1], values: rows.iter().map(|row| row.to_vec()).collect() }
    }

    fn nand_output(a_fall: Table, reset_fall: Table) -> OutputPin {
        let timing = |pin: &str, fall: Table| crate::libcheck::Timing {
            related_pin: pin.into(),
            when: None,
            timing_sense: Some("negative_unate".into()),
            cell_rise: fall.clone(),
            cell_fall: fall.clone(),
            rise_transition: fall.clone(),
            fall_transition: fall,
        };
        OutputPin {
            name: "Y".into(),
            function: Some("!(A&RESET_B)".into()),
            max_capacitance: Some(0.1),
            timing: vec![timing("A", a_fall), timing("RESET_B", reset_fall)],
            power: Vec::new(),
        }
    }

    #[test]
    fn input_order_finds_where_each_input_falls_faster() {
        let cell = Cell::parse(NAND).unwrap();
        let a = delay_table(&[[0.010, 0.050], [0.020, 0.060], [0.040, 0.090]]);
        let reset = delay_table(&[[0.012, 0.055], [0.019, 0.061], [0.030, 0.080]]);
        let order = input_order(&cell, &nand_output(a.clone(), reset.clone())).unwrap();
        assert_eq!(
            order,
            [InputOrder { other: "RESET_B".into(), last_faster: vec![0.02], other_faster: vec![0.3], either: vec![0.1] }]
        );

        // the same tables exchanged
        let order = input_order(&cell, &nand_output(reset, a)).unwrap();
        assert_eq!((order[0].last_faster.clone(), order[0].other_faster.clone()), (vec![0.3], vec![0.02]));

        // a table on another index is interpolated, and one that ends sooner fails
        let finer = Table { index_1: vec![0.02, 0.06, 0.3], index_2: vec![0.001, 0.05, 0.1], values: vec![vec![0.02, 0.03, 0.04]; 3] };
        assert!((interpolate(&finer, 0.1, 0.075).unwrap() - 0.035).abs() < 1e-12);
        let short = delay_table(&[[0.012, 0.055], [0.019, 0.061]]);
        let error = input_order(&cell, &nand_output(delay_table(&[[0.01, 0.05], [0.02, 0.06], [0.04, 0.09]]), short)).unwrap_err();
        assert!(format!("{error:#}").contains("cell_fall from RESET_B at 0.3 ns and 0.001 pF: 0.3 lies outside the index 0.02, 0.1"), "{error:#}");

        // an input that key arrival names must have a timing group
        let mut output = nand_output(delay_table(&[[0.01, 0.05]]), delay_table(&[[0.01, 0.05]]));
        output.timing.pop();
        assert!(format!("{:#}", input_order(&cell, &output).unwrap_err()).contains("no timing group from RESET_B"));

        // a cell without key arrival has no input order
        let plain = NAND.replace("arrival = [\"RESET_B\", \"A\"]\n", "").replace("asym = \"A=3/2\"\n", "");
        assert!(input_order(&Cell::parse(&plain).unwrap(), &output).unwrap().is_empty());
    }

    #[test]
    fn the_page_says_in_which_sense_the_last_input_is_fast() {
        let rst = sheet(&sources(&cases())).unwrap().rst;
        let flat = rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(rst.contains("Input order\n-----------\n"), "{rst}");
        assert!(flat.contains("A is the fast input in the sense of logical effort, because it has the smaller input capacitance at every corner (1.1 fF against 1.2 fF on RESET_B at ``typ_1p20V_27C``)"), "{flat}");
        assert!(rst.contains(&rows(&["``slow_1p08V_125C``", "RESET_B", "0.0186, 0.0966, 0.174", "none", "none"])), "{rst}");
        assert!(flat.contains("``cell_fall`` is 3.11 ps from A at ``typ_1p20V_27C`` (0.051 ns, 0.011 pF), 3.21 ps"), "{flat}");

        // RESET_B's fall the faster at every point once the two arcs' tables are exchanged
        let (_folder, changed) = changed("order", "sheet_slow.lib", |text| text.replace("0.221", "swap").replace("0.222", "0.221").replace("swap", "0.222"));
        let rst = sheet(&changed).unwrap().rst;
        assert!(rst.contains(&rows(&["``slow_1p08V_125C``", "RESET_B", "none", "0.0186, 0.0966, 0.174", "none"])), "{rst}");
    }

    #[test]
    fn table_entries_are_the_index_points_of_each_corner() {
        // an entry CFA.IJ is corner C, figure F, arc A, row I and column J; 0.0966 ns is row 2, and
        // 0.0234, 0.0648 and 0.18 pF are columns 2, 4 and 5
        let rst = sheet(&sources(&cases())).unwrap().rst;
        let captions: Vec<usize> = corners()
            .iter()
            .map(|corner| rst.find(&format!(".. list-table:: ``{}``\n", corner.name)).unwrap())
            .collect();
        let end = rst.find("\nLeakage\n").unwrap();
        for (c, start) in captions.iter().enumerate() {
            let table = &rst[*start..*captions.get(c + 1).unwrap_or(&end)];
            assert!(table.contains(&rows(&["Arc", "Figure", "0.0234 pF", "0.0648 pF", "0.18 pF"])));
            for (a, arc) in ["A to Y", "RESET_B to Y"].iter().enumerate() {
                for (f, (name, unit, _)) in FIGURES.iter().enumerate() {
                    let entries: Vec<String> = [2, 4, 5].iter().map(|j| format!("{}{}{}.2{j}", c + 1, f + 1, a + 1)).collect();
                    let figure = format!("``{name}`` ({unit})");
                    let expected = rows(&[arc, &figure, &entries[0], &entries[1], &entries[2]]);
                    assert!(table.contains(&expected), "{expected}\nin\n{table}");
                }
            }
        }
    }

    #[test]
    fn missing_liberty_fails_by_name() {
        let mut sources = sources(&cases());
        sources.libraries[1].1 = PathBuf::from("sheet_absent.lib");
        let error = format!("{:#}", sheet(&sources).err().unwrap());
        assert!(error.contains("Liberty of slow_1p08V_125C: cannot read Liberty file") && error.contains("sheet_absent.lib"), "{error}");
    }

    #[test]
    fn cell_missing_from_a_liberty_fails() {
        let error = failure("missing-cell", "sheet_fast.lib", |text| text.replace("cell (gs_nand2rst_1)", "cell (gs_other_1)"));
        assert!(error.contains("cell gs_nand2rst_1 is missing from Liberty file") && error.contains("sheet_fast.lib"), "{error}");
    }

    #[test]
    fn garbled_numbers_fail_by_file() {
        let error = failure("garbled-compare", "sheet_compare.csv", |text| text.replace(",3.21,", ",3.2l,"));
        assert!(error.contains("sheet_compare.csv line 12: cell_value \"3.2l\" is not a number"), "{error}");
        let error = failure("undated-compare", "sheet_compare.csv", |text| {
            text.replacen("2026-12-20,gs_nand2rst_1", ",gs_nand2rst_1", 1)
        });
        assert!(error.contains("sheet_compare.csv line 4: date \"\" is not a run date"), "{error}");
        let error = failure("garbled-drive", "sheet_compare.csv", |text| text.replace(",0.052,", ",0.O52,"));
        assert!(error.contains("sheet_compare.csv line 11: slew_ns \"0.O52\" is not a number"), "{error}");
        let error = failure("garbled-sweep", "sheet_sweep.csv", |text| text.replace(",362.2", ",3622x"));
        assert!(error.contains("sheet_sweep.csv") && error.contains("kit_delay_ps \"3622x\" is not a number"), "{error}");
        let error = failure("garbled-liberty", "sheet_slow.lib", |text| text.replace("capacitance : 0.0021;", "capacitance : 0.00x1;"));
        assert!(error.contains("in Liberty file") && error.contains("sheet_slow.lib") && error.contains("garbled Liberty at line"), "{error}");
        let error = failure("garbled-lef", "sheet_nand.lef", |text| text.replace("SIZE 2.4 BY", "SIZE 2,4 BY"));
        assert!(error.contains("sheet_nand.lef") && error.contains("cannot read"), "{error}");
    }

    #[test]
    fn missing_compare_rows_fail() {
        let error = failure("no-cell", "sheet_compare.csv", |text| text.replace(",gs_nand2rst_1,", ",gs_other_1,"));
        assert!(error.contains("sheet_compare.csv has no row for gs_nand2rst_1"), "{error}");
        let error = failure("no-corner", "sheet_compare.csv", |text| {
            text.lines().filter(|line| !line.contains("fast_1p32V_m40C")).map(|line| format!("{line}\n")).collect()
        });
        assert!(error.contains("sheet_compare.csv has no row for gs_nand2rst_1 at fast_1p32V_m40C"), "{error}");
        // only a delay step may leave the kit value and ratio of its purpose row empty
        let error = failure("blank-kit", "sheet_compare.csv", |text| text.replace("purpose,ps,6.21,6.22,6.23", "purpose,ps,6.21,,"));
        assert!(error.contains("kit_value \"\" is not a number"), "{error}");
        let error = failure("no-purpose", "sheet_compare.csv", |text| text.replace("slow_1p08V_125C,purpose", "slow_1p08V_125C,delay"));
        assert!(error.contains("sheet_compare.csv has no purpose row for gs_nand2rst_1 at slow_1p08V_125C"), "{error}");
        let error = failure("no-sweep", "sheet_sweep.csv", |text| text.replace(",typ_1p20V_27C,", ",tt_1p20V_27C,"));
        assert!(error.contains("sheet_sweep.csv has no row for gs_nand2rst_1 at typ_1p20V_27C"), "{error}");
        let mut sources = sources(&cases());
        sources.compare = PathBuf::from("sheet_absent.csv");
        let error = format!("{:#}", sheet(&sources).err().unwrap());
        assert!(error.contains("cannot read") && error.contains("sheet_absent.csv (run make compare)"), "{error}");
    }

    #[test]
    fn a_load_or_slew_off_the_index_fails() {
        let error = failure("no-load", "sheet_typ.lib", |text| text.replacen("0.039, 0.0648, 0.18", "0.039, 0.065, 0.18", 1));
        assert!(error.contains("sheet_typ.lib: arc A to Y, table cell_rise: load 0.0648 pF is not an index_2 point (0.001, 0.0234, 0.039, 0.065, 0.18)"), "{error}");
        let error = failure("no-slew", "sheet_fast.lib", |text| text.replace("0.0186, 0.0966, 0.174", "0.0186, 0.097, 0.174"));
        assert!(error.contains("sheet_fast.lib: arc A to Y, table cell_rise: input slew 0.0966 ns is not an index_1 point"), "{error}");
    }

    #[test]
    fn inputs_that_disagree_fail() {
        let error = failure("area", "sheet_fast.lib", |text| text.replace("area : 9.072;", "area : 9.5;"));
        assert!(error.contains("has area 9.5 um2, and Liberty file") && error.contains("sheet_typ.lib gives 9.072 um2"), "{error}");
        let error = failure("lef", "sheet_nand.lef", |text| text.replace("SIZE 2.4 BY", "SIZE 1.92 BY"));
        assert!(error.contains("sheet_nand.lef gives 1.92 by 3.78 um, and the Liberty area of gs_nand2rst_1 is 9.072 um2"), "{error}");
        let error = failure("function", "sheet_slow.lib", |text| text.replace("\"!(A&RESET_B)\"", "\"!(A|RESET_B)\""));
        assert!(error.contains("sheet_slow.lib: output pin Y has function \"!(A|RESET_B)\", and the cell source has \"!(A&RESET_B)\""), "{error}");
        let error = failure("kit", "sheet_sweep.csv", |text| text.replacen("sg13g2_nand2_1", "sg13g2_nand2_2", 1));
        assert!(error.contains("sheet_sweep.csv line 4: kit cell sg13g2_nand2_2, and the nearest kit cell of gs_nand2rst_1 is sg13g2_nand2_1"), "{error}");
        let error = failure("drive", "sheet_compare.csv", |text| text.replacen("0.051,0.011", "0.051,0.012", 1));
        assert!(error.contains("line 6: slew 0.051 ns and load 0.011 pF, and line 5 gives 0.051 ns and 0.012 pF"), "{error}");
        let power = |to: &'static str| {
            move |text: String| text.replace("internal_power () {\n        related_pin : \"RESET_B\"", &format!("internal_power () {{\n        related_pin : \"{to}\""))
        };
        let error = failure("power", "sheet_typ.lib", power("B"));
        assert!(error.contains("sheet_typ.lib: no internal_power group RESET_B to Y"), "{error}");
        let error = failure("power-twice", "sheet_typ.lib", power("A"));
        assert!(error.contains("sheet_typ.lib: the internal_power group A to Y is given twice"), "{error}");
        let error = failure("state", "sheet_slow.lib", |text| text.replace("when : \"A&!RESET_B\"", "when : \"A\""));
        assert!(error.contains("sheet_slow.lib: no leakage_power for ``A&!RESET_B``, which the first corner has"), "{error}");
        let error = failure("unit", "sheet_typ.lib", |text| text.replace("  leakage_power_unit : \"1pW\";\n", ""));
        assert!(error.contains("leakage_power_unit of Liberty file") && error.contains("is missing"), "{error}");
    }

    #[test]
    fn equal_loads_are_given_once() {
        let (root, sources) = changed("max", "sheet_slow.lib", |text| text.replace("max_capacitance : 0.2;", "max_capacitance : 0.3;"));
        let flat = sheet(&sources).unwrap().rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains("``max_capacitance`` of Y is 0.3 pF at ``typ_1p20V_27C``, 0.3 pF at ``slow_1p08V_125C`` and 0.25 pF"), "{flat}");

        let fast = root.join("sheet_fast.lib");
        let text = std::fs::read_to_string(&fast).unwrap().replace("max_capacitance : 0.25;", "max_capacitance : 0.3;");
        std::fs::write(&fast, text).unwrap();
        let flat = sheet(&sources).unwrap().rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains("``max_capacitance`` of Y is 0.3 pF at every corner."), "{flat}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn notes_are_taken_literally() {
        assert_eq!(escape("cell_rise:A, *the* `fast` |edge| \\"), "cell\\_rise:A, \\*the\\* \\`fast\\` \\|edge\\| \\\\");
    }

    #[test]
    fn without_a_lef_the_width_is_area_over_height() {
        let mut sources = sources(&cases());
        sources.lef = PathBuf::from("sheet_absent.lef");
        let rst = sheet(&sources).unwrap().rst;
        let flat = rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(flat.contains("The cell is 5 sites of 0.48 um wide (2.4 um)"), "{flat}");
        assert!(flat.contains("The width is the Liberty area over the row height"), "{flat}");
        assert!(rst.lines().next().unwrap().contains("sheet_fast.lib, sheet_compare.csv"), "no LEF in the sources");
    }

    #[test]
    fn csv_fields_keep_quoted_commas() {
        assert_eq!(fields("a,\"b, c\",,\"d \"\"e\"\"\"").unwrap(), ["a", "b, c", "", "d \"e\""]);
        assert!(format!("{:#}", fields("a,\"b").unwrap_err()).contains("not closed"));
        assert!(format!("{:#}", fields("\"a\"b,c").unwrap_err()).contains("more than a comma"));
        let error = failure("fields", "sheet_compare.csv", |text| text.replacen(",um2,1.11,", ",um2,1.11,,", 1));
        assert!(error.contains("sheet_compare.csv line 4 has 13 fields, and the header has 12"), "{error}");
    }

    #[test]
    fn trim_stage_shows_both_trim_states_and_the_trim_capacitance() {
        use crate::liberty::{tests::trim_result, write_library, LibraryCell};
        let cell = Cell::parse(crate::liberty::tests::TRIM).unwrap();
        let root = std::env::temp_dir().join(format!("geslice-sheet-trim-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        for (corner, file) in corners().iter().zip(&FIXTURES[..3]) {
            let mut result = trim_result();
            result.corner = corner.clone();
            for arc in &mut result.arcs {
                arc.loads_pf = LOADS_PF.to_vec();
                let tables = &mut arc.tables;
                for table in [&mut tables.cell_rise, &mut tables.cell_fall, &mut tables.rise_transition, &mut tables.fall_transition] {
                    *table = vec![vec![0.01, 0.02, 0.03], vec![0.04, 0.05, 0.06]];
                }
                tables.rise_power = tables.cell_rise.clone();
                tables.fall_power = tables.cell_rise.clone();
            }
            let entry = LibraryCell { cell: &cell, area_um2: 7.2576, result: &result };
            std::fs::write(root.join(file), write_library(corner, &[entry], "geslice lib").unwrap()).unwrap();
        }
        let mut compare = String::from("date,cell,kit_cell,corner,figure,unit,cell_value,kit_value,ratio,slew_ns,load_pf,note\n");
        let mut sweep = String::from("cell,kit_cell,corner,pin,edge,slew_ns,load_pf,cell_delay_ps,kit_delay_ps\n");
        for corner in corners() {
            let name = &corner.name;
            compare.push_str(&format!("2026-12-20,gs_dcotrim_1,sg13g2_inv_1,{name},delay:A when !TRIM,ps,50,45,1.11,0.05,0.01,\n"));
            compare.push_str(&format!("2026-12-20,gs_dcotrim_1,sg13g2_inv_1,{name},delay:A when TRIM,ps,55,45,1.22,0.05,0.01,\n"));
            compare.push_str(&format!("2026-12-20,gs_dcotrim_1,sg13g2_inv_1,{name},purpose,ps,5,,,0.05,0.01,cell_rise:A when TRIM minus when !TRIM\n"));
            for (when, delay) in [("!TRIM", 50), ("TRIM", 55)] {
                for edge in ["rise", "fall"] {
                    sweep.push_str(&format!("gs_dcotrim_1,sg13g2_inv_1,{name},A when {when},{edge},0.05,0.0234,{delay},45\n"));
                }
            }
        }
        std::fs::write(root.join(FIXTURES[4]), compare).unwrap();
        std::fs::write(root.join(FIXTURES[5]), sweep).unwrap();

        // the routed ring's periods, and a file without it or without one of its rows
        let missing = format!("{:#}", datasheet(&cell, &sources(&root), &SITE).err().unwrap());
        assert!(missing.contains("sheet_block.csv"), "{missing}");
        let mut block = String::from("# generated\ndate,figure,value,unit\n2026-12-21,core_area,1322.7,um2\n");
        for (source, corner, low) in
            [("spice", "typ_1p20V_27C", 0.7), ("spice", "slow_1p08V_125C", 1.1), ("spice", "fast_1p32V_m40C", 0.5), ("sta", "typ_1p20V_27C", 0.64)]
        {
            let high = if source == "spice" { low * 1.05 } else { low * 1.035 };
            for (state, period) in [("low", low), ("high", high), ("first", low + 0.005)] {
                block.push_str(&format!("2026-12-21,{source}_ring_period_{corner}_trim_{state},{period},ns\n"));
            }
        }
        std::fs::write(root.join("sheet_block.csv"), block.replace("spice_ring_period_slow_1p08V_125C_trim_first", "other")).unwrap();
        let missing = format!("{:#}", datasheet(&cell, &sources(&root), &SITE).err().unwrap());
        assert!(missing.contains("sheet_block.csv has no row spice_ring_period_slow_1p08V_125C_trim_first"), "{missing}");
        std::fs::write(root.join("sheet_block.csv"), block.replace("0.64,ns", "zero,ns")).unwrap();
        assert!(datasheet(&cell, &sources(&root), &SITE).is_err());
        std::fs::write(root.join("sheet_block.csv"), &block).unwrap();
        let sheet = datasheet(&cell, &sources(&root), &SITE).unwrap();
        std::fs::remove_dir_all(&root).unwrap();
        let flat = sheet.rst.split_whitespace().collect::<Vec<_>>().join(" ");
        assert!(sheet.rst.contains(&rows(&["``typ_1p20V_27C``", "ngspice", "0.7", "5.00", "0.71", "5.00"])), "{}", sheet.rst);
        assert!(sheet.rst.contains(&rows(&["``typ_1p20V_27C``", "OpenSTA", "0.64", "3.50", "0.78", "5.00"])), "{}", sheet.rst);
        assert!(sheet.rst.contains(&rows(&["``fast_1p32V_m40C``", "ngspice", "0.5", "5.00", "1.00", "5.00"])), "{}", sheet.rst);
        assert!(flat.contains("understate a trim step in a ring (here 1.43 times at ``typ_1p20V_27C``)"), "{flat}");

        // TRIM's capacitance is the larger of both states of A, 0.545 fF as the mean of both edges
        assert!(sheet.rst.contains(&rows(&["``TRIM``", "input", "0.545", "0.545", "0.545"])), "{}", sheet.rst);
        for label in ["A to Y when !TRIM", "A to Y when TRIM"] {
            assert!(sheet.rst.contains(&rows(&[label, "``cell_rise`` (ps)", "40", "50", "60"])), "{label}: {}", sheet.rst);
        }
        assert!(sheet.rst.contains(&rows(&["``delay:A when TRIM``", "ps", "55", "45", "1.22"])), "{}", sheet.rst);
        assert!(sheet.rst.contains(&rows(&["``purpose`` (cell\\_rise:A when TRIM minus when !TRIM)", "ps", "5", "", ""])), "{}", sheet.rst);
        assert!(flat.contains("The kit cell has no such step, so the row gives no kit value or ratio"), "{flat}");
        for label in ["A to Y rising when !TRIM", "A to Y falling when TRIM"] {
            assert!(sheet.svg.contains(&format!(">{label}</text>")), "{label}: {}", sheet.svg);
        }
        assert_eq!(sheet.svg.matches("<polyline").count(), 24, "three corners, two TRIM states, two edges, two cells");
    }

    fn panel(corner: &str, points: Vec<(f64, f64, f64)>) -> Panel {
        Panel { corner: corner.into(), slew_ns: 0.05, curves: vec![Curve { input: 0, when: None, edge: Edge::Rise, points }] }
    }

    #[test]
    fn axes_span_the_greatest_and_least_of_either_cell_in_either_order() {
        for (first, second) in [((0.0234, 372.2, 160.0), (0.18, 40.0, 20.0)), ((0.18, 40.0, 20.0), (0.0234, 160.0, 372.2))] {
            let panels = [panel("a", vec![first]), panel("b", vec![second])];
            let (least, greatest, load) = extent(&panels);
            assert_eq!((least, greatest, load), (20.0, 372.2, 0.18));
            assert_eq!(Axis::spanning(least, greatest), Axis { start: 0.0, step: 100.0, count: 4 });
            assert_eq!(Axis::spanning(0.0, load), Axis { start: 0.0, step: 0.05, count: 4 });
        }

        // a negative delay takes the axis below zero, whichever cell has it
        for points in [vec![(0.001, -12.0, 5.0), (0.3, 80.0, 95.0)], vec![(0.001, 5.0, -12.0), (0.3, 95.0, 80.0)]] {
            let (least, greatest, _) = extent(&[panel("a", points)]);
            assert_eq!((least, greatest), (-12.0, 95.0));
            assert_eq!(Axis::spanning(least, greatest), Axis { start: -50.0, step: 50.0, count: 3 });
        }
        assert_eq!(Axis::spanning(0.0, 0.3).ticks().iter().map(|value| tick(*value, 0.1)).collect::<Vec<_>>(), ["0", "0.1", "0.2", "0.3"]);
    }

    #[test]
    fn plot_holds_panels_curves_and_legend() {
        let svg = sheet(&sources(&cases())).unwrap().svg;
        assert!(svg.starts_with("<!-- Generated by geslice datasheet from sheet_sweep.csv; regenerate with make datasheets -->\n<svg "), "{svg}");
        assert!(svg.ends_with("</svg>\n"));
        for (c, corner) in corners().iter().enumerate() {
            assert!(svg.contains(&format!(">{}, 0.05{} ns</text>", corner.name, c + 1)), "{svg}");
        }
        assert_eq!(svg.matches("<polyline").count(), 24, "three corners, two inputs, two edges, two cells");
        assert_eq!(svg.matches("stroke-dasharray=\"5 3\" points=").count(), 12);
        assert_eq!(svg.matches("<circle").count(), 24);
        for label in ["A to Y rising", "A to Y falling", "RESET_B to Y rising", "RESET_B to Y falling", "gs_nand2rst_1", "sg13g2_nand2_1"] {
            assert!(svg.contains(&format!(">{label}</text>")), "{label}: {svg}");
        }
        assert!(svg.contains(">delay (ps)</text>") && svg.contains(">load (pF)</text>"));

        // the greatest delay is the kit's 372.2 ps at fast_1p32V_m40C, and the row of gs_invhs_1 at 999 ps is left out
        assert!(svg.contains(">400</text>") && !svg.contains(">500</text>"), "{svg}");
        assert!(svg.contains(">0.2</text>") && !svg.contains(">0.25</text>"), "{svg}");

        // A rising at typ_1p20V_27C: 111.1 ps at 0.0234 pF, 0 to 400 ps over 220 to 40, 0 to 0.2 pF over 64 to 304
        assert!(svg.contains("points=\"92.1,170.0 280.0,170.0\""), "{svg}");
    }
}
