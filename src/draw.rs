use anyhow::{bail, Context, Result};
use serde::Serialize;

use std::collections::BTreeMap;

use crate::cell::{Cell, Device, Kind, Sizes};
use crate::place::{self, Grid, Placement};
use crate::tech::{Nm, Rules};
use crate::template::{contact_column, Span, Template};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x: Span, y: Span) -> Rect {
        Rect { x0: x.lo, y0: y.lo, x1: x.hi, y1: y.hi }
    }

    /// The overlap across x and y where two rectangles touch or overlap at a corner, neither spanning
    /// the other in x or in y. Their union then narrows to the diagonal of that overlap.
    pub fn corner(&self, other: &Rect) -> Option<(Nm, Nm)> {
        let across = self.x1.min(other.x1) - self.x0.max(other.x0);
        let up = self.y1.min(other.y1) - self.y0.max(other.y0);
        let spans = |a0: Nm, a1: Nm, b0: Nm, b1: Nm| (a0 <= b0 && a1 >= b1) || (b0 <= a0 && b1 >= a1);
        if across < 0 || up < 0 || spans(self.x0, self.x1, other.x0, other.x1) || spans(self.y0, self.y1, other.y0, other.y1) {
            return None;
        }
        Some((across, up))
    }
}

/// A rectangle on a layer named as in `tech/rules.toml`, with the net it carries where that matters.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: &'static str,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone)]
pub struct Drawing {
    pub cell: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<Shape>,
    pub pins: Vec<(String, Rect)>,
    pub labels: Vec<Label>,
    pub drain_area: Nm,
}

fn around(centre: Nm, half: Nm) -> Span {
    Span { lo: centre - half, hi: centre + half }
}

fn union(a: Span, b: Span) -> Span {
    Span { lo: a.lo.min(b.lo), hi: a.hi.max(b.hi) }
}

/// One finger as drawn: its device and place.
struct Placed<'a> {
    device: &'a Device,
    column: usize,
    w: Nm,
}

/// What every step of a drawing reads.
struct Sheet<'a> {
    cell: &'a Cell,
    placement: &'a Placement,
    template: &'a Template,
    rules: &'a Rules,
    grid: &'a Grid,
    fingers: &'a [Placed<'a>],
    width: Nm,
    cont: Nm,
    endcap: Nm,
}

impl<'a> Sheet<'a> {
    fn at(&self, kind: Kind, column: usize) -> Option<&Placed<'a>> {
        self.fingers.iter().find(|f| f.device.kind == kind && f.column == column)
    }
}

struct Shapes(Vec<Shape>);

impl Shapes {
    fn add(&mut self, layer: &'static str, x: Span, y: Span, net: Option<&str>) {
        self.0.push(Shape { layer, rect: Rect::new(x, y), net: net.map(str::to_string) });
    }
}

/// The Metal1 features of each net that its trunk may join, as x and y spans.
type Features = BTreeMap<String, Vec<(Span, Span)>>;

/// Pin rectangles with their nets, as a drawing holds them.
type Pins = Vec<(String, Rect)>;

/// A Metal2 run on a lane's track, from a strap's row to its trunk's.
struct Run {
    net: String,
    lane: usize,
    from: Nm,
    to: Nm,
}

/// Every rectangle of a placed cell, from its placement, sizes and the template.
pub fn draw(cell: &Cell, sizes: &Sizes, placement: &Placement, template: &Template, rules: &Rules) -> Result<Drawing> {
    place::check(cell, sizes, placement)?;
    let grid = Grid::derive(template, rules)?;
    let width = template.width(placement.width_tracks);
    let height = template.height;
    let full = Span { lo: 0, hi: width };
    let cont = rules.nm("Cnt.a")?;
    let endcap = rules.nm("M1.c1")?;
    if grid.width_tracks(placement.columns, template) > placement.width_tracks {
        bail!("{}: {} columns do not fit in {} tracks", cell.name, placement.columns, placement.width_tracks);
    }

    // every finger names a device of the sizes, as place::check found
    let fingers: Vec<Placed> = placement
        .fingers
        .iter()
        .filter_map(|finger| {
            let device = sizes.devices.iter().find(|d| d.name == finger.device)?;
            Some(Placed { device, column: finger.column, w: finger.w })
        })
        .collect();
    let sheet = Sheet { cell, placement, template, rules, grid: &grid, fingers: &fingers, width, cont, endcap };

    // Keep the steps in this order, because the GDS and LEF are written in shape order.
    let mut shapes = Shapes(Vec::new());
    wells_and_ties(&sheet, &mut shapes);

    // rails
    let vss_rail = around(0, template.rail_half);
    let vdd_rail = around(height, template.rail_half);
    shapes.add("Metal1", full, vss_rail, Some("VSS"));
    shapes.add("Metal1", full, vdd_rail, Some("VDD"));

    diffusion(&sheet, &mut shapes);
    poly(&sheet, &mut shapes)?;
    let mut features = Features::new();
    let (mut runs, drain_area) = straps(&sheet, &mut shapes, &mut features)?;
    runs.extend(joining_runs(&sheet)?);
    metal2_runs(&sheet, &mut shapes, &runs)?;
    let (mut pins, mut labels) = signal_pins(&sheet, &mut shapes, &mut features)?;
    trunks(&sheet, &mut shapes, features)?;
    wires(&sheet, &mut shapes)?;

    // outline
    shapes.add("prBoundary", full, Span { lo: 0, hi: height }, None);

    pins.push(("VDD".to_string(), Rect::new(full, vdd_rail)));
    pins.push(("VSS".to_string(), Rect::new(full, vss_rail)));
    labels.push(Label { text: "VDD".into(), x: width / 2 / rules.grid * rules.grid, y: height });
    labels.push(Label { text: "VSS".into(), x: width / 2 / rules.grid * rules.grid, y: 0 });

    let drawing = Drawing { cell: cell.name.clone(), width, height, shapes: shapes.0, pins, labels, drain_area };
    check_grid(&drawing, rules.grid)?;
    let metal1: Vec<(String, Rect)> = drawing
        .shapes
        .iter()
        .filter(|shape| shape.layer == "Metal1")
        .map(|shape| (shape.net.clone().unwrap_or_default(), shape.rect))
        .collect();
    check_metal1(&cell.name, &metal1, width, rules)?;
    Ok(drawing)
}

