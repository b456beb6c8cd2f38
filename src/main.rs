mod bridge;
mod cell;
mod char;
mod compare;
mod datasheet;
mod draw;
mod effort;
mod elmore;
mod estimate;
mod files;
mod fit;
#[cfg(test)]
mod fixtures;
mod gate;
mod lef;
mod libcheck;
mod liberty;
mod ngspice;
mod order;
mod place;
mod tech;
mod template;
mod views;

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};

use bridge::run_bridge;
use cell::{Cell, Sizes};
use files::{read_json, today, write_atomic};
use place::Placement;
use tech::{nm_to_um, Devices, Rules};
use template::Template;

#[derive(Parser)]
#[command(name = "geslice", about = "Sizes, places and draws timing cells for IHP SG13G2")]
struct Args {
    /// project root holding cells/, tech/ and build/
    #[arg(long, default_value = ".")]
    root: PathBuf,
    /// folder for everything generated, relative to the root
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[command(subcommand)]
    command: Step,
}

#[derive(Subcommand)]
enum Step {
    /// size a cell from its source and the device constants
    Size { cell: String },
    /// place a sized cell
    Place { cell: String },
    /// draw a placed cell: GDS through the bridge, and LEF
    Draw { cell: String },
    /// write the schematic and the Verilog model
    Views {
        cell: String,
        /// write only the schematic, which needs no Liberty
        #[arg(long)]
        schematic: bool,
    },
    /// size, place and draw each cell, and write its schematic
    Build { cells: Vec<String> },
    /// characterise cells from their extracted netlists at the locked corners
    Char {
        cells: Vec<String>,
        /// a corner of signoff/geslice.limits.toml; all of them when left out
        #[arg(long)]
        corner: Vec<String>,
    },
    /// write the Liberty library of each corner from the characterised cells
    Lib { cells: Vec<String> },
    /// compare cells with their nearest kit cells at every corner: runs/compare.csv
    Compare { cells: Vec<String> },
    /// write doc/cells/CELL.rst and CELL.svg from the Liberty of every corner and the kit comparison
    Datasheet { cell: String },
    /// print the row template derived from the rules
    Template,
    /// check a Liberty file against the cell sources
    Libcheck {
        #[command(subcommand)]
        check: Libcheck,
    },
    /// fit the device constants with ngspice and write tech/devices.toml
    Devices,
    /// logical effort and parasitic delay of each input of a gate such as "!(A&B)"
    Effort {
        function: String,
        #[command(flatten)]
        gate: GateOptions,
        #[command(flatten)]
        tech: TechOptions,
    },
    /// path effort and least delay of one of the notes' paths
    Path {
        /// the path: mux
        path: String,
        /// nand or compound
        #[arg(long)]
        design: String,
        /// input capacitance of the path
        #[arg(long, default_value = "16")]
        cin: String,
        /// load capacitance of the path
        #[arg(long, default_value = "160")]
        load: String,
        #[command(flatten)]
        tech: TechOptions,
    },
    /// Elmore delay of a gate with one input arriving last, and its order penalty
    Elmore {
        function: String,
        /// the input that arrives last
        #[arg(long)]
        last: String,
        #[command(flatten)]
        gate: GateOptions,
        #[command(flatten)]
        tech: TechOptions,
    },
}

#[derive(Subcommand)]
enum Libcheck {
    /// every HI-skew cell rises and every LO-skew cell falls faster, at every table entry
    Skew {
        /// Liberty file, relative to the root
        lib: PathBuf,
    },
}

#[derive(clap::Args)]
struct GateOptions {
    /// hi halves the nMOS network, lo the pMOS network
    #[arg(long, value_parser = ["hi", "lo"])]
    skew: Option<String>,
    /// downsized critical input and its width, such as A=4/3
    #[arg(long)]
    asym: Option<String>,
    /// P/N width ratio of the unit inverter (default: the process's equal-delay ratio)
    #[arg(long)]
    pn: Option<String>,
    /// inputs from the earliest to the latest, such as B,A; the latest goes next to the output
    #[arg(long)]
    arrival: Option<String>,
}

