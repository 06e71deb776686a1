//! Plane geometry in database units: rectangles and the transforms that place a cell inside another.

/// Nanometres, the database unit of every layout.
pub type Nm = i64;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// True when `other` lies wholly inside this rectangle, edges included.
    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }
}

/// Where a child cell sits in its parent, in the order GDS applies it: an optional reflection about
/// the x axis (y to -y), then a counter-clockwise turn by a multiple of 90 degrees, then a move.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Transform {
    /// Reflected about the x axis before the turn.
    pub reflect: bool,
    /// Counter-clockwise quarter turns, 0 to 3.
    pub turns: u8,
    pub dx: Nm,
    pub dy: Nm,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { reflect: false, turns: 0, dx: 0, dy: 0 };

    pub fn translate(dx: Nm, dy: Nm) -> Transform {
        Transform { reflect: false, turns: 0, dx, dy }
    }

    /// A turn by `turns` quarter turns counter-clockwise about the origin, then a move.
    pub fn rotate(turns: u8, dx: Nm, dy: Nm) -> Transform {
        Transform { reflect: false, turns: turns % 4, dx, dy }
    }

    /// Mirror image about the x axis (y to -y), then a move.
    pub fn mirror_x(dx: Nm, dy: Nm) -> Transform {
        Transform { reflect: true, turns: 0, dx, dy }
    }

    /// Mirror image about the y axis (x to -x), then a move: a reflection about x and a half turn.
    pub fn mirror_y(dx: Nm, dy: Nm) -> Transform {
        Transform { reflect: true, turns: 2, dx, dy }
    }

    /// The 2 by 2 matrix [a b; c d] of the reflection and the turn.
    fn matrix(&self) -> [Nm; 4] {
        let (cos, sin) = match self.turns % 4 {
            0 => (1, 0),
            1 => (0, 1),
            2 => (-1, 0),
            _ => (0, -1),
        };
        // rotation times the reflection diag(1, -1)
        let flip = if self.reflect { -1 } else { 1 };
        [cos, -sin * flip, sin, cos * flip]
    }

    fn from_matrix(m: [Nm; 4], dx: Nm, dy: Nm) -> Transform {
        let reflect = m[0] * m[3] - m[1] * m[2] < 0;
        // the first column is the image of the x axis, which the reflection leaves alone
        let turns = match (m[0], m[2]) {
            (1, 0) => 0,
            (0, 1) => 1,
            (-1, 0) => 2,
            _ => 3,
        };
        Transform { reflect, turns, dx, dy }
    }

    pub fn point(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let [a, b, c, d] = self.matrix();
        (a * x + b * y + self.dx, c * x + d * y + self.dy)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.point(rect.x0, rect.y0);
        let (x1, y1) = self.point(rect.x1, rect.y1);
        Rect::new(x0, y0, x1, y1)
    }

    /// This transform applied after `inner`: a shape of a grandchild placed by `inner` in its parent,
    /// which this transform places in turn.
    pub fn after(&self, inner: &Transform) -> Transform {
        let [a, b, c, d] = self.matrix();
        let [e, f, g, h] = inner.matrix();
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Transform::from_matrix([a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h], dx, dy)
    }

    /// The same placement moved by (dx, dy).
    pub fn shifted(&self, dx: Nm, dy: Nm) -> Transform {
        Transform { dx: self.dx + dx, dy: self.dy + dy, ..*self }
    }

    /// Angle in degrees as GDS writes it.
    pub fn degrees(&self) -> f64 {
        90.0 * (self.turns % 4) as f64
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_about_y_sends_x_to_minus_x_and_keeps_y() {
        assert_eq!(Transform::mirror_y(0, 0).point(3, 5), (-3, 5));
        assert_eq!(Transform::mirror_x(0, 0).point(3, 5), (3, -5));
        assert_eq!(Transform::rotate(1, 0, 0).point(3, 5), (-5, 3));
        assert_eq!(Transform::rotate(3, 10, 0).point(3, 5), (15, -3));
    }

    #[test]
    fn composition_equals_applying_one_after_the_other() {
        let all: Vec<Transform> = (0..8)
            .map(|k| Transform { reflect: k >= 4, turns: (k % 4) as u8, dx: 7 * k as Nm - 11, dy: 3 - 5 * k as Nm })
            .collect();
        for outer in &all {
            for inner in &all {
                let (x, y) = inner.point(13, -4);
                assert_eq!(outer.after(inner).point(13, -4), outer.point(x, y), "{outer:?} after {inner:?}");
            }
        }
    }

    #[test]
    fn a_transformed_rectangle_keeps_its_size_and_order() {
        let r = Rect::new(1, 2, 5, 10);
        let turned = Transform::rotate(1, 0, 0).rect(&r);
        assert_eq!(turned, Rect::new(-10, 1, -2, 5));
        assert_eq!((turned.width(), turned.height()), (r.height(), r.width()));
        assert_eq!(Transform::mirror_y(20, 0).rect(&r), Rect::new(15, 2, 19, 10));
    }
}
