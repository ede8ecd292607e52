//! Scenario tests of the router on small symbolic grids.

use std::collections::{BTreeMap, BTreeSet};

use furl_geom::{Dbu, Layer, Point, Rect, Shape};

use super::grid::too_close;
use super::*;

const CUTS: [CutLayer; 2] = [
    CutLayer { cut: Layer::Cont, lower: Layer::GatPoly, upper: Layer::Metal1 },
    CutLayer { cut: Layer::Via1, lower: Layer::Metal1, upper: Layer::Metal2 },
];

fn coords(n: usize, pitch: i64) -> Vec<Dbu> {
    (0..n as i64).map(|i| Dbu(i * pitch)).collect()
}

fn layer(layer: Layer, nx: usize, ny: usize, pitch: i64, dirs: Dirs) -> LayerSpec {
    let (width, space) = match layer {
        Layer::GatPoly => (130, 180),
        Layer::Metal2 => (200, 210),
        _ => (160, 180),
    };
    LayerSpec {
        layer,
        xs: coords(nx, pitch),
        ys: coords(ny, pitch),
        dirs,
        width: Dbu(width),
        space: Dbu(space),
        cost_h: 1,
        cost_v: 1,
    }
}

fn cont(at: Option<Vec<Point>>) -> ViaSpec {
    ViaSpec {
        name: "Cont".into(),
        cut: Layer::Cont,
        lower: Layer::GatPoly,
        upper: Layer::Metal1,
        cut_size: Dbu(160),
        cut_space: Dbu(180),
        lower_pad: [Dbu(300), Dbu(300)],
        upper_pad: [Dbu(160), Dbu(260)],
        cost: 1000,
        at,
    }
}

fn via1(at: Option<Vec<Point>>) -> ViaSpec {
    ViaSpec {
        name: "Via1".into(),
        cut: Layer::Via1,
        lower: Layer::Metal1,
        upper: Layer::Metal2,
        cut_size: Dbu(190),
        cut_space: Dbu(220),
        lower_pad: [Dbu(210), Dbu(290)],
        upper_pad: [Dbu(290), Dbu(200)],
        cost: 1000,
        at,
    }
}

fn pin(name: &str, pts: &[(Layer, i64, i64)]) -> TerminalSpec {
    TerminalSpec {
        name: name.into(),
        access: pts.iter().map(|&(l, x, y)| NodeAt::new(l, x, y)).collect(),
        joined: false,
    }
}

fn joined(mut t: TerminalSpec) -> TerminalSpec {
    t.joined = true;
    t
}

fn net(name: &str, terms: Vec<TerminalSpec>) -> NetSpec {
    NetSpec { name: name.into(), terminals: terms }
}

fn m1(x: i64, y: i64) -> (Layer, i64, i64) {
    (Layer::Metal1, x, y)
}

/// Single Metal1 layer, pitch 1000 (no conflicts between neighbours).
fn plain(nx: usize, ny: usize) -> GridSpec {
    GridSpec { layers: vec![layer(Layer::Metal1, nx, ny, 1000, Dirs::Both)], ..Default::default() }
}

