use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use liberty_parser::liberty::{Attribute, Group};
use liberty_parser::Value;

use crate::cell::{Cell, Skew};

/// A delay or transition table. Rows follow index_1 (input slew, ns), columns index_2 (load, pF).
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// One timing group of an output pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub when: Option<String>,
    pub timing_sense: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// One internal_power group of an output pin. Rows follow input slew (ns), columns load (pF), entries pJ.
#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: String,
    pub when: Option<String>,
    pub rise_power: Table,
    pub fall_power: Table,
}

/// One leakage_power group of a cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: Option<String>,
    /// in leakage_power_unit
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// pF
    pub capacitance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: Option<String>,
    /// pF
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub power: Vec<InternalPower>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibertyCell {
    pub name: String,
    /// um2
    pub area: Option<f64>,
    /// in leakage_power_unit
    pub cell_leakage_power: Option<f64>,
    pub leakage: Vec<Leakage>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

/// What the project reads from a Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub source: PathBuf,
    /// such as "1pW", as the file gives it
    pub leakage_power_unit: Option<String>,
    pub cells: Vec<LibertyCell>,
}

impl Timing {
    /// The arc in words, such as "from A when TRIM".
    pub fn arc(&self) -> String {
        match &self.when {
            Some(when) => format!("from {} when {when}", self.related_pin),
            None => format!("from {}", self.related_pin),
        }
    }

    /// The slew and load indexes that cell_rise and cell_fall share.
    pub fn delay_indexes(&self) -> Result<(&[f64], &[f64])> {
        let (rise, fall) = (&self.cell_rise, &self.cell_fall);
        if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
            bail!(
                "cell_rise and cell_fall of the timing group {} have different indexes (index_1 {} and {}, index_2 {} and {})",
                self.arc(),
                list(&rise.index_1),
                list(&fall.index_1),
                list(&rise.index_2),
                list(&fall.index_2)
            );
        }
        Ok((&rise.index_1, &rise.index_2))
    }
}

impl LibertyCell {
    pub fn input(&self, name: &str) -> Option<&InputPin> {
        self.inputs.iter().find(|pin| pin.name == name)
    }

    pub fn output(&self, name: &str) -> Option<&OutputPin> {
        self.outputs.iter().find(|pin| pin.name == name)
    }
}

impl Library {
    pub fn load(path: &Path) -> Result<Library> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("cannot read Liberty file {}", path.display()))?;
        Library::parse(&text, path)
    }

    /// Reads a Liberty text; every error names `source`.
    pub fn parse(text: &str, source: &Path) -> Result<Library> {
        let (name, leakage_power_unit, cells) =
            read_text(text).with_context(|| format!("in Liberty file {}", source.display()))?;
        Ok(Library { name, source: source.to_path_buf(), leakage_power_unit, cells })
    }

    pub fn cell(&self, name: &str) -> Result<&LibertyCell> {
        self.cells
            .iter()
            .find(|cell| cell.name == name)
            .with_context(|| format!("cell {name} is missing from Liberty file {}", self.source.display()))
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

/// Line, column and text of a byte offset, for parse errors.
fn place(text: &str, offset: usize) -> String {
    let before = &text[..offset.min(text.len())];
    let line = before.matches('\n').count() + 1;
    let start = before.rfind('\n').map_or(0, |newline| newline + 1);
    let column = before[start..].chars().count() + 1;
    let rest = text[start..].lines().next().unwrap_or_default().trim();
    let shown: String = rest.chars().take(60).collect();
    format!("line {line}, column {column} ({shown:?})")
}

fn read_text(text: &str) -> Result<(String, Option<String>, Vec<LibertyCell>)> {
    let groups = match liberty_parser::parse_lib(text) {
        Ok(liberty) => liberty.0,
        Err(error) => {
            // the furthest point the parser reached, taken through nom's map because nom is
            // not a dependency of its own here
            let mut furthest = None;
            let _ = error.1.map(|verbose| {
                furthest = verbose.errors.iter().map(|(rest, _)| text.len() - rest.len()).max();
            });
            match furthest {
                Some(offset) => bail!("garbled Liberty at {}", place(text, offset)),
                None => bail!("garbled Liberty, and the parser gave no position"),
            }
        }
    };
    let libraries: Vec<&Group> = groups.iter().filter(|group| group.type_ == "library").collect();
    if let Some(other) = groups.iter().find(|group| group.type_ != "library") {
        bail!("a {} group stands outside the library group", other.type_);
    }
    let [library] = libraries[..] else {
        bail!("the file holds {} library groups, and the reader takes one", libraries.len());
    };
    let name = unquote(&library.name);
    let leakage_power_unit = text_attribute(library, "leakage_power_unit").with_context(|| format!("library {name}"))?;
    let cells = read_library(library).with_context(|| format!("library {name}"))?;
    Ok((name, leakage_power_unit, cells))
}

fn unquote(name: &str) -> String {
    name.trim().trim_matches('"').to_string()
}

/// The one simple attribute of that name, if any.
fn simple<'a>(group: &'a Group, key: &str) -> Result<Option<&'a Value>> {
    match group.attributes.get(key).map(|values| &values[..]) {
        None | Some([]) => Ok(None),
        Some([Attribute::Simple(value)]) => Ok(Some(value)),
        Some([Attribute::Complex(_)]) => bail!("{key} is written as a complex attribute, and it is a simple one"),
        Some(_) => bail!("{key} is given more than once"),
    }
}

