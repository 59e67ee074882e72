use serde_json::json;

use crate::cells::Cell;
use crate::topo::Direction;

/// build/cells/CELL.json: what the Python side reads instead of retyping it
pub fn write(cell: &Cell) -> String {
    let bbox = cell.layout.bbox.expect("a built cell has a box");
    let pins: Vec<serde_json::Value> = cell
        .topology
        .ports
        .iter()
        .map(|p| {
            json!({
                "name": p.name,
                "direction": match p.direction { Direction::Input => "input", Direction::Output => "output", Direction::Inout => "inout" },
                "use": format!("{:?}", p.usage).to_lowercase(),
            })
        })
        .collect();
    let devices: Vec<serde_json::Value> = cell
        .topology
        .devices
        .iter()
        .map(|d| json!({"name": d.name, "model": d.model.name(), "d": d.d, "g": d.g, "s": d.s, "b": d.b, "w_um": d.w as f64 / 1000.0, "l_um": d.l as f64 / 1000.0}))
        .collect();
    let v = json!({
        "generator": "obrine describe",
        "cell": cell.topology.cell,
        "family": cell.info.family,
        "pins": pins,
        "clock": cell.info.clock,
        "reset": cell.info.reset,
        "ff": cell.info.ff.as_ref().map(|f| json!({"state": f.state, "state_n": f.state_n, "clocked_on": f.clocked_on, "next_state": f.next_state, "clear": f.clear})),
        "functions": cell.info.functions.iter().map(|(p, f)| json!({"pin": p, "function": f})).collect::<Vec<_>>(),
        "storage_nodes": cell.info.storage.iter().map(|s| json!({"net": s.net, "kind": s.kind})).collect::<Vec<_>>(),
        "clocked_devices": cell.topology.devices.iter().filter(|d| Some(d.g.as_str()) == cell.info.clock.as_deref()).count(),
        "transistors": cell.topology.devices.len(),
        "width_um": bbox.width() as f64 / 1000.0,
        "height_um": bbox.height() as f64 / 1000.0,
        "area_um2": (bbox.width() * bbox.height()) as f64 / 1e6,
        "devices": devices,
    });
    serde_json::to_string_pretty(&v).unwrap() + "\n"
}
