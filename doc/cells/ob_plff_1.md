# ob_plff_1

ob_plff_1 is a rising-edge D flip-flop built as a static latch with its own pulse generator. A delay
chain and a dynamic gate turn each rising CLK edge into a short pulse on P, the latch's enable, and the
gate fires only when D differs from the stored Q. With D held, only CLK, the three chain nodes and the
two inner nodes of the chain's first stage move. The latch is static, so the cell holds its state for any
clock-low or clock-high time. It has 30 transistors. Every pfet is pfet_01v8_hvt, and the pulse margin
holds at every corner without a pfet_01v8 on the clock path.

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
| delay chain | MP1, MN2, MN3, MN4 / MP5, MN6 / MP7, MN8 | CLK to c1 to c2 to CKD, three inversions. The first stage pulls c1 down through MN2 and MN3, both on CLK, in series with MN4, whose gate is tied to VPWR and whose channel is 1.0 um long. The second and third stages are plain inverters. |
| pulse gate | MP9, MP10, MN11 to MN16 | PB is pulled down while CLK and CKD are both high and D differs from Q, through MN11 (CLK), one of the branches MN12 and MN13 (D and QI) or MN14 and MN15 (DB and M), and MN16 (CKD). MP9 (CLK) and MP10 (CKD) pull PB up at all other times. |
| enable driver | MP17, MN18 | P = not PB |
| latch | MP19, MN20; MN21, MP22; MP23, MN24; MP25 to MN28; MP29, MN30 | DB = not D for the gate. The transmission gate MN21 and MP22 passes D to M while P is high. QI = not M. The clocked inverter MP25 to MN28 drives M from QI while P is low. Q = not QI. |

At a rising CLK edge, CKD is still high for the delay of the chain. If D differs from Q, PB falls, P
rises and M takes D. As the latch flips, the gate's branch turns off, but PB has no pull-up until CKD
falls, so the pulse lasts for the full window and ends when MP10 pulls PB up. If D equals Q at the edge,
PB stays high and neither P, PB, M nor QI moves.

The pulse gate conducts hard only once CLK is well above the nfet threshold, because MN11 works through
three more nfets and, until CLK nears the rail, against MP9. On a slow CLK edge PB therefore falls late, and a
chain that starts when CLK passes an ordinary inverter threshold closes the window before the latch is
written. MN4 acts as a resistor under MN2 and MN3, so the first stage draws little current while CLK is
part way up, much as the pulse gate does, and c1 falls shortly after PB at any CLK slew of the kit's
grid. The window then stays open for at least the delay of the second and third stages after PB has
fallen (section CLK slew).

| node | kind | holds while |
|---|---|---|
| M, QI | static | P is low, through the clocked feedback |
| PB | dynamic for the window | CLK and CKD are both high and the gate does not conduct, at most one chain delay a clock |

PB is not a storage node of the cell's state. A D change inside the window can still fire the gate, which
is why the hold time below covers the whole window.

## Devices

All devices have L = 0.15 um but MN4, which has L = 1.0 um. The pfet bodies are on VPB and the nfet
bodies on VNB.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | c1 | CLK | VPWR |
| MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | c1 | CLK | s1 |
| MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | s1 | CLK | s0 |
| MN4 | sky130_fd_pr__nfet_01v8 | 0.42 | s0 | VPWR | VGND |
| MP5 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | c2 | c1 | VPWR |
| MN6 | sky130_fd_pr__nfet_01v8 | 0.42 | c2 | c1 | VGND |
| MP7 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | CKD | c2 | VPWR |
| MN8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | CKD | c2 | VGND |
| MP9 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | PB | CLK | VPWR |
| MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | PB | CKD | VPWR |
| MN11 | sky130_fd_pr__nfet_01v8 | 0.55 | PB | CLK | x |
| MN12 | sky130_fd_pr__nfet_01v8 | 0.55 | x | D | xa |
| MN13 | sky130_fd_pr__nfet_01v8 | 0.55 | xa | QI | y |
| MN14 | sky130_fd_pr__nfet_01v8 | 0.55 | x | DB | xb |
| MN15 | sky130_fd_pr__nfet_01v8 | 0.55 | xb | M | y |
| MN16 | sky130_fd_pr__nfet_01v8 | 0.55 | y | CKD | VGND |
| MP17 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | P | PB | VPWR |
| MN18 | sky130_fd_pr__nfet_01v8 | 0.55 | P | PB | VGND |
| MP19 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | DB | D | VPWR |
| MN20 | sky130_fd_pr__special_nfet_01v8 | 0.36 | DB | D | VGND |
| MN21 | sky130_fd_pr__special_nfet_01v8 | 0.36 | M | P | D |
| MP22 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | M | PB | D |
| MP23 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QI | M | VPWR |
| MN24 | sky130_fd_pr__special_nfet_01v8 | 0.36 | QI | M | VGND |
| MP25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | f1 | QI | VPWR |
| MP26 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | M | P | f1 |
| MN27 | sky130_fd_pr__special_nfet_01v8 | 0.36 | M | PB | f2 |
| MN28 | sky130_fd_pr__special_nfet_01v8 | 0.36 | f2 | QI | VGND |
| MP29 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | Q | QI | VPWR |
| MN30 | sky130_fd_pr__nfet_01v8 | 0.55 | Q | QI | VGND |

