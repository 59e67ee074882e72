# ob_tspcff_1

ob_tspcff_1 is a rising-edge D flip-flop in true single-phase clock (TSPC) logic. It has 13 transistors,
of which 4 are clocked (MP2, MP4, MN6 and MN8), and it needs no clock inverter. Its second stage is
precharged only when D or Q is 1, so with D held no node but CLK moves. Every pfet is pfet_01v8_hvt.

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

The cell is three clocked stages followed by an output inverter.

Stage 1 (MP1, MP2, MN3) drives X to the inverse of D while CLK is low. While CLK is high MP2 is off. X can
still fall when D rises but cannot rise.

Stage 2 precharges Y while CLK is low through MP4 in series with MP12 (gate X) or MP13 (gate QB), which
are in parallel. Y therefore charges only when D is 1 (X low) or Q is 1 (QB low). At the rising edge of
CLK, MP4 turns off and Y is discharged through MN5 and MN6 if X is high. With D and Q both 0, Y stays at
0 through the clock cycle, which is where the first drawing spent most of its energy (Y was precharged
and discharged every cycle). MP13 keeps Y at 1 while Q is 1 and D is 0 during a long clock-low phase.

Stage 3 (MP7, MN8, MN9) drives QB to the inverse of Y while CLK is high. The output inverter (MP10, MN11)
drives Q from QB.

The dynamic nodes hold their value on their own capacitance:

| node | floats while |
|---|---|
| X | CLK is high and D is low |
| Y | CLK is low with D and Q at 0, and CLK is high with X low |
| QB | CLK is low and Y is high |

p1, the node between MP4 and the parallel pair, floats while CLK is high and X and QB are high. The
retention times of X, Y and QB are not stated yet (see Pending work).

## Devices

All devices have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB. The nfets of the
three stages are special_nfet_01v8 at 0.36 um, which the cell's areaid.standardc allows.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | n1 | D | VPWR |
| MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | X | CLK | n1 |
| MN3 | sky130_fd_pr__special_nfet_01v8 | 0.36 | X | D | VGND |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | Y | CLK | p1 |
| MN5 | sky130_fd_pr__special_nfet_01v8 | 0.36 | Y | X | n2 |
| MN6 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n2 | CLK | VGND |
| MP7 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QB | Y | VPWR |
| MN8 | sky130_fd_pr__special_nfet_01v8 | 0.36 | QB | CLK | n3 |
| MN9 | sky130_fd_pr__special_nfet_01v8 | 0.36 | n3 | Y | VGND |
| MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | Q | QB | VPWR |
| MN11 | sky130_fd_pr__nfet_01v8 | 0.55 | Q | QB | VGND |
| MP12 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | p1 | X | VPWR |
| MP13 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | p1 | QB | VPWR |

The schematic is cdl/ob_tspcff_1.cdl. In the extracted netlist Magic numbers the devices afresh and
writes the internal nets in lower case (x, y, qb, n1, n2, n3, p1).

## Layout

| quantity | value |
|---|---|
| width | 5.52 um (12 unithd sites) |
| height | 2.72 um |
| area | 15.01 um2 |
| area goal | at most 20.0192 um2 |

Eight gate columns carry the 13 gates: D (MP1 and MN3), CLK (MP2), X (MP12 and MN5), CLK (MP4 and MN6),
CLK (MN8), Y (MP7 and MN9), QB (MP13) and QB (MP10 and MN11). The pfets sit in four diffusion strips and
the nfets in four, each strip ending in contacts, with shared diffusions inside a strip. MP4, MN6 and
MN8 are joined by a poly bridge across the channel, and MP2's gate reaches the bridge's pad on met1. The
two contacts of p1 are joined on met1 under the VPWR rail, and QB's n drain joins its p drain on met1.
Every other net is routed on li1 in three horizontal rows between the diffusions.

The area is the figure ob_tspcff_1.area_um2 of `signoff run signoff/obrine.toml` (doc/runs.md).

## Abstract view

lef/ob_tspcff_1.lef gives each signal pin its li1 shapes and, where the net has any, its met1. CLK's two li1
pads are joined on met1, so that met1 is part of PIN CLK beside the li1 rectangles. The first LEF view
wrote the CLK met1 strap of the first drawing (0.620 1.630 4.135 1.860, over every CLK li1 shape) as an
obstruction, which left the router no mcon position on CLK, and a block stopped at global routing with
DRT-0073 (no access point for CLK). The drawing is kept and the LEF writer is fixed at the cause,
because the strap is CLK's own wire and a router that lands on it reaches the pin. OBS holds only the
metal of inner and supply nets.

