pub mod plff;
pub mod tspc;

use crate::check;
use crate::geom::{Layout, Rect, Region};
use crate::pcell::mos::Mos;
use crate::pcell::ParamError;
use crate::tech::{row, rule, Layer};
use crate::topo::{Device, Model, Topology, Use};

#[derive(Clone, Debug)]
pub struct Ff {
    pub state: String,
    pub state_n: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
}

#[derive(Clone, Debug)]
pub struct Storage {
    pub net: String,
    /// dynamic or static
    pub kind: &'static str,
}

#[derive(Clone, Debug)]
pub struct CellInfo {
    pub family: &'static str,
    pub clock: Option<String>,
    pub reset: Option<String>,
    pub ff: Option<Ff>,
    pub functions: Vec<(String, String)>,
    pub storage: Vec<Storage>,
}

pub struct Cell {
    pub topology: Topology,
    pub layout: Layout,
    pub info: CellInfo,
}

#[derive(Debug)]
pub enum BuildError {
    UnknownCell(String),
    Parameter { cell: String, device: String, error: ParamError },
    Rule { cell: String, violations: Vec<check::Violation> },
    Check { cell: String, error: check::CheckError },
    Drawing { cell: String, message: String },
}

impl std::fmt::Display for BuildError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            BuildError::UnknownCell(c) => write!(f, "unknown cell {c}; known cells: {}", names().join(", ")),
            BuildError::Parameter { cell, device, error } => write!(f, "{cell}: device {device}: {error}"),
            BuildError::Rule { cell, violations } => {
                writeln!(f, "{cell}: {} rule violation(s)", violations.len())?;
                for v in violations {
                    writeln!(f, "  {v}")?;
                }
                Ok(())
            }
            BuildError::Check { cell, error } => write!(f, "{cell}: {error}"),
            BuildError::Drawing { cell, message } => write!(f, "{cell}: {message}"),
        }
    }
}

pub fn names() -> Vec<&'static str> {
    vec!["ob_tspcff_1", "ob_tspcffrn_1", "ob_plff_1"]
}

/// a device at L = poly.1a with its body on the well's supply pin
pub fn dev(name: &str, model: Model, d: &str, g: &str, s: &str, w: i64) -> Device {
    let b = if model.is_p() { "VPB" } else { "VNB" };
    // an nfet under difftap.2 is the kit's special_nfet_01v8, allowed in a standard cell
    let model = if model == Model::Nfet01v8 && w < rule("difftap.2") { Model::SpecialNfet01v8 } else { model };
    Device {
        name: name.into(),
        model,
        d: d.into(),
        g: g.into(),
        s: s.into(),
        b: b.into(),
        w,
        l: rule("poly.1a"),
        fingers: 1,
    }
}

/// a rising-edge D flip-flop with Q = D, cleared while an active-low reset is low
pub fn dff_info(family: &'static str, reset: Option<&str>, storage: &[(&str, &'static str)]) -> CellInfo {
    CellInfo {
        family,
        clock: Some("CLK".into()),
        reset: reset.map(|r| r.to_string()),
        ff: Some(Ff {
            state: "IQ".into(),
            state_n: "IQ_N".into(),
            clocked_on: "CLK".into(),
            next_state: "D".into(),
            clear: reset.map(|r| format!("!{r}")),
        }),
        functions: vec![("Q".into(), "IQ".into())],
        storage: storage.iter().map(|(net, kind)| Storage { net: net.to_string(), kind }).collect(),
    }
}

/// draws the cell and runs the internal check over it
pub fn build(name: &str) -> Result<Cell, BuildError> {
    let cell = match name {
        "ob_tspcff_1" => tspc::ob_tspcff_1()?,
        "ob_tspcffrn_1" => tspc::ob_tspcffrn_1()?,
        "ob_plff_1" => plff::ob_plff_1()?,
        _ => return Err(BuildError::UnknownCell(name.to_string())),
    };
    verify(cell)
}

