//! The Liberty function of every output, from the transistors (a switch-level
//! evaluation of the placement's devices), so `cells.json` never disagrees
//! with the circuit that was drawn.
//!
//! For each input vector the supplies are VDDV = 1 and VSS = 0; an NMOS
//! conducts when its gate is 1, a PMOS when it is 0; values spread through
//! conducting channels until nothing changes.  A diode-connected device
//! (gate on its drain or source) pulls that node to its other terminal's
//! value when that value is the one it passes well (NMOS: 0, PMOS: 1), which
//! is how tie cells hold their internal node.  An output that is not driven
//! to one value for some vector is an error.  The function is written as the
//! shorter of a sum of prime implicants of the output and the negation of
//! one of its complement (`!A`, `A`, `!(A&B)`, `!(A|B)`, `1`, `0`).

use std::collections::BTreeMap;

use furl_geom::Direction;

use crate::place::{Line, Placement};

fn eval(p: &Placement, inputs: &[String], bits: u32) -> BTreeMap<String, Option<bool>> {
    let mut v: BTreeMap<String, Option<bool>> = BTreeMap::new();
    for q in &p.ports {
        match q.name.as_str() {
            "VDDV" | "VDD" => {
                v.insert(q.name.clone(), Some(true));
            }
            "VSS" => {
                v.insert(q.name.clone(), Some(false));
            }
            _ => {}
        }
    }
    for (i, n) in inputs.iter().enumerate() {
        v.insert(n.clone(), Some(bits >> i & 1 == 1));
    }
    let fixed: Vec<String> = v.keys().cloned().collect();
    for _ in 0..64 {
        let mut changed = false;
        for d in &p.devices {
            let g = v.get(&d.g).copied().flatten();
            let on = matches!((d.line, g), (Line::N, Some(true)) | (Line::P, Some(false)));
            let pass = |val: bool| (d.line == Line::N) != val; // N passes 0, P passes 1
            let (a, b) = (v.get(&d.d).copied().flatten(), v.get(&d.s).copied().flatten());
            let mut set = |net: &String, val: bool, v: &mut BTreeMap<String, Option<bool>>| {
                if !fixed.contains(net) && v.get(net).copied().flatten() != Some(val) {
                    v.insert(net.clone(), Some(val));
                    changed = true;
                }
            };
            if on {
                if let (Some(x), None) = (a, b) {
                    set(&d.s, x, &mut v);
                }
                if let (None, Some(x)) = (a, b) {
                    set(&d.d, x, &mut v);
                }
            } else if g.is_none() {
                // diode-connected: gate on one channel end
                if d.g == d.d {
                    if let Some(x) = b.filter(|x| pass(*x)) {
                        set(&d.d, x, &mut v);
                    }
                } else if d.g == d.s {
                    if let Some(x) = a.filter(|x| pass(*x)) {
                        set(&d.s, x, &mut v);
                    }
                }
            }
        }
        if !changed {
            break;
        }
    }
    v
}

/// Output pin -> Liberty function, for every output of the cell.
pub fn functions(p: &Placement) -> Result<BTreeMap<String, String>, String> {
    let inputs: Vec<String> =
        p.ports.iter().filter(|q| q.rail.is_none() && q.direction == Direction::Input).map(|q| q.name.clone()).collect();
    let outputs: Vec<String> =
        p.ports.iter().filter(|q| q.rail.is_none() && q.direction == Direction::Output).map(|q| q.name.clone()).collect();
    if inputs.len() > 8 {
        return Err(format!("{} inputs: too many to evaluate", inputs.len()));
    }
    // A state-holding cell (latch, flip-flop) has no Boolean function of its
    // inputs: its `functions` stay empty and `cells.json` marks it
    // `"sequential": true` (see [`is_sequential`]).
    if is_sequential(p) {
        return Ok(BTreeMap::new());
    }
    let n = inputs.len() as u32;
    let mut out = BTreeMap::new();
    for o in &outputs {
        let mut table = Vec::new();
        for bits in 0..(1u32 << n) {
            match eval(p, &inputs, bits).get(o).copied().flatten() {
                Some(x) => table.push(x),
                None => return Err(format!("output {o} is not driven for inputs {}", vector(&inputs, bits))),
            }
        }
        out.insert(o.clone(), expression(&inputs, &table));
    }
    Ok(out)
}

fn vector(inputs: &[String], bits: u32) -> String {
    inputs.iter().enumerate().map(|(i, n)| format!("{n}={}", bits >> i & 1)).collect::<Vec<_>>().join(" ")
}

/// A cube: (care mask, values) over the inputs.
type Cube = (u32, u32);

fn primes(n: u32, on: &[bool]) -> Vec<Cube> {
    let mut imps: Vec<Cube> = Vec::new();
    for care in 0..(1u32 << n) {
        for val in 0..(1u32 << n) {
            if val & !care != 0 {
                continue;
            }
            if (0..(1u32 << n)).filter(|m| m & care == val).all(|m| on[m as usize]) {
                imps.push((care, val));
            }
        }
    }
    // prime: no literal can be dropped
    imps.iter()
        .copied()
        .filter(|&(care, val)| (0..n).filter(|i| care >> i & 1 == 1).all(|i| !imps.contains(&(care & !(1 << i), val & !(1 << i)))))
        .collect()
}