tests/test_pin_access.py places the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1 in a one-row
OpenROAD floorplan with the kit's technology LEF and the sky130hd tracks, runs pin_access with met1 to
met5 as routing layers, and holds every signal pin to at least one access point. It finds an access point
for CLK, D and Q on the built LEF, and none for CLK on tests/cases/ob_tspcff_1_clk_obs.lef, the view as
written at 27b2423.

## Before and after the conditional precharge

The first drawing (commit 27b2423, unchanged in its GDS through 5d9d51c) precharged Y every clock-low
phase. The figures below compare it with this drawing (commit 692c490). Every figure comes from the
netlist that `signoff extract signoff/obrine.toml` writes at that commit, with the commands named in the
sections that follow.

| figure | before (5d9d51c) | after (692c490) |
|---|---|---|
| transistors, clocked | 11, 4 | 13, 4 |
| area | 15.01 um2, 12 sites | 15.01 um2, 12 sites |
| CLK wiring (wiring capacitors on CLK in the extracted netlist) | 1.573 fF | 1.539 fF |
| CLK to Q rise / fall, tt (ps) | 135.9 / 202.9 | 141.0 / 221.8 |
| CLK to Q rise / fall, ss (ps) | 169.5 / 268.9 | 198.1 / 304.5 |
| setup, rising / falling D, tt (ps) | -4.7 / 171.1 | 288.3 / 194.5 |
| setup, rising / falling D, ss (ps) | -8.6 / 210.2 | 389.8 / 257.0 |
| shortest CLK low that captures at ss, all hvt (ns) | 0.175 | 0.2 |
| energy per clock at data activity 0.1, tt (fJ) | 22.17 | 13.77 |

The rising-D setup time is the cost of the conditional precharge: a rising D must lower X and then
charge Y through MP12 and MP4 in series before the edge. The CLK-to-Q figures of the first drawing are
those of the capture bench at commit 559472f, and the same bench at 692c490 gives the second column.

## Capture benches

The testbench benches/ob_tspcff_1_capture.sp has a 2 ns CLK period with 100 ps edges and rising 50%
points at 1.05 ns + k x 2 ns. The low phase, measured between 50% points, is the parameter tlow (1 ns
unless swept). D is set 0.5 ns before each of six rising edges so that 1, 0, 1, 1, 0 and 0 are captured.
After the fifth edge (9.05 ns), D pulses to 1 from 9.3 ns to 9.7 ns while CLK is high, and Q must stay 0.
Q is loaded with 5 fF.

| figure | unit | definition |
|---|---|---|
| clk_to_q_rise | s | CLK rise at 5.05 ns to Q rise, both at 50% (0 to 1) |
| clk_to_q_fall | s | CLK rise at 3.05 ns to Q fall, both at 50% (1 to 0) |
| capture_errors | count | Q samples on the wrong side of vdd/2, taken 0.3 ns before each following rising edge, out of 6 |
| qb_dip_min | V | least v(xdut.qb) from 11.0 ns to 11.6 ns, the sixth edge, where 0 is captured over 0 |
| qb_dip_depth | V | vdd minus qb_dip_min |
| q_glitch_max | V | greatest v(Q) in the same window |

benches/ob_tspcff_1_capture_long.sp covers the cases that the conditional precharge makes critical, with
the same clock up to 53.05 ns:

| case | edge | Q sample |
|---|---|---|
| ten edges with D at 0, then D rising 0.5 ns before the edge | 21.05 ns | 1 at 22.75 ns, 0 at 20.75 ns |
| ten edges with D at 1, then D falling 0.5 ns before the edge | 41.05 ns | 0 at 42.75 ns, 1 at 40.75 ns |
| D rising 0.40 ns before the edge, the stated setup time, with Q at 0 | 45.05 ns | 1 at 46.75 ns |
| D falling 0.26 ns before the edge, the stated setup time, with Q at 1 | 49.05 ns | 0 at 50.75 ns |
| Q at 1 and D falling to 0, then CLK low from 54.05 ns for 1 us | 1054.05 ns | 1 at 1053.75 ns and over the whole low phase, 0 at 1055.55 ns |

