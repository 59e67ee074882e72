//! the PCell sweep: array cells drawn from a list, and their schematics written from the same list

use crate::check;
use crate::geom::{Layout, Rect};
use crate::pcell::guard_ring::GuardRing;
use crate::pcell::mos::{End, Kind, Mos, Strap};
use crate::pcell::tap_strip::{TapStrip, Tie};
use crate::pcell::via_stack::{Level, ViaStack};
use crate::pcell::Drawn;
use crate::tech::{rule, Layer};
use crate::topo::{Device, Direction, Model, Topology, Use};

/// the substrate net, which every p+ tap of an array reaches
pub const SUBSTRATE: &str = "VSUB";

/// space between the boxes of neighbouring instances, past every spacing rule of the table (nwell.2a is the
/// largest), so the internal check runs on each instance alone
const GAP: i64 = 1500;
/// width at which a row of instances is closed
const ROW: i64 = 150_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Entry {
    Mos { w: i64, l: i64, fingers: usize, strap: Strap },
    /// two single-finger devices in series; the first's right end and the second's left end are shared
    Pair { w: i64, l: i64, strap: Strap, join: End },
    Via { from: Level, to: Level, cols: i64, rows: i64 },
    Tap { tie: Tie, length: i64, contacts: i64 },
    Ring { tie: Tie, width: i64, inner_w: i64, inner_h: i64 },
}

#[derive(Clone, Debug)]
pub struct Array {
    /// the device name of the list (nfet_01v8, ...), the same with _limit, or via_tap_ring
    pub kind: String,
    pub entries: Vec<(usize, Entry)>,
}

impl Array {
    pub fn cell(&self) -> String {
        format!("pcells_{}", self.kind)
    }

    /// the model of the array's device entries; the via_tap_ring array holds nfet_01v8 devices, because
    /// signoff's lvs refuses a schematic with no device
    fn model(&self) -> Model {
        let k = self.kind.trim_end_matches("_limit");
        match k {
            "special_nfet_01v8" => Model::SpecialNfet01v8,
            "pfet_01v8_hvt" => Model::PfetHvt01v8,
            "pfet_01v8" => Model::Pfet01v8,
            _ => Model::Nfet01v8,
        }
    }
}

const MISC: &str = "via_tap_ring";

fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    s.trim_end_matches('0').trim_end_matches('.').replace('.', "p")
}

fn strap_name(s: Strap) -> &'static str {
    match s {
        Strap::Top => "top",
        _ => "bottom",
    }
}

fn tie_name(t: Tie) -> &'static str {
    match t {
        Tie::Pwell => "p",
        Tie::Nwell => "n",
    }
}

fn level_name(l: Level) -> &'static str {
    match l {
        Level::Li1 => "li1",
        Level::Met1 => "met1",
        Level::Met2 => "met2",
    }
}

/// the instance's name, which prefixes every net of it
pub fn name(e: &Entry) -> String {
    match *e {
        Entry::Mos { w, l, fingers, strap } => format!("w{}_l{}_nf{}_{}", um(w), um(l), fingers, strap_name(strap)),
        Entry::Pair { w, l, strap, join } => {
            let j = if join == End::Shared { "shared" } else { "contact" };
            format!("pair_w{}_l{}_{}_{}", um(w), um(l), j, strap_name(strap))
        }
        Entry::Via { from, to, cols, rows } => format!("via_{}_{}_{}x{}", level_name(from), level_name(to), cols, rows),
        Entry::Tap { tie, length, contacts } => format!("tap_{}_len{}_c{}", tie_name(tie), um(length), contacts),
        Entry::Ring { tie, width, inner_w, inner_h } => {
            format!("ring_{}_w{}_{}x{}", tie_name(tie), um(width), um(inner_w), um(inner_h))
        }
    }
}

// list

