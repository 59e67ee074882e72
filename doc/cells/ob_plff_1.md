# ob_plff_1

ob_plff_1 is a rising-edge D flip-flop built as a static latch with its own pulse generator. A delay
chain and a dynamic gate turn each rising CLK edge into a short pulse on P, the latch's enable, and the
gate fires only when D differs from the stored Q. With D held, only CLK and the three chain nodes move.
The latch is static, so the cell holds its state for any clock-low or clock-high time. It has 31
transistors. Every pfet is pfet_01v8_hvt, and the pulse margin holds at every corner without a
pfet_01v8 on the clock path.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock, D is captured at the rising edge |
| D | input | data |
| Q | output | stored data |
| VPWR | supply | power |
| VGND | supply | ground |
| VPB | bias | nwell, tied to VPWR |
| VNB | bias | pwell, tied to VGND |

## Circuit

| block | devices | function |
|---|---|---|
| delay chain | MP1, MN2, MN31 / MP3, MP4, MN5 / MP6, MN7, MN8 | CLK to c1 to c2 to CKD, three inversions. MN2 reaches VGND through MN31, an nfet 3.0 um long whose gate is tied to VPWR, so c1 falls late and slowly and the window stays open while a slow CLK edge is still rising. The second stage pulls c2 up through two stacked pfets and the third pulls CKD down through two stacked nfets, which lengthens the edges that time the pulse without adding a stage. |
| pulse gate | MP9, MP10, MN11 to MN16 | PB is pulled down while CLK and CKD are both high and D differs from Q, through MN11 (CLK), one of the branches MN12 and MN13 (D and QI) or MN14 and MN15 (DB and M), and MN16 (CKD). MP10 (CKD) pulls PB up to end the pulse. MP9, gate P and 1.0 um long, is a weak keeper that holds PB high while P is low and that the pull-down overrides, so nothing fights PB during a slow CLK edge. |
| enable driver | MP17, MN18 | P = not PB |
| latch | MP19, MN20; MN21, MP22; MP23, MN24; MP25 to MN28; MP29, MN30 | DB = not D for the gate. The transmission gate MN21 and MP22 passes D to M while P is high. QI = not M. The clocked inverter MP25 to MN28 drives M from QI while P is low. Q = not QI. |

At a rising CLK edge, CKD is still high for the delay of the chain. If D differs from Q, PB falls, P
rises and M takes D. As the latch flips, the gate's branch turns off, but PB has no pull-up until CKD
falls (MP9 is off while P is high), so the pulse lasts for the full window and ends when MP10 pulls PB
up. A falling CLK edge does not end the pulse. If D equals Q at the edge, PB stays high and neither P,
PB, M nor QI moves.

| node | kind | holds while |
|---|---|---|
| M, QI | static | P is low, through the clocked feedback |
| PB | dynamic while low | P is high and CKD has not fallen, at most one chain delay after a rising CLK edge |

PB is not a storage node of the cell's state. A D change inside the window can still fire the gate, which
is why the hold time below covers the whole window.

## Devices

All devices but MP9 and MN31 have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB.

| device | model | W (um) | L (um) | drain | gate | source |
|---|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | c1 | CLK | VPWR |
| MN2 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | c1 | CLK | s3 |
| MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | c2 | c1 | s1 |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | s1 | c1 | VPWR |
| MN5 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | c2 | c1 | VGND |
| MP6 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | CKD | c2 | VPWR |
| MN7 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | CKD | c2 | s2 |
| MN8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | s2 | c2 | VGND |
| MP9 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 1.0 | PB | P | VPWR |
| MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | PB | CKD | VPWR |
| MN11 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | PB | CLK | x |
| MN12 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | x | D | xa |
| MN13 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | xa | QI | y |
| MN14 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | x | DB | xb |
| MN15 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | xb | M | y |
| MN16 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | y | CKD | VGND |
| MP17 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | P | PB | VPWR |
| MN18 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | P | PB | VGND |
| MP19 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | DB | D | VPWR |
| MN20 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | DB | D | VGND |
| MN21 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | M | P | D |
| MP22 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | M | PB | D |
| MP23 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | QI | M | VPWR |
| MN24 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | QI | M | VGND |
| MP25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | f1 | QI | VPWR |
| MP26 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | M | P | f1 |
| MN27 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | M | PB | f2 |
| MN28 | sky130_fd_pr__special_nfet_01v8 | 0.36 | 0.15 | f2 | QI | VGND |
| MP29 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | 0.15 | Q | QI | VPWR |
| MN30 | sky130_fd_pr__nfet_01v8 | 0.55 | 0.15 | Q | QI | VGND |
| MN31 | sky130_fd_pr__nfet_01v8 | 0.42 | 3.0 | s3 | VPWR | VGND |