impl GateOptions {
    fn options(&self) -> estimate::Options {
        let skew = match self.skew.as_deref() {
            Some("hi") => cell::Skew::Hi,
            Some("lo") => cell::Skew::Lo,
            _ => cell::Skew::None,
        };
        estimate::Options { skew, asym: self.asym.clone(), pn: self.pn.clone(), arrival: self.arrival.clone() }
    }
}

#[derive(clap::Args)]
struct TechOptions {
    /// print the figures of a fitted process beside the notes': sg13g2
    #[arg(long)]
    tech: Option<String>,
    /// process of the fit
    #[arg(long, default_value = "tt")]
    process: String,
    /// temperature of the fit in C
    #[arg(long, default_value_t = 27.0, allow_negative_numbers = true)]
    temp: f64,
}

struct Project {
    root: PathBuf,
    build: PathBuf,
    rules: Rules,
    template: Template,
}

impl Project {
    fn open(root: &Path, build: &Path) -> Result<Project> {
        let rules = Rules::load(&root.join("tech/rules.toml"))?;
        let template = Template::derive(&rules).context("deriving the row template from tech/rules.toml")?;
        Ok(Project { root: root.to_path_buf(), build: build.to_path_buf(), rules, template })
    }

    fn build(&self, path: &str) -> PathBuf {
        self.root.join(&self.build).join(path)
    }

    fn cell(&self, name: &str) -> Result<Cell> {
        Cell::find(&self.root, name)
    }

    fn size(&self, cell: &Cell) -> Result<()> {
        let devices = Devices::load(&self.root.join("tech/devices.toml"))?;
        let sizes = cell.size(&devices, &self.template, &self.rules)?;
        write_atomic(&self.build(&format!("{}/sizes.json", cell.name)), &serde_json::to_string_pretty(&sizes)?)
    }

    fn sizes(&self, cell: &Cell) -> Result<Sizes> {
        read_json(&self.build(&format!("{}/sizes.json", cell.name)), "geslice size")
    }

    fn place(&self, cell: &Cell) -> Result<()> {
        let sizes = self.sizes(cell)?;
        let request = place::request(cell, &sizes, &self.template, &self.rules)?;
        let reply = run_bridge(&self.root, "bridge/place.py", &request).with_context(|| format!("{}: placing", cell.name))?;
        let placement = place::read_reply(cell, &sizes, &reply)?;
        for line in place::report(&placement) {
            println!("{}: {line}", cell.name);
        }

        // Draw the placement once, so that a reply whose Metal1 breaks M1.b, M1.d or the outline is never written.
        draw::draw(cell, &sizes, &placement, &self.template, &self.rules)?;
        write_atomic(
            &self.build(&format!("{}/placement.json", cell.name)),
            &serde_json::to_string_pretty(&placement)?,
        )
    }

    fn draw(&self, cell: &Cell) -> Result<()> {
        let sizes = self.sizes(cell)?;
        let placement: Placement =
            read_json(&self.build(&format!("{}/placement.json", cell.name)), "geslice place")?;
        let drawing = draw::draw(cell, &sizes, &placement, &self.template, &self.rules)?;
        let lef = lef::write_lef(cell, &sizes, &drawing, &self.rules, "geslice draw")?;

        let gds = self.build.join(format!("gds/{}.gds", cell.name)).display().to_string();
        let request = draw::gds_request(&drawing, &gds, &self.rules)?;
        run_bridge(&self.root, "bridge/gds.py", &request)
            .with_context(|| format!("{}: writing {gds}", cell.name))?;
        write_atomic(&self.build(&format!("lef/{}.lef", cell.name)), &lef)
    }

    fn schematic(&self, cell: &Cell) -> Result<()> {
        let sizes = self.sizes(cell)?;
        write_atomic(&self.build(&format!("spice/{}.spice", cell.name)), &views::write_spice(cell, &sizes, "geslice views"))
    }

