use std::collections::BTreeMap;
use std::fmt;

use anyhow::{bail, Context, Result};
use num_rational::Ratio;
use num_traits::{Signed, Zero};
use serde::{Deserialize, Serialize};

use crate::tech::Fit;

/// Exact rational. Fitted SG13G2 constants enter as their printed decimals.
pub type Q = Ratio<i128>;

/// The two transistor kinds of a gate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Nmos,
    Pmos,
}

/// Which network a skewed gate halves: HI-skew the nMOS, LO-skew the pMOS.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Skew {
    None,
    Hi,
    Lo,
}

pub fn q(numerator: i128, denominator: i128) -> Q {
    Q::new(numerator, denominator)
}

pub fn int(value: i128) -> Q {
    Q::from_integer(value)
}

/// Reads "4/3", "2", "1.414" or "-0.5" as an exact rational.
pub fn parse_q(text: &str) -> Result<Q> {
    let text = text.trim();
    let number = |part: &str| -> Result<Q> {
        let (whole, fraction) = part.split_once('.').unwrap_or((part, ""));
        let negative = whole.starts_with('-');
        let digits = whole.trim_start_matches(['-', '+']);
        if (digits.is_empty() && fraction.is_empty())
            || !digits.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit())
            || fraction.len() > 12
            || digits.len() > 18
        {
            bail!("{text:?} is not a number such as 4/3 or 1.414");
        }
        let scale = 10i128.pow(fraction.len() as u32);
        let value = format!("{digits}{fraction}").parse::<i128>().unwrap_or(0);
        Ok(Q::new(if negative { -value } else { value }, scale))
    };
    match text.split_once('/') {
        Some((top, bottom)) => {
            let bottom = number(bottom)?;
            if bottom.is_zero() {
                bail!("{text:?} divides by zero");
            }
            Ok(number(top)? / bottom)
        }
        None => number(text),
    }
}

/// Turns a fitted decimal into a rational of its first five significant digits.
pub fn from_decimal(value: f64) -> Result<Q> {
    if !value.is_finite() || value <= 0.0 {
        bail!("device constant {value} is not a positive number");
    }
    let exponent = value.log10().floor() as i32;
    let shift = 4 - exponent;
    let scaled = (value * 10f64.powi(shift)).round() as i128;
    Ok(if shift >= 0 { Q::new(scaled, 10i128.pow(shift as u32)) } else { Q::from_integer(scaled * 10i128.pow((-shift) as u32)) })
}

pub fn to_f64(value: &Q) -> f64 {
    *value.numer() as f64 / *value.denom() as f64
}

pub fn decimal(value: &Q, places: usize) -> String {
    format!("{:.*}", places, to_f64(value))
}

/// A pull-down network as a series-parallel expression of inputs.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Network {
    Input(String),
    /// listed from the output towards the rail
    Series(Vec<Network>),
    Parallel(Vec<Network>),
}

impl Network {
    /// Reads a pull-down expression such as `A&(B|C)|D&E`.
    pub fn parse(text: &str) -> Result<Network> {
        let mut parser = Parser { text, chars: text.char_indices().collect(), at: 0 };
        if text.trim().is_empty() {
            bail!("the network is empty");
        }
        let network = parser.or()?;
        parser.space();
        if let Some(&(offset, c)) = parser.chars.get(parser.at) {
            bail!("unexpected {c:?} at column {} of {text:?}", offset + 1);
        }
        let mut seen = Vec::new();
        for name in network.inputs() {
            if seen.contains(&name) {
                bail!("input {name} appears twice in {text:?}; each input drives one transistor of each network");
            }
            seen.push(name);
        }
        Ok(network)
    }

    /// Inputs in the order of the expression.
    pub fn inputs(&self) -> Vec<String> {
        match self {
            Network::Input(name) => vec![name.clone()],
            Network::Series(items) | Network::Parallel(items) => items.iter().flat_map(Network::inputs).collect(),
        }
    }

    /// The pull-up network: series and parallel exchanged, in the same order.
    pub fn dual(&self) -> Network {
        match self {
            Network::Input(name) => Network::Input(name.clone()),
            Network::Series(items) => Network::Parallel(items.iter().map(Network::dual).collect()),
            Network::Parallel(items) => Network::Series(items.iter().map(Network::dual).collect()),
        }
    }