Three gates sit on CLK (MP1, MN2, MN11), and eight more on the chain nodes c1, c2 and CKD, so eleven
gates switch at every clock. The seven gates on P and PB (MP9, MP17, MN18, MN21, MP22, MP26, MN27) switch
only when the latch is written. The schematic is cdl/ob_plff_1.cdl.

The first drawing (commit b246af5) had MP17 and MN18 at 0.42 and 0.36 um and the stack nfets at 0.42 um.
On its netlist from `signoff extract signoff/obrine.toml ob_plff_1`, the pulse bench of that time (which
took P's 10% to 90% edges) found that P never reached 90% at ff_125C_1v80 and that the pulse cleared the
latch's write pulse by only 1.31 (tt) and 1.36 (ss). The enable driver and the stack were widened to the
sizes above (commit 52d822f). Until commit 6a2269b, MN2's source was on VGND, MP9 was 0.15 um long with
its gate on CLK, and MN31 did not exist. That cell stopped capturing under slow CLK edges (see CLK slew),
and the present chain tail and keeper are candidate ks3 of a schematic study on its extracted netlist.

## Layout

| quantity | ob_plff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| width | 16.10 um (35 unithd sites) | 7.36 um (16 sites) |
| area | 43.79 um2 | 20.02 um2 |
| transistors | 31 | 24 |

The area is the figure ob_plff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 6a2269b. At
76231d8, before the chain tail and the keeper, the cell was 11.50 um (25 sites, 31.28 um2) wide. The n
row needs at least six diffusion strips for its net graph, which with the latch's crossing clock gates
sets the width. The delay chain runs from right to left: the CLK stage stands beside the pulse gate's
CLK device, one poly bar joins the gates of MP1, MN2 and MN11, and the CKD stage sits at the left edge.
PB and y cross the chain on met1 to reach MP10 and MN16 there. The first drawing (6c38721) had the chain
the other way round, with a 3.6 um met1 CLK strap.

MN31 lies in the n row between MN5 and MN2, in the strip that holds MN5's VGND contact, and is 0.06 um
wider than both, so its diffusion runs poly.7 past its gate on either side before it narrows. Its gate
rises through the empty p row over it to a poly contact on VPWR under the rail. MN31 adds 3.37 um. MP9
lies between MP23 and MP29, sharing MP29's VPWR contact, where P (met1 at the first track over the n
contacts) and PB (met1 at the second) pass, and adds 1.39 um with an empty n row under it. Every track
that crosses the branch strip is taken by D, QI, x, PB and y or M, so P cannot reach MP9 over MN31, which
would have saved the 1.39 um. Wiring capacitance in the extracted netlist:

| net | 6c38721 (fF) | 76231d8 (fF) | 6a2269b (fF) |
|---|---|---|---|
| PB | 2.62 | 3.19 | 4.08 |
| QI | 2.94 | 2.62 | 3.09 |
| M | 2.18 | 2.19 | 2.19 |
| P | 1.45 | 1.45 | 2.41 |
| y | 0.64 | 1.14 | 1.67 |
| c1 | 0.86 | 0.93 | 1.28 |
| c2 | 0.92 | 0.90 | 0.89 |
| CLK | 1.51 | 0.83 | 0.65 |
| CKD | 0.88 | 0.82 | 0.82 |

The 6a2269b column is the sum of the coupling capacitors on each net in build/extracted/ob_plff_1.spice
of `make extract` at that commit.

tests/test_pin_access.py finds an OpenROAD access point for CLK, D and Q on lef/ob_plff_1.lef.

## Pulse margin

