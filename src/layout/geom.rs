// database unit 1 nm
pub type Nm = i64;

pub fn nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

impl Layer {
    pub const fn new(number: i16, datatype: i16) -> Layer {
        Layer { number, datatype }
    }

    pub fn pin(self) -> Layer {
        Layer::new(self.number, 2)
    }

    pub fn text(self) -> Layer {
        Layer::new(self.number, 25)
    }

    pub fn drawing(self) -> Layer {
        Layer::new(self.number, 0)
    }
}

// SG13G2 layer map
pub const ACTIV: Layer = Layer::new(1, 0);
pub const GATPOLY: Layer = Layer::new(5, 0);
pub const CONT: Layer = Layer::new(6, 0);
pub const METAL1: Layer = Layer::new(8, 0);
pub const METAL2: Layer = Layer::new(10, 0);
pub const PSD: Layer = Layer::new(14, 0);
pub const VIA1: Layer = Layer::new(19, 0);
pub const VIA2: Layer = Layer::new(29, 0);
pub const METAL3: Layer = Layer::new(30, 0);
pub const NWELL: Layer = Layer::new(31, 0);
pub const THICK_GATE_OX: Layer = Layer::new(44, 0);
pub const MIM: Layer = Layer::new(36, 0);
pub const VIA3: Layer = Layer::new(49, 0);
pub const METAL4: Layer = Layer::new(50, 0);
pub const VIA4: Layer = Layer::new(66, 0);
pub const METAL5: Layer = Layer::new(67, 0);
pub const TOP_VIA1: Layer = Layer::new(125, 0);
pub const TOP_METAL1: Layer = Layer::new(126, 0);
pub const VMIM: Layer = Layer::new(129, 0);

pub const METALS: [Layer; 3] = [METAL1, METAL2, METAL3];

pub fn layer_name(layer: Layer) -> Option<&'static str> {
    match layer.drawing() {
        METAL1 => Some("Metal1"),
        METAL2 => Some("Metal2"),
        METAL3 => Some("Metal3"),
        _ => None,
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centered(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn center_x(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn center_y(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    // touching shapes on one layer are one conductor
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn contains_rect(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }
}

// mirror about the x axis first, then shift, as GDS does
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub mirror: bool,
}

impl Transform {
    pub fn identity() -> Transform {
        Transform { dx: 0, dy: 0, mirror: false }
    }

    pub fn point(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let y = if self.mirror { -y } else { y };
        (x + self.dx, y + self.dy)
    }

    pub fn rect(&self, r: &Rect) -> Rect {
        let (x0, y0) = self.point(r.x0, r.y0);
        let (x1, y1) = self.point(r.x1, r.y1);
        Rect::new(x0, y0, x1, y1)
    }

    // self after inner
    pub fn then(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Transform {
            dx,
            dy,
            mirror: self.mirror != inner.mirror,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub tag: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn add(&mut self, layer: Layer, rect: Rect, tag: impl Into<String>) {
        self.shapes.push(Shape {
            layer,
            rect,
            tag: tag.into(),
        });
    }

    pub fn tagged<'a>(&'a self, tag: &'a str) -> impl Iterator<Item = &'a Shape> + 'a {
        self.shapes.iter().filter(move |s| s.tag == tag)
    }

    // every shape, label and instance moved by a shift
    pub fn shift(&mut self, by: Transform) {
        for shape in &mut self.shapes {
            shape.rect = by.rect(&shape.rect);
        }
        for label in &mut self.labels {
            (label.x, label.y) = by.point(label.x, label.y);
        }
        for instance in &mut self.instances {
            instance.transform = by.then(&instance.transform);
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirror_then_shift() {
        let t = Transform { dx: 100, dy: 1000, mirror: true };
        assert_eq!(t.rect(&Rect::new(0, 10, 20, 50)), Rect::new(100, 950, 120, 990));
        let inner = Transform { dx: 5, dy: 7, mirror: false };
        let both = t.then(&inner);
        assert_eq!(both.point(1, 1), t.point(6, 8));
    }

    #[test]
    fn touching_is_not_overlapping() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 10);
        assert!(a.touches(&b));
        assert!(!a.overlaps(&b));
    }
}