fn wells_and_ties(sheet: &Sheet, shapes: &mut Shapes) {
    let Sheet { template, width, cont, .. } = *sheet;
    let height = template.height;
    let full = Span { lo: 0, hi: width };

    // wells and implant
    let nwell_x = Span { lo: -template.nwell_overhang, hi: width + template.nwell_overhang };
    let psd_x = Span { lo: -template.psd_overhang, hi: width + template.psd_overhang };
    shapes.add("NWell", nwell_x, template.nwell, None);
    shapes.add("pSD", psd_x, template.substrate_tie_psd, None);
    shapes.add("pSD", psd_x, template.pmos_psd, None);

    // ties
    shapes.add("Activ", full, template.substrate_tie, Some("VSS"));
    shapes.add("Activ", full, template.nwell_tie, Some("VDD"));
    let ties = (width / template.pitch_x) as usize;
    for i in 0..ties {
        let x = around(template.pitch_x / 2 + template.pitch_x * i as Nm, cont / 2);
        shapes.add("Cont", x, around(0, cont / 2), Some("VSS"));
        shapes.add("Cont", x, around(height, cont / 2), Some("VDD"));
    }
}

fn diffusion(sheet: &Sheet, shapes: &mut Shapes) {
    let Sheet { template, grid, fingers, .. } = *sheet;

    // fingers: a taller diffusion steps in beside a shorter neighbour's gate
    for finger in fingers {
        let kind = finger.device.kind;
        let shorter = |column: Option<usize>| {
            column.and_then(|c| sheet.at(kind, c)).map_or(false, |other| other.w < finger.w)
        };
        let left = grid.station(finger.column)
            - if shorter(finger.column.checked_sub(1)) { grid.step_in } else { grid.activ_half };
        let right = grid.station(finger.column + 1)
            + if shorter(Some(finger.column + 1)) { grid.step_in } else { grid.activ_half };
        shapes.add("Activ", Span { lo: left, hi: right }, grid.activ(kind, finger.w, template), None);
    }
}

fn poly(sheet: &Sheet, shapes: &mut Shapes) -> Result<()> {
    let Sheet { cell, placement, template, rules, grid, fingers, cont, .. } = *sheet;

    // gate poly: a straight column through both bands, or from one band to the gate row
    let gate_endcap = rules.nm("Gat.c")?;
    for column in 0..placement.columns {
        let n = sheet.at(Kind::Nmos, column);
        let p = sheet.at(Kind::Pmos, column);
        if n.is_none() && p.is_none() {
            continue;
        }
        let gates: Vec<&str> = n.iter().chain(p.iter()).map(|f| f.device.gate.as_str()).collect();
        if gates.iter().any(|g| *g != gates[0]) {
            bail!("{}: column {column} holds gates {} and {}", cell.name, gates[0], gates[gates.len() - 1]);
        }
        let lo = if n.is_some() { template.nmos_band.lo - gate_endcap } else { grid.gate_pad.lo };
        let hi = if p.is_some() { template.pmos_band.hi + gate_endcap } else { grid.gate_pad.hi };
        shapes.add("GatPoly", grid.gate(column), Span { lo, hi }, Some(gates[0]));
    }

    // each gate net's columns joined by a bar on the gate row, and its contact
    let mut gated: Vec<&String> = cell.inputs.iter().collect();
    for finger in fingers {
        if !gated.contains(&&finger.device.gate) {
            gated.push(&finger.device.gate);
        }
    }
    for input in gated {
        let contacts: Vec<_> = placement.gate_contacts.iter().filter(|c| c.net == *input).collect();
        if contacts.is_empty() {
            bail!("{}: placement has no gate contact for {input}", cell.name);
        }
        // one contact and one bar for each stage that the net drives gates in
        for contact in contacts {
            let [low, high] = placement.stage_columns(contact);
            let columns: Vec<usize> = fingers
                .iter()
                .filter(|f| f.device.gate == *input && low <= f.column && f.column <= high)
                .map(|f| f.column)
                .collect();
            let (Some(first), Some(last)) = (columns.iter().min(), columns.iter().max()) else {
                bail!("{}: gate net {input} has no finger in the placement", cell.name);
            };
            let bar = Span { lo: grid.gate(*first).lo, hi: grid.gate(*last).hi };
            let x = if contact.on_column {
                let gate = grid.gate(contact.position);
                (gate.lo + gate.hi) / 2
            } else {
                grid.track(contact.position, template)
            };
            let pad_half = cont / 2 + rules.nm("Cnt.d")?;
            shapes.add("GatPoly", union(bar, around(x, pad_half)), grid.gate_pad, Some(input));
            shapes.add("Cont", around(x, cont / 2), grid.gate_contact, Some(input));
        }
    }
    Ok(())
}