benches/ob_plff_1_pulse.py is the pulse bench, run by signoff at every corner on its extraction of the
GDS view. It fires the pulse at a clocked edge (100 ps CLK edges, Q into 5 fF), once writing 1 and once
writing 0, and measures the width of P at 50% and its 10% to 50% edges. It then builds a copy of the
latch from the same extracted netlist, without the devices that drive P and PB and with every parasitic
capacitor, drives P and PB with complementary ideal pulses whose edges have the in-cell slopes, and
bisects the least width that writes each value, in 10 steps over 0 to 400 ps after showing that the
bracket's ends fail and pass. pulse_margin is the lesser pulse width over the greater minimum write
pulse. CLK is high for 1 ns, so at ss P falls after CLK, and the in-cell run ends at 7 ns, short of the
next edge.

Figures of `signoff run signoff/obrine.toml` from the run logs under
build/signoff/obrine-gds/spec/ob_plff_1_pulse/, at commit 6a2269b and, for the drawing before the chain
tail and the keeper, at 76231d8:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| pulse width at P, writing 1 / 0 (ps) | 512.2 / 463.0 | 747.9 / 686.5 | 369.5 / 331.2 |
| P 10-50% rise, writing 1 / 0 (ps) | 79.3 / 82.0 | 103.8 / 106.3 | 76.5 / 80.7 |
| minimum write pulse, 1 / 0 (ps) | 186.3 / 120.3 | 267.6 / 192.6 | 142.2 / 88.3 |
| pulse_margin | 2.485 | 2.566 | 2.329 |
| pulse_margin at 76231d8 | 2.097 | 2.035 | 1.809 |

The pulse is longer than at 76231d8 because c1 falls through MN31, and P rises more slowly because the
pull-down must overcome MP9 as PB falls, which lengthens the write pulse that the bench finds.

