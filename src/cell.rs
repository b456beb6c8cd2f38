use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

pub use crate::gate::{Kind, Skew};
use crate::gate::{decimal, parse_function, parse_q, Gate, Network, Sizing, Technology, OUTPUT, Q};
use crate::order;
use crate::tech::{nm_to_um, um_to_nm, Devices, Nm, Rules};
use crate::template::Template;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FixedSizes {
    pub nmos_w_um: f64,
    pub pmos_w_um: f64,
}

/// One cell source, `cells/CELL.toml`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub about: String,
    pub function: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub pull_down: String,
    /// inputs from the earliest to the latest; the latest goes next to the output
    pub arrival: Option<Vec<String>>,
    /// downsized critical input and its width in unit nMOS widths, such as "A=3/2"
    pub asym: Option<String>,
    pub skew: Skew,
    pub nearest_kit_cell: String,
    /// ports of the nearest kit cell that take other names, such as RESET_B = "B"
    #[serde(default)]
    pub kit_pins: std::collections::BTreeMap<String, String>,
    pub sizes: Option<FixedSizes>,
    /// devices grown past the estimator's width, each with the reason
    #[serde(default)]
    pub widen: Vec<Widen>,
    /// z3's resource limit for this cell's placement, a count set from its measured placement
    pub rlimit: Option<u64>,
    /// nets of the cell that are neither ports nor the estimator's stack nodes
    #[serde(default)]
    pub internal: Vec<String>,
    /// devices outside the gate's two networks, each at a fixed width with its reason
    #[serde(default, rename = "device")]
    pub devices: Vec<FixedDevice>,
    #[serde(skip)]
    pub source: PathBuf,
}

/// One input's devices of one kind, grown by a factor after the estimator has sized the gate.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Widen {
    pub input: String,
    pub kind: Kind,
    pub factor: String,
    pub reason: String,
}

/// A device outside the pull-down and pull-up, such as a switch or a MOS load.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FixedDevice {
    pub name: String,
    pub kind: Kind,
    pub gate: String,
    pub drain: String,
    pub source: String,
    pub width_um: f64,
    pub reason: String,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nmos => "sg13_lv_nmos",
            Kind::Pmos => "sg13_lv_pmos",
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: Nm,
    pub l: Nm,
}

/// What `geslice size` writes to `build/CELL/sizes.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizes {
    pub cell: String,
    pub rule: String,
    pub devices: Vec<Device>,
}

impl Sizes {
    #[cfg(test)]
    pub fn device(&self, kind: Kind) -> Result<&Device> {
        self.devices
            .iter()
            .find(|device| device.kind == kind)
            .with_context(|| format!("{}: no {kind:?} device in the sizes", self.cell))
    }
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Whether a name has the form of the estimator's internal stack nodes, n1 or p2.
fn is_internal_node(text: &str) -> bool {
    text.strip_prefix(['n', 'p']).is_some_and(|digits| !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()))
}

/// Whether a name has the form of the estimator's device names, MN0 or MP1.
fn is_estimator_name(text: &str) -> bool {
    text.strip_prefix("MN")
        .or_else(|| text.strip_prefix("MP"))
        .is_some_and(|digits| !digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit()))
}

/// The elmore module's sensitising search takes at most this many inputs.
const MAX_INPUTS: usize = 17;

impl Cell {
    /// Reads a cell by name from `cells/`, or from a path ending in `.toml`.
    pub fn find(root: &Path, name_or_path: &str) -> Result<Cell> {
        let relative = if name_or_path.ends_with(".toml") {
            PathBuf::from(name_or_path)
        } else {
            Path::new("cells").join(format!("{name_or_path}.toml"))
        };
        let mut cell = Cell::load(&root.join(&relative))?;
        cell.source = relative;
        Ok(cell)
    }