/// Diffusion contacts and their straps, with the Metal2 runs they need and the output's drain area.
fn straps(sheet: &Sheet, shapes: &mut Shapes, features: &mut Features) -> Result<(Vec<Run>, Nm)> {
    let Sheet { cell, placement, template, rules, grid, cont, endcap, .. } = *sheet;
    let rows = template.tracks_y.len();
    let height = template.height;
    let mut runs = Vec::new();
    let mut drain_area = 0;
    for station in &placement.stations {
        let kind = station.kind;
        let left = station.lane.checked_sub(1).and_then(|c| sheet.at(kind, c));
        let right = sheet.at(kind, station.lane);
        let common = match (left, right) {
            (Some(l), Some(r)) => l.w.min(r.w),
            (Some(one), None) | (None, Some(one)) => one.w,
            (None, None) => bail!("{}: station {} of the {kind:?} row touches no finger", cell.name, station.lane),
        };
        if station.net == cell.output {
            let across = if left.is_some() && right.is_some() { 2 * grid.gate_offset } else { grid.gate_offset + grid.activ_half };
            drain_area += across * common;
        }
        if !station.contacted {
            continue;
        }
        let x = grid.station(station.lane);
        let strap_x = around(x, grid.strap_half);
        let supply = match kind {
            Kind::Nmos => "VSS",
            Kind::Pmos => "VDD",
        };
        let contacts = if station.net == supply {
            let reach = station.reach.with_context(|| format!("{}: supply station {} has no reach", cell.name, station.lane))?;
            grid.kept(kind, common, reach, template, rules)?
        } else {
            let column = contact_column(grid.activ(kind, common, template), rules)?;
            let [first, last] = station
                .contacts
                .with_context(|| format!("{}: signal station {} names no contacts", cell.name, station.lane))?;
            if first > last || last >= column.len() {
                bail!("{}: station {} keeps contacts {first} to {last} of {}", cell.name, station.lane, column.len());
            }
            column[first..=last].to_vec()
        };
        if contacts.is_empty() {
            bail!("{}: station {} of the {kind:?} row keeps no contact", cell.name, station.lane);
        }
        for contact in &contacts {
            shapes.add("Cont", around(x, cont / 2), *contact, Some(&station.net));
        }
        let mut strap = Span { lo: contacts[0].lo - endcap, hi: contacts[contacts.len() - 1].hi + endcap };
        if station.net == supply {
            strap = match kind {
                Kind::Nmos => Span { lo: 0, hi: strap.hi },
                Kind::Pmos => Span { lo: strap.lo, hi: height },
            };
        } else {
            // the trunk over the station, of the stage that holds it
            let trunk = placement
                .trunks
                .iter()
                .find(|t| t.net == station.net && t.lanes[0] <= station.lane && station.lane <= t.lanes[1])
                .or_else(|| placement.trunks.iter().find(|t| t.net == station.net))
                .with_context(|| format!("{}: net {} has no trunk", cell.name, station.net))?;
            if trunk.row >= rows || station.lane < trunk.lanes[0] || station.lane > trunk.lanes[1] {
                bail!("{}: the trunk of {} misses station {}", cell.name, station.net, station.lane);
            }
            let y = template.tracks_y[trunk.row];
            if station.metal2 {
                // the run starts on the strap's row deepest in the band, as the model has it
                let signal = grid.rows_near(kind, strap, template, rules)?;
                let deep = match kind {
                    Kind::Nmos => signal[0],
                    Kind::Pmos => signal[signal.len() - 1],
                };
                runs.push(Run { net: station.net.clone(), lane: station.lane, from: template.tracks_y[deep], to: y });
                let landing_x = around(grid.track(station.lane, template), grid.via_landing.0);
                features.entry(station.net.clone()).or_default().push((landing_x, around(y, grid.via_landing.1)));
            } else {
                strap = union(strap, around(y, grid.wire_half));
            }
        }
        shapes.add("Metal1", strap_x, strap, Some(&station.net));
        features.entry(station.net.clone()).or_default().push((strap_x, strap));
    }
    Ok((runs, drain_area))
}

fn metal2_runs(sheet: &Sheet, shapes: &mut Shapes, runs: &[Run]) -> Result<()> {
    let Sheet { template, rules, grid, .. } = *sheet;
    let least = rules.nm("M1.a")?;

    // Metal2 runs on the lane's track, with a Via1 and a Metal1 landing at each end
    for run in runs {
        let net = run.net.as_str();
        let x = grid.track(run.lane, template);
        for y in [run.from, run.to] {
            let landing = Rect::new(around(x, grid.via_landing.0), around(y, grid.via_landing.1));
            join_straps(&mut shapes.0, net, &landing, least);
            shapes.add("Via1", around(x, grid.via_half), around(y, grid.via_half), Some(net));
            shapes.add("Metal1", around(x, grid.via_landing.0), around(y, grid.via_landing.1), Some(net));
        }
        let span = Span { lo: run.from.min(run.to) - grid.metal2_end, hi: run.from.max(run.to) + grid.metal2_end };
        shapes.add("Metal2", around(x, grid.metal2_half), span, Some(net));
    }
    Ok(())
}