The spec row ob_plff_1_pulse_margin holds pulse_margin at 1.5 or more at all three corners. The margin is
stated at 1.5 for two reasons. First, the pulse and the write pulse both depend on local mismatch, which
no corner shows. `benches/ob_plff_1_mismatch.py HEADER build/extracted/ob_plff_1.spice 32` (commit
76231d8, HEADER being the pulse bench's header of that corner from the sign-off run) gave, for the drawing
before the chain tail and the keeper (not rerun at 6a2269b):

| corner | margin mean | sigma | least of 32 |
|---|---|---|---|
| ss 100 C | 2.032 | 0.129 | 1.814 |
| ff 125 C | 1.784 | 0.125 | 1.498 |

Second, a chain that is one stacked device shorter must fail the row. With MP4 bypassed (the planted
fault below), the margin at 6a2269b falls to 1.61 (tt), 1.64 (ss) and 1.34 (ff), so the row catches the
fault at ff only. At 76231d8 it fell to 1.12, 1.25 and 0.56, a limit of 1.5 lay 2.3 sigma under the ff
mean, and one of the 32 ff samples fell just under it (1.498): the row holds the nominal extraction, and
a mismatch sample under 1.5 still writes, with less margin than stated. At 1.62 V and ss on the schematic
the margin was 2.47 against 2.44 at 1.8 V, so supply droop moves the pulse and the write pulse together (a scratch run of the pulse bench on
tests/cases/ob_plff_1.cdl, the schematic of the first sizing, with vdd set to 1.62 V in its header).

The planted fault tests/faults/pulse_delay.patch drops MP4 and gives MP3 a VPWR contact of its own.
signoff's faults check plants it in a copy, rebuilds the views with `make views`, and reports it caught
by the pulse margin row (1.344 at ff_125C_1v80, the only corner under 1.5) in the run at 6a2269b.

## Capture and hold

benches/ob_plff_1_capture.sp runs a 3 ns clock that is high for 2 ns, with 100 ps edges and Q into 5 fF.
It judges every capture by design review R8: Q must cross VDD/2 within 110% of the settled CLK to Q of its
direction (D set 0.5 ns before the edge) and must not cross again before the next rising edge. The cases
are captures of 1 0 1 1 0 0 with D set mid low phase, a 0-1-0 pulse on D while CLK is high 100 ps after
the hold time, and four edges (1 over 0, 1 over 1, 0 over 1, 0 over 0) after which D moves at the hold
time. capture_errors counts the failed captures and crossings; the spec row ob_plff_1_capture_errors holds
it at 0 at all three corners.

The stated hold time is 1200 ps, P's fall at ss_100C_1v80 (1118 ps after the edge at 6a2269b) with 82
ps to spare. The clock is high for 2 ns so that the hold cases and the D pulse, which ends 450 ps past the
hold time, fall in the high phase, and D still moves mid low phase. Before the chain tail and the keeper
the hold was 750 ps and the clock 2 ns with 1.3 ns high, and P fell 707 ps after the edge (76231d8).
`benches/run_deck.sh` on the deck with hold_ps set to 750, 950, 1050 and 1200, on the netlist of
6a2269b at ss, gives 3, 3, 0 and 0 errors, so a race through the open latch fails the row. Sign-off
figures at commit 6a2269b, with those of 76231d8 for the rows the change moved:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| settled CLK to Q rise (ps) | 507.1 | 722.4 | 413.6 |
| settled CLK to Q fall (ps) | 564.9 | 763.2 | 456.0 |
| CLK rise to CKD fall (ps) | 477.0 | 699.1 | 385.5 |
| CLK rise to P fall (ps) | 788.2 | 1117.6 | 606.7 |
| settled CLK to Q rise / fall at 76231d8 (ps) | 449.6 / 453.7 | 628.2 / 606.6 | 357.4 / 363.4 |
| CLK rise to P fall at 76231d8 (ps) | 502.9 | 707.3 | 351.4 |

The hold time and CLK to Q are long beside dfxtp_1's, because the window must hold the pulse over the
latch's write time at every corner, and Q follows M through QI and the output inverter.

## Shortest CLK high time

The pulse ends only when CKD falls and MP10 pulls PB up. If CLK falls before the chain has carried the
edge through to CKD, c1 returns high, CKD never falls, and PB stays low on its own charge with MP9 off, so
P stays high and the latch stays open into the low phase (design review S2). benches/ob_plff_1_clk_high.py
bisects the CLK high time at which the pulse still writes, by the capture criterion above, in 10 steps
from 0 to 1 ns. At commit 6a2269b, `benches/ob_plff_1_clk_high.py build/extracted/ob_plff_1.spice ss`
gives:

| value written | settled CLK to Q (ps) | shortest CLK high that writes (ps) |
|---|---|---|
| 1 | 722.1 | 373.0 |
| 0 | 754.0 | 286.1 |

That bench does not move D after the edge, so it cannot see a latch left open. A scratch deck on the same
netlist (100 ps CLK edges, a 1 written with D set 0.5 ns before the edge, D falling 1.5 ns after the edge
in the low phase, Q read 8.85 ns after the edge) finds Q following D, with P still high, for these CLK high
times:

| corner | Q follows D in the low phase (ps) | Q holds (ps) |
|---|---|---|
| tt 25 C | 300, 400, 450 | 500, 600 |
| ss 100 C | 300, 400, 600, 700 | 800, 900, 1000 |
| ff 125 C | 300, 350, 400 | 450, 500 |

The shortest CLK high time of the cell at ss is therefore about 800 ps, set by CKD rather than by the
write. At 76231d8, when MP9 (gate CLK) ended the pulse at the falling edge, it was 373.0 ps.
Liberty's min_pulse_width for CLK high is not characterised yet (brief:min-pulse-width).

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns) at tt on the
netlist of `make extract` at commit 6a2269b, beside the figures of 76231d8 and of the kit's dfxtp_1 from
the session at 76231d8 (the kit cell and the bench are unchanged, so dfxtp_1 was not rerun):

| data activity | ob_plff_1 at 6a2269b (fJ) | ob_plff_1 at 76231d8 (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) | ratio at 6a2269b |
|---|---|---|---|---|
| 0, D low | 40.27 | 42.17 | 49.66 | 0.811 |
| 0, D high | 40.25 | 42.17 | 49.60 | 0.811 |
| 0.1 | 50.60 | 50.58 | 54.46 | 0.929 |
| 0.5 | 91.83 | 84.10 | 73.72 | 1.246 |
| 1 | 139.25 | 122.71 | 96.59 | 1.442 |