    /// Transistors on the longest path from top to bottom.
    pub fn depth(&self) -> i128 {
        match self {
            Network::Input(_) => 1,
            Network::Series(items) => items.iter().map(Network::depth).sum(),
            Network::Parallel(items) => items.iter().map(Network::depth).max().unwrap_or(0),
        }
    }

    /// Whether the network conducts with the given inputs high.
    pub fn conducts(&self, high: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Network::Input(name) => high(name),
            Network::Series(items) => items.iter().all(|item| item.conducts(high)),
            Network::Parallel(items) => items.iter().any(|item| item.conducts(high)),
        }
    }

    fn flattened(self) -> Network {
        match self {
            Network::Series(items) => {
                let mut flat = Vec::new();
                for item in items.into_iter().map(Network::flattened) {
                    match item {
                        Network::Series(inner) => flat.extend(inner),
                        other => flat.push(other),
                    }
                }
                if flat.len() == 1 { flat.pop().unwrap() } else { Network::Series(flat) }
            }
            Network::Parallel(items) => {
                let mut flat = Vec::new();
                for item in items.into_iter().map(Network::flattened) {
                    match item {
                        Network::Parallel(inner) => flat.extend(inner),
                        other => flat.push(other),
                    }
                }
                if flat.len() == 1 { flat.pop().unwrap() } else { Network::Parallel(flat) }
            }
            input => input,
        }
    }
}

impl fmt::Display for Network {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Network::Input(name) => write!(f, "{name}"),
            Network::Series(items) => {
                let parts: Vec<String> = items
                    .iter()
                    .map(|item| match item {
                        Network::Parallel(_) => format!("({item})"),
                        _ => item.to_string(),
                    })
                    .collect();
                write!(f, "{}", parts.join("&"))
            }
            Network::Parallel(items) => {
                let parts: Vec<String> = items.iter().map(Network::to_string).collect();
                write!(f, "{}", parts.join("|"))
            }
        }
    }
}

struct Parser<'a> {
    text: &'a str,
    chars: Vec<(usize, char)>,
    at: usize,
}

impl Parser<'_> {
    fn space(&mut self) {
        while self.chars.get(self.at).is_some_and(|(_, c)| c.is_whitespace()) {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.space();
        self.chars.get(self.at).map(|&(_, c)| c)
    }

    fn column(&self) -> usize {
        self.chars.get(self.at).map_or(self.text.len(), |&(offset, _)| offset) + 1
    }

    fn or(&mut self) -> Result<Network> {
        let mut items = vec![self.and()?];
        while self.peek() == Some('|') {
            self.at += 1;
            items.push(self.and()?);
        }
        Ok(if items.len() == 1 { items.pop().unwrap() } else { Network::Parallel(items).flattened() })
    }

    fn and(&mut self) -> Result<Network> {
        let mut items = vec![self.term()?];
        while self.peek() == Some('&') {
            self.at += 1;
            items.push(self.term()?);
        }
        Ok(if items.len() == 1 { items.pop().unwrap() } else { Network::Series(items).flattened() })
    }

    fn term(&mut self) -> Result<Network> {
        match self.peek() {
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    bail!("missing ')' at column {} of {:?}", self.column(), self.text);
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphabetic() || c == '_' => {
                let start = self.at;
                while self.chars.get(self.at).is_some_and(|(_, c)| c.is_ascii_alphanumeric() || *c == '_') {
                    self.at += 1;
                }
                Ok(Network::Input(self.chars[start..self.at].iter().map(|&(_, c)| c).collect()))
            }
            Some(c) => bail!("expected an input name or '(' at column {} of {:?}, found {c:?}", self.column(), self.text),
            None => bail!("expression {:?} ends where an input name or '(' is expected", self.text),
        }
    }
}