Its figure capture_long_errors counts the wrong samples. signoff runs both decks as the benches capture
and capture_long of signoff/obrine.toml on its own extraction of the GDS view and of the .mag view, with
the spec rows capture_errors and capture_long_errors at most 0 at tt_025C_1v80, ss_100C_1v80 and
ff_125C_1v80. These rows stand in for
the logic check until the Verilog model exists.

benches/run_capture.sh builds a top deck with the combined sky130 models at the given corner (.temp 25
for tt, 100 for ss), vdd = 1.8 V and the extracted netlist, one ngspice 45 process on one thread. At
commit 692c490:

```
signoff extract signoff/obrine.toml
benches/run_capture.sh tt
benches/run_capture.sh ss
```

| corner | clk_to_q_rise (ps) | clk_to_q_fall (ps) | capture_errors | qb_dip_min (V) | q_glitch_max (mV) |
|---|---|---|---|---|---|
| tt, 25 C, 1.8 V | 141.0 | 221.8 | 0 | 1.630 | 2.1 |
| ss, 100 C, 1.8 V | 198.1 | 304.5 | 0 | 1.651 | 1.8 |

When 0 is captured over 0, Y is no longer precharged, so MN8 and MN9 no longer conduct together at the
edge. QB dips by 0.17 V at tt, against 0.78 V in the first drawing, and Q moves by 2.1 mV.

### Q held at 1 through a long clock-low phase

With Q at 1 and D at 0, X is high and only MP13 holds Y at 1 while CLK is low. benches/run_long_low.sh
stretches the capture_long deck's low phase, optionally without MP13 (its device line removed from the
extracted netlist). At commit 692c490, `benches/run_long_low.sh ff 100000` and `benches/run_long_low.sh
ff 100000 without_mp13` give:

| netlist, ff 125 C, 100 us CLK low | least Y (V) | greatest QB (V) | least Q (V) | capture_long_errors |
|---|---|---|---|---|
| as drawn | 1.796 | 0.764 | 1.501 | 0 |
| without MP13 | 0.790 | 1.800 | 0.000 | 2 |

Without MP13, Y leaks below VDD/2, MP7 turns on and Q falls within the low phase. The same variant still
passes the 1 us case at tt and at ff 125 C, so the spec row at 1 us does not by itself show MP13's
need. With MP13, QB is the node that leaks: it floats at 0 and has reached 0.76 V after 100 us.

## Setup time

benches/setup_scratch.py moves D at t before a rising CLK edge, after four edges with the other value,
and bisects t in 8 steps from [-0.2 ns, 0.8 ns] (a resolution of 3.9 ps), after showing that the
bracket's ends fail and pass. A point passes when Q crosses VDD/2 within 110% of the settled CLK to Q
(D moved 1 ns before the edge) and stays on the new side until the next edge. Q drives 5 fF.
`python3 benches/setup_scratch.py build/extracted/ob_tspcff_1.spice ob_tspcff_1 tt ss ff` at commit
692c490:

| corner | D | settled CLK to Q (ps) | setup (ps) |
|---|---|---|---|
| tt | rising | 141.0 | 288.3 |
| tt | falling | 222.1 | 194.5 |
| ss | rising | 197.1 | 389.8 |
| ss | falling | 305.2 | 257.0 |
| ff | rising | 116.7 | 206.2 |
| ff | falling | 175.0 | 135.9 |

The stated setup times, for 100 ps CLK and D edges, are 0.40 ns for a rising D and 0.26 ns for a falling
D, the ss figures rounded up to 10 ps; with slower edges they do not hold at ss or ff, and the Liberty
tables apply. capture_long holds the cell to them at every corner with its 100 ps edges. The same script
on the first drawing's netlist (5d9d51c) gave -4.7 and 171.1 ps at tt and -8.6 and 210.2 ps at ss.

## Clock-path threshold

pfet_01v8 may be used only on a clock-path device that a bench shows to need it. No device of
ob_tspcff_1 uses it, because the all-hvt cell captures correctly at ss, 100 C and 1.8 V at the bench
clock. benches/run_clock_low.sh makes a variant of the extracted netlist with MP2 and MP4 (the two pfets
whose gate is CLK) on pfet_01v8 and runs the capture bench at ss, 100 C with tlow swept and the rising
edges fixed. A dash marks a delay that was not measured because Q did not switch.
`benches/run_clock_low.sh ss` at commit 692c490:

| CLK low (ns) | all-hvt errors | all-hvt rise (ps) | all-hvt fall (ps) | MP2, MP4 on pfet_01v8 errors | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|
| 1.0 | 0 | 198.1 | 304.5 | 0 | 198.0 | 304.7 |
| 0.5 | 0 | 198.1 | 304.6 | 0 | 198.0 | 304.7 |
| 0.3 | 0 | 211.3 | 315.1 | 0 | 202.1 | 306.9 |
| 0.2 | 0 | 535.5 | 589.2 | 0 | 241.6 | 343.3 |
| 0.175 | 1 | 241.2 | 1557.3 | 0 | 324.1 | 413.3 |
| 0.15 | 3 | - | - | 1 | 700.8 | 754.0 |
| 0.125 | 3 | - | - | 3 | - | - |
| 0.1 | 3 | - | - | 3 | - | - |

The shortest low phase that still captures is 0.2 ns for the all-hvt cell and 0.175 ns for the
variant, against 0.175 ns and 0.125 ns in the first drawing (commit 559472f). The low-Vt clock pfets
gain nothing at the bench's 1 ns low phase, so the cell keeps pfet_01v8_hvt.

## Energy

benches/energy_scratch.py stands in until the energy bench exists. CLK runs at 100 MHz with 100 ps
ramps (0 to 100%) for CLK and D, and Q drives 5 fF. Each pattern is 20 cycles of D, set 2 ns into the
clock-low phase, after two warm-up cycles. The energy per clock is that of VPWR and VPB plus, for CLK
and D, VDD times the charge each ideal source delivers while its current flows out, over the 20 cycles
from 2.5 ns after a falling CLK edge. A test in tests/test_scratch_benches.py holds a 10 fF capacitor
on CLK to C V^2 per clock within 2%. At commit 692c490 (the first drawing at 5d9d51c, and the kit's
sky130_fd_sc_hd__dfxtp_1 as `signoff extract signoff/obrine.toml sky130_fd_sc_hd__dfxtp_1` writes it):

```
python3 benches/energy_scratch.py build/extracted/ob_tspcff_1.spice ob_tspcff_1 tt
python3 benches/energy_scratch.py build/extracted/sky130_fd_sc_hd__dfxtp_1.spice sky130_fd_sc_hd__dfxtp_1 tt
```

| data activity | first drawing (fJ) | this drawing (fJ) | of which CLK (fJ) | of which VPWR (fJ) | of which D (fJ) | dfxtp_1 (fJ) |
|---|---|---|---|---|---|---|
| 0, D low | 28.68 | 9.70 | 9.16 | 0.01 | 0.53 | 49.66 |
| 0, D high | 10.97 | 10.30 | 9.92 | -0.01 | 0.39 | 49.60 |
| 0.1 | 22.17 | 13.77 | 9.94 | 3.11 | 0.72 | 54.46 |
| 0.5 | 31.52 | 28.61 | 11.47 | 15.36 | 1.78 | 73.72 |
| 1 | 42.90 | 44.91 | 13.13 | 28.68 | 3.10 | 96.59 |

With D held, no node but CLK moves, so D low and D high now cost about the same. At activity 0.1 the
cell takes 13.77 fJ, 0.253 of dfxtp_1 on the same bench and over the 13 fJ target. CLK takes 9.94 fJ of
it. The CLK wiring of 1.54 fF accounts for about 5.0 fJ (1.54 fF x (1.8 V)^2), and the gates of MP2,
MP4, MN6 and MN8 for the rest. The CLK net is long: MP4 and MN6 share a gate across the channel, a
poly bridge joins it to MN8 and passes under Y's p drain, and MP2's gate is two columns away because
stage 2's X gate stands between them, so its pad is joined on met1. The extracted netlist puts 0.27 fF
of CLK's wiring against X and 0.26 fF against Y. At activity 1 the cell takes more than the first
drawing (44.91 against 42.90 fJ); how that difference splits over the nodes was not run. Both misses are on signoff/pending (study:ob_tspcff_1-energy,
study:ob_tspcff_1-clk-wiring).

## Pending work

The retention bench, which finds the longest CLK low and CLK high time at ff_125C_1v80 for the dynamic
nodes, is not built yet and is listed in signoff/pending (brief:retention-bench). Q at 1 with D at 0 is
held through 100 us at ff 125 C, with QB at 0.76 V by then (above); the other states have not been run
for that long.
