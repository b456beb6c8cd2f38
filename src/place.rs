use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use crate::cell::{Cell, Kind, Sizes};
use crate::tech::{Nm, Rules};
use crate::template::{contact_column, Span, Template};

/// A transistor's place: its poly column, orientation and finger count.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Slot {
    pub device: String,
    pub column: u32,
    pub flip: bool,
    pub fingers: u32,
}

/// A Metal1 segment of a net on one vertical track, covering horizontal tracks `rows[0]..=rows[1]`.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Wire {
    pub net: String,
    pub layer: String,
    pub x_track: u32,
    pub rows: [usize; 2],
}

/// What `geslice place` writes to `build/CELL/placement.json`.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Placement {
    pub cell: String,
    pub width_tracks: u32,
    pub slots: Vec<Slot>,
    pub wires: Vec<Wire>,
}

pub const INVERTER_TRACKS: u32 = 3;

/// Places a one-column cell: both devices share the gate column, the input pin is on
/// vertical track 1 and the output strap on track 2.
pub fn place_single_column(cell: &Cell, sizes: &Sizes, template: &Template, rules: &Rules) -> Result<Placement> {
    let nmos = sizes.device(Kind::Nmos)?;
    let pmos = sizes.device(Kind::Pmos)?;
    let (n_activ, p_activ) = device_spans(&cell.name, nmos.w, pmos.w, template)?;

    let mut best: Option<(usize, usize, Nm)> = None;
    for row in 0..template.tracks_y.len() - 1 {
        let pin = input_pin_span(row, template);
        if gate_contact(pin, n_activ, p_activ, rules)?.is_none() {
            continue;
        }
        let n_kept = source_contacts(n_activ, Kind::Nmos, pin, rules)?.len();
        let p_kept = source_contacts(p_activ, Kind::Pmos, pin, rules)?.len();
        if n_kept == 0 || p_kept == 0 {
            continue;
        }
        let kept = n_kept + p_kept;
        let offset = ((pin.lo + pin.hi) / 2 - (n_activ.hi + p_activ.lo) / 2).abs();
        let better = match best {
            None => true,
            Some((_, best_kept, best_offset)) => kept > best_kept || (kept == best_kept && offset < best_offset),
        };
        if better {
            best = Some((row, kept, offset));
        }
    }
    let Some((row, _, _)) = best else {
        bail!("{}: no pair of Metal1 tracks leaves room for the input pin between the devices", cell.name);
    };

    Ok(Placement {
        cell: cell.name.clone(),
        width_tracks: INVERTER_TRACKS,
        slots: vec![
            Slot { device: nmos.name.clone(), column: 0, flip: false, fingers: 1 },
            Slot { device: pmos.name.clone(), column: 0, flip: false, fingers: 1 },
        ],
        wires: vec![
            Wire { net: cell.input().to_string(), layer: "Metal1".into(), x_track: 1, rows: [row, row + 1] },
            Wire {
                net: cell.output.clone(),
                layer: "Metal1".into(),
                x_track: 2,
                rows: [0, template.tracks_y.len() - 1],
            },
        ],
    })
}

/// Activ spans of single-finger devices: nMOS at the foot of its band, pMOS at the top of its band,
/// which leaves the widest gap for the input pin.
pub fn device_spans(cell: &str, n: Nm, p: Nm, template: &Template) -> Result<(Span, Span)> {
    if n > template.nmos_band.len() {
        bail!("{cell}: nMOS width {n} nm exceeds one finger ({} nm); fingers are not supported yet", template.nmos_band.len());
    }
    if p > template.pmos_band.len() {
        bail!("{cell}: pMOS width {p} nm exceeds one finger ({} nm); fingers are not supported yet", template.pmos_band.len());
    }
    let n_activ = Span { lo: template.nmos_band.lo, hi: template.nmos_band.lo + n };
    let p_activ = Span { lo: template.pmos_band.hi - p, hi: template.pmos_band.hi };
    Ok((n_activ, p_activ))
}

