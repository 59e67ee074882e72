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
| pulse gate | MP9, MP10, MN11 to MN16 | PB is pulled down while CLK and CKD are both high and D differs from Q, through MN11 (CLK), one of the branches MN12 and MN13 (D and QI) or MN14 and MN15 (DB and M), and MN16 (CKD). MP10 (CKD) pulls PB up to end the pulse, and MP9 (CLK) pulls it up when CLK falls first. |
| enable driver | MP17, MN18 | P = not PB |
| latch | MP19, MN20; MN21, MP22; MP23, MN24; MP25 to MN28; MP29, MN30 | DB = not D for the gate. The transmission gate MN21 and MP22 passes D to M while P is high. QI = not M. The clocked inverter MP25 to MN28 drives M from QI while P is low. Q = not QI. |

At a rising CLK edge, CKD is still high for the delay of the chain. If D differs from Q, PB falls, P
rises and M takes D. As the latch flips, the gate's branch turns off, but PB has no pull-up while CLK
and CKD are both high, so the pulse lasts for the full window and ends when CKD falls and MP10 pulls PB
up, or earlier if CLK falls and MP9 pulls it up. If D equals Q at the edge, PB stays high and neither P,
PB, M nor QI moves.

| node | kind | holds while |
|---|---|---|
| M, QI | static | P is low, through the clocked feedback |
| PB | dynamic while low | P is high, CLK is high and CKD has not fallen, at most one chain delay after a rising CLK edge |

PB is not a storage node of the cell's state. A D change inside the window can still fire the gate, which
is why the hold time below covers the whole window.

## Devices

All devices but MN31 have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB.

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
| MP9 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | PB | CLK | VPWR |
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

Four gates sit on CLK (MP1, MN2, MP9, MN11), and eight more on the chain nodes c1, c2 and CKD, so
twelve gates switch at every clock. The six gates on P and PB (MP17, MN18, MN21, MP22, MP26, MN27) switch
only when the latch is written. The schematic is cdl/ob_plff_1.cdl.