/// every device of the topology drawn once, with the model, W, L and fingers that the PCell drew
pub fn same_devices(cell: &str, topo: &Topology, drawn: &[Device]) -> Result<(), BuildError> {
    let fail = |message: String| Err(BuildError::Drawing { cell: cell.to_string(), message });
    if drawn.len() != topo.devices.len() {
        return fail(format!("{} devices drawn, {} in the topology", drawn.len(), topo.devices.len()));
    }
    for t in &topo.devices {
        let Some(d) = drawn.iter().find(|d| d.name == t.name) else {
            return fail(format!("device {} is not drawn", t.name));
        };
        if (d.model, d.w, d.l, d.fingers) != (t.model, t.w, t.l, t.fingers) {
            return fail(format!(
                "device {} is drawn as {} W={} L={} nf={}, the topology has {} W={} L={} nf={}",
                t.name,
                d.model.name(),
                d.w,
                d.l,
                d.fingers,
                t.model.name(),
                t.w,
                t.l,
                t.fingers
            ));
        }
    }
    Ok(())
}

pub fn verify(cell: Cell) -> Result<Cell, BuildError> {
    let name = cell.topology.cell.clone();
    match check::check(&cell.layout) {
        Err(error) => Err(BuildError::Check { cell: name, error }),
        Ok(v) if !v.is_empty() => Err(BuildError::Rule { cell: name, violations: v }),
        Ok(_) => Ok(cell),
    }
}

/// a cell under construction: its shapes, with the nets of routing shapes
pub struct Canvas {
    pub cell: String,
    pub layout: Layout,
    pub width: i64,
    /// every device drawn, as the PCell reported it
    pub drawn: Vec<Device>,
}

impl Canvas {
    pub fn new(cell: &str, sites: i64) -> Canvas {
        let mut layout = Layout::new(cell);
        let width = sites * row::SITE;
        layout.bbox = Some(Rect::new(0, 0, width, row::HEIGHT));
        Canvas { cell: cell.to_string(), layout, width, drawn: Vec::new() }
    }

    fn fail(&self, message: String) -> BuildError {
        BuildError::Drawing { cell: self.cell.clone(), message }
    }

    /// places a device with its diffusion's lower left corner at (x, y); nets name sd0, sd1, ...
    pub fn mos(&mut self, device: &str, m: &Mos, x: i64, y: i64, sd_nets: &[&str]) -> Result<Vec<Rect>, BuildError> {
        let (drawn, model) = m.draw().map_err(|error| BuildError::Parameter {
            cell: self.cell.clone(),
            device: device.to_string(),
            error,
        })?;
        for s in &drawn.layout.shapes {
            let net = if s.layer == Layer::Li1 {
                drawn
                    .terminals
                    .iter()
                    .find(|(_, t)| t.layer == Layer::Li1 && t.rect == s.rect)
                    .and_then(|(name, _)| name.strip_prefix("sd"))
                    .and_then(|k| k.parse::<usize>().ok())
                    .and_then(|k| sd_nets.get(k).copied())
            } else {
                None
            };
            match net {
                Some(n) => self.layout.add_net(s.layer, s.rect.shift(x, y), n),
                None => self.layout.add(s.layer, s.rect.shift(x, y)),
            }
        }
        let gates = (0..m.fingers).map(|i| drawn.terminal(&format!("g{i}")).rect.shift(x, y)).collect();
        self.drawn.push(Device {
            name: device.to_string(),
            model,
            d: String::new(),
            g: String::new(),
            s: String::new(),
            b: String::new(),
            w: m.w,
            l: m.l,
            fingers: m.fingers,
        });
        Ok(gates)
    }

    pub fn li(&mut self, net: &str, r: Rect) {
        self.layout.add_net(Layer::Li1, r, net);
    }

    pub fn poly(&mut self, r: Rect) {
        self.layout.add(Layer::Poly, r);
    }

    /// a poly contact: licon, its poly pad and its li pad; pads take the pair enclosure along the given axis
    pub fn poly_contact(&mut self, net: &str, licon: Rect, poly_pair_x: bool, li_pair_x: bool) {
        let (e, ea) = (rule("licon.8"), rule("licon.8a"));
        let pad = if poly_pair_x { licon.grow_xy(ea, e) } else { licon.grow_xy(e, ea) };
        self.layout.add(Layer::Poly, pad);
        self.layout.add(Layer::Licon, licon);
        let li = if li_pair_x { licon.grow_xy(rule("li.5"), 0) } else { licon.grow_xy(0, rule("li.5")) };
        self.li(net, li);
    }