fn text_attribute(group: &Group, key: &str) -> Result<Option<String>> {
    match simple(group, key)? {
        None => Ok(None),
        Some(Value::String(text) | Value::Expression(text)) => Ok(Some(text.trim().to_string())),
        Some(other) => bail!("{key} is {other}, not a name or a quoted string"),
    }
}

fn number_attribute(group: &Group, key: &str) -> Result<Option<f64>> {
    match simple(group, key)? {
        None => Ok(None),
        Some(Value::Float(number)) if number.is_finite() => Ok(Some(*number)),
        Some(other) => bail!("{key} is {other}, not a number"),
    }
}

/// The one complex attribute of that name.
fn complex<'a>(group: &'a Group, key: &str) -> Result<&'a [Value]> {
    match group.attributes.get(key).map(|values| &values[..]) {
        None | Some([]) => bail!("no {key}"),
        Some([Attribute::Complex(values)]) => Ok(values),
        Some([Attribute::Simple(_)]) => bail!("{key} is written as a simple attribute, and it is a complex one"),
        Some(_) => bail!("{key} is given more than once"),
    }
}

fn numbers(value: &Value, key: &str) -> Result<Vec<f64>> {
    match value {
        Value::FloatGroup(numbers) => {
            if let Some(bad) = numbers.iter().find(|number| !number.is_finite()) {
                bail!("{key} holds {bad}");
            }
            Ok(numbers.clone())
        }
        other => bail!("{key} is {other}, not a quoted list of numbers"),
    }
}

fn index(group: &Group, key: &str) -> Result<Vec<f64>> {
    let [value] = complex(group, key)? else {
        bail!("{key} must be one quoted list of numbers");
    };
    let index = numbers(value, key)?;
    if index.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{key} ({}) does not increase", list(&index));
    }
    Ok(index)
}

fn read_table(group: &Group) -> Result<Table> {
    let index_1 = index(group, "index_1")?;
    let index_2 = index(group, "index_2")?;
    let rows = complex(group, "values")?;
    if rows.len() != index_1.len() {
        bail!("values has {} rows, and index_1 has {} entries", rows.len(), index_1.len());
    }
    let mut values = Vec::new();
    for (number, row) in rows.iter().enumerate() {
        let row = numbers(row, "values")?;
        if row.len() != index_2.len() {
            bail!("row {} of values has {} entries, and index_2 has {}", number + 1, row.len(), index_2.len());
        }
        values.push(row);
    }
    Ok(Table { index_1, index_2, values })
}