/// Reads a gate function written as the inverse of its pull-down, `!(A&B)` or `!A`.
pub fn parse_function(text: &str) -> Result<Network> {
    let body = text.trim().strip_prefix('!').with_context(|| {
        format!("gate {text:?} must be written as the inverse of its pull-down network, such as \"!(A&B)\"")
    })?;
    let body = body.trim();
    let inner = match body.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
        Some(inner) if balanced(inner) => inner,
        _ if body.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => body,
        _ => bail!("gate {text:?}: put the pull-down network in parentheses after '!'"),
    };
    Network::parse(inner).with_context(|| format!("in gate {text:?}"))
}

fn balanced(text: &str) -> bool {
    let mut level = 0i32;
    for c in text.chars() {
        match c {
            '(' => level += 1,
            ')' => level -= 1,
            _ => {}
        }
        if level < 0 {
            return false;
        }
    }
    level == 0
}

/// Device constants per unit of width: resistance of one unit wide device, capacitances of one unit.
#[derive(Debug, Clone, PartialEq)]
pub struct Technology {
    pub name: String,
    pub r_n: Q,
    pub r_p: Q,
    pub c_g_n: Q,
    pub c_g_p: Q,
    pub c_d_n: Q,
    pub c_d_p: Q,
    /// length of one width unit (um for SG13G2, one for the notes)
    pub unit: Q,
    /// share of a conducting transistor's gate capacitance on each internal node it touches
    pub channel: Q,
}

impl Technology {
    /// The lecture notes' process: a pMOS twice as wide as an nMOS has its resistance,
    /// diffusion and gate capacitance are equal per unit of width, and internal nodes hold
    /// diffusion alone.
    pub fn notes() -> Technology {
        Technology {
            name: "notes".into(),
            r_n: int(1),
            r_p: int(2),
            c_g_n: int(1),
            c_g_p: int(1),
            c_d_n: int(1),
            c_d_p: int(1),
            unit: int(1),
            channel: int(0),
        }
    }

    /// SG13G2 from one fit of `tech/devices.toml`. One width unit is the unit inverter's nMOS,
    /// a full pMOS finger of `pmos_finger_nm` over the fit's equal-delay ratio m.
    pub fn from_fit(fit: &Fit, pmos_finger_nm: i64) -> Result<Technology> {
        let name = format!("sg13g2_{}_{}C", fit.process, fit.temp);
        let constants = [fit.r_n_ohm_um, fit.r_p_ohm_um, fit.c_g_n_ff_um, fit.c_g_p_ff_um, fit.c_d_n_ff_um, fit.c_d_p_ff_um];
        let mut values = Vec::new();
        for (number, key) in constants.into_iter().zip(["r_n_ohm_um", "r_p_ohm_um", "c_g_n_ff_um", "c_g_p_ff_um", "c_d_n_ff_um", "c_d_p_ff_um"]) {
            values.push(from_decimal(number).with_context(|| format!("{key} of {name}"))?);
        }
        if pmos_finger_nm <= 0 {
            bail!("pMOS finger {pmos_finger_nm} nm must be positive");
        }
        let m = values[1] / values[0];
        Ok(Technology {
            name,
            r_n: values[0],
            r_p: values[1],
            c_g_n: values[2],
            c_g_p: values[3],
            c_d_n: values[4],
            c_d_p: values[5],
            unit: Q::new(pmos_finger_nm as i128, 1000) / m,
            // Meyer's split of a linear-region channel, half to each side; a stack's internal
            // node carries it, and without it a three-high stack reads 2.4 times faster than ngspice
            channel: q(1, 2),
        })
    }

    /// Equal-delay P/N width ratio m.
    pub fn m(&self) -> Q {
        self.r_p / self.r_n
    }

    pub fn resistance(&self, kind: Kind, width: Q) -> Q {
        match kind {
            Kind::Nmos => self.r_n / (width * self.unit),
            Kind::Pmos => self.r_p / (width * self.unit),
        }
    }

    pub fn gate_cap(&self, kind: Kind, width: Q) -> Q {
        match kind {
            Kind::Nmos => self.c_g_n * width * self.unit,
            Kind::Pmos => self.c_g_p * width * self.unit,
        }
    }

    pub fn diffusion_cap(&self, kind: Kind, width: Q) -> Q {
        match kind {
            Kind::Nmos => self.c_d_n * width * self.unit,
            Kind::Pmos => self.c_d_p * width * self.unit,
        }
    }

