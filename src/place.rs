use std::collections::BTreeMap;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::cell::{Cell, Kind, Sizes};
use crate::tech::{Nm, Rules};
use crate::template::{contact_column, round_up, Span, Template};

/// z3's seed and resource limit: a count of solver steps, so a run places the same on any machine.
pub const SEED: u32 = 1;
pub const RLIMIT: u64 = 2_000_000_000;

/// x positions shared by the placement request and the drawing. Gate columns sit at one pitch, with
/// a diffusion station (a contact column) between neighbours; station j and vertical track j + 1
/// lie close enough to form one lane of the model.
#[derive(Debug, Clone)]
pub struct Grid {
    pub first_station: Nm,
    pub pitch: Nm,
    pub activ_half: Nm,
    pub step_in: Nm,
    pub gate_offset: Nm,
    pub gate_length: Nm,
    pub strap_half: Nm,
    pub wire_half: Nm,
    pub contact_end: Nm,
    pub gate_row: usize,
    pub gate_contact: Span,
    pub gate_pad: Span,
    pub edge_room: Nm,
    pub min_finger: Nm,
    pub via_half: Nm,
    /// Metal1 around a Via1: endcap across the track, side enclosure along it
    pub via_landing: (Nm, Nm),
    pub metal2_half: Nm,
    pub metal2_end: Nm,
    /// GatPoly around a gate contact, across the column
    pub pad_half: Nm,
    /// M1.d in nm2
    pub metal1_area: Nm,
}

impl Grid {
    pub fn derive(template: &Template, rules: &Rules) -> Result<Grid> {
        let cont = rules.nm("Cnt.a")?;
        let to_gate = rules.nm("Cnt.f")?;
        let in_activ = rules.nm("Cnt.c")?;
        let gate_length = template.gate_length;
        let gate_offset = cont / 2 + to_gate;
        let pitch = 2 * gate_offset + gate_length;
        let activ_half = cont / 2 + in_activ;

        // A diffusion at either end keeps half of Act.b to the cell edge, and a pMOS one also keeps
        // pSD.c inside the pSD, which ends pSD.c1 past the edge.
        let edge_room = (rules.nm("Act.b")? / 2).max(rules.nm("pSD.c")? - template.psd_overhang);

        // the first station is the source contact of the one-column inverter, left of track 2
        let first_station = 2 * template.pitch_x - gate_offset - gate_length - gate_offset;
        if first_station - activ_half < edge_room {
            bail!("the first diffusion comes within half of Act.b, or pSD.c of the pSD, of the cell edge");
        }
        if gate_offset + gate_offset - rules.nm("Gat.d")? < rules.nm("Act.c")? {
            bail!("the diffusion beyond a gate is shorter than Act.c");
        }
        if pitch - 2 * activ_half < rules.nm("Act.b")? {
            bail!("an empty column leaves less than Act.b between diffusions");
        }

        // gate contacts sit on the middle horizontal track, between the bands
        let gate_row = template.tracks_y.len() / 2 - 1;
        let y = template.tracks_y[gate_row];
        let gate_contact = Span { lo: y - cont / 2, hi: y + cont / 2 };
        let enclosure = rules.nm("Cnt.d")?;
        let gate_pad = Span { lo: gate_contact.lo - enclosure, hi: gate_contact.hi + enclosure };
        let to_activ = rules.nm("Cnt.e")?;
        if gate_contact.lo - template.nmos_band.hi < to_activ || template.pmos_band.lo - gate_contact.hi < to_activ {
            bail!("the gate contact row comes within Cnt.e of a device band");
        }
        if gate_pad.lo - template.nmos_band.hi < rules.nm("Gat.d")? || template.pmos_band.lo - gate_pad.hi < rules.nm("Gat.d")? {
            bail!("the gate contact pad comes within Gat.d of a device band");
        }
        let wire_half = um_to_half(rules.routing.metal1_wire_um);
        if template.tracks_y[gate_row + 1] - template.via_room - (gate_contact.hi) < rules.nm("M1.b")? {
            bail!("a pin on the row above the gate contacts comes within M1.b of them");
        }

        // Metal2 runs cover at least one row pitch, and the width meets Mn.d on the shortest
        let via_half = rules.nm("V1.a")? / 2;
        let metal2_end = via_half + rules.nm("Mn.c1")?;
        let shortest = template.tracks_y[1] - template.tracks_y[0] + 2 * metal2_end;
        let area = (rules.value("Mn.d")? * 1.0e6).round() as Nm;
        let metal2_width = round_up((area + shortest - 1) / shortest, 2 * rules.grid)
            .max(rules.nm("Mn.a")?)
            .max(2 * (via_half + rules.nm("Mn.c")?));

        Ok(Grid {
            first_station,
            pitch,
            activ_half,
            // a taller diffusion steps in beside a shorter neighbour's gate to keep Gat.d
            step_in: gate_offset - rules.nm("Gat.d")?,
            gate_offset,
            gate_length,
            strap_half: cont / 2 + 20,
            wire_half,
            contact_end: cont / 2 + rules.nm("M1.c1")?,
            gate_row,
            gate_contact,
            gate_pad,
            edge_room,
            min_finger: cont + 2 * in_activ,
            via_half,
            via_landing: (via_half + rules.nm("V1.c1")?, via_half + rules.nm("V1.c")?),
            metal2_half: metal2_width / 2,
            metal2_end,
            pad_half: cont / 2 + enclosure,
            metal1_area: (rules.value("M1.d")? * 1.0e6).round() as Nm,
        })
    }

