use crate::geom::{Layout, Rect, Region as Merged};
use crate::tech::{rules::Region, Layer, Rule, RuleKind, RULES};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Violation {
    pub rule: &'static str,
    pub at: Rect,
    /// what was measured and what the rule asks, in nm (nm2 for areas)
    pub found: i64,
    pub limit: i64,
}

impl std::fmt::Display for Violation {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        let um = |v: i64| v as f64 / 1000.0;
        write!(
            f,
            "{} at ({:.3}, {:.3}) to ({:.3}, {:.3}): {} where the rule asks {}",
            self.rule,
            um(self.at.x0),
            um(self.at.y0),
            um(self.at.x1),
            um(self.at.y1),
            self.found,
            self.limit
        )
    }
}

#[derive(Debug, PartialEq, Eq)]
pub enum CheckError {
    Empty,
    OffGrid(Layer, Rect),
    Degenerate(Layer, Rect),
}

impl std::fmt::Display for CheckError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            CheckError::Empty => write!(f, "the layout has no shapes"),
            CheckError::OffGrid(l, r) => write!(f, "{:?} box {:?} is off the 5 nm grid (x.1b)", l, r),
            CheckError::Degenerate(l, r) => write!(f, "{:?} box {:?} has no area", l, r),
        }
    }
}

struct Regions<'a> {
    layout: &'a Layout,
    cache: std::collections::HashMap<String, Merged>,
}

impl<'a> Regions<'a> {
    fn get(&mut self, region: Region) -> Merged {
        let key = format!("{:?}", region);
        if let Some(m) = self.cache.get(&key) {
            return m.clone();
        }
        let l = self.layout;
        let m = match region {
            Region::Drawn(layer) => l.region(layer),
            Region::Gate => l.region(Layer::Poly).and(&l.region(Layer::Diff)),
            Region::FieldPoly => l.region(Layer::Poly).not(&l.region(Layer::Diff)),
            Region::PolyContact => l.region(Layer::Licon).and(&l.region(Layer::Poly)),
            Region::DiffContact => l.region(Layer::Licon).and(&l.region(Layer::Diff)),
            Region::Ndiff => l.region(Layer::Diff).and(&l.region(Layer::Nsdm)),
            Region::Pdiff => l.region(Layer::Diff).and(&l.region(Layer::Psdm)),
            Region::DiffTap => Merged::from_rects(&[l.rects(Layer::Diff), l.rects(Layer::Tap)].concat()),
            Region::TapContact => l.region(Layer::Licon).and(&l.region(Layer::Tap)),
            Region::Ntap => l.region(Layer::Tap).and(&l.region(Layer::Nsdm)),
            Region::Ptap => l.region(Layer::Tap).and(&l.region(Layer::Psdm)),
        };
        self.cache.insert(key, m.clone());
        m
    }

    /// the boxes a rule is applied to: drawn boxes where the layer is drawn, else merged pieces
    fn boxes(&mut self, region: Region) -> Vec<Rect> {
        match region {
            Region::Drawn(layer) => self.layout.rects(layer),
            other => self.get(other).rects(),
        }
    }
}

/// width, spacing, enclosure, size and area rules of the table over the merged shapes
pub fn check(layout: &Layout) -> Result<Vec<Violation>, CheckError> {
    check_rules(layout, RULES)
}