Five gates sit on CLK (MP1, MN2, MN3, MP9, MN11), and six more on the chain nodes c1, c2 and CKD, so
eleven gates switch at every clock. MN2, MN3 and MN6 are 0.42 um wide so that MN6, MN4, MN3 and MN2 form
one strip of even width. The six gates on P and PB (MP17, MN18, MN21, MP22, MP26, MN27) switch only when
the latch is written. The schematic is cdl/ob_plff_1.cdl.

The first drawing (commit b246af5) had MP17 and MN18 at 0.42 and 0.36 um and the stack nfets at 0.42 um.
On its netlist from `signoff extract signoff/obrine.toml ob_plff_1`, the pulse bench of that time (which
took P's 10% to 90% edges) found that P never reached 90% at ff_125C_1v80 and that the pulse cleared the
latch's write pulse by only 1.31 (tt) and 1.36 (ss). The enable driver and the stack were widened to the
sizes above (commit 52d822f).

## Layout

| quantity | ob_plff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| width | 12.88 um (28 unithd sites) | 7.36 um (16 sites) |
| area | 35.03 um2 | 20.02 um2 |
| transistors | 30 | 24 |

The area is the figure ob_plff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 3d065e4. The n
row needs at least six diffusion strips for its net graph, which with the latch's crossing clock gates
sets the width. The delay chain runs from right to left: the CLK stage stands beside the pulse gate's CLK
devices, one poly bar joins the gates of MP1, MN2, MN3, MP9 and MN11, and the CKD stage sits at the left
edge. MN6, MN4, MN3 and MN2 share one n strip, with uncontacted nodes between MN4, MN3 and MN2, and MN4's
long gate rises to a VPWR contact over the bare p row between MP5 and MP1. The first stage's pull-down
costs three sites over the drawing of 76231d8 (25 sites, 31.28 um2). PB and y cross the chain on met1 to
reach MP10 and MN16. The first drawing (6c38721) had the chain the other way round, with a 3.6 um met1
CLK strap. Wiring capacitance in the netlist of `signoff extract signoff/obrine.toml ob_plff_1` at each
commit (the sum of its capacitors on the net):

| net | 6c38721 (fF) | 76231d8 (fF) | 3d065e4 (fF) |
|---|---|---|---|
| PB | 2.62 | 3.19 | 3.36 |
| QI | 2.94 | 2.62 | 2.62 |
| M | 2.18 | 2.19 | 2.19 |
| P | 1.45 | 1.45 | 1.45 |
| y | 0.64 | 1.14 | 1.34 |
| c1 | 0.86 | 0.93 | 1.03 |
| c2 | 0.92 | 0.90 | 0.79 |
| CLK | 1.51 | 0.83 | 0.86 |
| CKD | 0.88 | 0.82 | 0.77 |

tests/test_pin_access.py finds an OpenROAD access point for CLK, D and Q on lef/ob_plff_1.lef.

## Pulse margin

benches/ob_plff_1_pulse.py is the pulse bench, run by signoff at every corner on its extraction of the
GDS view. It fires the pulse at a clocked edge (100 ps CLK edges, Q into 5 fF), once writing 1 and once
writing 0, and measures the width of P at 50% and its 10% to 50% edges. It then builds a copy of the
latch from the same extracted netlist, without the devices that drive P and PB and with every parasitic
capacitor, drives P and PB with complementary ideal pulses whose edges have the in-cell slopes, and
bisects the least width that writes each value, in 10 steps over 0 to 400 ps after showing that the
bracket's ends fail and pass. pulse_margin is the lesser pulse width over the greater minimum write
pulse.

Figures of `signoff run signoff/obrine.toml` at commit 3d065e4, from the run logs under
build/signoff/obrine-gds/spec/ob_plff_1_pulse/:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| pulse width at P, writing 1 / 0 (ps) | 306.9 / 281.7 | 444.4 / 402.4 | 218.8 / 202.7 |
| P 10-50% rise, writing 1 / 0 (ps) | 43.6 / 47.1 | 57.4 / 61.0 | 41.9 / 46.3 |
| minimum write pulse, 1 / 0 (ps) | 142.2 / 95.7 | 214.1 / 147.3 | 105.5 / 77.0 |
| pulse_margin | 1.981 | 1.880 | 1.922 |

At 76231d8, with the chain of stacked stages, the margin was 2.097 (tt), 2.035 (ss) and 1.809 (ff).

The spec row ob_plff_1_pulse_margin holds pulse_margin at 1.5 or more at all three corners. The margin is
stated at 1.5 for two reasons. First, the pulse and the write pulse both depend on local mismatch, which
no corner shows. `benches/ob_plff_1_mismatch.py HEADER build/extracted/ob_plff_1.spice 32` (commit
3d065e4, HEADER being the pulse bench's header of that corner from the sign-off run) gives:

| corner | margin mean | sigma | least of 32 |
|---|---|---|---|
| ss 100 C | 1.888 | 0.090 | 1.672 |
| ff 125 C | 1.938 | 0.089 | 1.739 |

Second, a chain that is one device shorter must fail the row. With MN4 bypassed (the planted fault
below), the margin falls to 1.04 (tt), 1.05 (ss) and 0.65 (ff). A limit of 1.5 lies 4.3 sigma under
the ss mean and above every value of the shortened chain, and no sample of either corner falls under it.
At 1.62 V and ss the margin is 1.888 against 1.880 at 1.8 V, so supply droop moves the pulse and the
write pulse together (a scratch run of the pulse bench on the netlist of 3d065e4 with its sources at
1.62 V).

The planted fault tests/faults/pulse_delay.patch drops MN4 and runs the first stage's strip on from MN6's
VGND contact to MN3 as bare diffusion, so c1 falls through MN2 and MN3 alone. signoff's faults check
plants it in a copy, rebuilds the views with `make views`, and reports it caught by the pulse margin row
(0.649 at ff_125C_1v80, all three corners from 0.649 to 1.046) in the run at 3d065e4. Shorting MN3
instead leaves the margin at 1.78 (tt), 1.69 (ss) and 1.67 (ff), in a scratch run of the pulse bench on
the netlist of 3d065e4 with MN3's drain joined to its source, so the row does not see the loss of one
clocked nfet of the stack.

## Capture and hold

benches/ob_plff_1_capture.sp runs a 2 ns clock that is high for 1.3 ns, with 100 ps edges and Q into 5 fF.
It judges every capture by design review R8: Q must cross VDD/2 within 110% of the settled CLK to Q of its
direction (D set 0.5 ns before the edge) and must not cross again before the next rising edge. The cases
are captures of 1 0 1 1 0 0 with D set mid low phase, a 0-1-0 pulse on D while CLK is high 100 ps after
the hold time, and four edges (1 over 0, 1 over 1, 0 over 1, 0 over 0) after which D moves at the hold
time. capture_errors counts the failed captures and crossings; the spec row ob_plff_1_capture_errors holds
it at 0 at all three corners.

The stated hold time is 750 ps. It was set at 6c38721 as P's fall at ss_100C_1v80 (700 ps after the
edge) plus 50 ps; at 3d065e4 P falls 683 ps after the edge, 67 ps inside it (707 ps at 76231d8).
`benches/run_deck.sh` on the deck with hold_ps set to 450, 550 and 650, on the netlist of 3d065e4 at ss,
gives 2, 3 and 0 errors, so a race through the open latch fails the row. Sign-off figures at commit
3d065e4:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| settled CLK to Q rise (ps) | 459.9 | 643.9 | 353.0 |
| settled CLK to Q fall (ps) | 457.4 | 611.1 | 367.2 |
| CLK rise to CKD fall (ps) | 247.6 | 359.6 | 208.1 |
| CLK rise to P fall (ps) | 493.2 | 683.4 | 375.5 |

The hold time and CLK to Q are long beside dfxtp_1's, because the window must hold the pulse over the
latch's write time at every corner, and Q follows M through QI and the output inverter. These figures
hold for 100 ps CLK edges. With slower edges the pulse ends later after CLK's 50% point (section CLK
slew), so the hold time that the characteriser finds grows with CLK slew.

