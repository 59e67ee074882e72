//! pulsed-latch flip-flops

use super::{dev, dff_info, supply_ports, BuildError, Canvas, Cell};
use crate::geom::Rect;
use crate::pcell::mos::{End, Kind, Mos};
use crate::tech::{row, rule, Layer};
use crate::topo::{Direction, Model, Topology, Use};

/// device sizes in nm, every one at L = poly.1a
struct Sizes {
    n: i64,
    p: i64,
    n_chain: i64,
    n_stack: i64,
    n_out: i64,
    p_out: i64,
}

const DRIVE_1: Sizes = Sizes { n: 360, p: 420, n_chain: 420, n_stack: 550, n_out: 550, p_out: 840 };

/// the held-on nfets under the first chain stage, from its VGND end
const HELD: [(&str, &str, &str); 4] = [("MN4A", "h1", "VGND"), ("MN4B", "h2", "h1"), ("MN4C", "h3", "h2"), ("MN4D", "s0", "h3")];

fn topology(cell: &str, z: &Sizes) -> Topology {
    use Model::{Nfet01v8 as N, PfetHvt01v8 as P};
    let mut t = Topology::new(cell);
    t.port("CLK", Direction::Input, Use::Signal);
    t.port("D", Direction::Input, Use::Signal);
    supply_ports(&mut t);
    t.port("Q", Direction::Output, Use::Signal);
    // delay chain: three inversions. The first pulls c1 down through two clocked nfets over four held-on
    // nfets, so that c1 falls only once CLK is well up and a slow CLK edge delays the window about as much
    // as it delays the pulse gate.
    t.devices = vec![
        dev("MP1", P, "c1", "CLK", "VPWR", z.p),
        dev("MN2", N, "c1", "CLK", "s1", z.n_chain),
        dev("MN3", N, "s1", "CLK", "s0", z.n_chain),
    ];
    t.devices.extend(HELD.iter().map(|(name, d, s)| dev(name, N, d, "VPWR", s, z.n_chain)));
    t.devices.extend([
        dev("MP5", P, "c2", "c1", "VPWR", z.p),
        dev("MN6", N, "c2", "c1", "VGND", z.n_chain),
        dev("MP7", P, "CKD", "c2", "VPWR", z.p),
        dev("MN8", N, "CKD", "c2", "VGND", z.n),
        // pulse gate
        dev("MP9", P, "PB", "CLK", "VPWR", z.p),
        dev("MP10", P, "PB", "CKD", "VPWR", z.p),
        dev("MN11", N, "PB", "CLK", "x", z.n_stack),
        dev("MN12", N, "x", "D", "xa", z.n_stack),
        dev("MN13", N, "xa", "QI", "y", z.n_stack),
        dev("MN14", N, "x", "DB", "xb", z.n_stack),
        dev("MN15", N, "xb", "M", "y", z.n_stack),
        dev("MN16", N, "y", "CKD", "VGND", z.n_stack),
        dev("MP17", P, "P", "PB", "VPWR", z.p_out),
        dev("MN18", N, "P", "PB", "VGND", z.n_out),
        // the latch's own complement of P, so that the feedback closes only after P has fallen
        dev("MP31", P, "PN", "P", "VPWR", z.p),
        dev("MN32", N, "PN", "P", "VGND", z.n),
        // latch
        dev("MP19", P, "DB", "D", "VPWR", z.p),
        dev("MN20", N, "DB", "D", "VGND", z.n),
        dev("MN21", N, "M", "P", "D", z.n),
        dev("MP22", P, "M", "PN", "D", z.p),
        dev("MP23", P, "QI", "M", "VPWR", z.p),
        dev("MN24", N, "QI", "M", "VGND", z.n),
        dev("MP25", P, "f1", "QI", "VPWR", z.p),
        dev("MP26", P, "M", "P", "f1", z.p),
        dev("MN27", N, "M", "PN", "f2", z.n),
        dev("MN28", N, "f2", "QI", "VGND", z.n),
        dev("MP29", P, "Q", "QI", "VPWR", z.p_out),
        dev("MN30", N, "Q", "QI", "VGND", z.n_out),
    ]);
    t
}

