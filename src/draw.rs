use anyhow::{bail, Context, Result};
use serde::Serialize;

use crate::cell::{Cell, Kind, Sizes};
use crate::place::{device_spans, gate_contact, input_pin_span, source_contacts, Placement};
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

/// x positions of one poly column: the source contact left of the gate, the drain contact right of it
/// on the next vertical track but one.
#[derive(Debug, Clone, Copy)]
pub struct Column {
    pub source_x: Nm,
    pub drain_x: Nm,
    pub gate: Span,
    pub activ: Span,
}

impl Column {
    pub fn new(index: u32, template: &Template, rules: &Rules) -> Result<Column> {
        let cont = rules.nm("Cnt.a")?;
        let to_gate = rules.nm("Cnt.f")?;
        let in_activ = rules.nm("Cnt.c")?;
        let drain_x = template.pitch_x * (index as Nm + 2);
        let gate_hi = drain_x - cont / 2 - to_gate;
        let gate = Span { lo: gate_hi - template.gate_length, hi: gate_hi };
        let source_x = gate.lo - to_gate - cont / 2;
        let activ = Span { lo: source_x - cont / 2 - in_activ, hi: drain_x + cont / 2 + in_activ };
        if gate.lo - activ.lo < rules.nm("Act.c")? {
            bail!("the source extension is shorter than Act.c");
        }
        Ok(Column { source_x, drain_x, gate, activ })
    }
}

fn around(centre: Nm, half: Nm) -> Span {
    Span { lo: centre - half, hi: centre + half }
}

