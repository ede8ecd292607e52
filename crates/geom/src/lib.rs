//! FURL's geometry core: integer database units (1 DBU = 1 nm), rectangles,
//! rectilinear polygons, the eight orientations, cells with shapes, labels,
//! pins and instances.  Micrometres exist only at the file edges, through
//! [`Dbu::from_um_str`] and [`Dbu::to_um_string`], which are exact.
//!
//! Everything here is plain data; the generator (`furl`) builds cells from
//! it and its writers turn them into GDS and LEF.

use std::collections::BTreeMap;
use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

use serde::{Deserialize, Serialize};
use thiserror::Error;

/// Database units per micrometre (1 DBU = 1 nm).
pub const DBU_PER_UM: i64 = 1000;

/// A length in database units (nanometres).
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Dbu(pub i64);

/// An error converting micrometres to database units.
#[derive(Debug, Error, PartialEq, Eq)]
pub enum UnitError {
    #[error("'{0}' is not a decimal number of micrometres")]
    NotANumber(String),
    #[error("'{0}' µm is not a whole number of nanometres (1 nm database unit)")]
    Remainder(String),
    #[error("'{0}' µm is out of range")]
    Range(String),
}

impl Dbu {
    /// Parse a decimal micrometre string exactly.
    ///
    /// ```
    /// use furl_geom::Dbu;
    /// assert_eq!(Dbu::from_um_str("0.42").unwrap(), Dbu(420));
    /// assert_eq!(Dbu::from_um_str("-1.5").unwrap(), Dbu(-1500));
    /// assert!(Dbu::from_um_str("0.0005").is_err());
    /// ```
    pub fn from_um_str(s: &str) -> Result<Dbu, UnitError> {
        let t = s.trim();
        let (neg, body) = match t.strip_prefix('-') {
            Some(b) => (true, b),
            None => (false, t.strip_prefix('+').unwrap_or(t)),
        };
        let (int, frac) = match body.split_once('.') {
            Some((i, f)) => (i, f),
            None => (body, ""),
        };
        let digits_ok = |x: &str| x.chars().all(|c| c.is_ascii_digit());
        if (int.is_empty() && frac.is_empty()) || !digits_ok(int) || !digits_ok(frac) {
            return Err(UnitError::NotANumber(s.to_string()));
        }
        let frac_trim = frac.trim_end_matches('0');
        if frac_trim.len() > 3 {
            return Err(UnitError::Remainder(s.to_string()));
        }
        let ip: i64 = if int.is_empty() {
            0
        } else {
            int.parse().map_err(|_| UnitError::Range(s.to_string()))?
        };
        let mut fp: i64 = 0;
        for (k, c) in frac_trim.chars().enumerate() {
            fp += (c as i64 - '0' as i64) * 10i64.pow(2 - k as u32);
        }
        let v = ip
            .checked_mul(DBU_PER_UM)
            .and_then(|x| x.checked_add(fp))
            .ok_or_else(|| UnitError::Range(s.to_string()))?;
        Ok(Dbu(if neg { -v } else { v }))
    }

    /// Micrometres as the shortest exact decimal string ("0.42", "3.36", "-0.105", "2").
    pub fn to_um_string(self) -> String {
        let neg = self.0 < 0;
        let a = self.0.unsigned_abs();
        let (i, f) = (a / DBU_PER_UM as u64, a % DBU_PER_UM as u64);
        let mut s = if f == 0 {
            format!("{i}")
        } else {
            let fs = format!("{f:03}");
            format!("{i}.{}", fs.trim_end_matches('0'))
        };
        if neg {
            s.insert(0, '-');
        }
        s
    }

    pub fn abs(self) -> Dbu {
        Dbu(self.0.abs())
    }
}

impl fmt::Display for Dbu {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}um", self.to_um_string())
    }
}
impl Add for Dbu {
    type Output = Dbu;
    fn add(self, o: Dbu) -> Dbu {
        Dbu(self.0 + o.0)
    }
}
impl Sub for Dbu {
    type Output = Dbu;
    fn sub(self, o: Dbu) -> Dbu {
        Dbu(self.0 - o.0)
    }
}
impl Neg for Dbu {
    type Output = Dbu;
    fn neg(self) -> Dbu {
        Dbu(-self.0)
    }
}
impl Mul<i64> for Dbu {
    type Output = Dbu;
    fn mul(self, k: i64) -> Dbu {
        Dbu(self.0 * k)
    }
}
/// Integer division; callers that need exactness check the remainder first.
impl Div<i64> for Dbu {
    type Output = Dbu;
    fn div(self, k: i64) -> Dbu {
        Dbu(self.0 / k)
    }
}

/// A point in database units.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Point {
    pub x: Dbu,
    pub y: Dbu,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Point {
        Point { x: Dbu(x), y: Dbu(y) }
    }
}

/// An axis-aligned rectangle, `p0` lower-left, `p1` upper-right (always normalised).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Rect {
    pub p0: Point,
    pub p1: Point,
}