    /// The locked corners, or those named.
    fn corners(&self, names: &[String]) -> Result<Vec<char::Corner>> {
        let all = char::corners(&self.root)?;
        if names.is_empty() {
            return Ok(all);
        }
        names
            .iter()
            .map(|name| {
                all.iter().find(|corner| corner.name == *name).cloned().with_context(|| {
                    let known: Vec<&str> = all.iter().map(|corner| corner.name.as_str()).collect();
                    format!("--corner {name} is not a corner of signoff/geslice.limits.toml ({})", known.join(", "))
                })
            })
            .collect()
    }

    fn library(&self, names: &[String]) -> Result<()> {
        let cells: Vec<Cell> = names.iter().map(|name| self.cell(name)).collect::<Result<_>>()?;
        let mut areas = Vec::new();
        for cell in &cells {
            let path = self.build(&format!("lef/{}.lef", cell.name));
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("cannot read {} (run geslice draw {})", path.display(), cell.name))?;
            let (width, height) = liberty::lef_size(&text).with_context(|| format!("in {}", path.display()))?;
            areas.push(width * height);
        }
        for corner in self.corners(&[])? {
            let results: Vec<char::CellResult> = cells
                .iter()
                .map(|cell| char::load(&self.root, &self.build, &cell.name, &corner.name))
                .collect::<Result<_>>()?;
            let entries: Vec<liberty::LibraryCell> = cells
                .iter()
                .zip(&areas)
                .zip(&results)
                .map(|((cell, &area_um2), result)| liberty::LibraryCell { cell, area_um2, result })
                .collect();
            let text = liberty::write_library(&corner, &entries, "geslice lib")?;
            write_atomic(&self.build(&format!("lib/{0}/geslice_{0}.lib", corner.name)), &text)?;
        }
        Ok(())
    }

    fn views(&self, cell: &Cell) -> Result<()> {
        let sizes = self.sizes(cell)?;
        let library = libcheck::Library::load(&self.build(views::TYPICAL_LIBERTY)).with_context(|| {
            format!("{}: the Verilog model takes its delays from the typical Liberty (--schematic writes the schematic alone)", cell.name)
        })?;
        let spice = views::write_spice(cell, &sizes, "geslice views");
        let verilog = views::write_verilog(cell, &library, "geslice views")?;
        write_atomic(&self.build(&format!("spice/{}.spice", cell.name)), &spice)?;
        write_atomic(&self.build(&format!("verilog/{}.v", cell.name)), &verilog)
    }
}

/// The fitted SG13G2 process that --tech names, with the unit inverter's nMOS as width unit.
fn fitted_technology(root: &Path, options: &TechOptions) -> Result<Option<gate::Technology>> {
    match options.tech.as_deref() {
        None => Ok(None),
        Some("sg13g2") => {
            let path = root.join("tech/devices.toml");
            let devices = Devices::load(&path)?;
            let fit = devices.at(&options.process, options.temp)?;
            let rules = Rules::load(&root.join("tech/rules.toml"))?;
            let template = Template::derive(&rules).context("deriving the row template from tech/rules.toml")?;
            let technology = gate::Technology::from_fit(fit, template.pmos_band.len())
                .with_context(|| format!("in device constants {}", path.display()))?;
            Ok(Some(technology))
        }
        Some(other) => bail!("--tech {other:?} is not a fitted process; the estimator knows sg13g2"),
    }
}

