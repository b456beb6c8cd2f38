use anyhow::{bail, Context, Result};
use num_traits::Signed;

use crate::elmore;
use crate::gate::{int, parse_function, to_f64, Gate, Sizing, Technology, OUTPUT, Q};

/// Logical effort and parasitic delay of one input, for the rising and falling output.
#[derive(Debug, Clone, PartialEq)]
pub struct Effort {
    pub input: String,
    pub g_up: Q,
    pub g_down: Q,
    pub p_up: Q,
    pub p_down: Q,
}

impl Effort {
    pub fn g_avg(&self) -> Q {
        (self.g_up + self.g_down) / int(2)
    }

    pub fn p_avg(&self) -> Q {
        (self.p_up + self.p_down) / int(2)
    }
}

/// Effort of every input. g compares the input capacitance with the unskewed inverter that
/// drives the same current on that edge; p is the output diffusion against that inverter.
pub fn efforts(gate: &Gate, technology: &Technology) -> Result<Vec<Effort>> {
    let output_cap = gate.node_caps(technology).get(OUTPUT).copied().unwrap_or_default();
    let tau = technology.tau();
    let mut result = Vec::new();
    for input in &gate.inputs {
        let c_in = gate.input_cap(technology, input);
        let r_up = elmore::worst_resistance(gate, technology, input, elmore::Edge::Rise)?;
        let r_down = elmore::worst_resistance(gate, technology, input, elmore::Edge::Fall)?;
        result.push(Effort {
            input: input.clone(),
            g_up: c_in * r_up / tau,
            g_down: c_in * r_down / tau,
            p_up: output_cap * r_up / tau,
            p_down: output_cap * r_down / tau,
        });
    }
    Ok(result)
}

/// One stage of a path: a gate and the input the path enters by.
#[derive(Debug, Clone)]
pub struct Stage {
    pub gate: Gate,
    pub input: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathEffort {
    pub stages: usize,
    pub g: Q,
    pub b: Q,
    pub h: Q,
    pub f: Q,
    pub p: Q,
}

impl PathEffort {
    /// Best stage effort F^(1/N).
    pub fn stage_effort(&self) -> f64 {
        to_f64(&self.f).powf(1.0 / self.stages as f64)
    }

