use crate::geom::{Layout, Rect, Region};
use crate::tech::{row, Layer};
use crate::topo::{Direction, Topology, Use};

fn um(v: i64) -> String {
    format!("{:.3}", v as f64 / 1000.0)
}

fn rect_line(r: &Rect) -> String {
    format!("        RECT {} {} {} {} ;\n", um(r.x0), um(r.y0), um(r.x1), um(r.y1))
}

fn merged(layout: &Layout, layer: Layer, keep: impl Fn(Option<&str>) -> bool) -> Vec<Rect> {
    let rects: Vec<Rect> =
        layout.shapes.iter().filter(|s| s.layer == layer && keep(s.net.as_deref())).map(|s| s.rect).collect();
    Region::from_rects(&rects).rects()
}

/// the abstract: pins on li1, rails on met1, the rest of the metal as OBS
pub fn write(layout: &Layout, topo: &Topology) -> Result<String, String> {
    let bbox = layout.bbox.ok_or("no cell box")?;
    if bbox.width() % row::SITE != 0 || bbox.height() != row::HEIGHT {
        return Err(format!("{} is not a whole number of unithd sites", layout.name));
    }
    let name = &layout.name;
    let mut s = String::from("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n");
    s += &format!("MACRO {name}\n  CLASS CORE ;\n  FOREIGN {name} ;\n  ORIGIN 0.000 0.000 ;\n");
    s += &format!("  SIZE {} BY {} ;\n  SYMMETRY X Y ;\n  SITE unithd ;\n", um(bbox.width()), um(bbox.height()));
    let signal: Vec<&str> = topo.ports.iter().filter(|p| p.usage == Use::Signal).map(|p| p.name.as_str()).collect();
    for p in &topo.ports {
        let dir = match p.direction {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        };
        let usage = match p.usage {
            Use::Signal => "SIGNAL",
            Use::Power => "POWER",
            Use::Ground => "GROUND",
        };
        let (layer, rects, abut) = match p.name.as_str() {
            "VPWR" | "VGND" => {
                let rails = merged(layout, Layer::Met1, |n| n == Some(p.name.as_str()));
                ("met1", rails.into_iter().filter(|r| r.x0 == bbox.x0 && r.x1 == bbox.x1).collect(), true)
            }
            "VPB" => ("nwell", layout.region(Layer::Nwell).rects(), false),
            "VNB" => {
                let pw = layout.labels.iter().filter(|l| l.text == "VNB").map(|l| l.at).collect::<Vec<_>>();
                ("pwell", Region::from_rects(&pw).rects(), false)
            }
            _ => ("li1", merged(layout, Layer::Li1, |n| n == Some(p.name.as_str())), false),
        };
        if rects.is_empty() {
            return Err(format!("{name}: pin {} has no shape", p.name));
        }
        s += &format!("  PIN {}\n    DIRECTION {dir} ;\n    USE {usage} ;\n", p.name);
        if abut {
            s += "    SHAPE ABUTMENT ;\n";
        }
        s += &format!("    PORT\n      LAYER {layer} ;\n");
        for r in &rects {
            s += &rect_line(r);
        }
        s += &format!("    END\n  END {}\n", p.name);
    }
    s += "  OBS\n";
    let li_obs = merged(layout, Layer::Li1, |n| !n.map(|n| signal.contains(&n)).unwrap_or(false));
    let m1_all = merged(layout, Layer::Met1, |_| true);
    let m1_obs: Vec<Rect> = m1_all
        .into_iter()
        .filter(|r| !(r.x0 == bbox.x0 && r.x1 == bbox.x1 && (r.y0 < 0 || r.y1 > row::HEIGHT)))
        .collect();
    for (layer, rects) in [("li1", li_obs), ("met1", m1_obs)] {
        if rects.is_empty() {
            continue;
        }
        s += &format!("      LAYER {layer} ;\n");
        for r in &rects {
            s += &rect_line(r);
        }
    }
    s += &format!("  END\nEND {name}\nEND LIBRARY\n");
    Ok(s)
}