fn run(args: Args) -> Result<()> {
    let root = args.root;
    match &args.command {
        Step::Devices => {
            let text = fit::fit_devices(&root, &args.build)?;
            return write_atomic(&root.join("tech/devices.toml"), &text);
        }
        Step::Effort { function, gate, tech } => {
            let fitted = fitted_technology(&root, tech)?;
            print!("{}", estimate::effort_table(function, &gate.options(), fitted.as_ref())?);
            return Ok(());
        }
        Step::Path { path, design, cin, load, tech } => {
            let fitted = fitted_technology(&root, tech)?;
            print!("{}", estimate::path_table(path, design, cin, load, fitted.as_ref())?);
            return Ok(());
        }
        Step::Elmore { function, last, gate, tech } => {
            let fitted = fitted_technology(&root, tech)?;
            print!("{}", estimate::elmore_table(function, last, &gate.options(), fitted.as_ref())?);
            return Ok(());
        }
        Step::Libcheck { check: Libcheck::Skew { lib } } => {
            let library = libcheck::Library::load(&root.join(lib))?;
            println!("{}", libcheck::check_skew(&library, &libcheck::cell_sources(&root)?)?);
            return Ok(());
        }
        _ => {}
    }
    let project = Project::open(&root, &args.build)?;
    match args.command {
        Step::Size { cell } => project.size(&project.cell(&cell)?),
        Step::Place { cell } => project.place(&project.cell(&cell)?),
        Step::Draw { cell } => project.draw(&project.cell(&cell)?),
        Step::Views { cell, schematic: true } => project.schematic(&project.cell(&cell)?),
        Step::Views { cell, schematic: false } => project.views(&project.cell(&cell)?),
        Step::Build { cells } => {
            if cells.is_empty() {
                bail!("geslice build needs at least one cell");
            }
            for name in cells {
                let cell = project.cell(&name)?;
                project.size(&cell)?;
                project.place(&cell)?;
                project.draw(&cell)?;
                project.schematic(&cell)?;
            }
            Ok(())
        }
        Step::Char { cells, corner } => {
            if cells.is_empty() {
                bail!("geslice char needs at least one cell");
            }
            let cells: Vec<Cell> = cells.iter().map(|name| project.cell(name)).collect::<Result<_>>()?;
            let corners = project.corners(&corner)?;
            char::characterise(&project.root, &project.build, &cells, &corners)
        }
        Step::Compare { cells } => {
            if cells.is_empty() {
                bail!("geslice compare needs at least one cell");
            }
            let cells: Vec<Cell> = cells.iter().map(|name| project.cell(name)).collect::<Result<_>>()?;
            compare::compare(&project.root, &project.build, &cells, &project.corners(&[])?, &today()?)
        }
        Step::Lib { cells } => {
            if cells.is_empty() {
                bail!("geslice lib needs at least one cell");
            }
            project.library(&cells)
        }
        Step::Datasheet { cell } => {
            let cell = project.cell(&cell)?;
            let sources = datasheet::Sources::project(&root, &args.build, &cell.name, project.corners(&[])?);
            let sheet = datasheet::datasheet(&cell, &sources, &datasheet::Site::of(&project.template))?;
            write_atomic(&root.join(format!("doc/cells/{}.rst", cell.name)), &sheet.rst)?;
            write_atomic(&root.join(format!("doc/cells/{}.svg", cell.name)), &sheet.svg)
        }
        Step::Template => {
            let t = &project.template;
            let span = |s: template::Span| format!("{} to {} um", nm_to_um(s.lo), nm_to_um(s.hi));
            println!("row height           {} um", nm_to_um(t.height));
            println!("cell width step      {} um", nm_to_um(t.pitch_x));
            println!("rails                {} um wide", nm_to_um(2 * t.rail_half));
            println!("substrate tie        {}", span(t.substrate_tie));
            println!("substrate tie pSD    {}", span(t.substrate_tie_psd));
            println!("NWell tie            {}", span(t.nwell_tie));
            println!("nMOS gate band       {}", span(t.nmos_band));
            println!("NWell                {}", span(t.nwell));
            println!("pSD over pMOS        {}", span(t.pmos_psd));
            println!("pMOS gate band       {}", span(t.pmos_band));
            let tracks: Vec<_> = t.tracks_y.iter().map(|y| nm_to_um(*y)).collect();
            println!("Metal1 tracks        {} um", tracks.join(", "));
            println!("bit pitch            {} um", nm_to_um(t.bit_pitch));

            let rules = &project.rules;
            println!("\nsite: {}", rules.site.source);
            println!("tracks and rails: {}", rules.routing.source);
            for rule in rules.rules() {
                println!("{:8} {:>6} um  {}, section {} ({})", rule.name, rule.value, rules.document, rule.section, rule.text);
            }
            Ok(())
        }
        Step::Devices | Step::Effort { .. } | Step::Path { .. } | Step::Elmore { .. } | Step::Libcheck { .. } => unreachable!(),
    }
}

fn main() {
    if let Err(error) = run(Args::parse()) {
        eprintln!("geslice: {error:#}");
        std::process::exit(1);
    }
}
