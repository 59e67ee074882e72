# ob_plff_1

ob_plff_1 is a rising-edge D flip-flop built as a static latch with its own pulse generator. A delay
chain and a dynamic gate turn each rising CLK edge into a short pulse on P, the latch's enable, and the
gate fires only when D differs from the stored Q. With D held, only CLK and the three chain nodes move.
The latch is static, so the cell holds its state for any clock-low or clock-high time. It has 30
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
| delay chain | MP1, MN2 / MP3, MP4, MN5 / MP6, MN7, MN8 | CLK to c1 to c2 to CKD, three inversions. The second stage pulls c2 up through two stacked pfets and the third pulls CKD down through two stacked nfets, which lengthens the edges that time the pulse without adding a stage. |
| pulse gate | MP9, MP10, MN11 to MN16 | PB is pulled down while CLK and CKD are both high and D differs from Q, through MN11 (CLK), one of the branches MN12 and MN13 (D and QI) or MN14 and MN15 (DB and M), and MN16 (CKD). MP9 (CLK) and MP10 (CKD) pull PB up at all other times. |
| enable driver | MP17, MN18 | P = not PB |
| latch | MP19, MN20; MN21, MP22; MP23, MN24; MP25 to MN28; MP29, MN30 | DB = not D for the gate. The transmission gate MN21 and MP22 passes D to M while P is high. QI = not M. The clocked inverter MP25 to MN28 drives M from QI while P is low. Q = not QI. |

At a rising CLK edge, CKD is still high for the delay of the chain. If D differs from Q, PB falls, P
rises and M takes D. As the latch flips, the gate's branch turns off, but PB has no pull-up until CKD
falls, so the pulse lasts for the full window and ends when MP10 pulls PB up. If D equals Q at the edge,
PB stays high and neither P, PB, M nor QI moves.

| node | kind | holds while |
|---|---|---|
| M, QI | static | P is low, through the clocked feedback |
| PB | dynamic for the window | CLK and CKD are both high and the gate does not conduct, at most one chain delay a clock |

PB is not a storage node of the cell's state. A D change inside the window can still fire the gate, which
is why the hold time below covers the whole window.

## Devices

All devices have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | c1 | CLK | VPWR |
| MN2 | sky130_fd_pr__special_nfet_01v8 | 0.36 | c1 | CLK | VGND |
| MP3 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | c2 | c1 | s1 |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | s1 | c1 | VPWR |
| MN5 | sky130_fd_pr__special_nfet_01v8 | 0.36 | c2 | c1 | VGND |
| MP6 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | CKD | c2 | VPWR |
| MN7 | sky130_fd_pr__special_nfet_01v8 | 0.36 | CKD | c2 | s2 |
| MN8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | s2 | c2 | VGND |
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

Four gates sit on CLK (MP1, MN2, MP9, MN11), and eight more on the chain nodes c1, c2 and CKD, so twelve
gates switch at every clock. The six gates on P and PB (MP17, MN18, MN21, MP22, MP26, MN27) switch only
when the latch is written. The schematic is cdl/ob_plff_1.cdl.