## CLK slew

benches/ob_plff_1_clk_slew.py runs five rising edges with linear CLK ramps of one 20-80% time, 16 ns
apart with 8 ns high phases, Q into 5 fF. From a stored 1 each edge writes the other value (0 1 0 1 0),
with D set 12 ns before it, and D moves again mid high phase, so that every falling edge meets a D that
differs from Q. A slew passes when Q holds each written value from 2.5 ns after its edge until 2 ns
before the next one, and the script exits with 1 if any slew fails. `benches/ob_plff_1_clk_slew.py
build/extracted/ob_plff_1.spice CORNER` (script at commit de0e979, netlist of 3d065e4) gives, over the
CLK slew index of dfxtp_1's Liberty, the least P width and the latest fall of P after CLK's 50% point:

| CLK slew 20-80% (ns) | tt 25 C (ps) | ss 100 C (ps) | ff 125 C (ps) |
|---|---|---|---|
| 0.01 | 282 / 479 | 405 / 671 | 206 / 367 |
| 0.023 | 282 / 481 | 404 / 673 | 205 / 369 |
| 0.053 | 283 / 492 | 404 / 682 | 205 / 376 |
| 0.122 | 284 / 516 | 405 / 706 | 206 / 396 |
| 0.282 | 289 / 570 | 412 / 766 | 209 / 441 |
| 0.651 | 289 / 643 | 427 / 874 | 218 / 505 |
| 1.5 | 294 / 730 | 455 / 1013 | 266 / 611 |

