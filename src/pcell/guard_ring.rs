use super::tap_strip::{spread, well_around, Tie};
use super::{Drawn, ParamError, Terminal};
use crate::geom::{Layout, Rect};
use crate::tech::{rule, Layer};

/// a closed tap ring around an inner box, contacted on every side that has room
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub tie: Tie,
    /// the clear box inside the ring
    pub inner: Rect,
    /// width of the tap ring
    pub width: i64,
}

impl GuardRing {
    pub fn new(tie: Tie, inner: Rect, width: i64) -> GuardRing {
        GuardRing { tie, inner, width }
    }

    pub fn min_width() -> i64 {
        rule("licon.1")
    }

    /// the least inner box side: the implant enclosure on both sides and the implant spacing across the hole
    pub fn min_inner() -> i64 {
        2 * rule("psd.5b").max(rule("nsd.5b")) + rule("psd.2").max(rule("nsd.2"))
    }

    pub fn draw(&self) -> Result<Drawn, ParamError> {
        let w = self.width;
        let inner = self.inner;
        if w < Self::min_width() {
            return Err(ParamError {
                parameter: "width",
                message: format!("{} nm under the licon.1 contact ({} nm)", w, Self::min_width()),
            });
        }
        let min = Self::min_inner();
        if inner.width() < min || inner.height() < min {
            return Err(ParamError {
                parameter: "inner",
                message: format!(
                    "{} by {} nm is under {} nm, where the implant hole would break psd.2 or nsd.2",
                    inner.width(),
                    inner.height(),
                    min
                ),
            });
        }
        if !inner.on_grid(rule("x.1b")) || w % rule("x.1b") != 0 {
            return Err(ParamError { parameter: "inner", message: "off the 5 nm grid".into() });
        }
        let outer = inner.grow(w);
        let mut lay = Layout::new("guard_ring");
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ];
        for s in sides {
            lay.add(Layer::Tap, s);
        }

        // contacts on the centre line, kept licon.7 from the outer corners along x and a contact space
        // clear of the bottom and top rows along y
        let (licon, space, edge) = (rule("licon.1"), rule("licon.2"), rule("licon.7"));
        let pitch = licon + space + rule("x.1b");
        let off = w / 2 / rule("x.1b") * rule("x.1b");
        let (yb, yt) = (inner.y0 - off, inner.y1 + off);
        let (xl, xr) = (inner.x0 - off, inner.x1 + off);
        let (lo, hi) = (outer.x0 + edge, outer.x1 - edge);
        let across = ((hi - lo - licon) / pitch + 1).max(1);
        let mut cuts = Vec::new();
        for cx in spread(lo, hi, licon, across) {
            for cy in [yb, yt] {
                cuts.push(Rect::centred(cx, cy, licon, licon));
            }
        }
        let (lo, hi) = (yb + licon / 2 + space, yt - licon / 2 - space);
        if hi - lo >= licon {
            let along = (hi - lo - licon) / pitch + 1;
            for cy in spread(lo, hi, licon, along) {
                for cx in [xl, xr] {
                    cuts.push(Rect::centred(cx, cy, licon, licon));
                }
            }
        }
        for c in &cuts {
            lay.add(Layer::Licon, *c);
        }

        // li ring on the contacts, closed at the corners by the side pieces
        let half = licon / 2;
        let xs: Vec<i64> = cuts.iter().map(|c| c.cx()).collect();
        let (x_min, x_max) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let li_pad = rule("li.5");
        for cy in [yb, yt] {
            lay.add(Layer::Li1, Rect::new(x_min - half - li_pad, cy - half, x_max + half + li_pad, cy + half));
        }
        for cx in [xl, xr] {
            lay.add(Layer::Li1, Rect::new(cx - half, yb - half, cx + half, yt + half));
        }

        // implant on both sides of the tap, and for an n+ ring the well over the ring and its inside
        let e = rule(self.tie.implant_rule());
        let imp_in = inner.grow(-e);
        let imp_out = outer.grow(e);
        for r in [
            Rect::new(imp_out.x0, imp_out.y0, imp_out.x1, imp_in.y0),
            Rect::new(imp_out.x0, imp_in.y1, imp_out.x1, imp_out.y1),
            Rect::new(imp_out.x0, imp_in.y0, imp_in.x0, imp_in.y1),
            Rect::new(imp_in.x1, imp_in.y0, imp_out.x1, imp_in.y1),
        ] {
            lay.add(self.tie.implant(), r);
        }
        if self.tie == Tie::Nwell {
            lay.add(Layer::Nwell, well_around(&outer));
        }
        let mut terms = std::collections::BTreeMap::new();
        let bottom = Rect::new(x_min - half - li_pad, yb - half, x_max + half + li_pad, yb + half);
        terms.insert("ring".into(), Terminal { layer: Layer::Li1, rect: bottom });
        Ok(Drawn { layout: lay, terminals: terms })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::check;

    fn clean(tie: Tie, inner: Rect, width: i64) {
        let d = GuardRing::new(tie, inner, width).draw().unwrap();
        let v = check(&d.layout).unwrap();
        assert!(v.is_empty(), "{tie:?} {inner:?} w={width}: {v:?}");
        assert!(d.layout.rects(Layer::Licon).len() >= 2);
    }

    #[test]
    fn smallest_ring_passes_and_one_step_under_is_refused() {
        let min = GuardRing::min_inner();
        assert_eq!(min, 630);
        for tie in [Tie::Pwell, Tie::Nwell] {
            let inner = Rect::new(0, 0, min, min);
            clean(tie, inner, GuardRing::min_width());
            let e = GuardRing::new(tie, inner, GuardRing::min_width() - 5).draw().unwrap_err();
            assert_eq!(e.parameter, "width");
            let e = GuardRing::new(tie, Rect::new(0, 0, min - 5, min), 170).draw().unwrap_err();
            assert_eq!(e.parameter, "inner");
            let e = GuardRing::new(tie, Rect::new(0, 0, min, min - 5), 170).draw().unwrap_err();
            assert_eq!(e.parameter, "inner");
        }
    }

    #[test]
    fn rings_of_several_widths_and_boxes_pass() {
        for tie in [Tie::Pwell, Tie::Nwell] {
            for width in [170, 175, 290, 410, 600] {
                for (w, h) in [(630, 630), (3000, 630), (630, 3000), (5000, 4000), (1005, 1415)] {
                    clean(tie, Rect::new(-100, 200, -100 + w, 200 + h), width);
                }
            }
        }
    }

    #[test]
    fn the_ring_is_closed_in_tap_and_li() {
        let d = GuardRing::new(Tie::Pwell, Rect::new(0, 0, 2000, 2000), 170).draw().unwrap();
        assert_eq!(d.layout.region(Layer::Tap).components().len(), 1);
        assert_eq!(d.layout.region(Layer::Li1).components().len(), 1);
        assert!(d.layout.rects(Layer::Nwell).is_empty());
    }
}
