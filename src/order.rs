use anyhow::{bail, Result};

use crate::gate::Network;

/// Orders every stack by arrival: in each series stack of the pull-down the factor holding the
/// latest input goes next to the output, and the pull-up, whose stacks are the pull-down's
/// parallel groups taken from the supply, gets its latest factor last, also next to the output.
/// `arrival` lists the inputs from the earliest to the latest.
pub fn order(network: &Network, arrival: &[String]) -> Result<Network> {
    let inputs = network.inputs();
    for name in arrival {
        if !inputs.contains(name) {
            bail!("arrival order names {name}, which is not an input of {network}");
        }
    }
    for name in &inputs {
        if arrival.iter().filter(|other| *other == name).count() != 1 {
            bail!("arrival order must name input {name} once, as it names every input of {network}");
        }
    }
    let rank = |name: &str| arrival.iter().position(|other| other == name).unwrap_or(0);
    Ok(sorted(network, &rank))
}

fn latest(network: &Network, rank: &dyn Fn(&str) -> usize) -> usize {
    network.inputs().iter().map(|name| rank(name)).max().unwrap_or(0)
}

fn sorted(network: &Network, rank: &dyn Fn(&str) -> usize) -> Network {
    match network {
        Network::Input(name) => Network::Input(name.clone()),
        Network::Series(items) => {
            let mut items: Vec<Network> = items.iter().map(|item| sorted(item, rank)).collect();
            items.sort_by_key(|item| std::cmp::Reverse(latest(item, rank)));
            Network::Series(items)
        }
        Network::Parallel(items) => {
            let mut items: Vec<Network> = items.iter().map(|item| sorted(item, rank)).collect();
            items.sort_by_key(|item| latest(item, rank));
            Network::Parallel(items)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gate::Kind;
    use crate::gate::{int, Gate, Sizing, OUTPUT};

    fn arrival(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    fn inner(network: &Network, kind: Kind) -> Vec<String> {
        let gate = Gate::size(network, &Sizing::unskewed(int(2))).unwrap();
        let mut names: Vec<String> = gate
            .transistors
            .iter()
            .filter(|t| t.kind == kind && (t.top == OUTPUT || t.bottom == OUTPUT))
            .map(|t| t.input.clone())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn latest_input_goes_next_to_the_output_in_either_order() {
        let nand = Network::parse("A&B").unwrap();
        assert_eq!(order(&nand, &arrival(&["A", "B"])).unwrap().to_string(), "B&A");
        assert_eq!(order(&nand, &arrival(&["B", "A"])).unwrap().to_string(), "A&B");
        assert_eq!(inner(&order(&nand, &arrival(&["B", "A"])).unwrap(), Kind::Nmos), vec!["A"]);
        assert_eq!(inner(&order(&nand, &arrival(&["A", "B"])).unwrap(), Kind::Nmos), vec!["B"]);

        let nor = Network::parse("A|B").unwrap();
        assert_eq!(inner(&order(&nor, &arrival(&["A", "B"])).unwrap(), Kind::Pmos), vec!["B"]);
        assert_eq!(inner(&order(&nor, &arrival(&["B", "A"])).unwrap(), Kind::Pmos), vec!["A"]);
    }

    #[test]
    fn compound_stacks_are_ordered_by_their_latest_input() {
        let aoi = Network::parse("A&(B|C)|D&E").unwrap();
        let ordered = order(&aoi, &arrival(&["A", "D", "B", "E", "C"])).unwrap();
        assert_eq!(ordered.to_string(), "E&D|(B|C)&A");
        assert_eq!(inner(&ordered, Kind::Nmos), vec!["B", "C", "E"]);
        assert_eq!(inner(&ordered, Kind::Pmos), vec!["A", "C"]);
    }

    #[test]
    fn arrival_must_name_every_input_once() {
        let nand = Network::parse("A&B").unwrap();
        assert!(format!("{:#}", order(&nand, &arrival(&["A"])).unwrap_err()).contains("input B once"));
        assert!(format!("{:#}", order(&nand, &arrival(&["A", "B", "C"])).unwrap_err()).contains("names C"));
        assert!(order(&nand, &arrival(&["A", "A", "B"])).is_err());
    }
}
