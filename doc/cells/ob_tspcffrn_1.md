# ob_tspcffrn_1

ob_tspcffrn_1 is ob_tspcff_1 with an active-low asynchronous reset. It has 17 transistors, of which 4
are clocked (MP2, MP4, MN6 and MN8) and 4 are on RESET_B. With RESET_B high it behaves as ob_tspcff_1
and takes 2% more energy per clock. Every pfet is pfet_01v8_hvt.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock, D is captured at the rising edge |
| D | input | data |
| RESET_B | input | asynchronous reset, active low; Q is 0 while it is low |
| Q | output | stored data |
| VPWR | supply | power |
| VGND | supply | ground |
| VPB | bias | nwell, tied to VPWR |
| VNB | bias | pwell, tied to VGND |

The port order of the netlist and LEF is that of sky130_fd_sc_hd__dfrtp_1: CLK D RESET_B VGND VNB VPB VPWR Q.

## Circuit

The three stages and the output inverter are those of ob_tspcff_1 (doc/cells/ob_tspcff_1.md), with two
reset pairs. Each pair pulls a node up and opens that node's pull-down, so while RESET_B is low no pull-up
works against a pull-down.

| pair | while RESET_B is low |
|---|---|
| MP14, MN15 | MP14 pulls X up. MN15, in series with MN3, opens stage 1's pull-down, which D could otherwise turn on. |
| MP16, MN17 | MP16 pulls QB up, so Q is 0. MN17, in series with MN8 and MN9, opens stage 3's pull-down. |

With X held high, MP12 is off. QB is high, so MP13 is off too, and nothing precharges Y: it keeps the
level it had when RESET_B fell. After a stored 1, or with D at 1, a CLK-low phase leaves Y precharged
through MP13 or MP12 and MP4, so a reset asserted in that phase reaches the next rising edge with Y high.
While CLK is high, MN5 and MN6 discharge Y. Y is therefore 0 at the end of any clock-high phase under
reset. After RESET_B rises, Q stays 0 until the next rising edge:

| RESET_B rises while | then |
|---|---|
| CLK is low | stage 1 drives X to the inverse of D again and Y is precharged if D is 1. QB keeps its 1 on its own capacitance because MN8 is off. The next rising edge captures D. |
| CLK is high, the removal or later after the edge | Y has fallen, so MP7 holds QB at 1 and MN9 is off. X may fall if D is 1, which does not move Y while CLK is high. The next rising edge captures D. |
| CLK is high, sooner after the edge | if Y is still high and D is 1, D pulls X down through MN3 and MN15, which stops Y's discharge through MN5, and MN8, MN9 and MN17 pull QB down: the edge sets Q. |

The removal of the Liberty is the greatest over reset histories that include those leaving Y precharged
(doc/characterisation.md).

MN17 matters only while Y is still 1 at the moment RESET_B falls with CLK high. Without it, MP16 would
work against MN8 and MN9 until Y discharges. The reset bench does not catch its removal. A scratch run of
`benches/run_deck.sh benches/ob_tspcffrn_1_reset.sp` at tt on the schematic with MN17's gate tied to VPWR
(commit dcae7d4, the variant not committed) gave 0 errors, and only the reset-to-Q time with CLK high grew,
from 146 ps to 160 ps.

The dynamic nodes are those of ob_tspcff_1:

| node | floats while |
|---|---|
| X | CLK is high and D is low, with RESET_B high |
| Y | CLK is low with D and Q at 0, CLK is high with X low, and CLK is low under reset |
| QB | CLK is low and Y is high, with RESET_B high |

Their retention times are not stated yet (brief:retention-bench on the pending list).

## Devices

All devices have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | n1 | D | VPWR |
| MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | X | CLK | n1 |
| MN3 | sky130_fd_pr__special_nfet_01v8 | 0.36 | X | D | n4 |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | Y | CLK | p1 |
| MN5 | sky130_fd_pr__special_nfet_01v8 | 0.36 | Y | X | n2 |
| MN6 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n2 | CLK | VGND |
| MP7 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QB | Y | VPWR |
| MN8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | QB | CLK | n3 |
| MN9 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n3 | Y | n5 |
| MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | Q | QB | VPWR |
| MN11 | sky130_fd_pr__nfet_01v8 | 0.55 | Q | QB | VGND |
| MP12 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | p1 | X | VPWR |
| MP13 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | p1 | QB | VPWR |
| MP14 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | X | RESET_B | VPWR |
| MN15 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n4 | RESET_B | VGND |
| MP16 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QB | RESET_B | VPWR |
| MN17 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n5 | RESET_B | VGND |

The schematic is cdl/ob_tspcffrn_1.cdl. Both cells come from one topology function in src/cells/tspc.rs,
which adds the reset devices and moves the sources of MN3 and MN9 when the reset is asked for.

## Layout

| quantity | ob_tspcffrn_1 | sky130_fd_sc_hd__dfrtp_1 |
|---|---|---|
| width | 5.98 um (13 unithd sites) | 9.20 um (20 sites) |
| area | 16.27 um2 | 25.02 um2 |
| transistors | 17 | 24 |

The area is the figure ob_tspcffrn_1.area_um2 of `signoff run signoff/obrine.toml` at commit 246fb7b.

Ten gate columns carry the 17 gates: D, CLK (MP2), RESET_B (MP14 and MN15), X, CLK (MP4 and MN6), RESET_B
(MP16 and MN17), Y, CLK (MN8), QB (MP13) and QB (MP10 and MN11). Stage 3's nfets are drawn mirrored
(VGND, MN17, n5, MN9, n3, MN8, QB from left to right), with the series order unchanged, so that QB's n
drain sits beside the output stage and Y reaches its gate on li1. n4, n2 and n5 are drawn longer so that
each reset nfet stands under its pfet. The two RESET_B pads are joined on met1 over stage 2. MP2's CLK
pad and the MP4 and MN6 pad are joined on met1, and the CLK row continues on li1 to MN8's pad. The two
contacts of p1 are joined on met1 under the VPWR rail, as in ob_tspcff_1. The extracted netlist has 1.595
fF of wiring on CLK (ob_tspcff_1 1.538 fF).

