use crate::tech::{Devices, Rules};
use crate::template::Template;

pub fn project() -> (Rules, Template, Devices) {
    let rules = Rules::parse(include_str!("../tech/rules.toml")).unwrap();
    let template = Template::derive(&rules).unwrap();
    let devices = Devices::parse(include_str!("../tests/cases/devices.toml"), "tests/cases/devices.toml").unwrap();
    (rules, template, devices)
}

/// The NAND's source turned into a compound gate, Y = !((C|B)&A|D), written in another order.
pub fn compound_gate() -> String {
    include_str!("../cells/gs_nand2rst_1.toml")
        .split("\n[[widen]]")
        .next()
        .unwrap_or_default()
        .replace("function = \"!(A&RESET_B)\"", "function = \"!((C|B)&A|D)\"")
        .replace("inputs = [\"A\", \"RESET_B\"]", "inputs = [\"A\", \"B\", \"C\", \"D\"]")
        .replace("pull_down = \"RESET_B&A\"", "pull_down = \"D|A&(B|C)\"")
        .replace("arrival = [\"RESET_B\", \"A\"]\n", "")
        .replace("kit_pins = { RESET_B = \"B\" }\n", "")
        .replace("asym = \"A=3/2\"\n", "")
}

pub const CELLS: [&str; 3] = [
    include_str!("../cells/gs_invhs_1.toml"),
    include_str!("../cells/gs_invls_1.toml"),
    include_str!("../tests/cases/gs_tmplinv_1.toml"),
];
