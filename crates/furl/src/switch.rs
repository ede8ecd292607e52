//! Power-switch generators: PMOS headers `furl_hdr_<n>` from the true VDD
//! (Metal2) to the switched rail VDDV.
//!
//! In: [`Tech`] and a drive.  Out: a [`LibCell`] and the header's facts
//! ([`HeaderSpec`]).  A header of drive `x` is `2x` fingers of
//! `sg13_lv_pmos` W = 1.00 µm, L = 0.13 µm laid as mirrored stripes:
//! sources (VDD) at both ends and every other column, drains (VDDV) shared
//! between two fingers each.
//!
//! ```text
//!  VDDV rail ═══════════════════════════════════════════  (Metal1, top edge)
//!             ║D            ║D            ║D               drain strips up to the rail
//!   [S]|g|[D]|g|[S]|g|[D]|g|[S]  ...                       PMOS line (NWell, pSD)
//!    ║     ║     ║     ║     ║
//!    ║  ═══poly bar════ [EN pad] ═══                       gates joined below the line
//!    ║           ║           ║
//!   ═╩═══════════╩═══════════╩══ source bus (Metal1) ══ Via1 ══ VDD strap (Metal2, vertical)
//!  VSS rail ═════════════════════════════════════════════ (Metal1, bottom edge)
//! ```
//! The VDD straps lie on Metal2 tracks x = 0.48 + k·1.92 µm, edge to edge,
//! so headers stacked in a column share the strap at x = 0.48.

use furl_geom::{Direction, Layer, PinUse, Rect};

use crate::cells::{add_pin, frame, sd_contacts, CellClass, LibCell};
use crate::tech::Tech;

/// What a header is, for reports and netlists.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct HeaderSpec {
    pub name: String,
    pub drive: i64,
    pub fingers: i64,
    /// Finger width and gate length, nm.
    pub finger_w: i64,
    pub l: i64,
    pub vias_per_strap: i64,
    pub straps: Vec<i64>,
}

/// Finger width of the headers (nm): inside the PMOS band (fold_max_wp 1.14 µm).
pub const HEADER_FINGER_W: i64 = 1000;
/// x of the first true-VDD strap (a Metal2 track, the same in every header).
pub const VDD_STRAP_X: i64 = 480;
/// Distance between VDD straps.
pub const VDD_STRAP_PITCH: i64 = 1920;

