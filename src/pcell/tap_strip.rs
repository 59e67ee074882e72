use super::{Drawn, ParamError, Terminal};
use crate::geom::{Layout, Rect};
use crate::tech::{rule, Layer};

/// which well a tap ties
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tie {
    /// p+ tap in pwell, to VGND
    Pwell,
    /// n+ tap in nwell, to VPWR
    Nwell,
}

impl Tie {
    pub fn implant(&self) -> Layer {
        match self {
            Tie::Pwell => Layer::Psdm,
            Tie::Nwell => Layer::Nsdm,
        }
    }

    pub fn implant_rule(&self) -> &'static str {
        match self {
            Tie::Pwell => "psd.5b",
            Tie::Nwell => "nsd.5b",
        }
    }

    pub fn area_rule(&self) -> &'static str {
        match self {
            Tie::Pwell => "psd.10b",
            Tie::Nwell => "nsd.10b",
        }
    }
}

/// centres of `count` cuts of size `size` spread from `lo` to `hi` (outer edges), on the grid
pub(crate) fn spread(lo: i64, hi: i64, size: i64, count: i64) -> Vec<i64> {
    let grid = rule("x.1b");
    let first = lo + size / 2;
    let last = hi - size / 2;
    if count == 1 {
        return vec![(lo + hi) / 2 / grid * grid];
    }
    (0..count).map(|k| first + (k * (last - first) / (count - 1)) / grid * grid).collect()
}

/// a horizontal tap strip, one licon wide, with its contacts in a row
#[derive(Clone, Debug)]
pub struct TapStrip {
    pub tie: Tie,
    pub length: i64,
    pub contacts: i64,
}

impl TapStrip {
    pub fn new(tie: Tie, length: i64, contacts: i64) -> TapStrip {
        TapStrip { tie, length, contacts }
    }

    pub fn width() -> i64 {
        rule("licon.1")
    }

    /// the least length that holds the contacts and meets the tap area rule
    pub fn min_length(tie: Tie, contacts: i64) -> i64 {
        let grid = rule("x.1b");
        let cuts = contacts * rule("licon.1") + (contacts - 1) * rule("licon.2") + 2 * rule("licon.7");
        let area = rule(tie.area_rule());
        let by_area = (area + Self::width() - 1) / Self::width();
        cuts.max((by_area + grid - 1) / grid * grid)
    }

    /// draws with the tap's lower left corner at the origin
    pub fn draw(&self) -> Result<Drawn, ParamError> {
        if self.contacts < 1 {
            return Err(ParamError { parameter: "contacts", message: "a tap needs at least one contact (licon.16)".into() });
        }
        if self.length % rule("x.1b") != 0 {
            return Err(ParamError { parameter: "length", message: "off the 5 nm grid".into() });
        }
        let min = Self::min_length(self.tie, self.contacts);
        if self.length < min {
            return Err(ParamError {
                parameter: "length",
                message: format!(
                    "{} nm holds no {} contact(s); the least is {} nm (licon.7, licon.2, {})",
                    self.length,
                    self.contacts,
                    min,
                    self.tie.area_rule()
                ),
            });
        }
        let licon = rule("licon.1");
        let w = Self::width();
        let mut lay = Layout::new("tap_strip");
        let tap = Rect::new(0, 0, self.length, w);
        lay.add(Layer::Tap, tap);
        let edge = rule("licon.7");
        let cuts: Vec<Rect> =
            spread(edge, self.length - edge, licon, self.contacts).into_iter().map(|cx| Rect::centred(cx, w / 2, licon, licon)).collect();
        for c in &cuts {
            lay.add(Layer::Licon, *c);
        }
        let li = Rect::new(cuts[0].x0 - rule("li.5"), 0, cuts[cuts.len() - 1].x1 + rule("li.5"), w);
        lay.add(Layer::Li1, li);
        lay.add(self.tie.implant(), tap.grow(rule(self.tie.implant_rule())));
        if self.tie == Tie::Nwell {
            lay.add(Layer::Nwell, well_around(&tap));
        }
        let mut terms = std::collections::BTreeMap::new();
        terms.insert("tap".into(), Terminal { layer: Layer::Li1, rect: li });
        Ok(Drawn { layout: lay, terminals: terms })
    }
}

/// nwell around an n+ tap shape, at least nwell.1 wide each way
pub(crate) fn well_around(r: &Rect) -> Rect {
    let grid = rule("x.1b");
    let e = rule("difftap.10");
    let min = rule("nwell.1");
    let pad = |size: i64| (e.max((min - size + 1) / 2) + grid - 1) / grid * grid;
    r.grow_xy(pad(r.width()), pad(r.height()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::check;

    #[test]
    fn smallest_strip_passes_and_one_step_under_is_refused() {
        for tie in [Tie::Pwell, Tie::Nwell] {
            for contacts in 1..=3 {
                let min = TapStrip::min_length(tie, contacts);
                let d = TapStrip::new(tie, min, contacts).draw().unwrap();
                let v = check(&d.layout).unwrap();
                assert!(v.is_empty(), "{tie:?} {contacts} at {min}: {v:?}");
                let e = TapStrip::new(tie, min - 5, contacts).draw().unwrap_err();
                assert_eq!(e.parameter, "length");
            }
        }
        // one contact is held by the area rule, not the contact: 410 nm would give 0.0697 um2
        assert_eq!(TapStrip::min_length(Tie::Pwell, 1), 415);
        assert_eq!(TapStrip::min_length(Tie::Pwell, 2), 750);
    }

    #[test]
    fn the_area_rule_catches_a_short_strip() {
        // drawn at 410 nm past the parameter check, the internal check names the area rule
        let mut d = TapStrip::new(Tie::Nwell, 415, 1).draw().unwrap().layout;
        for s in d.shapes.iter_mut().filter(|s| s.layer == Layer::Tap) {
            s.rect.x1 -= 5;
        }
        let v = check(&d).unwrap();
        assert!(v.iter().any(|v| v.rule == "nsd.10b" && v.found == 69700), "{v:?}");
    }

    #[test]
    fn contacts_are_refused_at_zero() {
        assert_eq!(TapStrip::new(Tie::Pwell, 1000, 0).draw().unwrap_err().parameter, "contacts");
    }

    #[test]
    fn long_strips_with_many_contacts_pass() {
        for tie in [Tie::Pwell, Tie::Nwell] {
            for (length, contacts) in [(2000, 1), (2000, 5), (10_000, 29), (1005, 2)] {
                let d = TapStrip::new(tie, length, contacts).draw().unwrap();
                let v = check(&d.layout).unwrap();
                assert!(v.is_empty(), "{tie:?} {length} {contacts}: {v:?}");
                assert_eq!(d.layout.rects(Layer::Licon).len() as i64, contacts);
            }
        }
    }

    #[test]
    fn an_nwell_tap_has_its_well_and_a_pwell_tap_none() {
        let n = TapStrip::new(Tie::Nwell, 1000, 1).draw().unwrap();
        let well = n.layout.rects(Layer::Nwell);
        assert_eq!(well.len(), 1);
        assert!(well[0].height() >= rule("nwell.1"));
        let p = TapStrip::new(Tie::Pwell, 1000, 1).draw().unwrap();
        assert!(p.layout.rects(Layer::Nwell).is_empty());
        assert_eq!(p.layout.rects(Layer::Psdm).len(), 1);
    }
}