fn nm(field: &str, text: &str) -> Result<i64, String> {
    let v: f64 = text.parse().map_err(|_| format!("{field}: not a number: {text}"))?;
    let n = v * 1000.0;
    if !n.is_finite() || (n - n.round()).abs() > 1e-6 || n <= 0.0 {
        return Err(format!("{field}: {text} is not a positive whole number of nm"));
    }
    Ok(n.round() as i64)
}

fn count(field: &str, text: &str) -> Result<i64, String> {
    text.parse::<i64>().map_err(|_| format!("{field}: not a count: {text}"))
}

fn strap(text: &str) -> Result<Strap, String> {
    match text {
        "top" => Ok(Strap::Top),
        "bottom" => Ok(Strap::Bottom),
        _ => Err(format!("strap: top or bottom, not {text}")),
    }
}

fn tie(text: &str) -> Result<Tie, String> {
    match text {
        "p" => Ok(Tie::Pwell),
        "n" => Ok(Tie::Nwell),
        _ => Err(format!("tap: p or n, not {text}")),
    }
}

fn level(text: &str) -> Result<Level, String> {
    match text {
        "li1" => Ok(Level::Li1),
        "met1" => Ok(Level::Met1),
        "met2" => Ok(Level::Met2),
        _ => Err(format!("level: li1, met1 or met2, not {text}")),
    }
}

/// reads the list; every line is an array header, an entry or a comment, and anything else is an error
pub fn parse(text: &str) -> Result<Vec<Array>, String> {
    let mut arrays: Vec<Array> = Vec::new();
    let mut names = std::collections::BTreeSet::new();
    for (i, raw) in text.lines().enumerate() {
        let no = i + 1;
        let line = raw.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split_whitespace().collect();
        let fail = |m: String| format!("line {no}: {m}");
        if f[0] == "array" {
            let [_, kind] = f.as_slice() else { return Err(fail("array takes one name".into())) };
            let devices = ["nfet_01v8", "special_nfet_01v8", "pfet_01v8_hvt", "pfet_01v8"];
            let mut known: Vec<String> = devices.iter().map(|d| d.to_string()).collect();
            known.extend(devices.iter().map(|d| format!("{d}_limit")));
            known.push(MISC.to_string());
            if !known.iter().any(|k| k == kind) {
                return Err(fail(format!("unknown array {kind}; known: {}", known.join(", "))));
            }
            if arrays.iter().any(|a| a.kind == *kind) {
                return Err(fail(format!("array {kind} is listed twice")));
            }
            arrays.push(Array { kind: kind.to_string(), entries: Vec::new() });
            continue;
        }
        let Some(array) = arrays.last_mut() else { return Err(fail("an entry before any array line".into())) };
        let devices = array.kind != MISC;
        let entry = match (f[0], f.len(), devices) {
            ("mos", 5, _) => {
                let fingers = count("fingers", f[3]).map_err(fail)?;
                if !(1..=64).contains(&fingers) {
                    return Err(fail(format!("fingers: {fingers} is not 1 to 64")));
                }
                Entry::Mos { w: nm("W", f[1]).map_err(fail)?, l: nm("L", f[2]).map_err(fail)?, fingers: fingers as usize, strap: strap(f[4]).map_err(fail)? }
            }
            ("pair", 5, _) => {
                let join = match f[4] {
                    "shared" => End::Shared,
                    "contact" => End::SharedContact,
                    j => return Err(fail(format!("join: shared or contact, not {j}"))),
                };
                Entry::Pair { w: nm("W", f[1]).map_err(fail)?, l: nm("L", f[2]).map_err(fail)?, strap: strap(f[3]).map_err(fail)?, join }
            }
            ("via", 5, false) => Entry::Via {
                from: level(f[1]).map_err(fail)?,
                to: level(f[2]).map_err(fail)?,
                cols: count("cols", f[3]).map_err(fail)?,
                rows: count("rows", f[4]).map_err(fail)?,
            },
            ("tap", 4, false) => {
                Entry::Tap { tie: tie(f[1]).map_err(fail)?, length: nm("length", f[2]).map_err(fail)?, contacts: count("contacts", f[3]).map_err(fail)? }
            }
            ("ring", 5, false) => Entry::Ring {
                tie: tie(f[1]).map_err(fail)?,
                width: nm("width", f[2]).map_err(fail)?,
                inner_w: nm("inner width", f[3]).map_err(fail)?,
                inner_h: nm("inner height", f[4]).map_err(fail)?,
            },
            (word, n, _) => {
                let place = if devices { "a device array" } else { "the via_tap_ring array" };
                return Err(fail(format!("'{word}' with {} fields is no entry of {place}", n - 1)));
            }
        };
        let n = format!("{}/{}", array.kind, name(&entry));
        if !names.insert(n.clone()) {
            return Err(fail(format!("{n} is listed twice")));
        }
        array.entries.push((no, entry));
    }
    if arrays.is_empty() {
        return Err("the list holds no array".into());
    }
    if let Some(a) = arrays.iter().find(|a| a.entries.is_empty()) {
        return Err(format!("array {} has no entry", a.kind));
    }
    Ok(arrays)
}