fn read_timing(group: &Group) -> Result<Timing> {
    let related_pin = text_attribute(group, "related_pin")?.context("a timing group has no related_pin")?;
    let when = text_attribute(group, "when")?;
    let arc = match &when {
        Some(when) => format!("timing group from {related_pin} when {when}"),
        None => format!("timing group from {related_pin}"),
    };
    let timing_sense = text_attribute(group, "timing_sense").with_context(|| arc.clone())?;
    let table = |name: &str| only_table(group, name, &arc);
    Ok(Timing {
        cell_rise: table("cell_rise")?,
        cell_fall: table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
        related_pin,
        when,
        timing_sense,
    })
}

/// The one table of that kind in a group.
fn only_table(group: &Group, name: &str, arc: &str) -> Result<Table> {
    let mut tables = group.subgroups.iter().filter(|table| table.type_ == name);
    let table = tables.next().with_context(|| format!("{arc}: no {name} table"))?;
    if tables.next().is_some() {
        bail!("{arc}: {name} is given more than once");
    }
    read_table(table).with_context(|| format!("{arc}, table {name}"))
}

fn read_power(group: &Group) -> Result<InternalPower> {
    let related_pin = text_attribute(group, "related_pin")?.context("an internal_power group has no related_pin")?;
    let when = text_attribute(group, "when")?;
    let arc = match &when {
        Some(when) => format!("internal_power group from {related_pin} when {when}"),
        None => format!("internal_power group from {related_pin}"),
    };
    Ok(InternalPower {
        rise_power: only_table(group, "rise_power", &arc)?,
        fall_power: only_table(group, "fall_power", &arc)?,
        related_pin,
        when,
    })
}

fn read_leakage(group: &Group) -> Result<Leakage> {
    let when = text_attribute(group, "when")?;
    let context = || match &when {
        Some(when) => format!("leakage_power group when {when}"),
        None => "leakage_power group".to_string(),
    };
    let value = number_attribute(group, "value").with_context(context)?;
    let value = value.with_context(|| format!("{} has no value", context()))?;
    Ok(Leakage { when, value })
}

fn read_cell(group: &Group, name: &str) -> Result<LibertyCell> {
    let mut cell = LibertyCell {
        name: name.to_string(),
        area: number_attribute(group, "area")?,
        cell_leakage_power: number_attribute(group, "cell_leakage_power")?,
        leakage: group.iter_subgroups_of_type("leakage_power").map(read_leakage).collect::<Result<_>>()?,
        inputs: Vec::new(),
        outputs: Vec::new(),
    };
    for pin in group.subgroups.iter().filter(|pin| pin.type_ == "pin") {
        let pin_name = unquote(&pin.name);
        let context = || format!("pin {pin_name}");
        if cell.input(&pin_name).is_some() || cell.output(&pin_name).is_some() {
            bail!("pin {pin_name} is given twice");
        }
        let direction = text_attribute(pin, "direction").with_context(context)?;
        match direction.as_deref() {
            Some("input") => {
                let capacitance = number_attribute(pin, "capacitance").with_context(context)?;
                let capacitance = capacitance.with_context(|| format!("input pin {pin_name} has no capacitance"))?;
                cell.inputs.push(InputPin { name: pin_name, capacitance });
            }
            Some("output") => {
                let timing = pin.iter_subgroups_of_type("timing").map(read_timing).collect::<Result<Vec<_>>>();
                let timing = timing.with_context(context)?;
                let power = pin.iter_subgroups_of_type("internal_power").map(read_power).collect::<Result<Vec<_>>>();
                let power = power.with_context(context)?;
                let function = text_attribute(pin, "function").with_context(context)?;
                let max_capacitance = number_attribute(pin, "max_capacitance").with_context(context)?;
                cell.outputs.push(OutputPin { name: pin_name, function, max_capacitance, timing, power });
            }
            Some(other) => bail!("pin {pin_name} has direction {other}, and the reader takes input and output"),
            None => bail!("pin {pin_name} has no direction"),
        }
    }
    Ok(cell)
}