At activity 0.1 the cell takes 50.60 fJ, under the specification's target of 52.5 fJ and 0.929 of
dfxtp_1's 54.46 fJ on this bench, but over the aim of 0.9 of the target (47.25 fJ); the aim stands on the
pending list as study:ob_plff_1-energy. The first drawing took 52.75 fJ (commit 554b5e7). Moving MP9 off
CLK saves 2.85 fJ of CLK energy a clock, but every data change now costs about 100 fJ, against 84 fJ at
76231d8 and 48 fJ for dfxtp_1, because the pulse is longer, P rises against MP9, and P, PB and QI carry
longer wires, so the cell takes more than the kit above an activity of about 0.17.

`benches/energy_split.py build/extracted/ob_plff_1.spice ob_plff_1 tt PATTERN` at 6a2269b books the VPWR
energy to the net that each pfet charges:

| net charged | D held (fJ) | activity 0.1 (fJ) |
|---|---|---|
| c1 | 11.79 | 11.79 |
| c2 (through MP3 and MP4) | 11.23 | 11.22 |
| CKD | 9.21 | 9.25 |
| PB | 0.01 | 3.65 |
| P | 0.00 | 1.98 |
| QI | 0.00 | 1.13 |
| Q | 0.00 | 1.06 |
| f1, DB | 0.00 | 0.54 |
| VPWR total | 32.23 | 40.60 |

CLK takes a further 7.64 fJ with D held. The three chain nodes and CLK take 39.9 fJ of the 40.3 fJ per
clock with D held, so the chain is where the cell's energy goes: each node drives three gates (two for
CKD) besides about 0.9 fF to 1.3 fF of wire, and the stacked stages add short-circuit current while their
slow edges pass. c1 takes 1.3 fJ more than at 76231d8, because it falls slowly through MN31 while MP1
turns on.

## CLK slew

The cell must capture over the CLK slew grid of the kit's Liberty files (20-80%): 0.01 to 1.5 ns at tt,
0.01 to 5.0 ns at ss and at least to 1.5 ns at ff. benches/ob_plff_1_clk_slew.py drives both CLK edges
with the given slew, and from a cleared latch writes 0, 1 and 0 on edges 40 ns apart, with D set mid low
phase. A slew passes when Q is under 10% of VDD after each 0 and over 90% after the 1, read 1 ns before
D next moves. At commit 6a2269b, `benches/ob_plff_1_clk_slew.py build/extracted/ob_plff_1.spice CORNER
SLEWS` gives:

| corner | CLK slew (ns) | CLK to Q rise (ps) | CLK to Q fall (ps) | capture |
|---|---|---|---|---|
| tt | 0.01 | 490.4 | 550.0 | pass |
| tt | 0.06 | 507.1 | 566.6 | pass |
| tt | 0.3 | 590.6 | 648.5 | pass |
| tt | 0.8 | 731.2 | 779.6 | pass |
| tt | 1.5 | 869.5 | 904.6 | pass |
| ss | 0.01 | 705.0 | 749.2 | pass |
| ss | 0.3 | 803.1 | 848.6 | pass |
| ss | 1.5 | 1127.2 | 1161.9 | pass |
| ss | 2.5 | 1304.7 | 1330.0 | pass |
| ss | 5.0 | 1619.9 | 1623.2 | pass |
| ff | 0.01 | 399.6 | 444.5 | pass |
| ff | 0.3 | 483.8 | 527.0 | pass |
| ff | 0.8 | 585.2 | 618.9 | pass |
| ff | 1.5 | 662.5 | 684.5 | pass |

CLK to Q is taken from CLK at 50%. Before the chain tail and the keeper, the cell (76231d8) stopped
capturing at tt from a slew of about 0.42 ns and at ff from 0.3 ns, because MP9 pulled PB up against the
gate while CLK was still rising and c1 fell before MN11 conducted. The margin at tt 1.5 ns is small: the
schematic cdl/ob_plff_1.cdl, which has no junction or wiring capacitance, captures at tt with 0.8 and
1.2 ns and fails with 1.5 ns. tests/test_scratch_benches.py runs the bench at tt with 0.8 ns on that
schematic, which must capture, and on tests/cases/ob_plff_1.cdl, the first sizing, which must not.