    /// Delay unit: the unskewed equal-delay inverter's resistance times its input capacitance.
    pub fn tau(&self) -> Q {
        self.r_n * (self.c_g_n + self.m() * self.c_g_p)
    }
}

/// How a gate is sized: the unit inverter's P/N, skew, and an asymmetric input.
#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub pn: Q,
    pub skew: Skew,
    pub asym: Option<(String, Q)>,
}

impl Sizing {
    pub fn unskewed(pn: Q) -> Sizing {
        Sizing { pn, skew: Skew::None, asym: None }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub kind: Kind,
    pub input: String,
    pub width: Q,
    /// node towards the output in the pull-down, towards the supply in the pull-up
    pub top: String,
    pub bottom: String,
}

/// A sized static CMOS gate with its nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    pub pull_down: Network,
    pub inputs: Vec<String>,
    pub transistors: Vec<Transistor>,
}

pub const OUTPUT: &str = "Y";
pub const GROUND: &str = "VSS";
pub const SUPPLY: &str = "VDD";

impl Gate {
    /// Sizes the pull-down for the unit nMOS and its dual for the unit pMOS, so every
    /// conducting path has the unit inverter's resistance, then applies skew and asymmetry.
    pub fn size(pull_down: &Network, sizing: &Sizing) -> Result<Gate> {
        if !sizing.pn.is_positive() {
            bail!("P/N ratio {} must be positive", sizing.pn);
        }
        let mut gate = Gate::networks(pull_down, &pull_down.dual(), sizing.pn);

        let halve = match sizing.skew {
            Skew::None => None,
            Skew::Hi => Some(Kind::Nmos),
            Skew::Lo => Some(Kind::Pmos),
        };
        for transistor in gate.transistors.iter_mut().filter(|t| Some(t.kind) == halve) {
            transistor.width /= int(2);
        }

        if let Some((input, width)) = &sizing.asym {
            gate.make_asymmetric(input, *width)?;
        }
        Ok(gate)
    }

    /// A clocked gate: an nMOS on `clock` at the output end of the pull-down and a pMOS on
    /// `clock_bar` at the output end of the pull-up, both sized as factors of their series stacks.
    pub fn clocked(pull_down: &Network, clock: &str, clock_bar: &str, sizing: &Sizing) -> Result<Gate> {
        if !sizing.pn.is_positive() {
            bail!("P/N ratio {} must be positive", sizing.pn);
        }
        if sizing.skew != Skew::None || sizing.asym.is_some() {
            bail!("a clocked gate is sized unskewed and without an asymmetric input");
        }
        if pull_down.inputs().iter().any(|name| name == clock || name == clock_bar) {
            bail!("the pull-down {pull_down} reads its own clock {clock} or {clock_bar}");
        }
        let nmos = Network::Series(vec![Network::Input(clock.to_string()), pull_down.clone()]).flattened();
        let pmos = Network::Series(vec![pull_down.dual(), Network::Input(clock_bar.to_string())]).flattened();
        Ok(Gate::networks(&nmos, &pmos, sizing.pn))
    }

    /// The pull-down and pull-up at unit resistance, the pull-up listed from the supply.
    fn networks(nmos: &Network, pmos: &Network, pn: Q) -> Gate {
        let mut inputs = nmos.inputs();
        inputs.extend(pmos.inputs().into_iter().filter(|name| !inputs.contains(name)).collect::<Vec<_>>());
        let mut transistors = Vec::new();
        let mut counter = 0;
        build(nmos, Kind::Nmos, OUTPUT, GROUND, int(1), &mut counter, &mut transistors);
        build(pmos, Kind::Pmos, SUPPLY, OUTPUT, pn, &mut counter, &mut transistors);
        Gate { pull_down: nmos.clone(), inputs, transistors }
    }

    pub fn check_input(&self, input: &str) -> Result<()> {
        if !self.inputs.iter().any(|name| name == input) {
            bail!("input {input} is not in the gate, whose inputs are {}", self.inputs.join(", "));
        }
        Ok(())
    }