fn mos(kind: Kind, w: i64, left: End, right: End) -> Mos {
    let mut m = Mos::new(kind, w, rule("poly.1a"));
    m.left = left;
    m.right = right;
    m
}

pub fn ob_plff_1() -> Result<Cell, BuildError> {
    let name = "ob_plff_1";
    let z = &DRIVE_1;
    let topo = topology(name, z);
    let mut cv = Canvas::new(name, 31);

    let l = rule("poly.1a");
    let licon = rule("licon.1");

    // gate pitches: across an uncontacted shared diffusion, across a shared contact, and between two
    // strips that each end in a contact
    let end = rule("licon.11") + licon + rule("licon.5a");
    let shared = l + rule("poly.2");
    let contacted = l + 2 * rule("licon.11") + licon;
    let apart = l + 2 * end + rule("difftap.3");
    let margin = l / 2 + end + rule("difftap.3") / 2;
    // gate centre to the centre of its contact
    let ct = l / 2 + rule("licon.11") + licon / 2;
    // a gate pitch at which two poly pads side by side keep poly.2
    let free = licon + 2 * rule("licon.8") + rule("poly.2");

    // narrow nfets keep the top edge of a difftap.2 device, which keeps their contacts clear of the rail
    let nb = |w: i64| row::NDIFF_Y0 + (rule("difftap.2") - w).max(0);
    let pt = row::PDIFF_Y1;
    let li_space = rule("li.3");
    let li_pad = rule("li.5");
    let ea = rule("licon.8a");

    // channel rows: l1 under the pfets by the p+ clearance, l2 and l3 each a li space lower
    let l1 = (pt - z.p - rule("licon.9+psd.5a") - licon, pt - z.p - rule("licon.9+psd.5a"));
    let l2 = (l1.0 - li_space - licon, l1.0 - li_space);
    let l3 = (l2.0 - li_space - licon, l2.0 - li_space);
    let contact_li = |w: i64| (nb(w) + (w - licon) / 2 - li_pad, nb(w) + (w + licon) / 2 + li_pad);
    let n_li = contact_li(z.n);
    let chain_li = contact_li(z.n_chain);
    let p_li = (pt - (z.p + licon) / 2 - li_pad, pt - (z.p - licon) / 2 + li_pad);
    let cut = |cx: i64, r: (i64, i64)| Rect::new(cx - licon / 2, r.0, cx - licon / 2 + licon, r.1);
    let column = |cx: i64, y0: i64, y1: i64| Rect::new(cx - licon / 2, y0, cx - licon / 2 + licon, y1);
    let span = |x0: i64, x1: i64, r: (i64, i64)| Rect::new(x0 - licon / 2, r.0, x1 + licon / 2, r.1);

    // met1 tracks, as mcon rows: over the n contacts, then a pad pitch higher, and under VPWR
    let pad_pitch = licon + 2 * rule("m1.4") + rule("m1.2");
    let bm0 = row::RAIL_MET1_HALF + rule("m1.2") + rule("m1.4");
    let bm = (bm0, bm0 + licon);
    let t1 = (bm.0 + pad_pitch, bm.1 + pad_pitch);
    let t2 = (t1.0 + pad_pitch, t1.1 + pad_pitch);
    let t3 = (t2.0 + pad_pitch, t2.1 + pad_pitch);
    let t4 = (t3.0 + pad_pitch, t3.1 + pad_pitch);
    // a row a li space over x's met1 drop, for the pads beside it
    let low = (t1.1 + li_space + li_pad, t1.1 + li_space + li_pad + licon);
    // poly.2 between pads on the l1 and low rows, when their columns are closer than their pad widths
    let low_gap = (l1.0 - ea) - (low.1 + ea);
    let clear = |d: i64, dy: i64| {
        let dx = ((d * d - dy * dy).max(0) as f64).sqrt().ceil() as i64;
        (dx + row::GRID - 1) / row::GRID * row::GRID
    };

    // gate columns, left to right: the chain runs from CKD at the cell side back to its CLK stage, which
    // sits beside the pulse gate's CLK so that one poly bar carries the clock
    let ckd = margin;
    // MN16 keeps poly.7 of full-width diffusion from where MN8's narrower strip steps up to it
    let step_off = rule("poly.7") - rule("licon.11") - licon / 2;
    let c2g = ckd + contacted + step_off;
    let c1g = c2g + apart;
    // the first stage's pull-down runs on from MN6's VGND contact over uncontacted nodes: the held-on
    // nfets, then MN3 and MN2
    let held: Vec<i64> = (0..HELD.len() as i64).map(|k| c1g + contacted + k * shared).collect();
    let mn3 = held[HELD.len() - 1] + shared;
    let clk1 = mn3 + shared;
    let clk2 = clk1 + apart;
    // the branch pads share one npc box, which reaches up to DB's pad over the p row and must stay
    // licon.4 clear of MP9's VPWR contact. MN12's pad, on the row over x's drop, keeps poly.2 from
    // MN13's two rows higher.
    let mn12 = clk2 + free.max(ct + licon + rule("licon.4") + rule("licon.9"));
    let pad = licon / 2 + rule("licon.8");
    let mn13 = mn12 + 2 * pad + clear(rule("poly.2"), low_gap);
    let mn15 = mn13 + contacted;
    let mn14 = mn15 + free;
    let dcol = mn14 + apart;
    // MN18 and MP17 step up to their full width as MN16 does, which leaves room for the PB pad left of
    // their gate, poly.2 clear of the D gate
    let pb1 = dcol + contacted + step_off;
    // a pad set beside a contact column by this much keeps li.3 from the column's li
    let step = licon + rule("li.3") - ct;
    let pb_x = dcol + l / 2 + rule("poly.2") + pad;
    let p_x = pb_x + licon + li_space;
    let p_out = p_x - pb1 - ct;
    // PN's inverter on a strip of its own right of P's column, its supply contact difftap.3 clear of P's
    let pn_g = p_x + licon / 2 + rule("licon.5a") + rule("difftap.3") + rule("licon.5a") + licon / 2 + ct;
    let pn_x = pn_g + ct;
    // latch strip: the D column passes left of the PN pad beside MP22
    let d_col = pn_x + licon + li_space;
    let tg = d_col + licon + li_space + step;
    // the P pad right of the M contact and the PN pad of MN27, on the lowest poly contact row, keep
    // poly.2 diagonally
    let p_pad = tg + ct + licon / 2 + li_space + licon / 2;
    let n_top = nb(z.n) + z.n;
    let pn_row = (n_top + rule("licon.14"), n_top + rule("licon.14") + licon);
    let p_mid = pn_row.1 + ea + rule("poly.2") + l / 2;
    let p_row = (p_mid - licon / 2, p_mid + licon / 2);
    let fb = p_pad + 2 * pad + clear(rule("poly.2"), (p_row.0 - ea) - (pn_row.1 + ea));
    // the QI pad of MN28 and MP25 keeps poly.2 from the PN pad beside it
    let qc = fb + free;
    let mc = qc + contacted;
    let oc = mc + apart;
    if oc + margin > cv.width {
        let message = format!("needs {} nm, has {}", oc + margin, cv.width);
        return Err(BuildError::Drawing { cell: name.into(), message });
    }

    let (nk, pk) = (Kind::Nfet, Kind::PfetHvt);
    let (c, sc, sh) = (End::Contact, End::SharedContact, End::Shared);
    let x0 = |col: i64, m: &Mos| col - m.l / 2 - m.first_gate();

    // p row
    let mut gp = std::collections::HashMap::new();
    for (dname, col, w, left, right, nets, stretch) in [
        ("MP10", ckd, z.p, c, sc, ["PB", "VPWR"], (0, 0)),
        ("MP7", c2g, z.p, sc, c, ["", "CKD"], (step_off, 0)),
        ("MP5", c1g, z.p, c, c, ["c2", "VPWR"], (0, 0)),
        ("MP1", clk1, z.p, c, c, ["VPWR", "c1"], (0, 0)),
        ("MP9", clk2, z.p, c, c, ["VPWR", "PB"], (0, 0)),
        ("MP19", dcol, z.p, c, sc, ["DB", "VPWR"], (0, 0)),
        ("MP17", pb1, z.p_out, sc, c, ["", "P"], (step_off, p_out)),
        ("MP31", pn_g, z.p, c, c, ["VPWR", "PN"], (0, 0)),
        ("MP22", tg, z.p, c, sc, ["D", "M"], (0, 0)),
        ("MP26", fb, z.p, sc, sh, ["", ""], (fb - tg - contacted, 0)),
        ("MP25", qc, z.p, sh, sc, ["", "VPWR"], (qc - fb - shared, 0)),
        ("MP23", mc, z.p, sc, c, ["", "QI"], (0, 0)),
        ("MP29", oc, z.p_out, c, c, ["VPWR", "Q"], (0, 0)),
    ] {
        let mut m = mos(pk, w, left, right);
        m.extra = stretch;
        let g = cv.mos(dname, &m, x0(col, &m), pt - w, &nets)?[0];
        gp.insert(dname, g);
    }

    // n row
    let mut gn = std::collections::HashMap::new();
    // MN16's full-width diffusion runs poly.7 past its gate, to the centre of MN8's VGND contact
    let reach = rule("poly.7") - rule("poly.2") / 2;
    for (dname, col, w, left, right, nets, stretch) in [
        ("MN16", ckd, z.n_stack, c, sh, ["y", ""], (0, reach)),
        ("MN8", c2g, z.n, c, c, ["VGND", "CKD"], (0, 0)),
        ("MN6", c1g, z.n_chain, c, sc, ["c2", "VGND"], (0, 0)),
        ("MN4A", held[0], z.n_chain, sc, sh, ["", ""], (0, 0)),
        ("MN4B", held[1], z.n_chain, sh, sh, ["", ""], (0, 0)),
        ("MN4C", held[2], z.n_chain, sh, sh, ["", ""], (0, 0)),
        ("MN4D", held[3], z.n_chain, sh, sh, ["", ""], (0, 0)),
        ("MN3", mn3, z.n_chain, sh, sh, ["", ""], (0, 0)),
        ("MN2", clk1, z.n_chain, sh, c, ["", "c1"], (0, 0)),
        ("MN11", clk2, z.n_stack, c, sc, ["PB", "x"], (0, 0)),
        ("MN12", mn12, z.n_stack, sc, sh, ["", ""], (mn12 - clk2 - contacted, 0)),
        ("MN13", mn13, z.n_stack, sh, sc, ["", "y"], (mn13 - mn12 - shared, 0)),
        ("MN15", mn15, z.n_stack, sc, sh, ["", ""], (0, 0)),
        ("MN14", mn14, z.n_stack, sh, c, ["", "x"], (mn14 - mn15 - shared, 0)),
        ("MN20", dcol, z.n, c, sc, ["DB", "VGND"], (0, 0)),
        ("MN18", pb1, z.n_out, sc, c, ["", "P"], (step_off, p_out)),
        ("MN32", pn_g, z.n, c, c, ["VGND", "PN"], (0, 0)),
        ("MN21", tg, z.n, c, sc, ["D", "M"], (0, 0)),
        ("MN27", fb, z.n, sc, sh, ["", ""], (fb - tg - contacted, 0)),
        ("MN28", qc, z.n, sh, sc, ["", "VGND"], (qc - fb - shared, 0)),
        ("MN24", mc, z.n, sc, c, ["", "QI"], (0, 0)),
        ("MN30", oc, z.n_out, c, c, ["VGND", "Q"], (0, 0)),
    ] {
        let mut m = mos(nk, w, left, right);
        m.extra = stretch;
        let g = cv.mos(dname, &m, x0(col, &m), nb(w), &nets)?[0];
        gn.insert(dname, g);
    }

    // gates joined across the channel
    let across = |n: Rect, p: Rect| Rect::new(n.x0, n.y1, n.x1, p.y0);
    for (n, p) in [
        ("MN2", "MP1"),
        ("MN6", "MP5"),
        ("MN8", "MP7"),
        ("MN16", "MP10"),
        ("MN11", "MP9"),
        ("MN20", "MP19"),
        ("MN18", "MP17"),
        ("MN32", "MP31"),
        ("MN28", "MP25"),
        ("MN24", "MP23"),
        ("MN30", "MP29"),
    ] {
        cv.poly(across(gn[n], gp[p]));
    }

    // the held-on gates joined by a bar poly.4 over their diffusion, and MN4D's gate on up to a VPWR pad over
    // the bare stretch of the p row between MP5 and MP1, so that the pad's npc keeps npc.2 from c1's and is
    // not bridged over MP5's contact
    let (first, last) = (gn[HELD[0].0], gn[HELD[HELD.len() - 1].0]);
    let bar_y = nb(z.n_chain) + z.n_chain + rule("poly.4");
    cv.poly(Rect::new(first.x0, bar_y, last.x1, bar_y + l));
    let tie = (p_li.0 + li_pad, p_li.0 + li_pad + licon);
    let tie_x = last.cx();
    cv.poly(Rect::new(tie_x - l / 2, last.y1, tie_x + l / 2, tie.0));
    cv.poly_contact("VPWR", cut(tie_x, tie), false, false);

    // supply contacts to the rails
    let supply: Vec<(String, Rect)> = cv
        .layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Li1 && matches!(s.net.as_deref(), Some("VGND") | Some("VPWR")))
        .map(|s| (s.net.clone().unwrap(), s.rect))
        .collect();
    for (net, r) in supply {
        let r = if net == "VGND" { Rect::new(r.x0, 0, r.x1, r.y1) } else { Rect::new(r.x0, r.y0, r.x1, row::HEIGHT) };
        cv.li(&net, r);
    }

    // CLK: pad at l3 on the first stage, widened left over MN3's gate, and a poly bar on the same row to
    // MN11 and MP9
    let bar = (l3.0 + l3.1) / 2;
    cv.poly_contact("CLK", cut(clk1, l3), false, false);
    cv.poly(Rect::new(mn3 - l / 2, l3.0 - ea, clk1, l3.1 + ea));
    cv.poly(Rect::new(gn["MN3"].x0, gn["MN3"].y1, gn["MN3"].x1, l3.0 - ea));
    cv.poly(Rect::new(clk1, bar - l / 2, clk2 + l / 2, bar + l / 2));

    // c1: both drains right of the first stage, the column stepping out around CLK's pad, along l1 to a
    // pad right of MN6 and MP5's gate, clear of c2's column
    let c1_x = clk1 + ct;
    let jog = clk1 + licon / 2 + li_space + licon / 2;
    cv.li("c1", Rect::new(c1_x - licon / 2, chain_li.0, jog + licon / 2, chain_li.1));
    cv.li("c1", column(jog, chain_li.0, l1.1));
    cv.li("c1", column(c1_x, l1.0, p_li.0));
    let c1_pad = c1g + shared;
    cv.li("c1", span(c1_pad - li_pad, jog, l1));
    cv.poly_contact("c1", cut(c1_pad, l1), false, true);
    cv.poly(Rect::new(c1g - l / 2, l1.0 - ea, c1_pad, l1.1 + ea));

    // c2: MN6 and MP5's drains in one column, along l2 to a pad right of MN8 and MP7's gate, where CKD's
    // drain column is broken
    let c2_x = c1g - ct;
    let c2_pad = c2g + shared;
    cv.li("c2", column(c2_x, chain_li.0, p_li.1));
    cv.li("c2", span(c2_pad - li_pad, c2_x, l2));
    cv.poly_contact("c2", cut(c2_pad, l2), false, true);
    cv.poly(Rect::new(c2g - l / 2, l2.0 - ea, c2_pad, l2.1 + ea));

    // CKD: the n drain along l3 to the pad on MN16 and MP10, the p drain along l1 to a column beside the
    // pad, its l1 run diagonally clear of PB's drop at the cell side
    let ckd_d = c2g + ct;
    let ckd_x = ckd - ct + licon + clear(li_space, t4.0 - l1.1);
    let low_run = (l3.0 - licon, l3.0);
    cv.li("CKD", column(ckd_d, n_li.1, low_run.1));
    cv.li("CKD", span(ckd_x, ckd_d, low_run));
    cv.li("CKD", column(ckd_d, l1.0, p_li.0));
    cv.li("CKD", span(ckd_x, ckd_d, l1));
    cv.li("CKD", column(ckd_x, l3.0, l1.1));
    cv.poly_contact("CKD", cut(ckd, l3), false, false);

    // a met1 strap between two mcons at the first one's row, m1.1 wide between their pads, which keeps the
    // long parallel straps further apart
    let strap = |a: Rect, b: Rect| {
        let y = (a.y0 + a.y1) / 2;
        Rect::new(a.cx(), y - rule("m1.1") / 2, b.cx(), y + rule("m1.1") / 2)
    };

    // y: MN16's drain at the cell side to the middle of the branch strip, on met1 over the n contacts
    let y_n = ckd - ct;
    let y_b = mn15 - ct;
    cv.mcon("y", cut(y_n, bm));
    cv.mcon("y", cut(y_b, bm));
    cv.met1("y", strap(cut(y_n, bm), cut(y_b, bm)));

    // PB: met1 at t4 crosses the chain from MP10's drain to MP9's, clear of CLK's pin, and met1 at t2
    // runs on from MN11's drain to the latch. MN11's column stops at t1 to keep its run beside c1's step
    // short.
    let p_top = (p_li.1 - licon, p_li.1);
    let pb_l = ckd - ct;
    let pb_n = clk2 - ct;
    let pb_p = clk2 + ct;
    cv.li("PB", column(pb_l, t4.0, p_li.1));
    cv.mcon("PB", cut(pb_l, t4));
    cv.li("PB", column(pb_p, t2.0, p_li.1));
    cv.mcon("PB", cut(pb_p, t4));
    cv.met1("PB", strap(cut(pb_l, t4), cut(pb_p, t4)));
    cv.mcon("PB", cut(pb_p, t2));
    cv.li("PB", column(pb_n, n_li.0, t1.1));
    cv.mcon("PB", cut(pb_n, t1));
    cv.met1("PB", Rect::new(pb_n - rule("m1.1") / 2, t1.0, pb_n + rule("m1.1") / 2, t2.1));

    // x: both ends of the branch strip up to met1 at t1
    let x_n = clk2 + ct;
    let x_b = mn14 + ct;
    cv.li("x", column(x_n, n_li.0, t1.1));
    cv.mcon("x", cut(x_n, t1));
    cv.li("x", column(x_b, n_li.0, t1.1));
    cv.mcon("x", cut(x_b, t1));
    cv.met1("x", strap(cut(x_n, t1), cut(x_b, t1)));

    // QI at MN13: pad at l1, met1 at t3
    cv.poly_contact("QI", cut(mn13, l1), false, false);
    cv.poly(Rect::new(gn["MN13"].x0, gn["MN13"].y1, gn["MN13"].x1, l1.0));
    cv.li("QI", column(mn13, t3.0, l1.1));
    cv.mcon("QI", cut(mn13, t3));

    // D at MN12: pad over x's drop, its met1 drop a li space left of QI's column
    let d_drop = mn13 - licon - li_space;
    cv.poly_contact("D", cut(mn12, low), false, false);
    cv.poly(Rect::new(gn["MN12"].x0, gn["MN12"].y1, gn["MN12"].x1, low.0));
    cv.li("D", span(mn12, d_drop, low));
    cv.li("D", column(d_drop, low.0, t4.1));
    cv.mcon("D", cut(d_drop, t4));

    // M at MN15: a pad at l3, fed from met1 over the n contacts by a column over the uncontacted xb
    let xb = (mn15 + mn14) / 2;
    cv.poly_contact("M", cut(mn15, l3), false, true);
    cv.poly(Rect::new(gn["MN15"].x0, gn["MN15"].y1, gn["MN15"].x1, l3.0));
    cv.li("M", span(mn15, xb, l3));
    cv.li("M", column(xb, bm.0 - rule("m1.4"), l3.1));
    cv.mcon("M", cut(xb, bm));

    // DB: MN20's drain reaches MN14 along l2 and MP19's along the top of the p contacts, to a second pad
    // on MN14's gate above the channel; MN14's poly joins the two drains
    let db = dcol - ct;
    cv.li("DB", column(db, n_li.1, l2.1));
    cv.li("DB", span(mn14, db, l2));
    cv.poly_contact("DB", cut(mn14, l2), false, true);
    cv.li("DB", span(mn14, db, p_top));
    let db_top = (p_li.0 + li_pad, p_li.0 + li_pad + licon);
    cv.poly_contact("DB", cut(mn14, db_top), false, false);
    cv.poly(Rect::new(gn["MN14"].x0, gn["MN14"].y1, gn["MN14"].x1, db_top.1 + ea));

    // D: met1 at t4 drops a li space right of QI's column, where its column holds the pin, and runs along
    // l1 to the pad on MN20 and MP19
    let d_b = mn13 + licon + li_space;
    cv.li("D", column(d_b, l1.0, t4.1));
    cv.mcon("D", cut(d_b, t4));
    // the pad sits left of the gate, licon.9 plus psd.5a clear of MP17's wide diffusion
    let d_pad = dcol + ct - rule("licon.9+psd.5a") - licon / 2;
    cv.li("D", span(d_b, d_pad + li_pad, l1));
    cv.poly_contact("D", cut(d_pad, l1), false, true);

    // PB: pad on MN18 and MP17
    cv.poly_contact("PB", cut(pb_x, l3), false, false);
    cv.li("PB", column(pb_x, l3.0 - li_pad, t2.1));
    cv.mcon("PB", cut(pb_x, t2));
    cv.met1("PB", strap(cut(pb_n, t2), cut(pb_x, t2)));

    // P to MN32 and MP31 along l3 from the driver's drains, to a pad stepped left of the gate, clear of PN's column
    let pn_pad = pn_g - step;
    cv.poly_contact("P", cut(pn_pad, l3), false, false);
    cv.poly(Rect::new(pn_pad, l3.0 - ea, pn_g + l / 2, l3.1 + ea));
    cv.li("P", span(p_x, pn_pad, l3));

    // PN: both drains straight across, met1 at t2 to pads beside MP22 and under MN27
    cv.li("PN", column(pn_x, n_li.0, p_li.1));
    cv.mcon("PN", cut(pn_x, t2));
    let pn_tg = tg - step;
    cv.poly_contact("PN", cut(pn_tg, l1), false, false);
    cv.poly(Rect::new(pn_tg, l1.0 - ea, gp["MP22"].x1, gp["MP22"].y0));
    cv.li("PN", column(pn_tg, t2.0, l1.1 + li_pad));
    cv.mcon("PN", cut(pn_tg, t2));
    cv.poly_contact("PN", cut(fb, pn_row), false, false);
    cv.li("PN", column(fb, pn_row.0 - li_pad, t2.1));
    cv.mcon("PN", cut(fb, t2));
    cv.met1("PN", strap(cut(pn_x, t2), cut(fb, t2)));

    // P: drains straight across, met1 at t1 to a pad between MN21 and MP26, whose poly jogs to it
    cv.li("P", column(p_x, n_li.0, p_li.1));
    cv.mcon("P", cut(p_x, t1));
    cv.poly_contact("P", cut(p_pad, p_row), false, false);
    cv.li("P", column(p_pad, t1.0, p_row.1 + li_pad));
    cv.mcon("P", cut(p_pad, t1));
    cv.met1("P", strap(cut(p_x, t1), cut(p_pad, t1)));
    let low_p = (p_row.0 - ea, p_row.0 - ea + l);
    cv.poly(Rect::new(gn["MN21"].x0, gn["MN21"].y1, gn["MN21"].x1, low_p.1));
    cv.poly(Rect::new(gn["MN21"].x0, low_p.0, p_pad, low_p.1));
    cv.poly(Rect::new(p_pad, p_mid - l / 2, gp["MP26"].x1, p_mid + l / 2));
    cv.poly(Rect::new(gp["MP26"].x0, p_mid - l / 2, gp["MP26"].x1, gp["MP26"].y0));

    // D at the transmission gate: contacts joined left of the PN pad, met1 at t4
    let d_tg = tg - ct;
    cv.li("D", Rect::new(d_col - licon / 2, n_li.0, d_tg + licon / 2, n_li.1));
    cv.li("D", column(d_col, n_li.0, p_li.1));
    cv.li("D", Rect::new(d_col - licon / 2, p_li.0, d_tg + licon / 2, p_li.1));
    cv.mcon("D", cut(d_col, t4));
    cv.met1("D", strap(cut(d_drop, t4), cut(d_col, t4)));

    // M: the shared contact straight across, on met1 over the n contacts back to MN15, and along the top
    // of the p contacts over f1 to a column down to l1, along l1 to the pad on MN24 and MP23
    let m_tg = tg + ct;
    cv.li("M", column(m_tg, n_li.0, p_li.1));
    cv.mcon("M", cut(m_tg, bm));
    cv.met1("M", strap(cut(xb, bm), cut(m_tg, bm)));
    let f1 = (fb + qc) / 2 / row::GRID * row::GRID;
    cv.li("M", span(m_tg, f1, p_top));
    cv.li("M", column(f1, l1.0, p_top.1));
    cv.li("M", span(f1, mc, l1));
    cv.poly_contact("M", cut(mc, l1), false, false);

    // QI: the inverter's drains joined by a column that steps right round MN24's pad, met1 at t3, along
    // l3 to the pad on MN28 and MP25 and to the output stage's pad over its supply contact
    let qi_x = mc + ct;
    let qi_out = mc + licon / 2 + li_space + licon / 2;
    let qi_y = (l1.0 - li_pad - li_space, l1.1 + li_pad + li_space);
    cv.li("QI", column(qi_x, n_li.0, l3.1));
    cv.li("QI", column(qi_out, l3.0, qi_y.1 + licon));
    cv.li("QI", Rect::new(qi_x - licon / 2, qi_y.1, qi_out + licon / 2, qi_y.1 + licon));
    cv.li("QI", column(qi_x, qi_y.1, p_li.1));
    cv.mcon("QI", cut(qi_out, t3));
    cv.met1("QI", strap(cut(mn13, t3), cut(qi_out, t3)));
    cv.poly_contact("QI", cut(qc, l3), false, true);
    let q_inv = oc - step;
    cv.li("QI", span(qc, q_inv, l3));
    cv.poly_contact("QI", cut(q_inv, l3), false, false);

    // Q: both drains straight across, widened to a pin-grid column
    let q_x = oc + ct;
    cv.li("Q", column(q_x, n_li.0, p_li.1));
    let q_y = row::PIN_Y0 + 3 * row::PIN_DY;
    cv.reach_grid("Q", column(q_x, q_y - licon / 2, q_y + licon / 2), true);

    // CLK's pad widened to a pin-grid column, away from c1's step
    let clk_y = row::PIN_Y0 + 3 * row::PIN_DY;
    cv.reach_grid("CLK", column(clk1, clk_y - licon / 2, clk_y + licon / 2), false);

    cv.finish(&["CLK", "D", "Q"])?;

    let info = dff_info("plff", None, &[("M", "static"), ("QI", "static")]);
    super::same_devices(name, &topo, &cv.drawn)?;
    Ok(Cell { topology: topo, layout: cv.layout, info })
}