    pub fn load(path: &Path) -> Result<Cell> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("cannot read cell file {}", path.display()))?;
        let mut cell = Cell::parse(&text).with_context(|| format!("in cell file {}", path.display()))?;
        let stem = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default();
        if stem != cell.name {
            bail!("in cell file {}: key name = {:?} differs from the file name", path.display(), cell.name);
        }
        cell.source = path.to_path_buf();
        Ok(cell)
    }

    pub fn parse(text: &str) -> Result<Cell> {
        let cell: Cell = toml::from_str(text)?;
        if !is_name(&cell.name) {
            bail!("key name: {:?} is not a cell name", cell.name);
        }
        if cell.inputs.is_empty() {
            bail!("key inputs: a cell needs at least one input");
        }
        for port in cell.inputs.iter().chain(std::iter::once(&cell.output)) {
            if !is_name(port) || port == "VDD" || port == "VSS" {
                bail!("key inputs or output: {port:?} is not a signal port name");
            }
            if is_internal_node(port) {
                bail!("key inputs or output: {port:?} has the form of an internal stack node such as n1");
            }
        }
        if cell.inputs.contains(&cell.output) {
            bail!("key output: {:?} is also an input", cell.output);
        }
        for (index, name) in cell.inputs.iter().enumerate() {
            if cell.inputs[..index].contains(name) {
                bail!("key inputs: {name} is listed twice");
            }
        }
        if cell.inputs.len() > MAX_INPUTS {
            bail!("key inputs: {} inputs, and the estimator takes at most {MAX_INPUTS}", cell.inputs.len());
        }

        // inputs against the pull-down
        let network = Network::parse(&cell.pull_down).context("key pull_down")?;
        let used = network.inputs();
        for name in &used {
            if !cell.inputs.contains(name) {
                bail!("key inputs does not list {name}, which key pull_down {:?} uses", cell.pull_down);
            }
        }
        cell.check_devices()?;
        for name in &cell.inputs {
            if !used.contains(name) && !cell.devices.iter().any(|device| device.gate == *name) {
                bail!("key inputs lists {name}, which neither key pull_down {:?} nor a [[device]] uses", cell.pull_down);
            }
        }

        // function against the pull-down, row by row of the truth table
        let function = parse_function(&cell.function).context("key function")?;
        for name in function.inputs() {
            if !cell.inputs.contains(&name) {
                bail!("key function: {:?} reads {name}, which is not in inputs", cell.function);
            }
        }
        for row in 0u32..(1 << cell.inputs.len()) {
            let high = |name: &str| cell.inputs.iter().position(|input| input == name).is_some_and(|bit| row >> bit & 1 == 1);
            if function.conducts(&high) != network.conducts(&high) {
                let levels: Vec<String> =
                    cell.inputs.iter().enumerate().map(|(bit, name)| format!("{name}={}", row >> bit & 1)).collect();
                bail!(
                    "key function: {:?} differs from pull_down {:?} at {}",
                    cell.function,
                    cell.pull_down,
                    levels.join(" ")
                );
            }
        }

        for (port, kit_port) in &cell.kit_pins {
            if !cell.inputs.contains(port) && *port != cell.output {
                bail!("key kit_pins: {port} is not a signal port of the cell");
            }
            if !is_name(kit_port) {
                bail!("key kit_pins: {kit_port:?} is not a port name");
            }
        }
        if let Some(arrival) = &cell.arrival {
            order::order(&network, arrival).context("key arrival")?;
        }
        cell.asymmetry()?;
        cell.widening()?;
        if let Some(count) = cell.rlimit {
            if count == 0 || count > u64::from(u32::MAX) {
                bail!("key rlimit: {count} is outside 1 to {}, the counts z3 takes", u32::MAX);
            }
        }
        if let Some(sizes) = &cell.sizes {
            if cell.inputs.len() != 1 {
                bail!("key sizes: fixed widths are for single-input cells, and {} has {} inputs", cell.name, cell.inputs.len());
            }
            if !(sizes.nmos_w_um > 0.0 && sizes.nmos_w_um.is_finite() && sizes.pmos_w_um > 0.0 && sizes.pmos_w_um.is_finite()) {
                bail!("key sizes: widths must be positive");
            }
        }
        Ok(cell)
    }

    /// Checks the [[device]] entries and the internal nets they use.
    fn check_devices(&self) -> Result<()> {
        for (index, net) in self.internal.iter().enumerate() {
            if !is_name(net) || net == "VDD" || net == "VSS" || self.ports().contains(net) {
                bail!("key internal: {net:?} is not a net name apart from the ports");
            }
            if is_internal_node(net) {
                bail!("key internal: {net:?} has the form of an internal stack node such as n1");
            }
            if self.internal[..index].contains(net) {
                bail!("key internal: {net} is listed twice");
            }
        }
        let known = |net: &String| self.ports().contains(net) || self.internal.contains(net);
        for (index, device) in self.devices.iter().enumerate() {
            let entry = format!("[[device]] {}", device.name);
            if !is_name(&device.name) || is_estimator_name(&device.name) {
                bail!("{entry}: the name must be a device name other than the estimator's MN0, MP0 and so on");
            }
            if self.devices[..index].iter().any(|other| other.name == device.name) {
                bail!("{entry}: the name is used twice");
            }
            for (terminal, net) in [("gate", &device.gate), ("drain", &device.drain), ("source", &device.source)] {
                if !known(net) {
                    bail!("{entry}: {terminal} {net:?} is neither a port nor in key internal");
                }
            }
            for net in [&device.drain, &device.source] {
                if self.inputs.contains(net) {
                    bail!("{entry}: input {net} is on a drain or source");
                }
            }
            let (kind, other) = if device.kind == Kind::Nmos { ("nMOS", "VDD") } else { ("pMOS", "VSS") };
            if device.drain == other || device.source == other {
                bail!("{entry}: the {kind} device touches {other}");
            }
            if !(device.width_um > 0.0 && device.width_um.is_finite()) {
                bail!("{entry}: width_um must be positive");
            }
            if device.reason.trim().is_empty() {
                bail!("{entry}: a fixed width needs a reason");
            }
        }
        for net in &self.internal {
            let gates = self.devices.iter().filter(|device| device.gate == *net).count();
            let ends = self.devices.iter().filter(|device| device.drain == *net || device.source == *net).count();
            if gates + ends < 2 || ends == 0 {
                bail!("key internal: {net} needs a drain or source and one more terminal among the [[device]] entries");
            }
        }
        Ok(())
    }

    /// The pull-down network with its stacks in arrival order, or as written without an arrival list.
    pub fn network(&self) -> Result<Network> {
        let network = Network::parse(&self.pull_down).context("key pull_down")?;
        match &self.arrival {
            Some(arrival) => order::order(&network, arrival).context("key arrival"),
            None => Ok(network),
        }
    }

    /// Inputs that gate [[device]] entries and no device of the gate's networks, such as a trim
    /// input. They switch the output in no state.
    pub fn device_inputs(&self) -> Result<Vec<String>> {
        let used = Network::parse(&self.pull_down).context("key pull_down")?.inputs();
        Ok(self
            .inputs
            .iter()
            .filter(|input| !used.contains(input) && self.devices.iter().any(|device| device.gate == **input))
            .cloned()
            .collect())
    }

    /// The asymmetric input and its width, read from key asym.
    pub fn asymmetry(&self) -> Result<Option<(String, Q)>> {
        let Some(text) = &self.asym else {
            return Ok(None);
        };
        let (input, width) =
            text.split_once('=').with_context(|| format!("key asym: {text:?} must read INPUT=WIDTH, such as A=3/2"))?;
        let input = input.trim();
        if !self.inputs.iter().any(|name| name == input) {
            bail!("key asym: {text:?} names {input:?}, which is not in inputs");
        }
        let width = parse_q(width).with_context(|| format!("key asym: {text:?}"))?;
        if width <= Q::from_integer(0) {
            bail!("key asym: width in {text:?} must be positive");
        }
        Ok(Some((input.to_string(), width)))
    }

    /// The widen entries with their factors, each naming an input once for each kind.
    pub fn widening(&self) -> Result<Vec<(String, Kind, Q)>> {
        let mut out: Vec<(String, Kind, Q)> = Vec::new();
        for entry in &self.widen {
            if !self.inputs.contains(&entry.input) {
                bail!("key widen: {:?} is not in inputs", entry.input);
            }
            if out.iter().any(|(input, kind, _)| *input == entry.input && *kind == entry.kind) {
                bail!("key widen: the {:?} devices of {} are widened twice", entry.kind, entry.input);
            }
            let factor = parse_q(&entry.factor).with_context(|| format!("key widen: factor {:?}", entry.factor))?;
            if factor <= Q::from_integer(1) {
                bail!("key widen: factor {:?} of {} must exceed 1", entry.factor, entry.input);
            }
            if entry.reason.trim().is_empty() {
                bail!("key widen: the widening of {} needs a reason", entry.input);
            }
            out.push((entry.input.clone(), entry.kind, factor));
        }
        Ok(out)
    }

    /// Ports in the schematic's order: inputs, output, supplies.
    pub fn ports(&self) -> Vec<String> {
        let mut ports = self.inputs.clone();
        ports.push(self.output.clone());
        ports.push("VDD".into());
        ports.push("VSS".into());
        ports
    }

    /// Sizes the cell with the estimator on the SG13G2 fit at tt, 27 C. The unit inverter's pMOS
    /// is one full finger of the pMOS band and its nMOS is narrower by the equal-delay ratio m.
    pub fn size(&self, devices: &Devices, template: &Template, rules: &Rules) -> Result<Sizes> {
        let technology = Technology::from_fit(devices.at("tt", 27.0)?, template.pmos_band.len())?;
        let m = technology.m();
        let network = self.network()?;
        let asym = self.asymmetry()?;
        let sizing = Sizing { pn: m, skew: self.skew, asym: asym.clone() };
        let mut gate = match &self.asym {
            Some(text) => Gate::size(&network, &sizing).with_context(|| format!("{}: key asym = {text:?}", self.name))?,
            None => Gate::size(&network, &sizing)?,
        };
        let widening = self.widening().with_context(|| format!("in cell {}", self.name))?;
        for (input, kind, factor) in &widening {
            for transistor in gate.transistors.iter_mut().filter(|t| t.input == *input && t.kind == *kind) {
                transistor.width *= *factor;
            }
        }

        // widths on the 10 nm step, half up
        let step = 2 * rules.grid;
        let unit_nm = technology.unit * Q::from_integer(1000);
        let on_step = |width: Q| -> Nm {
            let steps = (width * unit_nm / Q::from_integer(step as i128) + Q::new(1, 2)).floor();
            *steps.numer() as Nm * step
        };
        let skew = match self.skew {
            Skew::None => "unskewed",
            Skew::Hi => "HI-skew, nMOS network halved",
            Skew::Lo => "LO-skew, pMOS network halved",
        };
        let rule = match &self.sizes {
            Some(_) if gate.transistors.len() > 2 => {
                bail!("{}: fixed sizes give one width for each device kind, and the cell has more devices", self.name)
            }
            Some(_) => "fixed in the cell file".to_string(),
            None => {
                let mut parts = vec![format!("estimator: {skew}")];
                if let Some((input, width)) = &asym {
                    parts.push(format!("{input} asymmetric at {width} unit widths with its stack's resistance kept"));
                }
                for (input, kind, factor) in &widening {
                    let kind = if *kind == Kind::Nmos { "nMOS" } else { "pMOS" };
                    parts.push(format!("{input} {kind} widened {factor} times"));
                }
                if let Some(arrival) = &self.arrival {
                    parts.push(format!("stacks in arrival order {} (latest next to {})", arrival.join(", "), self.output));
                }
                if !self.devices.is_empty() {
                    let names: Vec<&str> = self.devices.iter().map(|device| device.name.as_str()).collect();
                    parts.push(format!("{} at fixed widths from the cell file", names.join(" and ")));
                }
                parts.push(format!(
                    "unit inverter of a {} um pMOS and m = {} at {}",
                    nm_to_um(template.pmos_band.len()),
                    decimal(&m, 4),
                    technology.name
                ));
                parts.join(", ")
            }
        };

        let min_width = rules.nm("Act.a")?;
        let gate_length = rules.nm("Gat.a")?;
        let node = |name: &str| -> String {
            match name {
                OUTPUT => self.output.clone(),
                other => other.to_string(),
            }
        };
        let mut devices_out = Vec::new();
        let mut counts = [0, 0];
        for transistor in &gate.transistors {
            let (prefix, index, fixed_width) = match transistor.kind {
                Kind::Nmos => ("MN", 0, self.sizes.as_ref().map(|fixed| fixed.nmos_w_um)),
                Kind::Pmos => ("MP", 1, self.sizes.as_ref().map(|fixed| fixed.pmos_w_um)),
            };
            let width = fixed_width.map(um_to_nm).unwrap_or_else(|| on_step(transistor.width));
            let kind_name = if transistor.kind == Kind::Nmos { "nMOS" } else { "pMOS" };
            if width < min_width || width % rules.grid != 0 {
                bail!("{}: {kind_name} width {width} nm is below Act.a or off the grid", self.name);
            }
            // the pull-down's top is its drain, the pull-up's top its source
            let (drain, source) = match transistor.kind {
                Kind::Nmos => (node(&transistor.top), node(&transistor.bottom)),
                Kind::Pmos => (node(&transistor.bottom), node(&transistor.top)),
            };
            devices_out.push(Device {
                name: format!("{prefix}{}", counts[index]),
                kind: transistor.kind,
                drain,
                gate: transistor.input.clone(),
                source,
                bulk: if transistor.kind == Kind::Nmos { "VSS".into() } else { "VDD".into() },
                w: width,
                l: gate_length,
            });
            counts[index] += 1;
        }
        for device in &self.devices {
            let width = um_to_nm(device.width_um);
            if width < min_width || width % step != 0 || (device.width_um * 1000.0 - width as f64).abs() > 1e-6 {
                bail!("{}: [[device]] {} width {} um is below Act.a or off the 10 nm step", self.name, device.name, device.width_um);
            }
            devices_out.push(Device {
                name: device.name.clone(),
                kind: device.kind,
                drain: device.drain.clone(),
                gate: device.gate.clone(),
                source: device.source.clone(),
                bulk: if device.kind == Kind::Nmos { "VSS".into() } else { "VDD".into() },
                w: width,
                l: gate_length,
            });
        }
        Ok(Sizes { cell: self.name.clone(), rule, devices: devices_out })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HS: &str = include_str!("../cells/gs_invhs_1.toml");
    const LS: &str = include_str!("../cells/gs_invls_1.toml");
    const NAND: &str = include_str!("../cells/gs_nand2rst_1.toml");

    fn devices(pn_ratio: f64) -> Devices {
        let mut devices = Devices::parse(include_str!("../tests/cases/devices.toml"), "devices.toml").unwrap();
        let typical = devices.fit.iter_mut().find(|fit| fit.process == "tt" && fit.temp == 27.0).unwrap();
        typical.r_p_ohm_um = typical.r_n_ohm_um * pn_ratio;
        devices
    }

    fn rules() -> Rules {
        Rules::parse(include_str!("../tech/rules.toml")).unwrap()
    }

    fn size(source: &str, devices: &Devices) -> Result<Sizes> {
        let rules = rules();
        Cell::parse(source).unwrap().size(devices, &Template::derive(&rules).unwrap(), &rules)
    }

    fn widths(source: &str, devices: &Devices) -> (Nm, Nm) {
        let sizes = size(source, devices).unwrap();
        (sizes.device(Kind::Nmos).unwrap().w, sizes.device(Kind::Pmos).unwrap().w)
    }

    #[test]
    fn unit_nmos_is_the_full_pmos_finger_over_the_ratio() {
        let unit = HS.replace("skew = \"hi\"", "skew = \"none\"");
        assert_eq!(widths(&unit, &devices(2.0)), (620, 1240));
        assert_eq!(widths(&unit, &devices(1240.0 / 634.9)), (630, 1240));
        assert_eq!(widths(&unit, &devices(1240.0 / 635.1)), (640, 1240));
    }

    #[test]
    fn skew_halves_the_other_network() {
        assert_eq!(widths(LS, &devices(1240.0 / 650.0)), (650, 620));
        // the halved nMOS is 325.2 and 324.8 nm, either side of the rounding step
        assert_eq!(widths(HS, &devices(1240.0 / 650.4)), (330, 1240));
        assert_eq!(widths(HS, &devices(1240.0 / 649.6)), (320, 1240));
    }

    #[test]
    fn sizes_name_the_estimator_rule_and_the_nodes() {
        let sizes = size(HS, &devices(2.0)).unwrap();
        assert!(sizes.rule.starts_with("estimator: HI-skew, nMOS network halved"), "{}", sizes.rule);
        let nmos = sizes.device(Kind::Nmos).unwrap();
        assert_eq!((nmos.name.as_str(), nmos.drain.as_str(), nmos.source.as_str()), ("MN0", "Y", "VSS"));
        let pmos = sizes.device(Kind::Pmos).unwrap();
        assert_eq!((pmos.name.as_str(), pmos.drain.as_str(), pmos.source.as_str()), ("MP0", "Y", "VDD"));
    }

    #[test]
    fn halving_below_act_a_is_refused() {
        assert!(size(HS, &devices(1240.0 / 300.0)).is_ok());
        let error = format!("{:#}", size(HS, &devices(1240.0 / 280.0)).unwrap_err());
        assert!(error.contains("nMOS width 140 nm is below Act.a"), "{error}");
    }

    #[test]
    fn sizing_needs_the_typical_fit() {
        let mut devices = devices(2.0);
        devices.fit.retain(|fit| !(fit.process == "tt" && fit.temp == 27.0));
        let error = format!("{:#}", size(HS, &devices).unwrap_err());
        assert!(error.contains("no fit for process tt at 27 C"), "{error}");
    }

    #[test]
    fn ports_keep_the_schematic_order() {
        assert_eq!(Cell::parse(HS).unwrap().ports(), vec!["A", "Y", "VDD", "VSS"]);
    }

    fn parse_error(text: &str) -> String {
        format!("{:#}", Cell::parse(text).unwrap_err())
    }

    #[test]
    fn malformed_sources_name_the_key() {
        assert!(parse_error(&HS.replace("skew = \"hi\"", "skew = \"hi\"\ncolour = 1")).contains("colour"));
        assert!(parse_error(&HS.replace("output = \"Y\"\n", "")).contains("output"));
        assert!(parse_error(&HS.replace("skew = \"hi\"", "skew = \"high\"")).contains("skew"));
        assert!(parse_error(&HS.replace("inputs = [\"A\"]", "inputs = \"A\"")).contains("inputs"));
        assert!(parse_error(&HS.replace("inputs = [\"A\"]", "inputs = []")).contains("key inputs"));
        assert!(parse_error(&HS.replace("output = \"Y\"", "output = \"A\"")).contains("key output"));
        assert!(parse_error(&HS.replace("output = \"Y\"", "output = \"VDD\"")).contains("not a signal port"));
        assert!(parse_error(&HS.replace("pull_down = \"A\"", "pull_down = \"A&B\"")).contains("key pull_down"));
        assert!(parse_error(&HS.replace("function = \"!A\"", "function = \"A\"")).contains("key function"));
        assert!(parse_error(&HS.replace("name = \"gs_invhs_1\"", "name = \"gs-invhs\"")).contains("key name"));
        assert!(parse_error("name = ").contains("TOML") || parse_error("name = ").contains("expected"));
    }

    fn device<'a>(sizes: &'a Sizes, name: &str) -> &'a Device {
        sizes.devices.iter().find(|device| device.name == name).unwrap()
    }

    fn terminals(sizes: &Sizes) -> Vec<(String, String, String, String)> {
        sizes
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.drain.clone(), d.gate.clone(), d.source.clone()))
            .collect()
    }

    fn owned(rows: &[(&str, &str, &str, &str)]) -> Vec<(String, String, String, String)> {
        rows.iter().map(|(a, b, c, d)| (a.to_string(), b.to_string(), c.to_string(), d.to_string())).collect()
    }

    #[test]
    fn nand_puts_the_latest_input_next_to_the_output() {
        let sizes = size(NAND, &devices(2.0)).unwrap();
        assert_eq!(
            terminals(&sizes),
            owned(&[
                ("MN0", "Y", "A", "n1"),
                ("MN1", "n1", "RESET_B", "VSS"),
                ("MP0", "Y", "A", "VDD"),
                ("MP1", "Y", "RESET_B", "VDD"),
            ])
        );

        let reversed = NAND.replace("arrival = [\"RESET_B\", \"A\"]", "arrival = [\"A\", \"RESET_B\"]");
        let sizes = size(&reversed, &devices(2.0)).unwrap();
        assert_eq!(
            terminals(&sizes),
            owned(&[
                ("MN0", "Y", "RESET_B", "n1"),
                ("MN1", "n1", "A", "VSS"),
                ("MP0", "Y", "RESET_B", "VDD"),
                ("MP1", "Y", "A", "VDD"),
            ])
        );
        // the asymmetric widths follow the input, not the place in the stack
        assert_eq!((device(&sizes, "MN1").w, device(&sizes, "MN0").w), (930, 1860));

        // without an arrival list the written RESET_B&A stands
        let written = NAND.replace("arrival = [\"RESET_B\", \"A\"]\n", "");
        let sizes = size(&written, &devices(2.0)).unwrap();
        assert_eq!((device(&sizes, "MN0").gate.as_str(), device(&sizes, "MN0").source.as_str()), ("RESET_B", "n1"));
        assert!(!sizes.rule.contains("arrival"), "{}", sizes.rule);
    }

    #[test]
    fn nand_rule_names_the_asymmetry_and_the_arrival_order() {
        let sizes = size(NAND, &devices(2.0)).unwrap();
        assert!(sizes.rule.starts_with("estimator: unskewed, A asymmetric at 3/2 unit widths"), "{}", sizes.rule);
        assert!(sizes.rule.contains("arrival order RESET_B, A (latest next to Y)"), "{}", sizes.rule);
    }

    #[test]
    fn asymmetric_nand_keeps_the_series_resistance_of_the_unit_nand() {
        // unit nMOS 620 nm at P/N 2: A is 3/2 of it, and 1/wA + 1/wR = 1/620 leaves RESET_B three units
        let sizes = size(NAND, &devices(2.0)).unwrap();
        assert_eq!((device(&sizes, "MN0").w, device(&sizes, "MN1").w), (930, 1860));
        // the cell widens the pMOS of RESET_B two times
        assert_eq!((device(&sizes, "MP0").w, device(&sizes, "MP1").w), (1240, 2480));

        let unit_nand = NAND.replace("asym = \"A=3/2\"\n", "");
        for ratio in [2.0, 1240.0 / 633.6, 1240.0 / 611.0, 1240.0 / 655.0] {
            let devices = devices(ratio);
            let sizes = size(NAND, &devices).unwrap();
            let (a, reset) = (device(&sizes, "MN0").w as f64, device(&sizes, "MN1").w as f64);
            let unit = size(&unit_nand, &devices).unwrap();
            let (n0, n1) = (device(&unit, "MN0").w as f64, device(&unit, "MN1").w as f64);
            assert_eq!(n0, n1);

            // each width is within 5 nm of its exact value, which bounds each 1/w by 5/w^2
            let slack = 5.0 / (a * a) + 5.0 / (reset * reset) + 2.0 * 5.0 / (n0 * n0);
            let difference = (1.0 / a + 1.0 / reset - 2.0 / n0).abs();
            assert!(difference <= slack, "P/N {ratio}: A {a} nm, RESET_B {reset} nm, unit NAND2 {n0} nm");
            // RESET_B is twice A before rounding, so 2 x 5 nm and 5 nm apart at most after it
            assert!((reset - 2.0 * a).abs() <= 15.0, "P/N {ratio}: A {a} nm, RESET_B {reset} nm");
        }
    }

    #[test]
    fn asymmetry_the_estimator_refuses_names_the_key() {
        // a width of one unit leaves nothing for RESET_B
        let error = format!("{:#}", size(&NAND.replace("A=3/2", "A=1"), &devices(2.0)).unwrap_err());
        assert!(error.contains("key asym") && error.contains("leaves no resistance"), "{error}");
        let inverter = HS.replace("skew = \"hi\"", "asym = \"A=3/2\"\nskew = \"hi\"");
        let error = format!("{:#}", size(&inverter, &devices(2.0)).unwrap_err());
        assert!(error.contains("key asym") && error.contains("in no series stack"), "{error}");
    }

    #[test]
    fn widening_grows_one_input_of_one_kind() {
        let sizes = size(NAND, &devices(2.0)).unwrap();
        assert_eq!(device(&sizes, "MP1").w, 2 * device(&sizes, "MP0").w);
        assert!(sizes.rule.contains("RESET_B pMOS widened 2 times"), "{}", sizes.rule);
        let plain = NAND.replace("factor = \"2\"", "factor = \"3/2\"");
        let sizes = size(&plain, &devices(2.0)).unwrap();
        assert_eq!(2 * device(&sizes, "MP1").w, 3 * device(&sizes, "MP0").w);
    }

    #[test]
    fn garbled_widening_is_refused() {
        for (from, to, says) in [
            ("input = \"RESET_B\"", "input = \"B\"", "\"B\" is not in inputs"),
            ("factor = \"2\"", "factor = \"1\"", "must exceed 1"),
            ("factor = \"2\"", "factor = \"two\"", "key widen: factor"),
            ("kind = \"pmos\"", "kind = \"pnp\"", "kind"),
        ] {
            let error = parse_error(&NAND.replace(from, to));
            assert!(error.contains(says), "{from} -> {to}: {error}");
        }
        let twice = format!("{NAND}\n[[widen]]\ninput = \"RESET_B\"\nkind = \"pmos\"\nfactor = \"3\"\nreason = \"again\"\n");
        assert!(parse_error(&twice).contains("widened twice"));
        let silent = format!("{}reason = \" \"\n", NAND.split("reason = ").next().unwrap());
        assert!(parse_error(&silent).contains("needs a reason"), "{}", parse_error(&silent));
    }

    #[test]
    fn garbled_asymmetry_is_refused() {
        for (asym, says) in [
            ("A", "INPUT=WIDTH"),
            ("A=", "not a number"),
            ("A=wide", "not a number"),
            ("A=3/0", "divides by zero"),
            ("A=0", "must be positive"),
            ("A=-3/2", "must be positive"),
            ("B=3/2", "not in inputs"),
        ] {
            let error = parse_error(&NAND.replace("A=3/2", asym));
            assert!(error.contains("key asym") && error.contains(says), "{asym}: {error}");
        }
        assert!(parse_error(&NAND.replace("asym = \"A=3/2\"", "asym = 1.5")).contains("asym"));
    }

    #[test]
    fn resource_limit_is_a_positive_count_that_z3_takes() {
        let with = |value: &str| NAND.replace("skew = \"none\"", &format!("skew = \"none\"\nrlimit = {value}"));
        assert_eq!(Cell::parse(&with("1")).unwrap().rlimit, Some(1));
        assert_eq!(Cell::parse(&with("4294967295")).unwrap().rlimit, Some(4_294_967_295));
        assert!(parse_error(&with("0")).contains("key rlimit"));
        assert!(parse_error(&with("4294967296")).contains("key rlimit"));
        assert!(parse_error(&with("\"2e9\"")).contains("rlimit"));
        assert_eq!(Cell::parse(NAND).unwrap().rlimit, None);
    }

    #[test]
    fn function_must_equal_the_pull_down() {
        assert!(Cell::parse(&NAND.replace("!(A&RESET_B)", "!(RESET_B&A)")).is_ok());
        let error = parse_error(&NAND.replace("!(A&RESET_B)", "!(A|RESET_B)"));
        assert!(error.contains("key function") && error.contains("differs from pull_down"), "{error}");
        assert!(error.contains("A=1 RESET_B=0"), "{error}");
        let error = parse_error(&NAND.replace("!(A&RESET_B)", "!(A&B)"));
        assert!(error.contains("key function") && error.contains("reads B"), "{error}");
        assert!(parse_error(&NAND.replace("!(A&RESET_B)", "A&RESET_B")).contains("key function"));

        // a compound gate written in another order and grouping
        let compound = crate::fixtures::compound_gate();
        assert!(Cell::parse(&compound).is_ok(), "{}", parse_error(&compound));
        let error = parse_error(&compound.replace("!((C|B)&A|D)", "!((C|B)&A&D)"));
        assert!(error.contains("key function"), "{error}");
    }

    #[test]
    fn inputs_must_name_the_pull_down_inputs() {
        let error = parse_error(&NAND.replace("inputs = [\"A\", \"RESET_B\"]", "inputs = [\"A\"]"));
        assert!(error.contains("key inputs does not list RESET_B"), "{error}");
        let error = parse_error(&NAND.replace("inputs = [\"A\", \"RESET_B\"]", "inputs = [\"A\", \"RESET_B\", \"C\"]"));
        assert!(error.contains("key inputs lists C"), "{error}");
        let error = parse_error(&NAND.replace("inputs = [\"A\", \"RESET_B\"]", "inputs = [\"A\", \"RESET_B\", \"A\"]"));
        assert!(error.contains("key inputs: A is listed twice"), "{error}");
        let error = parse_error(&NAND.replace("\"RESET_B\"", "\"n1\"").replace("RESET_B", "n1"));
        assert!(error.contains("internal stack node"), "{error}");
    }

    #[test]
    fn arrival_must_name_every_input_once() {
        let error = parse_error(&NAND.replace("arrival = [\"RESET_B\", \"A\"]", "arrival = [\"RESET_B\", \"A\", \"C\"]"));
        assert!(error.contains("key arrival") && error.contains("names C"), "{error}");
        let error = parse_error(&NAND.replace("arrival = [\"RESET_B\", \"A\"]", "arrival = [\"A\"]"));
        assert!(error.contains("key arrival") && error.contains("input RESET_B once"), "{error}");
        let error = parse_error(&NAND.replace("arrival = [\"RESET_B\", \"A\"]", "arrival = \"A\""));
        assert!(error.contains("arrival"), "{error}");
        assert!(Cell::parse(&HS.replace("skew = \"hi\"", "arrival = [\"A\"]\nskew = \"hi\"")).is_ok());
    }

    #[test]
    fn fixed_sizes_are_for_single_input_cells() {
        let fixed = format!("{NAND}\n[sizes]\nnmos_w_um = 0.96\npmos_w_um = 1.24\n");
        let error = parse_error(&fixed);
        assert!(error.contains("key sizes") && error.contains("2 inputs"), "{error}");
    }

    #[test]
    fn nand_ports_keep_the_schematic_order() {
        assert_eq!(Cell::parse(NAND).unwrap().ports(), vec!["A", "RESET_B", "Y", "VDD", "VSS"]);
    }

    #[test]
    fn file_name_must_match_the_cell() {
        let folder = std::env::temp_dir().join(format!("geslice-cell-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("gs_other_1.toml");
        std::fs::write(&path, HS).unwrap();
        let error = format!("{:#}", Cell::load(&path).unwrap_err());
        assert!(error.contains("gs_other_1.toml") && error.contains("key name"), "{error}");
        let error = format!("{:#}", Cell::load(&folder.join("missing.toml")).unwrap_err());
        assert!(error.contains("missing.toml"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    const TRIM: &str = r#"
name = "trim_stage"
about = "test source: an inverter with a switched MOS load"
function = "!A"
inputs = ["A", "TRIM"]
output = "Y"
pull_down = "A"
skew = "none"
nearest_kit_cell = "sg13g2_inv_1"
internal = ["C"]

[[device]]
name = "MS"
kind = "nmos"
gate = "TRIM"
drain = "Y"
source = "C"
width_um = 0.3
reason = "test width"

[[device]]
name = "ML"
kind = "pmos"
gate = "C"
drain = "VDD"
source = "VDD"
width_um = 1.24
reason = "test width"
"#;

    #[test]
    fn fixed_devices_join_the_estimator_devices() {
        let sizes = size(TRIM, &devices(2.0)).unwrap();
        assert_eq!(
            terminals(&sizes),
            owned(&[
                ("MN0", "Y", "A", "VSS"),
                ("MP0", "Y", "A", "VDD"),
                ("MS", "Y", "TRIM", "C"),
                ("ML", "VDD", "C", "VDD"),
            ])
        );
        assert_eq!((device(&sizes, "MS").w, device(&sizes, "MS").l, device(&sizes, "MS").bulk.as_str()), (300, 130, "VSS"));
        assert_eq!((device(&sizes, "ML").w, device(&sizes, "ML").bulk.as_str()), (1240, "VDD"));
        assert!(sizes.rule.contains("MS and ML at fixed widths from the cell file"), "{}", sizes.rule);
        assert_eq!(Cell::parse(TRIM).unwrap().ports(), vec!["A", "TRIM", "Y", "VDD", "VSS"]);
    }

    #[test]
    fn fixed_device_width_must_lie_on_the_step() {
        let error = format!("{:#}", size(&TRIM.replace("width_um = 0.3", "width_um = 0.305"), &devices(2.0)).unwrap_err());
        assert!(error.contains("[[device]] MS width 0.305 um"), "{error}");
        let error = format!("{:#}", size(&TRIM.replace("width_um = 0.3", "width_um = 0.14"), &devices(2.0)).unwrap_err());
        assert!(error.contains("below Act.a"), "{error}");
        assert!(size(&TRIM.replace("width_um = 0.3", "width_um = 0.15"), &devices(2.0)).is_ok());
    }

    #[test]
    fn malformed_fixed_devices_name_the_file_and_the_entry() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for (file, words) in [
            ("trim_unknown_net", "[[device]] MS: source \"D\" is neither a port nor in key internal"),
            ("trim_named_twice", "[[device]] MS: the name is used twice"),
            ("trim_no_reason", "[[device]] ML: a fixed width needs a reason"),
        ] {
            let error = format!("{:#}", Cell::find(root, &format!("tests/cases/{file}.toml")).unwrap_err());
            assert!(error.contains(&format!("tests/cases/{file}.toml")) && error.contains(words), "{error}");
        }
    }

    #[test]
    fn fixed_devices_keep_to_the_nets_the_bridge_places() {
        assert!(parse_error(&TRIM.replace("drain = \"Y\"", "drain = \"A\"")).contains("input A is on a drain or source"));
        assert!(parse_error(&TRIM.replace("drain = \"VDD\"", "drain = \"VSS\"")).contains("the pMOS device touches VSS"));
        assert!(parse_error(&TRIM.replace("name = \"ML\"", "name = \"MN2\"")).contains("the estimator's MN0"));
        assert!(parse_error(&TRIM.replace("internal = [\"C\"]", "internal = [\"C\", \"C\"]")).contains("listed twice"));
        assert!(parse_error(&TRIM.replace("internal = [\"C\"]", "internal = [\"C\", \"n1\"]")).contains("stack node"));
        assert!(parse_error(&TRIM.replace("internal = [\"C\"]", "internal = [\"C\", \"D\"]")).contains("key internal: D needs"));
        assert!(parse_error(&TRIM.replace("gate = \"TRIM\"", "gate = \"A\"")).contains("key inputs lists TRIM"));
        assert!(parse_error(&TRIM.replace("width_um = 0.3", "width_um = -0.3")).contains("width_um must be positive"));
        assert!(parse_error(&TRIM.replace("reason = \"test width\"\n\n", "\n")).contains("reason"));
    }
}
