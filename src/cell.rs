use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::effort::{decimal, Gate, Network, Sizing, Technology, OUTPUT, Q};
use crate::tech::{nm_to_um, um_to_nm, Devices, Nm, Rules};
use crate::template::Template;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Skew {
    None,
    Hi,
    Lo,
}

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
    pub skew: Skew,
    pub nearest_kit_cell: String,
    pub sizes: Option<FixedSizes>,
    #[serde(skip)]
    pub source: PathBuf,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Nmos,
    Pmos,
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
        }
        if cell.inputs.contains(&cell.output) {
            bail!("key output: {:?} is also an input", cell.output);
        }

        // single-input networks only until the estimator reads series-parallel expressions
        if cell.inputs.len() != 1 || cell.pull_down.trim() != cell.inputs[0] {
            bail!(
                "key pull_down: {:?} is not supported yet, only a single input named in inputs",
                cell.pull_down
            );
        }
        if cell.function.replace(' ', "") != format!("!{}", cell.inputs[0]) {
            bail!("key function: {:?} does not match pull_down {:?}", cell.function, cell.pull_down);
        }
        if let Some(sizes) = &cell.sizes {
            if !(sizes.nmos_w_um > 0.0 && sizes.pmos_w_um > 0.0) {
                bail!("key sizes: widths must be positive");
            }
        }
        Ok(cell)
    }

    pub fn input(&self) -> &str {
        &self.inputs[0]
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
        let network = Network::parse(&self.pull_down).context("key pull_down")?;
        let gate = Gate::size(&network, &Sizing { pn: m, skew: self.skew, asym: None })?;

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
            None => format!(
                "estimator: {skew}, unit inverter of a {} um pMOS and m = {} at {}",
                nm_to_um(template.pmos_band.len()),
                decimal(&m, 4),
                technology.name
            ),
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
        Ok(Sizes { cell: self.name.clone(), rule, devices: devices_out })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HS: &str = include_str!("../cells/gs_invhs_1.toml");
    const LS: &str = include_str!("../cells/gs_invls_1.toml");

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
}