The first drawing (commit b246af5) had MP17 and MN18 at 0.42 and 0.36 um and the stack nfets at 0.42 um.
On its netlist from `signoff extract signoff/obrine.toml ob_plff_1`, the pulse bench of that time (which
took P's 10% to 90% edges) found that P never reached 90% at ff_125C_1v80 and that the pulse cleared the
latch's write pulse by only 1.31 (tt) and 1.36 (ss). The enable driver and the stack were widened to the
sizes above (commit 52d822f). Until commit 6a2269b, MN2's source was on VGND and MN31 did not exist.
That cell stopped capturing under slow CLK edges (see CLK slew). Commit 6a2269b added MN31 and made MP9 a
keeper (gate P, L 1.0 um), which left the latch open into the CLK low phase when CLK fell before CKD.
Commit 119d9a1 put MP9 back on CLK and kept MN31.

## Layout

| quantity | ob_plff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| width | 14.72 um (32 unithd sites) | 7.36 um (16 sites) |
| area | 40.04 um2 | 20.02 um2 |
| transistors | 31 | 24 |

The area is the figure ob_plff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 119d9a1. At
76231d8, before the chain tail, the cell was 11.50 um (25 sites, 31.28 um2) wide, and at 6a2269b, with
the keeper, 16.10 um (35 sites, 43.79 um2). The n row needs at least six diffusion strips for its net
graph, which with the latch's crossing clock gates sets the width. The delay chain runs from right to
left: the CLK stage stands beside the pulse gate's CLK device, one poly bar joins the gates of MP1, MN2
and MN11, and the CKD stage sits at the left edge.
PB and y cross the chain on met1 to reach MP10 and MN16 there. The first drawing (6c38721) had the chain
the other way round, with a 3.6 um met1 CLK strap.

MN31 lies in the n row between MN5 and MN2, in the strip that holds MN5's VGND contact, and is 0.06 um
wider than both, so its diffusion runs poly.7 past its gate on either side before it narrows. Its gate
rises through the p row over it to a poly contact on VPWR under the rail. MN31 adds 3.37 um.

MP9 stands in the p row over the right end of MN31 and shares MP1's VPWR contact, so it adds no width. A
poly bar under the shared contact joins its gate to MP1's, and its drain meets PB's met1 at the track
under VPWR through an mcon raised a li space above c1's run on l1. On main, MP9 stood over MN11, and its
VPWR contact held the branch pads' npc box 0.145 um further right, which at 119d9a1 would have cost a
33rd site. Wiring capacitance in the extracted netlist:

| net | 6c38721 (fF) | 76231d8 (fF) | 6a2269b (fF) | 119d9a1 (fF) |
|---|---|---|---|---|
| PB | 2.62 | 3.19 | 4.08 | 3.56 |
| QI | 2.94 | 2.62 | 3.09 | 2.62 |
| M | 2.18 | 2.19 | 2.19 | 2.19 |
| P | 1.45 | 1.45 | 2.41 | 1.45 |
| y | 0.64 | 1.14 | 1.67 | 1.67 |
| c1 | 0.86 | 0.93 | 1.28 | 1.30 |
| c2 | 0.92 | 0.90 | 0.89 | 0.89 |
| CLK | 1.51 | 0.83 | 0.65 | 0.76 |
| CKD | 0.88 | 0.82 | 0.82 | 0.82 |

The 6a2269b and 119d9a1 columns are the sums of the coupling capacitors on each net in
build/extracted/ob_plff_1.spice of `make extract` at those commits.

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
build/signoff/obrine-gds/spec/ob_plff_1_pulse/, at commit 119d9a1 and, for the drawings before the chain
tail and with the keeper, at 76231d8 and 6a2269b:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| pulse width at P, writing 1 / 0 (ps) | 562.1 / 524.3 | 816.7 / 770.0 | 417.3 / 386.1 |
| P 10-50% rise, writing 1 / 0 (ps) | 44.3 / 47.8 | 58.3 / 62.0 | 42.5 / 47.1 |
| minimum write pulse, 1 / 0 (ps) | 143.4 / 96.5 | 212.5 / 148.1 | 105.9 / 77.3 |
| pulse_margin | 3.657 | 3.624 | 3.647 |
| pulse_margin at 76231d8 | 2.097 | 2.035 | 1.809 |
| pulse_margin at 6a2269b | 2.485 | 2.566 | 2.329 |

The pulse is longer than at 76231d8 because c1 falls through MN31. At 6a2269b P rose in 76 to 106 ps,
because PB's pull-down had to overcome the keeper, and the write pulse that the bench found was longer.

The spec row ob_plff_1_pulse_margin holds pulse_margin at 1.5 or more at all three corners. The margin is
stated at 1.5 for two reasons. First, the pulse and the write pulse both depend on local mismatch, which
no corner shows. `benches/ob_plff_1_mismatch.py HEADER build/extracted/ob_plff_1.spice 32` (commit
76231d8, HEADER being the pulse bench's header of that corner from the sign-off run) gave, for the drawing
before the chain tail (not rerun since):

| corner | margin mean | sigma | least of 32 |
|---|---|---|---|
| ss 100 C | 2.032 | 0.129 | 1.814 |
| ff 125 C | 1.784 | 0.125 | 1.498 |

Second, a shortened chain must fail the row. At 76231d8, with MP4 bypassed, the margin fell to 1.12
(tt), 1.25 (ss) and 0.56 (ff), a limit of 1.5 lay 2.3 sigma under the ff mean, and one of the 32 ff
samples fell just under it (1.498): the row holds the nominal extraction, and a mismatch sample under 1.5
still writes, with less margin than stated. At 119d9a1 the tail lengthens the pulse, and with MP4
bypassed alone the margin stays at 2.47 (tt), 2.41 (ss) and 2.32 (ff), so a chain one stacked device
shorter no longer fails the row. With MN31 shorted as well (the planted fault below) it falls to 1.11,
1.25 and 0.54, about as at 76231d8.

At 1.62 V and ss on the schematic the margin was 2.47 against 2.44 at 1.8 V, so supply droop moves the
pulse and the write pulse together (a scratch run of the pulse bench on tests/cases/ob_plff_1.cdl, the
schematic of the first sizing, with vdd set to 1.62 V in its header).

The planted fault tests/faults/pulse_delay.patch drops MP4 and gives MP3 a VPWR contact of its own, and
gives MN2's source a VGND contact of its own, which shorts MN31. signoff's faults check plants it in a
copy, rebuilds the views with `make views`, and reports it caught by the pulse margin row (under 1.5 at
all three corners, 0.535 at ff_125C_1v80) in the run at 119d9a1.

## Capture and hold

benches/ob_plff_1_capture.sp runs a 3 ns clock that is high for 2 ns, with 100 ps edges and Q into 5 fF.
It judges every capture by design review R8: Q must cross VDD/2 within 110% of the settled CLK to Q of its
direction (D set 0.5 ns before the edge) and must not cross again before the next rising edge. The cases
are captures of 1 0 1 1 0 0 with D set mid low phase, a 0-1-0 pulse on D while CLK is high 100 ps after
the hold time, and four edges (1 over 0, 1 over 1, 0 over 1, 0 over 0) after which D moves at the hold
time. capture_errors counts the failed captures and crossings; the spec row ob_plff_1_capture_errors holds
it at 0 at all three corners.

The stated hold time is 1200 ps, P's fall at ss_100C_1v80 (1066 ps after the edge at 119d9a1) with 134
ps to spare. The clock is high for 2 ns so that the hold cases and the D pulse, which ends 450 ps past the
hold time, fall in the high phase, and D still moves mid low phase. Before the chain tail the hold was
750 ps and the clock 2 ns with 1.3 ns high, and P fell 707 ps after the edge (76231d8).
`benches/run_deck.sh` on the deck with hold_ps changed, on the netlist of `make extract` at 119d9a1 at
ss, gives these errors, so a race through the open latch fails the row:

| hold_ps | 750 | 800 | 850 | 900 | 950 | 1050 | 1200 |
|---|---|---|---|---|---|---|---|
| capture_errors at ss | 3 | 3 | 3 | 3 | 0 | 0 | 0 |

Sign-off figures at commit 119d9a1, with those of 76231d8 and 6a2269b for the rows the changes moved:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| settled CLK to Q rise (ps) | 448.1 | 630.0 | 351.4 |
| settled CLK to Q fall (ps) | 470.2 | 626.5 | 376.0 |
| CLK rise to CKD fall (ps) | 476.4 | 698.2 | 384.2 |
| CLK rise to P fall (ps) | 751.5 | 1066.2 | 576.6 |
| settled CLK to Q rise / fall at 76231d8 (ps) | 449.6 / 453.7 | 628.2 / 606.6 | 357.4 / 363.4 |
| CLK rise to P fall at 76231d8 (ps) | 502.9 | 707.3 | 351.4 |
| settled CLK to Q rise / fall at 6a2269b (ps) | 507.1 / 564.9 | 722.4 / 763.2 | 413.6 / 456.0 |
| CLK rise to P fall at 6a2269b (ps) | 788.2 | 1117.6 | 606.7 |

The hold time and CLK to Q are long beside dfxtp_1's, because the window must hold the pulse over the
latch's write time at every corner, and Q follows M through QI and the output inverter.

## Shortest CLK high time

The pulse ends when CKD falls and MP10 pulls PB up, or when CLK falls and MP9 pulls it up, whichever
comes first, so a short CLK high phase shortens the pulse and does not leave the latch open (design
review S2). benches/ob_plff_1_clk_high.py bisects the CLK high time at which the pulse still writes, in
10 steps from 0 to 1 ns. A point passes when Q crosses VDD/2 once, within 110% of the settled CLK to Q,
and stays within 10% of VDD of the written value after D returns to the other value 2 ns after the
edge, in the low phase, until the next rising edge 6 ns after it. Every high time on a 100 ps grid above
the bisected one must pass as well. At commit 119d9a1, `benches/ob_plff_1_clk_high.py
build/extracted/ob_plff_1.spice CORNER` gives:

| corner | value written | settled CLK to Q (ps) | shortest CLK high (ps) |
|---|---|---|---|
| tt 25 C | 1 | 447.8 | 248.0 |
| tt 25 C | 0 | 470.0 | 176.8 |
| ss 100 C | 1 | 628.3 | 358.4 |
| ss 100 C | 0 | 625.6 | 240.2 |

The shortest CLK high time is 248.0 ps at tt and 358.4 ps at ss, set by the write of a 1.
tests/test_scratch_benches.py runs the point at ss with a 500 ps high phase on
tests/cases/ob_plff_1_keeper.spice, the extracted netlist of 6a2269b with MP9 as a keeper, where Q
follows D's return, and on cdl/ob_plff_1.cdl, where it holds. Liberty's min_pulse_width for CLK high is
not characterised yet (brief:min-pulse-width).

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns) at tt on the
netlist of `make extract` at commit 119d9a1, beside the figures of 76231d8 and 6a2269b and of the kit's
dfxtp_1 from the session at 76231d8 (the kit cell and the bench are unchanged, so dfxtp_1 was not rerun):

| data activity | ob_plff_1 at 119d9a1 (fJ) | at 76231d8 (fJ) | at 6a2269b (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) | ratio at 119d9a1 |
|---|---|---|---|---|---|
| 0, D low | 42.23 | 42.17 | 40.27 | 49.66 | 0.850 |
| 0, D high | 42.22 | 42.17 | 40.25 | 49.60 | 0.851 |
| 0.1 | 50.88 | 50.58 | 50.60 | 54.46 | 0.934 |
| 0.5 | 85.40 | 84.10 | 91.83 | 73.72 | 1.158 |
| 1 | 125.25 | 122.71 | 139.25 | 96.59 | 1.297 |

At activity 0.1 the cell takes 50.88 fJ, under the specification's target of 52.5 fJ and 0.934 of
dfxtp_1's 54.46 fJ on this bench, but over the aim of 0.9 of the target (47.25 fJ); the aim stands on the
pending list as study:ob_plff_1-energy. The first drawing took 52.75 fJ (commit 554b5e7). MP9 on CLK costs
1.9 fJ of CLK energy a clock against the keeper of 6a2269b, and every data change costs about 83 fJ,
against 99 fJ at 6a2269b and 48 fJ for dfxtp_1, so the cell takes more than the kit above an activity of
about 0.2.

`benches/energy_split.py build/extracted/ob_plff_1.spice ob_plff_1 tt PATTERN` at 119d9a1 books the VPWR
energy to the net that each pfet charges:

| net charged | D held (fJ) | activity 0.1 (fJ) |
|---|---|---|
| c1 | 11.85 | 11.85 |
| c2 (through MP3 and MP4) | 11.23 | 11.23 |
| CKD | 9.20 | 9.24 |
| PB | 0.03 | 2.96 |
| P | 0.00 | 1.06 |
| QI | 0.00 | 1.05 |
| Q | 0.00 | 1.06 |
| f1, DB | 0.00 | 0.51 |
| VPWR total | 32.30 | 38.94 |

CLK takes a further 9.54 fJ with D held. The three chain nodes and CLK take 41.8 fJ of the 42.2 fJ per
clock with D held, so the chain is where the cell's energy goes: each node drives three gates (two for
CKD) besides about 0.9 fF to 1.3 fF of wire, and the stacked stages add short-circuit current while their
slow edges pass. c1 takes 1.3 fJ more than at 76231d8, because it falls slowly through MN31 while MP1
turns on.