/// Runs each strap of the net that meets the landing at a corner M1.a into it. The station and the
/// track are offset, so the diagonal of their overlap can be under M1.a. The strap then still ends
/// short of the next row, inside the rows the model gave it.
fn join_straps(shapes: &mut [Shape], net: &str, landing: &Rect, least: Nm) {
    for shape in shapes.iter_mut().filter(|s| s.layer == "Metal1" && s.net.as_deref() == Some(net)) {
        let strap = &mut shape.rect;
        match strap.corner(landing) {
            Some((across, up)) if across * across + up * up < least * least => {
                if strap.y0 < landing.y0 {
                    strap.y1 = (landing.y0 + least).min(landing.y1);
                } else {
                    strap.y0 = (landing.y1 - least).max(landing.y0);
                }
            }
            _ => {}
        }
    }
}

/// Pins and labels of the inputs and the output.
fn signal_pins(sheet: &Sheet, shapes: &mut Shapes, features: &mut Features) -> Result<(Pins, Vec<Label>)> {
    let Sheet { cell, placement, template, rules, grid, .. } = *sheet;
    let rows = template.tracks_y.len();
    let mut pins = Vec::new();
    let mut labels = Vec::new();
    for port in cell.inputs.iter().chain(std::iter::once(&cell.output)) {
        let pin = placement
            .pins
            .iter()
            .find(|p| p.net == *port)
            .with_context(|| format!("{}: placement has no pin for {port}", cell.name))?;
        if pin.rows[1] != pin.rows[0] + 1 || pin.rows[1] >= rows || pin.lane > placement.columns + 1 {
            bail!("{}: the pin of {port} has rows {:?} on lane {}", cell.name, pin.rows, pin.lane);
        }
        let x = if pin.on_strap { grid.station(pin.lane) } else { grid.track(pin.lane, template) };
        let pin_x = around(x, template.pin_width / 2);
        if [pin_x.lo, pin_x.hi] != pin.x {
            bail!("{}: the pin of {port} spans x {:?}, and its lane puts it at {:?}", cell.name, pin.x, [pin_x.lo, pin_x.hi]);
        }
        let pin_y = Span {
            lo: template.tracks_y[pin.rows[0]] - template.via_room,
            hi: template.tracks_y[pin.rows[1]] + template.via_room,
        };
        shapes.add("Metal1", pin_x, pin_y, Some(port));
        features.entry(port.clone()).or_default().push((pin_x, pin_y));
        pins.push((port.clone(), Rect::new(pin_x, pin_y)));
        labels.push(Label { text: port.clone(), x, y: (pin_y.lo + pin_y.hi) / 2 / rules.grid * rules.grid });
    }

    // terminals of nets that stages share, drawn as pins are but without a pin or label
    for terminal in &placement.terminals {
        if terminal.rows[1] != terminal.rows[0] + 1 || terminal.rows[1] >= rows || terminal.lane > placement.columns + 1 {
            bail!("{}: the terminal of {} has rows {:?} on lane {}", cell.name, terminal.net, terminal.rows, terminal.lane);
        }
        let x = if terminal.on_strap { grid.station(terminal.lane) } else { grid.track(terminal.lane, template) };
        let terminal_x = around(x, template.pin_width / 2);
        if [terminal_x.lo, terminal_x.hi] != terminal.x {
            bail!("{}: the terminal of {} spans x {:?}, and its lane puts it at {:?}", cell.name, terminal.net, terminal.x, [terminal_x.lo, terminal_x.hi]);
        }
        let terminal_y = Span {
            lo: template.tracks_y[terminal.rows[0]] - template.via_room,
            hi: template.tracks_y[terminal.rows[1]] + template.via_room,
        };
        shapes.add("Metal1", terminal_x, terminal_y, Some(&terminal.net));
        features.entry(terminal.net.clone()).or_default().push((terminal_x, terminal_y));
    }
    Ok((pins, labels))
}

fn trunks(sheet: &Sheet, shapes: &mut Shapes, mut features: Features) -> Result<()> {
    let Sheet { cell, placement, template, grid, .. } = *sheet;
    let rows = template.tracks_y.len();
    let lanes = placement.columns + 2;

    // gate contacts as features
    for contact in &placement.gate_contacts {
        let x = if contact.on_column {
            let gate = grid.gate(contact.position);
            (gate.lo + gate.hi) / 2
        } else {
            grid.track(contact.position, template)
        };
        let y = template.tracks_y[grid.gate_row];
        features.entry(contact.net.clone()).or_default().push((around(x, grid.contact_end), around(y, grid.wire_half)));
    }

    // trunks over the features of their net on their row, as the model spans them
    for trunk in &placement.trunks {
        if trunk.row >= rows || trunk.lanes[0] > trunk.lanes[1] || trunk.lanes[1] >= lanes {
            bail!("{}: the trunk of {} has row {} and lanes {:?}", cell.name, trunk.net, trunk.row, trunk.lanes);
        }
        let y = template.tracks_y[trunk.row];
        // features of other stages on the row may hold the same net, so only those the trunk spans count
        let spans: Vec<Span> = features
            .get(&trunk.net)
            .into_iter()
            .flatten()
            .filter(|(x, rows)| rows.lo <= y && y <= rows.hi && x.lo <= trunk.x[1] && x.hi >= trunk.x[0])
            .map(|(x, _)| *x)
            .collect();
        let Some(first) = spans.first() else {
            bail!("{}: net {} has a trunk on row {} and nothing on it", cell.name, trunk.net, trunk.row);
        };
        let x = spans.iter().fold(*first, |all, span| union(all, *span));
        if [x.lo, x.hi] != trunk.x {
            bail!("{}: the trunk of {} spans x {:?}, and its features on row {} span {:?}", cell.name, trunk.net, trunk.x, trunk.row, [x.lo, x.hi]);
        }
        shapes.add("Metal1", x, around(y, grid.wire_half), Some(&trunk.net));
    }
    Ok(())
}

