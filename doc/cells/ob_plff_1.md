# ob_plff_1

ob_plff_1 is a rising-edge D flip-flop built as a static latch with its own pulse generator. A delay
chain and a dynamic gate turn each rising CLK edge into a short pulse on P, the latch's enable, and the
gate fires only when D differs from the stored Q. With D held, only CLK, the three chain nodes and the
inner nodes of the chain's first stage move. The latch is static, so the cell holds its state for any
clock-low or clock-high time. It has 35 transistors, all at L = 0.15 um. Every pfet is pfet_01v8_hvt, and
the pulse margin holds at every corner without a pfet_01v8 on the clock path.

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
| delay chain | MP1, MN2, MN3, MN4A to MN4D / MP5, MN6 / MP7, MN8 | CLK to c1 to c2 to CKD, three inversions. The first stage pulls c1 down through MN2 and MN3, both on CLK, in series with MN4A to MN4D, whose gates are tied to VPWR. The second and third stages are plain inverters. |
| pulse gate | MP9, MP10, MN11 to MN16 | PB is pulled down while CLK and CKD are both high and D differs from Q, through MN11 (CLK), one of the branches MN12 and MN13 (D and QI) or MN14 and MN15 (DB and M), and MN16 (CKD). MP9 (CLK) and MP10 (CKD) pull PB up at all other times. |
| enable driver | MP17, MN18 | P = not PB |
| latch enable | MP31, MN32 | PN = not P, for the latch alone |
| latch | MP19, MN20; MN21, MP22; MP23, MN24; MP25 to MN28; MP29, MN30 | DB = not D for the gate. The transmission gate MN21 (P) and MP22 (PN) passes D to M while P is high. QI = not M. The clocked inverter MP25 to MN28, with MP26 on P and MN27 on PN, drives M from QI while P is low. Q = not QI. |

At a rising CLK edge, CKD is still high for the delay of the chain. If D differs from Q, PB falls, P
rises, PN falls and M takes D. As the latch flips, the gate's branch turns off, but PB has no pull-up until
CKD falls, so the pulse lasts for the full window and ends when MP10 pulls PB up. If D equals Q at the
edge, PB stays high and neither P, PN, M nor QI moves.

PB rises slowly at the end of the pulse, because MP10 is a 0.42 um pfet, kept small since its gate is on
CKD, which switches at every clock. P falls only when PB passes the enable driver's threshold, and no gate
of the latch is on PB. MP22 and MN27 take PN, which rises one inverter delay after P has fallen, so the
transmission gate stays fully on and the feedback stays off for the whole of P's width. With a weak D
driver the write of a 1 therefore has all of P's width to charge M through MP22.

The pulse gate conducts hard only once CLK is well above the nfet threshold, because MN11 works through
three more nfets and, until CLK nears the rail, against MP9. On a slow CLK edge PB therefore falls late,
and a chain that starts when CLK passes an ordinary inverter threshold closes the window before the latch
is written. MN4A to MN4D act as a resistor under MN2 and MN3, so the first stage draws little current
while CLK is part way up, much as the pulse gate does, and c1 falls after PB at every CLK slew of the
kit's grid. The window then stays open for at least the delay of the second and third stages after PB
has fallen (section CLK slew).

| node | kind | holds while |
|---|---|---|
| M, QI | static | P is low, through the clocked feedback |
| PB | dynamic for the window | CLK and CKD are both high and the gate does not conduct, at most one chain delay a clock |

PB is not a storage node of the cell's state. A D change inside the window can still fire the gate, which
is why the hold time below covers the whole window.

## Devices

