use std::fmt::Write as _;

use anyhow::{bail, Context, Result};

use crate::cell::{Kind, Skew};
use crate::effort;
use crate::gate::{self, decimal, int, parse_function, parse_q, Gate, Sizing, Technology, Q};
use crate::elmore::{self, Edge};
use crate::order;

/// Options shared by the estimator's commands.
#[derive(Debug, Clone)]
pub struct Options {
    pub skew: Skew,
    pub asym: Option<String>,
    pub pn: Option<String>,
    /// inputs from the earliest to the latest, which orders the stacks
    pub arrival: Option<String>,
}

impl Options {
    /// Sizing for a process: its equal-delay ratio unless a P/N is given.
    fn sizing(&self, technology: &Technology) -> Result<Sizing> {
        let pn = match &self.pn {
            Some(text) => parse_q(text).context("--pn")?,
            None => technology.m(),
        };
        let asym = match &self.asym {
            Some(text) => {
                let (input, width) = text
                    .split_once('=')
                    .with_context(|| format!("--asym {text:?} must read INPUT=WIDTH, such as A=4/3"))?;
                Some((input.trim().to_string(), parse_q(width).with_context(|| format!("--asym {text:?}"))?))
            }
            None => None,
        };
        Ok(Sizing { pn, skew: self.skew, asym })
    }

    fn gate(&self, function: &str, technology: &Technology) -> Result<Gate> {
        let mut network = parse_function(function)?;
        if let Some(arrival) = &self.arrival {
            let names: Vec<String> = arrival.split(',').map(|name| name.trim().to_string()).collect();
            network = order::order(&network, &names).context("--arrival")?;
        }
        Gate::size(&network, &self.sizing(technology)?)
    }
}

fn row(items: &[String]) -> String {
    items.join(" ")
}

/// One line per input: g_u, g_d, g_avg, p_u, p_d and p_avg, the notes' and then the fitted process's.
pub fn effort_table(function: &str, options: &Options, fitted: Option<&Technology>) -> Result<String> {
    let notes = Technology::notes();
    let gate = options.gate(function, &notes)?;
    let mut out = String::new();
    let mut header = vec!["input", "g_u", "g_d", "g_avg", "p_u", "p_d", "p_avg"].join(" ");
    let fitted_rows = match fitted {
        Some(technology) => {
            let _ = write!(header, " | {}: g_u g_d g_avg p_u p_d p_avg", technology.name);
            Some(effort::efforts(&options.gate(function, technology)?, technology)?)
        }
        None => None,
    };
    let _ = writeln!(out, "{header}");
    for (index, e) in effort::efforts(&gate, &notes)?.iter().enumerate() {
        let mut items = vec![e.input.clone()];
        items.extend([e.g_up, e.g_down, e.g_avg(), e.p_up, e.p_down, e.p_avg()].iter().map(Q::to_string));
        if let Some(rows) = &fitted_rows {
            let f = &rows[index];
            items.push("|".into());
            items.extend([f.g_up, f.g_down, f.g_avg(), f.p_up, f.p_down, f.p_avg()].iter().map(|v| decimal(v, 3)));
        }
        let _ = writeln!(out, "{}", row(&items));
    }
    Ok(out)
}

/// The path's G, B, H, F, stage effort f, P and D, the notes' and then the fitted process's.
pub fn path_table(path: &str, design: &str, c_in: &str, load: &str, fitted: Option<&Technology>) -> Result<String> {
    if path != "mux" {
        bail!("unknown path {path:?}; the estimator knows the notes' multiplexer, mux");
    }
    let c_in = parse_q(c_in).context("--cin")?;
    let load = parse_q(load).context("--load")?;
    let mut columns = Vec::new();
    let notes = Technology::notes();
    for technology in std::iter::once(&notes).chain(fitted) {
        let stages = effort::mux_path(design, technology.m())?;
        columns.push((technology, effort::path_effort(&stages, technology, c_in, load, int(1))?));
    }

    let mut out = String::new();
    let names: Vec<&str> = columns.iter().map(|(technology, _)| technology.name.as_str()).collect();
    let _ = writeln!(out, "figure {}", names.join(" "));
    let exact: [(&str, fn(&effort::PathEffort) -> Q); 5] =
        [("G", |p| p.g), ("B", |p| p.b), ("H", |p| p.h), ("F", |p| p.f), ("P", |p| p.p)];
    for (name, figure) in exact {
        let values: Vec<String> = columns
            .iter()
            .enumerate()
            .map(|(index, (_, path))| if index == 0 { figure(path).to_string() } else { decimal(&figure(path), 3) })
            .collect();
        let _ = writeln!(out, "{name} {}", values.join(" "));
    }
    let rounded = |value: f64| format!("{value:.3}");
    let _ = writeln!(out, "N {}", columns.iter().map(|(_, p)| p.stages.to_string()).collect::<Vec<_>>().join(" "));
    let _ = writeln!(out, "f {}", columns.iter().map(|(_, p)| rounded(p.stage_effort())).collect::<Vec<_>>().join(" "));
    let _ = writeln!(out, "D {}", columns.iter().map(|(_, p)| rounded(p.delay())).collect::<Vec<_>>().join(" "));
    if let Some((technology, path)) = columns.get(1) {
        let tau_ps = gate::to_f64(&technology.tau()) / 1000.0;
        let _ = writeln!(out, "tau_ps {tau_ps:.3}");
        let _ = writeln!(out, "D_ps {:.2}", path.delay() * tau_ps);
    }
    Ok(out)
}

