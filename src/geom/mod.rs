pub mod region;

use crate::tech::Layer;

pub use region::Region;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// box of size w by h centred on (cx, cy)
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, d: i64) -> Rect {
        self.grow_xy(d, d)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// mirror about the vertical line x = axis
    pub fn flip_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    pub fn union(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }

    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) };
        if r.is_empty() {
            None
        } else {
            Some(r)
        }
    }

    /// shared area or a shared edge
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }

    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// gaps along x and y; both zero when the boxes touch or overlap
    pub fn gaps(&self, o: &Rect) -> (i64, i64) {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0);
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0);
        (dx, dy)
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % grid == 0)
    }
}

/// rectilinear outline, counter-clockwise
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub layer: Layer,
    pub points: Vec<(i64, i64)>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Rect,
    /// a port label; the pin shape goes on the layer's pin purpose
    pub port: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// the shapes of one flat cell
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// the cell's abutment box
    pub bbox: Option<Rect>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn label(&mut self, layer: Layer, text: &str, at: Rect, port: bool) {
        self.labels.push(Label { layer, text: text.to_string(), at, port });
    }

    /// every shape of another layout, moved by (dx, dy)
    pub fn merge(&mut self, other: &Layout, dx: i64, dy: i64) {
        for s in &other.shapes {
            self.shapes.push(Shape { layer: s.layer, rect: s.rect.shift(dx, dy), net: s.net.clone() });
        }
        for l in &other.labels {
            self.labels.push(Label { layer: l.layer, text: l.text.clone(), at: l.at.shift(dx, dy), port: l.port });
        }
    }

    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    pub fn region(&self, layer: Layer) -> Region {
        Region::from_rects(&self.rects(layer))
    }

    pub fn layers(&self) -> Vec<Layer> {
        let mut v: Vec<Layer> = self.shapes.iter().map(|s| s.layer).collect();
        v.sort();
        v.dedup();
        v
    }

    pub fn extent(&self) -> Option<Rect> {
        let mut it = self.shapes.iter().map(|s| s.rect);
        let first = it.next()?;
        Some(it.fold(first, |a, r| a.union(&r)))
    }
}