/// Every rectangle of a one-column cell, from its placement and the template.
pub fn draw(cell: &Cell, sizes: &Sizes, placement: &Placement, template: &Template, rules: &Rules) -> Result<Drawing> {
    if placement.cell != cell.name || sizes.cell != cell.name {
        bail!("{}: placement or sizes belong to another cell", cell.name);
    }
    if placement.slots.len() != 2 || placement.slots.iter().any(|slot| slot.column != 0 || slot.fingers != 1 || slot.flip) {
        bail!("{}: only one unflipped single-finger column is drawn so far", cell.name);
    }
    let input_wire = placement
        .wires
        .iter()
        .find(|wire| wire.net == cell.input())
        .with_context(|| format!("{}: placement has no wire for input {}", cell.name, cell.input()))?;
    let output_wire = placement
        .wires
        .iter()
        .find(|wire| wire.net == cell.output)
        .with_context(|| format!("{}: placement has no wire for output {}", cell.name, cell.output))?;
    let rows = template.tracks_y.len();
    for wire in [input_wire, output_wire] {
        if wire.layer != "Metal1" || wire.rows[0] > wire.rows[1] || wire.rows[1] >= rows {
            bail!("{}: wire of net {} has a bad layer or rows {:?}", cell.name, wire.net, wire.rows);
        }
        if wire.x_track == 0 || wire.x_track >= placement.width_tracks {
            bail!("{}: wire of net {} is off the cell's vertical tracks", cell.name, wire.net);
        }
    }
    if input_wire.rows[1] != input_wire.rows[0] + 1 {
        bail!("{}: the input pin must cover two neighbouring tracks", cell.name);
    }

    let width = template.width(placement.width_tracks as Nm);
    let height = template.height;
    let full = Span { lo: 0, hi: width };
    let cont = rules.nm("Cnt.a")?;
    let endcap = rules.nm("M1.c1")?;
    let column = Column::new(0, template, rules)?;
    let nmos = sizes.device(Kind::Nmos)?;
    let pmos = sizes.device(Kind::Pmos)?;
    let (n_activ, p_activ) = device_spans(&cell.name, nmos.w, pmos.w, template)?;
    let pin = input_pin_span(input_wire.rows[0], template);
    let input_x = template.pitch_x * input_wire.x_track as Nm;
    let output_x = template.pitch_x * output_wire.x_track as Nm;
    if output_x != column.drain_x {
        bail!("{}: the output wire must lie on the drain contacts' track", cell.name);
    }

    let mut shapes = Vec::new();
    let mut add = |layer: &'static str, x: Span, y: Span, net: Option<&str>| {
        shapes.push(Shape { layer, rect: Rect::new(x, y), net: net.map(str::to_string) });
    };

    // wells, implant and ties
    let nwell_x = Span { lo: -template.nwell_overhang, hi: width + template.nwell_overhang };
    let psd_x = Span { lo: -template.psd_overhang, hi: width + template.psd_overhang };
    add("NWell", nwell_x, template.nwell, None);
    add("pSD", psd_x, template.substrate_tie_psd, None);
    add("pSD", psd_x, template.pmos_psd, None);
    add("Activ", full, template.substrate_tie, Some("VSS"));
    add("Activ", full, template.nwell_tie, Some("VDD"));
    let ties = (width / template.pitch_x) as usize;
    for i in 0..ties {
        let x = around(template.pitch_x / 2 + template.pitch_x * i as Nm, cont / 2);
        add("Cont", x, around(0, cont / 2), Some("VSS"));
        add("Cont", x, around(height, cont / 2), Some("VDD"));
    }

    // rails
    let vss_rail = around(0, template.rail_half);
    let vdd_rail = around(height, template.rail_half);
    add("Metal1", full, vss_rail, Some("VSS"));
    add("Metal1", full, vdd_rail, Some("VDD"));

    // devices and gate
    add("Activ", column.activ, n_activ, None);
    add("Activ", column.activ, p_activ, None);
    let gate_endcap = rules.nm("Gat.c")?;
    add("GatPoly", column.gate, Span { lo: n_activ.lo - gate_endcap, hi: p_activ.hi + gate_endcap }, Some(cell.input()));

    // gate contact under the input pin
    let gate_cont_y = gate_contact(pin, n_activ, p_activ, rules)?
        .with_context(|| format!("{}: the gate contact does not fit under the input pin", cell.name))?;
    let gate_cont_x = around(input_x, cont / 2);
    let poly_enclosure = rules.nm("Cnt.d")?;
    let pad_x = Span { lo: gate_cont_x.lo - poly_enclosure, hi: (gate_cont_x.hi + poly_enclosure).max(column.gate.hi) };
    let pad_y = Span { lo: gate_cont_y.lo - poly_enclosure, hi: gate_cont_y.hi + poly_enclosure };
    add("GatPoly", pad_x, pad_y, Some(cell.input()));
    add("Cont", gate_cont_x, gate_cont_y, Some(cell.input()));
    let input_pin_x = around(input_x, template.pin_width / 2);
    add("Metal1", input_pin_x, pin, Some(cell.input()));

    // source contacts and straps to the rails, 0.20 um wide
    let strap_x = around(column.source_x, cont / 2 + 20);
    let n_sources = source_contacts(n_activ, Kind::Nmos, pin, rules)?;
    let p_sources = source_contacts(p_activ, Kind::Pmos, pin, rules)?;
    if n_sources.is_empty() || p_sources.is_empty() {
        bail!("{}: the input pin leaves no room for a source contact", cell.name);
    }
    for contact in &n_sources {
        add("Cont", around(column.source_x, cont / 2), *contact, Some("VSS"));
    }
    for contact in &p_sources {
        add("Cont", around(column.source_x, cont / 2), *contact, Some("VDD"));
    }
    let n_top = n_sources.iter().map(|c| c.hi).max().unwrap_or(0) + endcap;
    let p_bottom = p_sources.iter().map(|c| c.lo).min().unwrap_or(height) - endcap;
    let vss_strap = Span { lo: 0, hi: n_top };
    let vdd_strap = Span { lo: p_bottom, hi: height };
    add("Metal1", strap_x, vss_strap, Some("VSS"));
    add("Metal1", strap_x, vdd_strap, Some("VDD"));

    // drain contacts and the output strap
    let n_drains = contact_column(n_activ, rules)?;
    let p_drains = contact_column(p_activ, rules)?;
    for contact in n_drains.iter().chain(p_drains.iter()) {
        add("Cont", around(column.drain_x, cont / 2), *contact, Some(&cell.output));
    }
    let output_pin_x = around(output_x, template.pin_width / 2);
    let first = template.tracks_y[output_wire.rows[0]] - template.via_room;
    let last = template.tracks_y[output_wire.rows[1]] + template.via_room;
    let output_y = Span {
        lo: first.min(n_drains[0].lo - endcap),
        hi: last.max(p_drains[p_drains.len() - 1].hi + endcap),
    };
    add("Metal1", output_pin_x, output_y, Some(&cell.output));

    // outline
    add("prBoundary", full, Span { lo: 0, hi: height }, None);

    let pins = vec![
        (cell.input().to_string(), Rect::new(input_pin_x, pin)),
        (cell.output.clone(), Rect::new(output_pin_x, output_y)),
        ("VDD".to_string(), Rect::new(full, vdd_rail)),
        ("VSS".to_string(), Rect::new(full, vss_rail)),
    ];
    let labels = vec![
        Label { text: cell.input().to_string(), x: input_x, y: (pin.lo + pin.hi) / 2 / rules.grid * rules.grid },
        Label { text: cell.output.clone(), x: output_x, y: template.tracks_y[rows / 2] },
        Label { text: "VDD".into(), x: width / 2 / rules.grid * rules.grid, y: height },
        Label { text: "VSS".into(), x: width / 2 / rules.grid * rules.grid, y: 0 },
    ];

    let drain_area = (column.activ.hi - column.gate.hi) * (nmos.w + pmos.w);
    let drawing = Drawing { cell: cell.name.clone(), width, height, shapes, pins, labels, drain_area };
    check_grid(&drawing, rules.grid)?;
    Ok(drawing)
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
    use crate::fixtures::{project, CELLS};
    use crate::place::place_single_column;

    pub fn drawn(source: &str) -> (Cell, Sizes, Drawing) {
        let (rules, template, devices) = project();
        let cell = Cell::parse(source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let placement = place_single_column(&cell, &sizes, &template, &rules).unwrap();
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
        // source contact, gate, drain contact: one column in three vertical tracks
        for source in CELLS {
            let (_, _, drawing) = drawn(source);
            assert_eq!(drawing.width, 1440);
        }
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
    fn too_wide_a_device_is_refused() {
        let (rules, template, devices) = project();
        let source = CELLS[2].replace("nmos_w_um = 0.96", "nmos_w_um = 0.965");
        let cell = Cell::parse(&source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let error = format!("{:#}", place_single_column(&cell, &sizes, &template, &rules).unwrap_err());
        assert!(error.contains("exceeds one finger"), "{error}");
        let source = CELLS[2].replace("pmos_w_um = 1.24", "pmos_w_um = 1.245");
        let cell = Cell::parse(&source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let error = format!("{:#}", place_single_column(&cell, &sizes, &template, &rules).unwrap_err());
        assert!(error.contains("pMOS width 1245 nm exceeds one finger"), "{error}");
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
}