    pub fn station(&self, j: usize) -> Nm {
        self.first_station + self.pitch * j as Nm
    }

    pub fn track(&self, lane: usize, template: &Template) -> Nm {
        template.pitch_x * (lane as Nm + 1)
    }

    pub fn gate(&self, column: usize) -> Span {
        let lo = self.station(column) + self.gate_offset;
        Span { lo, hi: lo + self.gate_length }
    }

    /// Cell width in tracks for a number of gate columns.
    pub fn width_tracks(&self, columns: usize, template: &Template) -> Nm {
        let right = self.station(columns) + self.activ_half + self.edge_room;
        (round_up(right, template.pitch_x) / template.pitch_x).max(columns as Nm + 2)
    }

    /// Diffusion of a finger of this height, against its band's outer edge.
    pub fn activ(&self, kind: Kind, height: Nm, template: &Template) -> Span {
        match kind {
            Kind::Nmos => Span { lo: template.nmos_band.lo, hi: template.nmos_band.lo + height },
            Kind::Pmos => Span { lo: template.pmos_band.hi - height, hi: template.pmos_band.hi },
        }
    }

    pub fn band_rows(&self, kind: Kind, template: &Template) -> Vec<usize> {
        let rows = template.tracks_y.len();
        match kind {
            Kind::Nmos => (0..self.gate_row).collect(),
            Kind::Pmos => (self.gate_row + 1..rows).collect(),
        }
    }

    /// Contacts a supply strap keeps when it reaches `reach`: those clear of a pin on the next row.
    pub fn kept(&self, kind: Kind, height: Nm, reach: usize, template: &Template, rules: &Rules) -> Result<Vec<Span>> {
        let contacts = contact_column(self.activ(kind, height, template), rules)?;
        let clearance = rules.nm("M1.c1")? + rules.nm("M1.b")? + template.via_room;
        let rows = &template.tracks_y;
        Ok(contacts
            .into_iter()
            .filter(|c| match kind {
                Kind::Nmos => reach + 1 >= rows.len() || c.hi + clearance <= rows[reach + 1],
                Kind::Pmos => reach == 0 || c.lo - clearance >= rows[reach - 1],
            })
            .collect())
    }

    /// Band rows where a pin would come within M1.b of a strap.
    pub fn rows_near(&self, kind: Kind, strap: Span, template: &Template, rules: &Rules) -> Result<Vec<usize>> {
        let space = rules.nm("M1.b")?;
        Ok(self
            .band_rows(kind, template)
            .into_iter()
            .filter(|row| {
                let y = template.tracks_y[*row];
                strap.lo < y + template.via_room + space && strap.hi > y - template.via_room - space
            })
            .collect())
    }