fn read_library(group: &Group) -> Result<Vec<LibertyCell>> {
    // delays are written and read in ns and loads in pF
    let time_unit = text_attribute(group, "time_unit")?;
    if time_unit.as_deref() != Some("1ns") {
        bail!("time_unit is {}, and the reader takes \"1ns\"", time_unit.map_or("missing".into(), |unit| format!("{unit:?}")));
    }
    let load_unit = complex(group, "capacitive_load_unit")?;
    let picofarad = matches!(load_unit, [Value::Float(scale), Value::Expression(unit)]
        if *scale == 1.0 && unit.eq_ignore_ascii_case("pf"));
    if !picofarad {
        let written: Vec<String> = load_unit.iter().map(|value| value.to_string()).collect();
        bail!("capacitive_load_unit is ({}), and the reader takes (1, pf)", written.join(", "));
    }

    let mut cells: Vec<LibertyCell> = Vec::new();
    for group in group.subgroups.iter().filter(|group| group.type_ == "cell") {
        let name = unquote(&group.name);
        if cells.iter().any(|cell| cell.name == name) {
            bail!("cell {name} is given twice");
        }
        cells.push(read_cell(group, &name).with_context(|| format!("cell {name}"))?);
    }
    Ok(cells)
}

/// The cell sources under `cells/`, by name. The loop's `CELL.sizes.toml` files are sizes, not sources.
pub fn cell_sources(root: &Path) -> Result<Vec<Cell>> {
    let folder = root.join("cells");
    let entries = std::fs::read_dir(&folder).with_context(|| format!("cannot read folder {}", folder.display()))?;
    let mut names = Vec::new();
    for entry in entries {
        let file = entry.with_context(|| format!("cannot read folder {}", folder.display()))?.file_name();
        let file = file.to_string_lossy();
        if let Some(name) = file.strip_suffix(".toml").filter(|_| !file.ends_with(".sizes.toml")) {
            names.push(name.to_string());
        }
    }
    names.sort();
    names.iter().map(|name| Cell::find(root, name)).collect()
}

fn skew_word(skew: Skew) -> &'static str {
    match skew {
        Skew::None => "none",
        Skew::Hi => "hi",
        Skew::Lo => "lo",
    }
}