/// The header of drive `drive` (1, 2, 4, 8, 16...).
pub fn header(t: &Tech, drive: i64) -> (LibCell, HeaderSpec) {
    let r = &t.rules;
    let tp = &t.template;
    let h = tp.height.0;
    let (cs, enc, cg) = (r.cnt_size.0, r.cnt_act_enc.0, r.cnt_act_to_gat.0);
    let gl = tp_gate_l(t);
    let nf = 2 * drive;
    let pitch = cs + 2 * cg + gl; // contact column to contact column
    // An NWell tie at the left end joins the header's NWell to its own VDD,
    // so the body of the switch never waits for a tap: N+ Activ, one contact
    // column, pSD kept pSD.d1 off it; the PMOS line starts Act.b further.
    // The tie stays pSD.a clear of the band's edges, so the band keeps its
    // width around the opening (below: 1.64 + 0.31 + pSD.d1; above: to 2.90).
    let tx0 = r.psd_width.0 / 2 + r.psd_space_nact_nw.0; // band strip pSD.a/2 at the edge
    let ntie = Rect::new(tx0, tp.psd_y.0 + r.psd_width.0 + r.psd_space_nact_nw.0, tx0 + cs + 2 * enc, 2900);
    let ax0 = ntie.p1.x.0 + r.act_space.0;
    let cx0 = ax0 + enc + cs / 2;
    let cols: Vec<i64> = (0..=nf).map(|i| cx0 + i * pitch).collect();
    let ax1 = cols[nf as usize] + cs / 2 + enc;
    let site = tp.site_width.0;
    let sites = (ax1 + tp.edge_pact.0 + site - 1) / site;
    let name = format!("furl_hdr_{drive}");
    let mut c = frame(t, &name, sites, Some(ntie));
    c.add(Layer::Activ, ntie, Some("VDD"));
    let tx = ntie.center().x.0;
    for k in sd_contacts(t, tx, ntie.p0.y.0, ntie.p1.y.0, "VDD") {
        c.add(Layer::Cont, k, Some("VDD"));
    }

    let wf = HEADER_FINGER_W;
    let act = Rect::new(ax0, tp.pmos_y1.0 - wf, ax1, tp.pmos_y1.0);
    c.add(Layer::Activ, act, None);
    let ec = r.m1_cnt_endcap.0;

    // Gates and the poly bar joining them below the line.
    let bar = Rect::new(cols[0] + pitch / 2 - gl / 2, tp.gate_cnt_y.0 - cs / 2 - r.cnt_gat_enc.0, cols[nf as usize] - pitch / 2 + gl / 2, tp.gate_cnt_y.0 + cs / 2 + r.cnt_gat_enc.0);
    c.add(Layer::GatPoly, bar, Some("SLEEP"));
    for i in 0..nf {
        let gx = cols[i as usize] + pitch / 2;
        c.add(Layer::GatPoly, Rect::new(gx - gl / 2, bar.p0.y.0, gx + gl / 2, act.p1.y.0 + r.gat_endcap.0), Some("SLEEP"));
    }

    // Source bus and straps.
    let bus = Rect::new(tx - cs / 2, 400, cols[nf as usize] + cs / 2, 1250);
    c.add(Layer::Metal1, bus, Some("VDD"));
    let tie_top = sd_contacts(t, tx, ntie.p0.y.0, ntie.p1.y.0, "VDD").iter().map(|k| k.p1.y.0).max().unwrap_or(ntie.p1.y.0);
    c.add(Layer::Metal1, Rect::new(tx - cs / 2, bus.p0.y.0, tx + cs / 2, tie_top + r.m1_cnt_endcap.0), Some("VDD"));
    let v = r.v1_size.0;
    let vias_y: Vec<i64> = {
        let step = v + r.v1_space.0;
        let room = bus.height().0 - 2 * r.v1_m1_endcap.0;
        let n = (room - v) / step + 1;
        let y0 = bus.p0.y.0 + r.v1_m1_endcap.0 + (room - (n * v + (n - 1) * r.v1_space.0)) / 2 + v / 2;
        (0..n).map(|k| y0 + k * step).collect()
    };
    let hw = tp.vdd_m2_width.0 / 2;
    let mut straps = Vec::new();
    let mut x = VDD_STRAP_X;
    while x + v / 2 + r.v1_m1_enc.0 <= bus.p1.x.0 && x + hw <= sites * site - r.m2_space.0 / 2 {
        if x - v / 2 - r.v1_m1_enc.0 >= bus.p0.x.0 {
            let s = Rect::new(x - hw, 0, x + hw, h);
            c.add(Layer::Metal2, s, Some("VDD"));
            add_pin(&mut c, "VDD", Direction::Inout, PinUse::Power, Layer::Metal2, s);
            for y in &vias_y {
                c.add(Layer::Via1, Rect::centered(x, *y, v, v), Some("VDD"));
            }
            straps.push(x);
        }
        x += VDD_STRAP_PITCH;
    }

    // Contacts and strips: even columns are sources (down to the bus), odd
    // columns drains (up to the VDDV rail).
    let mut en_col = None;
    for (i, cx) in cols.iter().enumerate() {
        let net = if i % 2 == 0 { "VDD" } else { "VDDV" };
        let cts = sd_contacts(t, *cx, act.p0.y.0, act.p1.y.0, net);
        for k in &cts {
            c.add(Layer::Cont, *k, Some(net));
        }
        let lo = cts.iter().map(|k| k.p0.y.0).min().unwrap_or(act.p0.y.0);
        let hi = cts.iter().map(|k| k.p1.y.0).max().unwrap_or(act.p1.y.0);
        if i % 2 == 0 {
            c.add(Layer::Metal1, Rect::new(cx - cs / 2, bus.p0.y.0, cx + cs / 2, hi + ec), Some("VDD"));
        } else {
            c.add(Layer::Metal1, Rect::new(cx - cs / 2, lo - ec, cx + cs / 2, h), Some("VDDV"));
            // The enable pad goes under the drain column nearest a free Metal2 track.
            let track = ((cx + site / 2) / site) * site;
            let d = (track - cx).abs();
            let free = !straps.iter().any(|s| (s - track).abs() < site);
            if free && en_col.map_or(true, |(bd, _, _)| d < bd) {
                en_col = Some((d, *cx, track));
            }
        }
    }
    // Enable: gate contact on the bar under a drain column, and an M1 pad
    // reaching the nearest free Metal2 track (x) on Metal1 track y = 1.68.
    let (_, ex, track) = en_col.unwrap_or((0, cols[1], cols[1]));
    let gc = Rect::centered(ex, tp.gate_cnt_y.0, cs, cs);
    c.add(Layer::Cont, gc, Some("SLEEP"));
    let px0 = ex.min(track - v / 2 - r.v1_m1_enc.0) - 125;
    let px1 = ex.max(track + v / 2 + r.v1_m1_enc.0) + 125;
    let pad = Rect::new(px0.max(ex - 250), 1490, px1.min(ex + 250), 1870);
    c.add(Layer::Metal1, pad, Some("SLEEP"));
    add_pin(&mut c, "SLEEP", Direction::Input, PinUse::Signal, Layer::Metal1, pad);

    let spec = HeaderSpec {
        name: name.clone(),
        drive,
        fingers: nf,
        finger_w: wf,
        l: gl,
        vias_per_strap: vias_y.len() as i64,
        straps,
    };
    let lc = LibCell {
        cell: c,
        class: CellClass::Switch,
        sites,
        tapless: true,
        has_devices: true,
        functions: Default::default(),
    };
    (lc, spec)
}

fn tp_gate_l(t: &Tech) -> i64 {
    t.devices.get("sg13_lv_pmos").map(|d| d.min_l.0).unwrap_or(130)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn tech() -> Tech {
        Tech::load(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml")).unwrap()
    }

    #[test]
    fn headers_double_and_keep_the_strap() {
        let t = tech();
        let mut prev = 0;
        for d in [1, 2, 4, 8, 16] {
            let (lc, s) = header(&t, d);
            assert_eq!(s.fingers * s.finger_w, 2000 * d, "total W doubles per drive");
            assert!(s.straps.contains(&VDD_STRAP_X), "{}: strap on x = 0.48", s.name);
            assert!(lc.sites > prev);
            prev = lc.sites;
            // VDD never touches the VDDV rail on Metal1.
            let rail = lc.cell.pins["VDDV"].shapes[0].1;
            for sh in lc.cell.on(Layer::Metal1).filter(|x| x.net.as_deref() == Some("VDD")) {
                assert!(rail.p0.y.0 - sh.rect.p1.y.0 >= t.rules.m1_space.0);
            }
        }
    }
}
