//! true single-phase clock flip-flops
//!
//! Stage 1 is a p-latch (X = !D while CLK is low). Stage 2 precharges Y while CLK is low only through
//! MP12 (gate X) or MP13 (gate QB) in series with MP4, so Y charges when D or Q is 1, and evaluates
//! Y = !X while CLK is high. Stage 3 is an n-latch (QB = !Y while CLK is high), and an inverter drives Q.
//! X, Y and QB are dynamic.

use super::{dev, dff_info, supply_ports, BuildError, Canvas, Cell};
use crate::geom::Rect;
use crate::pcell::mos::{End, Kind, Mos};
use crate::tech::{row, rule};
use crate::topo::{Direction, Model, Topology, Use};

/// device widths in nm, L is poly.1a everywhere
struct Sizes {
    n: i64,
    p: i64,
    n_out: i64,
    p_out: i64,
}

const DRIVE_1: Sizes = Sizes { n: 360, p: 420, n_out: 550, p_out: 840 };

/// with reset, RESET_B low pulls X and QB high and cuts the pull-downs of stages 1 and 3
fn topology(cell: &str, z: &Sizes, reset: bool) -> Topology {
    use Model::{Nfet01v8 as N, PfetHvt01v8 as P};
    let mut t = Topology::new(cell);
    t.port("CLK", Direction::Input, Use::Signal);
    t.port("D", Direction::Input, Use::Signal);
    if reset {
        t.port("RESET_B", Direction::Input, Use::Signal);
    }
    supply_ports(&mut t);
    t.port("Q", Direction::Output, Use::Signal);
    let (n4, n5) = if reset { ("n4", "n5") } else { ("VGND", "VGND") };
    t.devices = vec![
        dev("MP1", P, "n1", "D", "VPWR", z.p),
        dev("MP2", P, "X", "CLK", "n1", z.p),
        dev("MN3", N, "X", "D", n4, z.n),
        dev("MP4", P, "Y", "CLK", "p1", z.p),
        dev("MN5", N, "Y", "X", "n2", z.n),
        dev("MN6", N, "n2", "CLK", "VGND", z.n),
        dev("MP7", P, "QB", "Y", "VPWR", z.p),
        dev("MN8", N, "QB", "CLK", "n3", z.n),
        dev("MN9", N, "n3", "Y", n5, z.n),
        dev("MP10", P, "Q", "QB", "VPWR", z.p_out),
        dev("MN11", N, "Q", "QB", "VGND", z.n_out),
        dev("MP12", P, "p1", "X", "VPWR", z.p),
        dev("MP13", P, "p1", "QB", "VPWR", z.p),
    ];
    if reset {
        t.devices.extend([
            dev("MP14", P, "X", "RESET_B", "VPWR", z.p),
            dev("MN15", N, "n4", "RESET_B", "VGND", z.n),
            dev("MP16", P, "QB", "RESET_B", "VPWR", z.p),
            dev("MN17", N, "n5", "RESET_B", "VGND", z.n),
        ]);
    }
    t
}

/// gate pitches: across an uncontacted shared diffusion, across a shared contact, and between two
/// strips that each end in a contact; end is a contacted end's diffusion past its gate, ct a contact's
/// centre from its gate's centre
struct Pitch {
    end: i64,
    shared: i64,
    contacted: i64,
    apart: i64,
    ct: i64,
}