/// Each transistor with its drain, source and width, then for each output edge the parasitic delay with `last` arriving last,
/// the input that arrives last at least cost, and the difference. Delays are in units of tau,
/// and in ps for the fitted process.
pub fn elmore_table(function: &str, last: &str, options: &Options, fitted: Option<&Technology>) -> Result<String> {
    let notes = Technology::notes();
    let gate = options.gate(function, &notes)?;
    gate.check_input(last).context("--last")?;
    let mut out = String::new();

    let listed = match fitted {
        Some(technology) => (options.gate(function, technology)?, Some(technology)),
        None => (gate.clone(), None),
    };
    for t in &listed.0.transistors {
        let (drain, source) = match t.kind {
            Kind::Nmos => (&t.top, &t.bottom),
            Kind::Pmos => (&t.bottom, &t.top),
        };
        let kind = format!("{:?}", t.kind).to_lowercase();
        let mut items = vec!["device".into(), t.input.clone(), kind, drain.clone(), source.clone(), t.width.to_string()];
        if let Some(technology) = listed.1 {
            items.push(decimal(&(t.width * technology.unit), 4));
        }
        let _ = writeln!(out, "{}", row(&items));
    }

    let mut header = "edge last delay best best_delay penalty".to_string();
    if fitted.is_some() {
        header.push_str(" delay_ps best_delay_ps penalty_ps");
    }
    let _ = writeln!(out, "{header}");
    for edge in [Edge::Fall, Edge::Rise] {
        let penalty = elmore::order_penalty(&gate, &notes, last, edge)?;
        let tau = notes.tau();
        let mut items = vec![
            edge.name().to_string(),
            last.to_string(),
            (penalty.last.parasitic() / tau).to_string(),
            penalty.best.input.clone(),
            (penalty.best.parasitic() / tau).to_string(),
            (penalty.value() / tau).to_string(),
        ];
        if let Some(technology) = fitted {
            let sized = options.gate(function, technology)?;
            let penalty = elmore::order_penalty(&sized, technology, last, edge)?;
            // ohm times fF is fs
            let ps = |value: Q| decimal(&(value / int(1000)), 3);
            items.extend([ps(penalty.last.parasitic()), ps(penalty.best.parasitic()), ps(penalty.value())]);
        }
        let _ = writeln!(out, "{}", row(&items));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plain() -> Options {
        Options { skew: Skew::None, asym: None, pn: None, arrival: None }
    }

    #[test]
    fn effort_prints_one_line_per_input_as_fractions() {
        let hi = Options { skew: Skew::Hi, ..plain() };
        let text = effort_table("!A", &hi, None).unwrap();
        assert_eq!(text.lines().nth(1).unwrap(), "A 5/6 5/3 5/4 5/6 5/3 5/4");
        let asym = Options { asym: Some("A=4/3".into()), ..plain() };
        let text = effort_table("!(A&reset)", &asym, None).unwrap();
        assert!(text.lines().nth(1).unwrap().starts_with("A 10/9 10/9 10/9 "), "{text}");
        assert!(text.lines().nth(2).unwrap().starts_with("reset 2 2 2 "), "{text}");
    }

    #[test]
    fn effort_refuses_garbled_options() {
        for (function, options, says) in [
            ("!(A&B", plain(), "parentheses"),
            ("!(A&B)", Options { asym: Some("A:4/3".into()), ..plain() }, "INPUT=WIDTH"),
            ("!(A&B)", Options { asym: Some("C=4/3".into()), ..plain() }, "input C is not in the gate"),
            ("!(A&B)", Options { pn: Some("two".into()), ..plain() }, "--pn"),
        ] {
            let error = format!("{:#}", effort_table(function, &options, None).unwrap_err());
            assert!(error.contains(says), "{function}: {error}");
        }
    }

    #[test]
    fn path_prints_the_notes_figures() {
        let text = path_table("mux", "nand", "16", "160", None).unwrap();
        for line in ["G 16/9", "B 1", "H 10", "F 160/9", "P 4", "N 2", "f 4.216", "D 12.433"] {
            assert!(text.lines().any(|l| l == line), "{line} in\n{text}");
        }
        assert!(path_table("adder", "nand", "16", "160", None).is_err());
        assert!(path_table("mux", "nand", "0", "160", None).is_err());
    }

    #[test]
    fn elmore_prints_devices_and_both_edges() {
        let asym = Options { asym: Some("A=4/3".into()), ..plain() };
        let text = elmore_table("!(A&B)", "B", &asym, None).unwrap();
        assert!(text.contains("device A nmos Y n1 4/3\n") && text.contains("device B nmos n1 VSS 4\n"), "{text}");
        assert!(text.contains("device A pmos Y VDD 2\n"), "{text}");
        let fall = text.lines().find(|l| l.starts_with("fall ")).unwrap();
        let fields: Vec<&str> = fall.split(' ').collect();
        assert_eq!(fields[1], "B");
        assert_eq!(fields[3], "A");
        assert_eq!(gate::parse_q(fields[5]).unwrap(), gate::parse_q(fields[2]).unwrap() - gate::parse_q(fields[4]).unwrap());
        assert!(elmore_table("!(A&B)", "C", &plain(), None).is_err());

        // arriving last, B is moved next to the output and pays no penalty
        let ordered = Options { arrival: Some("A,B".into()), ..plain() };
        let text = elmore_table("!(A&B)", "B", &ordered, None).unwrap();
        assert!(text.lines().any(|l| l == "fall B 2 B 2 0"), "{text}");
        let text = elmore_table("!(A&B)", "B", &Options { arrival: Some("B,A".into()), ..plain() }, None).unwrap();
        assert!(text.lines().any(|l| l == "fall B 7/3 A 2 1/3"), "{text}");
        assert!(elmore_table("!(A&B)", "B", &Options { arrival: Some("A".into()), ..plain() }, None).is_err());
    }
}
