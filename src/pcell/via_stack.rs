use super::{Drawn, ParamError, Terminal};
use crate::geom::{Layout, Rect};
use crate::tech::{rule, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Li1,
    Met1,
    Met2,
}

#[derive(Clone, Debug)]
pub struct ViaStack {
    pub from: Level,
    pub to: Level,
    /// cuts along x and y
    pub cols: i64,
    pub rows: i64,
}

impl ViaStack {
    pub fn new(from: Level, to: Level) -> ViaStack {
        ViaStack { from, to, cols: 1, rows: 1 }
    }

    fn cut_array(size: i64, space: i64, cols: i64, rows: i64) -> Vec<Rect> {
        let mut v = Vec::new();
        for i in 0..cols {
            for j in 0..rows {
                let x = i * (size + space) - (cols * size + (cols - 1) * space) / 2;
                let y = j * (size + space) - (rows * size + (rows - 1) * space) / 2;
                v.push(Rect::new(x, y, x + size, y + size));
            }
        }
        v
    }

    fn bounds(cuts: &[Rect]) -> Rect {
        cuts.iter().skip(1).fold(cuts[0], |a, r| a.union(r))
    }

    /// a pad around the cuts with the pair enclosure along x, grown to the layer's least area
    fn pad(cuts: &Rect, all: i64, pair: i64, min_area: i64) -> Rect {
        let mut r = cuts.grow_xy(pair, all);
        while r.area() < min_area {
            r = r.grow_xy(0, 5);
        }
        r
    }

    /// centred on the origin
    pub fn draw(&self) -> Result<Drawn, ParamError> {
        let order = |l: Level| match l {
            Level::Li1 => 0,
            Level::Met1 => 1,
            Level::Met2 => 2,
        };
        if order(self.to) <= order(self.from) {
            return Err(ParamError { parameter: "to", message: "a stack goes up from li1 or met1 to met1 or met2".into() });
        }
        if self.cols < 1 || self.rows < 1 {
            return Err(ParamError { parameter: "cuts", message: "at least one cut".into() });
        }
        let mut lay = Layout::new("via_stack");
        let mut terms = std::collections::BTreeMap::new();
        let mut met1_pads = Vec::new();
        if self.from == Level::Li1 {
            let cuts = Self::cut_array(rule("ct.1"), rule("ct.2"), self.cols, self.rows);
            let b = Self::bounds(&cuts);
            let li = Self::pad(&b, 0, rule("li.5"), rule("li.6"));
            lay.add(Layer::Li1, li);
            terms.insert("bottom".into(), Terminal { layer: Layer::Li1, rect: li });
            for c in cuts {
                lay.add(Layer::Mcon, c);
            }
            met1_pads.push(Self::pad(&b, rule("m1.4"), rule("m1.5"), rule("m1.6")));
        }
        if self.to == Level::Met2 {
            let cuts = Self::cut_array(rule("via.1a"), rule("via.2"), self.cols, self.rows);
            let b = Self::bounds(&cuts);
            for c in cuts {
                lay.add(Layer::Via, c);
            }
            met1_pads.push(Self::pad(&b, rule("via.4a"), rule("via.5a"), rule("m1.6")));
            let m2 = Self::pad(&b, rule("m2.4"), rule("m2.5"), rule("m2.6"));
            lay.add(Layer::Met2, m2);
            terms.insert("top".into(), Terminal { layer: Layer::Met2, rect: m2 });
        }
        let m1 = met1_pads.iter().skip(1).fold(met1_pads[0], |a, r| a.union(r));
        lay.add(Layer::Met1, m1);
        if self.from == Level::Met1 {
            terms.insert("bottom".into(), Terminal { layer: Layer::Met1, rect: m1 });
        }
        if self.to == Level::Met1 {
            terms.insert("top".into(), Terminal { layer: Layer::Met1, rect: m1 });
        }
        Ok(Drawn { layout: lay, terminals: terms })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::check;

    #[test]
    fn every_stack_passes_the_internal_check() {
        for (from, to) in [(Level::Li1, Level::Met1), (Level::Li1, Level::Met2), (Level::Met1, Level::Met2)] {
            for (cols, rows) in [(1, 1), (2, 1), (1, 2), (2, 2)] {
                let s = ViaStack { from, to, cols, rows }.draw().unwrap();
                let v = check(&s.layout).unwrap();
                assert!(v.is_empty(), "{from:?}-{to:?} {cols}x{rows}: {v:?}");
            }
        }
    }

    #[test]
    fn downward_stack_is_refused() {
        assert!(ViaStack::new(Level::Met2, Level::Li1).draw().is_err());
        assert!(ViaStack { from: Level::Li1, to: Level::Met1, cols: 0, rows: 1 }.draw().is_err());
    }
}