// schematic, from the list alone

fn body(model: Model, inst: &str) -> String {
    if model.is_p() {
        format!("{inst}_b")
    } else {
        SUBSTRATE.to_string()
    }
}

fn device(name: &str, model: Model, d: &str, g: &str, s: &str, b: &str, w: i64, l: i64, fingers: usize) -> Device {
    Device { name: name.into(), model, d: d.into(), g: g.into(), s: s.into(), b: b.into(), w, l, fingers }
}

/// the nets that carry a port label, in the order of the schematic's port list
pub fn ports(array: &Array) -> Vec<String> {
    let mut v = Vec::new();
    let p_body = array.model().is_p();
    let substrate = array.entries.iter().any(|(_, e)| match e {
        Entry::Mos { .. } | Entry::Pair { .. } => !p_body,
        Entry::Tap { tie, .. } | Entry::Ring { tie, .. } => *tie == Tie::Pwell,
        Entry::Via { .. } => false,
    });
    if substrate {
        v.push(SUBSTRATE.to_string());
    }
    for (_, e) in &array.entries {
        let n = name(e);
        match e {
            Entry::Mos { .. } => {
                v.extend(["d", "g", "s"].iter().map(|t| format!("{n}_{t}")));
                if p_body {
                    v.push(format!("{n}_b"));
                }
            }
            Entry::Pair { join, .. } => {
                v.extend(["s", "ga", "gb", "d"].iter().map(|t| format!("{n}_{t}")));
                if *join == End::SharedContact {
                    v.push(format!("{n}_m"));
                }
                if p_body {
                    v.push(format!("{n}_b"));
                }
            }
            Entry::Via { .. } | Entry::Tap { tie: Tie::Nwell, .. } | Entry::Ring { tie: Tie::Nwell, .. } => v.push(n),
            Entry::Tap { tie: Tie::Pwell, .. } | Entry::Ring { tie: Tie::Pwell, .. } => {}
        }
    }
    v
}

pub fn topology(array: &Array) -> Topology {
    let mut t = Topology::new(&array.cell());
    for p in ports(array) {
        t.port(&p, Direction::Inout, Use::Signal);
    }
    let model = array.model();
    for (_, e) in &array.entries {
        let n = name(e);
        let b = body(model, &n);
        let net = |t: &str| format!("{n}_{t}");
        match *e {
            Entry::Mos { w, l, fingers, .. } => {
                t.devices.push(device(&n, model, &net("d"), &net("g"), &net("s"), &b, w, l, fingers));
            }
            Entry::Pair { w, l, .. } => {
                t.devices.push(device(&format!("{n}_a"), model, &net("m"), &net("ga"), &net("s"), &b, w, l, 1));
                t.devices.push(device(&format!("{n}_b"), model, &net("d"), &net("gb"), &net("m"), &b, w, l, 1));
            }
            _ => {}
        }
    }
    t
}