fn pitch() -> Pitch {
    let (l, licon) = (rule("poly.1a"), rule("licon.1"));
    let end = rule("licon.11") + licon + rule("licon.5a");
    Pitch {
        end,
        shared: l + rule("poly.2"),
        contacted: l + 2 * rule("licon.11") + licon,
        apart: l + 2 * end + rule("difftap.3"),
        ct: l / 2 + rule("licon.11") + licon / 2,
    }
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
    let topo = topology(name, z, false);
    let mut cv = Canvas::new(name, 12);

    let l = rule("poly.1a");
    let licon = rule("licon.1");
    let li_space = rule("li.3");
    let (e, ea) = (rule("licon.8"), rule("licon.8a"));
    let li_pad = rule("li.5");
    let m1_space = rule("m1.2");

    let Pitch { end, shared, contacted, apart, ct } = pitch();

    // gate columns: D, CLK (MP2), X, CLK (MP4, MN6), CLK (MN8), Y, QB (MP13), QB
    let span = 3 * apart + 2 * contacted + 2 * shared;
    let c1 = (cv.width - span) / 2 / 5 * 5;
    let (c2, c3) = (c1 + shared, c1 + shared + apart);
    let (c4, c5) = (c3 + contacted, c3 + contacted + apart);
    let (c6, c6q) = (c5 + shared, c5 + shared + contacted);
    let c7 = c6q + apart;
    if c1 - l / 2 - end < rule("difftap.3") / 2 {
        let need = span + 2 * (l / 2 + end) + rule("difftap.3");
        return Err(BuildError::Drawing { cell: name.into(), message: format!("needs {need} nm, has {}", cv.width) });
    }

    // narrow nfets keep the top edge of a difftap.2 device, which keeps their contacts clear of the rail
    let nb = row::NDIFF_Y0 + rule("difftap.2") - z.n;
    let pt = row::PDIFF_Y1;
    let (nk, pk) = (Kind::Nfet, Kind::PfetHvt);
    let x0 = |c: i64, m: &Mos| c - l / 2 - m.first_gate();

    // p row: VPWR | MP1 | n1 | MP2 | X,  VPWR | MP12 | p1 | MP4 | Y,  QB | MP7 | VPWR | MP13 | p1,  VPWR | MP10 | Q
    let mp1 = mos(pk, z.p, End::Contact, End::Shared, (0, 0));
    let mp1_g = cv.mos("MP1", &mp1, x0(c1, &mp1), pt - z.p, &["VPWR"])?[0];
    let mp2 = mos(pk, z.p, End::Shared, End::Contact, (0, 0));
    let mp2_g = cv.mos("MP2", &mp2, x0(c2, &mp2), pt - z.p, &["", "X"])?[0];
    let mp12 = mos(pk, z.p, End::Contact, End::SharedContact, (0, 0));
    let mp12_g = cv.mos("MP12", &mp12, x0(c3, &mp12), pt - z.p, &["VPWR", "p1"])?[0];
    let mp4 = mos(pk, z.p, End::SharedContact, End::Contact, (0, 0));
    let mp4_g = cv.mos("MP4", &mp4, x0(c4, &mp4), pt - z.p, &["", "Y"])?[0];
    let mp7 = mos(pk, z.p, End::Contact, End::SharedContact, (0, 0));
    let mp7_g = cv.mos("MP7", &mp7, x0(c6, &mp7), pt - z.p, &["QB", "VPWR"])?[0];
    let mp13 = mos(pk, z.p, End::SharedContact, End::Contact, (0, 0));
    let mp13_g = cv.mos("MP13", &mp13, x0(c6q, &mp13), pt - z.p, &["", "p1"])?[0];
    let mp10 = mos(pk, z.p_out, End::Contact, End::Contact, (0, 0));
    let mp10_g = cv.mos("MP10", &mp10, x0(c7, &mp10), pt - z.p_out, &["VPWR", "Q"])?[0];

    // n row: X | MN3 | VGND,  Y | MN5 | n2 | MN6 | VGND,  QB | MN8 | n3 | MN9 | VGND,  VGND | MN11 | Q;
    // n2 is drawn longer, so MN6 stands under MP4 across the p1 contact above
    let stretch = (contacted - shared) / 2;
    let mn3 = mos(nk, z.n, End::Contact, End::Contact, (0, 0));
    let mn3_g = cv.mos("MN3", &mn3, x0(c1, &mn3), nb, &["X", "VGND"])?[0];
    let mn5 = mos(nk, z.n, End::Contact, End::Shared, (0, stretch));
    let mn5_g = cv.mos("MN5", &mn5, x0(c3, &mn5), nb, &["Y"])?[0];
    let mn6 = mos(nk, z.n, End::Shared, End::Contact, (stretch, 0));
    let mn6_g = cv.mos("MN6", &mn6, x0(c4, &mn6), nb, &["", "VGND"])?[0];
    let mn8 = mos(nk, z.n, End::Contact, End::Shared, (0, 0));
    let mn8_g = cv.mos("MN8", &mn8, x0(c5, &mn8), nb, &["QB"])?[0];
    let mn9 = mos(nk, z.n, End::Shared, End::Contact, (0, 0));
    let mn9_g = cv.mos("MN9", &mn9, x0(c6, &mn9), nb, &["", "VGND"])?[0];
    let mn11 = mos(nk, z.n_out, End::Contact, End::Contact, (0, 0));
    let mn11_g = cv.mos("MN11", &mn11, x0(c7, &mn11), row::NDIFF_Y0, &["VGND", "Q"])?[0];

    // gates joined across the channel
    let across = |n: Rect, p: Rect| Rect::new(n.x0, n.y1, n.x1, p.y0);
    for (n, p) in [(mn3_g, mp1_g), (mn5_g, mp12_g), (mn6_g, mp4_g), (mn9_g, mp7_g), (mn11_g, mp10_g)] {
        cv.poly(across(n, p));
    }

    // contact rows: l1 under the pfets by the p+ clearance, l2 and l3 each a li space lower
    let l1 = (pt - z.p - rule("licon.9+psd.5a") - licon, pt - z.p - rule("licon.9+psd.5a"));
    let l2 = (l1.0 - li_space - licon, l1.0 - li_space);
    let l3 = (l2.0 - li_space - licon, l2.0 - li_space);
    let cut = |cx: i64, row: (i64, i64)| Rect::new(cx - licon / 2, row.0, cx - licon / 2 + licon, row.1);
    let column = |cx: i64, y0: i64, y1: i64| Rect::new(cx - licon / 2, y0, cx - licon / 2 + licon, y1);
    let n_li = (nb + (z.n - licon) / 2 - li_pad, nb + (z.n + licon) / 2 + li_pad);
    let p_li = (pt - (z.p + licon) / 2 - li_pad, pt - (z.p - licon) / 2 + li_pad);

    // D: pad left of its gate, so its poly keeps poly.2 from MP2's gate
    let d_x1 = c2 - l / 2 - rule("poly.2") - e;
    let d_lic = Rect::new(d_x1 - licon, l1.0, d_x1, l1.1);
    cv.poly_contact("D", d_lic, false, true);
    // a pin mark is ten grid steps square
    let mark = 5 * rule("x.1b");
    let d_li = Rect::new(row::PIN_X0 - mark, d_lic.y0, d_lic.x1, d_lic.y1 + ea);
    cv.li("D", d_li);

    // X: drains up and down to l2, then along l2 to its pad
    let x_lic = cut(c3, l2);
    cv.poly_contact("X", x_lic, false, true);
    cv.li("X", column(c1 - ct, n_li.0, l2.1));
    cv.li("X", column(c2 + ct, l2.0, p_li.1));
    cv.li("X", Rect::new(c1 - ct - licon / 2, l2.0, x_lic.x0, l2.1));

    // Y: drains to l3, then along l3 to its pad, pulled right of MN9's gate clear of MN8's
    let y_shift = licon / 2 + e - l / 2;
    let y_lic = cut(c6 + y_shift, l3);
    cv.poly_contact("Y", y_lic, false, true);
    cv.li("Y", column(c3 - ct, n_li.0, l3.1));
    cv.li("Y", column(c4 + ct, l3.0, p_li.1));
    cv.li("Y", Rect::new(c3 - ct - licon / 2, l3.0, y_lic.x0 - li_pad, l3.1));

    // QB: the p drain down to l1, along l1 through MP13's pad, down to l3 and along to MP10's pad;
    // the n drain joins on met1
    let q13_lic = cut(c6q, l1);
    cv.poly(Rect::new(mp13_g.x0, q13_lic.y0, mp13_g.x1, mp13_g.y0));
    cv.poly_contact("QB", q13_lic, false, true);
    let drop = c7 - ct - licon - li_space;
    let q10_x1 = c7 + ct - licon / 2 - li_space;
    let q10_lic = Rect::new(q10_x1 - licon, l3.0, q10_x1, l3.1);
    cv.poly_contact("QB", q10_lic, false, false);
    cv.poly(Rect::new(q10_lic.x0 - e, q10_lic.y0 - ea, mn11_g.x1, q10_lic.y1 + ea));
    cv.li("QB", column(c6 - ct, l1.0, p_li.1));
    cv.li("QB", Rect::new(c6 - ct - licon / 2, l1.0, drop + licon / 2, l1.1));
    cv.li("QB", column(drop, l3.0, l1.1));
    cv.li("QB", Rect::new(drop - licon / 2, l3.0, q10_lic.x1, l3.1));
    let qb_y0 = row::RAIL_MET1_HALF + m1_space + rule("m1.4");
    let qb_n = column(c5 - ct, qb_y0, qb_y0 + licon);
    cv.mcon("QB", qb_n);
    let qb_p = cut(c6 - ct, l1);
    cv.mcon("QB", qb_p);
    let up = Rect::new(qb_p.x0 - rule("m1.4"), qb_n.y0 - rule("m1.4"), qb_p.x1 + rule("m1.4"), qb_p.y1 + rule("m1.4"));
    cv.met1("QB", up);
    cv.met1("QB", Rect::new(qb_n.x0 - rule("m1.5"), qb_n.y0 - rule("m1.4"), up.x1, qb_n.y1 + rule("m1.4")));

    // CLK: MP2's gate down to a pad at l3, kept right of the gate clear of MP1's; MP4, MN6 and MN8 on a
    // bridge at l2 with its pad right of MP4's drain; the two pads joined on met1
    let c2_lic = Rect::new(mp2_g.x0 + e, l3.0, mp2_g.x0 + e + licon, l3.1);
    cv.poly(Rect::new(mp2_g.x0, c2_lic.y0, mp2_g.x1, mp2_g.y0));
    cv.poly_contact("CLK", c2_lic, false, true);
    let bridge = Rect::new(mn6_g.x0, l2.0 - e, mn8_g.x1, l2.1 + e);
    cv.poly(bridge);
    cv.poly(Rect::new(mn8_g.x0, mn8_g.y1, mn8_g.x1, bridge.y1));
    let clk_lic = cut(c4 + ct + licon / 2 + li_space + li_pad + licon / 2, l2);
    cv.poly_contact("CLK", clk_lic, true, true);
    let clk_pin = Rect::new(clk_lic.x0 - li_pad, l2.0, clk_lic.x1 + li_pad, row::PIN_Y0 + 4 * row::PIN_DY + mark);
    cv.li("CLK", clk_pin);
    cv.mcon("CLK", c2_lic);
    cv.mcon("CLK", clk_lic);
    let m1 = |r: Rect| r.grow_xy(rule("m1.5"), rule("m1.4"));
    let m1w = rule("m1.1");
    // the met1 runs at l1, clear of the X and Y tracks below
    let track = Rect::new(c2_lic.cx() - m1w / 2, l1.0 + (licon - m1w) / 2, clk_lic.cx() + m1w / 2, l1.0 + (licon - m1w) / 2 + m1w);
    cv.met1("CLK", track);
    cv.met1("CLK", Rect::new(track.x0, m1(c2_lic).y0, track.x0 + m1w, track.y1));
    cv.met1("CLK", Rect::new(track.x1 - m1w, m1(clk_lic).y0, track.x1, track.y1));

    // p1: the two contacts joined on met1 under the VPWR rail
    let p1_top = row::HEIGHT - row::RAIL_MET1_HALF - m1_space - rule("m1.4");
    let p1_a = Rect::new(c3 + ct - licon / 2, p1_top - licon, c3 + ct + licon / 2, p1_top);
    let p1_b = Rect::new(c6q + ct - licon / 2, p1_top - licon, c6q + ct + licon / 2, p1_top);
    cv.mcon("p1", p1_a);
    cv.mcon("p1", p1_b);
    cv.met1("p1", Rect::new(m1(p1_a).x0, m1(p1_a).y0, m1(p1_b).x1, m1(p1_b).y1));

    // Q: both drains on one column, widened to a pin-grid column
    let q_col = column(c7 + ct, row::NDIFF_Y0 + (z.n_out - licon) / 2 - li_pad, pt - z.p_out / 2 + licon + rule("licon.2") / 2 + li_pad);
    cv.li("Q", q_col);
    let q_y = row::PIN_Y0 + 3 * row::PIN_DY;
    cv.reach_grid("Q", column(c7 + ct, q_y - licon / 2, q_y + licon / 2), true);

    // supply contacts to the rails
    for x in [c1 + ct, c4 + ct, c6 + ct, c7 - ct] {
        cv.li("VGND", column(x, 0, n_li.1));
    }
    for x in [c1 - ct, c3 - ct, c6 + ct] {
        cv.li("VPWR", column(x, p_li.0, row::HEIGHT));
    }
    cv.li("VPWR", column(c7 - ct, pt - z.p_out, row::HEIGHT));

    cv.finish(&["CLK", "D", "Q"])?;

    let info = dff_info("tspc", None, &[("X", "dynamic"), ("Y", "dynamic"), ("QB", "dynamic")]);
    super::same_devices(name, &topo, &cv.drawn)?;
    Ok(Cell { topology: topo, layout: cv.layout, info })
}

