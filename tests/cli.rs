use std::path::PathBuf;
use std::process::{Command, Output};

fn obrine(args: &[&str], out: &PathBuf) -> Output {
    Command::new(env!("CARGO_BIN_EXE_obrine"))
        .args(args)
        .arg("--out")
        .arg(out)
        .output()
        .expect("obrine runs")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("obrine-cli-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn files_under(dir: &PathBuf) -> usize {
    if !dir.exists() {
        return 0;
    }
    let mut n = 0;
    let mut stack = vec![dir.clone()];
    while let Some(d) = stack.pop() {
        for e in std::fs::read_dir(d).unwrap() {
            let p = e.unwrap().path();
            if p.is_dir() {
                stack.push(p);
            } else {
                n += 1;
            }
        }
    }
    n
}

fn refused(args: &[&str], says: &str) {
    let out = scratch(&args.join("_").replace(['.', '/'], "_"));
    let r = obrine(args, &out);
    let err = String::from_utf8_lossy(&r.stderr);
    assert_eq!(r.status.code(), Some(2), "{args:?}: {err}");
    assert!(err.contains(says), "{args:?} should name {says}: {err}");
    assert_eq!(files_under(&out), 0, "{args:?} wrote files");
}

#[test]
fn unknown_cell_is_refused() {
    refused(&["build", "nokit"], "nokit");
}

#[test]
fn unknown_cell_among_known_ones_writes_nothing() {
    refused(&["build", "ob_tspcff_1", "nokit"], "nokit");
}

#[test]
fn width_under_minimum_is_refused() {
    refused(&["pcell", "mos", "nfet_01v8", "0.355", "0.15", "1"], "parameter W");
    refused(&["pcell", "mos", "pfet_01v8_hvt", "0.415", "0.15", "1"], "parameter W");
}

#[test]
fn zero_fingers_is_refused() {
    refused(&["pcell", "mos", "nfet_01v8", "0.42", "0.15", "0"], "parameter fingers");
}

#[test]
fn a_legal_device_is_written() {
    let out = scratch("legal");
    let r = obrine(&["pcell", "mos", "special_nfet_01v8", "0.36", "0.15", "2"], &out);
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    assert!(String::from_utf8_lossy(&r.stdout).contains("sky130_fd_pr__special_nfet_01v8"));
    assert_eq!(files_under(&out), 1);
}

#[test]
fn the_library_builds_every_view() {
    let out = scratch("library");
    let r = obrine(&["build"], &out);
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    for view in ["gds/ob_tspcff_1.gds", "mag/ob_tspcff_1.mag", "cdl/ob_tspcff_1.cdl", "lef/ob_tspcff_1.lef", "cells/ob_tspcff_1.json"] {
        assert!(out.join(view).exists(), "{view} missing");
    }
}

#[test]
fn gds_is_byte_stable() {
    let (a, b) = (scratch("stable_a"), scratch("stable_b"));
    assert!(obrine(&["build"], &a).status.success());
    assert!(obrine(&["build"], &b).status.success());
    let ga = std::fs::read(a.join("gds/ob_tspcff_1.gds")).unwrap();
    let gb = std::fs::read(b.join("gds/ob_tspcff_1.gds")).unwrap();
    assert_eq!(ga, gb);
}

fn list(name: &str, text: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("obrine-list-{}-{}.txt", name, std::process::id()));
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn the_sweep_writes_an_array_and_a_schematic_for_each_array_of_the_list() {
    let out = scratch("sweep");
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/pcell_sweep.txt");
    let r = obrine(&["sweep", path], &out);
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let text = std::fs::read_to_string(path).unwrap();
    let arrays: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix("array ")).collect();
    assert_eq!(arrays.len(), 9);
    for a in arrays {
        for ext in ["gds", "cdl"] {
            assert!(out.join(format!("pcells/pcells_{a}.{ext}")).exists(), "pcells_{a}.{ext} missing");
        }
    }
}

#[test]
fn a_garbled_sweep_list_is_refused_with_its_line() {
    let path = list("garbled", "array nfet_01v8\nmos 0.42 0.15 1 top\nmos 0.42 0.15 one top\n");
    refused(&["sweep", path.to_str().unwrap()], "line 3");
    let path = list("short", "array via_tap_ring\nmos 0.42 0.15 1 top\ntap p 0.41 1\n");
    refused(&["sweep", path.to_str().unwrap()], "parameter length");
    refused(&["sweep", "/nonexistent/nokit.txt"], "nokit.txt");
}