/// Everything a correct result must satisfy, checked independently of the
/// router's own bookkeeping: conflict relation, drawn spacing, connectivity.
fn verify(grid: &Grid, nets: &[NetSpec], routes: &Routes) {
    // 1. No resource of one net conflicts with (or equals) one of another.
    let mut owner: BTreeMap<u32, usize> = BTreeMap::new();
    let res_of = |n: &NetRoute| -> Vec<u32> {
        let mut v: Vec<u32> = n.nodes.iter().map(|a| grid.node_id(a).unwrap()).collect();
        for u in &n.vias {
            let id = grid
                .vias
                .iter()
                .position(|e| e.x == u.at.x.0 && e.y == u.at.y.0 && grid.spec.vias[e.kind as usize].name == u.kind)
                .unwrap();
            v.push((grid.n_nodes + id) as u32);
        }
        v
    };
    for (k, n) in routes.nets.iter().enumerate() {
        for r in res_of(n) {
            if let Some(j) = owner.insert(r, k) {
                assert_eq!(j, k, "resource {r} used by {} and {}", routes.nets[j].name, n.name);
            }
        }
    }
    for (&r, &k) in &owner {
        for c in grid.conflicts(r) {
            if let Some(&j) = owner.get(c) {
                assert_eq!(j, k, "conflict between {} and {}", routes.nets[j].name, routes.nets[k].name);
            }
        }
    }
    // 2. Drawn shapes of different nets keep the spacing of their layer.
    let mut space: BTreeMap<Layer, i64> = grid.spec.layers.iter().map(|l| (l.layer, l.space.0)).collect();
    for v in &grid.spec.vias {
        space.insert(v.cut, v.cut_space.0);
    }
    let mut shapes = to_shapes(grid, routes);
    shapes.extend(grid.fixed_shapes().iter().cloned());
    for (i, a) in shapes.iter().enumerate() {
        for b in &shapes[i + 1..] {
            if a.layer == b.layer && a.net != b.net {
                assert!(!too_close(&a.rect, &b.rect, space[&a.layer]), "spacing: {a:?} vs {b:?}");
            }
        }
    }
    // 3. Each net connects its terminals (at the access point used) and nothing else.
    let mut expected = BTreeMap::new();
    for n in nets {
        let r = routes.net(&n.name).unwrap();
        let used: BTreeSet<NodeAt> = r.nodes.iter().copied().collect();
        let pts: Vec<(Layer, Point)> = n
            .terminals
            .iter()
            .map(|t| {
                let a = t
                    .access
                    .iter()
                    .find(|a| used.contains(a))
                    .unwrap_or_else(|| panic!("{} {} unused", n.name, t.name));
                (a.layer, a.at)
            })
            .collect();
        expected.insert(n.name.clone(), pts);
    }
    let issues = check_connectivity(&shapes, &CUTS, &expected);
    assert!(issues.is_empty(), "{}", issues.iter().map(|i| i.to_string()).collect::<Vec<_>>().join("\n"));
}

fn run(spec: GridSpec, nets: &[NetSpec]) -> (Grid, Result<Routes, RouteError>) {
    let g = Grid::new(spec).unwrap();
    let r = route(&g, nets, &RouteOptions::default());
    if let Ok(r) = &r {
        verify(&g, nets, r);
    }
    (g, r)
}

#[test]
fn straight_two_pin() {
    let nets = [net("A", vec![pin("a", &[m1(0, 2000)]), pin("b", &[m1(5000, 2000)])])];
    let (_, r) = run(plain(6, 5), &nets);
    let r = r.unwrap();
    let a = r.net("A").unwrap();
    assert_eq!(a.wires, vec![Wire { layer: Layer::Metal1, from: Point::new(0, 2000), to: Point::new(5000, 2000) }]);
    assert_eq!(a.length, Dbu(5000));
    assert_eq!(a.nodes.len(), 6);
    assert_eq!((r.stats.iterations, r.stats.rip_ups), (1, 0));
}

#[test]
fn l_shaped_two_pin() {
    // Metal1 horizontal only, Metal2 vertical only: one bend needs one via.
    let spec = GridSpec {
        layers: vec![
            layer(Layer::Metal1, 6, 6, 1000, Dirs::Horizontal),
            layer(Layer::Metal2, 6, 6, 1000, Dirs::Vertical),
        ],
        vias: vec![via1(None)],
        ..Default::default()
    };
    let nets = [net("A", vec![pin("a", &[m1(0, 0)]), pin("b", &[(Layer::Metal2, 4000, 3000)])])];
    let (_, r) = run(spec, &nets);
    let a = r.unwrap().nets.remove(0);
    assert_eq!(a.length, Dbu(7000));
    assert_eq!(a.wires.len(), 2);
    assert_eq!(a.vias.len(), 1);
    assert_eq!(a.vias[0].at, Point::new(4000, 0));
    // Single layer, both directions: an L of two runs.
    let nets = [net("A", vec![pin("a", &[m1(0, 0)]), pin("b", &[m1(4000, 3000)])])];
    let (_, r) = run(plain(6, 6), &nets);
    let a = r.unwrap().nets.remove(0);
    assert_eq!((a.length, a.wires.len()), (Dbu(7000), 2));
}

