use anyhow::{bail, Result};

use crate::tech::{um_to_nm, Nm, Rules};

/// A closed interval in y or x, in nanometres.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Span {
    pub lo: Nm,
    pub hi: Nm,
}

impl Span {
    pub fn len(&self) -> Nm {
        self.hi - self.lo
    }
}

/// The row template, every value derived from the rules file.
#[derive(Debug, Clone)]
pub struct Template {
    pub pitch_x: Nm,
    pub height: Nm,
    pub rail_half: Nm,
    pub substrate_tie: Span,
    pub substrate_tie_psd: Span,
    pub nwell_tie: Span,
    pub nmos_band: Span,
    pub pmos_band: Span,
    pub nwell: Span,
    pub pmos_psd: Span,
    pub nwell_overhang: Nm,
    pub psd_overhang: Nm,
    pub tracks_y: Vec<Nm>,
    pub bit_pitch: Nm,
    pub pin_width: Nm,
    pub via_room: Nm,
    pub gate_length: Nm,
}

pub const BIT_PITCH_TRACKS: Nm = 6;

impl Template {
    pub fn derive(rules: &Rules) -> Result<Template> {
        let grid = rules.grid;
        let pitch_x = um_to_nm(rules.site.width_um);
        let height = um_to_nm(rules.site.height_um);
        let metal1_pitch = um_to_nm(rules.routing.metal1_pitch_um);
        let rail_half = um_to_nm(rules.routing.rail_width_um) / 2;
        let wire_half = um_to_nm(rules.routing.metal1_wire_um) / 2;
        let nwell_edge = um_to_nm(rules.site.nwell_edge_um);
        if um_to_nm(rules.routing.metal2_pitch_um) != pitch_x {
            bail!("the Metal2 pitch must equal the site width, because pins sit on the vertical tracks");
        }

        let cont = rules.nm("Cnt.a")?;
        let cont_in_activ = rules.nm("Cnt.c")?;
        let metal1_space = rules.nm("M1.b")?;
        let gate_endcap = rules.nm("Gat.c")?;
        let gate_to_activ = rules.nm("Gat.d")?;

        // ties: one contact row with its Activ enclosure, centred on each rail
        let tie_half = cont / 2 + cont_in_activ;
        let substrate_tie = Span { lo: -tie_half, hi: tie_half };
        let nwell_tie = Span { lo: height - tie_half, hi: height + tie_half };
        let psd_overhang = rules.nm("pSD.c1")?;
        let substrate_tie_psd = Span { lo: -tie_half - psd_overhang, hi: tie_half + psd_overhang };

        // device bands
        let nmos_band = Span { lo: substrate_tie_psd.hi + rules.nm("pSD.j")?, hi: nwell_edge - rules.nm("NW.d")? };
        let pmos_psd = Span { lo: nwell_edge, hi: nwell_tie.lo - rules.nm("pSD.d1")? };
        let pmos_band = Span {
            lo: (nwell_edge + rules.nm("NW.c")?).max(pmos_psd.lo + rules.nm("pSD.i")?),
            hi: pmos_psd.hi - rules.nm("pSD.i")?,
        };
        let nwell_overhang = rules.nm("NW.e")?;
        let nwell = Span { lo: nwell_edge, hi: nwell_tie.hi + nwell_overhang };

        let min_width = rules.nm("Act.a")?;
        for (name, band) in [("nMOS", nmos_band), ("pMOS", pmos_band)] {
            if band.len() < min_width {
                bail!("the {name} band {}..{} nm is narrower than Act.a", band.lo, band.hi);
            }
        }
        if nmos_band.lo - gate_endcap - substrate_tie.hi < gate_to_activ {
            bail!("the nMOS gate end cap comes within Gat.d of the substrate tie");
        }
        if nwell_tie.lo - (pmos_band.hi + gate_endcap) < gate_to_activ {
            bail!("the pMOS gate end cap comes within Gat.d of the NWell tie");
        }
        let gate_contact = cont + 2 * rules.nm("Cnt.e")?;
        if pmos_band.lo - nmos_band.hi < gate_contact {
            bail!("no gate contact fits between the bands ({} nm, needs {gate_contact} nm)", pmos_band.lo - nmos_band.hi);
        }
        if nwell_edge - nmos_band.hi < rules.nm("pSD.d")? {
            bail!("the pMOS pSD comes within pSD.d of the nMOS band");
        }
        if nmos_band.lo - substrate_tie.hi < rules.nm("Act.b")? {
            bail!("the nMOS band comes within Act.b of the substrate tie");
        }
        if substrate_tie_psd.hi - cont / 2 < rules.nm("Cnt.g2")? {
            bail!("the substrate tie's pSD overlaps its contacts by less than Cnt.g2");
        }
        if nwell_tie.lo + cont_in_activ - pmos_psd.hi < rules.nm("Cnt.g1")? {
            bail!("the NWell tie contacts come within Cnt.g1 of the pSD edge");
        }

        // horizontal Metal1 tracks that keep M1.b to both rails
        let mut tracks_y = Vec::new();
        let mut y = metal1_pitch;
        while y + wire_half <= height - rail_half - metal1_space {
            if y - wire_half >= rail_half + metal1_space {
                tracks_y.push(y);
            }
            y += metal1_pitch;
        }
        if tracks_y.len() < 2 {
            bail!("fewer than two horizontal Metal1 tracks fit between the rails");
        }

        let via = rules.nm("V1.a")?;
        let via_room = via / 2 + rules.nm("V1.c1")?;
        let pin_width = round_up(via + 2 * rules.nm("V1.c")?, 2 * grid).max(rules.nm("M1.a")?);
        let min_area = (rules.value("M1.d")? * 1.0e6).round() as Nm;
        if pin_width * (metal1_pitch + 2 * via_room) < min_area {
            bail!("a two-track pin is smaller than M1.d");
        }

        Ok(Template {
            pitch_x,
            height,
            rail_half,
            substrate_tie,
            substrate_tie_psd,
            nwell_tie,
            nmos_band,
            pmos_band,
            nwell,
            pmos_psd,
            nwell_overhang,
            psd_overhang,
            tracks_y,
            bit_pitch: BIT_PITCH_TRACKS * pitch_x,
            pin_width,
            via_room,
            gate_length: rules.nm("Gat.a")?,
        })
    }

