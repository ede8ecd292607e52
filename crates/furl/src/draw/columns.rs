//! Column x positions from the slot sequence (draw step 1).
//!
//! Every slot of the placement is one column; its x is the centre of a
//! contact column (contacted diffusion), of a gate, or of an uncontacted
//! diffusion.  Neighbouring columns of one active line keep the rule
//! distances below (l = that gate's length); the two lines share the
//! columns, so each distance is the larger of the two lines' needs.
//!
//! ```text
//!   contacted diff | gate        cnt/2 + Cnt.f + l/2   = 80 + 110 + 65 = 255
//!   gate | uncontacted | gate    l/2 + Gat.b/2 (each)  -> gates 310 apart
//!   end diff, uncontacted        l/2 + Act.c/2, its Activ ends Act.c past the gate
//!   contacted | contacted        Cnt.a + Cnt.b         = 340
//!   piece | break | piece        Activ edges Act.b apart
//!   gates of two nets            their gap-row poly pads (Cnt.a + 2 Cnt.d wide)
//!                                keep Gat.b: max(l/2, pad/2) + Gat.b + ...
//!   cell side | first Activ       edge_pact (P) / edge_act (N)
//! ```
//! Positions are the least that meet every distance (a longest-path pass
//! from the left), so the content is as narrow as the rules allow; the
//! caller rounds the width up to whole sites and shifts the content.

use crate::place::{Placement, SlotItem};
use crate::tech::Tech;

use super::rules::Extra;
use super::DrawError;

/// What a line holds in one column, as far as spacing goes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Kind {
    None,
    /// Contacted diffusion.
    CDiff,
    /// Uncontacted diffusion.
    UDiff,
    /// A gate of length `l` (nm).
    Gate(i64),
}

pub(crate) fn kind(it: &SlotItem) -> Kind {
    match it {
        SlotItem::Empty => Kind::None,
        SlotItem::Diff { contact: true, .. } => Kind::CDiff,
        SlotItem::Diff { .. } => Kind::UDiff,
        SlotItem::Gate { l, .. } => Kind::Gate(l.0),
    }
}

/// Maximal runs `a..=b` of non-empty slots of one line (its Activ pieces).
pub(crate) fn pieces(items: &[&SlotItem]) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    let mut start = None;
    for (i, it) in items.iter().enumerate() {
        match (kind(it), start) {
            (Kind::None, Some(a)) => {
                out.push((a, i - 1));
                start = None;
            }
            (Kind::None, None) => {}
            (_, None) => start = Some(i),
            _ => {}
        }
    }
    if let Some(a) = start {
        out.push((a, items.len() - 1));
    }
    out
}

/// Columns of a placement: x of every slot (nm, from the cell's left edge
/// with no shift) and the narrowest width that holds them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Columns {
    pub x: Vec<i64>,
    /// Least cell width (nm) before rounding to sites.
    pub width: i64,
}

/// Half the x extent of an item at a piece end (its Activ edge from its x).
fn end_ext(t: &Tech, ex: &Extra, k: Kind) -> i64 {
    let r = &t.rules;
    match k {
        Kind::CDiff => r.cnt_size.0 / 2 + r.cnt_act_enc.0,
        Kind::UDiff => ex.act_sd_ext / 2,
        _ => 0,
    }
}

/// Poly pad width in the gap row (a gate contact: Cnt.a + 2 Cnt.d).
pub(crate) fn pad_w(t: &Tech) -> i64 {
    t.rules.cnt_size.0 + 2 * t.rules.cnt_gat_enc.0
}

