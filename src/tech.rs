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

/// Device constants of one process, supply and temperature, fitted by `benches/devices.sp`.
// every field is required so that the file keeps the record of its run
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fit {
    pub deck: String,
    pub run: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub r_n_ohm_um: f64,
    pub r_p_ohm_um: f64,
    pub c_g_n_ff_um: f64,
    pub c_g_p_ff_um: f64,
    pub c_d_n_ff_um: f64,
    pub c_d_p_ff_um: f64,
}

impl Fit {

    fn check(&self) -> Result<()> {
        for (key, text) in [("deck", &self.deck), ("run", &self.run), ("process", &self.process)] {
            if text.trim().is_empty() {
                bail!("key {key} is empty");
            }
        }
        if !self.temp.is_finite() {
            bail!("key temp = {} is not finite", self.temp);
        }
        let values = [
            ("vdd", self.vdd),
            ("r_n_ohm_um", self.r_n_ohm_um),
            ("r_p_ohm_um", self.r_p_ohm_um),
            ("c_g_n_ff_um", self.c_g_n_ff_um),
            ("c_g_p_ff_um", self.c_g_p_ff_um),
            ("c_d_n_ff_um", self.c_d_n_ff_um),
            ("c_d_p_ff_um", self.c_d_p_ff_um),
        ];
        for (key, value) in values {
            if !(value.is_finite() && value > 0.0) {
                bail!("key {key} = {value} is not a finite positive value");
            }
        }
        Ok(())
    }
}

/// Device constants of `tech/devices.toml`, written by `geslice devices`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub fit: Vec<Fit>,
    #[serde(skip)]
    pub source: String,
}

impl Devices {
    pub fn load(path: &Path) -> Result<Devices> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read device constants {}", path.display()))?;
        Devices::parse(&text, &path.display().to_string())
    }

    /// Reads the constants of `text`, naming `source` in every error.
    pub fn parse(text: &str, source: &str) -> Result<Devices> {
        let mut devices: Devices =
            toml::from_str(text).with_context(|| format!("in device constants {source}"))?;
        devices.source = source.to_string();
        for (index, fit) in devices.fit.iter().enumerate() {
            fit.check().with_context(|| {
                format!("in device constants {source}, fit {} ({} {} C)", index + 1, fit.process, fit.temp)
            })?;
            if devices.fit[..index].iter().any(|other| other.process == fit.process && other.temp == fit.temp) {
                bail!("in device constants {source}: process {} at {} C is given twice", fit.process, fit.temp);
            }
        }
        Ok(devices)
    }

    /// The fit of one process and temperature.
    pub fn at(&self, process: &str, temp: f64) -> Result<&Fit> {
        self.fit
            .iter()
            .find(|fit| fit.process == process && fit.temp == temp)
            .with_context(|| format!("device constants {} hold no fit for process {process} at {temp} C", self.source))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FIXTURE: &str = include_str!("../tests/cases/devices.toml");

    fn error_of(text: &str) -> String {
        format!("{:#}", Devices::parse(text, "devices.toml").unwrap_err())
    }

    #[test]
    fn fixture_holds_both_processes_at_four_temperatures() {
        let devices = Devices::parse(FIXTURE, "devices.toml").unwrap();
        assert_eq!(devices.fit.len(), 8);
        for process in ["tt", "ss"] {
            for temp in [-40.0, 27.0, 125.0, 150.0] {
                assert_eq!(devices.at(process, temp).unwrap().temp, temp);
            }
        }
    }

    #[test]
    fn missing_pair_names_process_temperature_and_file() {
        let devices = Devices::parse(FIXTURE, "devices.toml").unwrap();
        let error = format!("{:#}", devices.at("ff", -40.0).unwrap_err());
        assert!(error.contains("process ff at -40 C") && error.contains("devices.toml"), "{error}");
        let error = format!("{:#}", devices.at("tt", 85.0).unwrap_err());
        assert!(error.contains("process tt at 85 C"), "{error}");
    }

    #[test]
    fn duplicate_pair_is_refused() {
        let first = FIXTURE.find("[[fit]]").unwrap();
        let second = first + 1 + FIXTURE[first + 1..].find("[[fit]]").unwrap();
        let text = format!("{FIXTURE}\n{}", &FIXTURE[first..second]);
        let error = error_of(&text);
        assert!(error.contains("process tt at -40 C is given twice"), "{error}");
    }

    #[test]
    fn negative_and_non_finite_values_are_refused() {
        let line = FIXTURE.lines().find(|line| line.starts_with("c_d_p_ff_um")).unwrap();
        let error = error_of(&FIXTURE.replacen(line, "c_d_p_ff_um = -0.75", 1));
        assert!(error.contains("c_d_p_ff_um = -0.75"), "{error}");

        let line = FIXTURE.lines().find(|line| line.starts_with("r_n_ohm_um")).unwrap();
        let error = error_of(&FIXTURE.replacen(line, "r_n_ohm_um = nan", 1));
        assert!(error.contains("r_n_ohm_um = NaN"), "{error}");
        let error = error_of(&FIXTURE.replacen(line, "r_n_ohm_um = inf", 1));
        assert!(error.contains("r_n_ohm_um = inf"), "{error}");
        let error = error_of(&FIXTURE.replacen(line, "r_n_ohm_um = 0.0", 1));
        assert!(error.contains("r_n_ohm_um = 0"), "{error}");

        let line = FIXTURE.lines().find(|line| line.starts_with("temp")).unwrap();
        let error = error_of(&FIXTURE.replacen(line, "temp = -inf", 1));
        assert!(error.contains("temp = -inf"), "{error}");
    }

    #[test]
    fn missing_and_unknown_keys_are_named() {
        let line = FIXTURE.lines().find(|line| line.starts_with("c_g_n_ff_um")).unwrap();
        let error = error_of(&FIXTURE.replacen(&format!("{line}\n"), "", 1));
        assert!(error.contains("c_g_n_ff_um") && error.contains("devices.toml"), "{error}");

        let error = error_of(&FIXTURE.replacen(line, &format!("{line}\nc_g_x_ff_um = 1.0"), 1));
        assert!(error.contains("c_g_x_ff_um"), "{error}");

        let error = error_of(&FIXTURE.replacen("[[fit]]", "[[fits]]", 1));
        assert!(error.contains("fits"), "{error}");
    }
}