## CLK slew

The cell must capture over the CLK slew grid of the kit's Liberty files (20-80%): 0.01 to 1.5 ns at tt,
0.01 to 5.0 ns at ss and at least to 1.5 ns at ff. benches/ob_plff_1_clk_slew.py drives both CLK edges
with the given slew, and from a cleared latch writes 0, 1 and 0 on edges 40 ns apart, with D set mid low
phase. A slew passes when Q is under 10% of VDD after each 0 and over 90% after the 1, read 1 ns before
D next moves. At commit 119d9a1, `benches/ob_plff_1_clk_slew.py build/extracted/ob_plff_1.spice CORNER
SLEWS` gives:

| corner | CLK slew (ns) | CLK to Q rise (ps) | CLK to Q fall (ps) | capture |
|---|---|---|---|---|
| tt | 0.01 | 432.5 | 454.3 | pass |
| tt | 0.06 | 448.5 | 470.5 | pass |
| tt | 0.3 | 522.6 | 544.8 | pass |
| tt | 0.8 | 618.5 | 633.4 | pass |
| tt | 1.5 | 690.5 | 694.4 | pass |
| ss | 0.01 | 615.4 | 611.0 | pass |
| ss | 0.3 | 705.6 | 702.7 | pass |
| ss | 1.5 | 914.4 | 894.3 | pass |
| ss | 2.5 | 990.9 | 952.1 | pass |
| ss | 5.0 | 1053.5 | 966.6 | pass |
| ff | 0.01 | 338.9 | 363.3 | pass |
| ff | 0.3 | 413.2 | 436.4 | pass |
| ff | 0.8 | 484.6 | 499.0 | pass |
| ff | 1.5 | 537.7 | 539.1 | pass |

CLK to Q is taken from CLK at 50%. Before the chain tail, the cell (76231d8) stopped capturing at tt from
a slew of about 0.42 ns and at ff from 0.3 ns, because MP9 pulled PB up while CLK was still rising and c1
fell before MN11 conducted. MN31 holds c1 up long enough for MN11 to conduct with MP9 on CLK. CLK to Q
is shorter than with the keeper of 6a2269b by 58 ps (tt, 0.01 ns, rise) to 657 ps (ss, 5.0 ns, fall).
The schematic cdl/ob_plff_1.cdl captures at tt with 0.8, 1.2 and 1.5 ns.
tests/test_scratch_benches.py runs the bench at tt with 0.8 ns on that schematic, which must capture, and
on tests/cases/ob_plff_1.cdl, the first sizing, which must not.
