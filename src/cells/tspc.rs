//! true single-phase clock flip-flops
//!
//! Stage 1 is a p-latch (X = !D while CLK is low), stage 2 precharges Y while CLK is low and
//! evaluates Y = !X while it is high, stage 3 is an n-latch (QB = !Y while CLK is high), and an
//! inverter drives Q. X, Y and QB are dynamic.

use super::{supply_ports, BuildError, Canvas, Cell, CellInfo, Ff, Storage};
use crate::geom::Rect;
use crate::pcell::mos::{End, Kind, Mos};
use crate::tech::{row, rule};
use crate::topo::{Device, Direction, Model, Topology, Use};

/// device widths in nm, L is poly.1a everywhere
struct Sizes {
    n: i64,
    p: i64,
    n_out: i64,
    p_out: i64,
}

const DRIVE_1: Sizes = Sizes { n: 420, p: 420, n_out: 550, p_out: 840 };

fn dev(name: &str, model: Model, d: &str, g: &str, s: &str, w: i64) -> Device {
    let b = if model.is_p() { "VPB" } else { "VNB" };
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

fn topology(cell: &str, z: &Sizes) -> Topology {
    use Model::{Nfet01v8 as N, PfetHvt01v8 as P};
    let mut t = Topology::new(cell);
    t.port("CLK", Direction::Input, Use::Signal);
    t.port("D", Direction::Input, Use::Signal);
    supply_ports(&mut t);
    t.port("Q", Direction::Output, Use::Signal);
    t.devices = vec![
        dev("MP1", P, "n1", "D", "VPWR", z.p),
        dev("MP2", P, "X", "CLK", "n1", z.p),
        dev("MN3", N, "X", "D", "VGND", z.n),
        dev("MP4", P, "Y", "CLK", "VPWR", z.p),
        dev("MN5", N, "Y", "X", "n2", z.n),
        dev("MN6", N, "n2", "CLK", "VGND", z.n),
        dev("MP7", P, "QB", "Y", "VPWR", z.p),
        dev("MN8", N, "QB", "CLK", "n3", z.n),
        dev("MN9", N, "n3", "Y", "VGND", z.n),
        dev("MP10", P, "Q", "QB", "VPWR", z.p_out),
        dev("MN11", N, "Q", "QB", "VGND", z.n_out),
    ];
    t
}

fn mos(kind: Kind, w: i64, left: End, right: End, extra: (i64, i64)) -> Mos {
    let mut m = Mos::new(kind, w, rule("poly.1a"));
    m.left = left;
    m.right = right;
    m.extra = extra;
    m
}

pub fn ob_tspcff_1() -> Result<Cell, BuildError> {
    let name = "ob_tspcff_1";
    let z = &DRIVE_1;
    let topo = topology(name, z);
    let mut cv = Canvas::new(name, 12);

    let l = rule("poly.1a");
    let licon = rule("licon.1");
    let li_space = rule("li.3");
    let poly_space = rule("poly.2");
    let (e, ea) = (rule("licon.8"), rule("licon.8a"));
    // contact centre from gate centre, and the extra drain length that clears a pad offset to the left
    let ct = l / 2 + rule("licon.11") + licon / 2;
    let clear = li_space - e - rule("licon.11");
    let end = rule("licon.11") + licon + rule("licon.5a");
    let edge_diff = l / 2 + end;
    // licon of a pad offset to the left of its gate, whose poly ends flush with the gate's right edge
    let off_left = |g: i64| (g + l / 2 - e - licon, g + l / 2 - e);

    // poly contact rows: high under the pfets, mid below it by a poly space between pads
    let high = (row::PDIFF_Y1 - z.p - rule("licon.9+psd.5a") - licon, row::PDIFF_Y1 - z.p - rule("licon.9+psd.5a"));
    let mid = (high.0 - ea - poly_space - e - licon, high.0 - ea - poly_space - e);

    // columns
    let a1 = rule("npc.2") + rule("licon.9") + licon + e - l / 2;
    let a2 = a1 + poly_space + licon + 2 * e;
    let b1 = a2 + ct + clear + licon / 2 + li_space + (licon + e - l / 2);
    let b2 = b1 + l / 2 + poly_space + (licon + e - l / 2) + ea;
    let c1 = b2 + ct + clear + licon / 2 + rule("licon.5a") + rule("difftap.3") + edge_diff;
    let c2 = c1 + ct + clear + licon / 2 + li_space + licon / 2;
    let e1 = c2 + ct + licon / 2 + rule("licon.5a") + rule("difftap.3") + edge_diff;
    let right = e1 + ct + clear + licon / 2 + rule("licon.5a") + rule("difftap.3") / 2;
    if right > cv.width {
        return Err(BuildError::Drawing { cell: name.into(), message: format!("needs {right} nm, has {}", cv.width) });
    }

    let nb = row::NDIFF_Y0;
    let pt = row::PDIFF_Y1;
    let (nk, pk) = (Kind::Nfet, Kind::PfetHvt);
    let shared = rule("poly.2") / 2;
    let half_gap = |pitch: i64| (pitch - l - 2 * shared) / 2;

    // stage 1: X = !D while CLK is low
    let mn3 = mos(nk, z.n, End::Contact, End::Contact, (0, clear));
    let g = cv.mos("MN3", &mn3, a1 - edge_diff, nb, &["VGND", "X"])?;
    let mn3_g = g[0];
    let h = half_gap(a2 - a1);
    let mp1 = mos(pk, z.p, End::Contact, End::Shared, (0, h));
    let g = cv.mos("MP1", &mp1, a1 - edge_diff, pt - z.p, &["VPWR"])?;
    let mp1_g = g[0];
    let mp2 = mos(pk, z.p, End::Shared, End::Contact, (h, clear));
    let g = cv.mos("MP2", &mp2, a1 - edge_diff + mp1.length(), pt - z.p, &["", "X"])?;
    let mp2_g = g[0];

    // stage 2: Y precharged while CLK is low, Y = !X while it is high
    let h = half_gap(b2 - b1);
    let mn6 = mos(nk, z.n, End::Contact, End::Shared, (0, h));
    let g = cv.mos("MN6", &mn6, b1 - edge_diff, nb, &["VGND"])?;
    let mn6_g = g[0];
    let mn5 = mos(nk, z.n, End::Shared, End::Contact, (h, clear));
    let g = cv.mos("MN5", &mn5, b1 - edge_diff + mn6.length(), nb, &["", "Y"])?;
    let mn5_g = g[0];
    let mp4 = mos(pk, z.p, End::Contact, End::Contact, (0, clear));
    let g = cv.mos("MP4", &mp4, b2 - edge_diff, pt - z.p, &["VPWR", "Y"])?;
    let mp4_g = g[0];

    // stage 3: QB = !Y while CLK is high
    let h = half_gap(c2 - c1);
    let mn9 = mos(nk, z.n, End::Contact, End::Shared, (0, h));
    let g = cv.mos("MN9", &mn9, c1 - edge_diff, nb, &["VGND"])?;
    let mn9_g = g[0];
    let mn8 = mos(nk, z.n, End::Shared, End::Contact, (h, 0));
    let g = cv.mos("MN8", &mn8, c1 - edge_diff + mn9.length(), nb, &["", "QB"])?;
    let mn8_g = g[0];
    let mp7 = mos(pk, z.p, End::Contact, End::Contact, (0, clear));
    let g = cv.mos("MP7", &mp7, c1 - edge_diff, pt - z.p, &["VPWR", "QB"])?;
    let mp7_g = g[0];

    // output inverter
    let mn11 = mos(nk, z.n_out, End::Contact, End::Contact, (0, clear));
    let g = cv.mos("MN11", &mn11, e1 - edge_diff, nb, &["VGND", "Q"])?;
    let mn11_g = g[0];
    let mp10 = mos(pk, z.p_out, End::Contact, End::Contact, (0, clear));
    let g = cv.mos("MP10", &mp10, e1 - edge_diff, pt - z.p_out, &["VPWR", "Q"])?;
    let mp10_g = g[0];

    // gates joined across the channel, and the N-only and P-only gates run to their pads
    let span = |n: Rect, p: Rect| Rect::new(n.x0, n.y1, n.x1, p.y0);
    let up_to = |n: Rect, y: i64| Rect::new(n.x0, n.y1, n.x1, y);
    let down_to = |p: Rect, y: i64| Rect::new(p.x0, y, p.x1, p.y0);
    cv.poly(span(mn3_g, mp1_g));
    cv.poly(span(mn9_g, mp7_g));
    cv.poly(span(mn11_g, mp10_g));
    cv.poly(up_to(mn6_g, high.1));
    cv.poly(up_to(mn5_g, mid.1));
    cv.poly(up_to(mn8_g, high.1));
    cv.poly(down_to(mp2_g, high.0));
    cv.poly(down_to(mp4_g, high.0));

    // poly contacts
    let at = |x: (i64, i64), y: (i64, i64)| Rect::new(x.0, y.0, x.1, y.1);
    let d_lic = at(off_left(a1), mid);
    cv.poly_contact("D", d_lic, true, false);
    let x_lic = at(off_left(b2), mid);
    cv.poly_contact("X", x_lic, true, false);
    let y_lic = at(off_left(c1), mid);
    cv.poly_contact("Y", y_lic, true, false);
    let qb_lic = at(off_left(e1), mid);
    cv.poly_contact("QB", qb_lic, true, false);
    let clk_a2 = at(off_left(a2), high);
    cv.poly_contact("CLK", clk_a2, false, false);
    let clk_b1 = at(off_left(b1), high);
    cv.poly_contact("CLK", clk_b1, false, false);
    let clk_b3 = at(off_left(b2), high);
    cv.poly_contact("CLK", clk_b3, false, false);
    let clk_c2 = at((c2 - licon / 2, c2 + licon / 2), high);
    cv.poly_contact("CLK", clk_c2, false, false);

    // li1: drains up or down to the tracks, and the tracks to the next stage's pad
    let track = |x0: i64, x1: i64| Rect::new(x0, mid.0, x1, mid.1);
    let column = |cx: i64, y0: i64, y1: i64| Rect::new(cx - licon / 2, y0, cx + licon / 2, y1);
    let n_li = nb + (z.n - licon) / 2 - rule("li.5");
    let p_li = pt - z.p + (z.p - licon) / 2 + licon + rule("li.5");

    let nx = a1 + ct + clear;
    let px = a2 + ct + clear;
    cv.li("X", column(nx, n_li, mid.1));
    cv.li("X", column(px, mid.0, p_li));
    cv.li("X", track(nx - licon / 2, x_lic.x1));

    let yx = b2 + ct + clear;
    cv.li("Y", column(yx, n_li, p_li));
    cv.li("Y", track(yx - licon / 2, y_lic.x1));

    let qp = c1 + ct + clear;
    let qn = c2 + ct;
    cv.li("QB", column(qp, mid.0, p_li));
    cv.li("QB", column(qn, n_li, mid.1));
    cv.li("QB", track(qp - licon / 2, qb_lic.x1));

    let qx = e1 + ct + clear;
    let q_col = column(qx, n_li, p_li);
    cv.li("Q", q_col);

    // supply contacts to the rails
    for (net, x, y0, y1) in [
        ("VGND", a1 - ct, 0, n_li + licon),
        ("VGND", b1 - ct, 0, n_li + licon),
        ("VGND", c1 - ct, 0, n_li + licon),
        ("VGND", e1 - ct, 0, n_li + licon),
        ("VPWR", a1 - ct, p_li - licon, row::HEIGHT),
        ("VPWR", b2 - ct, p_li - licon, row::HEIGHT),
        ("VPWR", c1 - ct, p_li - licon, row::HEIGHT),
        ("VPWR", e1 - ct, pt - z.p_out, row::HEIGHT),
    ] {
        cv.li(net, column(x, y0, y1));
    }

    // CLK: li stubs with mcon, joined on met1
    let cut = |x0: i64| Rect::new(x0, high.0, x0 + licon, high.1);
    let a2_cut = cut(clk_a2.x0 - licon);
    cv.li("CLK", Rect::new(a2_cut.x0, high.0, clk_a2.x1, high.1));
    cv.mcon("CLK", a2_cut);
    cv.li("CLK", Rect::new(clk_b1.x0, high.0, clk_b3.x1, high.1));
    let b_cut = cut((clk_b1.x1 + clk_b3.x0 - licon) / 2 / 5 * 5);
    cv.mcon("CLK", b_cut);
    let c2_cut = cut(clk_c2.x1);
    cv.li("CLK", Rect::new(clk_c2.x0, high.0, c2_cut.x1, high.1));
    cv.mcon("CLK", c2_cut);
    let m1_pad = |r: Rect| r.grow_xy(rule("m1.5"), rule("m1.4"));
    cv.met1("CLK", m1_pad(a2_cut).union(&m1_pad(c2_cut)));

    // pins
    let d_pad = Rect::new(d_lic.x0, d_lic.y0 - rule("li.5"), d_lic.x1, d_lic.y1 + rule("li.5"));
    cv.reach_grid("D", d_pad, false);
    let q_mid = Rect::new(q_col.x0, mid.0, q_col.x1, mid.1);
    cv.reach_grid("Q", q_mid, true);
    let b3_pad = Rect::new(clk_b3.x0, clk_b3.y0 - rule("li.5"), clk_b3.x1, clk_b3.y1 + rule("li.5"));
    cv.reach_grid("CLK", b3_pad, true);

    cv.frame();
    cv.npc()?;
    for p in ["CLK", "D", "Q"] {
        cv.pin(p)?;
    }

    let info = CellInfo {
        family: "tspc",
        clock: Some("CLK".into()),
        reset: None,
        ff: Some(Ff {
            state: "IQ".into(),
            state_n: "IQ_N".into(),
            clocked_on: "CLK".into(),
            next_state: "D".into(),
            clear: None,
        }),
        functions: vec![("Q".into(), "IQ".into())],
        storage: vec![
            Storage { net: "X".into(), kind: "dynamic" },
            Storage { net: "Y".into(), kind: "dynamic" },
            Storage { net: "QB".into(), kind: "dynamic" },
        ],
    };
    super::same_devices(name, &topo, &cv.drawn)?;
    Ok(Cell { topology: topo, layout: cv.layout, info })
}