/// The joining model's Metal2 runs, drawn as the stages' own.
fn joining_runs(sheet: &Sheet) -> Result<Vec<Run>> {
    let Sheet { cell, placement, template, .. } = *sheet;
    let rows = template.tracks_y.len();
    let mut runs = Vec::new();
    for run in &placement.runs {
        if run.rows[0] >= run.rows[1] || run.rows[1] >= rows || run.lane > placement.columns + 1 {
            bail!("{}: the joining's Metal2 run of {} has rows {:?} on lane {}", cell.name, run.net, run.rows, run.lane);
        }
        runs.push(Run {
            net: run.net.clone(),
            lane: run.lane,
            from: template.tracks_y[run.rows[0]],
            to: template.tracks_y[run.rows[1]],
        });
    }
    Ok(runs)
}

/// The joining model's Metal1.
fn wires(sheet: &Sheet, shapes: &mut Shapes) -> Result<()> {
    let Sheet { cell, placement, .. } = *sheet;
    for wire in &placement.wires {
        let [x0, y0, x1, y1] = wire.rect;
        if x0 >= x1 || y0 >= y1 {
            bail!("{}: the joining's Metal1 of {} at {:?} is empty", cell.name, wire.net, wire.rect);
        }
        shapes.add("Metal1", Span { lo: x0, hi: x1 }, Span { lo: y0, hi: y1 }, Some(&wire.net));
    }
    Ok(())
}

fn check_grid(drawing: &Drawing, grid: Nm) -> Result<()> {
    for shape in &drawing.shapes {
        let r = shape.rect;
        if [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % grid != 0) || r.x0 >= r.x1 || r.y0 >= r.y1 {
            bail!("{}: shape on {} at {:?} is empty or off the {grid} nm grid", drawing.cell, shape.layer, r);
        }
    }
    Ok(())
}

/// Metal1 of a drawn cell against the rules that the placement model states: M1.b between nets and as a
/// notch within one, M1.a where two shapes of one net meet at a corner, M1.d for each piece, and every
/// shape but the rails half of M1.b inside the outline.
pub fn check_metal1(cell: &str, shapes: &[(String, Rect)], width: Nm, rules: &Rules) -> Result<()> {
    let space = rules.nm("M1.b")?;
    let least = rules.nm("M1.a")?;
    let area = (rules.value("M1.d")? * 1.0e6).round() as Nm;
    let um = |value: Nm| crate::tech::nm_to_um(value);
    let gaps = |a: &Rect, b: &Rect| (a.x0.max(b.x0) - a.x1.min(b.x1), a.y0.max(b.y0) - a.y1.min(b.y1));
    for (i, (net_a, a)) in shapes.iter().enumerate() {
        for (net_b, b) in &shapes[i + 1..] {
            let (across, up) = gaps(a, b);
            if net_a != net_b {
                if across < space && up < space {
                    bail!("{cell}: Metal1 of {net_a} at {a:?} and of {net_b} at {b:?} are {} um apart, under M1.b", um(across.max(up)));
                }
                continue;
            }

            // A corner junction narrower than M1.a is refused even where a third shape might widen it.
            if let Some((x, y)) = a.corner(b) {
                if x * x + y * y < least * least {
                    let across = ((x * x + y * y) as f64).sqrt() as Nm;
                    bail!("{cell}: Metal1 of {net_a} at {a:?} and {b:?} meet at a corner {} um across, under M1.a", um(across));
                }
            }

            // two shapes of one net facing each other across less than M1.b, unless a third fills the gap
            let facing = (across > 0 && across < space && up < 0) || (up > 0 && up < space && across < 0);
            if facing {
                let gap = Rect { x0: a.x1.min(b.x1), y0: a.y1.min(b.y1), x1: a.x0.max(b.x0), y1: a.y0.max(b.y0) };
                let gap = if across > 0 {
                    Rect { y0: a.y0.max(b.y0), y1: a.y1.min(b.y1), ..gap }
                } else {
                    Rect { x0: a.x0.max(b.x0), x1: a.x1.min(b.x1), ..gap }
                };
                let filled = shapes.iter().any(|(net, r)| {
                    net == net_a && r.x0 <= gap.x0 && r.x1 >= gap.x1 && r.y0 <= gap.y0 && r.y1 >= gap.y1
                });
                if !filled {
                    bail!("{cell}: Metal1 of {net_a} at {a:?} and {b:?} leave a notch of {} um, under M1.b", um(across.max(up)));
                }
            }
        }
    }

    // pieces: shapes of one net that touch
    let mut piece: Vec<usize> = (0..shapes.len()).collect();
    fn root(piece: &mut Vec<usize>, i: usize) -> usize {
        let mut i = i;
        while piece[i] != i {
            piece[i] = piece[piece[i]];
            i = piece[i];
        }
        i
    }
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            let (across, up) = gaps(&shapes[i].1, &shapes[j].1);
            if shapes[i].0 == shapes[j].0 && across <= 0 && up <= 0 {
                let (a, b) = (root(&mut piece, i), root(&mut piece, j));
                piece[a] = b;
            }
        }
    }
    let mut members: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for i in 0..shapes.len() {
        let r = root(&mut piece, i);
        members.entry(r).or_default().push(shapes[i].1);
    }
    for rects in members.values() {
        let covered = union_area(rects);
        if covered < area {
            bail!("{cell}: a Metal1 piece at {:?} covers {} um2, under M1.d", rects[0], covered as f64 / 1.0e6);
        }
    }

    // outline
    let edge = space / 2;
    for (net, r) in shapes {
        let rail = r.x0 <= 0 && r.x1 >= width;
        if !rail && (r.x0 < edge || r.x1 > width - edge) {
            bail!("{cell}: Metal1 of {net} at {r:?} comes within half of M1.b of the outline, 0 to {} um", um(width));
        }
    }
    Ok(())
}