// layout

/// a label square on a terminal, on the grid
fn mark(r: &Rect) -> Rect {
    let grid = rule("x.1b");
    let size = rule("licon.1");
    Rect::centred(r.cx() / grid * grid, r.cy() / grid * grid, size, size)
}

struct Piece {
    layout: Layout,
}

impl Piece {
    fn new(name: &str) -> Piece {
        Piece { layout: Layout::new(name) }
    }

    fn port(&mut self, layer: Layer, net: &str, on: &Rect) {
        self.layout.label(layer, net, mark(on), true);
    }

    /// a licon on a poly strap with its li pad and npc
    fn gate_contact(&mut self, strap: &Rect) -> Rect {
        let licon = rule("licon.1");
        let grid = rule("x.1b");
        let cut = Rect::centred(strap.cx() / grid * grid, strap.y0 + strap.height() / 2, licon, licon);
        self.layout.add(Layer::Licon, cut);
        self.layout.add(Layer::Npc, cut.grow(rule("licon.9")));
        let pad = cut.grow_xy(rule("li.5"), 0);
        self.layout.add(Layer::Li1, pad);
        pad
    }

    fn merge(&mut self, d: &Drawn, dx: i64, dy: i64) {
        self.layout.merge(&d.layout, dx, dy);
    }
}

fn kind_of(model: Model) -> Kind {
    match model {
        Model::Nfet01v8 | Model::SpecialNfet01v8 => Kind::Nfet,
        Model::PfetHvt01v8 => Kind::PfetHvt,
        Model::Pfet01v8 => Kind::Pfet,
    }
}

fn draw_mos(model: Model, m: &Mos) -> Result<Drawn, String> {
    let (d, got) = m.draw().map_err(|e| e.to_string())?;
    if got != model {
        return Err(format!("W {} nm L {} nm draws {}, not the array's {}", m.w, m.l, got.name(), model.name()));
    }
    Ok(d)
}

fn opposite(s: Strap) -> Strap {
    if s == Strap::Top {
        Strap::Bottom
    } else {
        Strap::Top
    }
}

/// one device with its gate contact, its sources and drains joined, and its guard ring
fn mos_piece(model: Model, n: &str, w: i64, l: i64, fingers: usize, strap: Strap) -> Result<Piece, String> {
    let mut m = Mos::new(kind_of(model), w, l);
    m.fingers = fingers;
    m.strap = strap;
    m.implants = true;
    let d = draw_mos(model, &m)?;
    let mut p = Piece::new(n);
    p.merge(&d, 0, 0);
    let pad = p.gate_contact(&d.terminal("strap").rect);
    p.port(Layer::Li1, &format!("{n}_g"), &pad);

    let cols: Vec<Rect> = (0..=fingers).map(|k| d.terminal(&format!("sd{k}")).rect).collect();
    if fingers == 1 {
        p.port(Layer::Li1, &format!("{n}_s"), &cols[0]);
        p.port(Layer::Li1, &format!("{n}_d"), &cols[1]);
        return Ok(p);
    }

    // drains down or up to an li bar on the side away from the gate strap
    let space = rule("li.3");
    let bar_h = rule("li.1");
    let drains: Vec<&Rect> = cols.iter().skip(1).step_by(2).collect();
    let (y0, y1) = if strap == Strap::Top {
        (cols[0].y0 - space - bar_h, cols[0].y0 - space)
    } else {
        (cols[0].y1 + space, cols[0].y1 + space + bar_h)
    };
    let bar = Rect::new(drains[0].x0, y0, drains[drains.len() - 1].x1, y1);
    p.layout.add(Layer::Li1, bar);
    for c in &drains {
        p.layout.add(Layer::Li1, Rect::new(c.x0, y0.min(c.y0), c.x1, y1.max(c.y1)));
    }
    p.port(Layer::Li1, &format!("{n}_d"), &bar);

    // sources joined on met1 across the device
    let ct = rule("ct.1");
    let cuts: Vec<Rect> = cols.iter().step_by(2).map(|c| Rect::centred(c.cx(), c.y0 + c.height() / 2 / 5 * 5, ct, ct)).collect();
    for c in &cuts {
        p.layout.add(Layer::Mcon, *c);
    }
    let m1 = Rect::new(cuts[0].x0 - rule("m1.5"), cuts[0].y0 - rule("m1.4"), cuts[cuts.len() - 1].x1 + rule("m1.5"), cuts[0].y1 + rule("m1.4"));
    p.layout.add(Layer::Met1, m1);
    p.port(Layer::Met1, &format!("{n}_s"), &cuts[0]);
    Ok(p)
}