pub fn ob_tspcffrn_1() -> Result<Cell, BuildError> {
    let name = "ob_tspcffrn_1";
    let z = &DRIVE_1;
    let topo = topology(name, z, true);
    let mut cv = Canvas::new(name, 13);

    let l = rule("poly.1a");
    let licon = rule("licon.1");
    let li_space = rule("li.3");
    let (e, ea) = (rule("licon.8"), rule("licon.8a"));
    let li_pad = rule("li.5");
    let poly_space = rule("poly.2");
    let m1_space = rule("m1.2");
    let m1w = rule("m1.1");

    let Pitch { end, shared, contacted, apart, ct } = pitch();

    // gate columns: D, CLK (MP2), RESET_B, X, CLK (MP4, MN6), RESET_B, Y, CLK (MN8), QB (MP13), QB;
    // MP2's pad sits between the D and RESET_B gates, which stretches n1
    let pad = licon + 2 * e;
    let n1 = l + 2 * poly_space + pad - contacted - shared;
    let span = shared + n1 + 4 * contacted + 3 * apart;
    let c1 = (cv.width - span) / 2 / 5 * 5;
    let c2 = c1 + shared + n1;
    let c3 = c2 + contacted;
    let (c4, c5) = (c3 + apart, c3 + apart + contacted);
    let (c6, c7) = (c5 + apart, c5 + apart + contacted);
    let (c8, c8q) = (c7 + shared, c7 + contacted);
    let c9 = c8q + apart;
    if c1 - l / 2 - end < rule("difftap.3") / 2 {
        let need = span + 2 * (l / 2 + end) + rule("difftap.3");
        return Err(BuildError::Drawing { cell: name.into(), message: format!("needs {need} nm, has {}", cv.width) });
    }

    let nb = row::NDIFF_Y0 + rule("difftap.2") - z.n;
    let pt = row::PDIFF_Y1;
    let (nk, pk) = (Kind::Nfet, Kind::PfetHvt);
    let x0 = |c: i64, m: &Mos| c - l / 2 - m.first_gate();

    // p row: VPWR | MP1 | n1 | MP2 | X | MP14 | VPWR,  VPWR | MP12 | p1 | MP4 | Y,
    // VPWR | MP16 | QB | MP7 | VPWR | MP13 | p1,  VPWR | MP10 | Q
    let mp1 = mos(pk, z.p, End::Contact, End::Shared, (0, n1 / 2));
    let mp1_g = cv.mos("MP1", &mp1, x0(c1, &mp1), pt - z.p, &["VPWR"])?[0];
    let mp2 = mos(pk, z.p, End::Shared, End::SharedContact, (n1 - n1 / 2, 0));
    let mp2_g = cv.mos("MP2", &mp2, x0(c2, &mp2), pt - z.p, &["", "X"])?[0];
    let mp14 = mos(pk, z.p, End::SharedContact, End::Contact, (0, 0));
    let mp14_g = cv.mos("MP14", &mp14, x0(c3, &mp14), pt - z.p, &["", "VPWR"])?[0];
    let mp12 = mos(pk, z.p, End::Contact, End::SharedContact, (0, 0));
    let mp12_g = cv.mos("MP12", &mp12, x0(c4, &mp12), pt - z.p, &["VPWR", "p1"])?[0];
    let mp4 = mos(pk, z.p, End::SharedContact, End::Contact, (0, 0));
    let mp4_g = cv.mos("MP4", &mp4, x0(c5, &mp4), pt - z.p, &["", "Y"])?[0];
    let mp16 = mos(pk, z.p, End::Contact, End::SharedContact, (0, 0));
    let mp16_g = cv.mos("MP16", &mp16, x0(c6, &mp16), pt - z.p, &["VPWR", "QB"])?[0];
    let mp7 = mos(pk, z.p, End::SharedContact, End::SharedContact, (0, 0));
    let mp7_g = cv.mos("MP7", &mp7, x0(c7, &mp7), pt - z.p, &["", "VPWR"])?[0];
    let mp13 = mos(pk, z.p, End::SharedContact, End::Contact, (0, 0));
    let mp13_g = cv.mos("MP13", &mp13, x0(c8q, &mp13), pt - z.p, &["", "p1"])?[0];
    let mp10 = mos(pk, z.p_out, End::Contact, End::Contact, (0, 0));
    let mp10_g = cv.mos("MP10", &mp10, x0(c9, &mp10), pt - z.p_out, &["VPWR", "Q"])?[0];

    // n row: X | MN3 | n4 | MN15 | VGND,  Y | MN5 | n2 | MN6 | VGND,
    // VGND | MN17 | n5 | MN9 | n3 | MN8 | QB,  VGND | MN11 | Q;
    // n4, n2 and n5 are drawn longer, so each nfet stands under its pfet
    let n4 = c3 - c1 - shared;
    let stretch = (contacted - shared) / 2;
    let mn3 = mos(nk, z.n, End::Contact, End::Shared, (0, n4 / 2));
    let mn3_g = cv.mos("MN3", &mn3, x0(c1, &mn3), nb, &["X"])?[0];
    let mn15 = mos(nk, z.n, End::Shared, End::Contact, (n4 - n4 / 2, 0));
    let mn15_g = cv.mos("MN15", &mn15, x0(c3, &mn15), nb, &["", "VGND"])?[0];
    let mn5 = mos(nk, z.n, End::Contact, End::Shared, (0, stretch));
    let mn5_g = cv.mos("MN5", &mn5, x0(c4, &mn5), nb, &["Y"])?[0];
    let mn6 = mos(nk, z.n, End::Shared, End::Contact, (stretch, 0));
    let mn6_g = cv.mos("MN6", &mn6, x0(c5, &mn6), nb, &["", "VGND"])?[0];
    let mn17 = mos(nk, z.n, End::Contact, End::Shared, (0, stretch));
    let mn17_g = cv.mos("MN17", &mn17, x0(c6, &mn17), nb, &["VGND"])?[0];
    let mn9 = mos(nk, z.n, End::Shared, End::Shared, (stretch, 0));
    let mn9_g = cv.mos("MN9", &mn9, x0(c7, &mn9), nb, &[])?[0];
    let mn8 = mos(nk, z.n, End::Shared, End::Contact, (0, 0));
    let mn8_g = cv.mos("MN8", &mn8, x0(c8, &mn8), nb, &["", "QB"])?[0];
    let mn11 = mos(nk, z.n_out, End::Contact, End::Contact, (0, 0));
    let mn11_g = cv.mos("MN11", &mn11, x0(c9, &mn11), row::NDIFF_Y0, &["VGND", "Q"])?[0];

    // gates joined across the channel
    let across = |n: Rect, p: Rect| Rect::new(n.x0, n.y1, n.x1, p.y0);
    let pairs = [
        (mn3_g, mp1_g),
        (mn15_g, mp14_g),
        (mn5_g, mp12_g),
        (mn6_g, mp4_g),
        (mn17_g, mp16_g),
        (mn9_g, mp7_g),
        (mn11_g, mp10_g),
    ];
    for (n, p) in pairs {
        cv.poly(across(n, p));
    }

    // contact rows: l1 to l3 as in ob_tspcff_1, low as close over the nfets as licon.14 allows;
    // Y's pad keeps poly.2 above MN8's pad and QB's track a li space above Y's pad
    let l1 = (pt - z.p - rule("licon.9+psd.5a") - licon, pt - z.p - rule("licon.9+psd.5a"));
    let l2 = (l1.0 - li_space - licon, l1.0 - li_space);
    let l3 = (l2.0 - li_space - licon, l2.0 - li_space);
    let low = (nb + z.n + rule("licon.14"), nb + z.n + rule("licon.14") + licon);
    let y_row = (low.1 + e + poly_space + ea, low.1 + e + poly_space + ea + licon);
    let qb_row = (y_row.1 + li_space, y_row.1 + li_space + licon);
    let cut = |cx: i64, row: (i64, i64)| Rect::new(cx - licon / 2, row.0, cx - licon / 2 + licon, row.1);
    let column = |cx: i64, y0: i64, y1: i64| Rect::new(cx - licon / 2, y0, cx - licon / 2 + licon, y1);
    let n_li = (nb + (z.n - licon) / 2 - li_pad, nb + (z.n + licon) / 2 + li_pad);
    let p_li = (pt - (z.p + licon) / 2 - li_pad, pt - (z.p - licon) / 2 + li_pad);
    let mark = 5 * rule("x.1b");
    let m1 = |r: Rect| r.grow_xy(rule("m1.5"), rule("m1.4"));
    let track = |a: Rect, b: Rect| {
        let y = a.cy() - m1w / 2;
        Rect::new(a.cx().min(b.cx()) - m1w / 2, y, a.cx().max(b.cx()) + m1w / 2, y + m1w)
    };

    // D: pad left of its gate, as in ob_tspcff_1
    let d_x1 = c2 - l / 2 - poly_space - e;
    let d_lic = Rect::new(d_x1 - licon, l1.0, d_x1, l1.1);
    cv.poly_contact("D", d_lic, false, true);
    cv.li("D", Rect::new(row::PIN_X0 - mark, d_lic.y0, d_lic.x1, d_lic.y1 + ea));

    // X: n drain up to l2, along l2 to the p drain, then along l1 to its pad over the RESET_B pad
    let x_lic = cut(c4, l1);
    cv.poly_contact("X", x_lic, false, true);
    cv.li("X", column(c1 - ct, n_li.0, l2.1));
    cv.li("X", Rect::new(c1 - ct - licon / 2, l2.0, c2 + ct + licon / 2, l2.1));
    cv.li("X", column(c2 + ct, l2.0, p_li.1));
    cv.li("X", Rect::new(c2 + ct - licon / 2, l1.0, x_lic.x0, l1.1));

    // Y: n drain up to l2, along l2 past the p drain to its pad, raised clear of MN8's pad
    let y_lic = cut(c7, y_row);
    cv.poly_contact("Y", y_lic, false, true);
    cv.li("Y", column(c4 - ct, n_li.0, l2.1));
    cv.li("Y", Rect::new(c4 - ct - licon / 2, l2.0, y_lic.x1 + li_pad, l2.1));
    cv.li("Y", column(c5 + ct, l2.0, p_li.1));

    // CLK: MP2's pad between the D and RESET_B gates, MP4 and MN6 on a pad of their own, both at the low
    // row and joined on met1; the li row goes on under Y to MN8's pad, which hangs right of its gate
    let c2_lic = Rect::new(c1 + l / 2 + poly_space + e, low.0, c1 + l / 2 + poly_space + e + licon, low.1);
    cv.poly(Rect::new(mp2_g.x0, c2_lic.y0, mp2_g.x1, mp2_g.y0));
    cv.poly_contact("CLK", c2_lic, false, false);
    let clk_pin = Rect::new(c2_lic.x0, c2_lic.y0 - li_pad, c2_lic.x1, c2_lic.y1 + li_pad);
    cv.li("CLK", clk_pin);
    cv.reach_grid("CLK", clk_pin, false);
    let clk_lic = cut(c5, low);
    cv.poly_contact("CLK", clk_lic, false, true);
    let mn8_lic = Rect::new(c7 + l / 2 + poly_space + ea, low.0, c7 + l / 2 + poly_space + ea + licon, low.1);
    cv.poly(Rect::new(mn8_g.x0, mn8_g.y1, mn8_g.x1, mn8_lic.y0));
    cv.poly_contact("CLK", mn8_lic, true, true);
    cv.li("CLK", Rect::new(clk_lic.x0, low.0, mn8_lic.x1, low.1));
    cv.mcon("CLK", c2_lic);
    cv.mcon("CLK", clk_lic);
    cv.met1("CLK", track(c2_lic, clk_lic));

    // RESET_B: a pad right of MP14's gate at l2, clear of X's p drain, and one left of MP16's gate at l1,
    // clear of QB's p drain; joined on met1 over stage 2
    let rb1_x0 = c2 + ct + licon / 2 + li_space + li_pad;
    let rb1_lic = Rect::new(rb1_x0, l2.0, rb1_x0 + licon, l2.1);
    cv.poly_contact("RESET_B", rb1_lic, false, true);
    cv.poly(Rect::new(mp14_g.x0, rb1_lic.y0 - ea, rb1_lic.x0, rb1_lic.y1 + ea));
    let rb_pin_y = row::PIN_Y0 + 3 * row::PIN_DY;
    let rb_pin = Rect::new(rb1_lic.x0 - li_pad, rb_pin_y - mark, rb1_lic.x1 + li_pad, l2.1);
    cv.li("RESET_B", rb_pin);
    cv.reach_grid("RESET_B", rb_pin, true);
    let rb3_x1 = c6 + ct - licon / 2 - li_space - li_pad;
    let rb3_lic = Rect::new(rb3_x1 - licon, l1.0, rb3_x1, l1.1);
    cv.poly_contact("RESET_B", rb3_lic, false, true);
    cv.poly(Rect::new(rb3_lic.x1, rb3_lic.y0 - ea, mp16_g.x1, rb3_lic.y1 + ea));
    cv.mcon("RESET_B", rb1_lic);
    cv.mcon("RESET_B", rb3_lic);
    let rb_track = track(rb1_lic, Rect::new(rb3_lic.x0, rb1_lic.y0, rb3_lic.x1, rb1_lic.y1));
    cv.met1("RESET_B", rb_track);
    cv.met1("RESET_B", Rect::new(rb3_lic.cx() - m1w / 2, rb_track.y0, rb3_lic.cx() + m1w / 2, rb3_lic.y1));

    // QB: the p drain down to a track over Y's pad, through MP13's pad; the n drain rises on met1 to the
    // track and runs on to MP10's pad at l3
    let q13_x0 = c7 + licon / 2 + e + poly_space + e;
    let q13_lic = Rect::new(q13_x0, l1.0, q13_x0 + licon, l1.1);
    cv.poly(Rect::new(mp13_g.x0, q13_lic.y0, mp13_g.x1, mp13_g.y0));
    cv.poly_contact("QB", q13_lic, false, false);
    cv.li("QB", column(c6 + ct, qb_row.0, p_li.1));
    cv.li("QB", Rect::new(c6 + ct - licon / 2, qb_row.0, c8 + ct + licon / 2, qb_row.1));
    let q10_x1 = c9 + ct - licon / 2 - li_space;
    let q10_lic = Rect::new(q10_x1 - licon, l3.0, q10_x1, l3.1);
    cv.poly_contact("QB", q10_lic, false, false);
    cv.poly(Rect::new(q10_lic.x0 - e, q10_lic.y0 - ea, mn11_g.x1, q10_lic.y1 + ea));
    let qb_y0 = row::RAIL_MET1_HALF + m1_space + rule("m1.4");
    let qb_n = column(c8 + ct, qb_y0, qb_y0 + licon);
    let qb_top = column(c8 + ct, qb_row.0, qb_row.1);
    cv.mcon("QB", qb_n);
    cv.mcon("QB", qb_top);
    cv.mcon("QB", q10_lic);
    let riser = Rect::new(qb_n.cx() - m1w / 2, m1(qb_n).y0, qb_n.cx() + m1w / 2, m1(qb_top).y1);
    cv.met1("QB", riser);
    cv.met1("QB", track(Rect::new(qb_n.x0, q10_lic.y0, qb_n.x1, q10_lic.y1), q10_lic));

    // p1: the two contacts joined on met1 under the VPWR rail
    let p1_top = row::HEIGHT - row::RAIL_MET1_HALF - m1_space - rule("m1.4");
    let p1_a = Rect::new(c4 + ct - licon / 2, p1_top - licon, c4 + ct + licon / 2, p1_top);
    let p1_b = Rect::new(c8q + ct - licon / 2, p1_top - licon, c8q + ct + licon / 2, p1_top);
    cv.mcon("p1", p1_a);
    cv.mcon("p1", p1_b);
    cv.met1("p1", Rect::new(m1(p1_a).x0, m1(p1_a).y0, m1(p1_b).x1, m1(p1_b).y1));

    // Q: both drains on one column, widened to a pin-grid column
    let q_col = column(c9 + ct, row::NDIFF_Y0 + (z.n_out - licon) / 2 - li_pad, pt - z.p_out / 2 + licon + rule("licon.2") / 2 + li_pad);
    cv.li("Q", q_col);
    let q_y = row::PIN_Y0 + 3 * row::PIN_DY;
    cv.reach_grid("Q", column(c9 + ct, q_y - licon / 2, q_y + licon / 2), true);

    // supply contacts to the rails
    for x in [c3 + ct, c5 + ct, c6 - ct, c9 - ct] {
        cv.li("VGND", column(x, 0, n_li.1));
    }
    for x in [c1 - ct, c3 + ct, c4 - ct, c6 - ct, c7 + ct] {
        cv.li("VPWR", column(x, p_li.0, row::HEIGHT));
    }
    cv.li("VPWR", column(c9 - ct, pt - z.p_out, row::HEIGHT));

    cv.finish(&["CLK", "D", "RESET_B", "Q"])?;

    let info = dff_info("tspc", Some("RESET_B"), &[("X", "dynamic"), ("Y", "dynamic"), ("QB", "dynamic")]);
    super::same_devices(name, &topo, &cv.drawn)?;
    Ok(Cell { topology: topo, layout: cv.layout, info })
}