#[test]
fn detour_around_obstacle() {
    // A wall at x = 2000 from y = 0 to 3000; the gap is at y = 4000.
    let mut spec = plain(5, 5);
    spec.blocked = (0..4).map(|y| NodeAt::new(Layer::Metal1, 2000, y * 1000)).collect();
    let nets = [net("A", vec![pin("a", &[m1(0, 0)]), pin("b", &[m1(4000, 0)])])];
    let (_, r) = run(spec, &nets);
    let a = r.unwrap().nets.remove(0);
    assert_eq!(a.length, Dbu(4000 + 2 * 4000));
    assert!(a.nodes.contains(&NodeAt::new(Layer::Metal1, 2000, 4000)));
    // An obstacle rectangle does the same through the spacing rule.
    let mut spec = plain(5, 5);
    spec.obstacles = vec![Obstacle { layer: Layer::Metal1, rect: Rect::new(1950, -50, 2050, 3050) }];
    let (_, r) = run(spec, &nets);
    assert_eq!(r.unwrap().nets[0].length, Dbu(12000));
}

#[test]
fn multi_pin_tree_is_shorter_than_separate_routes() {
    let t = [(0, 5000), (10000, 5000), (5000, 0), (5000, 10000)];
    let terms: Vec<TerminalSpec> =
        t.iter().enumerate().map(|(i, &(x, y))| pin(&format!("t{i}"), &[m1(x, y)])).collect();
    let (_, r) = run(plain(11, 11), &[net("A", terms)]);
    let tree = r.unwrap().nets[0].length;
    let mut separate = Dbu(0);
    for &(x, y) in &t[1..] {
        let (_, r) = run(plain(11, 11), &[net("A", vec![pin("s", &[m1(0, 5000)]), pin("t", &[m1(x, y)])])]);
        separate = separate + r.unwrap().nets[0].length;
    }
    assert_eq!(separate, Dbu(30000));
    assert_eq!(tree, Dbu(20000), "a cross: the tree shares the trunk");
    assert!(tree < separate);
}

/// B's shortest way is a corridor that A's shortest path crosses; both
/// can go around the corridor's ends, A more cheaply.
fn crossing_case() -> (GridSpec, Vec<NetSpec>) {
    let mut spec = plain(7, 5);
    for x in 1..6 {
        for y in [1, 3] {
            if x != 3 {
                spec.blocked.push(NodeAt::new(Layer::Metal1, x * 1000, y * 1000));
            }
        }
    }
    let nets = vec![
        net("A", vec![pin("s", &[m1(3000, 0)]), pin("n", &[m1(3000, 4000)])]),
        net("B", vec![pin("w", &[m1(1000, 2000)]), pin("e", &[m1(5000, 2000)])]),
    ];
    (spec, nets)
}

#[test]
fn negotiation_rips_up_and_reroutes() {
    let (spec, nets) = crossing_case();
    let (_, r) = run(spec, &nets);
    let r = r.unwrap();
    assert!(r.stats.rip_ups > 0, "{:?}", r.stats);
    assert!(r.stats.iterations > 1);
    assert_eq!(r.net("B").unwrap().length, Dbu(4000));
    assert!(r.net("A").unwrap().length > Dbu(4000));
}

