use crate::geom::{Layout, Rect, Region};
use crate::tech::{info, Layer};

/// a port as Magic's label records it
pub struct MagPort {
    pub name: String,
    pub class: &'static str,
    pub direction: &'static str,
}

const UNIT: i64 = 5;

fn units(r: &Rect) -> String {
    format!("{} {} {} {}", r.x0 / UNIT, r.y0 / UNIT, r.x1 / UNIT, r.y1 / UNIT)
}

fn magic_label_type(layer: Layer) -> Result<&'static str, String> {
    info(layer).magic.ok_or_else(|| format!("no Magic label type for {:?}", layer))
}

/// the sky130A Magic types, one plane at a time, as non-overlapping boxes
pub fn tiles(layout: &Layout) -> Vec<(&'static str, Vec<Rect>)> {
    let g = |l: Layer| layout.region(l);
    let (diff, poly, licon) = (g(Layer::Diff), g(Layer::Poly), g(Layer::Licon));
    let (nsdm, psdm, hvtp) = (g(Layer::Nsdm), g(Layer::Psdm), g(Layer::Hvtp));
    let (li, mcon, met1, met2) = (g(Layer::Li1), g(Layer::Mcon), g(Layer::Met1), g(Layer::Met2));
    let via_area = Region::from_rects(
        &layout.rects(Layer::Via).iter().map(|r| r.grow(crate::tech::rule("via.4a"))).collect::<Vec<_>>(),
    );
    let ndiff_all = diff.and(&nsdm);
    let pdiff_all = diff.and(&psdm);
    let tap = g(Layer::Tap);
    let (ntap, ptap) = (tap.and(&nsdm), tap.and(&psdm));
    let gate = poly.and(&diff);
    let mut out: Vec<(&'static str, Region)> = vec![
        ("nwell", g(Layer::Nwell)),
        ("pwell", g(Layer::Pwell)),
        ("scnmos", gate.and(&nsdm)),
        ("scpmoshvt", gate.and(&psdm).and(&hvtp)),
        ("pmos", gate.and(&psdm).not(&hvtp)),
        ("ndiff", ndiff_all.not(&poly).not(&licon)),
        ("pdiff", pdiff_all.not(&poly).not(&licon)),
        ("ndiffc", licon.and(&ndiff_all)),
        ("pdiffc", licon.and(&pdiff_all)),
        ("nsubdiff", ntap.not(&licon)),
        ("psubdiff", ptap.not(&licon)),
        ("nsubdiffcont", licon.and(&ntap)),
        ("psubdiffcont", licon.and(&ptap)),
        ("poly", poly.not(&diff).not(&licon)),
        ("polycont", licon.and(&poly).not(&diff)),
        ("locali", li.not(&licon).not(&mcon)),
        ("viali", mcon.clone()),
        ("metal1", met1.not(&mcon).not(&via_area)),
        ("via1", via_area.clone()),
        ("metal2", met2.not(&via_area)),
    ];
    out.retain(|(_, r)| !r.is_empty());
    out.into_iter().map(|(t, r)| (t, r.rects())).collect()
}

fn hint(name: &str, region: &Region) -> Option<String> {
    if region.is_empty() {
        return None;
    }
    let boxes: Vec<String> = region.rects().iter().map(units).collect();
    Some(format!("string MASKHINTS_{} {}\n", name, boxes.join(" ")))
}

pub fn to_text(layout: &Layout, ports: &[MagPort]) -> Result<String, String> {
    let bbox = layout.bbox.ok_or("a .mag view needs the cell's box")?;
    let mut s = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 946684800\n");
    for (t, rects) in tiles(layout) {
        s += &format!("<< {} >>\n", t);
        for r in rects {
            s += &format!("rect {}\n", units(&r));
        }
    }
    s += "<< labels >>\n";
    for l in &layout.labels {
        let t = magic_label_type(l.layer)?;
        s += &format!("flabel {} s {} 0 FreeSans 200 0 0 0 {}\n", t, units(&l.at), l.text);
        if l.port {
            let (k, p) = ports
                .iter()
                .enumerate()
                .find(|(_, p)| p.name == l.text)
                .ok_or_else(|| format!("label {} is no port of {}", l.text, layout.name))?;
            s += &format!("port {} nsew {} {}\n", k + 1, p.class, p.direction);
        }
    }
    s += "<< properties >>\n";
    s += &format!("string FIXED_BBOX {}\n", units(&bbox));
    s += "string LEFclass CORE\nstring LEFsite unithd\nstring LEFsymmetry X Y\n";
    for (name, layer) in [("NSDM", Layer::Nsdm), ("PSDM", Layer::Psdm), ("HVTP", Layer::Hvtp), ("NPC", Layer::Npc)] {
        if let Some(h) = hint(name, &layout.region(layer)) {
            s += &h;
        }
    }
    s += "<< end >>\n";
    Ok(s)
}
