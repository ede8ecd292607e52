//! The staged-wake-up headers `furl_hdrchain_small|large`, drawn by code:
//! a PMOS header from the true VDD (Metal2) to the switched rail VDDV plus
//! an always-on enable buffer.  (The plain headers `furl_hdr_<n>` and the
//! footers `furl_ftr_<n>` come from their stick files through the placer
//! and router.)
//!
//! In: [`Tech`].  Out: a [`LibCell`] and the header's facts
//! ([`HeaderSpec`]).  The header part of drive `x` is `2x` fingers of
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
//!
//! Staged-wake-up headers `furl_hdrchain_small|large` ([`header_chain`]) add
//! a two-inverter enable buffer (SLEEP_IN -> SLEEP_OUT) on the true VDD at
//! the right end, with their own substrate tie.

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

/// Gate length of the trickle header `furl_hdrchain_small` (nm).  Four times
/// the minimum: the saturation current of the trickle finger pair (the
/// inrush it lets into an empty VDDV) drops roughly with 1/L, and its
/// leakage with it, so the first stage of a wake-up chain charges the
/// domain slowly without a current spike on the true VDD.
pub const CHAIN_SMALL_L: i64 = 520;
/// Buffer devices of the staged headers (nm): NMOS W, PMOS W, L.
pub const CHAIN_BUF_WN: i64 = 500;
pub const CHAIN_BUF_WP: i64 = 800;

/// The staged-wake-up headers: `furl_hdrchain_small` (2 fingers of 1.00 µm
/// at L = [`CHAIN_SMALL_L`]) and `furl_hdrchain_large` (8 fingers of 1.00 µm
/// at L = 0.13 µm, as `furl_hdr_4`).  SLEEP_IN drives the header gates and a
/// two-inverter buffer whose output SLEEP_OUT drives the next header of a
/// column (SLEEP high = off).  The buffer runs on the true VDD (its PMOS
/// sources reach the VDD straps through Via1 and a Metal2 jumper) and VSS;
/// its NMOS body is tied to VSS by a substrate tie inside the cell.
///
/// ```text
///   header ... [S]   | [n1] g1 [VDD] g2   [OUT]  [P+ tie]
///   gate bar ════════════╝      ║(n1 to g2 on M1, gap row)
///                        [n1] g1 [VSS] g2   [OUT]
/// ```
pub fn header_chain(t: &Tech, large: bool) -> (LibCell, HeaderSpec) {
    let name = if large { "furl_hdrchain_large" } else { "furl_hdrchain_small" };
    let (nf, gl) = if large { (8, tp_gate_l(t)) } else { (2, CHAIN_SMALL_L) };
    build(t, name, nf, gl)
}