#[test]
fn negotiation_gives_up_honestly() {
    // Same, but A's detour is gone: A and B must cross on one layer.
    let (mut spec, nets) = crossing_case();
    spec.blocked.extend([NodeAt::new(Layer::Metal1, 0, 2000), NodeAt::new(Layer::Metal1, 6000, 2000)]);
    let g = Grid::new(spec).unwrap();
    let e = route(&g, &nets, &RouteOptions { max_iterations: 8, ..Default::default() }).unwrap_err();
    let all = e.all();
    assert_eq!(all.len(), 2, "{e}");
    match all[0] {
        RouteError::Blocked { net, terminal, by, iterations, x, y, .. } => {
            assert_eq!(
                (net.as_str(), terminal.as_str(), by.clone(), *iterations),
                ("A", "n", vec!["B".to_string()], 8)
            );
            assert_eq!((*x, *y), (Dbu(3000), Dbu(4000)));
        }
        other => panic!("{other}"),
    }
    assert!(
        e.to_string().contains("net A: terminal n at Metal1 (3um, 4um) is still blocked by net B after 8 iterations"),
        "{e}"
    );
}

#[test]
fn layer_change_through_cont_and_via1() {
    // Poly runs vertically; Cont only at (1000, 3000); Metal2 vertically.
    let spec = GridSpec {
        layers: vec![
            layer(Layer::GatPoly, 6, 6, 1000, Dirs::Vertical),
            layer(Layer::Metal1, 6, 6, 1000, Dirs::Horizontal),
            layer(Layer::Metal2, 6, 6, 1000, Dirs::Vertical),
        ],
        vias: vec![cont(Some(vec![Point::new(1000, 3000)])), via1(None)],
        ..Default::default()
    };
    let nets = [net("G", vec![pin("gate", &[(Layer::GatPoly, 1000, 0)]), pin("out", &[(Layer::Metal2, 4000, 5000)])])];
    let (_, r) = run(spec, &nets);
    let g = r.unwrap().nets.remove(0);
    let kinds: Vec<&str> = g.vias.iter().map(|v| v.kind.as_str()).collect();
    assert_eq!(kinds, vec!["Cont", "Via1"]);
    assert_eq!(g.vias[0].at, Point::new(1000, 3000));
    assert_eq!(g.length, Dbu(3000 + 3000 + 2000));
}

#[test]
fn enclosed_pin_names_the_enclosing_net() {
    let mut spec = plain(5, 5);
    for (x, y) in [(1, 2), (3, 2), (2, 1), (2, 3)] {
        spec.owned.push(OwnedNode { node: NodeAt::new(Layer::Metal1, x * 1000, y * 1000), net: "VDD".into() });
    }
    let nets = [net("A", vec![pin("in", &[m1(2000, 2000)]), pin("out", &[m1(4000, 4000)])])];
    let (_, r) = run(spec, &nets);
    let e = r.unwrap_err();
    assert_eq!(
        e,
        RouteError::Enclosed {
            net: "A".into(),
            terminal: "in".into(),
            layer: Layer::Metal1,
            x: Dbu(2000),
            y: Dbu(2000),
            by: vec!["VDD".into()],
        }
    );
    assert_eq!(e.to_string(), "net A: terminal in at Metal1 (2um, 2um) cannot be reached: enclosed by net VDD");
}

#[test]
fn pin_too_close_to_another_nets_pin_is_enclosed() {
    // Pitch 300 < width + space: neighbouring single-access pins exclude each other.
    let spec = GridSpec { layers: vec![layer(Layer::Metal1, 5, 5, 300, Dirs::Both)], ..Default::default() };
    let nets = [
        net("A", vec![pin("a", &[m1(300, 300)]), pin("b", &[m1(1200, 1200)])]),
        net("B", vec![pin("a", &[m1(600, 300)]), pin("b", &[m1(0, 1200)])]),
    ];
    let (_, r) = run(spec, &nets);
    let e = r.unwrap_err();
    let all = e.all();
    assert!(
        matches!(all[0], RouteError::Enclosed { net, terminal, by, .. } if net == "A" && terminal == "a" && by == &vec!["B".to_string()]),
        "{e}"
    );
    assert!(
        matches!(all[1], RouteError::Enclosed { net, by, .. } if net == "B" && by == &vec!["A".to_string()]),
        "{e}"
    );
}