    /// Least path delay D = N F^(1/N) + P, in units of tau.
    pub fn delay(&self) -> f64 {
        self.stages as f64 * self.stage_effort() + to_f64(&self.p)
    }
}

/// Path effort with the average of both edges, as the notes' multiplexer example takes it.
pub fn path_effort(stages: &[Stage], technology: &Technology, c_in: Q, c_load: Q, branching: Q) -> Result<PathEffort> {
    if stages.is_empty() {
        bail!("a path needs at least one stage");
    }
    if !c_in.is_positive() || !c_load.is_positive() || !branching.is_positive() {
        bail!("input capacitance, load and branching effort must be positive");
    }
    let mut g = int(1);
    let mut p = int(0);
    for stage in stages {
        stage.gate.check_input(&stage.input)?;
        let effort = efforts(&stage.gate, technology)?
            .into_iter()
            .find(|effort| effort.input == stage.input)
            .context("stage input has no effort")?;
        g *= effort.g_avg();
        p += effort.p_avg();
    }
    let h = c_load / c_in;
    Ok(PathEffort { stages: stages.len(), g, b: branching, h, f: g * branching * h, p })
}

/// The notes' multiplexer: two NAND2 stages, or an AOI22 and an inverter.
pub fn mux_path(design: &str, pn: Q) -> Result<Vec<Stage>> {
    let gate = |text: &str| Gate::size(&parse_function(text)?, &Sizing::unskewed(pn));
    Ok(match design {
        "nand" => vec![
            Stage { gate: gate("!(D0&S)")?, input: "D0".into() },
            Stage { gate: gate("!(X0&X1)")?, input: "X0".into() },
        ],
        "compound" => vec![
            Stage { gate: gate("!(D0&S|D1&S_B)")?, input: "D0".into() },
            Stage { gate: gate("!X")?, input: "X".into() },
        ],
        other => bail!("path mux has designs nand and compound, not {other:?}"),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gate::tests::{notes_gate, width};
    use crate::gate::{q, Kind, Skew};

    fn unskewed() -> Sizing {
        Sizing::unskewed(int(2))
    }

    fn effort_of(gate: &Gate, input: &str) -> Effort {
        efforts(gate, &Technology::notes()).unwrap().into_iter().find(|e| e.input == input).unwrap()
    }

    #[test]
    fn hi_skew_inverter_has_the_notes_efforts() {
        let gate = notes_gate("!A", Sizing { pn: int(2), skew: Skew::Hi, asym: None });
        let a = effort_of(&gate, "A");
        assert_eq!((a.g_up, a.g_down, a.g_avg()), (q(5, 6), q(5, 3), q(5, 4)));
        assert_eq!((a.p_up, a.p_down), (q(5, 6), q(5, 3)));
    }

    #[test]
    fn catalog_of_skewed_gates() {
        let cases = [
            ("!A", Skew::None, (int(1), int(1))),
            ("!A", Skew::Lo, (q(4, 3), q(2, 3))),
            ("!(A&B)", Skew::None, (q(4, 3), q(4, 3))),
            ("!(A&B)", Skew::Hi, (int(1), int(2))),
            ("!(A&B)", Skew::Lo, (int(2), int(1))),
            ("!(A|B)", Skew::None, (q(5, 3), q(5, 3))),
            ("!(A|B)", Skew::Hi, (q(3, 2), int(3))),
            ("!(A|B)", Skew::Lo, (int(2), int(1))),
        ];
        for (text, skew, (up, down)) in cases {
            let gate = notes_gate(text, Sizing { pn: int(2), skew, asym: None });
            for input in gate.inputs.clone() {
                let e = effort_of(&gate, &input);
                assert_eq!((e.g_up, e.g_down), (up, down), "{text} {skew:?} input {input}");
            }
        }
    }

    #[test]
    fn compound_gates_match_the_notes() {
        let aoi21 = notes_gate("!(A&B|C)", unskewed());
        assert_eq!(effort_of(&aoi21, "A").g_avg(), int(2));
        assert_eq!(effort_of(&aoi21, "C").g_avg(), q(5, 3));
        assert_eq!(effort_of(&aoi21, "A").p_avg(), q(7, 3));

        let aoi22 = notes_gate("!(A&B|C&D)", unskewed());
        for input in ["A", "B", "C", "D"] {
            assert_eq!(effort_of(&aoi22, input).g_avg(), int(2), "{input}");
        }
        assert_eq!(effort_of(&aoi22, "A").p_avg(), int(4));

        let complex = notes_gate("!(A&(B|C)|D&E)", unskewed());
        assert_eq!(width(&complex, Kind::Pmos, "A"), int(3));
        assert_eq!(width(&complex, Kind::Pmos, "B"), int(6));
        assert_eq!(effort_of(&complex, "A").g_avg(), q(5, 3));
        for input in ["B", "C", "D", "E"] {
            assert_eq!(effort_of(&complex, input).g_avg(), q(8, 3), "{input}");
        }
        assert_eq!(effort_of(&complex, "A").p_avg(), q(16, 3));

        let inverter = notes_gate("!A", unskewed());
        assert_eq!(effort_of(&inverter, "A").p_avg(), int(1));
    }

    #[test]
    fn asymmetric_reset_nand_matches_the_notes() {
        let gate = notes_gate("!(A&reset)", Sizing { pn: int(2), skew: Skew::None, asym: Some(("A".into(), q(4, 3))) });
        assert_eq!(width(&gate, Kind::Nmos, "A"), q(4, 3));
        assert_eq!(width(&gate, Kind::Nmos, "reset"), int(4));
        assert_eq!(width(&gate, Kind::Pmos, "A"), int(2));
        let a = effort_of(&gate, "A");
        let reset = effort_of(&gate, "reset");
        assert_eq!((a.g_up, a.g_down), (q(10, 9), q(10, 9)));
        assert_eq!((reset.g_up, reset.g_down), (int(2), int(2)));
        assert_eq!(a.g_avg() + reset.g_avg(), q(28, 9));
    }

    #[test]
    fn multiplexer_delays_match_the_notes() {
        let notes = Technology::notes();
        let nand = path_effort(&mux_path("nand", int(2)).unwrap(), &notes, int(16), int(160), int(1)).unwrap();
        assert_eq!((nand.g, nand.h, nand.f, nand.p), (q(16, 9), int(10), q(160, 9), int(4)));
        assert_eq!(format!("{:.1}", nand.stage_effort()), "4.2");
        assert_eq!(format!("{:.1}", nand.delay()), "12.4");

        let compound = path_effort(&mux_path("compound", int(2)).unwrap(), &notes, int(16), int(160), int(1)).unwrap();
        assert_eq!((compound.g, compound.f, compound.p), (int(2), int(20), int(5)));
        assert_eq!(format!("{:.1}", compound.stage_effort()), "4.5");
        assert_eq!(format!("{:.0}", compound.delay()), "14");
        assert!(mux_path("domino", int(2)).is_err());
    }

    #[test]
    fn path_refuses_an_empty_or_unloaded_path() {
        let notes = Technology::notes();
        assert!(path_effort(&[], &notes, int(16), int(160), int(1)).is_err());
        let stages = mux_path("nand", int(2)).unwrap();
        assert!(path_effort(&stages, &notes, int(0), int(160), int(1)).is_err());
        assert!(path_effort(&stages, &notes, int(16), int(-1), int(1)).is_err());
    }
}
