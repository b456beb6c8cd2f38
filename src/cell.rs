use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

pub use crate::gate::{Kind, Skew};
use crate::gate::{decimal, int, parse_function, parse_q, q, Gate, Network, Sizing, Technology, GROUND, OUTPUT, Q, SUPPLY};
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
    /// output function of a one-stage cell, such as "!(A&RESET_B)"
    pub function: Option<String>,
    pub inputs: Vec<String>,
    pub output: String,
    /// pull-down network of a one-stage cell
    pub pull_down: Option<String>,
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
    /// stages of a cell of several stages, from left to right
    #[serde(default, rename = "stage")]
    pub stages: Vec<Stage>,
    /// sequential function of a flip-flop, read and checked here and not yet written to any view
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub clear: Option<String>,
    #[serde(skip)]
    pub source: PathBuf,
}

/// One stage of a cell of several stages: a static CMOS gate, or a clocked one that drives its
/// output only while `clock` is high and `clock_bar` low.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    pub output: String,
    pub pull_down: String,
    pub clock: Option<String>,
    pub clock_bar: Option<String>,
    /// a stage that holds a state against the forward path, kept at minimum widths
    #[serde(default)]
    pub feedback: bool,
}

/// One input's devices of one kind, grown by a factor after the estimator has sized the gate.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Widen {
    /// the stage whose devices grow, in a cell of several stages
    pub stage: Option<String>,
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
    /// the stage it is placed with, in a cell of several stages
    pub stage: Option<String>,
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
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stage: Option<String>,
}

/// The nets of one stage, as the placement reads them.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct StageNets {
    pub name: String,
    pub output: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub clock: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub clock_bar: Option<String>,
}