    /// mcon with its met1 pad, on li that the caller draws
    pub fn mcon(&mut self, net: &str, cut: Rect) {
        self.layout.add(Layer::Mcon, cut);
        self.layout.add_net(Layer::Met1, cut.grow_xy(rule("m1.5"), rule("m1.4")), net);
    }

    pub fn met1(&mut self, net: &str, r: Rect) {
        self.layout.add_net(Layer::Met1, r, net);
    }

    /// rails, wells, implant bands and markers of the unithd row
    pub fn frame(&mut self) {
        let w = self.width;
        let h = row::HEIGHT;
        let l = &mut self.layout;
        for (net, y) in [("VGND", 0), ("VPWR", h)] {
            l.add_net(Layer::Met1, Rect::new(0, y - row::RAIL_MET1_HALF, w, y + row::RAIL_MET1_HALF), net);
            l.add_net(Layer::Li1, Rect::new(0, y - row::RAIL_LI_HALF, w, y + row::RAIL_LI_HALF), net);
            let mut x = row::PIN_X0;
            while x < w {
                l.add(Layer::Mcon, Rect::centred(x, y, rule("ct.1"), rule("ct.1")));
                x += row::RAIL_MCON_PITCH;
            }
        }
        l.add(Layer::Nwell, Rect::new(-row::NWELL_SIDE, row::NWELL_Y0, w + row::NWELL_SIDE, row::NWELL_Y1));
        l.add(Layer::Nsdm, Rect::new(0, row::NSDM_Y0, w, row::NSDM_Y1));
        l.add(Layer::Psdm, Rect::new(0, row::PSDM_Y0, w, row::PSDM_Y1));
        l.add(Layer::Hvtp, Rect::new(0, row::HVTP_Y0, w, row::HVTP_Y1));
        l.add(Layer::AreaIdStdCell, Rect::new(0, 0, w, h));
        let label = rule("ct.1");
        let x = row::PIN_X0;
        l.label(Layer::Met1, "VGND", Rect::centred(x, 0, label, label), true);
        l.label(Layer::Met1, "VPWR", Rect::centred(x, h, label, label), true);
        l.label(Layer::Nwell, "VPB", Rect::centred(x, h, label, label), true);
        l.label(Layer::Pwell, "VNB", Rect::centred(x, 0, label, label), true);
        l.add(Layer::Pwell, Rect::centred(x, 0, label, label));
    }

    /// npc around every poly contact, bridged where two pieces come closer than npc.2,
    /// and kept off the cell sides by npc.2 so that no neighbour's npc can come too close
    pub fn npc(&mut self) -> Result<(), BuildError> {
        let pcs = self.layout.region(Layer::Licon).and(&self.layout.region(Layer::Poly)).rects();
        let mut boxes: Vec<Rect> = pcs.iter().map(|r| r.grow(rule("licon.9"))).collect();
        let space = rule("npc.2");
        loop {
            let mut merged = false;
            'outer: for i in 0..boxes.len() {
                for j in (i + 1)..boxes.len() {
                    let (dx, dy) = boxes[i].gaps(&boxes[j]);
                    if dx * dx + dy * dy < space * space {
                        let hull = boxes[i].union(&boxes[j]);
                        boxes.remove(j);
                        boxes[i] = hull;
                        merged = true;
                        break 'outer;
                    }
                }
            }
            if !merged {
                break;
            }
        }
        for b in &boxes {
            if b.x0 < space || b.x1 > self.width - space {
                return Err(self.fail(format!("npc at {:?} is within npc.2 of the cell side", b)));
            }
            self.layout.add(Layer::Npc, *b);
        }
        Ok(())
    }

    /// widens an li1 rect of the net along x, toward one side, until it holds a pin-grid column
    pub fn reach_grid(&mut self, net: &str, r: Rect, rightward: bool) -> Rect {
        let half = rule("x.1b") * 5;
        let columns = (0..=self.width / row::PIN_DX).map(|k| row::PIN_X0 + k * row::PIN_DX);
        let mut inside = columns.clone().filter(|gx| r.x0 <= gx - half && gx + half <= r.x1);
        if inside.next().is_some() {
            return r;
        }
        let gx = if rightward {
            columns.filter(|gx| *gx >= r.x1).min()
        } else {
            columns.filter(|gx| *gx <= r.x0).max()
        };
        let Some(gx) = gx else { return r };
        let margin = rule("li.1") / 2;
        let wide = Rect::new(r.x0.min(gx - margin), r.y0, r.x1.max(gx + margin), r.y1);
        self.li(net, wide);
        wide
    }

    /// rails, wells and markers, npc, and the pin labels
    pub fn finish(&mut self, pins: &[&str]) -> Result<(), BuildError> {
        self.frame();
        self.npc()?;
        for p in pins {
            self.pin(p)?;
        }
        Ok(())
    }

    /// a port label on the net's li1 at a pin-grid point that the net covers
    pub fn pin(&mut self, net: &str) -> Result<(), BuildError> {
        let li: Vec<Rect> =
            self.layout.shapes.iter().filter(|s| s.layer == Layer::Li1 && s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
        let region = Region::from_rects(&li);
        let half = rule("x.1b") * 5;
        let mut x = row::PIN_X0;
        while x < self.width {
            let mut y = row::PIN_Y0;
            while y < row::HEIGHT {
                let mark = Rect::centred(x, y, 2 * half, 2 * half);
                if region.covers(&mark) {
                    self.layout.label(Layer::Li1, net, mark, true);
                    return Ok(());
                }
                y += row::PIN_DY;
            }
            x += row::PIN_DX;
        }
        Err(self.fail(format!("pin {net} covers no point of the pin grid")))
    }
}