fn sop(inputs: &[String], on: &[bool]) -> Option<(usize, String)> {
    let n = inputs.len() as u32;
    if on.iter().all(|x| !x) {
        return None;
    }
    if on.iter().all(|x| *x) {
        return Some((0, "1".into()));
    }
    let mut ps = primes(n, on);
    // fewest literals first, then a fixed order
    ps.sort_by_key(|&(care, val)| (care.count_ones(), care, val));
    let mut left: Vec<u32> = (0..(1u32 << n)).filter(|m| on[*m as usize]).collect();
    let mut chosen: Vec<Cube> = Vec::new();
    while !left.is_empty() {
        let best = ps
            .iter()
            .copied()
            .max_by_key(|&(care, val)| (left.iter().filter(|m| *m & care == val).count(), std::cmp::Reverse(care.count_ones())))
            .expect("every minterm has a prime");
        left.retain(|m| m & best.0 != best.1);
        chosen.push(best);
    }
    chosen.sort();
    let lits: usize = chosen.iter().map(|c| c.0.count_ones() as usize).sum();
    let term = |(care, val): Cube| -> String {
        let v: Vec<String> = (0..n)
            .filter(|i| care >> i & 1 == 1)
            .map(|i| if val >> i & 1 == 1 { inputs[i as usize].clone() } else { format!("!{}", inputs[i as usize]) })
            .collect();
        v.join("&")
    };
    let terms: Vec<String> = chosen.iter().map(|c| term(*c)).collect();
    let s = if terms.len() == 1 {
        terms[0].clone()
    } else {
        terms.iter().map(|t| if t.contains('&') { format!("({t})") } else { t.clone() }).collect::<Vec<_>>().join("|")
    };
    Some((lits + terms.len(), s))
}

fn expression(inputs: &[String], table: &[bool]) -> String {
    let neg: Vec<bool> = table.iter().map(|x| !x).collect();
    match (sop(inputs, table), sop(inputs, &neg)) {
        (None, _) => "0".into(),
        (Some((_, s)), None) => s,
        (Some((a, s)), Some((b, c))) => {
            // the negated complement when it is about as short and has no
            // negation inside (!(A&B) rather than !A|!B)
            if b <= a + 1 && !c.contains('!') {
                if c.contains('&') || c.contains('|') {
                    format!("!({c})")
                } else {
                    format!("!{c}")
                }
            } else {
                s
            }
        }
    }
}

/// True if the transistors hold state: a loop through gates, where a
/// device's gate net drives its drain and source nets (supplies excluded,
/// and a diode-connected device, gate on its own drain or source, is not a
/// loop by itself: tie cells).  Static CMOS logic is loop-free.
pub fn is_sequential(p: &Placement) -> bool {
    let supply = |n: &str| p.ports.iter().any(|q| q.name == n && q.rail.is_some());
    // channel-connected groups of nets (joined through drains and sources,
    // not through supplies)
    let mut group: BTreeMap<&str, usize> = BTreeMap::new();
    let mut next = 0usize;
    for d in &p.devices {
        for c in [&d.d, &d.s] {
            if !supply(c) && !group.contains_key(c.as_str()) {
                group.insert(c.as_str(), next);
                next += 1;
            }
        }
    }
    loop {
        let mut changed = false;
        for d in &p.devices {
            if let (Some(&a), Some(&b)) = (group.get(d.d.as_str()), group.get(d.s.as_str())) {
                if a != b {
                    let m = a.min(b);
                    for v in group.values_mut() {
                        if *v == a || *v == b {
                            *v = m;
                        }
                    }
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
    // a gate net drives every net of its device's channel group
    let mut edges: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for d in &p.devices {
        if supply(&d.g) {
            continue;
        }
        for c in [&d.d, &d.s] {
            let Some(&gc) = group.get(c.as_str()) else { continue };
            for (n, _) in group.iter().filter(|(n, g)| **g == gc && **n != d.g.as_str()) {
                edges.entry(d.g.as_str()).or_default().push(n);
            }
        }
    }
    // depth-first search for a back edge
    fn visit<'a>(
        n: &'a str,
        edges: &BTreeMap<&'a str, Vec<&'a str>>,
        state: &mut BTreeMap<&'a str, u8>,
    ) -> bool {
        match state.get(n) {
            Some(1) => return true,
            Some(2) => return false,
            _ => {}
        }
        state.insert(n, 1);
        for m in edges.get(n).into_iter().flatten() {
            if visit(m, edges, state) {
                return true;
            }
        }
        state.insert(n, 2);
        false
    }
    let mut state = BTreeMap::new();
    let starts: Vec<&str> = edges.keys().copied().collect();
    starts.into_iter().any(|n| visit(n, &edges, &mut state))
}