/// Checks that every HI-skew cell rises faster than it falls, and every LO-skew cell the
/// reverse, at every entry of every timing group. Returns the passing line.
pub fn check_skew(library: &Library, cells: &[Cell]) -> Result<String> {
    let skewed: Vec<&Cell> = cells.iter().filter(|cell| cell.skew != Skew::None).collect();
    if skewed.is_empty() {
        bail!("no cell source has skew hi or lo, so {} has no edge to check", library.source.display());
    }

    let mut failures = Vec::new();
    let (mut groups, mut entries) = (0, 0);
    for cell in &skewed {
        let (faster, slower) = match cell.skew {
            Skew::Hi => ("cell_rise", "cell_fall"),
            Skew::Lo => ("cell_fall", "cell_rise"),
            Skew::None => continue,
        };
        let label = format!("{} (skew {})", cell.name, skew_word(cell.skew));
        let found = match library.cell(&cell.name) {
            Ok(found) => found,
            Err(error) => {
                failures.push(format!("{label}: {error}"));
                continue;
            }
        };
        if found.outputs.iter().all(|pin| pin.timing.is_empty()) {
            failures.push(format!("{label}: no timing group on any output pin, so its edges cannot be checked"));
            continue;
        }

        for pin in &found.outputs {
            for timing in &pin.timing {
                let (slews, loads) = match timing.delay_indexes() {
                    Ok(indexes) => indexes,
                    Err(error) => {
                        failures.push(format!("{label}: pin {}: {error}", pin.name));
                        continue;
                    }
                };
                let mut wrong = Vec::new();
                for (i, slew) in slews.iter().enumerate() {
                    for (j, load) in loads.iter().enumerate() {
                        let (rise, fall) = (timing.cell_rise.values[i][j], timing.cell_fall.values[i][j]);
                        let holds = match cell.skew {
                            Skew::Hi => rise < fall,
                            _ => fall < rise,
                        };
                        if !holds {
                            wrong.push(format!(
                                "  slew {slew} ns, load {load} pF: cell_rise {rise} ns, cell_fall {fall} ns"
                            ));
                        }
                    }
                }
                groups += 1;
                entries += slews.len() * loads.len();
                if !wrong.is_empty() {
                    failures.push(format!(
                        "{label}: swapped edge on pin {} {}, {faster} is not below {slower} at {} of {} entries\n{}",
                        pin.name,
                        timing.arc(),
                        wrong.len(),
                        slews.len() * loads.len(),
                        wrong.join("\n")
                    ));
                }
            }
        }
    }

    if !failures.is_empty() {
        bail!("skew edge check of {} failed\n{}", library.source.display(), failures.join("\n"));
    }
    let names: Vec<String> = skewed.iter().map(|cell| format!("{} ({})", cell.name, skew_word(cell.skew))).collect();
    Ok(format!(
        "skew edges hold in {}: {}, {entries} entries of {groups} timing groups",
        library.source.display(),
        names.join(", ")
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixtures::CELLS;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn skew_cells() -> Vec<Cell> {
        let nand = Cell::parse(include_str!("../cells/gs_nand2rst_1.toml")).unwrap();
        let mut cells: Vec<Cell> = CELLS[..2].iter().map(|source| Cell::parse(source).unwrap()).collect();
        cells.push(nand);
        cells
    }

    fn skew(name: &str) -> Result<String> {
        check_skew(&Library::load(&case(name))?, &skew_cells())
    }

    fn failure(name: &str) -> String {
        format!("{:#}", skew(name).unwrap_err())
    }

    #[test]
    fn reader_gives_tables_pins_and_arcs() {
        let library = Library::load(&case("skew_pass.lib")).unwrap();
        assert_eq!(library.name, "geslice_skew_pass");
        let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["gs_invhs_1", "gs_invls_1", "gs_nand2rst_1"]);

        let nand = library.cell("gs_nand2rst_1").unwrap();
        assert_eq!(nand.inputs, [
            InputPin { name: "A".into(), capacitance: 0.0018 },
            InputPin { name: "RESET_B".into(), capacitance: 0.0031 }
        ]);
        let y = nand.output("Y").unwrap();
        assert_eq!(y.timing.len(), 2);
        assert_eq!((y.timing[0].related_pin.as_str(), y.timing[0].when.as_deref()), ("A", None));
        let timing = &y.timing[1];
        assert_eq!((timing.related_pin.as_str(), timing.when.as_deref()), ("RESET_B", Some("A")));
        assert_eq!(timing.timing_sense.as_deref(), Some("negative_unate"));
        assert_eq!(timing.cell_rise.index_1, [0.0186, 0.0966]);
        assert_eq!(timing.cell_rise.index_2, [0.001, 0.0234, 0.039]);
        assert_eq!(timing.cell_rise.values, [[0.011, 0.041, 0.061], [0.023, 0.052, 0.072]]);
        assert_eq!(timing.fall_transition.values[1][2], 0.066);
        assert_eq!(timing.arc(), "from RESET_B when A");
    }

    #[test]
    fn reader_gives_area_leakage_and_internal_power() {
        let library = Library::load(&case("sheet_typ.lib")).unwrap();
        assert_eq!(library.leakage_power_unit.as_deref(), Some("1pW"));
        let nand = library.cell("gs_nand2rst_1").unwrap();
        assert_eq!((nand.area, nand.cell_leakage_power), (Some(9.072), Some(109.0)));
        let states: Vec<(Option<&str>, f64)> = nand.leakage.iter().map(|leakage| (leakage.when.as_deref(), leakage.value)).collect();
        assert_eq!(states, [(Some("!A&!RESET_B"), 101.0), (Some("A&!RESET_B"), 102.0), (Some("!A&RESET_B"), 103.0), (Some("A&RESET_B"), 104.0)]);
        let y = nand.output("Y").unwrap();
        assert_eq!((y.function.as_deref(), y.max_capacitance), (Some("!(A&RESET_B)"), Some(0.3)));
        assert_eq!(y.power.len(), 2);
        let power = &y.power[1];
        assert_eq!((power.related_pin.as_str(), power.when.as_deref()), ("RESET_B", None));
        assert_eq!(power.rise_power.index_2, [0.001, 0.0234, 0.039, 0.0648, 0.18]);
        assert_eq!((power.rise_power.values[1][3], power.fall_power.values[2][0]), (0.15224, 0.16231));

        // none of them is required of a library
        let bare = Library::load(&case("skew_pass.lib")).unwrap();
        let inverter = bare.cell("gs_invhs_1").unwrap();
        assert_eq!((bare.leakage_power_unit.as_deref(), inverter.area, inverter.cell_leakage_power), (None, None, None));
        assert!(inverter.leakage.is_empty() && inverter.outputs[0].power.is_empty());
    }

    #[test]
    fn garbled_power_and_leakage_are_refused() {
        let cell = |body: &str| {
            let text = format!("library (a) {{ {UNITS} cell (c) {{ {body} }} }}");
            format!("{:#}", Library::parse(&text, Path::new("inline.lib")).unwrap_err())
        };
        let table = "index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.01\"); values (\"1, 2\", \"3, 4\");";
        let error = cell(&format!("pin (Y) {{ direction : output; internal_power () {{ related_pin : \"A\"; rise_power (t) {{ {table} }} }} }}"));
        assert!(error.ends_with("cell c: pin Y: internal_power group from A: no fall_power table"), "{error}");
        let error = cell(&format!("pin (Y) {{ direction : output; internal_power () {{ rise_power (t) {{ {table} }} }} }}"));
        assert!(error.ends_with("an internal_power group has no related_pin"), "{error}");
        let error = cell("leakage_power () { when : \"A\"; }");
        assert!(error.ends_with("cell c: leakage_power group when A has no value"), "{error}");
        let error = cell("leakage_power () { value : \"high\"; }");
        assert!(error.ends_with("cell c: leakage_power group: value is \"high\", not a number"), "{error}");
        let error = cell("area : \"large\";");
        assert!(error.ends_with("cell c: area is \"large\", not a number"), "{error}");
    }

    #[test]
    fn favoured_edges_pass_just_inside_the_limit() {
        // gs_invhs_1 rises 0.05 ns against a 0.0501 ns fall at one entry; the NAND is unskewed and unchecked
        let line = skew("skew_pass.lib").unwrap();
        assert!(line.contains("skew_pass.lib: gs_invhs_1 (hi), gs_invls_1 (lo), 12 entries of 2 timing groups"), "{line}");
    }

    #[test]
    fn equal_edges_at_one_entry_fail() {
        let error = failure("skew_equal.lib");
        assert!(error.contains("skew_equal.lib failed"), "{error}");
        assert!(error.contains("gs_invhs_1 (skew hi): swapped edge on pin Y from A, cell_rise is not below cell_fall at 1 of 6 entries\n  slew 0.0966 ns, load 0.0234 pF: cell_rise 0.04 ns, cell_fall 0.04 ns"), "{error}");
        assert!(error.contains("gs_invls_1 (skew lo): swapped edge on pin Y from A, cell_fall is not below cell_rise at 1 of 6 entries\n  slew 0.0186 ns, load 0.039 pF: cell_rise 0.05 ns, cell_fall 0.05 ns"), "{error}");
        assert_eq!(error.matches("  slew ").count(), 2, "{error}");
    }

    #[test]
    fn swapped_edges_fail_for_both_skews() {
        let error = failure("skew_swapped.lib");
        assert!(error.contains("gs_invhs_1 (skew hi): swapped edge on pin Y from A, cell_rise is not below cell_fall at 6 of 6 entries"), "{error}");
        assert!(error.contains("gs_invls_1 (skew lo): swapped edge on pin Y from A, cell_fall is not below cell_rise at 6 of 6 entries"), "{error}");
        assert!(error.contains("  slew 0.0186 ns, load 0.001 pF: cell_rise 0.016 ns, cell_fall 0.012 ns"), "{error}");
        assert!(error.contains("  slew 0.0966 ns, load 0.039 pF: cell_rise 0.061 ns, cell_fall 0.075 ns"), "{error}");
    }

    #[test]
    fn missing_cell_fails_by_name() {
        let error = failure("skew_missing_cell.lib");
        assert!(error.contains("gs_invls_1 (skew lo): cell gs_invls_1 is missing from Liberty file"), "{error}");
        assert!(!error.contains("gs_invhs_1"), "{error}");
    }

    #[test]
    fn malformed_files_name_the_file_and_the_fault() {
        for (name, says) in [
            ("skew_missing_table.lib", "cell gs_invls_1: pin Y: timing group from A: no cell_fall table"),
            ("skew_garbled.lib", "garbled Liberty at line 7, column 5 (\"pin (A {\")"),
            ("skew_short_row.lib", "cell gs_invhs_1: pin Y: timing group from A, table cell_rise: row 2 of values has 2 entries, and index_2 has 3"),
        ] {
            let error = failure(name);
            assert!(error.contains(&format!("in Liberty file {}", case(name).display())), "{name}: {error}");
            assert!(error.contains(says), "{name}: {error}");
        }
        let error = format!("{:#}", Library::load(&case("skew_absent.lib")).unwrap_err());
        assert!(error.contains("cannot read Liberty file") && error.contains("skew_absent.lib"), "{error}");
    }

    #[test]
    fn rise_and_fall_on_different_indexes_fail() {
        let error = failure("skew_index_differs.lib");
        assert!(error.contains("gs_invhs_1 (skew hi): pin Y: cell_rise and cell_fall of the timing group from A have different indexes (index_1 0.0186, 0.0966 and 0.0186, 0.0966, index_2 0.001, 0.0234, 0.039 and 0.001, 0.0234, 0.045)"), "{error}");
    }

    fn parse_error(text: &str) -> String {
        format!("{:#}", Library::parse(text, Path::new("inline.lib")).unwrap_err())
    }

    const UNITS: &str = "time_unit : \"1ns\"; capacitive_load_unit (1, pf);";

    #[test]
    fn garbled_structure_is_refused() {
        assert!(parse_error("").contains("in Liberty file inline.lib: the file holds 0 library groups"));
        let two = format!("library (a) {{ {UNITS} }}\nlibrary (b) {{ {UNITS} }}\n");
        assert!(parse_error(&two).contains("2 library groups"));
        assert!(parse_error("library (a) {\n  time_unit : \"1ns\";\n").contains("garbled Liberty"));
        assert!(parse_error("library (a) { capacitive_load_unit (1, pf); }").contains("time_unit is missing"));
        assert!(parse_error("library (a) { time_unit : \"1ps\"; capacitive_load_unit (1, pf); }").contains("time_unit is \"1ps\", and the reader takes \"1ns\""));
        assert!(parse_error("library (a) { time_unit : \"1ns\"; capacitive_load_unit (1, ff); }").contains("(1, ff)"));
        let unknown = format!("library (a) {{ {UNITS} cell (c) {{ pin (A) {{ direction : inout; }} }} }}");
        assert!(parse_error(&unknown).contains("cell c: pin A has direction inout"), "{}", parse_error(&unknown));
        let bare = format!("library (a) {{ {UNITS} cell (c) {{ pin (A) {{ direction : input; }} }} }}");
        assert!(parse_error(&bare).contains("input pin A has no capacitance"), "{}", parse_error(&bare));
        let twice = format!("library (a) {{ {UNITS} cell (c) {{ }} cell (c) {{ }} }}");
        assert!(parse_error(&twice).contains("cell c is given twice"));
    }

    #[test]
    fn garbled_tables_are_refused() {
        let with_rise = |rise: &str| {
            let tables: String = ["cell_fall", "rise_transition", "fall_transition"]
                .iter()
                .map(|name| format!("{name} (t) {{ index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.01\"); values (\"1, 2\", \"3, 4\"); }}"))
                .collect();
            let text = format!(
                "library (a) {{ {UNITS} cell (c) {{ pin (Y) {{ direction : output; timing () {{ related_pin : \"A\"; cell_rise (t) {{ {rise} }} {tables} }} }} }} }}"
            );
            Library::parse(&text, Path::new("inline.lib")).map(|_| String::new()).unwrap_or_else(|error| format!("{error:#}"))
        };
        let table = |index_1: &str, values: &str| {
            with_rise(&format!("index_1 ({index_1}); index_2 (\"0.001, 0.01\"); values ({values});"))
        };
        assert_eq!(table("\"0.1, 0.2\"", "\"1, 2\", \"3, 4\""), "");
        let error = table("\"0.2, 0.1\"", "\"1, 2\", \"3, 4\"");
        assert!(error.starts_with("in Liberty file inline.lib: library a: cell c: pin Y: timing group from A, table cell_rise: "), "{error}");
        assert!(error.ends_with("index_1 (0.2, 0.1) does not increase"), "{error}");
        assert!(table("\"0.1, 0.1\"", "\"1, 2\", \"3, 4\"").ends_with("does not increase"));
        assert!(table("\"0.1, 0.2\"", "\"1, 2\"").ends_with("values has 1 rows, and index_1 has 2 entries"));
        assert!(table("\"0.1, 0.2\"", "\"1, 2\", \"3, x\"").ends_with("values is \"3, x\", not a quoted list of numbers"));
        assert!(table("\"0.1, 0.2\"", "\"1, 2\", \"3, 4, 5\"").ends_with("row 2 of values has 3 entries, and index_2 has 2"));
        assert!(table("\"0.1\", \"0.2\"", "\"1, 2\", \"3, 4\"").ends_with("index_1 must be one quoted list of numbers"));
        assert!(table("\"\"", "\"1, 2\"").contains("garbled Liberty at line 1"));
        let error = with_rise("index_1 (\"0.1, 0.2\"); values (\"1, 2\", \"3, 4\");");
        assert!(error.ends_with("table cell_rise: no index_2"), "{error}");
        let error = with_rise("index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.01\");");
        assert!(error.ends_with("table cell_rise: no values"), "{error}");
    }

    #[test]
    fn no_skewed_cell_is_a_failure() {
        let library = Library::load(&case("skew_pass.lib")).unwrap();
        let nand = Cell::parse(include_str!("../cells/gs_nand2rst_1.toml")).unwrap();
        let error = format!("{:#}", check_skew(&library, &[nand]).unwrap_err());
        assert!(error.contains("no cell source has skew hi or lo"), "{error}");
    }

    #[test]
    fn a_skewed_cell_without_timing_fails() {
        let text = format!(
            "library (a) {{ {UNITS} cell (gs_invhs_1) {{ pin (A) {{ direction : input; capacitance : 0.002; }} pin (Y) {{ direction : output; }} }} }}"
        );
        let library = Library::parse(&text, Path::new("inline.lib")).unwrap();
        let error = format!("{:#}", check_skew(&library, &skew_cells()[..1]).unwrap_err());
        assert!(error.contains("gs_invhs_1 (skew hi): no timing group on any output pin"), "{error}");
    }

    #[test]
    fn cell_sources_are_the_cells_folder() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = cell_sources(root).unwrap();
        let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
        assert!(names.windows(2).any(|pair| pair == ["gs_invhs_1", "gs_invls_1"]), "{names:?}");
        let skew = |name: &str| cells.iter().find(|cell| cell.name == name).unwrap().skew;
        assert_eq!(skew("gs_invhs_1"), Skew::Hi);
        assert_eq!(skew("gs_invls_1"), Skew::Lo);

        // sizes files are skipped, a garbled source is not
        let folder = std::env::temp_dir().join(format!("geslice-sources-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("cells/gs_invhs_1.toml"), CELLS[0]).unwrap();
        std::fs::write(folder.join("cells/gs_invhs_1.sizes.toml"), "[sizes]\n").unwrap();
        assert_eq!(cell_sources(&folder).unwrap().len(), 1);
        std::fs::write(folder.join("cells/gs_invls_1.toml"), "name = ").unwrap();
        let error = format!("{:#}", cell_sources(&folder).unwrap_err());
        assert!(error.contains("gs_invls_1.toml"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();

        let error = format!("{:#}", cell_sources(&root.join("tests/cases")).unwrap_err());
        assert!(error.contains("cannot read folder") && error.contains("tests/cases/cells"), "{error}");
    }
}