/// Area covered by rectangles, on the grid their edges make.
fn union_area(rects: &[Rect]) -> Nm {
    let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut total = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            if rects.iter().any(|r| r.x0 <= x[0] && r.x1 >= x[1] && r.y0 <= y[0] && r.y1 >= y[1]) {
                total += (x[1] - x[0]) * (y[1] - y[0]);
            }
        }
    }
    total
}

#[derive(Serialize)]
struct GdsBox {
    layer: u16,
    datatype: u16,
    #[serde(rename = "box")]
    rect: [Nm; 4],
}

#[derive(Serialize)]
struct GdsText {
    layer: u16,
    datatype: u16,
    text: String,
    x: Nm,
    y: Nm,
}

#[derive(Serialize)]
struct GdsRequest {
    cell: String,
    output: String,
    dbu_um: f64,
    grid: Nm,
    boxes: Vec<GdsBox>,
    texts: Vec<GdsText>,
}

/// The JSON request that `bridge/gds.py` turns into a GDS file.
pub fn gds_request(drawing: &Drawing, output: &str, rules: &Rules) -> Result<String> {
    let mut boxes = Vec::new();
    for shape in &drawing.shapes {
        let (layer, datatype) = rules.layer(shape.layer)?;
        let r = shape.rect;
        boxes.push(GdsBox { layer, datatype, rect: [r.x0, r.y0, r.x1, r.y1] });
    }
    let (pin_layer, pin_datatype) = rules.layer("Metal1_pin")?;
    for (_, r) in &drawing.pins {
        boxes.push(GdsBox { layer: pin_layer, datatype: pin_datatype, rect: [r.x0, r.y0, r.x1, r.y1] });
    }
    let (text_layer, text_datatype) = rules.layer("Metal1_text")?;
    let texts = drawing
        .labels
        .iter()
        .map(|label| GdsText { layer: text_layer, datatype: text_datatype, text: label.text.clone(), x: label.x, y: label.y })
        .collect();
    let request = GdsRequest { cell: drawing.cell.clone(), output: output.to_string(), dbu_um: 0.001, grid: rules.grid, boxes, texts };
    Ok(serde_json::to_string_pretty(&request)?)
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::bridge::run_bridge;
    use crate::fixtures::{project, CELLS};

    /// A placement from the bridge, as geslice place makes it.
    fn placed(cell: &Cell, sizes: &Sizes) -> Result<Placement> {
        let (rules, template, _) = project();
        let request = place::request(cell, sizes, &template, &rules)?;
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let reply = run_bridge(root, "bridge/place.py", &request)?;
        place::read_reply(cell, sizes, &reply)
    }

    pub fn drawn(source: &str) -> (Cell, Sizes, Drawing) {
        let (rules, template, devices) = project();
        let cell = Cell::parse(source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let placement = placed(&cell, &sizes).unwrap();
        let drawing = draw(&cell, &sizes, &placement, &template, &rules).unwrap();
        (cell, sizes, drawing)
    }

    fn inside(r: &Rect, x: Span, y: Span) -> bool {
        r.x0 >= x.lo && r.x1 <= x.hi && r.y0 >= y.lo && r.y1 <= y.hi
    }

    #[test]
    fn shapes_lie_on_the_grid_and_inside_what_the_template_allows() {
        let (_, template, _) = project();
        for source in CELLS {
            let (cell, _, drawing) = drawn(source);
            let width = drawing.width;
            let cell_x = Span { lo: 0, hi: width };
            let cell_y = Span { lo: 0, hi: template.height };
            for shape in &drawing.shapes {
                let r = shape.rect;
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % 5 == 0), "{}: {shape:?} off grid", cell.name);
                let allowed = match shape.layer {
                    "NWell" => inside(&r, Span { lo: -240, hi: width + 240 }, template.nwell),
                    "pSD" => inside(&r, Span { lo: -30, hi: width + 30 }, Span { lo: -180, hi: 3600 }),
                    "Activ" if shape.net.is_some() => {
                        inside(&r, cell_x, template.substrate_tie) || inside(&r, cell_x, template.nwell_tie)
                    }
                    "Cont" | "Metal1" => {
                        inside(&r, cell_x, Span { lo: -220, hi: template.height + 220 })
                            && (inside(&r, cell_x, cell_y) || r.y1 - r.y0 <= 440)
                    }
                    _ => inside(&r, cell_x, cell_y),
                };
                assert!(allowed, "{}: {shape:?} lies outside what the template allows", cell.name);
            }
        }
    }

    #[test]
    fn width_matches_a_count_of_columns() {
        // one gate column: contacts at 0.45 and 0.96 um, diffusion to 1.11 um and half of Act.b
        // to 1.215 um, which rounds up to three sites
        for source in CELLS {
            let (_, _, drawing) = drawn(source);
            assert_eq!(drawing.width, 1440);
        }

        // the NAND has three columns (A, and RESET_B in two fingers of 0.95 um): the last contact
        // at 0.45 + 3 x 0.51 = 1.98 um, diffusion to 2.13 um and 2.235 um with half of Act.b, five sites
        let (_, sizes, drawing) = drawn(include_str!("../cells/gs_nand2rst_1.toml"));
        let fingers: usize = sizes.devices.iter().filter(|d| d.kind == Kind::Nmos).map(|d| (d.w as usize + 959) / 960).sum();
        assert_eq!(fingers, 3);
        assert_eq!(drawing.width, 2400);
    }

    #[test]
    fn pins_cover_two_tracks_with_room_for_a_via() {
        let (_, template, _) = project();
        for source in CELLS {
            let (cell, _, drawing) = drawn(source);
            for (net, r) in drawing.pins.iter().filter(|(net, _)| net != "VDD" && net != "VSS") {
                let covered = template
                    .tracks_y
                    .iter()
                    .filter(|y| r.y0 <= *y - template.via_room && r.y1 >= *y + template.via_room)
                    .count();
                assert!(covered >= 2, "{}: pin {net} covers {covered} tracks", cell.name);
                assert_eq!((r.x0 + r.x1) % (2 * template.pitch_x), 0, "{}: pin {net} is off a vertical track", cell.name);
                assert!(r.x1 - r.x0 >= 210);
            }
        }
    }

    #[test]
    fn devices_are_drawn_at_their_sizes() {
        for source in CELLS {
            let (cell, sizes, drawing) = drawn(source);
            let mut heights: Vec<Nm> = drawing
                .shapes
                .iter()
                .filter(|s| s.layer == "Activ" && s.net.is_none())
                .map(|s| s.rect.y1 - s.rect.y0)
                .collect();
            let mut widths: Vec<Nm> = sizes.devices.iter().map(|d| d.w).collect();
            heights.sort();
            widths.sort();
            assert_eq!(heights, widths, "{}", cell.name);
        }
    }

    #[test]
    fn template_cell_fills_both_bands() {
        let (_, template, _) = project();
        let (_, _, drawing) = drawn(CELLS[2]);
        let devices: Vec<_> = drawing.shapes.iter().filter(|s| s.layer == "Activ" && s.net.is_none()).collect();
        assert!(devices.iter().any(|s| s.rect.y0 == template.nmos_band.lo && s.rect.y1 == template.nmos_band.hi));
        assert!(devices.iter().any(|s| s.rect.y0 == template.pmos_band.lo && s.rect.y1 == template.pmos_band.hi));
    }

    #[test]
    fn a_wide_device_is_drawn_in_fingers() {
        let (rules, template, devices) = project();
        let source = CELLS[2].replace("nmos_w_um = 0.96", "nmos_w_um = 0.97");
        let cell = Cell::parse(&source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let placement = placed(&cell, &sizes).unwrap();
        let nmos: Vec<_> = placement.fingers.iter().filter(|f| f.device == "MN0").map(|f| f.w).collect();
        assert_eq!(nmos, vec![485, 485]);
        let drawing = draw(&cell, &sizes, &placement, &template, &rules).unwrap();
        assert_eq!(drawing.width, template.width(placement.width_tracks));
    }

    #[test]
    fn a_finger_too_narrow_for_a_contact_is_refused() {
        let (rules, template, devices) = project();
        let source = CELLS[2].replace("nmos_w_um = 0.96", "nmos_w_um = 0.29");
        let cell = Cell::parse(&source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let error = format!("{:#}", crate::place::request(&cell, &sizes, &template, &rules).unwrap_err());
        assert!(error.contains("MN0 is 290 nm wide") && error.contains("contact"), "{error}");
    }

    fn metal1(net: &str, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Shape {
        Shape { layer: "Metal1", rect: Rect { x0, y0, x1, y1 }, net: Some(net.to_string()) }
    }

    #[test]
    fn a_strap_meeting_its_landing_at_a_corner_runs_m1a_into_it() {
        // the OAI21's output landing on track 6 and its strap on station 5, 30 nm deep into it
        let landing = Rect { x0: 2735, y0: 735, x1: 3025, y1: 945 };
        let mut shapes = vec![metal1("Y", 2900, 505, 3100, 765), metal1("n1", 2900, 505, 3100, 765)];
        join_straps(&mut shapes, "Y", &landing, 160);
        assert_eq!(shapes[0].rect, Rect { x0: 2900, y0: 505, x1: 3100, y1: 895 });
        assert_eq!(shapes[1].rect.y1, 765, "a strap of another net is left alone");

        // a 96 nm by 128 nm overlap is 160 nm across and stays; one nm less is run in
        for (top, joined) in [(863, 863), (862, 895)] {
            let mut shapes = vec![metal1("Y", 2929, 505, 3129, top)];
            join_straps(&mut shapes, "Y", &landing, 160);
            assert_eq!(shapes[0].rect.y1, joined, "strap to {top} nm");
        }

        // a pMOS strap above its landing runs down into it
        let mut shapes = vec![metal1("Y", 2900, 2990, 3100, 3280)];
        let landing = Rect { x0: 2735, y0: 2835, x1: 3025, y1: 3045 };
        join_straps(&mut shapes, "Y", &landing, 160);
        assert_eq!(shapes[0].rect.y0, 2885);

        // a strap inside the landing's x, or one that misses it, is left alone
        let mut shapes = vec![metal1("Y", 860, 505, 1060, 765), metal1("Y", 3300, 505, 3500, 765)];
        join_straps(&mut shapes, "Y", &Rect { x0: 815, y0: 735, x1: 1105, y1: 945 }, 160);
        join_straps(&mut shapes, "Y", &landing, 160);
        assert_eq!((shapes[0].rect.y1, shapes[1].rect.y1), (765, 765));
    }

    #[test]
    fn gds_request_carries_every_shape_pin_and_label() {
        let (rules, _, _) = project();
        let (_, _, drawing) = drawn(CELLS[0]);
        let request: serde_json::Value = serde_json::from_str(&gds_request(&drawing, "build/gds/x.gds", &rules).unwrap()).unwrap();
        assert_eq!(request["boxes"].as_array().unwrap().len(), drawing.shapes.len() + drawing.pins.len());
        let texts: Vec<_> = request["texts"].as_array().unwrap().iter().map(|t| t["text"].as_str().unwrap().to_string()).collect();
        assert_eq!(texts, vec!["A", "Y", "VDD", "VSS"]);
        assert!(request["texts"].as_array().unwrap().iter().all(|t| t["layer"] == 8 && t["datatype"] == 25));
    }

    fn rect(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    #[test]
    fn metal1_keeps_m1b_between_nets_in_both_orders() {
        let (rules, _, _) = project();
        let a = ("A".to_string(), rect(400, 1000, 700, 1300));
        for (offset, clean) in [(179, false), (180, true)] {
            let b = ("Y".to_string(), rect(700 + offset, 1000, 1000 + offset, 1300));
            for shapes in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
                let result = check_metal1("gs_test_1", &shapes, 2400, &rules);
                assert_eq!(result.is_ok(), clean, "{offset} nm: {result:?}");
            }
        }
        // one net: a notch under M1.b is refused unless a third shape fills it, and a wire across
        // part of it leaves notches on both sides
        let notch = vec![a.clone(), ("A".to_string(), rect(879, 1000, 1179, 1300))];
        assert!(format!("{:#}", check_metal1("gs_test_1", &notch, 2400, &rules).unwrap_err()).contains("notch"));
        let mut wired = notch.clone();
        wired.push(("A".to_string(), rect(600, 1100, 900, 1200)));
        assert!(check_metal1("gs_test_1", &wired, 2400, &rules).is_err());
        let mut filled = notch.clone();
        filled.push(("A".to_string(), rect(600, 1000, 900, 1300)));
        assert!(check_metal1("gs_test_1", &filled, 2400, &rules).is_ok());
    }

    #[test]
    fn metal1_of_one_net_meeting_at_a_corner_keeps_m1a_in_both_orders() {
        let (rules, _, _) = project();
        // a 96 nm by 128 nm overlap is 160 nm across its diagonal, and one nm less is under M1.a
        let a = ("A".to_string(), rect(400, 1000, 700, 1300));
        for (low, clean) in [(1172, true), (1173, false)] {
            let b = ("A".to_string(), rect(604, low, 1000, 1600));
            for shapes in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
                let result = check_metal1("gs_test_1", &shapes, 2400, &rules);
                assert_eq!(result.is_ok(), clean, "{low}: {result:?}");
                if !clean {
                    assert!(format!("{:#}", result.unwrap_err()).contains("M1.a"));
                }
            }
        }
        // a strap standing inside the x of a landing meets it along its full width
        let landing = ("A".to_string(), rect(815, 1000, 1105, 1210));
        let strap = ("A".to_string(), rect(860, 700, 1060, 1010));
        assert!(check_metal1("gs_test_1", &[landing, strap], 2400, &rules).is_ok());
    }

    #[test]
    fn metal1_pieces_keep_m1d() {
        let (rules, _, _) = project();
        let at = vec![("A".to_string(), rect(400, 1000, 700, 1300))];
        assert!(check_metal1("gs_test_1", &at, 2400, &rules).is_ok());
        let under = vec![("A".to_string(), rect(400, 1000, 700, 1295))];
        let error = format!("{:#}", check_metal1("gs_test_1", &under, 2400, &rules).unwrap_err());
        assert!(error.contains("M1.d"), "{error}");
    }

    #[test]
    fn metal1_stays_inside_the_outline() {
        let (rules, _, _) = project();
        // a pin on track 4 of a five-site cell ends 0.195 um inside; one lane further it leaves the cell
        let pin = |x: Nm| vec![("A".to_string(), rect(x - 105, 1000, x + 105, 1500))];
        assert!(check_metal1("gs_test_1", &pin(1920), 2400, &rules).is_ok());
        let error = format!("{:#}", check_metal1("gs_test_1", &pin(2400), 2400, &rules).unwrap_err());
        assert!(error.contains("outline"), "{error}");
        assert!(check_metal1("gs_test_1", &pin(2205), 2400, &rules).is_ok());
        assert!(check_metal1("gs_test_1", &pin(2210), 2400, &rules).is_err());
    }
}