    /// The straps a signal station of this height may take: each over a run of neighbouring
    /// contacts, every contact first, with the rows it blocks. A strap over fewer contacts leaves
    /// rows free for other nets' trunks.
    pub fn signal_straps(&self, kind: Kind, height: Nm, template: &Template, rules: &Rules) -> Result<Vec<SignalStrap>> {
        let contacts = contact_column(self.activ(kind, height, template), rules)?;
        let end = rules.nm("M1.c1")?;
        let count = contacts.len();
        let mut straps = Vec::new();
        for kept in (1..=count).rev() {
            for first in 0..=count - kept {
                let last = first + kept - 1;
                let strap = Span { lo: contacts[first].lo - end, hi: contacts[last].hi + end };
                let rows = self.rows_near(kind, strap, template, rules)?;
                if rows.is_empty() {
                    bail!("a strap over contacts {first} to {last} of a {height} nm {kind:?} diffusion blocks no row");
                }
                straps.push(SignalStrap { contacts: [first, last], rows, strap: [strap.lo, strap.hi] });
            }
        }
        Ok(straps)
    }
}

/// A signal station's strap over a run of its contacts, first and last counted upwards, with the
/// band rows it blocks and its y span.
#[derive(Debug, Clone, PartialEq, Eq, Serialize)]
pub struct SignalStrap {
    pub contacts: [usize; 2],
    pub rows: Vec<usize>,
    pub strap: [Nm; 2],
}

fn um_to_half(value: f64) -> Nm {
    crate::tech::um_to_nm(value) / 2
}

/// One finger of a device: its gate column, orientation (unflipped has the source on the left) and width.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Finger {
    pub device: String,
    pub index: u32,
    pub column: usize,
    pub flip: bool,
    pub w: Nm,
}

/// The diffusion between two gate columns in one row, with the net it carries.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Station {
    pub kind: Kind,
    pub lane: usize,
    pub net: String,
    pub contacted: bool,
    /// the last band row a supply strap covers
    pub reach: Option<usize>,
    /// the strap reaches its trunk through Metal2 on the lane's track
    pub metal2: bool,
    /// the first and last contact that a signal strap keeps, counted upwards
    pub contacts: Option<[usize; 2]>,
}

/// A net's horizontal Metal1 segment on one track row, over a run of lanes.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Trunk {
    pub net: String,
    pub row: usize,
    pub lanes: [usize; 2],
    /// the span of its net's features on its row, in nm
    pub x: [Nm; 2],
}

/// An input's gate contact on the gate row: on a lane's track, or on the middle of a gate column.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GateContact {
    pub net: String,
    pub on_column: bool,
    pub position: usize,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub net: String,
    pub lane: usize,
    pub rows: [usize; 2],
    /// on the station strap of its lane, where the lane's track is too near another feature
    pub on_strap: bool,
    pub x: [Nm; 2],
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Objective {
    pub width_tracks: Nm,
    pub off_track: u32,
    pub metal2: u32,
    /// contacts that signal straps leave out so that another net's trunk can pass
    pub dropped_contacts: u32,
    pub wire: u32,
    pub contacts: u32,
}

/// A placed stage of a cell of several stages: its gate columns in the cell, and its time.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageSpan {
    pub name: String,
    pub columns: [usize; 2],
    pub milliseconds: u64,
    /// z3's resource count for the stage's placement
    pub steps: u64,
}

/// A Metal1 rectangle of the joining model, in nm.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    pub net: String,
    pub rect: [Nm; 4],
}

/// A Metal2 run of the joining model on a lane's track, between landings on two rows.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct JoinRun {
    pub net: String,
    pub lane: usize,
    pub rows: [usize; 2],
}

/// A vertical piece of a net that reaches or passes the gate row.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Piece {
    pub by: String,
    pub lane: usize,
    pub rows: [usize; 2],
}

/// A net with metal in both bands, and how it crosses between them.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Crossing {
    pub net: String,
    pub pieces: Vec<Piece>,
}