/// The columns of `p` (see the module text for the distances).
pub fn columns(p: &Placement, t: &Tech, ex: &Extra) -> Result<Columns, DrawError> {
    let r = &t.rules;
    let tp = &t.template;
    let n = p.slots.len();
    let cell = &p.header.name;
    if n == 0 {
        return Err(DrawError::Unsupported { cell: cell.clone(), msg: "the placement has no slots".into() });
    }
    // (i, j, d): x[j] - x[i] >= d, i < j
    let mut cons: Vec<(usize, usize, i64)> = Vec::new();
    let mut lb = vec![0i64; n];
    let contact_to_gate = |l: i64| r.cnt_size.0 / 2 + r.cnt_act_to_gat.0 + l / 2;
    for (line, items, edge) in [
        ("P", p.slots.iter().map(|s| &s.p).collect::<Vec<_>>(), tp.edge_pact.0),
        ("N", p.slots.iter().map(|s| &s.n).collect::<Vec<_>>(), tp.edge_act.0),
    ] {
        let ps = pieces(&items);
        for (pi, &(a, b)) in ps.iter().enumerate() {
            let (ka, kb) = (kind(items[a]), kind(items[b]));
            if matches!(ka, Kind::Gate(_)) || matches!(kb, Kind::Gate(_)) {
                return Err(DrawError::Unsupported {
                    cell: cell.clone(),
                    msg: format!("the {line} line has a gate at the end of an active piece (slots {a}..{b})"),
                });
            }
            lb[a] = lb[a].max(edge + end_ext(t, ex, ka));
            // a body tie sits left of its line's first piece
            let here = if line == "N" { crate::place::Line::N } else { crate::place::Line::P };
            if pi == 0 && p.header.ties.iter().any(|n| super::tie_line(p, n) == here) {
                lb[a] = lb[a].max(super::tie_reserve(t, here) + end_ext(t, ex, ka));
            }
            if pi + 1 == ps.len() {
                // width >= x[b] + ext + edge, recorded below as a pseudo-slot
                cons.push((b, n, end_ext(t, ex, kb) + edge));
            }
            if let Some(&(c, _)) = ps.get(pi + 1) {
                let kc = kind(items[c]);
                cons.push((b, c, end_ext(t, ex, kb) + r.act_space.0 + end_ext(t, ex, kc)));
            }
            for i in a..b {
                let (k0, k1) = (kind(items[i]), kind(items[i + 1]));
                let is_end = |j: usize| j == a || j == b;
                let d = match (k0, k1) {
                    (Kind::CDiff, Kind::Gate(l)) | (Kind::Gate(l), Kind::CDiff) => contact_to_gate(l),
                    (Kind::UDiff, Kind::Gate(l)) => {
                        l / 2 + if is_end(i) { ex.act_sd_ext / 2 } else { r.gat_space.0 / 2 }
                    }
                    (Kind::Gate(l), Kind::UDiff) => {
                        l / 2 + if is_end(i + 1) { ex.act_sd_ext / 2 } else { r.gat_space.0 / 2 }
                    }
                    (Kind::CDiff, Kind::CDiff) => r.cnt_size.0 + r.cnt_space.0,
                    (Kind::Gate(_), Kind::Gate(_)) => {
                        return Err(DrawError::Unsupported {
                            cell: cell.clone(),
                            msg: format!("the {line} line has two gates in neighbouring slots {i}, {}", i + 1),
                        })
                    }
                    _ => 5,
                };
                cons.push((i, i + 1, d));
            }
            // Non-neighbouring needs inside a piece: a gate and every contact
            // column and every other gate of the piece.
            for g in a..=b {
                let Kind::Gate(lg) = kind(items[g]) else { continue };
                for j in a..=b {
                    if j == g || j == g + 1 || j + 1 == g {
                        continue;
                    }
                    let d = match kind(items[j]) {
                        Kind::CDiff => contact_to_gate(lg),
                        Kind::Gate(lj) => lg / 2 + r.gat_space.0 + lj / 2,
                        _ => continue,
                    };
                    if j > g {
                        cons.push((g, j, d));
                    }
                    else {
                        cons.push((j, g, d));
                    }
                }
            }
        }
    }
    // Gates of different nets (any line): their gap-row poly keeps Gat.b.
    let pw = pad_w(t);
    let mut gates: Vec<(usize, String, i64)> = Vec::new();
    for (i, s) in p.slots.iter().enumerate() {
        let mut here: Vec<(&String, i64)> = Vec::new();
        for it in [&s.p, &s.n] {
            if let SlotItem::Gate { net, l, .. } = it {
                here.push((net, l.0));
            }
        }
        if let [(a, la), (b, lb_)] = here[..] {
            if a != b {
                return Err(DrawError::Unsupported {
                    cell: cell.clone(),
                    msg: format!(
                        "slot {i} holds a P gate on `{a}` and an N gate on `{b}`: one gap-row contact serves one net per column"
                    ),
                });
            }
            if la != lb_ {
                return Err(DrawError::Unsupported {
                    cell: cell.clone(),
                    msg: format!("slot {i}: the P and N gates of `{a}` have different lengths ({la} and {lb_} nm)"),
                });
            }
        }
        for (net, l) in here {
            gates.push((i, net.clone(), l));
        }
    }
    for (k, (i, ni, li)) in gates.iter().enumerate() {
        for (j, nj, lj) in &gates[k + 1..] {
            if ni != nj && i != j {
                cons.push((*i, *j, (li / 2).max(pw / 2) + r.gat_space.0 + (lj / 2).max(pw / 2)));
            }
        }
    }
    // Longest path from the left edge; slot n is the right edge.
    let mut x = vec![0i64; n + 1];
    for j in 0..=n {
        let mut v = if j < n { lb[j] } else { 0 };
        if j > 0 && j < n {
            v = v.max(x[j - 1] + 5);
        }
        for &(i, jj, d) in &cons {
            if jj == j {
                v = v.max(x[i] + d);
            }
        }
        x[j] = v;
    }
    let width = x[n].max(x[n - 1]);
    x.truncate(n);
    Ok(Columns { x, width })
}