#[test]
fn off_grid_pin_names_the_nearest_grid_point() {
    let nets = [net("A", vec![pin("in", &[m1(1500, 2100)]), pin("out", &[m1(4000, 4000)])])];
    let (_, r) = run(plain(5, 5), &nets);
    let e = r.unwrap_err();
    assert_eq!(
        e,
        RouteError::OffGrid {
            net: "A".into(),
            terminal: "in".into(),
            layer: Layer::Metal1,
            x: Dbu(1500),
            y: Dbu(2100),
            near_x: Dbu(1000),
            near_y: Dbu(2000),
        }
    );
    assert_eq!(
        e.to_string(),
        "net A: terminal in at Metal1 (1.5um, 2.1um) is off the routing grid; nearest grid point (1um, 2um)"
    );
}

#[test]
fn alternative_access_points() {
    // The pin offers two points; the nearer one is used.
    let nets = [net("A", vec![pin("a", &[m1(0, 0)]), pin("b", &[m1(4000, 4000), m1(1000, 0)])])];
    let (_, r) = run(plain(5, 5), &nets);
    assert_eq!(r.unwrap().nets[0].length, Dbu(1000));
}

#[test]
fn joined_terminal_is_one_piece_of_metal() {
    // A rail terminal: its points are connected already, so two contacts drop
    // to it separately instead of joining each other.
    let rail: Vec<(Layer, i64, i64)> = (0..5).map(|x| m1(x * 1000, 0)).collect();
    let contacts = |rail: TerminalSpec| net("VSS", vec![rail, pin("c1", &[m1(0, 3000)]), pin("c2", &[m1(4000, 3000)])]);
    let mut spec = plain(5, 5);
    spec.fixed.push(Shape { layer: Layer::Metal1, rect: Rect::new(-80, -80, 4080, 80), net: Some("VSS".into()) });
    let (_, r) = run(spec.clone(), &[contacts(joined(pin("rail", &rail)))]);
    let r = r.unwrap();
    assert_eq!(r.nets[0].length, Dbu(6000));
    assert_eq!(r.nets[0].wires.len(), 2);
    let (_, r) = run(spec, &[contacts(pin("rail", &rail))]);
    assert_eq!(r.unwrap().nets[0].length, Dbu(7000));
}

#[test]
fn problems_are_reported() {
    let g = Grid::new(plain(3, 3)).unwrap();
    let opts = RouteOptions::default();
    let a = net("A", vec![pin("a", &[m1(0, 0)])]);
    assert!(matches!(route(&g, &[a.clone(), a.clone()], &opts), Err(RouteError::Problem(_))));
    assert!(matches!(route(&g, &[net("E", vec![])], &opts), Err(RouteError::Problem(_))));
    let m2 = net("B", vec![pin("a", &[(Layer::Metal2, 0, 0)])]);
    assert!(matches!(route(&g, &[m2], &opts), Err(RouteError::Problem(_))));
    // a one-terminal net is a single point
    let r = route(&g, &[a], &opts).unwrap();
    assert_eq!(r.nets[0].wires, vec![Wire { layer: Layer::Metal1, from: Point::new(0, 0), to: Point::new(0, 0) }]);
}

/// A tiny deterministic PRNG (xorshift64*), so the test needs no crate.
struct Rng(u64);
impl Rng {
    fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_f491_4f6c_dd1d)
    }
    fn below(&mut self, n: u64) -> u64 {
        self.next() % n
    }
}

