use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

/// Lengths inside geslice are integers in nanometres, the GDS database unit.
pub type Nm = i64;

pub fn um_to_nm(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

pub fn nm_to_um(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rule {
    pub name: String,
    pub section: String,
    pub value: f64,
    pub text: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub width_um: f64,
    pub height_um: f64,
    pub nwell_edge_um: f64,
    pub source: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Routing {
    pub metal1_pitch_um: f64,
    pub metal2_pitch_um: f64,
    pub rail_width_um: f64,
    pub metal1_wire_um: f64,
    pub source: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    document: String,
    grid_um: f64,
    grid_source: String,
    site: Site,
    routing: Routing,
    layers: BTreeMap<String, toml::Value>,
    rule: Vec<Rule>,
}

/// The layout rules and layer numbers of `tech/rules.toml`.
#[derive(Debug, Clone)]
pub struct Rules {
    pub document: String,
    pub grid: Nm,
    pub site: Site,
    pub routing: Routing,
    pub layers: BTreeMap<String, (u16, u16)>,
    rules: BTreeMap<String, Rule>,
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read rules file {}", path.display()))?;
        Rules::parse(&text).with_context(|| format!("in rules file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Rules> {
        let file: RulesFile = toml::from_str(text)?;
        if file.grid_source.trim().is_empty() {
            bail!("grid_source is empty");
        }
        let grid = um_to_nm(file.grid_um);
        if grid <= 0 {
            bail!("grid_um must be positive, found {}", file.grid_um);
        }

        let mut layers = BTreeMap::new();
        for (name, value) in &file.layers {
            if name == "source" {
                continue;
            }
            let pair = value
                .as_array()
                .filter(|items| items.len() == 2)
                .and_then(|items| Some((items[0].as_integer()?, items[1].as_integer()?)))
                .with_context(|| format!("layers.{name} must be [layer, datatype]"))?;
            let layer = u16::try_from(pair.0).with_context(|| format!("layers.{name}: layer out of range"))?;
            let datatype =
                u16::try_from(pair.1).with_context(|| format!("layers.{name}: datatype out of range"))?;
            layers.insert(name.clone(), (layer, datatype));
        }
        if !file.layers.contains_key("source") {
            bail!("layers.source is missing");
        }

        let mut rules = BTreeMap::new();
        for rule in file.rule {
            if rule.value < 0.0 {
                bail!("rule {} has a negative value {}", rule.name, rule.value);
            }
            if rules.contains_key(&rule.name) {
                bail!("rule {} is given twice", rule.name);
            }
            rules.insert(rule.name.clone(), rule);
        }
        Ok(Rules { document: file.document, grid, site: file.site, routing: file.routing, layers, rules })
    }

    pub fn nm(&self, name: &str) -> Result<Nm> {
        let rule = self.rules.get(name).with_context(|| format!("rule {name} is missing from the rules file"))?;
        let value = um_to_nm(rule.value);
        if value % self.grid != 0 {
            bail!("rule {name} = {} um is off the {} nm grid", rule.value, self.grid);
        }
        Ok(value)
    }

    /// A rule's value as written, for rules that are not lengths (areas in um2).
    pub fn value(&self, name: &str) -> Result<f64> {
        Ok(self.rules.get(name).with_context(|| format!("rule {name} is missing from the rules file"))?.value)
    }

    pub fn rules(&self) -> impl Iterator<Item = &Rule> {
        self.rules.values()
    }

    pub fn layer(&self, name: &str) -> Result<(u16, u16)> {
        self.layers.get(name).copied().with_context(|| format!("layer {name} is missing from the rules file"))
    }
}

// every field is required so that the file keeps the record of its run
#[allow(dead_code)]
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitInverter {
    pub deck: String,
    pub run: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub pmos_w_um: f64,
    pub nmos_w_um: f64,
    pub pn_ratio: f64,
    pub rise_ps: f64,
    pub fall_ps: f64,
}

/// Device constants of `tech/devices.toml`, written by `geslice devices`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub unit: UnitInverter,
}

impl Devices {
    pub fn load(path: &Path) -> Result<Devices> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read device constants {}", path.display()))?;
        let devices: Devices =
            toml::from_str(&text).with_context(|| format!("in device constants {}", path.display()))?;
        let unit = &devices.unit;
        if !(unit.nmos_w_um > 0.0 && unit.pmos_w_um > 0.0) {
            bail!("{}: unit device widths must be positive", path.display());
        }
        Ok(devices)
    }
}