/// ports in the kit's order: signals as given, then VGND VNB VPB VPWR
pub fn supply_ports(t: &mut Topology) {
    use crate::topo::Direction::Inout;
    t.port("VGND", Inout, Use::Ground);
    t.port("VNB", Inout, Use::Ground);
    t.port("VPB", Inout, Use::Power);
    t.port("VPWR", Inout, Use::Power);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;

    #[test]
    fn a_rule_violation_stops_the_build_and_names_the_rule() {
        let mut cell = tspc::ob_tspcff_1().unwrap();
        // a second li1 wire 100 nm from the Q column
        let q = cell.layout.shapes.iter().find(|s| s.net.as_deref() == Some("Q") && s.layer == Layer::Li1).unwrap().rect;
        cell.layout.add(Layer::Li1, Rect::new(q.x1 + 100, q.y0, q.x1 + 270, q.y1));
        match verify(cell) {
            Err(e @ BuildError::Rule { .. }) => {
                let text = e.to_string();
                assert!(text.contains("ob_tspcff_1") && text.contains("li.3"), "{text}");
            }
            Err(e) => panic!("wrong error: {e}"),
            Ok(_) => panic!("violation not found"),
        }
    }

    #[test]
    fn a_device_drawn_unlike_its_topology_is_refused() {
        let cell = build("ob_tspcff_1").unwrap();
        let mut topo = cell.topology.clone();
        topo.devices[0].w += 5;
        let mut drawn = cell.topology.devices.clone();
        assert!(same_devices("ob_tspcff_1", &cell.topology, &drawn).is_ok());
        let e = same_devices("ob_tspcff_1", &topo, &drawn).unwrap_err().to_string();
        assert!(e.contains("MP1"), "{e}");
        drawn.pop();
        assert!(same_devices("ob_tspcff_1", &cell.topology, &drawn).is_err());
    }

    #[test]
    fn unknown_cell() {
        assert!(matches!(build("nokit"), Err(BuildError::UnknownCell(_))));
    }

    #[test]
    fn plff_counts() {
        let c = build("ob_plff_1").unwrap();
        assert_eq!(c.topology.devices.len(), 35);
        assert_eq!(c.topology.gates_on("CLK").len(), 5);
        let storage: Vec<&str> = c.info.storage.iter().map(|s| s.net.as_str()).collect();
        assert_eq!(storage, ["M", "QI"]);
    }

    #[test]
    fn tspc_counts() {
        let c = build("ob_tspcff_1").unwrap();
        assert_eq!(c.topology.devices.len(), 13);
        assert_eq!(c.topology.gates_on("CLK").len(), 4);
        let b = c.layout.bbox.unwrap();
        assert!(b.width() * b.height() <= 20_019_200, "area goal");
    }

    #[test]
    fn tspc_reset_counts() {
        let c = build("ob_tspcffrn_1").unwrap();
        assert_eq!(c.topology.devices.len(), 17);
        assert_eq!(c.topology.gates_on("CLK").len(), 4);
        assert_eq!(c.topology.gates_on("RESET_B").len(), 4);
    }
}
