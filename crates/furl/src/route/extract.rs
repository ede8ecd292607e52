//! Connectivity extraction from rectangles: connected components over
//! touching shapes of one layer and cuts joining the layers below and above,
//! checked against the terminals each net is expected to connect.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use furl_geom::{Layer, Point, Shape};

/// A cut layer joining two conductor layers (e.g. Via1 joins Metal1 and Metal2).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CutLayer {
    pub cut: Layer,
    pub lower: Layer,
    pub upper: Layer,
}

/// What [`check_connectivity`] found wrong.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum ConnectivityIssue {
    /// No shape of the layer covers a terminal point.
    Missing { net: String, layer: Layer, at: Point },
    /// A net's terminal points lie in `parts` separate components.
    Open { net: String, parts: usize },
    /// One component holds terminals or shapes of several nets.
    Short { nets: Vec<String> },
}

impl fmt::Display for ConnectivityIssue {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ConnectivityIssue::Missing { net, layer, at } => {
                write!(f, "net {net}: no {} shape at ({}, {})", layer.name(), at.x, at.y)
            }
            ConnectivityIssue::Open { net, parts } => write!(f, "net {net} is open: {parts} separate parts"),
            ConnectivityIssue::Short { nets } => write!(f, "short between nets {}", nets.join(", ")),
        }
    }
}

fn find(p: &mut [usize], mut i: usize) -> usize {
    while p[i] != i {
        p[i] = p[p[i]];
        i = p[i];
    }
    i
}

/// Component number of every shape (numbered by first shape, from 0).
/// Shapes on one layer touching (sharing area or an edge) are connected; a
/// cut shape connects with the shapes of its lower and upper layer it
/// overlaps (positive area).  Layers not named in `cuts` as a cut are
/// conductors; a cut layer's shapes also connect to each other when touching.
pub fn components(shapes: &[Shape], cuts: &[CutLayer]) -> Vec<usize> {
    let n = shapes.len();
    let mut parent: Vec<usize> = (0..n).collect();
    let mut by_layer: BTreeMap<Layer, Vec<usize>> = BTreeMap::new();
    for (i, s) in shapes.iter().enumerate() {
        by_layer.entry(s.layer).or_default().push(i);
    }
    let union = |p: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (find(p, a), find(p, b));
        if ra != rb {
            p[ra.max(rb)] = ra.min(rb);
        }
    };
    for list in by_layer.values() {
        for (k, &a) in list.iter().enumerate() {
            for &b in &list[k + 1..] {
                if shapes[a].rect.touches(&shapes[b].rect) {
                    union(&mut parent, a, b);
                }
            }
        }
    }
    for c in cuts {
        for &a in by_layer.get(&c.cut).map(|v| v.as_slice()).unwrap_or(&[]) {
            for l in [c.lower, c.upper] {
                for &b in by_layer.get(&l).map(|v| v.as_slice()).unwrap_or(&[]) {
                    if shapes[a].rect.intersection(&shapes[b].rect).is_some() {
                        union(&mut parent, a, b);
                    }
                }
            }
        }
    }
    let mut number: BTreeMap<usize, usize> = BTreeMap::new();
    (0..n)
        .map(|i| {
            let r = find(&mut parent, i);
            let next = number.len();
            *number.entry(r).or_insert(next)
        })
        .collect()
}

/// Check that every net's terminal points (layer, point) are in one
/// component, and that no component holds terminals or labelled shapes of
/// two nets.  An empty result means the shapes connect exactly what they
/// should.
pub fn check_connectivity(
    shapes: &[Shape],
    cuts: &[CutLayer],
    expected: &BTreeMap<String, Vec<(Layer, Point)>>,
) -> Vec<ConnectivityIssue> {
    let comp = components(shapes, cuts);
    let mut issues = Vec::new();
    let mut nets_in: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
    for (net, points) in expected {
        let mut parts = BTreeSet::new();
        for &(layer, at) in points {
            match shapes.iter().position(|s| s.layer == layer && s.rect.contains_point(at)) {
                Some(i) => {
                    parts.insert(comp[i]);
                    nets_in.entry(comp[i]).or_default().insert(net.clone());
                }
                None => issues.push(ConnectivityIssue::Missing { net: net.clone(), layer, at }),
            }
        }
        if parts.len() > 1 {
            issues.push(ConnectivityIssue::Open { net: net.clone(), parts: parts.len() });
        }
    }
    for (i, s) in shapes.iter().enumerate() {
        if let Some(n) = &s.net {
            nets_in.entry(comp[i]).or_default().insert(n.clone());
        }
    }
    for nets in nets_in.into_values() {
        if nets.len() > 1 {
            issues.push(ConnectivityIssue::Short { nets: nets.into_iter().collect() });
        }
    }
    issues
}

#[cfg(test)]
mod tests {
    use super::*;
    use furl_geom::Rect;

    fn s(layer: Layer, r: (i64, i64, i64, i64), net: &str) -> Shape {
        Shape { layer, rect: Rect::new(r.0, r.1, r.2, r.3), net: Some(net.into()) }
    }

    const CUTS: [CutLayer; 1] = [CutLayer { cut: Layer::Via1, lower: Layer::Metal1, upper: Layer::Metal2 }];

    #[test]
    fn touching_and_cuts_connect() {
        let shapes = vec![
            s(Layer::Metal1, (0, 0, 100, 10), "A"),
            s(Layer::Metal1, (100, 0, 110, 100), "A"), // touches the first along an edge
            s(Layer::Via1, (100, 90, 110, 100), "A"),
            s(Layer::Metal2, (100, 90, 300, 100), "A"),
            s(Layer::Metal2, (0, 200, 10, 300), "B"),   // separate
            s(Layer::Metal1, (200, 90, 300, 100), "B"), // under Metal2 of A, but no cut
        ];
        assert_eq!(components(&shapes, &CUTS), vec![0, 0, 0, 0, 1, 2]);
        let mut exp = BTreeMap::new();
        exp.insert("A".to_string(), vec![(Layer::Metal1, Point::new(0, 5)), (Layer::Metal2, Point::new(300, 95))]);
        exp.insert("B".to_string(), vec![(Layer::Metal2, Point::new(5, 250)), (Layer::Metal1, Point::new(250, 95))]);
        let issues = check_connectivity(&shapes, &CUTS, &exp);
        assert_eq!(issues, vec![ConnectivityIssue::Open { net: "B".into(), parts: 2 }]);
    }

    #[test]
    fn shorts_and_missing_points_are_found() {
        let shapes = vec![s(Layer::Metal1, (0, 0, 100, 10), "A"), s(Layer::Metal1, (50, 5, 60, 50), "B")];
        let mut exp = BTreeMap::new();
        exp.insert("A".to_string(), vec![(Layer::Metal1, Point::new(0, 0)), (Layer::Metal2, Point::new(0, 0))]);
        let issues = check_connectivity(&shapes, &CUTS, &exp);
        assert_eq!(
            issues,
            vec![
                ConnectivityIssue::Missing { net: "A".into(), layer: Layer::Metal2, at: Point::new(0, 0) },
                ConnectivityIssue::Short { nets: vec!["A".into(), "B".into()] },
            ]
        );
        assert_eq!(issues[1].to_string(), "short between nets A, B");
    }
}