/// The joining model's time and the nets it joined.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Joining {
    pub milliseconds: u64,
    pub steps: u64,
    pub nets: Vec<String>,
    pub crossings: Vec<Crossing>,
}

/// What `geslice place` writes to `build/CELL/placement.json`, as `bridge/place.py` returns it. A cell
/// of several stages also has its stages, the terminals of nets its stages share and the joining's metal.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Placement {
    pub cell: String,
    pub width_tracks: Nm,
    pub columns: usize,
    pub fingers: Vec<Finger>,
    pub stations: Vec<Station>,
    pub trunks: Vec<Trunk>,
    pub gate_contacts: Vec<GateContact>,
    pub pins: Vec<Pin>,
    pub objective: Objective,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub stages: Vec<StageSpan>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub terminals: Vec<Pin>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub wires: Vec<Wire>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub runs: Vec<JoinRun>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub joining: Option<Joining>,
}

impl Placement {
    /// The columns of the stage that holds a gate contact, or every column of a one-stage cell.
    pub fn stage_columns(&self, contact: &GateContact) -> [usize; 2] {
        let inside = |span: &[usize; 2]| {
            if contact.on_column {
                span[0] <= contact.position && contact.position <= span[1]
            } else {
                span[0] < contact.position && contact.position <= span[1]
            }
        };
        self.stages.iter().map(|stage| stage.columns).find(inside).unwrap_or([0, self.columns.saturating_sub(1)])
    }
}

#[derive(Serialize)]
struct DeviceRequest {
    name: String,
    kind: Kind,
    gate: String,
    drain: String,
    source: String,
    options: Vec<Vec<Nm>>,
}

#[derive(Serialize)]
struct HeightEntry {
    kept: BTreeMap<String, usize>,
    straps: Vec<SignalStrap>,
}

/// x of every vertical Metal1 feature and the rules between them, for the model's exact geometry.
#[derive(Serialize)]
struct Geometry {
    site: Nm,
    stations: Vec<Nm>,
    tracks: Vec<Nm>,
    gates: Vec<[Nm; 2]>,
    rows: Vec<Nm>,
    strap_half: Nm,
    pin_half: Nm,
    contact_half: Nm,
    landing: [Nm; 2],
    pad_half: Nm,
    space: Nm,
    poly_space: Nm,
    area: Nm,
    edge: Nm,
    #[serde(skip_serializing_if = "Option::is_none")]
    wire_half: Option<Nm>,
}

/// A stage of the request: its devices and the columns it may take.
#[derive(Serialize)]
struct StageRequest {
    name: String,
    output: String,
    devices: Vec<String>,
    columns: usize,
}

#[derive(Serialize)]
struct Request {
    cell: String,
    seed: u32,
    rlimit: u64,
    rows: usize,
    gate_row: usize,
    band_rows: BTreeMap<&'static str, Vec<usize>>,
    supplies: BTreeMap<&'static str, &'static str>,
    inputs: Vec<String>,
    output: String,
    columns: usize,
    width_tracks: Vec<Nm>,
    devices: Vec<DeviceRequest>,
    heights: BTreeMap<&'static str, BTreeMap<String, HeightEntry>>,
    geometry: Geometry,
    #[serde(skip_serializing_if = "Option::is_none")]
    stages: Option<Vec<StageRequest>>,
}

fn kind_key(kind: Kind) -> &'static str {
    match kind {
        Kind::Nmos => "nmos",
        Kind::Pmos => "pmos",
    }
}

/// A width split into fingers on the grid, the wider fingers first.
pub fn split(width: Nm, fingers: Nm, grid: Nm) -> Vec<Nm> {
    let base = width / fingers / grid * grid;
    let extra = (width - base * fingers) / grid;
    (0..fingers).map(|i| if i < extra { base + grid } else { base }).collect()
}

fn most_finger(kind: Kind, template: &Template) -> Nm {
    match kind {
        Kind::Nmos => template.nmos_band.len(),
        Kind::Pmos => template.pmos_band.len(),
    }
}