fn build(t: &Tech, name: &str, nf: i64, gl: i64) -> (LibCell, HeaderSpec) {
    let r = &t.rules;
    let tp = &t.template;
    let h = tp.height.0;
    let (cs, enc, cg) = (r.cnt_size.0, r.cnt_act_enc.0, r.cnt_act_to_gat.0);
    let drive = nf / 2;
    let pitch = cs + 2 * cg + gl; // contact column to contact column
    let (supply, rail, gate) = ("VDD", "VDDV", "SLEEP_IN");
    let wf = HEADER_FINGER_W;
    let site = tp.site_width.0;
    let ec = r.m1_cnt_endcap.0;
    let isl = tp.psd_tie_y0.0; // pSD.a/2 (= pSD.b/2) band or island margin
    let pd = r.psd_space_nact_nw.0;
    let tx0 = isl + pd;
    // The tie joins the body to the switch's own source, so the body never
    // waits for a tap: an N+ tie in the NWell inside an opening of the pSD
    // band (pSD.a below it, to 2.90 above).
    let tie = Rect::new(tx0, tp.psd_y.0 + r.psd_width.0 + pd, tx0 + cs + 2 * enc, 2900);
    let ax0 = tie.p1.x.0 + r.act_space.0;
    let cx0 = ax0 + enc + cs / 2;
    let cols: Vec<i64> = (0..=nf).map(|i| cx0 + i * pitch).collect();
    let ax1 = cols[nf as usize] + cs / 2 + enc;
    // Buffer columns (staged headers): n1, shared source, OUT; then the
    // substrate tie.  Pitch `bp` at L = 0.13; OUT sits farther from g2 so
    // that the n1 jumper on the g2 contact keeps M1.b from the OUT strip.
    let lmin = tp_gate_l(t);
    let bp = cs + 2 * cg + lmin;
    let bc0 = ax1 + r.act_space.0 + enc + cs / 2;
    let bc1 = bc0 + bp;
    let bg2 = bc1 + bp / 2;
    let bc2 = bg2 + cs / 2 + r.m1_cnt_endcap.0 + r.m1_space.0 + cs / 2;
    // Substrate tie right of OUT: its pSD island keeps pSD.d from the N+
    // Activ, pSD.b/2 from the bottom and right edges, and ends at 1.135 µm,
    // pSD.b below the band; its top (1.105) puts two contacts on the 5 nm grid.
    let psd_isl_x0 = bc2 + cs / 2 + enc + r.psd_space_nact.0;
    let ptie = Rect::new(psd_isl_x0 + r.psd_enc_pact_pw.0, isl + r.psd_enc_pact_pw.0, psd_isl_x0 + r.psd_enc_pact_pw.0 + cs + 2 * enc, 1105);
    let right = ptie.p1.x.0 + r.psd_enc_pact_pw.0 + isl;
    let sites = (right + site - 1) / site;
    let name = name.to_string();
    let act = Rect::new(ax0, tp.pmos_y1.0 - wf, ax1, tp.pmos_y1.0);
    let bus = (400, 1250);
    let mut c = frame(t, &name, sites, Some(tie));
    c.add(Layer::Activ, tie, Some(supply));
    let tx = tie.center().x.0;
    let tie_cts = sd_contacts(t, tx, tie.p0.y.0, tie.p1.y.0, "-");
    for k in &tie_cts {
        c.add(Layer::Cont, *k, Some(supply));
    }
    c.add(Layer::Activ, act, None);

    // Gates and the poly bar joining them in the gap between the lines.
    let bar = Rect::new(
        cols[0] + pitch / 2 - gl / 2,
        tp.gate_cnt_y.0 - cs / 2 - r.cnt_gat_enc.0,
        bc0 + bp / 2 + lmin / 2,
        tp.gate_cnt_y.0 + cs / 2 + r.cnt_gat_enc.0,
    );
    c.add(Layer::GatPoly, bar, Some(gate));
    for i in 0..nf {
        let gx = cols[i as usize] + pitch / 2;
        let g = Rect::new(gx - gl / 2, bar.p0.y.0, gx + gl / 2, act.p1.y.0 + r.gat_endcap.0);
        c.add(Layer::GatPoly, g, Some(gate));
    }

    // Source bus (Metal1) with Via1s up to the Metal2 straps.
    let bus = Rect::new(tx - cs / 2, bus.0, cols[nf as usize] + cs / 2, bus.1);
    c.add(Layer::Metal1, bus, Some(supply));
    let strip_to_bus = |cts: &[Rect], x: i64| {
        let lo = cts.iter().map(|k| k.p0.y.0).min().unwrap_or(0);
        let hi = cts.iter().map(|k| k.p1.y.0).max().unwrap_or(0);
        Rect::new(x - cs / 2, (lo - ec).min(bus.p0.y.0), x + cs / 2, (hi + ec).max(bus.p1.y.0))
    };
    c.add(Layer::Metal1, strip_to_bus(&tie_cts, tx), Some(supply));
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
            // A header's VDD straps run edge to edge so that a header column
            // (and the taps' VDD straps) join by abutment.
            let s = Rect::new(x - hw, 0, x + hw, h);
            c.add(Layer::Metal2, s, Some(supply));
            add_pin(&mut c, supply, Direction::Inout, PinUse::Power, Layer::Metal2, s);
            for y in &vias_y {
                c.add(Layer::Via1, Rect::centered(x, *y, v, v), Some(supply));
            }
            straps.push(x);
        }
        x += VDD_STRAP_PITCH;
    }
    // Contacts and strips: even columns are sources (to the bus), odd
    // columns drains (to the switched rail).
    let mut en_col = None;
    for (i, cx) in cols.iter().enumerate() {
        let net = if i % 2 == 0 { supply } else { rail };
        // Sources keep clear of both rails; drains may reach their rail.
        let clearance = if i % 2 == 0 { "-" } else { "VDDV" };
        let cts = sd_contacts(t, *cx, act.p0.y.0, act.p1.y.0, clearance);
        for k in &cts {
            c.add(Layer::Cont, *k, Some(net));
        }
        let lo = cts.iter().map(|k| k.p0.y.0).min().unwrap_or(act.p0.y.0);
        if i % 2 == 0 {
            c.add(Layer::Metal1, strip_to_bus(&cts, *cx), Some(supply));
        } else {
            let strip = Rect::new(cx - cs / 2, lo - ec, cx + cs / 2, h);
            c.add(Layer::Metal1, strip, Some(rail));
            // The enable pad goes in the gap at the drain column nearest a free Metal2 track.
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
    c.add(Layer::Cont, gc, Some(gate));
    let px0 = ex.min(track - v / 2 - r.v1_m1_enc.0) - 125;
    let px1 = ex.max(track + v / 2 + r.v1_m1_enc.0) + 125;
    let pad = Rect::new(px0.max(ex - 250), tp.gate_cnt_y.0 - 190, px1.min(ex + 250), tp.gate_cnt_y.0 + 190);
    c.add(Layer::Metal1, pad, Some(gate));
    add_pin(&mut c, gate, Direction::Input, PinUse::Signal, Layer::Metal1, pad);

    let straps_last = *straps.last().expect("a staged header has a VDD strap");
    add_buffer(t, &mut c, [bc0, bc1, bg2, bc2], ptie, bar, straps_last);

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
        state: None,
    };
    (lc, spec)
}