    /// Downsizes the input's transistor in its series stack and grows the others of that
    /// stack, keeping the stack's series resistance.
    fn make_asymmetric(&mut self, input: &str, width: Q) -> Result<()> {
        self.check_input(input)?;
        if !width.is_positive() {
            bail!("asymmetric width {input}={width} must be positive");
        }
        let (kind, stack) = series_stack(&self.pull_down, input)
            .map(|stack| (Kind::Nmos, stack))
            .or_else(|| series_stack(&self.pull_down.dual(), input).map(|stack| (Kind::Pmos, stack)))
            .with_context(|| format!("input {input} is in no series stack, so it cannot be made asymmetric"))?;

        // the stack's factors other than the input keep their share of what is left
        let width_of = |name: &str| -> Q {
            self.transistors.iter().find(|t| t.kind == kind && t.input == name).map(|t| t.width).unwrap_or_default()
        };
        let resistance = |network: &Network| -> Q { stack_resistance(network, &width_of) };
        let total: Q = stack.iter().map(resistance).sum();
        let own = stack.iter().find(|item| **item == Network::Input(input.to_string())).cloned();
        let own = own.with_context(|| format!("input {input} is not a single transistor in its stack"))?;
        let left = total - int(1) / width;
        if !left.is_positive() {
            bail!(
                "asymmetric width {input}={width} leaves no resistance for the rest of its stack; it must exceed {}",
                int(1) / total
            );
        }
        let others: Q = total - resistance(&own);
        let scale = others / left;
        for item in stack.iter().filter(|item| **item != own) {
            for name in item.inputs() {
                if let Some(t) = self.transistors.iter_mut().find(|t| t.kind == kind && t.input == name) {
                    t.width *= scale;
                }
            }
        }
        if let Some(t) = self.transistors.iter_mut().find(|t| t.kind == kind && t.input == input) {
            t.width = width;
        }
        Ok(())
    }

    #[cfg(test)]
    pub fn transistor(&self, kind: Kind, input: &str) -> Option<&Transistor> {
        self.transistors.iter().find(|t| t.kind == kind && t.input == input)
    }

    pub fn input_cap(&self, technology: &Technology, input: &str) -> Q {
        self.transistors.iter().filter(|t| t.input == input).map(|t| technology.gate_cap(t.kind, t.width)).sum()
    }

    /// Nodes with their diffusion capacitance. Two series transistors share one uncontacted
    /// diffusion, which counts half of each width, as the notes' input ordering example has it.
    pub fn node_caps(&self, technology: &Technology) -> BTreeMap<String, Q> {
        let mut terminals: BTreeMap<String, Vec<&Transistor>> = BTreeMap::new();
        for transistor in &self.transistors {
            terminals.entry(transistor.top.clone()).or_default().push(transistor);
            terminals.entry(transistor.bottom.clone()).or_default().push(transistor);
        }
        let mut caps = BTreeMap::new();
        for (node, touching) in terminals {
            if node == GROUND || node == SUPPLY {
                continue;
            }
            let merged = node != OUTPUT && touching.len() == 2;
            let share = if merged { q(1, 2) } else { int(1) };
            let cap: Q = touching.iter().map(|t| technology.diffusion_cap(t.kind, t.width) * share).sum();
            caps.insert(node, cap);
        }
        caps
    }
}

fn build(
    network: &Network,
    kind: Kind,
    top: &str,
    bottom: &str,
    unit: Q,
    counter: &mut usize,
    out: &mut Vec<Transistor>,
) {
    // every factor of a series stack gets a share of the resistance in proportion to its depth
    fn place(network: &Network, kind: Kind, top: &str, bottom: &str, unit: Q, share: Q, counter: &mut usize, out: &mut Vec<Transistor>) {
        match network {
            Network::Input(name) => out.push(Transistor {
                kind,
                input: name.clone(),
                width: unit / share,
                top: top.to_string(),
                bottom: bottom.to_string(),
            }),
            Network::Parallel(items) => {
                for item in items {
                    place(item, kind, top, bottom, unit, share, counter, out);
                }
            }
            Network::Series(items) => {
                let depth: i128 = items.iter().map(Network::depth).sum();
                let mut upper = top.to_string();
                for (index, item) in items.iter().enumerate() {
                    let lower = if index + 1 == items.len() {
                        bottom.to_string()
                    } else {
                        *counter += 1;
                        format!("{}{}", if kind == Kind::Nmos { "n" } else { "p" }, counter)
                    };
                    let part = share * Q::new(item.depth(), depth);
                    place(item, kind, &upper, &lower, unit, part, counter, out);
                    upper = lower;
                }
            }
        }
    }
    place(network, kind, top, bottom, unit, int(1), counter, out);
}