fn random_case(rng: &mut Rng) -> (GridSpec, Vec<NetSpec>) {
    let nx = 4 + rng.below(5) as usize;
    let ny = 4 + rng.below(5) as usize;
    let pitch = [200, 300, 340, 420][rng.below(4) as usize];
    let two = rng.below(2) == 1;
    let mut spec = GridSpec { layers: vec![layer(Layer::Metal1, nx, ny, pitch, Dirs::Both)], ..Default::default() };
    if two {
        spec.layers.push(layer(Layer::Metal2, nx, ny, pitch, Dirs::Vertical));
        spec.vias.push(via1(None));
    }
    let mut taken = BTreeSet::new();
    for _ in 0..(nx * ny / 10) {
        let (x, y) = (rng.below(nx as u64) as i64, rng.below(ny as u64) as i64);
        if taken.insert((x, y)) {
            spec.blocked.push(NodeAt::new(Layer::Metal1, x * pitch, y * pitch));
        }
    }
    let mut nets = Vec::new();
    for k in 0..2 + rng.below(2) {
        let mut terms = Vec::new();
        for t in 0..2 + rng.below(2) {
            loop {
                let (x, y) = (rng.below(nx as u64) as i64, rng.below(ny as u64) as i64);
                if taken.insert((x, y)) {
                    let l = if two && rng.below(3) == 0 { Layer::Metal2 } else { Layer::Metal1 };
                    terms.push(pin(&format!("t{t}"), &[(l, x * pitch, y * pitch)]));
                    break;
                }
            }
        }
        nets.push(net(&format!("N{k}"), terms));
    }
    (spec, nets)
}

#[test]
fn conflict_relation_is_respected_on_random_grids() {
    let mut rng = Rng(0x5eed_f00d_1234_5678);
    let (mut ok, mut enclosed, mut other) = (0, 0, 0);
    for _ in 0..150 {
        let (spec, nets) = random_case(&mut rng);
        // `run` verifies every success: conflicts, drawn spacing, connectivity.
        let spec_copy = spec.clone();
        match run(spec, &nets).1 {
            Ok(_) => ok += 1,
            Err(e) if e.all().iter().all(|e| matches!(e, RouteError::Enclosed { .. })) => enclosed += 1,
            Err(e) => {
                other += 1;
                if std::env::var("ROUTE_DEBUG").is_ok() {
                    eprintln!("{e}\n{}", toml::to_string(&RouteCase { grid: spec_copy, nets: nets.clone() }).unwrap());
                }
            }
        }
    }
    // Random pins often make genuinely unroutable problems (two nets that
    // must cross on one layer); what matters is that every success is legal.
    assert!(ok >= 40, "ok {ok}, enclosed {enclosed}, other {other}");
}

#[test]
fn same_input_same_output() {
    let mut rng = Rng(42);
    let mut compared = 0;
    for _ in 0..30 {
        let (spec, nets) = random_case(&mut rng);
        let g = Grid::new(spec.clone()).unwrap();
        let a = route(&g, &nets, &RouteOptions::default());
        let g2 = Grid::new(spec).unwrap();
        let b = route(&g2, &nets, &RouteOptions::default());
        assert_eq!(a, b);
        if let (Ok(a), Ok(b)) = (a, b) {
            assert_eq!(to_shapes(&g, &a), to_shapes(&g2, &b));
            compared += 1;
        }
    }
    assert!(compared > 5);
}

fn case_file(name: &str) -> std::path::PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/route").join(name)
}