    pub fn width(&self, tracks: Nm) -> Nm {
        tracks * self.pitch_x
    }
}

pub fn round_up(value: Nm, step: Nm) -> Nm {
    (value + step - 1).div_euclid(step) * step
}

/// Contacts in one column of a diffusion, spaced by Cnt.b and centred in the Activ.
pub fn contact_column(activ: Span, rules: &Rules) -> Result<Vec<Span>> {
    let cont = rules.nm("Cnt.a")?;
    let pitch = cont + rules.nm("Cnt.b")?;
    let usable = Span { lo: activ.lo + rules.nm("Cnt.c")?, hi: activ.hi - rules.nm("Cnt.c")? };
    if usable.len() < cont {
        bail!("a diffusion of {} nm is too narrow for a contact", activ.len());
    }
    let count = (usable.len() - cont) / pitch + 1;
    let spread = cont + (count - 1) * pitch;
    let start = (usable.lo + (usable.len() - spread) / 2).div_euclid(rules.grid) * rules.grid;
    Ok((0..count).map(|i| Span { lo: start + i * pitch, hi: start + i * pitch + cont }).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const RULES: &str = include_str!("../tech/rules.toml");

    fn derive_with(changes: &[(&str, &str)]) -> Result<Template> {
        let mut text = RULES.to_string();
        for (name, value) in changes {
            let marker = format!("name = \"{name}\"");
            let start = text.find(&marker).unwrap_or_else(|| panic!("no rule {name}"));
            let value_at = start + text[start..].find("value = ").unwrap();
            let end = value_at + text[value_at..].find('\n').unwrap();
            text = format!("{}value = {value}{}", &text[..value_at], &text[end..]);
        }
        Template::derive(&Rules::parse(&text)?)
    }

    fn error_of(changes: &[(&str, &str)]) -> String {
        format!("{:#}", derive_with(changes).expect_err("derivation should fail"))
    }

    #[test]
    fn derived_values_equal_the_template_table() {
        let t = derive_with(&[]).unwrap();
        assert_eq!(t.height, 3780);
        assert_eq!(t.pitch_x, 480);
        assert_eq!(t.rail_half, 220);
        assert_eq!(t.substrate_tie, Span { lo: -150, hi: 150 });
        assert_eq!(t.substrate_tie_psd, Span { lo: -180, hi: 180 });
        assert_eq!(t.nwell_tie, Span { lo: 3630, hi: 3930 });
        assert_eq!(t.nmos_band, Span { lo: 480, hi: 1440 });
        assert_eq!(t.pmos_band, Span { lo: 2060, hi: 3300 });
        assert_eq!(t.nwell, Span { lo: 1750, hi: 4170 });
        assert_eq!(t.pmos_psd, Span { lo: 1750, hi: 3600 });
        assert_eq!(t.nwell_overhang, 240);
        assert_eq!(t.tracks_y, vec![840, 1260, 1680, 2100, 2520, 2940]);
        assert_eq!(t.bit_pitch, 2880);
        assert_eq!(t.nmos_band.len(), 960);
        assert_eq!(t.pmos_band.len(), 1240);
        assert_eq!(t.gate_length, 130);
        assert_eq!(t.pin_width, 210);
        assert_eq!(t.via_room, 145);
    }

    #[test]
    fn rail_rows_join_the_tracks_only_at_the_old_spacing() {
        // the rows at 0.42 and 3.36 um sit 0.12 um from a rail
        let at_limit = derive_with(&[("M1.b", "0.12")]).unwrap();
        assert_eq!(at_limit.tracks_y.first(), Some(&420));
        assert_eq!(at_limit.tracks_y.last(), Some(&3360));
        let past = derive_with(&[("M1.b", "0.125")]).unwrap();
        assert_eq!(past.tracks_y, vec![840, 1260, 1680, 2100, 2520, 2940]);
    }

    #[test]
    fn nmos_end_cap_needs_gat_d_to_the_tie() {
        assert!(derive_with(&[("Gat.d", "0.15")]).is_ok());
        assert!(error_of(&[("Gat.d", "0.155")]).contains("nMOS gate end cap"));
    }

    #[test]
    fn pmos_end_cap_needs_gat_d_to_the_tie() {
        assert!(derive_with(&[("Gat.d", "0.15"), ("pSD.d1", "0.03")]).is_ok());
        assert!(error_of(&[("Gat.d", "0.15"), ("pSD.d1", "0.025")]).contains("pMOS gate end cap"));
    }

    #[test]
    fn gate_contact_must_fit_between_the_bands() {
        assert!(derive_with(&[("Cnt.e", "0.23")]).is_ok());
        assert!(error_of(&[("Cnt.e", "0.235")]).contains("no gate contact fits"));
    }

    #[test]
    fn band_must_hold_the_narrowest_activ() {
        assert!(derive_with(&[("Act.a", "0.96")]).is_ok());
        assert!(error_of(&[("Act.a", "0.965")]).contains("nMOS band"));
    }

    #[test]
    fn pmos_implant_keeps_psd_d_from_the_nmos_band() {
        assert!(derive_with(&[("pSD.d", "0.31")]).is_ok());
        assert!(error_of(&[("pSD.d", "0.315")]).contains("pSD.d"));
    }

    #[test]
    fn ties_keep_their_spacing_and_implant_overlap() {
        assert!(derive_with(&[("Act.b", "0.33")]).is_ok());
        assert!(error_of(&[("Act.b", "0.335")]).contains("Act.b"));
        assert!(derive_with(&[("Cnt.g2", "0.10")]).is_ok());
        assert!(error_of(&[("Cnt.g2", "0.105")]).contains("Cnt.g2"));
        assert!(derive_with(&[("Cnt.g1", "0.10")]).is_ok());
        assert!(error_of(&[("Cnt.g1", "0.105")]).contains("Cnt.g1"));
    }

    #[test]
    fn pins_meet_metal1_width_and_area() {
        // a 0.21 um pin over two tracks and the via room is 0.21 x 0.71 um
        assert!(derive_with(&[("M1.d", "0.1491")]).is_ok());
        assert!(error_of(&[("M1.d", "0.1492")]).contains("M1.d"));
        assert_eq!(derive_with(&[("M1.a", "0.22")]).unwrap().pin_width, 220);
    }

    #[test]
    fn bands_move_with_their_rules() {
        let t = derive_with(&[("pSD.j", "0.305")]).unwrap();
        assert_eq!(t.nmos_band.lo, 485);
        let t = derive_with(&[("NW.c", "0.32")]).unwrap();
        assert_eq!(t.pmos_band.lo, 2070);
        let t = derive_with(&[("pSD.i", "0.32")]).unwrap();
        assert_eq!(t.pmos_band, Span { lo: 2070, hi: 3280 });
    }

    #[test]
    fn contact_column_fits_what_the_diffusion_allows() {
        let rules = Rules::parse(RULES).unwrap();
        let error = format!("{:#}", contact_column(Span { lo: 0, hi: 295 }, &rules).unwrap_err());
        assert!(error.contains("too narrow for a contact"), "{error}");
        assert_eq!(contact_column(Span { lo: 0, hi: 300 }, &rules).unwrap().len(), 1);

        // 0.96 um less two 0.07 um enclosures leaves 0.82 um, and three contacts need 0.16 + 2 x 0.34 = 0.84 um
        let contacts = contact_column(Span { lo: 0, hi: 960 }, &rules).unwrap();
        assert_eq!(contacts, vec![Span { lo: 230, hi: 390 }, Span { lo: 570, hi: 730 }]);
        assert_eq!(contact_column(Span { lo: 0, hi: 975 }, &rules).unwrap().len(), 2);
        assert_eq!(contact_column(Span { lo: 0, hi: 980 }, &rules).unwrap().len(), 3);
    }

    #[test]
    fn garbled_rules_fail_with_the_rule_named() {
        let text = RULES.replace("name = \"Gat.d\"", "name = \"Gat.dd\"");
        let error = format!("{:#}", Template::derive(&Rules::parse(&text).unwrap()).unwrap_err());
        assert!(error.contains("rule Gat.d is missing"), "{error}");

        let error = format!("{:#}", derive_with(&[("Gat.c", "0.1825")]).unwrap_err());
        assert!(error.contains("off the 5 nm grid"), "{error}");

        let error = format!("{:#}", Rules::parse(&RULES.replace("value = 0.07", "value = -0.07")).unwrap_err());
        assert!(error.contains("negative"), "{error}");

        let error = format!("{:#}", Rules::parse(&RULES.replace("value = 0.21", "value = \"0.21\"")).unwrap_err());
        assert!(error.contains("value"), "{error}");

        let error = format!("{:#}", Template::derive(&Rules::parse(&RULES.replace("metal2_pitch_um = 0.48", "metal2_pitch_um = 0.42")).unwrap()).unwrap_err());
        assert!(error.contains("Metal2 pitch"), "{error}");
    }
}