pub fn check_rules(layout: &Layout, rules: &[Rule]) -> Result<Vec<Violation>, CheckError> {
    if layout.shapes.is_empty() {
        return Err(CheckError::Empty);
    }
    for s in &layout.shapes {
        if s.rect.is_empty() {
            return Err(CheckError::Degenerate(s.layer, s.rect));
        }
        if !s.rect.on_grid(crate::tech::row::GRID) {
            return Err(CheckError::OffGrid(s.layer, s.rect));
        }
    }
    let mut regions = Regions { layout, cache: Default::default() };
    let mut out = Vec::new();
    for rule in rules {
        let v = rule.value;
        match rule.kind {
            RuleKind::Width(region) => {
                let m = regions.get(region);
                for s in m.strips().iter().filter(|s| s.width() < v) {
                    out.push(Violation { rule: rule.name, at: *s, found: s.width(), limit: v });
                }
                for c in m.columns().iter().filter(|c| c.height() < v) {
                    out.push(Violation { rule: rule.name, at: *c, found: c.height(), limit: v });
                }
            }
            RuleKind::Space(region) => {
                let m = regions.get(region);
                let rects = m.rects();
                spacing(rule, &rects, &rects, true, &m, &mut out);
            }
            RuleKind::Separation(a, b) => {
                let ra = regions.get(a).rects();
                let rb = regions.get(b).rects();
                let filled = Merged::from_rects(&[ra.clone(), rb.clone()].concat());
                spacing(rule, &ra, &rb, false, &filled, &mut out);
            }
            RuleKind::Enclosure(inner, outer) => {
                let o = regions.get(outer);
                for r in regions.boxes(inner) {
                    if !o.covers(&r.grow(v)) {
                        let found = (0..=v).rev().find(|d| o.covers(&r.grow(*d))).map(|d| d as i64).unwrap_or(-1);
                        out.push(Violation { rule: rule.name, at: r, found, limit: v });
                    }
                }
            }
            RuleKind::EnclosurePair(inner, outer) => {
                let o = regions.get(outer);
                for r in regions.boxes(inner) {
                    if !o.covers(&r.grow_xy(v, 0)) && !o.covers(&r.grow_xy(0, v)) {
                        let found = (0..=v)
                            .rev()
                            .find(|d| o.covers(&r.grow_xy(*d, 0)) || o.covers(&r.grow_xy(0, *d)))
                            .unwrap_or(-1);
                        out.push(Violation { rule: rule.name, at: r, found, limit: v });
                    }
                }
            }
            RuleKind::Exact(region) => {
                for r in regions.boxes(region) {
                    if r.width() != v || r.height() != v {
                        out.push(Violation { rule: rule.name, at: r, found: r.width().min(r.height()), limit: v });
                    }
                }
            }
            RuleKind::Area(region) => {
                for piece in regions.get(region).components() {
                    let area: i64 = piece.iter().map(|r| r.area()).sum();
                    if area < v {
                        let at = piece.iter().skip(1).fold(piece[0], |a, r| a.union(r));
                        out.push(Violation { rule: rule.name, at, found: area, limit: v });
                    }
                }
            }
            RuleKind::Derived => {}
        }
    }
    Ok(out)
}