/// The series stack that holds the input as one of its own factors.
fn series_stack(network: &Network, input: &str) -> Option<Vec<Network>> {
    match network {
        Network::Input(_) => None,
        Network::Series(items) => {
            if items.iter().any(|item| *item == Network::Input(input.to_string())) {
                return Some(items.clone());
            }
            items.iter().find_map(|item| series_stack(item, input))
        }
        Network::Parallel(items) => items.iter().find_map(|item| series_stack(item, input)),
    }
}

/// Worst-path resistance of a sub-network in units where a unit width has resistance one.
fn stack_resistance(network: &Network, width: &dyn Fn(&str) -> Q) -> Q {
    match network {
        Network::Input(name) => int(1) / width(name),
        Network::Series(items) => items.iter().map(|item| stack_resistance(item, width)).sum(),
        Network::Parallel(items) => {
            items.iter().map(|item| stack_resistance(item, width)).max().unwrap_or_else(Q::zero)
        }
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub fn notes_gate(text: &str, sizing: Sizing) -> Gate {
        Gate::size(&parse_function(text).unwrap(), &sizing).unwrap()
    }

    pub fn width(gate: &Gate, kind: Kind, input: &str) -> Q {
        gate.transistor(kind, input).unwrap().width
    }

    #[test]
    fn asymmetric_width_at_its_limit() {
        // the stack's resistance is one unit, so a width of one leaves nothing for reset
        let sizing = |width: Q| Sizing { pn: int(2), skew: Skew::None, asym: Some(("A".into(), width)) };
        let error = format!("{:#}", Gate::size(&parse_function("!(A&reset)").unwrap(), &sizing(int(1))).unwrap_err());
        assert!(error.contains("leaves no resistance") && error.contains("must exceed 1"), "{error}");
        let gate = notes_gate("!(A&reset)", sizing(q(101, 100)));
        assert_eq!(width(&gate, Kind::Nmos, "reset"), int(101));
        let error = format!("{:#}", Gate::size(&parse_function("!A").unwrap(), &sizing(int(2))).unwrap_err());
        assert!(error.contains("in no series stack"), "{error}");
        let unknown = Sizing { pn: int(2), skew: Skew::None, asym: Some(("Q".into(), int(2))) };
        let error = format!("{:#}", Gate::size(&parse_function("!(A&B)").unwrap(), &unknown).unwrap_err());
        assert!(error.contains("input Q is not in the gate"), "{error}");
    }

    #[test]
    fn asymmetric_three_high_stack_keeps_its_resistance() {
        let gate = notes_gate("!(A&B&C)", Sizing { pn: int(2), skew: Skew::None, asym: Some(("A".into(), int(2))) });
        let total: Q = ["A", "B", "C"].iter().map(|name| int(1) / width(&gate, Kind::Nmos, name)).sum();
        assert_eq!(total, int(1));
        assert_eq!(width(&gate, Kind::Nmos, "B"), int(4));
    }

    #[test]
    fn best_pn_is_the_root_of_the_equal_delay_ratio() {
        // inverter driving its copy: average delay (P + 1)(1 + m/P) / 2 in the notes' units
        let notes = Technology::notes();
        let m = to_f64(&notes.m());
        let delay = |p: f64| (p + 1.0) * (1.0 + m / p) / 2.0;
        let best = m.sqrt();
        assert!((best - 2f64.sqrt()).abs() < 1e-12);
        assert!(delay(best) < delay(best * 1.01) && delay(best) < delay(best * 0.99));
    }

    #[test]
    fn pn_ratio_scales_the_pull_up() {
        let gate = notes_gate("!(A&B)", Sizing::unskewed(q(3, 2)));
        assert_eq!(width(&gate, Kind::Pmos, "A"), q(3, 2));
        let gate = notes_gate("!(A|B)", Sizing::unskewed(q(3, 2)));
        assert_eq!(width(&gate, Kind::Pmos, "A"), int(3));
        assert!(Gate::size(&parse_function("!A").unwrap(), &Sizing::unskewed(int(0))).is_err());
    }

    #[test]
    fn expressions_parse_with_precedence_and_order() {
        let network = Network::parse("A&(B|C)|D&E").unwrap();
        assert_eq!(network.to_string(), "A&(B|C)|D&E");
        assert_eq!(network.inputs(), vec!["A", "B", "C", "D", "E"]);
        assert_eq!(network.depth(), 2);
        assert_eq!(Network::parse("(A&B)&C").unwrap(), Network::parse("A&B&C").unwrap());
        assert_eq!(parse_function("!(A&B)").unwrap(), Network::parse("A&B").unwrap());
        assert_eq!(parse_function(" ! A ").unwrap(), Network::Input("A".into()));
    }

    #[test]
    fn malformed_expressions_fail_with_the_place() {
        let error = |text: &str| format!("{:#}", parse_function(text).unwrap_err());
        assert!(error("!(A&&B)").contains("column"), "{}", error("!(A&&B)"));
        assert!(error("!(A&(B|C)").contains("parentheses") || error("!(A&(B|C)").contains("')'"));
        assert!(error("!()").contains("empty"), "{}", error("!()"));
        assert!(error("").contains("inverse of its pull-down"));
        assert!(error("A&B").contains("inverse of its pull-down"));
        assert!(error("!(A&B)|C").contains("parentheses"));
        assert!(error("!(A&B+C)").contains("'+'"), "{}", error("!(A&B+C)"));
        assert!(error("!(A&A)").contains("appears twice"));
        assert!(error("!(A&B|)").contains("ends where an input"));
    }

    #[test]
    fn numbers_parse_exactly() {
        assert_eq!(parse_q("4/3").unwrap(), q(4, 3));
        assert_eq!(parse_q("1.414").unwrap(), q(1414, 1000));
        assert_eq!(parse_q("-0.5").unwrap(), q(-1, 2));
        for bad in ["", "4/0", "x", "1/2/3", "1e3", "."] {
            assert!(parse_q(bad).is_err(), "{bad}");
        }
        assert_eq!(from_decimal(4623.91).unwrap(), q(46239, 10));
        assert_eq!(from_decimal(46239.1).unwrap(), int(46239));
        assert_eq!(from_decimal(0.81234567).unwrap(), q(81235, 100000));
        assert!(from_decimal(0.0).is_err() && from_decimal(f64::NAN).is_err());
    }

    #[test]
    fn clocked_gate_puts_its_clocks_at_the_output_end() {
        let gate = Gate::clocked(&Network::parse("A&B").unwrap(), "clk", "clkb", &Sizing::unskewed(int(2))).unwrap();
        let rows: Vec<(Kind, &str, &str, &str, Q)> =
            gate.transistors.iter().map(|t| (t.kind, t.input.as_str(), t.top.as_str(), t.bottom.as_str(), t.width)).collect();
        // a three-high nMOS stack of 3 units each, and A | B in the pull-up behind clkb, 4 units each
        assert_eq!(
            rows,
            [
                (Kind::Nmos, "clk", OUTPUT, "n1", int(3)),
                (Kind::Nmos, "A", "n1", "n2", int(3)),
                (Kind::Nmos, "B", "n2", GROUND, int(3)),
                (Kind::Pmos, "A", SUPPLY, "p3", int(4)),
                (Kind::Pmos, "B", SUPPLY, "p3", int(4)),
                (Kind::Pmos, "clkb", "p3", OUTPUT, int(4)),
            ]
        );
        let sizing = Sizing { pn: int(2), skew: Skew::Hi, asym: None };
        assert!(Gate::clocked(&Network::parse("A").unwrap(), "clk", "clkb", &sizing).is_err());
        let error = format!("{:#}", Gate::clocked(&Network::parse("A&clk").unwrap(), "clk", "clkb", &Sizing::unskewed(int(2))).unwrap_err());
        assert!(error.contains("reads its own clock"), "{error}");
    }
}