/// The JSON request that `bridge/place.py` turns into a placement, for a cell of one or several stages.
pub fn request(cell: &Cell, sizes: &Sizes, template: &Template, rules: &Rules) -> Result<String> {
    let grid = Grid::derive(template, rules)?;
    let mut devices = Vec::new();
    let mut heights: BTreeMap<&'static str, BTreeMap<String, HeightEntry>> = BTreeMap::new();
    let mut most = [0usize, 0usize];
    // fingers of each gate net of each stage, in each row
    let mut stage_gates: BTreeMap<(String, String), [usize; 2]> = BTreeMap::new();
    for device in &sizes.devices {
        let widest = most_finger(device.kind, template);
        let fewest = (device.w + widest - 1) / widest;
        let mut options = Vec::new();
        for count in fewest..=fewest + 1 {
            let fingers = split(device.w, count, rules.grid);
            if fingers.iter().all(|w| *w >= grid.min_finger && *w <= widest) {
                options.push(fingers);
            }
        }
        if options.is_empty() {
            bail!(
                "{}: {} is {} nm wide, and no split into {} or {} fingers gives each a contact",
                cell.name, device.name, device.w, fewest, fewest + 1
            );
        }
        let index = if device.kind == Kind::Nmos { 0 } else { 1 };
        let fingers = options.iter().map(Vec::len).max().unwrap_or(0);
        most[index] += fingers;
        if let Some(stage) = &device.stage {
            stage_gates.entry((stage.clone(), device.gate.clone())).or_default()[index] += fingers;
        }
        for option in &options {
            for height in option {
                let table = heights.entry(kind_key(device.kind)).or_default();
                if table.contains_key(&height.to_string()) {
                    continue;
                }
                let mut kept = BTreeMap::new();
                for reach in grid.band_rows(device.kind, template) {
                    kept.insert(reach.to_string(), grid.kept(device.kind, *height, reach, template, rules)?.len());
                }
                let straps = grid.signal_straps(device.kind, *height, template, rules)?;
                table.insert(height.to_string(), HeightEntry { kept, straps });
            }
        }
        devices.push(DeviceRequest {
            name: device.name.clone(),
            kind: device.kind,
            gate: device.gate.clone(),
            drain: device.drain.clone(),
            source: device.source.clone(),
            options,
        });
    }
    for kind in ["nmos", "pmos"] {
        heights.entry(kind).or_default();
    }

    // room for every finger of the fuller row and two empty columns
    let mut columns = most[0].max(most[1]) + 2;
    let stages = if sizes.stages.is_empty() {
        None
    } else {
        let mut stages = Vec::new();
        for stage in &sizes.stages {
            // a column holds one gate net, so a stage may need the fuller row of each of its gate nets, and a
            // column more than a one-stage cell where it cannot share its first station
            let fingers: usize = stage_gates
                .iter()
                .filter(|((name, _), _)| *name == stage.name)
                .map(|(_, count)| count[0].max(count[1]))
                .sum();
            let devices: Vec<String> = sizes
                .devices
                .iter()
                .filter(|d| d.stage.as_deref() == Some(stage.name.as_str()))
                .map(|d| d.name.clone())
                .collect();
            if devices.is_empty() {
                bail!("{}: stage {} holds no device", cell.name, stage.name);
            }
            stages.push(StageRequest {
                name: stage.name.clone(),
                output: stage.output.clone(),
                devices,
                columns: fingers + 3,
            });
        }
        if let Some(device) = sizes.devices.iter().find(|d| d.stage.is_none()) {
            bail!("{}: device {} stands in no stage", cell.name, device.name);
        }
        columns = stages.iter().map(|stage| stage.columns).sum();
        Some(stages)
    };
    let request = Request {
        cell: cell.name.clone(),
        seed: SEED,
        rlimit: cell.rlimit.unwrap_or(RLIMIT),
        rows: template.tracks_y.len(),
        gate_row: grid.gate_row,
        band_rows: BTreeMap::from([
            ("nmos", grid.band_rows(Kind::Nmos, template)),
            ("pmos", grid.band_rows(Kind::Pmos, template)),
        ]),
        supplies: BTreeMap::from([("nmos", "VSS"), ("pmos", "VDD")]),
        inputs: cell.inputs.clone(),
        output: cell.output.clone(),
        columns,
        width_tracks: (1..=columns).map(|c| grid.width_tracks(c, template)).collect(),
        devices,
        heights,
        geometry: Geometry {
            site: template.pitch_x,
            stations: (0..=columns).map(|j| grid.station(j)).collect(),
            tracks: (0..=columns).map(|l| grid.track(l, template)).collect(),
            gates: (0..columns).map(|c| [grid.gate(c).lo, grid.gate(c).hi]).collect(),
            rows: template.tracks_y.clone(),
            strap_half: grid.strap_half,
            pin_half: template.pin_width / 2,
            contact_half: grid.contact_end,
            landing: [grid.via_landing.0, grid.via_landing.1],
            pad_half: grid.pad_half,
            space: rules.nm("M1.b")?,
            poly_space: rules.nm("Gat.b")?,
            area: grid.metal1_area,
            edge: rules.nm("M1.b")? / 2,
            wire_half: stages.as_ref().map(|_| grid.wire_half),
        },
        stages,
    };
    Ok(serde_json::to_string_pretty(&request)?)
}