Every capture passes at every slew and corner. The ss Liberty's index reaches 5.0 ns, past this
script's 8 ns high phase. The CLK slew script of commit 84c857e, with 40 ns clock periods, captured on
the netlist of 3d065e4 at ss with 0.01, 1.5, 2.5 and 5.0 ns (CLK to Q rise / fall 627 / 595, 908 / 876,
981 / 935 and 1037 / 950 ps), and the characteriser captures over the whole index at both Liberty
corners (doc/characterisation.md). With D ramped over 1.5 ns (20-80%, `--d-slew 1.5`) and
settled long before each rising edge, every capture passes as well, with the same figures. The same
script on the netlist of 76231d8 fails at tt from 0.651 ns and at ff from 0.282 ns, where P no longer
rises, and passes at ss.

The pulse width changes by less than 30 ps from 0.01 ns to 0.651 ns and grows at 1.5 ns, where c1 falls
further behind PB. In a scratch copy of the bench's deck that also writes c1 and PB, on the netlist of
3d065e4 at 1.5 ns, c1 falls through VDD/2 300 ps after CLK's 50% point at tt (CLK at 1.12 V), 419 ps at
ss and 314 ps at ff, and PB 43 to 93 ps before it. On the netlist of 76231d8, c1 fell 13 ps after CLK's
50% point at tt and 132 ps before it at ff, while PB had hardly moved. The pulse also ends later after
CLK's 50% point as the slew grows, by up to 342 ps at ss, which the hold time of a slow CLK edge must
cover.

## Shortest CLK high time