pub fn input_pin_span(row: usize, template: &Template) -> Span {
    Span { lo: template.tracks_y[row] - template.via_room, hi: template.tracks_y[row + 1] + template.via_room }
}

/// The gate contact's y span inside the input pin, if one fits between the devices.
pub fn gate_contact(pin: Span, n_activ: Span, p_activ: Span, rules: &Rules) -> Result<Option<Span>> {
    let cont = rules.nm("Cnt.a")?;
    let lo = (n_activ.hi + rules.nm("Cnt.e")?).max(pin.lo + rules.nm("M1.c1")?);
    let hi = (p_activ.lo - rules.nm("Cnt.e")? - cont).min(pin.hi - rules.nm("M1.c1")? - cont);
    if lo > hi {
        return Ok(None);
    }
    let grid = rules.grid;
    let centred = ((pin.lo + pin.hi) / 2 - cont / 2).div_euclid(grid) * grid;
    let bottom = centred.clamp(lo, hi);
    Ok(Some(Span { lo: bottom, hi: bottom + cont }))
}

/// Source contacts that keep M1.b between the source strap and the input pin.
pub fn source_contacts(activ: Span, kind: Kind, pin: Span, rules: &Rules) -> Result<Vec<Span>> {
    let clearance = rules.nm("M1.c1")? + rules.nm("M1.b")?;
    Ok(contact_column(activ, rules)?
        .into_iter()
        .filter(|contact| match kind {
            Kind::Nmos => contact.hi + clearance <= pin.lo,
            Kind::Pmos => contact.lo - clearance >= pin.hi,
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fixtures::{project, CELLS};

    fn input_rows(source: &str) -> [usize; 2] {
        let (rules, template, devices) = project();
        let cell = Cell::parse(source).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let placement = place_single_column(&cell, &sizes, &template, &rules).unwrap();
        placement.wires.iter().find(|wire| wire.net == "A").unwrap().rows
    }

    #[test]
    fn input_pin_takes_the_tracks_that_keep_most_source_contacts() {
        // a narrow nMOS leaves the lower tracks free, a narrow pMOS the upper ones
        assert_eq!(input_rows(CELLS[0]), [1, 2]);
        assert_eq!(input_rows(CELLS[1]), [2, 3]);
    }

    #[test]
    fn equal_counts_go_to_the_pair_nearest_the_gap() {
        // the full-band cell keeps four source contacts on rows 1-2 and on rows 2-3
        let (rules, template, _) = project();
        let n_activ = template.nmos_band;
        let p_activ = template.pmos_band;
        let kept = |row| {
            let pin = input_pin_span(row, &template);
            source_contacts(n_activ, Kind::Nmos, pin, &rules).unwrap().len()
                + source_contacts(p_activ, Kind::Pmos, pin, &rules).unwrap().len()
        };
        assert_eq!(kept(1), kept(2));
        assert_eq!(input_rows(CELLS[2]), [2, 3]);
    }

    #[test]
    fn same_request_gives_the_same_placement() {
        let (rules, template, devices) = project();
        let cell = Cell::parse(CELLS[0]).unwrap();
        let sizes = cell.size(&devices, &template, &rules).unwrap();
        let first = place_single_column(&cell, &sizes, &template, &rules).unwrap();
        let second = place_single_column(&cell, &sizes, &template, &rules).unwrap();
        assert_eq!(first, second);
    }

    #[test]
    fn devices_that_leave_no_room_for_the_pin_are_refused() {
        let (rules, template, devices) = project();
        let source = CELLS[2].replace("nmos_w_um = 0.96", "nmos_w_um = 0.3");
        let cell = Cell::parse(&source).unwrap();
        let mut sizes = cell.size(&devices, &template, &rules).unwrap();
        assert!(place_single_column(&cell, &sizes, &template, &rules).is_ok());

        // a contact that cannot fit in the nMOS leaves no source contact at all
        sizes.devices[0].w = 290;
        let error = format!("{:#}", place_single_column(&cell, &sizes, &template, &rules).unwrap_err());
        assert!(error.contains("too narrow for a contact"), "{error}");
    }
}