/// The two-inverter buffer of a staged header (SLEEP_IN -> n1 -> SLEEP_OUT)
/// at columns `x = [n1, source, g2, OUT]`, its substrate tie `ptie`, and the
/// Metal2 jumper from the VDD strap at `strap_x` to the PMOS source.
fn add_buffer(t: &Tech, c: &mut furl_geom::Cell, x: [i64; 4], ptie: Rect, bar: Rect, strap_x: i64) {
    let r = &t.rules;
    let tp = &t.template;
    let (cs, enc, ec) = (r.cnt_size.0, r.cnt_act_enc.0, r.m1_cnt_endcap.0);
    let gl = tp_gate_l(t);
    let [c0, c1, g2, c2] = x;
    let g1 = c0 + (c1 - c0) / 2;
    let ax0 = c0 - cs / 2 - enc;
    let ax1 = c2 + cs / 2 + enc;
    let nact = Rect::new(ax0, tp.nmos_y1.0 - CHAIN_BUF_WN, ax1, tp.nmos_y1.0);
    let pact = Rect::new(ax0, tp.pmos_y0.0, ax1, tp.pmos_y0.0 + CHAIN_BUF_WP);
    c.add(Layer::Activ, nact, None);
    c.add(Layer::Activ, pact, None);
    // Gates: g1 on the header's gate bar (SLEEP_IN), g2 with a contact in the gap row.
    let (ylo, yhi) = (nact.p0.y.0 - r.gat_endcap.0, pact.p1.y.0 + r.gat_endcap.0);
    c.add(Layer::GatPoly, Rect::new(g1 - gl / 2, ylo, g1 + gl / 2, yhi), Some("SLEEP_IN"));
    c.add(Layer::GatPoly, Rect::new(g2 - gl / 2, ylo, g2 + gl / 2, yhi), Some("n1"));
    let gc = Rect::centered(g2, tp.gate_cnt_y.0, cs, cs);
    c.add(Layer::GatPoly, Rect::new(g2 - cs / 2 - r.cnt_gat_enc.0, bar.p0.y.0, g2 + cs / 2 + r.cnt_gat_enc.0, bar.p1.y.0), Some("n1"));
    c.add(Layer::Cont, gc, Some("n1"));
    // Source/drain contacts and strips.
    let col = |c: &mut furl_geom::Cell, cx: i64, a: Rect, net: &str, clear: &str| {
        let cts = sd_contacts(t, cx, a.p0.y.0, a.p1.y.0, clear);
        for k in &cts {
            c.add(Layer::Cont, *k, Some(net));
        }
        let lo = cts.iter().map(|k| k.p0.y.0).min().unwrap();
        let hi = cts.iter().map(|k| k.p1.y.0).max().unwrap();
        (lo - ec, hi + ec)
    };
    let mut drains = Vec::new();
    for (cx, net) in [(c0, "n1"), (c2, "SLEEP_OUT")] {
        let (lo, _) = col(c, cx, nact, net, "-");
        let (_, hi) = col(c, cx, pact, net, "-");
        let s = Rect::new(cx - cs / 2, lo, cx + cs / 2, hi);
        c.add(Layer::Metal1, s, Some(net));
        drains.push(s);
    }
    // n1 to the g2 contact along the gap row.
    let jy = tp.gate_cnt_y.0;
    c.add(Layer::Metal1, Rect::new(c0 - cs / 2, jy - 100, g2 + cs / 2 + ec, jy + 100), Some("n1"));
    // NMOS source to the VSS rail.
    let (_, hi) = col(c, c1, nact, "VSS", "VSS");
    c.add(Layer::Metal1, Rect::new(c1 - cs / 2, 0, c1 + cs / 2, hi), Some("VSS"));
    // PMOS source: Via1 at the centre of its contacts, Metal2 jumper to the strap.
    let (lo, hi) = col(c, c1, pact, "VDD", "-");
    let v = r.v1_size.0;
    let vy = (lo + hi) / 2;
    let vp = Rect::new(c1 - v / 2 - r.v1_m1_enc.0, vy - v / 2 - r.v1_m1_endcap.0, c1 + v / 2 + r.v1_m1_enc.0, vy + v / 2 + r.v1_m1_endcap.0);
    c.add(Layer::Metal1, Rect::new(c1 - cs / 2, lo.min(vp.p0.y.0), c1 + cs / 2, hi.max(vp.p1.y.0)), Some("VDD"));
    c.add(Layer::Metal1, vp, Some("VDD"));
    c.add(Layer::Via1, Rect::centered(c1, vy, v, v), Some("VDD"));
    let hw = tp.vdd_m2_width.0 / 2;
    let m2h = r.m2_width.0.max(v + 2 * r.m2_v1_enc.0) / 2;
    let jumper = Rect::new(strap_x - hw, vy - m2h, c1 + v / 2 + r.m2_v1_endcap.0, vy + m2h);
    c.add(Layer::Metal2, jumper, Some("VDD"));
    add_pin(c, "VDD", Direction::Inout, PinUse::Power, Layer::Metal2, jumper);
    // Substrate tie (P+ in a pSD island) to the VSS rail.
    c.add(Layer::Activ, ptie, Some("VSS"));
    c.add(Layer::PSD, ptie.grow(r.psd_enc_pact_pw.0), None);
    let (_, hi) = col(c, ptie.center().x.0, ptie, "VSS", "VSS");
    c.add(Layer::Metal1, Rect::new(ptie.center().x.0 - cs / 2, 0, ptie.center().x.0 + cs / 2, hi), Some("VSS"));
    add_pin(c, "SLEEP_OUT", Direction::Output, PinUse::Signal, Layer::Metal1, drains[1]);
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
    fn staged_headers_buffer_on_true_vdd() {
        let t = tech();
        for large in [false, true] {
            let (lc, s) = header_chain(&t, large);
            assert!(s.straps.contains(&VDD_STRAP_X));
            for p in ["SLEEP_IN", "SLEEP_OUT", "VDD", "VDDV", "VSS"] {
                assert!(lc.cell.pins.contains_key(p), "{}: no pin {p}", s.name);
            }
            let strap = lc.cell.pins["VDD"].shapes[0].1;
            assert_eq!((strap.p0.y.0, strap.p1.y.0), (0, t.template.height.0));
            // No Metal1 other than VDDV within M1.b of the VDDV rail.
            let rail = lc.cell.pins["VDDV"].shapes[0].1;
            for sh in lc.cell.on(Layer::Metal1).filter(|x| x.net.as_deref() != Some("VDDV")) {
                assert!(rail.p0.y.0 - sh.rect.p1.y.0 >= t.rules.m1_space.0, "{:?} {:?}", sh.net, sh.rect);
            }
        }
        assert_eq!(header_chain(&t, false).1.l, CHAIN_SMALL_L);
        assert_eq!(header_chain(&t, true).1.fingers, 8);
    }
}
