//! The router's output: per net nodes, wires (maximal straight runs) and
//! vias in a stable order, and the rectangles that draw them.

use std::collections::BTreeMap;

use furl_geom::{Dbu, Layer, Point, Rect, Shape};
use serde::{Deserialize, Serialize};

use super::grid::{via_footprint, Grid, NodeAt};
use super::search::Tree;

/// A wire: a maximal straight run on one layer between two grid points
/// (`from` <= `to`).  A lone node (a net of one point) is a run of length 0.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Wire {
    pub layer: Layer,
    pub from: Point,
    pub to: Point,
}

/// A via placed at a grid point.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct ViaUse {
    /// The via kind's name ("Cont", "Via1").
    pub kind: String,
    pub cut: Layer,
    pub lower: Layer,
    pub upper: Layer,
    pub at: Point,
}

/// One net's route.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct NetRoute {
    pub name: String,
    /// Used nodes, ordered by layer (grid order), then y, then x.
    pub nodes: Vec<NodeAt>,
    /// Wires ordered by layer, horizontal before vertical, then position.
    pub wires: Vec<Wire>,
    /// Vias ordered by position.
    pub vias: Vec<ViaUse>,
    /// Total wire length (nm).
    pub length: Dbu,
}

/// What the router did.  Run time is for the caller to measure.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Serialize, Deserialize)]
pub struct Stats {
    /// Routing passes (1 = no negotiation was needed).
    pub iterations: u32,
    /// Nets ripped up and rerouted.
    pub rip_ups: u32,
    /// Nodes expanded by all searches.
    pub expansions: u64,
}

/// All nets' routes in input order.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Routes {
    pub nets: Vec<NetRoute>,
    pub stats: Stats,
}

impl Routes {
    /// The route of a net by name.
    pub fn net(&self, name: &str) -> Option<&NetRoute> {
        self.nets.iter().find(|n| n.name == name)
    }
}

pub(crate) fn build_routes(g: &Grid, names: &[String], trees: &[Tree], stats: Stats) -> Routes {
    let mut nets = Vec::new();
    for (name, t) in names.iter().zip(trees) {
        let mut ids = t.nodes.clone();
        ids.sort_unstable();
        let nodes: Vec<NodeAt> = ids.iter().map(|&n| g.node_at(n)).collect();
        // Runs: horizontal edges keyed (plane, iy, ix), vertical (plane, ix, iy).
        let mut horiz: Vec<(u16, u32, u32)> = Vec::new();
        let mut vert: Vec<(u16, u32, u32)> = Vec::new();
        let mut degree: BTreeMap<u32, usize> = BTreeMap::new();
        for &(a, b) in &t.edges {
            let (pa, xa, ya) = g.loc[a as usize];
            let (_, xb, _) = g.loc[b as usize];
            if xa != xb {
                horiz.push((pa, ya, xa.min(xb)));
            } else {
                vert.push((pa, xa, ya));
            }
            *degree.entry(a).or_default() += 1;
            *degree.entry(b).or_default() += 1;
        }
        for &v in &t.vias {
            let e = &g.vias[v as usize];
            *degree.entry(e.lo).or_default() += 1;
            *degree.entry(e.hi).or_default() += 1;
        }
        horiz.sort_unstable();
        horiz.dedup();
        vert.sort_unstable();
        vert.dedup();
        let mut wires: Vec<(u16, u8, Wire)> = Vec::new();
        let mut length = 0i64;
        for (list, is_h) in [(&horiz, true), (&vert, false)] {
            let mut i = 0;
            while i < list.len() {
                let (p, fixed, start) = list[i];
                let mut end = start + 1;
                let mut j = i + 1;
                while j < list.len() && list[j] == (p, fixed, end) {
                    end += 1;
                    j += 1;
                }
                let pl = &g.planes[p as usize];
                let (from, to) = if is_h {
                    let y = pl.ys[fixed as usize];
                    (Point::new(pl.xs[start as usize], y), Point::new(pl.xs[end as usize], y))
                } else {
                    let x = pl.xs[fixed as usize];
                    (Point::new(x, pl.ys[start as usize]), Point::new(x, pl.ys[end as usize]))
                };
                length += (to.x.0 - from.x.0) + (to.y.0 - from.y.0);
                wires.push((p, if is_h { 0 } else { 1 }, Wire { layer: pl.layer, from, to }));
                i = j;
            }
        }
        for &n in &ids {
            if !degree.contains_key(&n) {
                let (p, _, _) = g.loc[n as usize];
                let at = g.node_at(n).at;
                wires.push((p, 2, Wire { layer: g.planes[p as usize].layer, from: at, to: at }));
            }
        }
        wires.sort();
        let mut vias: Vec<ViaUse> = t
            .vias
            .iter()
            .map(|&v| {
                let e = &g.vias[v as usize];
                let s = &g.spec.vias[e.kind as usize];
                ViaUse { kind: s.name.clone(), cut: s.cut, lower: s.lower, upper: s.upper, at: Point::new(e.x, e.y) }
            })
            .collect();
        vias.sort();
        vias.dedup();
        nets.push(NetRoute {
            name: name.clone(),
            nodes,
            wires: wires.into_iter().map(|(_, _, w)| w).collect(),
            vias,
            length: Dbu(length),
        });
    }
    Routes { nets, stats }
}

/// Draw routes: each wire as a rectangle of the layer's width (extended by
/// half the width past its end points), each via as its cut and two pads,
/// sizes taken from the grid (the values the conflicts were derived from).
/// Shapes are in net order, then wires, then vias.
pub fn to_shapes(grid: &Grid, routes: &Routes) -> Vec<Shape> {
    let mut out = Vec::new();
    for n in &routes.nets {
        let net = Some(n.name.clone());
        for w in &n.wires {
            let pi = grid.plane_index(w.layer).expect("route layer is a grid layer");
            let h = grid.planes[pi].half;
            let rect = Rect::new(w.from.x.0 - h, w.from.y.0 - h, w.to.x.0 + h, w.to.y.0 + h);
            out.push(Shape { layer: w.layer, rect, net: net.clone() });
        }
        for v in &n.vias {
            let spec = grid.spec.vias.iter().find(|s| s.name == v.kind).expect("via kind of the grid");
            for (layer, rect) in via_footprint(spec, v.at.x.0, v.at.y.0) {
                out.push(Shape { layer, rect, net: net.clone() });
            }
        }
    }
    out
}