The pfet bodies are on VPB and the nfet bodies on VNB. Every device has L = 0.15 um.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | c1 | CLK | VPWR |
| MN2 | sky130_fd_pr__nfet_01v8 | 0.42 | c1 | CLK | s1 |
| MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | s1 | CLK | s0 |
| MN4A | sky130_fd_pr__nfet_01v8 | 0.42 | h1 | VPWR | VGND |
| MN4B | sky130_fd_pr__nfet_01v8 | 0.42 | h2 | VPWR | h1 |
| MN4C | sky130_fd_pr__nfet_01v8 | 0.42 | h3 | VPWR | h2 |
| MN4D | sky130_fd_pr__nfet_01v8 | 0.42 | s0 | VPWR | h3 |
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
| MP31 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | PN | P | VPWR |
| MN32 | sky130_fd_pr__special_nfet_01v8 | 0.36 | PN | P | VGND |
| MP19 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | DB | D | VPWR |
| MN20 | sky130_fd_pr__special_nfet_01v8 | 0.36 | DB | D | VGND |
| MN21 | sky130_fd_pr__special_nfet_01v8 | 0.36 | M | P | D |
| MP22 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | M | PN | D |
| MP23 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QI | M | VPWR |
| MN24 | sky130_fd_pr__special_nfet_01v8 | 0.36 | QI | M | VGND |
| MP25 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | f1 | QI | VPWR |
| MP26 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | M | P | f1 |
| MN27 | sky130_fd_pr__special_nfet_01v8 | 0.36 | M | PN | f2 |
| MN28 | sky130_fd_pr__special_nfet_01v8 | 0.36 | f2 | QI | VGND |
| MP29 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | Q | QI | VPWR |
| MN30 | sky130_fd_pr__nfet_01v8 | 0.55 | Q | QI | VGND |

Five gates sit on CLK (MP1, MN2, MN3, MP9, MN11), and six more on the chain nodes c1, c2 and CKD, so
eleven gates switch at every clock. MN2, MN3, MN4A to MN4D and MN6 are 0.42 um wide so that they form one
strip of even width. The gates on P, PB and PN (MP17, MN18, MP31, MN32, MN21, MP22, MP26, MN27) switch
only when the latch is written. The schematic is cdl/ob_plff_1.cdl.

## Layout

| quantity | ob_plff_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| width | 14.26 um (31 unithd sites) | 7.36 um (16 sites) |
| area | 38.79 um2 | 20.02 um2 |
| transistors | 35 | 24 |

The area is the figure ob_plff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 53a8f1a. The n
row has seven diffusion strips, which with the latch's crossing clock gates set the width. The delay
chain runs from right to left: the CLK stage stands beside the pulse gate's CLK devices, one poly bar
joins the gates of MP1, MN2, MN3, MP9 and MN11, and the CKD stage sits at the left edge. MN6, MN4A to
MN4D, MN3 and MN2 share one n strip, whose nodes from MN4A to MN2 have no contact. A poly bar joins the
four held-on gates above their strip, and MN4D's gate rises to a VPWR contact over the bare p row between
MP5 and MP1. The enable driver is followed by MP31 and MN32 on a strip of their own, whose gate takes P
from the driver's drains along li1. PB reaches only the enable driver, on met1 from the pulse gate, and
PN runs on met1 to MP22 and MN27.

Wiring capacitance in the netlist of `signoff extract signoff/obrine.toml ob_plff_1` at commit c989480 (the
sum of its capacitors on the net):

| net | fF |
|---|---|
| QI | 2.79 |
| D | 2.42 |
| M | 2.40 |
| PB | 2.38 |
| P | 1.91 |
| PN | 1.46 |
| y | 1.38 |
| c1 | 1.07 |
| CLK | 0.89 |
| c2 | 0.79 |
| CKD | 0.77 |

tests/test_pin_access.py finds an OpenROAD access point for CLK, D and Q on lef/ob_plff_1.lef.

## Pulse margin

benches/ob_plff_1_pulse.py is the pulse bench, run by signoff at every corner on its extraction of the
GDS view. It fires the pulse at a clocked edge (100 ps CLK edges, Q into 5 fF), once writing 1 and once
writing 0, and measures the width of P at 50%, P's 10% to 50% edges, and PB's low width and 20% to 80%
fall and rise times. It then bisects the least pulse that writes each value into a copy of the latch.

The copy is the extracted cell without the devices whose drain or source is on PB (MP9, MP10 and MN11),
with every other device and every parasitic capacitor, and with PB as its one extra port. PB is driven
from an ideal source with a low-going pulse on straight ramps, whose 20% to 80% fall and rise times are
those of the cell's own PB when it writes the same value. P and PN are not driven by the bench. The
copy's enable driver makes P from PB, and MP31 and MN32 make PN from P, as in the cell. D is driven from
an ideal source that moves between a preset pulse, which writes the other value, and the pulse under test.
The bench bisects PB's low width at 50% in 10 steps over 0 to 800 ps, after showing that the bracket's
ends fail and pass, and a value's minimum write pulse is P's width at 50% in the copy at the least PB
width that writes it. pulse_margin is the lesser pulse width in the cell over the greater minimum write
pulse.

