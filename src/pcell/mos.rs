use super::{Drawn, ParamError, Terminal};
use crate::geom::{Layout, Rect};
use crate::tech::{rule, Layer};
use crate::topo::Model;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nfet,
    PfetHvt,
    Pfet,
}

/// how one end of the diffusion ends
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum End {
    /// a contacted source or drain of its own
    Contact,
    /// continues into the next device at half the contacted spacing; the contact is drawn here
    SharedContact,
    /// continues into the next device at half the plain gate spacing
    Shared,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Strap {
    None,
    Top,
    Bottom,
}

#[derive(Clone, Debug)]
pub struct Mos {
    pub kind: Kind,
    pub w: i64,
    pub l: i64,
    pub fingers: usize,
    pub left: End,
    pub right: End,
    pub strap: Strap,
    /// under areaid.standardc, where special_nfet_01v8 is allowed
    pub std_cell: bool,
    /// draw implant, hvtp, nwell and areaid around the device itself
    pub implants: bool,
    /// more diffusion at the left and right ends: an end contact moves outward by it
    pub extra: (i64, i64),
}

impl Mos {
    pub fn new(kind: Kind, w: i64, l: i64) -> Mos {
        Mos { kind, w, l, fingers: 1, left: End::Contact, right: End::Contact, strap: Strap::None, std_cell: true, implants: false, extra: (0, 0) }
    }

    pub fn model(&self) -> Result<Model, ParamError> {
        let min = rule("difftap.2");
        let special_min = rule("difftap.2b");
        if self.fingers == 0 {
            return Err(ParamError { parameter: "fingers", message: "zero fingers".into() });
        }
        if self.l < rule("poly.1a") {
            return Err(ParamError { parameter: "L", message: format!("{} nm under poly.1a ({} nm)", self.l, rule("poly.1a")) });
        }
        for (parameter, value) in [("W", self.w), ("L", self.l)] {
            if value % rule("x.1b") != 0 {
                return Err(ParamError { parameter, message: format!("{value} nm is off the 5 nm grid (x.1b)") });
            }
        }
        match self.kind {
            Kind::Nfet if self.w >= min => Ok(Model::Nfet01v8),
            Kind::Nfet if self.w >= special_min && self.std_cell => Ok(Model::SpecialNfet01v8),
            Kind::Nfet if self.w >= special_min => Err(ParamError {
                parameter: "W",
                message: format!("{} nm is special_nfet_01v8, allowed only under areaid.standardc", self.w),
            }),
            Kind::Nfet => Err(ParamError {
                parameter: "W",
                message: format!("{} nm under the minimum {} nm (difftap.2b)", self.w, special_min),
            }),
            _ if self.w < min => {
                Err(ParamError { parameter: "W", message: format!("{} nm under the minimum {} nm (difftap.2)", self.w, min) })
            }
            Kind::PfetHvt => Ok(Model::PfetHvt01v8),
            Kind::Pfet => Ok(Model::Pfet01v8),
        }
    }

    fn contacted_gap() -> i64 {
        2 * rule("licon.11") + rule("licon.1")
    }

    fn end_extension(end: End) -> i64 {
        match end {
            End::Contact => (rule("licon.11") + rule("licon.1") + rule("licon.5a")).max(rule("poly.7")),
            End::SharedContact => Self::contacted_gap() / 2,
            End::Shared => rule("poly.2") / 2,
        }
    }

    /// x of the first gate's left edge, from the diffusion's left edge
    pub fn first_gate(&self) -> i64 {
        Self::end_extension(self.left) + self.extra.0
    }

    /// distance between neighbouring gate centres inside the device
    pub fn pitch(&self) -> i64 {
        self.l + Self::contacted_gap()
    }

    /// width of the drawn diffusion
    pub fn length(&self) -> i64 {
        Self::end_extension(self.left) + Self::end_extension(self.right) + self.extra.0 + self.extra.1 + self.fingers as i64 * self.l
            + (self.fingers as i64 - 1) * Self::contacted_gap()
    }

    /// contact rows that fit the width with licon.5c at both ends
    fn contact_count(&self) -> i64 {
        let usable = self.w - 2 * rule("licon.5c");
        ((usable + rule("licon.2")) / (rule("licon.1") + rule("licon.2"))).max(1)
    }

    /// draws with the diffusion's lower left corner at the origin
    pub fn draw(&self) -> Result<(Drawn, Model), ParamError> {
        let model = self.model()?;
        let mut lay = Layout::new("mos");
        let mut terms = std::collections::BTreeMap::new();
        let (w, l) = (self.w, self.l);
        let licon = rule("licon.1");
        let diff = Rect::new(0, 0, self.length(), w);
        lay.add(Layer::Diff, diff);

        // gate left edges; an L that is no multiple of 10 nm has no centre on the grid
        let x_first = self.first_gate();
        let gates: Vec<i64> = (0..self.fingers).map(|i| x_first + i as i64 * self.pitch()).collect();
        let ext = rule("poly.8");
        for (i, gx) in gates.iter().enumerate() {
            let g = Rect::new(*gx, -ext, gx + l, w + ext);
            lay.add(Layer::Poly, g);
            terms.insert(format!("g{i}"), Terminal { layer: Layer::Poly, rect: g });
        }

        // source and drain contact columns
        let n = self.contact_count();
        let span = n * licon + (n - 1) * rule("licon.2");
        let y0 = (w - span) / 2 / 5 * 5;
        for k in 0..=self.fingers {
            let end = if k == 0 {
                Some(self.left)
            } else if k == self.fingers {
                Some(self.right)
            } else {
                None
            };
            let cx = match end {
                Some(End::Shared) => continue,
                Some(End::SharedContact) if k == 0 => continue,
                Some(End::SharedContact) => gates[k - 1] + l + Self::contacted_gap() / 2,
                Some(End::Contact) if k == 0 => gates[0] - rule("licon.11") - licon / 2 - self.extra.0,
                Some(End::Contact) => gates[k - 1] + l + rule("licon.11") + licon / 2 + self.extra.1,
                _ => gates[k - 1] + l + rule("licon.11") + licon / 2,
            };
            let x0 = cx - licon / 2;
            for c in 0..n {
                let y = y0 + c * (licon + rule("licon.2"));
                lay.add(Layer::Licon, Rect::new(x0, y, x0 + licon, y + licon));
            }
            let li = Rect::new(x0, y0 - rule("li.5"), x0 + licon, y0 + span + rule("li.5"));
            lay.add(Layer::Li1, li);
            terms.insert(format!("sd{k}"), Terminal { layer: Layer::Li1, rect: li });
        }

        // a single finger gets a bar wide enough for a poly contact, widened away from a shared end
        if self.strap != Strap::None {
            let bar = rule("poly.1a").max(licon + 2 * rule("licon.8"));
            let gap = rule("licon.14");
            let (y0, y1) = match self.strap {
                Strap::Top => (w + gap, w + gap + bar),
                _ => (-gap - bar, -gap),
            };
            let mut x0 = gates[0];
            let mut x1 = *gates.last().unwrap() + l;
            let need = licon + 2 * rule("licon.8a");
            if x1 - x0 < need {
                let extra = need - (x1 - x0);
                let joined = |e: End| e != End::Contact;
                match (joined(self.left), joined(self.right)) {
                    (true, true) => {
                        return Err(ParamError {
                            parameter: "strap",
                            message: "a gate between two shared ends has no room for its contact bar".into(),
                        })
                    }
                    (false, true) => x0 -= extra,
                    (true, false) => x1 += extra,
                    _ => {
                        let left = extra / 2 / rule("x.1b") * rule("x.1b");
                        x0 -= left;
                        x1 += extra - left;
                    }
                }
            }
            let strap = Rect::new(x0, y0, x1, y1);
            lay.add(Layer::Poly, strap);
            for gx in &gates {
                let g = Rect::new(*gx, y0.min(-ext), gx + l, y1.max(w + ext));
                lay.add(Layer::Poly, g);
            }
            terms.insert("strap".into(), Terminal { layer: Layer::Poly, rect: strap });
        }

        if self.implants {
            let (imp, well) = match self.kind {
                Kind::Nfet => (Layer::Nsdm, None),
                _ => (Layer::Psdm, Some(Layer::Nwell)),
            };
            let poly_box = lay.extent().unwrap();
            lay.add(imp, diff.grow(rule("nsd.5a")).union(&poly_box).grow_xy(0, 0));
            if let Some(well) = well {
                lay.add(well, diff.grow(rule("difftap.8").max(rule("nwell.1") / 2 - w / 2)));
            }
            if self.kind == Kind::PfetHvt {
                lay.add(Layer::Hvtp, diff.grow(rule("hvtp.4")));
            }
            if model == Model::SpecialNfet01v8 {
                lay.add(Layer::AreaIdStdCell, poly_box.grow(rule("nsd.5a")));
            }
        }
        Ok((Drawn { layout: lay, terminals: terms }, model))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::check;

    #[test]
    fn narrow_nfet_is_special_only_in_std_cells() {
        let mut m = Mos::new(Kind::Nfet, 360, 150);
        assert_eq!(m.model().unwrap(), Model::SpecialNfet01v8);
        m.w = 415;
        assert_eq!(m.model().unwrap(), Model::SpecialNfet01v8);
        m.w = 420;
        assert_eq!(m.model().unwrap(), Model::Nfet01v8);
        m.w = 360;
        m.std_cell = false;
        assert_eq!(m.model().unwrap_err().parameter, "W");
    }

    #[test]
    fn width_under_minimum_is_refused() {
        assert_eq!(Mos::new(Kind::Nfet, 355, 150).model().unwrap_err().parameter, "W");
        assert_eq!(Mos::new(Kind::PfetHvt, 415, 150).model().unwrap_err().parameter, "W");
        assert!(Mos::new(Kind::PfetHvt, 420, 150).model().is_ok());
    }

    #[test]
    fn an_off_grid_w_or_l_is_refused_alone() {
        assert_eq!(Mos::new(Kind::Nfet, 421, 150).model().unwrap_err().parameter, "W");
        assert_eq!(Mos::new(Kind::Nfet, 420, 152).model().unwrap_err().parameter, "L");
        assert_eq!(Mos::new(Kind::PfetHvt, 423, 153).model().unwrap_err().parameter, "W");
        assert!(Mos::new(Kind::Nfet, 425, 155).model().is_ok());
    }

    #[test]
    fn zero_fingers_is_refused() {
        let mut m = Mos::new(Kind::Nfet, 420, 150);
        m.fingers = 0;
        assert_eq!(m.draw().unwrap_err().parameter, "fingers");
    }

    #[test]
    fn devices_pass_the_internal_check() {
        for kind in [Kind::Nfet, Kind::PfetHvt, Kind::Pfet] {
            for fingers in 1..=4 {
                for (w, l) in [(420, 150), (650, 150), (1000, 150), (420, 165), (650, 175), (420, 500)] {
                    let mut m = Mos::new(kind, w, l);
                    m.fingers = fingers;
                    m.implants = true;
                    m.strap = if fingers > 1 { Strap::Top } else { Strap::None };
                    let (d, _) = m.draw().unwrap();
                    let v = check(&d.layout).unwrap();
                    assert!(v.is_empty(), "{kind:?} nf={fingers} w={w} l={l}: {:?}", v);
                }
            }
        }
    }

    #[test]
    fn one_finger_strap_is_widened_away_from_a_shared_end() {
        let need = rule("licon.1") + 2 * rule("licon.8a");
        for (left, right) in [(End::Contact, End::Contact), (End::Contact, End::Shared), (End::SharedContact, End::Contact)] {
            let mut m = Mos::new(Kind::Nfet, 420, 150);
            m.left = left;
            m.right = right;
            m.strap = Strap::Bottom;
            m.implants = true;
            let (d, _) = m.draw().unwrap();
            let (strap, gate) = (d.terminal("strap").rect, d.terminal("g0").rect);
            assert_eq!(strap.width(), need);
            match (left, right) {
                (_, End::Shared) => assert_eq!(strap.x1, gate.x1),
                (End::SharedContact, _) => assert_eq!(strap.x0, gate.x0),
                _ => assert!(strap.x0 < gate.x0 && strap.x1 > gate.x1),
            }
            assert!(strap.y1 < 0, "a bottom strap lies under the diffusion");
            let v = check(&d.layout).unwrap();
            assert!(v.is_empty(), "{left:?} {right:?}: {v:?}");
        }
        let mut m = Mos::new(Kind::Nfet, 420, 150);
        (m.left, m.right, m.strap) = (End::Shared, End::Shared, Strap::Top);
        assert_eq!(m.draw().unwrap_err().parameter, "strap");
    }

    #[test]
    fn a_shared_contact_sits_midway_between_the_gates() {
        let mut a = Mos::new(Kind::Nfet, 420, 150);
        a.right = End::SharedContact;
        let (d, _) = a.draw().unwrap();
        let (gate, column) = (d.terminal("g0").rect, d.terminal("sd1").rect);
        assert_eq!(column.x0 - gate.x1, rule("licon.11"));
        // the diffusion ends under the contact's centre, where the next device's diffusion begins
        let diff = d.layout.rects(Layer::Diff)[0];
        assert_eq!(diff.x1, gate.x1 + Mos::contacted_gap() / 2);
        assert_eq!(column.cx(), diff.x1);
        let mut b = Mos::new(Kind::Nfet, 420, 150);
        b.left = End::SharedContact;
        let (d, _) = b.draw().unwrap();
        assert!(d.terminals.get("sd0").is_none(), "the left device draws the shared contact");
    }
}