/// What `geslice size` writes to `build/CELL/sizes.json`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sizes {
    pub cell: String,
    pub rule: String,
    pub devices: Vec<Device>,
    /// the stages in source order, for a cell of several stages
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub stages: Vec<StageNets>,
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
        if cell.stages.is_empty() {
            cell.check_one_stage()?;
        } else {
            cell.check_stages()?;
        }
        if let Some(count) = cell.rlimit {
            if count == 0 || count > u64::from(u32::MAX) {
                bail!("key rlimit: {count} is outside 1 to {}, the counts z3 takes", u32::MAX);
            }
        }
        Ok(cell)
    }

    /// Checks a cell without [[stage]] entries: one static gate, its function and its sizing keys.
    fn check_one_stage(&self) -> Result<()> {
        let (Some(pull_down), Some(function)) = (&self.pull_down, &self.function) else {
            bail!("keys function and pull_down are required in a cell without [[stage]] entries");
        };
        for (key, value) in [("clocked_on", &self.clocked_on), ("next_state", &self.next_state), ("clear", &self.clear)] {
            if value.is_some() {
                bail!("key {key}: a sequential function needs [[stage]] entries");
            }
        }
        if let Some(device) = self.devices.iter().find(|device| device.stage.is_some()) {
            bail!("[[device]] {}: key stage names a stage, and the cell has no [[stage]] entries", device.name);
        }
        if let Some(entry) = self.widen.iter().find(|entry| entry.stage.is_some()) {
            bail!("key widen: the widening of {} names a stage, and the cell has no [[stage]] entries", entry.input);
        }

        // inputs against the pull-down
        let network = Network::parse(pull_down).context("key pull_down")?;
        let used = network.inputs();
        for name in &used {
            if !self.inputs.contains(name) {
                bail!("key inputs does not list {name}, which key pull_down {pull_down:?} uses");
            }
        }
        self.check_devices()?;
        for name in &self.inputs {
            if !used.contains(name) && !self.devices.iter().any(|device| device.gate == *name) {
                bail!("key inputs lists {name}, which neither key pull_down {pull_down:?} nor a [[device]] uses");
            }
        }

        // function against the pull-down, row by row of the truth table
        let parsed = parse_function(function).context("key function")?;
        for name in parsed.inputs() {
            if !self.inputs.contains(&name) {
                bail!("key function: {function:?} reads {name}, which is not in inputs");
            }
        }
        for row in 0u32..(1 << self.inputs.len()) {
            let high = |name: &str| self.inputs.iter().position(|input| input == name).is_some_and(|bit| row >> bit & 1 == 1);
            if parsed.conducts(&high) != network.conducts(&high) {
                let levels: Vec<String> =
                    self.inputs.iter().enumerate().map(|(bit, name)| format!("{name}={}", row >> bit & 1)).collect();
                bail!("key function: {function:?} differs from pull_down {pull_down:?} at {}", levels.join(" "));
            }
        }

        self.check_kit_pins()?;
        if let Some(arrival) = &self.arrival {
            order::order(&network, arrival).context("key arrival")?;
        }
        self.asymmetry()?;
        self.widening()?;
        if let Some(sizes) = &self.sizes {
            if self.inputs.len() != 1 {
                bail!("key sizes: fixed widths are for single-input cells, and {} has {} inputs", self.name, self.inputs.len());
            }
            if !(sizes.nmos_w_um > 0.0 && sizes.nmos_w_um.is_finite() && sizes.pmos_w_um > 0.0 && sizes.pmos_w_um.is_finite()) {
                bail!("key sizes: widths must be positive");
            }
        }
        Ok(())
    }

    fn check_kit_pins(&self) -> Result<()> {
        for (port, kit_port) in &self.kit_pins {
            if !self.inputs.contains(port) && *port != self.output {
                bail!("key kit_pins: {port} is not a signal port of the cell");
            }
            if !is_name(kit_port) {
                bail!("key kit_pins: {kit_port:?} is not a port name");
            }
        }
        Ok(())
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
        if !self.stages.is_empty() {
            return Ok(());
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

    /// Checks the [[stage]] entries of a cell of several stages and the nets between them.
    fn check_stages(&self) -> Result<()> {
        for (key, given) in [
            ("function", self.function.is_some()),
            ("pull_down", self.pull_down.is_some()),
            ("arrival", self.arrival.is_some()),
            ("asym", self.asym.is_some()),
            ("sizes", self.sizes.is_some()),
        ] {
            if given {
                bail!("key {key}: a cell of several stages gives its networks in its [[stage]] entries");
            }
        }
        if self.skew != Skew::None {
            bail!("key skew: the stages are sized unskewed, so a cell of several stages takes skew = \"none\"");
        }
        self.check_devices()?;
        self.check_kit_pins()?;

        // each stage on signal nets of its own
        let signal = |net: &str| self.inputs.iter().chain(&self.internal).any(|name| name == net) || net == self.output;
        for (index, stage) in self.stages.iter().enumerate() {
            let entry = format!("[[stage]] {}", stage.name);
            if !is_name(&stage.name) {
                bail!("{entry}: the name must be a name such as forward");
            }
            if self.stages[..index].iter().any(|other| other.name == stage.name) {
                bail!("{entry}: the name is used twice");
            }
            if !signal(&stage.output) {
                bail!("{entry}: output {:?} is neither a signal port nor in key internal", stage.output);
            }
            if self.inputs.contains(&stage.output) {
                bail!("{entry}: output {} is an input of the cell", stage.output);
            }
            if let Some(other) = self.stages[..index].iter().find(|other| other.output == stage.output) {
                bail!("{entry}: output {} is driven by [[stage]] {} too", stage.output, other.name);
            }
            let network = Network::parse(&stage.pull_down).with_context(|| format!("{entry}: pull_down"))?;
            for net in network.inputs() {
                if !signal(&net) {
                    bail!("{entry}: pull_down {:?} reads {net:?}, which is neither a signal port nor in key internal", stage.pull_down);
                }
                if net == stage.output {
                    bail!("{entry}: pull_down {:?} reads the stage's own output", stage.pull_down);
                }
            }
            match (&stage.clock, &stage.clock_bar) {
                (None, None) => {}
                (Some(clock), None) => bail!("{entry}: clock {clock} needs its partner clock_bar"),
                (None, Some(bar)) => bail!("{entry}: clock_bar {bar} needs its partner clock"),
                (Some(clock), Some(bar)) => {
                    for (key, net) in [("clock", clock), ("clock_bar", bar)] {
                        if !signal(net) {
                            bail!("{entry}: {key} {net:?} is neither a signal port nor in key internal");
                        }
                        if *net == stage.output || network.inputs().contains(net) {
                            bail!("{entry}: {key} {net} is also the stage's output or in its pull_down");
                        }
                    }
                    if clock == bar {
                        bail!("{entry}: clock and clock_bar are both {clock}");
                    }
                }
            }
        }

        // devices and widening name their stages
        for device in &self.devices {
            match &device.stage {
                None => bail!("[[device]] {}: key stage is missing, and a cell of several stages places each device with a stage", device.name),
                Some(name) if !self.stages.iter().any(|stage| stage.name == *name) => {
                    bail!("[[device]] {}: stage {name:?} is not a [[stage]] of the cell", device.name)
                }
                Some(_) => {}
            }
        }
        self.stage_widening()?;

        // the estimator's names in each stage
        let reserved = |name: &str| {
            self.stages.iter().find(|stage| {
                name.strip_prefix(stage.name.as_str())
                    .and_then(|rest| rest.strip_prefix('_'))
                    .is_some_and(|rest| is_internal_node(rest) || is_estimator_name(rest))
            })
        };
        for net in self.ports().iter().chain(&self.internal) {
            if let Some(stage) = reserved(net) {
                bail!("net {net} has the form of a device or stack node of [[stage]] {}, such as {0}_n1", stage.name);
            }
        }
        for device in &self.devices {
            if let Some(stage) = reserved(&device.name) {
                bail!("[[device]] {}: the name has the form of a device of [[stage]] {}, such as {1}_MN0", device.name, stage.name);
            }
        }

        // every net a gate reads is driven
        let driven = |net: &str| {
            net == "VDD"
                || net == "VSS"
                || self.inputs.iter().any(|input| input == net)
                || self.stages.iter().any(|stage| stage.output == net)
                || self.devices.iter().any(|device| device.drain == net || device.source == net)
        };
        let mut reads: Vec<(String, String)> = Vec::new();
        for stage in &self.stages {
            for net in stage_gate_nets(stage)? {
                reads.push((format!("[[stage]] {}", stage.name), net));
            }
        }
        for device in &self.devices {
            reads.push((format!("[[device]] {}", device.name), device.gate.clone()));
        }
        for (entry, net) in &reads {
            if !driven(net) {
                bail!("{entry}: it reads {net}, which no [[stage]] output and no [[device]] drain or source drives");
            }
        }
        if !self.stages.iter().any(|stage| stage.output == self.output) {
            bail!("key output: {} is the output of no [[stage]]", self.output);
        }
        for net in &self.internal {
            let read = reads.iter().filter(|(_, other)| other == net).count();
            let ends = self.devices.iter().filter(|device| device.drain == *net || device.source == *net).count();
            match self.stages.iter().find(|stage| stage.output == *net) {
                Some(stage) if read + ends == 0 => bail!("[[stage]] {}: output {net} drives nothing", stage.name),
                Some(_) => {}
                None if ends == 0 => bail!("key internal: {net} is no [[stage]] output and on no [[device]] drain or source"),
                None if read + ends < 2 => bail!("key internal: {net} needs one more terminal"),
                None => {}
            }
        }
        for input in &self.inputs {
            if !reads.iter().any(|(_, net)| net == input) {
                bail!("key inputs lists {input}, which no [[stage]] or [[device]] reads");
            }
        }

        for (key, value) in [("clocked_on", &self.clocked_on), ("next_state", &self.next_state), ("clear", &self.clear)] {
            if let Some(text) = value {
                self.check_sequential(key, text)?;
            }
        }
        self.sizing_order()?;
        Ok(())
    }

    /// Checks a Liberty expression of the inputs, such as "!RESET_B".
    fn check_sequential(&self, key: &str, text: &str) -> Result<()> {
        if let Some(c) = text.chars().find(|c| !(c.is_ascii_alphanumeric() || "_!&|^()' ".contains(*c))) {
            bail!("key {key}: {text:?} holds {c:?}, which a Liberty expression of the inputs does not");
        }
        let names: Vec<&str> = text
            .split(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
            .filter(|word| !word.is_empty())
            .collect();
        if names.is_empty() {
            bail!("key {key}: {text:?} names no input");
        }
        for name in names {
            if !self.inputs.iter().any(|input| input == name) {
                bail!("key {key}: {text:?} reads {name}, which is not in inputs");
            }
        }
        Ok(())
    }

    /// The function of a one-stage cell, such as "!(A&RESET_B)".
    pub fn function(&self) -> Result<&str> {
        self.function.as_deref().with_context(|| format!("{}: a cell of several stages has no key function", self.name))
    }

    /// The pull-down network with its stacks in arrival order, or as written without an arrival list.
    pub fn network(&self) -> Result<Network> {
        let text = self.pull_down.as_deref().with_context(|| format!("{}: a cell of several stages has no key pull_down", self.name))?;
        let network = Network::parse(text).context("key pull_down")?;
        match &self.arrival {
            Some(arrival) => order::order(&network, arrival).context("key arrival"),
            None => Ok(network),
        }
    }

    /// Inputs that gate [[device]] entries and no device of the gate's networks, such as a trim
    /// input. They switch the output in no state.
    pub fn device_inputs(&self) -> Result<Vec<String>> {
        let used = if self.stages.is_empty() {
            self.network()?.inputs()
        } else {
            let mut nets = Vec::new();
            for stage in &self.stages {
                nets.extend(stage_gate_nets(stage)?);
            }
            nets
        };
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
            out.push((entry.input.clone(), entry.kind, widen_factor(entry)?));
        }
        Ok(out)
    }

    /// The widen entries of a cell of several stages, each naming one stage's devices of one kind
    /// on one gate net: stage, net, kind and factor.
    fn stage_widening(&self) -> Result<Vec<(String, String, Kind, Q)>> {
        let mut out: Vec<(String, String, Kind, Q)> = Vec::new();
        for entry in &self.widen {
            let Some(name) = &entry.stage else {
                bail!("key widen: the widening of {} names no stage, and a cell of several stages widens the devices of one stage", entry.input);
            };
            let stage = self
                .stages
                .iter()
                .find(|stage| stage.name == *name)
                .with_context(|| format!("key widen: stage {name:?} is not a [[stage]] of the cell"))?;
            let network = Network::parse(&stage.pull_down).with_context(|| format!("[[stage]] {name}: pull_down"))?;
            let clock = match entry.kind {
                Kind::Nmos => &stage.clock,
                Kind::Pmos => &stage.clock_bar,
            };
            if !network.inputs().contains(&entry.input) && clock.as_ref() != Some(&entry.input) {
                bail!("key widen: no {:?} device of [[stage]] {name} has its gate on {}", entry.kind, entry.input);
            }
            if out.iter().any(|(other, input, kind, _)| other == name && *input == entry.input && *kind == entry.kind) {
                bail!("key widen: the {:?} devices of {} in [[stage]] {name} are widened twice", entry.kind, entry.input);
            }
            out.push((name.clone(), entry.input.clone(), entry.kind, widen_factor(entry)?));
        }
        Ok(out)
    }

    /// The net and the nets that [[device]] entries off the supplies join to it, such as the far
    /// side of a transmission gate. A stage that drives the net charges the gates on all of them.
    fn pass_group(&self, net: &str) -> Vec<String> {
        let supply = |name: &str| name == "VDD" || name == "VSS";
        let mut group = vec![net.to_string()];
        let mut at = 0;
        while at < group.len() {
            for device in self.devices.iter().filter(|device| !supply(&device.drain) && !supply(&device.source)) {
                for (from, to) in [(&device.drain, &device.source), (&device.source, &device.drain)] {
                    if *from == group[at] && !group.contains(to) {
                        group.push(to.clone());
                    }
                }
            }
            at += 1;
        }
        group
    }

    /// The stages sized for their load, by index, each after every stage that reads its output.
    /// Feedback stages take minimum widths and break the loops of a latch.
    fn sizing_order(&self) -> Result<Vec<usize>> {
        let mut readers: Vec<Vec<usize>> = Vec::new();
        for stage in &self.stages {
            let group = self.pass_group(&stage.output);
            let mut found = Vec::new();
            for (index, other) in self.stages.iter().enumerate().filter(|(_, other)| !other.feedback) {
                if stage_gate_nets(other)?.iter().any(|net| group.contains(net)) {
                    found.push(index);
                }
            }
            readers.push(found);
        }
        let mut done: Vec<bool> = self.stages.iter().map(|stage| stage.feedback).collect();
        let mut order = Vec::new();
        while let Some(index) = (0..self.stages.len()).rev().find(|&index| !done[index] && readers[index].iter().all(|&other| done[other] && other != index)) {
            done[index] = true;
            order.push(index);
        }

        // the stages left wait on a loop; those that read no other stage left are outside it
        let mut left: Vec<usize> = (0..self.stages.len()).filter(|&index| !done[index]).collect();
        while let Some(at) = left.iter().position(|&index| !left.iter().any(|&other| readers[other].contains(&index))) {
            left.remove(at);
        }
        let left: Vec<&str> = left.iter().map(|&index| self.stages[index].name.as_str()).collect();
        if !left.is_empty() {
            bail!(
                "[[stage]] {}: the stages {} read each other's outputs in a loop that no feedback stage breaks; the stage that holds the state takes feedback = true",
                left[0],
                left.join(", ")
            );
        }
        Ok(order)
    }

    /// Each stage's gate in unit nMOS widths. A feedback stage has every device at the least
    /// width. Every other stage, from the output back, is the unit gate scaled by its load over
    /// four unit inverters, so that it bears a stage effort of 4, and scaled up no further than
    /// its narrowest device at the least width.
    fn size_each_stage(&self, technology: &Technology, min_width: Nm) -> Result<Vec<SizedStage>> {
        let pn = technology.m();
        let unit_nm = technology.unit * int(1000);
        let least = int(min_width as i128) / unit_nm;
        let inverters = int(4) * (int(1) + pn);
        let widening = self.stage_widening()?;
        let widen = |stage: &Stage, gate: &mut Gate| {
            for (_, input, kind, factor) in widening.iter().filter(|(name, ..)| *name == stage.name) {
                for transistor in gate.transistors.iter_mut().filter(|t| t.input == *input && t.kind == *kind) {
                    transistor.width *= *factor;
                }
            }
        };

        let mut sized: Vec<Option<SizedStage>> = vec![None; self.stages.len()];
        for (stage, slot) in self.stages.iter().zip(sized.iter_mut()) {
            if stage.feedback {
                let mut gate = stage_gate(stage, pn)?;
                for transistor in &mut gate.transistors {
                    transistor.width = least;
                }
                widen(stage, &mut gate);
                *slot = Some(SizedStage { gate, load: None, drive: None, raised: false });
            }
        }
        for index in self.sizing_order()? {
            let stage = &self.stages[index];
            let group = self.pass_group(&stage.output);
            let mut load = if group.contains(&self.output) { inverters } else { int(0) };
            for reader in sized.iter().flatten() {
                load += reader.gate.transistors.iter().filter(|t| group.contains(&t.input)).map(|t| t.width).sum::<Q>();
            }
            for device in self.devices.iter().filter(|device| group.contains(&device.gate)) {
                load += int(um_to_nm(device.width_um) as i128) / unit_nm;
            }

            let mut gate = stage_gate(stage, pn)?;
            let narrowest = gate.transistors.iter().map(|t| t.width).min().context("a stage without devices")?;
            let mut drive = load / inverters;
            let raised = drive * narrowest < least;
            if raised {
                drive = least / narrowest;
            }
            for transistor in &mut gate.transistors {
                transistor.width *= drive;
            }
            widen(stage, &mut gate);
            sized[index] = Some(SizedStage { gate, load: Some(load), drive: Some(drive), raised });
        }
        Ok(sized.into_iter().flatten().collect())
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
        if !self.stages.is_empty() {
            return self.size_stages(&technology, template, rules);
        }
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
                stage: None,
            });
            counts[index] += 1;
        }
        for device in &self.devices {
            devices_out.push(self.fixed_device(device, rules)?);
        }
        Ok(Sizes { cell: self.name.clone(), rule, devices: devices_out, stages: Vec::new() })
    }

    /// A [[device]] entry at its width from the cell file.
    fn fixed_device(&self, device: &FixedDevice, rules: &Rules) -> Result<Device> {
        let width = um_to_nm(device.width_um);
        let step = 2 * rules.grid;
        if width < rules.nm("Act.a")? || width % step != 0 || (device.width_um * 1000.0 - width as f64).abs() > 1e-6 {
            bail!("{}: [[device]] {} width {} um is below Act.a or off the 10 nm step", self.name, device.name, device.width_um);
        }
        Ok(Device {
            name: device.name.clone(),
            kind: device.kind,
            drain: device.drain.clone(),
            gate: device.gate.clone(),
            source: device.source.clone(),
            bulk: if device.kind == Kind::Nmos { "VSS".into() } else { "VDD".into() },
            w: width,
            l: rules.nm("Gat.a")?,
            stage: device.stage.clone(),
        })
    }

    /// Sizes a cell of several stages. Each stage's devices are named and its stack nodes
    /// prefixed with the stage's name, such as forward_MN0 and input_n1, and its [[device]]
    /// entries follow them.
    fn size_stages(&self, technology: &Technology, template: &Template, rules: &Rules) -> Result<Sizes> {
        // The narrowest device that the drawing can contact, a contact with Cnt.c on both sides,
        // because the outer terminals of every stage device are contacted.
        let min_width = rules.nm("Cnt.a")? + 2 * rules.nm("Cnt.c")?;
        let sized = self.size_each_stage(technology, min_width)?;

        // widths on the 10 nm step, half up
        let step = 2 * rules.grid;
        let unit_nm = technology.unit * int(1000);
        let on_step = |width: Q| -> Nm {
            let steps = (width * unit_nm / int(step as i128) + q(1, 2)).floor();
            *steps.numer() as Nm * step
        };

        let mut devices = Vec::new();
        for (stage, sized) in self.stages.iter().zip(&sized) {
            let node = |name: &str| -> String {
                match name {
                    OUTPUT => stage.output.clone(),
                    GROUND | SUPPLY => name.to_string(),
                    other => format!("{}_{other}", stage.name),
                }
            };
            let mut counts = [0, 0];
            for transistor in &sized.gate.transistors {
                let (prefix, index, kind_name) = match transistor.kind {
                    Kind::Nmos => ("MN", 0, "nMOS"),
                    Kind::Pmos => ("MP", 1, "pMOS"),
                };
                let width = on_step(transistor.width);
                if width < min_width {
                    bail!("{}: [[stage]] {} {kind_name} width {width} nm is below the least contacted finger", self.name, stage.name);
                }
                // the pull-down's top is its drain, the pull-up's top its source
                let (drain, source) = match transistor.kind {
                    Kind::Nmos => (node(&transistor.top), node(&transistor.bottom)),
                    Kind::Pmos => (node(&transistor.bottom), node(&transistor.top)),
                };
                devices.push(Device {
                    name: format!("{}_{prefix}{}", stage.name, counts[index]),
                    kind: transistor.kind,
                    drain,
                    gate: transistor.input.clone(),
                    source,
                    bulk: if transistor.kind == Kind::Nmos { GROUND.into() } else { SUPPLY.into() },
                    w: width,
                    l: rules.nm("Gat.a")?,
                    stage: Some(stage.name.clone()),
                });
                counts[index] += 1;
            }
            for device in self.devices.iter().filter(|device| device.stage.as_ref() == Some(&stage.name)) {
                devices.push(self.fixed_device(device, rules)?);
            }
        }

        // the rule names each stage's drive and load
        let mut parts = vec![format!(
            "estimator: stages sized from {} back for a stage effort of 4, in unit gates for their load in unit nMOS widths",
            self.output
        )];
        for (stage, sized) in self.stages.iter().zip(&sized) {
            parts.push(match (sized.drive, sized.load) {
                (Some(drive), Some(load)) if sized.raised => {
                    format!("{} {} for {}, raised to the least contacted finger", stage.name, decimal(&drive, 3), decimal(&load, 2))
                }
                (Some(drive), Some(load)) => format!("{} {} for {}", stage.name, decimal(&drive, 3), decimal(&load, 2)),
                _ => format!("{} at the least contacted finger as a feedback stage", stage.name),
            });
        }
        for entry in &self.widen {
            let kind = if entry.kind == Kind::Nmos { "nMOS" } else { "pMOS" };
            parts.push(format!("{} {kind} on {} widened {} times", entry.stage.as_deref().unwrap_or_default(), entry.input, entry.factor));
        }
        if let Some((last, rest)) = self.devices.split_last() {
            let names: Vec<&str> = rest.iter().map(|device| device.name.as_str()).collect();
            let names = if names.is_empty() { last.name.clone() } else { format!("{} and {}", names.join(", "), last.name) };
            parts.push(format!("{names} at fixed widths from the cell file"));
        }
        parts.push(format!(
            "unit inverter of a {} um pMOS and m = {} at {}",
            nm_to_um(template.pmos_band.len()),
            decimal(&technology.m(), 4),
            technology.name
        ));

        let stages = self
            .stages
            .iter()
            .map(|stage| StageNets {
                name: stage.name.clone(),
                output: stage.output.clone(),
                clock: stage.clock.clone(),
                clock_bar: stage.clock_bar.clone(),
            })
            .collect();
        Ok(Sizes { cell: self.name.clone(), rule: parts.join(", "), devices, stages })
    }
}

