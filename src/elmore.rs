use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use num_traits::{One, Zero};

use crate::gate::{Gate, Kind, Technology, GROUND, OUTPUT, Q, SUPPLY};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    /// The rail the output moves to.
    fn rail(self) -> &'static str {
        match self {
            Edge::Rise => SUPPLY,
            Edge::Fall => GROUND,
        }
    }
}

/// A node of the conducting network after the last input has switched.
#[derive(Debug, Clone, PartialEq)]
pub struct Node {
    pub name: String,
    /// resistance shared by this node's and the output's paths to the rail
    pub resistance: Q,
    pub cap: Q,
    /// whether the node starts at the other rail and must swing
    pub swings: bool,
}

/// The Elmore delay of one output edge with one input arriving last.
#[derive(Debug, Clone, PartialEq)]
pub struct Elmore {
    pub input: String,
    pub edge: Edge,
    /// levels of the other inputs, held before the last one switches
    pub held: BTreeMap<String, bool>,
    pub nodes: Vec<Node>,
}

impl Elmore {
    /// Driving resistance seen at the output.
    pub fn resistance(&self) -> Q {
        self.nodes.iter().find(|node| node.name == OUTPUT).map(|node| node.resistance).unwrap_or_default()
    }

    /// Sum of resistance times capacitance over the nodes that swing, without a load.
    pub fn parasitic(&self) -> Q {
        self.nodes.iter().filter(|node| node.swings).map(|node| node.resistance * node.cap).sum()
    }

    #[cfg(test)]
    pub fn with_load(&self, load: Q) -> Q {
        self.parasitic() + self.resistance() * load
    }
}

fn conducts(kind: Kind, high: bool) -> bool {
    match kind {
        Kind::Nmos => high,
        Kind::Pmos => !high,
    }
}

/// Levels of the other inputs for which the input alone switches the output, in a fixed order.
pub fn sensitising(gate: &Gate, input: &str) -> Result<Vec<BTreeMap<String, bool>>> {
    gate.check_input(input)?;
    let others: Vec<&String> = gate.inputs.iter().filter(|name| *name != input).collect();
    if others.len() > 16 {
        bail!("gate has {} inputs, and the estimator takes at most 17", gate.inputs.len());
    }
    let mut found = Vec::new();
    for pattern in 0u32..(1 << others.len()) {
        let held: BTreeMap<String, bool> =
            others.iter().enumerate().map(|(bit, name)| ((*name).clone(), pattern >> bit & 1 == 1)).collect();
        let held_levels = &held;
        let level = |value: bool| move |name: &str| if name == input { value } else { held_levels[name] };
        if gate.pull_down.conducts(&level(true)) && !gate.pull_down.conducts(&level(false)) {
            found.push(held.clone());
        }
    }
    if found.is_empty() {
        bail!("input {input} never switches the output alone");
    }
    Ok(found)
}

/// Nodes joined by conducting transistors, for the given input levels.
fn groups(gate: &Gate, level: &dyn Fn(&str) -> bool) -> BTreeMap<String, usize> {
    let mut group: BTreeMap<String, usize> = BTreeMap::new();
    for node in [OUTPUT, GROUND, SUPPLY].into_iter().map(String::from).chain(
        gate.transistors.iter().flat_map(|t| [t.top.clone(), t.bottom.clone()]),
    ) {
        let next = group.len();
        group.entry(node).or_insert(next);
    }
    loop {
        let mut changed = false;
        for transistor in gate.transistors.iter().filter(|t| conducts(t.kind, level(&t.input))) {
            let (a, b) = (group[&transistor.top], group[&transistor.bottom]);
            if a != b {
                let (keep, drop) = (a.min(b), a.max(b));
                for value in group.values_mut().filter(|value| **value == drop) {
                    *value = keep;
                }
                changed = true;
            }
        }
        if !changed {
            return group;
        }
    }
}

