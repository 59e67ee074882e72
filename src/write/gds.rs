use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::{Layout, Rect};
use crate::tech::{info, Layer};

/// fixed stamp, so the same shapes give the same bytes
fn stamp() -> GdsDateTimes {
    let t = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn text(layer: (i16, i16), s: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: s.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

pub fn to_library(layout: &Layout) -> GdsLibrary {
    let mut cell = GdsStruct::new(layout.name.clone());
    cell.dates = stamp();
    let mut shapes: Vec<(Layer, Rect)> = layout.shapes.iter().map(|s| (s.layer, s.rect)).collect();
    shapes.sort();
    shapes.dedup();
    // the substrate is not drawn: pwell carries only the VNB label and pin, as in the kit's cells
    for (layer, rect) in shapes.iter().filter(|(l, _)| *l != Layer::Pwell) {
        cell.elems.push(boundary(info(*layer).gds, rect));
    }
    if let Some(b) = layout.bbox {
        cell.elems.push(boundary(info(Layer::Boundary).gds, &b));
    }
    for l in &layout.labels {
        let li = info(l.layer);
        let purpose = li.label.unwrap_or(li.gds);
        if l.port {
            if let Some(pin) = li.pin {
                cell.elems.push(boundary(pin, &l.at));
            }
        }
        cell.elems.push(text(purpose, &l.text, l.at.cx(), l.at.cy()));
    }
    let mut lib = GdsLibrary::new(layout.name.clone());
    lib.dates = stamp();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(cell);
    lib
}

pub fn to_bytes(layout: &Layout) -> Result<Vec<u8>, String> {
    let mut buf = Vec::new();
    to_library(layout).write(&mut buf).map_err(|e| format!("gds21: {e:?}"))?;
    Ok(buf)
}