/// two single-finger devices in series on one diffusion
fn pair_piece(model: Model, n: &str, w: i64, l: i64, strap: Strap, join: End) -> Result<Piece, String> {
    let mut a = Mos::new(kind_of(model), w, l);
    a.right = join;
    a.strap = strap;
    a.implants = true;
    let mut b = a.clone();
    b.right = End::Contact;
    b.left = join;
    b.strap = opposite(strap);
    let da = draw_mos(model, &a)?;
    let db = draw_mos(model, &b)?;
    let mut p = Piece::new(n);
    p.merge(&da, 0, 0);
    let dx = a.length();
    p.merge(&db, dx, 0);
    let ga = p.gate_contact(&da.terminal("strap").rect);
    let gb = p.gate_contact(&db.terminal("strap").rect.shift(dx, 0));
    p.port(Layer::Li1, &format!("{n}_ga"), &ga);
    p.port(Layer::Li1, &format!("{n}_gb"), &gb);
    p.port(Layer::Li1, &format!("{n}_s"), &da.terminal("sd0").rect);
    p.port(Layer::Li1, &format!("{n}_d"), &db.terminal("sd1").rect.shift(dx, 0));
    if join == End::SharedContact {
        p.port(Layer::Li1, &format!("{n}_m"), &da.terminal("sd1").rect);
    }
    Ok(p)
}

/// a guard ring of the device's body tie around everything drawn so far
fn ring_around(p: &mut Piece, tie: Tie, net: Option<&str>) -> Result<(), String> {
    let inner = p
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer != Layer::Nwell)
        .map(|s| s.rect)
        .reduce(|a, r| a.union(&r))
        .ok_or("nothing to ring")?
        .grow(rule("difftap.3"));
    let r = GuardRing::new(tie, inner, GuardRing::min_width()).draw().map_err(|e| format!("guard ring: {e}"))?;
    p.merge(&r, 0, 0);
    if let Some(net) = net {
        p.port(Layer::Li1, net, &r.terminal("ring").rect);
    }
    Ok(())
}

fn piece(array: &Array, e: &Entry, substrate_label: &mut bool) -> Result<Piece, String> {
    let n = name(e);
    let model = array.model();
    let mut p = match *e {
        Entry::Mos { w, l, fingers, strap } => mos_piece(model, &n, w, l, fingers, strap)?,
        Entry::Pair { w, l, strap, join } => pair_piece(model, &n, w, l, strap, join)?,
        Entry::Via { from, to, cols, rows } => {
            let d = ViaStack { from, to, cols, rows }.draw().map_err(|e| e.to_string())?;
            let mut p = Piece::new(&n);
            p.merge(&d, 0, 0);
            let top = d.terminal("top");
            p.port(top.layer, &n, &top.rect);
            return Ok(p);
        }
        Entry::Tap { tie, length, contacts } => {
            let d = TapStrip::new(tie, length, contacts).draw().map_err(|e| e.to_string())?;
            return Ok(tied(&n, &d, tie, "tap", substrate_label));
        }
        Entry::Ring { tie, width, inner_w, inner_h } => {
            let d = GuardRing::new(tie, Rect::new(0, 0, inner_w, inner_h), width).draw().map_err(|e| e.to_string())?;
            return Ok(tied(&n, &d, tie, "ring", substrate_label));
        }
    };
    if model.is_p() {
        ring_around(&mut p, Tie::Nwell, Some(&format!("{n}_b")))?;
    } else {
        let label = std::mem::replace(substrate_label, false).then_some(SUBSTRATE);
        ring_around(&mut p, Tie::Pwell, label)?;
    }
    Ok(p)
}