/// A stage's gate after sizing, with the load and drive it was sized for; a feedback stage has neither.
#[derive(Debug, Clone)]
struct SizedStage {
    gate: Gate,
    load: Option<Q>,
    drive: Option<Q>,
    raised: bool,
}

/// The nets on the gates of a stage's devices: its pull-down's inputs and its clocks.
fn stage_gate_nets(stage: &Stage) -> Result<Vec<String>> {
    let mut nets = Network::parse(&stage.pull_down).with_context(|| format!("[[stage]] {}: pull_down", stage.name))?.inputs();
    nets.extend(stage.clock.iter().chain(&stage.clock_bar).cloned());
    Ok(nets)
}

/// A stage's unit gate, unskewed at P/N `pn`: static, or clocked at the output end of both networks.
fn stage_gate(stage: &Stage, pn: Q) -> Result<Gate> {
    let network = Network::parse(&stage.pull_down).with_context(|| format!("[[stage]] {}: pull_down", stage.name))?;
    let sizing = Sizing::unskewed(pn);
    match (&stage.clock, &stage.clock_bar) {
        (Some(clock), Some(bar)) => Gate::clocked(&network, clock, bar, &sizing).with_context(|| format!("[[stage]] {}", stage.name)),
        _ => Gate::size(&network, &sizing),
    }
}