/// euclidean distance between boxes that neither touch nor overlap; a gap that the shapes themselves
/// fill is no gap (the slabs of one merged diffusion, say, that step around a gate's end)
fn spacing(rule: &Rule, a: &[Rect], b: &[Rect], same: bool, filled: &Merged, out: &mut Vec<Violation>) {
    let v = rule.value;
    for (i, ra) in a.iter().enumerate() {
        for (j, rb) in b.iter().enumerate() {
            if same && j <= i {
                continue;
            }
            let (dx, dy) = ra.gaps(rb);
            if dx == 0 && dy == 0 {
                continue;
            }
            if dx * dx + dy * dy >= v * v {
                continue;
            }
            let between = Rect::new(
                ra.x0.max(rb.x0).min(ra.x1.min(rb.x1)),
                ra.y0.max(rb.y0).min(ra.y1.min(rb.y1)),
                ra.x0.max(rb.x0).max(ra.x1.min(rb.x1)),
                ra.y0.max(rb.y0).max(ra.y1.min(rb.y1)),
            );
            if !between.is_empty() && filled.covers(&between) {
                continue;
            }
            let found = ((dx * dx + dy * dy) as f64).sqrt().round() as i64;
            out.push(Violation { rule: rule.name, at: ra.union(rb), found, limit: v });
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::rules::find;

    fn only(name: &str) -> Vec<Rule> {
        vec![*find(name).expect("rule in the table")]
    }

    fn layout(shapes: &[(Layer, Rect)]) -> Layout {
        let mut l = Layout::new("case");
        for (layer, r) in shapes {
            l.add(*layer, *r);
        }
        l
    }

    fn run(name: &str, shapes: &[(Layer, Rect)]) -> Vec<Violation> {
        check_rules(&layout(shapes), &only(name)).unwrap()
    }

    #[test]
    fn width_at_limit_and_past_it() {
        assert!(run("li.1", &[(Layer::Li1, Rect::new(0, 0, 170, 1000))]).is_empty());
        let v = run("li.1", &[(Layer::Li1, Rect::new(0, 0, 165, 1000))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].rule, v[0].found, v[0].limit), ("li.1", 165, 170));
    }

    #[test]
    fn width_of_merged_shapes() {
        // two thin boxes side by side make one wide enough wire
        let halves = [(Layer::Li1, Rect::new(0, 0, 85, 1000)), (Layer::Li1, Rect::new(85, 0, 170, 1000))];
        assert!(run("li.1", &halves).is_empty());
    }

    #[test]
    fn spacing_at_limit_and_past_it() {
        let a = (Layer::Li1, Rect::new(0, 0, 170, 1000));
        assert!(run("li.3", &[a, (Layer::Li1, Rect::new(340, 0, 510, 1000))]).is_empty());
        let v = run("li.3", &[a, (Layer::Li1, Rect::new(335, 0, 505, 1000))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].found, v[0].limit), (165, 170));
    }

    #[test]
    fn spacing_is_euclidean_at_corners() {
        let a = (Layer::Met1, Rect::new(0, 0, 200, 200));
        // 100 by 100 apart diagonally is 141 nm
        assert!(run("m1.2", &[a, (Layer::Met1, Rect::new(300, 300, 500, 500))]).is_empty());
        // 95 by 95 is 134 nm
        assert_eq!(run("m1.2", &[a, (Layer::Met1, Rect::new(295, 295, 495, 495))]).len(), 1);
    }

    #[test]
    fn separation_at_limit_and_past_it() {
        let diff = (Layer::Diff, Rect::new(0, 0, 1000, 420));
        assert!(run("poly.4", &[diff, (Layer::Poly, Rect::new(0, 495, 1000, 645))]).is_empty());
        let v = run("poly.4", &[diff, (Layer::Poly, Rect::new(0, 490, 1000, 640))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].found, v[0].limit), (70, 75));
    }

    #[test]
    fn a_gap_filled_by_the_shapes_is_no_separation() {
        // a gate's end cap under a diffusion that steps up beside it: the slab above the cap is the
        // same diffusion, so only the step's corner 140 nm away counts
        let wide = (Layer::Diff, Rect::new(1000, 235, 2000, 655));
        let narrow = (Layer::Diff, Rect::new(0, 295, 1000, 655));
        let gate = (Layer::Poly, Rect::new(1140, 105, 1290, 785));
        assert!(run("poly.4", &[wide, narrow, gate]).is_empty());
        // the same cap beside a separate diffusion 60 nm above it is still a violation
        let apart = (Layer::Diff, Rect::new(1100, -400, 1400, 45));
        assert_eq!(run("poly.4", &[wide, narrow, gate, apart]).len(), 1);
    }

    #[test]
    fn enclosure_at_limit_and_past_it() {
        let cut = (Layer::Mcon, Rect::new(0, 0, 170, 170));
        assert!(run("m1.4", &[cut, (Layer::Met1, Rect::new(-30, -30, 200, 200))]).is_empty());
        let v = run("m1.4", &[cut, (Layer::Met1, Rect::new(-25, -30, 200, 200))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].found, v[0].limit), (25, 30));
    }

    #[test]
    fn pair_enclosure_at_limit_and_past_it() {
        let licon = (Layer::Licon, Rect::new(0, 0, 170, 170));
        assert!(run("li.5", &[licon, (Layer::Li1, Rect::new(0, -80, 170, 250))]).is_empty());
        assert!(run("li.5", &[licon, (Layer::Li1, Rect::new(-80, 0, 250, 170))]).is_empty());
        let v = run("li.5", &[licon, (Layer::Li1, Rect::new(0, -75, 170, 250))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].found, v[0].limit), (75, 80));
        // 80 on two adjacent sides is not a pair
        assert_eq!(run("li.5", &[licon, (Layer::Li1, Rect::new(-80, -80, 170, 170))]).len(), 1);
    }

    #[test]
    fn exact_size_at_limit_and_past_it() {
        assert!(run("licon.1", &[(Layer::Licon, Rect::new(0, 0, 170, 170))]).is_empty());
        assert_eq!(run("licon.1", &[(Layer::Licon, Rect::new(0, 0, 175, 170))]).len(), 1);
        assert_eq!(run("licon.1", &[(Layer::Licon, Rect::new(0, 0, 165, 170))]).len(), 1);
    }

    #[test]
    fn area_at_limit_and_past_it() {
        assert!(run("li.6", &[(Layer::Li1, Rect::new(0, 0, 170, 330))]).is_empty());
        let v = run("li.6", &[(Layer::Li1, Rect::new(0, 0, 170, 325))]);
        assert_eq!(v.len(), 1);
        assert_eq!((v[0].found, v[0].limit), (55250, 56100));
    }

    #[test]
    fn unequal_violations_in_both_orders() {
        let wide = (Layer::Li1, Rect::new(0, 0, 170, 1000));
        let near = (Layer::Li1, Rect::new(270, 0, 440, 1000));
        let nearer = (Layer::Li1, Rect::new(-130, 2000, 40, 3000));
        let anchor = (Layer::Li1, Rect::new(-460, 2000, -290, 3000));
        let forward = [wide, near, anchor, nearer];
        let backward = [nearer, anchor, near, wide];
        for shapes in [&forward[..], &backward[..]] {
            let mut found: Vec<i64> = run("li.3", shapes).iter().map(|v| v.found).collect();
            found.sort();
            assert_eq!(found, vec![100, 160]);
        }
    }

    #[test]
    fn empty_and_malformed_layouts_are_errors() {
        assert_eq!(check(&Layout::new("empty")).unwrap_err(), CheckError::Empty);
        let off = layout(&[(Layer::Li1, Rect::new(0, 0, 172, 400))]);
        assert!(matches!(check(&off).unwrap_err(), CheckError::OffGrid(Layer::Li1, _)));
        let flat = layout(&[(Layer::Li1, Rect::new(0, 0, 0, 400))]);
        assert!(matches!(check(&flat).unwrap_err(), CheckError::Degenerate(Layer::Li1, _)));
    }
}