tests/test_pin_access.py finds an OpenROAD access point for CLK, D, RESET_B and Q on lef/ob_tspcffrn_1.lef.

## Benches

signoff runs both decks on its own extraction of the GDS view and of the .mag view, at tt_025C_1v80,
ss_100C_1v80 and ff_125C_1v80, with the spec rows ob_tspcffrn_1_capture_errors and
ob_tspcffrn_1_reset_errors at most 0.

benches/ob_tspcffrn_1_capture.sp is the capture bench of ob_tspcff_1 with RESET_B held high.

benches/ob_tspcffrn_1_reset.sp runs 16 cases on a 6 ns clock with 100 ps edges and Q into 5 fF. Each case
stores a value of Q at one rising edge, asserts RESET_B across the next edge, releases it, and captures D
at the third edge. The cases take every combination of the CLK phase at assertion, the CLK phase at
release, D and the stored Q. Every RESET_B edge is 1.5 ns from the nearest CLK edge. Q is sampled 8 times
per case (before the assertion, after it, on both sides of the CLK edge under reset and of the release,
before the capturing edge and after it, where it must equal D), and the peak of Q from 1 ns after the
assertion to the capturing edge must stay under VDD/2. reset_errors counts the wrong samples.

Figures of the sign-off run at commit 246fb7b (`signoff run signoff/obrine.toml`, GDS view), from the
run logs under build/signoff/obrine-gds/spec/:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| clk_to_q_rise (ps) | 161.6 | 240.8 | 131.9 |
| clk_to_q_fall (ps) | 221.6 | 305.5 | 174.7 |
| reset_errors | 0 | 0 | 0 |
| RESET_B fall to Q fall, CLK low (ps) | 172.7 | 215.3 | 135.7 |
| RESET_B fall to Q fall, CLK high (ps) | 199.0 | 247.9 | 156.2 |
| first CLK to Q after a release (ps) | 161.4 | 238.0 | 131.7 |
| greatest Q under reset (mV) | 2.8 | 2.2 | 3.5 |

The .mag view's run gave 0 for both rows at all three corners. CLK to Q rising is 20 ps longer than
ob_tspcff_1's at tt (141.0 ps), because MN17 adds a third device to stage 3's pull-down.

Recovery and removal of RESET_B, its least low pulse and RESET_B to Q are characterised into both
Liberty libraries (doc/characterisation.md). At tt with 0.5 ns CLK and RESET_B slews, recovery is 522.8
ps (lib/ at commit 48fb34e) and removal 64.5 ps (lib/ at commit 9442213).

benches/ob_tspcffrn_1_removal.py holds each Liberty's removal table to the extracted cell, at
tt_025C_1v80 and ss_100C_1v80. At each of the 9 entries it runs four histories: Q stored as 1 or 0, D at
1 or 0 while RESET_B falls with CLK low, D at 1 under the reset, and RESET_B released at the table's
removal after the edge, on straight ramps of the entry's slews with Q into 5 fF. Q must stay under VDD/2
from the edge on (row ob_tspcffrn_1_removal_errors, at most 0). At the centre CLK slew and the first
RESET_B slew, a release 5% of CLK's 0-100% ramp sooner must let the edge move Q past VDD/2 in at least
one history (row ob_tspcffrn_1_removal_short_disturbed, at least 1). That entry and that gap are the
ones at which signoff's arcs check judges removal. The arcs check starts from RESET_B low with no stored
value, where Y is not precharged at the edge, and calls the table too large there; its removal items
stand on signoff/pending as a 'tool:' row, and these two rows stand in for them.

`signoff sim signoff/obrine.toml ob_tspcffrn_1_removal` at commit 2dcd8fb, libraries of 9442213:

| figure | tt 25 C | ss 100 C |
|---|---|---|
| removal_errors, of 36 | 0 | 0 |
| greatest Q after a release at the removal (mV) | 478.8 | 506.7 |
| removal_short_disturbed, of 4 | 3 | 3 |

Q's greatest peaks come after a stored 1 with D at 1: at tt with CLK 1.5 ns and RESET_B 0.5 ns, and at ss
with CLK 5 ns and RESET_B 0.01 ns. In the short releases every history but a stored 0 with D at 0 lets
the edge set Q.

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns, RESET_B held at
VPWR) on the netlists of `signoff extract signoff/obrine.toml` at commit 246fb7b, at tt:

| data activity | ob_tspcffrn_1 (fJ) | ob_tspcff_1 (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) |
|---|---|---|---|
| 0, D low | 9.96 | 9.70 | 49.66 |
| 0, D high | 10.53 | 10.29 | 49.60 |
| 0.1 | 14.05 | 13.76 | 54.46 |
| 0.5 | 28.80 | 28.61 | 73.72 |
| 1 | 45.15 | 44.90 | 96.59 |

All three columns come from the same run of the bench at commit 246fb7b. At activity 0.1 the cell takes 2.1%
more than ob_tspcff_1, within the 10% that the specification allows. CLK takes 10.17 fJ of the 14.05 fJ.
`benches/energy_split.py build/extracted/ob_tspcffrn_1.spice ob_tspcffrn_1 tt 0.1` books the 3.15 fJ of
VPWR to the nets that its pfets charge: Q 1.06, QB 0.79, p1 0.72 and n1 0.57 fJ.