/// The factor of a widen entry, which must exceed 1, and its reason.
fn widen_factor(entry: &Widen) -> Result<Q> {
    let factor = parse_q(&entry.factor).with_context(|| format!("key widen: factor {:?}", entry.factor))?;
    if factor <= Q::from_integer(1) {
        bail!("key widen: factor {:?} of {} must exceed 1", entry.factor, entry.input);
    }
    if entry.reason.trim().is_empty() {
        bail!("key widen: the widening of {} needs a reason", entry.input);
    }
    Ok(factor)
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

    const BUFFER: &str = include_str!("../tests/cases/gs_tmpbuf_1.toml");
    const AND2: &str = include_str!("../tests/cases/gs_tmpand2_1.toml");
    const LATCH: &str = include_str!("../tests/cases/gs_tmplatr_1.toml");

    fn technology(devices: &Devices) -> Technology {
        Technology::from_fit(devices.at("tt", 27.0).unwrap(), Template::derive(&rules()).unwrap().pmos_band.len()).unwrap()
    }

    #[test]
    fn stage_devices_carry_their_stage_and_keep_unique_names() {
        let sizes = size(LATCH, &devices(2.0)).unwrap();
        let stages: Vec<Option<&str>> = sizes.devices.iter().map(|device| device.stage.as_deref()).collect();
        assert_eq!(
            stages,
            [["clock"; 2].as_slice(), &["input"; 4], &["feedback"; 7], &["forward"; 2]]
                .concat()
                .into_iter()
                .map(Some)
                .collect::<Vec<_>>()
        );
        let mut names: Vec<&str> = sizes.devices.iter().map(|device| device.name.as_str()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), sizes.devices.len());

        // the clocked feedback stage, its clock devices at the output end, then its [[device]] entries
        let feedback: Vec<_> = terminals(&sizes).into_iter().filter(|(name, ..)| name.starts_with("feedback") || name.starts_with("MT") || name == "MR").collect();
        assert_eq!(
            feedback,
            owned(&[
                ("feedback_MN0", "Q_B", "CLK", "feedback_n1"),
                ("feedback_MN1", "feedback_n1", "Q", "VSS"),
                ("feedback_MP0", "feedback_p2", "Q", "VDD"),
                ("feedback_MP1", "Q_B", "CLK_B", "feedback_p2"),
                ("MTN", "Q_B", "CLK_B", "D_B"),
                ("MTP", "Q_B", "CLK", "D_B"),
                ("MR", "Q_B", "RESET_B", "VDD"),
            ])
        );
        let nets = |name: &str, output: &str, clock: Option<&str>, clock_bar: Option<&str>| StageNets {
            name: name.into(),
            output: output.into(),
            clock: clock.map(String::from),
            clock_bar: clock_bar.map(String::from),
        };
        assert_eq!(
            sizes.stages,
            [
                nets("clock", "CLK_B", None, None),
                nets("input", "D_B", None, None),
                nets("feedback", "Q_B", Some("CLK"), Some("CLK_B")),
                nets("forward", "Q", None, None),
            ]
        );
    }

    #[test]
    fn sizes_json_holds_stage_keys_only_for_stages() {
        let text = serde_json::to_string(&size(AND2, &devices(2.0)).unwrap()).unwrap();
        assert!(text.contains(r#""name":"nand_MN0","kind":"nmos","drain":"X_B","gate":"A","source":"nand_n1","bulk":"VSS","w":310,"l":130,"stage":"nand"}"#), "{text}");
        assert!(text.ends_with(r#""stages":[{"name":"nand","output":"X_B"},{"name":"inverter","output":"X"}]}"#), "{text}");
        let latch = serde_json::to_string(&size(LATCH, &devices(2.0)).unwrap()).unwrap();
        assert!(latch.contains(r#"{"name":"feedback","output":"Q_B","clock":"CLK","clock_bar":"CLK_B"}"#), "{latch}");

        for source in [HS, NAND, TRIM] {
            let sizes = size(source, &devices(2.0)).unwrap();
            let text = serde_json::to_string_pretty(&sizes).unwrap();
            assert!(!text.contains("\"stage\"") && !text.contains("\"stages\""), "{text}");
            assert_eq!(serde_json::from_str::<Sizes>(&text).unwrap(), sizes);
        }
        let sizes = size(LATCH, &devices(2.0)).unwrap();
        assert_eq!(serde_json::from_str::<Sizes>(&serde_json::to_string(&sizes).unwrap()).unwrap(), sizes);
    }

    #[test]
    fn buffer_stages_bear_a_stage_effort_of_four() {
        // m = 2: the unit inverter is 620 and 1240 nm, and the first stage drives one of them
        let sizes = size(BUFFER, &devices(2.0)).unwrap();
        let widths: Vec<(&str, Nm)> = sizes.devices.iter().map(|device| (device.name.as_str(), device.w)).collect();
        // the first stage's 160 nm nMOS is raised to the least contacted finger of 300 nm
        assert_eq!(widths, [("first_MN0", 300), ("first_MP0", 600), ("second_MN0", 620), ("second_MP0", 1240)]);
        assert!(sizes.rule.contains("first 0.484 for 3.00, raised to the least contacted finger, second 1.000 for 12.00"), "{}", sizes.rule);
        // the NAND2 of the AND2 is a quarter of the unit NAND2 of two 1240 nm nMOS in series
        let sizes = size(AND2, &devices(2.0)).unwrap();
        assert_eq!((device(&sizes, "nand_MN0").w, device(&sizes, "nand_MN1").w, device(&sizes, "nand_MP0").w), (310, 310, 310));
        assert_eq!(device(&sizes, "nand_MN0").source, "nand_n1");
    }

    #[test]
    fn stage_load_is_the_gate_width_it_drives() {
        let devices = devices(2.0);
        let cell = Cell::parse(LATCH).unwrap();
        let stages = cell.size_each_stage(&technology(&devices), 150).unwrap();
        let load = |name: &str| stages[cell.stages.iter().position(|stage| stage.name == name).unwrap()].load;

        // CLK_B gates MTN (320 nm) and the feedback stage's clock_bar pMOS (150 nm); a unit is 620 nm
        assert_eq!(load("clock"), Some(q(320 + 150, 620)));
        // Q: four unit inverters of 1 + 2 units, and the feedback stage's two 150 nm devices on Q
        assert_eq!(load("forward"), Some(int(12) + q(2 * 150, 620)));
        // D_B reaches the forward stage's input through the transmission gate
        let forward = &stages[3].gate.transistors;
        assert_eq!(load("input"), Some(forward[0].width + forward[1].width));
        assert_eq!(load("feedback"), None);
        assert!(stages[2].gate.transistors.iter().all(|t| t.width == q(150, 620)));
    }

    #[test]
    fn a_stage_too_small_to_contact_keeps_its_proportions() {
        // the clock stage's load asks for a fraction of a unit gate; its nMOS is raised to the least
        // contacted finger of 300 nm and its pMOS follows
        let sizes = size(LATCH, &devices(2.0)).unwrap();
        assert_eq!((device(&sizes, "clock_MN0").w, device(&sizes, "clock_MP0").w), (300, 600));
        assert!(sizes.rule.contains(", raised to the least contacted finger"), "{}", sizes.rule);
    }

    #[test]
    fn malformed_stages_name_the_file_and_the_entry() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        for (file, words) in [
            ("stage_driven_twice", "[[stage]] again: output A_B is driven by [[stage]] first too"),
            ("stage_unknown_stage", "[[device]] MS: stage \"third\" is not a [[stage]] of the cell"),
        ] {
            let error = format!("{:#}", Cell::find(root, &format!("tests/cases/{file}.toml")).unwrap_err());
            assert!(error.contains(&format!("tests/cases/{file}.toml")) && error.contains(words), "{error}");
        }
        // with its stage named, the trim devices join the buffer's second stage
        let text = std::fs::read_to_string(root.join("tests/cases/stage_unknown_stage.toml")).unwrap();
        assert!(Cell::parse(&text.replace("stage = \"third\"", "stage = \"second\"")).is_ok());
    }

    #[test]
    fn stages_read_and_drive_known_nets() {
        let error = |from: &str, to: &str| {
            let text = LATCH.replacen(from, to, 1);
            assert_ne!(text, LATCH, "{from}");
            parse_error(&text)
        };
        // an unknown net in a pull-down, an output or a clock
        let says = error("pull_down = \"D&RESET_B\"", "pull_down = \"D&RESET\"");
        assert!(says.contains("[[stage]] input: pull_down \"D&RESET\" reads \"RESET\", which is neither a signal port nor in key internal"), "{says}");
        let says = error("output = \"D_B\"", "output = \"D_N\"");
        assert!(says.contains("[[stage]] input: output \"D_N\" is neither a signal port nor in key internal"), "{says}");
        let says = error("clock_bar = \"CLK_B\"", "clock_bar = \"CLK_N\"");
        assert!(says.contains("[[stage]] feedback: clock_bar \"CLK_N\" is neither"), "{says}");
        assert!(error("output = \"D_B\"", "output = \"VDD\"").contains("[[stage]] input: output \"VDD\" is neither"));

        // an output driven twice, or an input driven
        let says = error("output = \"D_B\"", "output = \"CLK_B\"");
        assert!(says.contains("[[stage]] input: output CLK_B is driven by [[stage]] clock too"), "{says}");
        assert!(error("output = \"D_B\"", "output = \"D\"").contains("[[stage]] input: output D is an input of the cell"));
        assert!(error("pull_down = \"Q_B\"", "pull_down = \"Q\"").contains("[[stage]] forward: pull_down \"Q\" reads the stage's own output"));

        // a net read and driven by nothing: the internal net, and the output
        let unread = LATCH.replace("internal = [\"CLK_B\", \"D_B\", \"Q_B\"]", "internal = [\"CLK_B\", \"D_B\", \"Q_B\", \"S\"]");
        let says = parse_error(&unread.replacen("pull_down = \"D&RESET_B\"", "pull_down = \"D&RESET_B&S\"", 1));
        assert!(says.contains("[[stage]] input: it reads S, which no [[stage]] output and no [[device]] drain or source drives"), "{says}");
        let says = parse_error(&unread);
        assert!(says.contains("key internal: S is no [[stage]] output and on no [[device]] drain or source"), "{says}");
        let says = parse_error(&BUFFER.replace("output = \"Y\"\npull_down = \"A_B\"", "output = \"A_B\"\npull_down = \"A\"").replace("name = \"second\"", "name = \"third\""));
        assert!(says.contains("output A_B is driven by [[stage]] first too"), "{says}");
        let says = parse_error(&BUFFER.replace("internal = [\"A_B\"]", "internal = [\"A_B\", \"Z\"]").replace("output = \"Y\"\npull_down", "output = \"Z\"\npull_down"));
        assert!(says.contains("key output: Y is the output of no [[stage]]"), "{says}");
        let says = parse_error(&AND2.replace("internal = [\"X_B\"]", "internal = [\"X_B\", \"Z\"]").replace("name = \"inverter\"\noutput = \"X\"\npull_down = \"X_B\"", "name = \"inverter\"\noutput = \"X\"\npull_down = \"A\"").replacen("output = \"X_B\"\npull_down = \"A&B\"", "output = \"X_B\"\npull_down = \"B\"", 1));
        assert!(says.contains("[[stage]] nand: output X_B drives nothing"), "{says}");
        let says = parse_error(&AND2.replace("pull_down = \"A&B\"", "pull_down = \"A\""));
        assert!(says.contains("key inputs lists B, which no [[stage]] or [[device]] reads"), "{says}");
    }

    #[test]
    fn a_clock_needs_its_partner() {
        let says = parse_error(&LATCH.replace("clock_bar = \"CLK_B\"\n", ""));
        assert!(says.contains("[[stage]] feedback: clock CLK needs its partner clock_bar"), "{says}");
        let says = parse_error(&LATCH.replace("clock = \"CLK\"\n", ""));
        assert!(says.contains("[[stage]] feedback: clock_bar CLK_B needs its partner clock"), "{says}");
        let says = parse_error(&LATCH.replace("clock_bar = \"CLK_B\"", "clock_bar = \"CLK\""));
        assert!(says.contains("[[stage]] feedback: clock and clock_bar are both CLK"), "{says}");
        let says = parse_error(&LATCH.replace("clock = \"CLK\"", "clock = \"Q\""));
        assert!(says.contains("[[stage]] feedback: clock Q is also the stage's output or in its pull_down"), "{says}");
    }

    #[test]
    fn stage_devices_name_a_stage_and_keep_inputs_on_gates() {
        let says = parse_error(&LATCH.replace("stage = \"feedback\"\nkind = \"pmos\"\ngate = \"RESET_B\"", "kind = \"pmos\"\ngate = \"RESET_B\""));
        assert!(says.contains("[[device]] MR: key stage is missing"), "{says}");
        let says = parse_error(&LATCH.replace("source = \"D_B\"", "source = \"D\""));
        assert!(says.contains("[[device]] MTN: input D is on a drain or source"), "{says}");
        let says = parse_error(&LATCH.replace("name = \"MR\"", "name = \"forward_MP1\""));
        assert!(says.contains("[[device]] forward_MP1: the name has the form of a device of [[stage]] forward"), "{says}");
        let says = parse_error(&BUFFER.replace("A_B", "first_n1"));
        assert!(says.contains("net first_n1 has the form of a device or stack node of [[stage]] first"), "{says}");

        // a one-stage cell names no stage
        let says = parse_error(&TRIM.replace("name = \"MS\"", "name = \"MS\"\nstage = \"first\""));
        assert!(says.contains("[[device]] MS: key stage names a stage, and the cell has no [[stage]] entries"), "{says}");
        assert!(parse_error(&HS.replace("skew = \"hi\"", "skew = \"hi\"\nclear = \"!A\"")).contains("key clear: a sequential function needs [[stage]] entries"));
        assert!(parse_error(&HS.replace("function = \"!A\"\n", "")).contains("keys function and pull_down are required"));
    }

    #[test]
    fn a_cell_of_several_stages_takes_no_one_stage_keys() {
        for (key, line) in [("function", "function = \"A\""), ("pull_down", "pull_down = \"A\""), ("arrival", "arrival = [\"A\"]"), ("asym", "asym = \"A=3/2\"")] {
            let says = parse_error(&BUFFER.replace("skew = \"none\"", &format!("skew = \"none\"\n{line}")));
            assert!(says.contains(&format!("key {key}: a cell of several stages gives its networks in its [[stage]] entries")), "{says}");
        }
        let says = parse_error(&BUFFER.replace("skew = \"none\"", "skew = \"hi\""));
        assert!(says.contains("key skew"), "{says}");
        let cell = Cell::parse(BUFFER).unwrap();
        assert!(format!("{:#}", cell.function().unwrap_err()).contains("gs_tmpbuf_1: a cell of several stages has no key function"));
        assert!(cell.device_inputs().unwrap().is_empty());
    }

    #[test]
    fn a_loop_of_stages_needs_a_feedback_stage() {
        let says = parse_error(&LATCH.replace("feedback = true\n", ""));
        assert!(says.contains("the stages feedback, forward read each other's outputs in a loop that no feedback stage breaks"), "{says}");
        assert!(says.contains("feedback = true"), "{says}");
    }

    #[test]
    fn sequential_keys_read_the_inputs() {
        let with = |line: &str| LATCH.replace("skew = \"none\"", &format!("skew = \"none\"\n{line}"));
        let cell = Cell::parse(&with("clocked_on = \"CLK\"\nnext_state = \"D\"\nclear = \"!RESET_B\"")).unwrap();
        assert_eq!((cell.clocked_on.as_deref(), cell.next_state.as_deref(), cell.clear.as_deref()), (Some("CLK"), Some("D"), Some("!RESET_B")));
        assert!(parse_error(&with("clear = \"!RESET\"")).contains("key clear: \"!RESET\" reads RESET, which is not in inputs"));
        assert!(parse_error(&with("next_state = \"D+1\"")).contains("key next_state: \"D+1\" holds '+'"));
        assert!(parse_error(&with("clocked_on = \"!\"")).contains("key clocked_on: \"!\" names no input"));
    }

    #[test]
    fn stage_widening_names_a_stage_and_a_gate_net() {
        let widen = |body: &str| format!("{LATCH}\n[[widen]]\n{body}\nreason = \"test widening\"\n");
        let sizes = size(&widen("stage = \"feedback\"\ninput = \"Q\"\nkind = \"nmos\"\nfactor = \"2\""), &devices(2.0)).unwrap();
        assert_eq!((device(&sizes, "feedback_MN1").w, device(&sizes, "feedback_MN0").w), (600, 300));
        assert!(sizes.rule.contains("feedback nMOS on Q widened 2 times"), "{}", sizes.rule);
        let sizes = size(&widen("stage = \"feedback\"\ninput = \"CLK_B\"\nkind = \"pmos\"\nfactor = \"3/2\""), &devices(2.0)).unwrap();
        assert_eq!(device(&sizes, "feedback_MP1").w, 450);

        for (body, says) in [
            ("input = \"Q\"\nkind = \"nmos\"\nfactor = \"2\"", "names no stage"),
            ("stage = \"latch\"\ninput = \"Q\"\nkind = \"nmos\"\nfactor = \"2\"", "stage \"latch\" is not a [[stage]]"),
            ("stage = \"feedback\"\ninput = \"CLK_B\"\nkind = \"nmos\"\nfactor = \"2\"", "no Nmos device of [[stage]] feedback has its gate on CLK_B"),
            ("stage = \"feedback\"\ninput = \"Q\"\nkind = \"nmos\"\nfactor = \"1\"", "must exceed 1"),
        ] {
            let error = parse_error(&widen(body));
            assert!(error.contains(says), "{body}: {error}");
        }
    }
}