/// a tap strip or ring: an n+ one is a net of its own, and the array's first p+ one carries the substrate's label
fn tied(n: &str, d: &Drawn, tie: Tie, terminal: &str, substrate_label: &mut bool) -> Piece {
    let mut p = Piece::new(n);
    p.merge(d, 0, 0);
    let net = match tie {
        Tie::Nwell => Some(n),
        Tie::Pwell => std::mem::replace(substrate_label, false).then_some(SUBSTRATE),
    };
    if let Some(net) = net {
        p.port(Layer::Li1, net, &d.terminal(terminal).rect);
    }
    p
}

/// the array cell, each instance checked on its own before it is placed
pub fn layout(array: &Array) -> Result<Layout, String> {
    let mut out = Layout::new(&array.cell());
    let (mut x, mut y, mut row_top) = (0i64, 0i64, 0i64);
    let mut substrate_label = true;
    for (no, e) in &array.entries {
        let at = |m: String| format!("{} line {no} ({}): {m}", array.cell(), name(e));
        let p = piece(array, e, &mut substrate_label).map_err(at)?;
        let v = check::check(&p.layout).map_err(|e| at(e.to_string()))?;
        if !v.is_empty() {
            let lines: Vec<String> = v.iter().take(8).map(|v| v.to_string()).collect();
            return Err(at(format!("{} rule violation(s): {}", v.len(), lines.join("; "))));
        }
        let b = p.layout.extent().expect("a checked piece has shapes");
        if x > 0 && x + b.width() > ROW {
            x = 0;
            y = row_top + GAP;
        }
        let (dx, dy) = (x - b.x0, y - b.y0);
        out.merge(&p.layout, dx, dy);
        x += b.width() + GAP;
        row_top = row_top.max(y + b.height());
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "
# a small list
array nfet_01v8
mos 0.42 0.15 1 top
mos 1 0.15 3 bottom
mos 0.55 0.5 2 top
pair 0.42 0.15 top shared
pair 0.42 0.15 bottom contact
array pfet_01v8_hvt
mos 0.42 0.15 2 bottom
pair 1 0.15 top shared
array special_nfet_01v8
mos 0.36 0.15 1 top
mos 0.415 0.18 4 bottom
array via_tap_ring
mos 0.42 0.15 1 top
via li1 met2 2 1
tap p 0.415 1
tap n 2 5
ring p 0.17 0.63 0.63
ring n 0.41 3 2
";

    #[test]
    fn a_small_list_draws_clean_and_names_every_port() {
        for a in parse(SMALL).unwrap() {
            let lay = layout(&a).unwrap();
            let labels: std::collections::BTreeSet<&str> = lay.labels.iter().filter(|l| l.port).map(|l| l.text.as_str()).collect();
            let ports = ports(&a);
            let wanted: std::collections::BTreeSet<&str> = ports.iter().map(|s| s.as_str()).collect();
            assert_eq!(labels, wanted, "{}", a.kind);
        }
    }

    #[test]
    fn the_schematic_comes_from_the_list() {
        let arrays = parse(SMALL).unwrap();
        let t = topology(&arrays[0]);
        assert_eq!(t.devices.len(), 3 + 2 * 2);
        let d = t.device("w1_l0p15_nf3_bottom").unwrap();
        assert_eq!((d.model, d.w, d.l, d.fingers, d.b.as_str()), (Model::Nfet01v8, 1000, 150, 3, SUBSTRATE));
        let p = topology(&arrays[1]);
        assert!(p.devices.iter().all(|d| d.model == Model::PfetHvt01v8 && d.b.ends_with("_b")));
        let misc = topology(&arrays[3]);
        assert_eq!(misc.devices.len(), 1);
        assert_eq!(misc.devices[0].model, Model::Nfet01v8);
        // the pair's two devices meet at the shared node
        let a = t.device("pair_w0p42_l0p15_shared_top_a").unwrap();
        let b = t.device("pair_w0p42_l0p15_shared_top_b").unwrap();
        assert_eq!(a.d, b.s);
    }

    #[test]
    fn a_limit_array_keeps_its_device() {
        let a = parse("array pfet_01v8_hvt_limit\nmos 0.42 20.2 1 top\n").unwrap();
        assert_eq!(a[0].cell(), "pcells_pfet_01v8_hvt_limit");
        assert_eq!(topology(&a[0]).devices[0].model, Model::PfetHvt01v8);
        assert!(parse("array nokit_limit\nmos 0.42 0.15 1 top\n").is_err());
    }

    #[test]
    fn a_device_of_another_model_is_refused() {
        let e = layout(&parse("array nfet_01v8\nmos 0.36 0.15 1 top\n").unwrap()[0]).unwrap_err();
        assert!(e.contains("special_nfet_01v8") && e.contains("line 2"), "{e}");
        let e = layout(&parse("array special_nfet_01v8\nmos 0.42 0.15 1 top\n").unwrap()[0]).unwrap_err();
        assert!(e.contains("sky130_fd_pr__nfet_01v8"), "{e}");
    }

    #[test]
    fn the_gap_between_instances_clears_every_spacing_rule() {
        use crate::tech::{RuleKind, RULES};
        for r in RULES {
            if let RuleKind::Space(_) | RuleKind::Separation(..) = r.kind {
                assert!(GAP > r.value, "{} is {} nm", r.name, r.value);
            }
        }
    }

    #[test]
    fn garbled_lists_are_refused_with_their_line() {
        for (text, says) in [
            ("", "no array"),
            ("mos 0.42 0.15 1 top\n", "line 1"),
            ("array nokit\n", "unknown array nokit"),
            ("array nfet_01v8\n", "no entry"),
            ("array nfet_01v8\nmos 0.42 0.15 1\n", "line 2"),
            ("array nfet_01v8\nmos 0.42 0.15 x top\n", "fingers"),
            ("array nfet_01v8\nmos 0.42 0.15 0 top\n", "fingers"),
            ("array nfet_01v8\nmos 0.4201 0.15 1 top\n", "W"),
            ("array nfet_01v8\nmos 0.42 -0.15 1 top\n", "L"),
            ("array nfet_01v8\nmos 0.42 0.15 1 left\n", "strap"),
            ("array nfet_01v8\npair 0.42 0.15 top butted\n", "join"),
            ("array nfet_01v8\nvia li1 met1 1 1\n", "no entry of a device array"),
            ("array via_tap_ring\nmos 0.42 0.15 1\n", "no entry of the via_tap_ring"),
            ("array via_tap_ring\ntap q 1 1\n", "p or n"),
            ("array nfet_01v8\nmos 0.42 0.15 1 top\nmos 0.42 0.15 1 top\n", "twice"),
            ("array nfet_01v8\nmos 0.42 0.15 1 top\narray nfet_01v8\n", "twice"),
        ] {
            let e = parse(text).unwrap_err();
            assert!(e.contains(says), "{text:?}: {e}");
        }
    }

    #[test]
    fn an_instance_too_small_for_its_pcell_names_the_parameter() {
        let a = &parse("array via_tap_ring\ntap n 0.41 1\n").unwrap()[0];
        let e = layout(a).unwrap_err();
        assert!(e.contains("parameter length") && e.contains("line 2"), "{e}");
        let a = &parse("array via_tap_ring\nring p 0.165 1 1\n").unwrap()[0];
        assert!(layout(a).unwrap_err().contains("parameter width"));
    }
}