impl Rect {
    /// A rectangle from any two corners.
    ///
    /// ```
    /// use furl_geom::Rect;
    /// let r = Rect::new(10, 20, 0, 0);
    /// assert_eq!((r.width().0, r.height().0), (10, 20));
    /// ```
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            p0: Point::new(x0.min(x1), y0.min(y1)),
            p1: Point::new(x0.max(x1), y0.max(y1)),
        }
    }
    /// A rectangle of size `w` x `h` centred on `(cx, cy)`; `w` and `h` must be even.
    ///
    /// # Panics
    /// On an odd size: a centred shape would fall off the 1 nm grid.
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        assert!(w % 2 == 0 && h % 2 == 0, "centred rect of odd size {w}x{h}");
        Rect::new(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
    }
    pub fn width(&self) -> Dbu {
        self.p1.x - self.p0.x
    }
    pub fn height(&self) -> Dbu {
        self.p1.y - self.p0.y
    }
    pub fn area_nm2(&self) -> i128 {
        self.width().0 as i128 * self.height().0 as i128
    }
    pub fn is_empty(&self) -> bool {
        self.width().0 <= 0 || self.height().0 <= 0
    }
    pub fn center(&self) -> Point {
        Point::new((self.p0.x.0 + self.p1.x.0) / 2, (self.p0.y.0 + self.p1.y.0) / 2)
    }
    /// Grow by `d` on every side (negative shrinks).
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.p0.x.0 - d, self.p0.y.0 - d, self.p1.x.0 + d, self.p1.y.0 + d)
    }
    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.p0.x.0 + dx, self.p0.y.0 + dy, self.p1.x.0 + dx, self.p1.y.0 + dy)
    }
    /// True if the two share area or touch along an edge.
    pub fn touches(&self, o: &Rect) -> bool {
        self.p0.x <= o.p1.x && o.p0.x <= self.p1.x && self.p0.y <= o.p1.y && o.p0.y <= self.p1.y
    }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            p0: Point { x: self.p0.x.max(o.p0.x), y: self.p0.y.max(o.p0.y) },
            p1: Point { x: self.p1.x.min(o.p1.x), y: self.p1.y.min(o.p1.y) },
        };
        (!r.is_empty()).then_some(r)
    }
    pub fn contains_point(&self, p: Point) -> bool {
        self.p0.x <= p.x && p.x <= self.p1.x && self.p0.y <= p.y && p.y <= self.p1.y
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.contains_point(o.p0) && self.contains_point(o.p1)
    }
    pub fn union_bbox(&self, o: &Rect) -> Rect {
        Rect {
            p0: Point { x: self.p0.x.min(o.p0.x), y: self.p0.y.min(o.p0.y) },
            p1: Point { x: self.p1.x.max(o.p1.x), y: self.p1.y.max(o.p1.y) },
        }
    }
    /// The four corners counter-clockwise from lower-left.
    pub fn corners(&self) -> [Point; 4] {
        [self.p0, Point { x: self.p1.x, y: self.p0.y }, self.p1, Point { x: self.p0.x, y: self.p1.y }]
    }
    pub fn transform(&self, t: &Transform) -> Rect {
        let a = t.apply(self.p0);
        let b = t.apply(self.p1);
        Rect::new(a.x.0, a.y.0, b.x.0, b.y.0)
    }
}

/// The eight placement orientations, named as in LEF/DEF.
///
/// Convention (as LEF/DEF and GDS STRANS): **mirror before rotate**.  `FS` is
/// a mirror about the x axis (y -> -y), `FN` about the y axis (x -> -x);
/// `FE` = mirror about x, then rotate 90; `FW` = mirror about x, then rotate 270.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Orient {
    #[default]
    N,
    S,
    E,
    W,
    FN,
    FS,
    FE,
    FW,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::N, Orient::S, Orient::E, Orient::W, Orient::FN, Orient::FS, Orient::FE, Orient::FW];

    /// (mirror about x axis first, then counter-clockwise rotation in degrees)
    pub fn mirror_rotate(self) -> (bool, i32) {
        match self {
            Orient::N => (false, 0),
            Orient::W => (false, 90),
            Orient::S => (false, 180),
            Orient::E => (false, 270),
            Orient::FS => (true, 0),
            Orient::FE => (true, 90),
            Orient::FN => (true, 180),
            Orient::FW => (true, 270),
        }
    }

    /// Apply to a point about the origin.
    pub fn apply(self, p: Point) -> Point {
        let (m, r) = self.mirror_rotate();
        let (x, y) = (p.x.0, if m { -p.y.0 } else { p.y.0 });
        let (x, y) = match r {
            0 => (x, y),
            90 => (-y, x),
            180 => (-x, -y),
            _ => (y, -x),
        };
        Point::new(x, y)
    }
}

/// An orientation then a translation.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn new(orient: Orient, dx: i64, dy: i64) -> Transform {
        Transform { orient, offset: Point::new(dx, dy) }
    }
    pub fn apply(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point { x: q.x + self.offset.x, y: q.y + self.offset.y }
    }
}

