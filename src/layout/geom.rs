/// Lengths are whole nanometres, the database unit of the GDS.
pub type Nm = i64;

pub fn nm(microns: f64) -> Nm {
    (microns * 1000.0).round() as Nm
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Any two corners; the result is normalised.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Self {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn um(xa: f64, ya: f64, xb: f64, yb: f64) -> Self {
        Self::new(nm(xa), nm(ya), nm(xb), nm(yb))
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Self::new(cx - width / 2, cy - height / 2, cx + width - width / 2, cy + height - height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Self {
        Self::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Self {
        Self::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror image about the vertical line x = axis.
    pub fn mirror_x(&self, axis: Nm) -> Self {
        Self::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    pub fn union(&self, other: &Rect) -> Self {
        Self::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_keeps_size() {
        let rect = Rect::um(1.0, 2.0, 4.0, 3.0);
        let image = rect.mirror_x(nm(10.0));
        assert_eq!(image, Rect::um(16.0, 2.0, 19.0, 3.0));
        assert_eq!(image.mirror_x(nm(10.0)), rect);
    }

    #[test]
    fn corners_in_either_order() {
        assert_eq!(Rect::new(5, 6, 1, 2), Rect::new(1, 2, 5, 6));
        assert_eq!(Rect::centred(0, 0, 190, 190), Rect::new(-95, -95, 95, 95));
    }
}