/// Lines on the stages and the joining of a cell of several stages: times, step counts and crossings.
pub fn report(placement: &Placement) -> Vec<String> {
    let mut lines = Vec::new();
    for stage in &placement.stages {
        lines.push(format!(
            "stage {} on columns {} to {} placed in {:.1} s ({} steps)",
            stage.name, stage.columns[0], stage.columns[1], stage.milliseconds as f64 / 1000.0, stage.steps
        ));
    }
    if let Some(joining) = &placement.joining {
        lines.push(format!(
            "joining of {} in {:.1} s ({} steps)",
            joining.nets.join(", "), joining.milliseconds as f64 / 1000.0, joining.steps
        ));
        for crossing in &joining.crossings {
            let pieces: Vec<String> = crossing
                .pieces
                .iter()
                .map(|p| format!("{} on lane {} rows {} to {}", p.by, p.lane, p.rows[0], p.rows[1]))
                .collect();
            lines.push(format!("{} crosses the bands by {}", crossing.net, pieces.join(", ")));
        }
    }
    lines
}

/// Reads the bridge's reply and checks it against the sizes.
pub fn read_reply(cell: &Cell, sizes: &Sizes, text: &str) -> Result<Placement> {
    let placement: Placement =
        serde_json::from_str(text).with_context(|| format!("{}: malformed reply from bridge/place.py", cell.name))?;
    check(cell, sizes, &placement)?;
    Ok(placement)
}

