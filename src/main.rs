use std::path::{Path, PathBuf};
use std::process::ExitCode;

use obrine::cells::{self, Cell};
use obrine::pcell::mos::{Kind, Mos};
use obrine::tech::{self, RULES};
use obrine::topo::{Direction, Use};
use obrine::views;
use obrine::write::{self, atomic_write, mag::MagPort};

const USAGE: &str = "usage:
  obrine build [CELL ...] [--out DIR]     draw cells into DIR (default build)
  obrine describe CELL [--out DIR]        write DIR/cells/CELL.json
  obrine pcell mos DEVICE W L FINGERS [--out DIR]
                                          draw one device (W and L in um) into DIR/pcell/
  obrine sweep LIST [--out DIR]           draw the PCell sweep arrays of LIST into DIR/pcells/
  obrine rules                            print the rule table and the row template
  obrine cells                            list the cells";

struct Views {
    gds: Vec<u8>,
    mag: String,
    cdl: String,
    lef: String,
    json: String,
}

fn render(cell: &Cell) -> Result<Views, String> {
    let ports: Vec<MagPort> = cell
        .topology
        .ports
        .iter()
        .map(|p| MagPort {
            name: p.name.clone(),
            class: match p.usage {
                Use::Signal => "signal",
                Use::Power => "power",
                Use::Ground => "ground",
            },
            direction: match p.direction {
                Direction::Input => "input",
                Direction::Output => "output",
                Direction::Inout => "bidirectional",
            },
        })
        .collect();
    Ok(Views {
        gds: write::gds::to_bytes(&cell.layout)?,
        mag: write::mag::to_text(&cell.layout, &ports)?,
        cdl: views::cdl::write(&cell.topology),
        lef: views::lef::write(&cell.layout, &cell.topology)?,
        json: views::describe::write(cell),
    })
}

fn emit(out: &Path, name: &str, v: &Views) -> std::io::Result<()> {
    atomic_write(&out.join("gds").join(format!("{name}.gds")), &v.gds)?;
    atomic_write(&out.join("mag").join(format!("{name}.mag")), v.mag.as_bytes())?;
    atomic_write(&out.join("cdl").join(format!("{name}.cdl")), v.cdl.as_bytes())?;
    atomic_write(&out.join("lef").join(format!("{name}.lef")), v.lef.as_bytes())?;
    atomic_write(&out.join("cells").join(format!("{name}.json")), v.json.as_bytes())
}

fn parse_out(args: &mut Vec<String>) -> Result<PathBuf, String> {
    if let Some(i) = args.iter().position(|a| a == "--out") {
        if i + 1 >= args.len() {
            return Err("--out needs a folder".into());
        }
        let dir = args.remove(i + 1);
        args.remove(i);
        return Ok(PathBuf::from(dir));
    }
    Ok(PathBuf::from("build"))
}