#[test]
fn nand2_like_cell_routes_and_connects() {
    let text = std::fs::read_to_string(case_file("nand2.toml")).unwrap();
    let case: RouteCase = toml::from_str(&text).unwrap();
    let (g, r) = run(case.grid.clone(), &case.nets);
    let r = r.unwrap_or_else(|e| panic!("{e}"));
    if std::env::var("ROUTE_DEBUG").is_ok() {
        eprintln!("{}", serde_json::to_string_pretty(&r).unwrap());
    }
    // The output is connected to the gate through a Cont, the pins through Via1.
    assert!(r.net("A").unwrap().vias.iter().any(|v| v.kind == "Cont"));
    assert!(r.net("B").unwrap().vias.iter().any(|v| v.kind == "Cont"));
    assert!(r.net("Y").unwrap().vias.iter().any(|v| v.kind == "Via1"));
    // Whole cell: fixed shapes (rails, poly, contacts) plus routes, extracted.
    let mut shapes = to_shapes(&g, &r);
    shapes.extend(g.fixed_shapes().iter().cloned());
    let mut expected: BTreeMap<String, Vec<(Layer, Point)>> = BTreeMap::new();
    let p = |l, x, y| (l, Point::new(x, y));
    expected.insert("VSS".into(), vec![p(Layer::Metal1, 0, 0), p(Layer::Metal1, 240, 840)]);
    expected.insert(
        "VDD".into(),
        vec![p(Layer::Metal1, 0, 3360), p(Layer::Metal1, 240, 2520), p(Layer::Metal1, 1200, 2520)],
    );
    expected.insert("Y".into(), vec![p(Layer::Metal1, 1200, 840), p(Layer::Metal1, 720, 2520)]);
    expected.insert("A".into(), vec![p(Layer::GatPoly, 480, 500)]);
    expected.insert("B".into(), vec![p(Layer::GatPoly, 960, 500)]);
    let issues = check_connectivity(&shapes, &CUTS, &expected);
    assert!(issues.is_empty(), "{issues:?}");
    let comp = components(&shapes, &CUTS);
    assert_eq!(comp.iter().collect::<BTreeSet<_>>().len(), 5, "five nets, five components");
    // A dump of the routes is stable: the same file routes to the same JSON.
    let again = route(&Grid::new(case.grid).unwrap(), &case.nets, &RouteOptions::default()).unwrap();
    assert_eq!(serde_json::to_string(&r).unwrap(), serde_json::to_string(&again).unwrap());
}

/// 40 x 20 nodes on GatPoly, Metal1 and Metal2 with 8 nets of 2..4 pins.
pub(crate) fn perf_case() -> (GridSpec, Vec<NetSpec>) {
    let (nx, ny) = (40, 20);
    let mk = |l, dirs, pitch_x: i64, pitch_y: i64| {
        let mut s = layer(l, nx, ny, 1, dirs);
        s.xs = coords(nx, pitch_x);
        s.ys = coords(ny, pitch_y);
        s
    };
    let mut m1 = mk(Layer::Metal1, Dirs::Both, 240, 420);
    m1.cost_v = 2; // Metal1 prefers horizontal
    let spec = GridSpec {
        layers: vec![mk(Layer::GatPoly, Dirs::Vertical, 240, 420), m1, mk(Layer::Metal2, Dirs::Vertical, 240, 420)],
        vias: vec![cont(None), via1(None)],
        ..Default::default()
    };
    let mut rng = Rng(2024);
    let mut taken = BTreeSet::new();
    let mut nets = Vec::new();
    for k in 0..8 {
        let mut terms = Vec::new();
        for t in 0..2 + rng.below(3) {
            loop {
                // pins on every other column and row so they never touch
                let (x, y) = (2 * rng.below(nx as u64 / 2) as i64, 2 * rng.below(ny as u64 / 2) as i64);
                let free = (-1..=1).all(|dx| (-1..=1).all(|dy| !taken.contains(&(x + dx, y + dy))));
                if free {
                    taken.insert((x, y));
                    let l = [Layer::GatPoly, Layer::Metal1, Layer::Metal2][rng.below(3) as usize];
                    terms.push(pin(&format!("t{t}"), &[(l, x * 240, y * 420)]));
                    break;
                }
            }
        }
        nets.push(net(&format!("N{k}"), terms));
    }
    (spec, nets)
}

#[test]
fn perf_40x20x3_8_nets() {
    let (spec, nets) = perf_case();
    let t0 = std::time::Instant::now();
    let g = Grid::new(spec).unwrap();
    let t1 = std::time::Instant::now();
    let r = route(&g, &nets, &RouteOptions::default()).unwrap_or_else(|e| panic!("{e}"));
    let t2 = std::time::Instant::now();
    eprintln!(
        "40x20x3, 8 nets: grid {:?}, route {:?}, {:?}, wire {}",
        t1 - t0,
        t2 - t1,
        r.stats,
        r.nets.iter().map(|n| n.length.0).sum::<i64>()
    );
    verify(&g, &nets, &r);
}