/// Elmore delay of the output edge when `input` switches last and the others are `held`.
pub fn elmore(gate: &Gate, technology: &Technology, input: &str, edge: Edge, held: &BTreeMap<String, bool>) -> Result<Elmore> {
    gate.check_input(input)?;
    // the input rises for a falling output and falls for a rising one
    let before_level = edge == Edge::Rise;
    let level = |value: bool| move |name: &str| if name == input { value } else { held.get(name).copied().unwrap_or(false) };
    let before = groups(gate, &level(before_level));
    let after = groups(gate, &level(!before_level));

    // a node starts at the rail its group reaches; an isolated node is taken at the output's old level
    let rail = edge.rail();
    let other_rail = if rail == GROUND { SUPPLY } else { GROUND };
    if before[OUTPUT] != before[other_rail] || before[OUTPUT] == before[rail] {
        bail!("held levels do not leave the output at the {} rail before input {input} switches", other_rail);
    }
    if after[OUTPUT] != after[rail] || after[OUTPUT] == after[other_rail] {
        bail!("input {input} does not switch the output to {rail} with the held levels");
    }

    // nodes of the output's group after the switch, the rail as reference
    let members: Vec<String> = after
        .iter()
        .filter(|(node, group)| **group == after[OUTPUT] && node.as_str() != rail)
        .map(|(node, _)| node.clone())
        .collect();
    let index: BTreeMap<&str, usize> = members.iter().enumerate().map(|(i, node)| (node.as_str(), i)).collect();
    let size = members.len();
    let mut conductance = vec![vec![Q::zero(); size]; size];
    for transistor in gate.transistors.iter().filter(|t| conducts(t.kind, level(!before_level)(&t.input))) {
        let g = Q::one() / technology.resistance(transistor.kind, transistor.width);
        let ends = [index.get(transistor.top.as_str()).copied(), index.get(transistor.bottom.as_str()).copied()];
        let touches_rail = [transistor.top == rail, transistor.bottom == rail];
        if ends[0].is_none() && !touches_rail[0] || ends[1].is_none() && !touches_rail[1] {
            continue;
        }
        for (i, end) in ends.iter().enumerate() {
            if let Some(a) = end {
                conductance[*a][*a] += g;
                if let Some(b) = ends[1 - i] {
                    conductance[*a][b] -= g;
                }
            }
        }
    }
    let mut unit = vec![Q::zero(); size];
    unit[index[OUTPUT]] = Q::one();
    let transfer = solve(conductance, unit).context("conducting network has no path to the rail")?;

    // an internal node also holds the channel of each transistor on it that conducts throughout
    let caps = gate.node_caps(technology);
    let channel = |name: &str| -> Q {
        gate.transistors
            .iter()
            .filter(|t| t.top == name || t.bottom == name)
            .filter(|t| conducts(t.kind, level(before_level)(&t.input)) && conducts(t.kind, level(!before_level)(&t.input)))
            .map(|t| technology.gate_cap(t.kind, t.width) * technology.channel)
            .sum()
    };
    let nodes = members
        .iter()
        .map(|name| Node {
            name: name.clone(),
            resistance: transfer[index[name.as_str()]],
            cap: if name == OUTPUT { caps[OUTPUT] } else { caps.get(name).copied().unwrap_or_default() + channel(name) },
            swings: before[name] != before[rail],
        })
        .collect();
    Ok(Elmore { input: input.to_string(), edge, held: held.clone(), nodes })
}

/// The input arriving last with the held levels that give the greatest parasitic delay.
pub fn worst(gate: &Gate, technology: &Technology, input: &str, edge: Edge) -> Result<Elmore> {
    let mut worst: Option<Elmore> = None;
    for held in sensitising(gate, input)? {
        let candidate = elmore(gate, technology, input, edge, &held)?;
        if worst.as_ref().is_none_or(|best| candidate.parasitic() > best.parasitic()) {
            worst = Some(candidate);
        }
    }
    worst.context("no held levels")
}

/// Greatest driving resistance over the held levels that let the input switch the output.
pub fn worst_resistance(gate: &Gate, technology: &Technology, input: &str, edge: Edge) -> Result<Q> {
    let mut greatest = Q::zero();
    for held in sensitising(gate, input)? {
        greatest = greatest.max(elmore(gate, technology, input, edge, &held)?.resistance());
    }
    Ok(greatest)
}

/// Extra delay of `input` arriving last over the input that arrives last at least cost.
#[derive(Debug, Clone, PartialEq)]
pub struct Penalty {
    pub last: Elmore,
    pub best: Elmore,
}

impl Penalty {
    pub fn value(&self) -> Q {
        self.last.parasitic() - self.best.parasitic()
    }
}

pub fn order_penalty(gate: &Gate, technology: &Technology, input: &str, edge: Edge) -> Result<Penalty> {
    let last = worst(gate, technology, input, edge)?;
    let mut best: Option<Elmore> = None;
    for other in &gate.inputs {
        let candidate = worst(gate, technology, other, edge)?;
        if best.as_ref().is_none_or(|least| candidate.parasitic() < least.parasitic()) {
            best = Some(candidate);
        }
    }
    Ok(Penalty { last, best: best.context("gate has no inputs")? })
}