If CLK falls before CKD, MP9 ends the pulse early, so a short CLK high phase can cut the pulse below the
write pulse while setup and hold are met (design review S2). benches/ob_plff_1_clk_high.py bisects the
CLK high time at which the pulse still writes, by the capture criterion above, in 10 steps from 0 to 1
ns. D then returns to the other value in the low phase, and Q must hold until the next edge, so a pulse
that leaves the latch open fails too (tests/cases/ob_plff_1_keeper.spice, a variant with MP9 on P, fails
this way). On the extracted netlist of the layout of 3d065e4, `benches/ob_plff_1_clk_high.py
build/extracted/ob_plff_1.spice ss` (and `tt`) gives:

| corner | value written | settled CLK to Q (ps) | shortest CLK high (ps) |
|---|---|---|---|
| ss | 1 | 641.7 | 410.2 |
| ss | 0 | 611.2 | 237.3 |
| tt | 1 | 459.5 | 284.2 |
| tt | 0 | 457.3 | 174.8 |

The shortest CLK high time at ss is therefore 410.2 ps, with a resolution of 1 ps, for 100 ps edges.
Liberty's min_pulse_width for CLK high is the characteriser's figure by CLK slew (doc/characterisation.md).

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns) on the netlists
of `signoff extract signoff/obrine.toml` at commit 3d065e4, at tt, both cells in the same session:

| data activity | ob_plff_1 (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) | ratio |
|---|---|---|---|
| 0, D low | 40.18 | 49.66 | 0.809 |
| 0, D high | 40.15 | 49.60 | 0.809 |
| 0.1 | 48.68 | 54.46 | 0.894 |
| 0.5 | 82.60 | 73.72 | 1.120 |
| 1 | 121.65 | 96.59 | 1.259 |

At activity 0.1 the cell takes 48.68 fJ, under the specification's target of 52.5 fJ and 0.894 of
dfxtp_1's 54.46 fJ on this bench, but over the aim of 0.9 of the target (47.25 fJ); the aim stands on the
pending list as study:ob_plff_1-energy. The drawing of 76231d8 took 50.58 fJ. The plain second and third
stages drive two gates each where the stacked stages drove three, which saves more than the fifth CLK
gate costs, and MN4 adds no switched gate. Every data change costs about 81 fJ, against 47 fJ for
dfxtp_1, because P, PB, M and QI carry long wires, so the cell takes more than the kit above an activity
of about 0.25.

`benches/energy_split.py build/extracted/ob_plff_1.spice ob_plff_1 tt PATTERN` books the VPWR energy to
the net that each pfet charges (PATTERN "0 (D low)" and 0.1):

| net charged | D held (fJ) | activity 0.1 (fJ) |
|---|---|---|
| c1 | 10.63 | 10.63 |
| c2 | 9.16 | 9.15 |
| CKD | 8.72 | 8.75 |
| PB | 0.03 | 2.89 |
| P | 0.00 | 1.08 |
| Q | 0.00 | 1.06 |
| QI | 0.00 | 1.05 |
| f1, DB | 0.00 | 0.76 |
| VPWR total | 28.52 | 35.37 |

CLK takes a further 11.29 fJ with D held (10.49 fJ at 76231d8, with four gates on CLK). The three chain
nodes and CLK take 39.8 fJ of the 40.2 fJ per clock with D held, so the chain is still where the cell's
energy goes: each node drives two gates besides 0.8 to 1.0 fF of wire, and c1, which the stack pulls
down more slowly than an inverter would, adds short-circuit current in the second stage.

## Limits found so far

The characteriser of issue 10, in a run on the drawing as at commit 2abeac3 (branch char, not merged),
found that ob_plff_1 at tt stopped capturing when CLK's 20-80% slew reached about 0.42 ns, well inside
dfxtp_1's slew grid, which runs to 1.5 ns. The chain of that drawing started the window when CLK passed
its first inverter's threshold, while the pulse gate conducts only once CLK is near the rail, so on a
slow edge the window closed before PB had fallen far. The first stage of 3d065e4 removes the limit over
the whole grid at tt, ss and ff (section CLK slew), at the cost of three sites and of a hold time that
grows with CLK slew.
