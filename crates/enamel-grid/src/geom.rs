//! Integer geometry in nanometres

use std::fmt;

/// A point in nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Self {
        Self { x, y }
    }
}

/// An axis-aligned rectangle, kept normalised so that x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Self {
        Self {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Self {
        Self::new(cx - width / 2, cy - height / 2, cx + width - width / 2, cy + height - height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    /// The rectangle grown by `d` on every side (shrunk for negative `d`).
    pub fn grow(&self, d: i64) -> Self {
        Self::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Self {
        Self::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Self {
        Self::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Self::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn intersects(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }

    /// True when every edge lies on the grid.
    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(grid) == 0)
    }

    /// The parts of this rectangle outside `other`: none when `other` holds it whole, itself
    /// when they do not overlap, else up to four rectangles that do not overlap each other.
    pub fn minus(&self, other: &Rect) -> Vec<Rect> {
        if !self.intersects(other) {
            return vec![*self];
        }
        let (low, high) = (self.y0.max(other.y0), self.y1.min(other.y1));
        [
            Rect::new(self.x0, self.y0, self.x1, low),
            Rect::new(self.x0, high, self.x1, self.y1),
            Rect::new(self.x0, low, self.x0.max(other.x0), high),
            Rect::new(self.x1.min(other.x1), low, self.x1, high),
        ]
        .into_iter()
        .filter(|r| r.area() > 0)
        .collect()
    }

    /// The bounding box of a set of rectangles, or None for an empty set.
    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))))
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            self.x0 as f64 / 1e3,
            self.y0 as f64 / 1e3,
            self.x1 as f64 / 1e3,
            self.y1 as f64 / 1e3
        )
    }
}

/// The eight Manhattan orientations: an optional mirror about the x axis,
/// applied first, then a rotation by quarter turns counter-clockwise.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub enum Orientation {
    #[default]
    R0,
    R90,
    R180,
    R270,
    MX,
    MXR90,
    MY,
    MYR90,
}

impl Orientation {
    pub const ALL: [Orientation; 8] = [
        Orientation::R0,
        Orientation::R90,
        Orientation::R180,
        Orientation::R270,
        Orientation::MX,
        Orientation::MXR90,
        Orientation::MY,
        Orientation::MYR90,
    ];

    /// (mirrored about x, quarter turns)
    pub fn parts(self) -> (bool, u8) {
        match self {
            Orientation::R0 => (false, 0),
            Orientation::R90 => (false, 1),
            Orientation::R180 => (false, 2),
            Orientation::R270 => (false, 3),
            Orientation::MX => (true, 0),
            Orientation::MXR90 => (true, 1),
            Orientation::MY => (true, 2),
            Orientation::MYR90 => (true, 3),
        }
    }

    fn from_parts(mirror: bool, turns: u8) -> Self {
        match (mirror, turns % 4) {
            (false, 0) => Orientation::R0,
            (false, 1) => Orientation::R90,
            (false, 2) => Orientation::R180,
            (false, 3) => Orientation::R270,
            (true, 0) => Orientation::MX,
            (true, 1) => Orientation::MXR90,
            (true, 2) => Orientation::MY,
            _ => Orientation::MYR90,
        }
    }

    pub fn apply(self, p: Point) -> Point {
        let (mirror, turns) = self.parts();
        let mut q = if mirror { Point::new(p.x, -p.y) } else { p };
        for _ in 0..turns {
            q = Point::new(-q.y, q.x);
        }
        q
    }

    /// The orientation of `self` applied after `inner`.
    pub fn compose(self, inner: Orientation) -> Orientation {
        let (m_outer, t_outer) = self.parts();
        let (m_inner, t_inner) = inner.parts();
        // Mirror after a rotation by t equals a rotation by -t after the mirror.
        let turns = if m_outer { (t_outer + 4 - t_inner) % 4 } else { (t_outer + t_inner) % 4 };
        Orientation::from_parts(m_outer ^ m_inner, turns)
    }
}

/// An orientation followed by a move.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Transform {
    pub orientation: Orientation,
    pub offset: Point,
}

impl Transform {
    pub fn translate(x: i64, y: i64) -> Self {
        Self { orientation: Orientation::R0, offset: Point::new(x, y) }
    }

    pub fn new(orientation: Orientation, x: i64, y: i64) -> Self {
        Self { orientation, offset: Point::new(x, y) }
    }

    pub fn apply(&self, p: Point) -> Point {
        let q = self.orientation.apply(p);
        Point::new(q.x + self.offset.x, q.y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// The transform of `self` applied after `inner`.
    pub fn compose(&self, inner: &Transform) -> Transform {
        Transform { orientation: self.orientation.compose(inner.orientation), offset: self.apply(inner.offset) }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn orientations_map_a_point() {
        let p = Point::new(3, 1);
        let expected = [(3, 1), (-1, 3), (-3, -1), (1, -3), (3, -1), (1, 3), (-3, 1), (-1, -3)];
        for (orientation, (x, y)) in Orientation::ALL.iter().zip(expected) {
            assert_eq!(orientation.apply(p), Point::new(x, y), "{orientation:?}");
        }
    }

    #[test]
    fn composition_matches_applying_twice() {
        let p = Point::new(7, -2);
        for outer in Orientation::ALL {
            for inner in Orientation::ALL {
                assert_eq!(outer.compose(inner).apply(p), outer.apply(inner.apply(p)), "{outer:?} after {inner:?}");
            }
        }
    }

    #[test]
    fn transform_composition_keeps_offsets() {
        let inner = Transform::new(Orientation::R90, 10, 0);
        let outer = Transform::new(Orientation::MX, 0, 100);
        let p = Point::new(1, 2);
        assert_eq!(outer.compose(&inner).apply(p), outer.apply(inner.apply(p)));
    }

    #[test]
    fn minus_keeps_what_lies_outside() {
        let r = Rect::new(0, 0, 100, 50);
        assert_eq!(r.minus(&Rect::new(-5, -5, 105, 55)), Vec::<Rect>::new());
        assert_eq!(r.minus(&r), Vec::<Rect>::new());
        assert_eq!(r.minus(&Rect::new(100, 0, 200, 50)), vec![r], "touching at an edge is no overlap");
        assert_eq!(r.minus(&Rect::new(5, 0, 100, 50)), vec![Rect::new(0, 0, 5, 50)]);
        assert_eq!(r.minus(&Rect::new(0, 0, 95, 50)), vec![Rect::new(95, 0, 100, 50)]);
        assert_eq!(r.minus(&Rect::new(0, 5, 100, 50)), vec![Rect::new(0, 0, 100, 5)]);
        assert_eq!(r.minus(&Rect::new(0, 0, 100, 45)), vec![Rect::new(0, 45, 100, 50)]);
        let hole = r.minus(&Rect::new(10, 10, 20, 20));
        assert_eq!(hole.len(), 4);
        assert_eq!(hole.iter().map(Rect::area).sum::<i64>(), r.area() - 100);
        for (i, a) in hole.iter().enumerate() {
            assert!(hole[i + 1..].iter().all(|b| !a.intersects(b)), "{a} overlaps another part");
        }
    }

    #[test]
    fn rect_normalises_and_grows() {
        let r = Rect::new(10, 20, 0, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 0, 10, 20));
        assert_eq!(r.grow(5), Rect::new(-5, -5, 15, 25));
        assert!(r.on_grid(5));
        assert!(!Rect::new(0, 0, 7, 5).on_grid(5));
    }
}