fn run(mut args: Vec<String>) -> Result<(), String> {
    if args.is_empty() {
        return Err(USAGE.into());
    }
    let command = args.remove(0);
    match command.as_str() {
        "build" => {
            let out = parse_out(&mut args)?;
            let names: Vec<String> =
                if args.is_empty() { cells::names().iter().map(|s| s.to_string()).collect() } else { args };
            // every cell is drawn and checked before anything is written
            let mut rendered = Vec::new();
            for n in &names {
                let cell = cells::build(n).map_err(|e| e.to_string())?;
                let v = render(&cell).map_err(|e| format!("{n}: {e}"))?;
                rendered.push((n.clone(), v));
            }
            for (n, v) in &rendered {
                emit(&out, n, v).map_err(|e| format!("{n}: {e}"))?;
                println!("{n}: written to {}", out.display());
            }
            Ok(())
        }
        "describe" => {
            let out = parse_out(&mut args)?;
            let [name] = args.as_slice() else { return Err(USAGE.into()) };
            let cell = cells::build(name).map_err(|e| e.to_string())?;
            let path = out.join("cells").join(format!("{name}.json"));
            atomic_write(&path, views::describe::write(&cell).as_bytes()).map_err(|e| e.to_string())?;
            println!("{}", path.display());
            Ok(())
        }
        "rules" => {
            for r in RULES {
                println!("{}\t{}\t{}", r.name, r.value, r.about);
            }
            use tech::row::*;
            for (k, v) in [
                ("row.height", HEIGHT),
                ("row.site", SITE),
                ("row.rail_met1_half", RAIL_MET1_HALF),
                ("row.rail_li_half", RAIL_LI_HALF),
                ("row.rail_mcon_pitch", RAIL_MCON_PITCH),
                ("row.nwell_y0", NWELL_Y0),
                ("row.nwell_y1", NWELL_Y1),
                ("row.nwell_side", NWELL_SIDE),
                ("row.nsdm_y0", NSDM_Y0),
                ("row.nsdm_y1", NSDM_Y1),
                ("row.psdm_y0", PSDM_Y0),
                ("row.psdm_y1", PSDM_Y1),
                ("row.hvtp_y0", HVTP_Y0),
                ("row.hvtp_y1", HVTP_Y1),
                ("row.pin_x0", PIN_X0),
                ("row.pin_dx", PIN_DX),
                ("row.pin_y0", PIN_Y0),
                ("row.pin_dy", PIN_DY),
                ("row.ndiff_y0", NDIFF_Y0),
                ("row.pdiff_y1", PDIFF_Y1),
            ] {
                println!("{k}\t{v}\trow template");
            }
            for l in tech::LAYERS {
                println!("layer.{}\t{}/{}\tGDS layer", l.name, l.gds.0, l.gds.1);
            }
            Ok(())
        }
        "pcell" => {
            let out = parse_out(&mut args)?;
            let [kind, device, w, l, fingers] = args.as_slice() else { return Err(USAGE.into()) };
            if kind != "mos" {
                return Err(format!("unknown pcell {kind}"));
            }
            let kind = match device.as_str() {
                "nfet_01v8" | "special_nfet_01v8" => Kind::Nfet,
                "pfet_01v8_hvt" => Kind::PfetHvt,
                "pfet_01v8" => Kind::Pfet,
                _ => return Err(format!("unknown device {device}")),
            };
            let um = |name: &str, v: &str| -> Result<i64, String> {
                v.parse::<f64>().map(|f| (f * 1000.0).round() as i64).map_err(|_| format!("parameter {name}: not a number: {v}"))
            };
            let mut m = Mos::new(kind, um("W", w)?, um("L", l)?);
            m.fingers = fingers.parse().map_err(|_| format!("parameter fingers: not a count: {fingers}"))?;
            m.implants = true;
            let (drawn, model) = m.draw().map_err(|e| format!("mos: {e}"))?;
            let cell_name = format!("mos_{}_w{}_l{}_nf{}", device, w, l, fingers).replace('.', "p");
            let mut layout = drawn.layout;
            layout.name = cell_name.clone();
            let v = obrine::check::check(&layout).map_err(|e| format!("{cell_name}: {e}"))?;
            if !v.is_empty() {
                let lines: Vec<String> = v.iter().map(|v| v.to_string()).collect();
                return Err(format!("{cell_name}: {}", lines.join("; ")));
            }
            let bytes = write::gds::to_bytes(&layout)?;
            let path = out.join("pcell").join(format!("{cell_name}.gds"));
            atomic_write(&path, &bytes).map_err(|e| e.to_string())?;
            println!("{}: {} written to {}", cell_name, model.name(), path.display());
            Ok(())
        }
        "sweep" => {
            let out = parse_out(&mut args)?;
            let [list] = args.as_slice() else { return Err(USAGE.into()) };
            let text = std::fs::read_to_string(list).map_err(|e| format!("{list}: {e}"))?;
            let arrays = obrine::sweep::parse(&text).map_err(|e| format!("{list}: {e}"))?;
            // every array is drawn and checked before anything is written
            let mut rendered = Vec::new();
            for a in &arrays {
                let layout = obrine::sweep::layout(a)?;
                let gds = write::gds::to_bytes(&layout)?;
                let topo = obrine::sweep::topology(a);
                let cdl = views::cdl::write(&topo);
                let body = cdl.split_once('\n').map(|(_, b)| b).unwrap_or("");
                let cdl = format!("* generated by obrine sweep (src/sweep.rs) from the list {list}\n{body}");
                rendered.push((a.cell(), a.entries.len(), topo.devices.len(), gds, cdl));
            }
            for (cell, instances, devices, gds, cdl) in &rendered {
                let dir = out.join("pcells");
                atomic_write(&dir.join(format!("{cell}.gds")), gds).map_err(|e| format!("{cell}: {e}"))?;
                atomic_write(&dir.join(format!("{cell}.cdl")), cdl.as_bytes()).map_err(|e| format!("{cell}: {e}"))?;
                println!("{cell}: {instances} instances, {devices} devices, written to {}", dir.display());
            }
            Ok(())
        }
        "cells" => {
            for n in cells::names() {
                println!("{n}");
            }
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("obrine: {e}");
            ExitCode::from(2)
        }
    }
}