/// A rectilinear polygon (vertices in order, not closed).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Polygon {
    pub pts: Vec<Point>,
}

impl Polygon {
    pub fn from_rect(r: &Rect) -> Polygon {
        Polygon { pts: r.corners().to_vec() }
    }
    pub fn transform(&self, t: &Transform) -> Polygon {
        Polygon { pts: self.pts.iter().map(|p| t.apply(*p)).collect() }
    }
}

/// The neutral layer set.  One tech file maps it to the kit's GDS numbers,
/// LEF names and Magic names.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Layer {
    NWell,
    Activ,
    ThickGateOx,
    GatPoly,
    PSD,
    NSD,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PrBoundary,
}

impl Layer {
    /// The kit's layer name.
    pub fn name(self) -> &'static str {
        match self {
            Layer::NWell => "NWell",
            Layer::Activ => "Activ",
            Layer::ThickGateOx => "ThickGateOx",
            Layer::GatPoly => "GatPoly",
            Layer::PSD => "pSD",
            Layer::NSD => "nSD",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::PrBoundary => "prBoundary",
        }
    }
    pub fn from_name(s: &str) -> Option<Layer> {
        [
            Layer::NWell,
            Layer::Activ,
            Layer::ThickGateOx,
            Layer::GatPoly,
            Layer::PSD,
            Layer::NSD,
            Layer::Cont,
            Layer::Metal1,
            Layer::Via1,
            Layer::Metal2,
            Layer::PrBoundary,
        ]
        .into_iter()
        .find(|l| l.name() == s)
    }
}

/// What a shape is for (maps to the kit's GDS datatypes and to LEF PIN/OBS).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
    Obstruction,
    Outline,
}

/// A drawn rectangle with the net it belongs to (if known).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text label on a layer (the kit's LVS reads them from the x/25 datatypes).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// Direction of a pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// Use of a pin.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
    Clock,
}

/// A pin: its shapes (layer + rect), direction and use.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
    pub shapes: Vec<(Layer, Rect)>,
}

/// A placed instance of another cell.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub xf: Transform,
}

/// A cell: full layout and what its abstract needs, in one object so that
/// GDS and LEF come from the same data and cannot drift.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    /// Placement outline (prBoundary / LEF SIZE), lower-left at the origin.
    pub outline: Rect,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Pins, ordered by name.
    pub pins: BTreeMap<String, Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>, outline: Rect) -> Cell {
        Cell {
            name: name.into(),
            outline,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: BTreeMap::new(),
            instances: Vec::new(),
        }
    }
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
    /// Shapes on one layer.
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
    /// Bounding box of all shapes.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union_bbox(&b))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_roundtrip() {
        for s in ["0", "0.005", "0.42", "3.36", "-0.105", "20", "1234.567"] {
            let d = Dbu::from_um_str(s).unwrap();
            assert_eq!(Dbu::from_um_str(&d.to_um_string()).unwrap(), d, "{s}");
        }
        assert_eq!(Dbu(3360).to_um_string(), "3.36");
        assert_eq!(Dbu(-105).to_um_string(), "-0.105");
        assert_eq!(Dbu(2000).to_um_string(), "2");
    }

    #[test]
    fn um_rejects() {
        assert_eq!(Dbu::from_um_str("0.1234"), Err(UnitError::Remainder("0.1234".into())));
        assert!(matches!(Dbu::from_um_str("1e3"), Err(UnitError::NotANumber(_))));
        assert!(matches!(Dbu::from_um_str(""), Err(UnitError::NotANumber(_))));
        assert!(matches!(Dbu::from_um_str("."), Err(UnitError::NotANumber(_))));
        assert!(matches!(Dbu::from_um_str("99999999999999999"), Err(UnitError::Range(_))));
        // trailing zeros beyond nm are fine
        assert_eq!(Dbu::from_um_str("0.4200").unwrap(), Dbu(420));
    }

    #[test]
    fn orientations_are_a_group() {
        let p = Point::new(3, 7);
        // Each orientation is an isometry and all eight images differ.
        let imgs: std::collections::BTreeSet<_> = Orient::ALL.iter().map(|o| o.apply(p)).collect();
        assert_eq!(imgs.len(), 8);
        assert_eq!(Orient::FS.apply(p), Point::new(3, -7));
        assert_eq!(Orient::FN.apply(p), Point::new(-3, 7));
        assert_eq!(Orient::S.apply(p), Point::new(-3, -7));
        assert_eq!(Orient::W.apply(p), Point::new(-7, 3));
    }

    #[test]
    fn rect_ops() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 5);
        assert!(a.touches(&b));
        assert_eq!(a.intersection(&b), None);
        assert_eq!(a.grow(2), Rect::new(-2, -2, 12, 12));
        let t = Transform::new(Orient::FS, 0, 100);
        assert_eq!(a.transform(&t), Rect::new(0, 90, 10, 100));
    }
}