/// A placement belongs to the cell and its sizes: every device's fingers add up to its width, and
/// no row holds two fingers in one column or a finger outside the columns.
pub fn check(cell: &Cell, sizes: &Sizes, placement: &Placement) -> Result<()> {
    if placement.cell != cell.name || sizes.cell != cell.name {
        bail!("{}: the placement or the sizes belong to another cell", cell.name);
    }
    for device in &sizes.devices {
        let total: Nm = placement.fingers.iter().filter(|f| f.device == device.name).map(|f| f.w).sum();
        if total != device.w {
            bail!("{}: the fingers of {} add up to {total} nm, not {} nm", cell.name, device.name, device.w);
        }
    }
    for finger in &placement.fingers {
        let device = sizes
            .devices
            .iter()
            .find(|d| d.name == finger.device)
            .with_context(|| format!("{}: the placement holds unknown device {}", cell.name, finger.device))?;
        let clash = placement.fingers.iter().filter(|other| {
            other.column == finger.column
                && sizes.devices.iter().any(|d| d.name == other.device && d.kind == device.kind)
        });
        if clash.count() != 1 || finger.column >= placement.columns {
            bail!("{}: column {} of the {:?} row is taken twice or lies outside the cell", cell.name, finger.column, device.kind);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixtures::project;

    #[test]
    fn stations_and_tracks_share_lanes() {
        let (rules, template, _) = project();
        let grid = Grid::derive(&template, &rules).unwrap();
        assert_eq!((grid.first_station, grid.pitch), (450, 510));
        assert_eq!(grid.gate(0), Span { lo: 640, hi: 770 });
        assert_eq!(grid.station(1), 960);
        assert_eq!(grid.track(1, &template), 960);
        assert_eq!(grid.gate_row, 2);
        assert_eq!(grid.gate_contact, Span { lo: 1600, hi: 1760 });
    }

    #[test]
    fn width_follows_a_count_of_columns() {
        // last station + 0.15 um of diffusion + half of Act.b, rounded up to the 0.48 um site
        let (rules, template, _) = project();
        let grid = Grid::derive(&template, &rules).unwrap();
        let widths: Vec<_> = (1..=5).map(|c| grid.width_tracks(c, &template)).collect();
        assert_eq!(widths, vec![3, 4, 5, 6, 7]);
    }

    #[test]
    fn width_keeps_psd_c_around_the_last_pmos_diffusion() {
        let (rules, template, _) = project();
        let grid = Grid::derive(&template, &rules).unwrap();
        let enclosure = |columns: usize, sites: Nm| {
            template.width(sites) + template.psd_overhang - (grid.station(columns) + grid.activ_half)
        };
        // seven columns end their diffusion at 4.17 um, and nine sites leave pSD.c (0.18 um) to the pSD
        assert_eq!(grid.width_tracks(7, &template), 9);
        assert_eq!(enclosure(7, 9), rules.nm("pSD.c").unwrap());
        // eight end at 4.68 um, where ten sites would leave 0.15 um, so the cell takes eleven
        assert_eq!(enclosure(8, 10), rules.nm("pSD.c").unwrap() - 30);
        assert_eq!(grid.width_tracks(8, &template), 11);
        assert!(enclosure(8, 11) >= rules.nm("pSD.c").unwrap());
    }

    #[test]
    fn supply_straps_keep_the_contacts_clear_of_the_next_row() {
        let (rules, template, _) = project();
        let grid = Grid::derive(&template, &rules).unwrap();
        // a full 0.96 um nMOS holds contacts at 0.71 to 0.87 and 1.05 to 1.21 um; a pin on row 1
        // reaches down to 1.115 um, which leaves room for contacts below 0.885 um
        let count = |kind, height, reach| grid.kept(kind, height, reach, &template, &rules).unwrap().len();
        assert_eq!(count(Kind::Nmos, 960, 1), 2);
        assert_eq!(count(Kind::Nmos, 960, 0), 1);
        assert_eq!(count(Kind::Pmos, 1240, 3), 3);
        assert_eq!(count(Kind::Pmos, 1240, 4), 2);
        assert_eq!(count(Kind::Pmos, 1240, 5), 1);
        let full = |kind, height| grid.signal_straps(kind, height, &template, &rules).unwrap()[0].rows.clone();
        assert_eq!(full(Kind::Nmos, 320), vec![0]);
        assert_eq!(full(Kind::Nmos, 960), vec![0, 1]);
        assert_eq!(full(Kind::Pmos, 620), vec![5]);
        assert_eq!(full(Kind::Pmos, 1240), vec![3, 4, 5]);
    }

    #[test]
    fn signal_straps_keep_runs_of_neighbouring_contacts_every_one_first() {
        let (rules, template, _) = project();
        let grid = Grid::derive(&template, &rules).unwrap();
        let straps = grid.signal_straps(Kind::Pmos, 1240, &template, &rules).unwrap();
        let runs: Vec<[usize; 2]> = straps.iter().map(|strap| strap.contacts).collect();
        assert_eq!(runs, [[0, 2], [0, 1], [1, 2], [0, 0], [1, 1], [2, 2]]);
        // the lowest contact alone leaves the two upper rows free, and the highest the lowest row
        let rows = |run: [usize; 2]| straps.iter().find(|strap| strap.contacts == run).unwrap().rows.clone();
        assert_eq!(rows([0, 2]), vec![3, 4, 5]);
        assert!(!rows([0, 0]).contains(&5));
        assert!(!rows([2, 2]).contains(&3));
        let one = grid.signal_straps(Kind::Nmos, 320, &template, &rules).unwrap();
        assert_eq!(one.len(), 1);
    }

    #[test]
    fn a_cell_of_stages_asks_for_each_stage_with_its_devices_and_columns() {
        let (rules, template, devices) = project();
        let cell = Cell::parse(include_str!("../tests/cases/gs_tmpand2_1.toml")).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let asked: serde_json::Value = serde_json::from_str(&request(&cell, &sizes, &template, &rules).unwrap()).unwrap();
        let stages = asked["stages"].as_array().unwrap();
        let names: Vec<&str> = stages.iter().map(|stage| stage["name"].as_str().unwrap()).collect();
        assert_eq!(names, ["nand", "inverter"]);
        assert_eq!(stages[1]["output"], "X");
        assert_eq!(stages[1]["devices"], serde_json::json!(["inverter_MN0", "inverter_MP0"]));
        // the NAND's two gate nets take a column each, the inverter's 0.63 um nMOS may take two fingers, and
        // each stage has three columns more
        assert_eq!((stages[0]["columns"].as_u64(), stages[1]["columns"].as_u64()), (Some(5), Some(5)));
        assert_eq!(asked["columns"], 10);
        assert_eq!(asked["geometry"]["wire_half"], 80);

        // a one-stage cell asks as before, without stages or the wire
        let cell = Cell::parse(crate::fixtures::CELLS[0]).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let asked: serde_json::Value = serde_json::from_str(&request(&cell, &sizes, &template, &rules).unwrap()).unwrap();
        assert!(asked.get("stages").is_none() && asked["geometry"].get("wire_half").is_none());
    }

    #[test]
    fn a_device_outside_every_stage_is_refused() {
        let (rules, template, devices) = project();
        let cell = Cell::parse(include_str!("../tests/cases/gs_tmpand2_1.toml")).unwrap();
        let mut sizes = cell.size(&devices, &template, &rules).unwrap();
        sizes.devices[1].stage = None;
        let error = format!("{:#}", request(&cell, &sizes, &template, &rules).unwrap_err());
        assert!(error.contains("nand_MN1 stands in no stage"), "{error}");
    }

    #[test]
    fn a_placement_finds_the_stage_of_each_gate_contact() {
        let stage = |name: &str, columns: [usize; 2]| StageSpan { name: name.into(), columns, milliseconds: 0, steps: 0 };
        let contact = |on_column, position| GateContact { net: "A".into(), on_column, position };
        let mut placement = Placement {
            cell: "gs_test_1".into(),
            width_tracks: 7,
            columns: 5,
            fingers: vec![],
            stations: vec![],
            trunks: vec![],
            gate_contacts: vec![],
            pins: vec![],
            objective: Objective { width_tracks: 7, off_track: 0, metal2: 0, dropped_contacts: 0, wire: 0, contacts: 0 },
            stages: vec![],
            terminals: vec![],
            wires: vec![],
            runs: vec![],
            joining: None,
        };
        assert_eq!(placement.stage_columns(&contact(false, 3)), [0, 4]);
        placement.stages = vec![stage("first", [0, 2]), stage("second", [3, 4])];
        // lane j lies left of column j, so a contact beside a gate on lane 3 would stand on the joint, which the
        // stages keep free of pads
        assert_eq!(placement.stage_columns(&contact(false, 2)), [0, 2]);
        assert_eq!(placement.stage_columns(&contact(false, 4)), [3, 4]);
        assert_eq!(placement.stage_columns(&contact(true, 3)), [3, 4]);
        assert_eq!(placement.stage_columns(&contact(true, 2)), [0, 2]);
    }

    #[test]
    fn splits_stay_on_the_grid_and_add_up() {
        assert_eq!(split(1240, 3, 5), vec![415, 415, 410]);
        assert_eq!(split(1900, 2, 5), vec![950, 950]);
        assert_eq!(split(2540, 3, 5), vec![850, 845, 845]);
        assert_eq!(split(2540, 3, 5).iter().sum::<Nm>(), 2540);
    }
}