Figures of `signoff run signoff/obrine.toml` at commit 53a8f1a, from the run logs under
build/signoff/obrine-gds/spec/ob_plff_1_pulse/ (writing 1 / writing 0):

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| pulse width at P (ps) | 301.2 / 286.0 | 434.4 / 411.4 | 212.4 / 202.0 |
| P 10-50% rise (ps) | 48.6 / 51.4 | 61.2 / 63.8 | 47.9 / 52.2 |
| PB low width (ps) | 333.0 / 320.3 | 468.8 / 448.6 | 237.5 / 232.4 |
| PB 20-80% fall (ps) | 81.8 / 80.7 | 121.6 / 120.2 | 88.1 / 87.0 |
| PB 20-80% rise (ps) | 187.5 / 162.4 | 247.8 / 210.5 | 151.4 / 130.6 |
| least PB that writes (ps) | 185.2 / 193.0 | 243.0 / 250.8 | 133.6 / 146.9 |
| minimum write pulse at P (ps) | 136.6 / 144.2 | 204.1 / 205.9 | 89.2 / 99.2 |
| pulse_margin | 1.983 | 1.998 | 2.036 |

The spec row ob_plff_1_pulse_margin holds pulse_margin at 1.5 or more at all three corners. The margin is
stated at 1.5 for two reasons. First, the pulse and the write pulse both depend on local mismatch, which
no corner shows. `benches/ob_plff_1_mismatch.py HEADER build/extracted/ob_plff_1.spice 32` (netlist of
c989480, HEADER being the pulse bench's header of that corner from `signoff sim signoff/obrine.toml
ob_plff_1_pulse --corner CORNER`) gives:

| corner | margin mean | sigma | least of 32 |
|---|---|---|---|
| ss 100 C | 1.978 | 0.097 | 1.792 |
| ff 125 C | 2.029 | 0.136 | 1.801 |

Second, a chain that is four devices shorter must fail the row. With MN4A to MN4D bypassed (the planted
fault below), the margin falls to 1.364 (tt), 1.376 (ss) and 1.162 (ff). A limit of 1.5 lies 4.9 sigma
under the ss mean and above every value of the shortened chain, and no sample of either corner falls
under it. At 1.62 V and ss the margin is 1.935 (`signoff sim signoff/obrine.toml ob_plff_1_pulse --corner
ss_100C_1v80 --at vdd=1.62` on the netlist of c989480), so supply droop moves the pulse and the write
pulse together.

The planted fault tests/faults/pulse_delay.patch drops MN4A to MN4D and runs the first stage's strip on
from MN6's VGND contact to MN3 as bare diffusion, so c1 falls through MN2 and MN3 alone. signoff's faults
check plants it in a copy, rebuilds the views with `make views`, and reports it caught by the pulse
margin row (1.162 at ff_125C_1v80) in the run at 53a8f1a. Shorting MN3 instead leaves the margin at 1.853
(tt), 1.864 (ss) and 1.812 (ff), in a scratch run of the pulse bench on the netlist of c989480 with MN3's
drain joined to its source, so the row does not see the loss of one clocked nfet of the stack.

## Capture and hold

benches/ob_plff_1_capture.sp runs a 2 ns clock that is high for 1.3 ns, with 100 ps edges and Q into 5 fF.
It judges every capture by design review R8: Q must cross VDD/2 within 110% of the settled CLK to Q of its
direction (D set 0.5 ns before the edge) and must not cross again before the next rising edge. The cases
are captures of 1 0 1 1 0 0 with D set mid low phase, a 0-1-0 pulse on D while CLK is high 100 ps after
the hold time, and four edges (1 over 0, 1 over 1, 0 over 1, 0 over 0) after which D moves at the hold
time. capture_errors counts the failed captures and crossings; the spec row ob_plff_1_capture_errors holds
it at 0 at all three corners.

The stated hold time is 750 ps, 105 ps past P's fall at ss_100C_1v80 (645 ps after the edge).
`benches/run_deck.sh` on copies of the deck with hold_ps set to 450, 550 and 650, on the netlist of
c989480 at ss, gives 4, 3 and 0 errors, so a race through the open latch fails the row. Figures of
`signoff sim signoff/obrine.toml ob_plff_1_capture --corner CORNER` on the netlist of c989480:

| figure | tt 25 C | ss 100 C | ff 125 C |
|---|---|---|---|
| capture_errors | 0 | 0 | 0 |
| settled CLK to Q rise (ps) | 448.0 | 629.2 | 353.3 |
| settled CLK to Q fall (ps) | 471.2 | 629.1 | 377.9 |
| CLK rise to CKD fall (ps) | 239.8 | 345.6 | 191.7 |
| CLK rise to P fall (ps) | 467.9 | 645.3 | 355.9 |

The hold time and CLK to Q are long beside dfxtp_1's, because the window must hold the pulse over the
latch's write time at every corner, and Q follows M through QI and the output inverter. These figures
hold for 100 ps CLK edges. With slower edges the pulse ends later after CLK's 50% point (section CLK
slew), so the hold time that the characteriser finds grows with CLK slew.

## Captures with D from kit cells

benches/ob_plff_1_kit_capture.sp clocks two cells with 50 ps CLK ramps at a 10 ns period. One takes D from
sky130_fd_sc_hd__nor2_1 (B low) and the other from sky130_fd_sc_hd__buf_1, each driver on a supply source
of its own, and each Q drives one sky130_fd_sc_hd__inv_1. D moves 2.5 ns before each edge over 0 1 0 1 1 0
0 1 1 0. A new value must cross VDD/2 once within 1.5 ns of the edge and not again before the next edge,
and a held value must not cross. The spec row ob_plff_1_kit_capture_errors holds the sum of both cells'
errors at 0 at every corner, each at 25, 100 and 125 C. benches/ob_plff_1_kit_mismatch.sp drives D from
buf_1 and CLK through sky130_fd_sc_hd__clkbuf_1 at an 8 ns period, over 20 bits of a 16-bit LFSR, with Q
into inv_1, and the row ob_plff_1_kit_mismatch_errors holds it at 0 in 12 mismatch samples at
ss_100C_1v80.

`signoff sim signoff/obrine.toml ob_plff_1_kit_capture --corner CORNER --at temp=25,100,125` and
`signoff sim signoff/obrine.toml ob_plff_1_kit_mismatch --corner ss_100C_1v80 --samples 12` on the netlist
of c989480 give 0 errors at all nine points and in all 12 samples. The slowest write is that of a 1 from
nor2_1 at ss: Q crosses VDD/2 688 ps after the CLK edge at 25 C and 689 ps at 100 C.

## CLK slew

benches/ob_plff_1_clk_slew.py runs five rising edges with linear CLK ramps of one 20-80% time, with a
16 ns period unless `--period` gives another, Q into 5 fF. From a stored 1 each edge writes the other
value (0 1 0 1 0), with D set 12 ns before it, and D moves again mid high phase, so that every falling
edge meets a D that differs from Q. A slew passes when Q holds each written value from 2.5 ns after its
edge until 2 ns before the next one, and the script exits with 1 if any slew fails. It also reports when
PB and c1 fall after CLK's 50% point at each edge. `benches/ob_plff_1_clk_slew.py
build/extracted/ob_plff_1.spice CORNER` (script at commit ca7b352, netlist of c989480) gives, over the
CLK slew index of dfxtp_1's Liberty, the least P width, the latest fall of P after CLK's 50% point, and
the least time by which c1 falls after PB:

| CLK slew 20-80% (ns) | tt 25 C (ps) | ss 100 C (ps) | ff 125 C (ps) |
|---|---|---|---|
| 0.01 | 287 / 453 / 15 | 414 / 631 / 28 | 204 / 345 / 14 |
| 0.023 | 286 / 456 / 15 | 413 / 633 / 28 | 204 / 348 / 14 |
| 0.053 | 286 / 465 / 15 | 413 / 643 / 28 | 203 / 356 / 14 |
| 0.122 | 288 / 491 / 16 | 414 / 667 / 29 | 205 / 377 / 16 |
| 0.282 | 297 / 544 / 27 | 424 / 726 / 41 | 213 / 418 / 26 |
| 0.651 | 308 / 615 / 52 | 451 / 829 / 76 | 225 / 476 / 53 |
| 1.5 | 336 / 703 / 104 | 501 / 962 / 148 | 270 / 567 / 122 |

Every capture passes at every slew and corner, and c1 falls after PB at every edge. The ss Liberty's CLK
index reaches 5.0 ns. With `--slews 1.77477,2.5,5 --period 40` at ss, every capture passes too:

| CLK slew 20-80% (ns) | least P width (ps) | latest P fall (ps) | c1 after PB (ps) |
|---|---|---|---|
| 1.775 | 518 | 991 | 170 |
| 2.5 | 570 | 1056 | 227 |
| 5.0 | 760 | 1210 | 416 |

The characteriser captures over the whole index at both Liberty corners (doc/characterisation.md). The
pulse grows with slew because c1 falls further behind PB, and it ends later after CLK's 50% point, by up
to 579 ps at ss, which the hold time of a slow CLK edge must cover.

## Shortest CLK high time

If CLK falls before CKD, MP9 ends the pulse early, so a short CLK high phase can cut the pulse below the
write pulse while setup and hold are met (design review S2). benches/ob_plff_1_clk_high.py bisects the
CLK high time at which the pulse still writes, by the capture criterion above, in 10 steps from 0 to 1
ns. D then returns to the other value in the low phase, and Q must hold until the next edge, so a pulse
that leaves the latch open fails too (tests/cases/ob_plff_1_keeper.spice, a variant with MP9 on P, fails
this way). On the netlist of c989480, `benches/ob_plff_1_clk_high.py build/extracted/ob_plff_1.spice ss`
(and `tt`) gives:

| corner | value written | settled CLK to Q (ps) | shortest CLK high (ps) |
|---|---|---|---|
| ss | 1 | 629.1 | 224.6 |
| ss | 0 | 629.1 | 225.6 |
| tt | 1 | 448.0 | 158.2 |
| tt | 0 | 471.2 | 163.1 |

The shortest CLK high time at ss is therefore 225.6 ps, with a resolution of 1 ps, for 100 ps edges.
Liberty's min_pulse_width for CLK high is the characteriser's figure by CLK slew (doc/characterisation.md).

## Energy

benches/energy_scratch.py (100 MHz clock, 100 ps edges, Q into 5 fF, 20-cycle patterns) on the netlists
of `signoff extract signoff/obrine.toml` at commit c989480, at tt, both cells in the same session:

| data activity | ob_plff_1 (fJ) | sky130_fd_sc_hd__dfxtp_1 (fJ) | ratio |
|---|---|---|---|
| 0, D low | 40.62 | 49.66 | 0.818 |
| 0, D high | 40.60 | 49.60 | 0.819 |
| 0.1 | 50.48 | 54.46 | 0.927 |
| 0.5 | 89.82 | 73.72 | 1.218 |
| 1 | 135.08 | 96.59 | 1.398 |

At activity 0.1 the cell takes 50.48 fJ, under the specification's target of 52.5 fJ and 0.927 of
dfxtp_1's 54.46 fJ on this bench, but over the aim of 0.9 of the target (47.25 fJ); the aim stands on the
pending list as study:ob_plff_1-energy. Every data change costs about 95 fJ, against 47 fJ for dfxtp_1,
because P, PB, PN, M and QI swing with their wires, so the cell takes more than the kit above an activity
of about 0.19.

`benches/energy_split.py build/extracted/ob_plff_1.spice ob_plff_1 tt PATTERN` books the VPWR energy to
the net that each pfet charges (PATTERN "0 (D low)" and 0.1):

| net charged | D held (fJ) | activity 0.1 (fJ) |
|---|---|---|
| c1 | 10.75 | 10.76 |
| c2 | 9.16 | 9.15 |
| CKD | 8.73 | 8.77 |
| PB | 0.02 | 2.44 |
| P | 0.00 | 1.69 |
| QI | 0.00 | 1.07 |
| Q | 0.00 | 1.06 |
| PN | 0.00 | 0.94 |
| f1, DB | 0.00 | 0.47 |
| VPWR total | 28.66 | 36.35 |

CLK takes a further 11.63 fJ with D held. The three chain nodes and CLK take 40.27 fJ of the 40.62 fJ per
clock with D held, so the chain is still where the cell's energy goes: each node drives two gates besides
0.8 to 1.1 fF of wire, and c1, which the stack pulls down more slowly than an inverter would, adds
short-circuit current in the second stage.