The first drawing (commit b246af5) had MP17 and MN18 at 0.42 and 0.36 um and the stack nfets at 0.42 um.
On its netlist from `signoff extract signoff/obrine.toml ob_plff_1`, the pulse bench of that time (which
took P's 10% to 90% edges) found that P never reached 90% at ff_125C_1v80 and that the pulse cleared the
latch's write pulse by only 1.31 (tt) and 1.36 (ss). The enable driver and the stack were widened to the
sizes above (commit 52d822f).

## Layout

| quantity | ob_plff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| width | 11.50 um (25 unithd sites) | 7.36 um (16 sites) |
| area | 31.28 um2 | 20.02 um2 |
| transistors | 30 | 24 |

The area is the figure ob_plff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 76231d8. The
n row needs at least six diffusion strips for its net graph, which with the latch's crossing clock gates
sets the width. The delay chain runs from right to left: the CLK stage stands beside the pulse gate's
CLK devices, one poly bar joins the gates of MP1, MN2, MP9 and MN11, and the CKD stage sits at the left
edge. PB and y cross the chain on met1 to reach MP10 and MN16 there. The first drawing (6c38721) had the
chain the other way round, with a 3.6 um met1 CLK strap. Wiring capacitance in the extracted netlist:

| net | 6c38721 (fF) | 76231d8 (fF) |
|---|---|---|
| PB | 2.62 | 3.19 |
| QI | 2.94 | 2.62 |
| M | 2.18 | 2.19 |
| P | 1.45 | 1.45 |
| y | 0.64 | 1.14 |
| c1 | 0.86 | 0.93 |
| c2 | 0.92 | 0.90 |
| CLK | 1.51 | 0.83 |
| CKD | 0.88 | 0.82 |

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

Figures of `signoff run signoff/obrine.toml` at commit 76231d8, from the run logs under
build/signoff/obrine-gds/spec/ob_plff_1_pulse/:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| pulse width at P, writing 1 / 0 (ps) | 320.0 / 298.2 | 473.1 / 435.7 | 198.0 / 190.8 |
| P 10-50% rise, writing 1 / 0 (ps) | 43.5 / 46.9 | 57.4 / 61.0 | 41.6 / 46.1 |
| minimum write pulse, 1 / 0 (ps) | 142.2 / 95.7 | 214.1 / 147.3 | 105.5 / 77.0 |
| pulse_margin | 2.097 | 2.035 | 1.809 |

The spec row ob_plff_1_pulse_margin holds pulse_margin at 1.5 or more at all three corners. The margin is
stated at 1.5 for two reasons. First, the pulse and the write pulse both depend on local mismatch, which
no corner shows. `benches/ob_plff_1_mismatch.py HEADER build/extracted/ob_plff_1.spice 32` (commit
76231d8, HEADER being the pulse bench's header of that corner from the sign-off run) gives:

| corner | margin mean | sigma | least of 32 |
|---|---|---|---|
| ss 100 C | 2.032 | 0.129 | 1.814 |
| ff 125 C | 1.784 | 0.125 | 1.498 |

Second, a chain that is one stacked device shorter must fail the row. With MP4 bypassed (the planted
fault below), the margin falls to 1.12 (tt), 1.25 (ss) and 0.56 (ff). A limit of 1.5 lies 2.3 sigma
under the ff mean and above every value of the shortened chain. One of the 32 ff samples falls just
under it (1.498): the row holds the nominal extraction, and a mismatch sample under 1.5 still writes,
with less margin than stated. At 1.62 V and ss on the schematic
the margin was 2.47 against 2.44 at 1.8 V, so supply droop moves the pulse and the write pulse together (a scratch run of the pulse bench on
tests/cases/ob_plff_1.cdl, the schematic of the first sizing, with vdd set to 1.62 V in its header).

The planted fault tests/faults/pulse_delay.patch drops MP4 and runs MP3's strip on from MP1's VPWR
contact as bare diffusion. signoff's faults check plants it in a copy, rebuilds the views with `make
views`, and reports it caught by the pulse margin row (0.557 at ff_125C_1v80, all three corners under 1.5)
in the run at 76231d8.

## Capture and hold

benches/ob_plff_1_capture.sp runs a 2 ns clock that is high for 1.3 ns, with 100 ps edges and Q into 5 fF.
It judges every capture by design review R8: Q must cross VDD/2 within 110% of the settled CLK to Q of its
direction (D set 0.5 ns before the edge) and must not cross again before the next rising edge. The cases
are captures of 1 0 1 1 0 0 with D set mid low phase, a 0-1-0 pulse on D while CLK is high 100 ps after
the hold time, and four edges (1 over 0, 1 over 1, 0 over 1, 0 over 0) after which D moves at the hold
time. capture_errors counts the failed captures and crossings; the spec row ob_plff_1_capture_errors holds
it at 0 at all three corners.

The stated hold time is 750 ps. It was set at 6c38721 as P's fall at ss_100C_1v80 (700 ps after the
edge) plus 50 ps; at 76231d8 P falls 707 ps after the edge, 43 ps inside it. `benches/run_deck.sh` on the
deck with hold_ps set to 450, 550 and 650, on the netlist of 76231d8 at ss, gives 2, 3 and 0 errors, so a
race through the open latch fails the row. Sign-off figures at commit 76231d8:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| settled CLK to Q rise (ps) | 449.6 | 628.2 | 357.4 |
| settled CLK to Q fall (ps) | 453.7 | 606.6 | 363.4 |
| CLK rise to CKD fall (ps) | 249.5 | 366.4 | 185.5 |
| CLK rise to P fall (ps) | 502.9 | 707.3 | 351.4 |

The hold time and CLK to Q are long beside dfxtp_1's, because the window must hold the pulse over the
latch's write time at every corner, and Q follows M through QI and the output inverter.

## Shortest CLK high time

If CLK falls before CKD, MP9 ends the pulse early, so a short CLK high phase can cut the pulse below the
write pulse while setup and hold are met (design review S2). benches/ob_plff_1_clk_high.py bisects the
CLK high time at which the pulse still writes, by the capture criterion above, in 10 steps from 0 to 1
ns. At commit 76231d8, `benches/ob_plff_1_clk_high.py build/extracted/ob_plff_1.spice ss` gives:

| value written | settled CLK to Q (ps) | shortest CLK high (ps) |
|---|---|---|
| 1 | 626.7 | 373.0 |
| 0 | 606.7 | 233.4 |

The shortest CLK high time of the cell at ss is therefore 373.0 ps, with a resolution of 1 ps.
Liberty's min_pulse_width for CLK high is not characterised yet (brief:min-pulse-width).

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns) on the netlists
of `signoff extract signoff/obrine.toml` at commit 76231d8, at tt, both cells in the same session:

| data activity | ob_plff_1 (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) | ratio |
|---|---|---|---|
| 0, D low | 42.17 | 49.66 | 0.849 |
| 0, D high | 42.17 | 49.60 | 0.850 |
| 0.1 | 50.58 | 54.46 | 0.929 |
| 0.5 | 84.10 | 73.72 | 1.141 |
| 1 | 122.71 | 96.59 | 1.270 |

At activity 0.1 the cell takes 50.58 fJ, under the specification's target of 52.5 fJ and 0.929 of
dfxtp_1's 54.46 fJ on this bench, but over the aim of 0.9 of the target (47.25 fJ); the aim stands on the
pending list as study:ob_plff_1-energy. The first drawing took 52.75 fJ (commit 554b5e7); most of the
2.2 fJ came from the shorter CLK wiring. Every data change costs about 84 fJ, against 48 fJ for dfxtp_1,
because P, PB, M and QI carry long wires, so the cell takes more than the kit above an activity of
about 0.2.

`benches/energy_split.py build/extracted/ob_plff_1.spice ob_plff_1 tt PATTERN` books the VPWR energy to the
net that each pfet charges:

| net charged | D held (fJ) | activity 0.1 (fJ) |
|---|---|---|
| c2 (through MP3 and MP4) | 11.48 | 11.47 |
| c1 | 10.50 | 10.50 |
| CKD | 9.34 | 9.36 |
| PB | 0.03 | 2.82 |
| P | 0.00 | 1.08 |
| Q | 0.00 | 1.06 |
| QI | 0.00 | 1.05 |
| f1, DB | 0.00 | 0.71 |
| VPWR total | 31.34 | 38.06 |

CLK takes a further 10.49 fJ with D held. The three chain nodes and CLK take 41.8 fJ of the 42.2 fJ per
clock with D held, so the chain is where the cell's energy goes: each node drives three gates (two for
CKD) besides about 0.9 fF of wire, and the stacked stages add short-circuit current while their slow
edges pass.

## Limits found so far

The characteriser of issue 10, in a run on the drawing as at commit 2abeac3 (branch char, not merged),
found that ob_plff_1 at tt stops capturing when CLK's 20-80% slew reaches about 0.42 ns, well inside
dfxtp_1's slew grid, which runs to 1.5 ns. At ss it captured at every slew of the grid. A scratch deck on
the netlist of 76231d8 at tt (one capture of a 1 over a 0, CLK ramps of 0.5 ns and 0.7 ns from 0 to 100%)
captured with the 0.5 ns ramp (0.30 ns from 20% to 80%) and not with the 0.7 ns ramp (0.42 ns), although P
still rose to 1.83 V. The cause is not found yet. The cell needs either a max_transition on CLK in its
Liberty or a pulse generator that writes with slow edges; it stands on the pending list as
study:ob_plff_1-clk-slew.