/// Solves a small linear system exactly by Gauss-Jordan elimination.
fn solve(mut matrix: Vec<Vec<Q>>, mut right: Vec<Q>) -> Result<Vec<Q>> {
    let size = right.len();
    for column in 0..size {
        let pivot = (column..size).find(|row| !matrix[*row][column].is_zero()).context("singular network")?;
        matrix.swap(column, pivot);
        right.swap(column, pivot);
        let lead = matrix[column][column];
        for row in 0..size {
            if row == column || matrix[row][column].is_zero() {
                continue;
            }
            let factor = matrix[row][column] / lead;
            for k in column..size {
                let value = matrix[column][k];
                matrix[row][k] -= factor * value;
            }
            let value = right[column];
            right[row] -= factor * value;
        }
    }
    Ok((0..size).map(|row| right[row] / matrix[row][row]).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gate::Skew;
    use crate::gate::{int, parse_function, q, Sizing};

    fn gate(text: &str) -> Gate {
        Gate::size(&parse_function(text).unwrap(), &Sizing::unskewed(int(2))).unwrap()
    }

    fn in_tau(value: Q) -> Q {
        value / Technology::notes().tau()
    }

    #[test]
    fn nand_input_order_matches_the_notes() {
        let notes = Technology::notes();
        let nand = gate("!(A&B)");
        assert_eq!(in_tau(worst(&nand, &notes, "A", Edge::Fall).unwrap().parasitic()), int(2));
        assert_eq!(in_tau(worst(&nand, &notes, "B", Edge::Fall).unwrap().parasitic()), q(7, 3));
        let penalty = order_penalty(&nand, &notes, "B", Edge::Fall).unwrap();
        assert_eq!(penalty.best.input, "A");
        assert_eq!(in_tau(penalty.value()), q(1, 3));

        // written the other way round, B is the inner input
        let swapped = gate("!(B&A)");
        let penalty = order_penalty(&swapped, &notes, "A", Edge::Fall).unwrap();
        assert_eq!(penalty.best.input, "B");
        assert_eq!(in_tau(penalty.value()), q(1, 3));
        assert_eq!(order_penalty(&swapped, &notes, "B", Edge::Fall).unwrap().value(), int(0));
    }

    #[test]
    fn channel_share_counts_only_transistors_that_conduct_throughout() {
        let technology = Technology { channel: q(1, 2), ..Technology::notes() };
        let nand = gate("!(A&B)");
        // n1 holds 2 of diffusion and half of A's gate; B turns on with the switch and adds nothing
        let outer = worst(&nand, &technology, "B", Edge::Fall).unwrap();
        assert_eq!(outer.parasitic(), int(6) + q(1, 2) * int(3));
        assert_eq!(order_penalty(&nand, &technology, "B", Edge::Fall).unwrap().value(), q(3, 2));

        // in a three-high stack n1 holds half of A's and of B's gate, n2 half of B's
        let stack = gate("!(A&B&C)");
        let penalty = order_penalty(&stack, &technology, "C", Edge::Fall).unwrap();
        assert_eq!(penalty.value(), q(2, 3) * (int(3) + int(3)) + q(1, 3) * (int(3) + q(3, 2)));
    }

    #[test]
    fn rising_nand_output_charges_the_node_behind_a_conducting_inner_input() {
        let notes = Technology::notes();
        let nand = gate("!(A&B)");
        assert_eq!(in_tau(worst(&nand, &notes, "A", Edge::Rise).unwrap().parasitic()), int(2));
        assert_eq!(in_tau(worst(&nand, &notes, "B", Edge::Rise).unwrap().parasitic()), q(8, 3));
    }

    #[test]
    fn four_high_stack_matches_the_textbook_sum() {
        // t = R_D C1 + (R_D + R_C) C2 + (R_D + R_C + R_B) C3 + (R_D + R_C + R_B + R_A) C_L, D last
        let notes = Technology::notes();
        let mut stack = gate("!(A&B&C&D)");
        for (input, width) in [("A", 2), ("B", 3), ("C", 5), ("D", 7)] {
            stack.transistors.iter_mut().find(|t| t.kind == Kind::Nmos && t.input == input).unwrap().width = int(width);
        }
        let r = |w: i128| q(1, w);
        let (c1, c2, c3) = (q(5 + 7, 2), q(3 + 5, 2), q(2 + 3, 2));
        let c_out = int(2) + int(4 * 2);
        let expected = r(7) * c1 + (r(7) + r(5)) * c2 + (r(7) + r(5) + r(3)) * c3 + (r(7) + r(5) + r(3) + r(2)) * c_out;
        let last = worst(&stack, &notes, "D", Edge::Fall).unwrap();
        assert_eq!(last.parasitic(), expected);
        assert_eq!(last.with_load(int(10)), expected + (r(7) + r(5) + r(3) + r(2)) * int(10));
        let inner = worst(&stack, &notes, "A", Edge::Fall).unwrap();
        assert_eq!(inner.parasitic(), (r(7) + r(5) + r(3) + r(2)) * c_out);
    }

    #[test]
    fn three_high_penalty_counts_both_internal_nodes() {
        let notes = Technology::notes();
        let stack = gate("!(A&B&C)");
        let penalty = order_penalty(&stack, &notes, "C", Edge::Fall).unwrap();
        // each nMOS is 3 wide, so 1/3 each, and each internal node holds 3
        assert_eq!(penalty.value(), q(2, 3) * int(3) + q(1, 3) * int(3));
        assert_eq!(penalty.best.input, "A");
    }

    #[test]
    fn worst_held_levels_are_found_in_either_order() {
        // with A last in an AOI22, a conducting inner C leaves the C-D node to discharge too
        let notes = Technology::notes();
        for text in ["!(A&B|C&D)", "!(A&B|D&C)"] {
            let aoi = gate(text);
            let last = worst(&aoi, &notes, "A", Edge::Fall).unwrap();
            let inner = text.chars().nth(6).unwrap().to_string();
            assert!(last.held[&inner] && !last.held[if inner == "C" { "D" } else { "C" }], "{text}: {:?}", last.held);
            // output 12, the nMOS node 2 and the pull-up node 16, which the outer pMOS joins to the output
            assert_eq!(in_tau(last.parasitic()), int(10), "{text}");
        }
    }

    #[test]
    fn greatest_resistance_is_found_first_or_last() {
        // held levels are tried from all low up, so for OAI21 the single conducting branch
        // comes before both, and for AOI22 rising both pMOS of C and D conduct first
        let notes = Technology::notes();
        let oai = gate("!((A|B)&C)");
        assert_eq!(worst_resistance(&oai, &notes, "C", Edge::Fall).unwrap(), int(1));
        let both: BTreeMap<String, bool> = [("A", true), ("B", true)].map(|(k, v)| (k.to_string(), v)).into();
        assert_eq!(elmore(&oai, &notes, "C", Edge::Fall, &both).unwrap().resistance(), q(3, 4));
        let aoi = gate("!(A&B|C&D)");
        assert_eq!(worst_resistance(&aoi, &notes, "A", Edge::Rise).unwrap(), int(1));
        let held: BTreeMap<String, bool> = [("B", true), ("C", false), ("D", false)].map(|(k, v)| (k.to_string(), v)).into();
        assert_eq!(elmore(&aoi, &notes, "A", Edge::Rise, &held).unwrap().resistance(), q(3, 4));
    }

    #[test]
    fn skewed_nand_resistance_doubles_on_the_halved_edge() {
        let notes = Technology::notes();
        let hi = Gate::size(&parse_function("!(A&B)").unwrap(), &Sizing { pn: int(2), skew: Skew::Hi, asym: None }).unwrap();
        assert_eq!(worst_resistance(&hi, &notes, "A", Edge::Fall).unwrap(), int(2));
        assert_eq!(worst_resistance(&hi, &notes, "A", Edge::Rise).unwrap(), int(1));
    }

    #[test]
    fn bridged_paths_solve_exactly() {
        // two equal branches of two unit resistors from Y to m, and one from m to the rail
        let one = Q::one();
        let nodes = ["Y", "n1", "n2", "m"];
        let edges = [(0, 1), (1, 3), (0, 2), (2, 3)];
        let mut matrix = vec![vec![Q::zero(); 4]; 4];
        for (a, b) in edges {
            matrix[a][a] += one;
            matrix[b][b] += one;
            matrix[a][b] -= one;
            matrix[b][a] -= one;
        }
        matrix[3][3] += one;
        let transfer = solve(matrix, vec![one, Q::zero(), Q::zero(), Q::zero()]).unwrap();
        assert_eq!(transfer, vec![int(2), q(3, 2), q(3, 2), int(1)], "{nodes:?}");
        assert!(solve(vec![vec![Q::zero()]], vec![one]).is_err());
    }

    #[test]
    fn input_count_at_its_limit() {
        let names: Vec<String> = (0..18).map(|i| format!("I{i}")).collect();
        let notes = Technology::notes();
        let seventeen = gate(&format!("!({})", names[..17].join("&")));
        assert_eq!(sensitising(&seventeen, "I0").unwrap().len(), 1);
        let eighteen = gate(&format!("!({})", names.join("&")));
        let error = format!("{:#}", worst(&eighteen, &notes, "I0", Edge::Fall).unwrap_err());
        assert!(error.contains("18 inputs"), "{error}");
    }

    #[test]
    fn unknown_or_idle_input_is_refused() {
        let notes = Technology::notes();
        let nand = gate("!(A&B)");
        let error = format!("{:#}", worst(&nand, &notes, "C", Edge::Fall).unwrap_err());
        assert!(error.contains("input C is not in the gate"), "{error}");
        let held: BTreeMap<String, bool> = [("B".to_string(), false)].into();
        let error = format!("{:#}", elmore(&nand, &notes, "A", Edge::Fall, &held).unwrap_err());
        assert!(error.contains("does not switch the output"), "{error}");
    }
}
