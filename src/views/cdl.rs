use crate::topo::{Direction, Topology};

fn um(nm: i64) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

/// the schematic, from the topology alone
pub fn write(t: &Topology) -> String {
    let mut s = format!("* {} written by obrine from its topology\n", t.cell);
    let names: Vec<&str> = t.ports.iter().map(|p| p.name.as_str()).collect();
    s += &format!(".SUBCKT {} {}\n", t.cell, names.join(" "));
    let info: Vec<String> = t
        .ports
        .iter()
        .map(|p| {
            let d = match p.direction {
                Direction::Input => "I",
                Direction::Output => "O",
                Direction::Inout => "B",
            };
            format!("{}:{}", p.name, d)
        })
        .collect();
    s += &format!("*.PININFO {}\n", info.join(" "));
    for d in &t.devices {
        s += &format!(
            "X{} {} {} {} {} {} w={} l={}{}\n",
            d.name,
            d.d,
            d.g,
            d.s,
            d.b,
            d.model.name(),
            um(d.w),
            um(d.l),
            if d.fingers > 1 { format!(" m={}", d.fingers) } else { String::new() }
        );
    }
    s += &format!(".ENDS {}\n", t.cell);
    s
}
