# ob_tspcff_1

ob_tspcff_1 is a rising-edge D flip-flop in true single-phase clock (TSPC) logic. It has 11 transistors,
of which 4 are clocked (MP2, MP4, MN6 and MN8), and it needs no clock inverter. Every pfet is
pfet_01v8_hvt.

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

Stage 2 (MP4, MN5, MN6) precharges Y through MP4 while CLK is low. At the rising edge of CLK, Y is
discharged through MN5 and MN6 if X is high and keeps its precharge if X is low.

Stage 3 (MP7, MN8, MN9) drives QB to the inverse of Y while CLK is high. While CLK is low, Y is
precharged, so MP7 and MN8 are both off. The output inverter (MP10, MN11) drives Q from QB.

Three nodes are dynamic and hold their value on their own capacitance:

| node | floats while |
|---|---|
| X | CLK is high and D is low |
| Y | CLK is high and X is low |
| QB | CLK is low |

Because Y can only fall while CLK is high, a D change during the high phase does not reach Q. The
retention times of X, Y and QB are not stated yet (see Pending work).

## Devices

All devices have L = 0.15 um. The pfet bodies are on VPB and the nfet bodies on VNB.

| device | model | W (um) | drain | gate | source |
|---|---|---|---|---|---|
| MP1 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | n1 | D | VPWR |
| MP2 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | X | CLK | n1 |
| MN3 | sky130_fd_pr__nfet_01v8 | 0.42 | X | D | VGND |
| MP4 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | Y | CLK | VPWR |
| MN5 | sky130_fd_pr__nfet_01v8 | 0.42 | Y | X | n2 |
| MN6 | sky130_fd_pr__nfet_01v8 | 0.42 | n2 | CLK | VGND |
| MP7 | sky130_fd_pr__pfet_01v8_hvt | 0.42 | QB | Y | VPWR |
| MN8 | sky130_fd_pr__nfet_01v8 | 0.42 | QB | CLK | n3 |
| MN9 | sky130_fd_pr__nfet_01v8 | 0.42 | n3 | Y | VGND |
| MP10 | sky130_fd_pr__pfet_01v8_hvt | 0.84 | Q | QB | VPWR |
| MN11 | sky130_fd_pr__nfet_01v8 | 0.55 | Q | QB | VGND |

The schematic is cdl/ob_tspcff_1.cdl. In the extracted netlist Magic numbers the devices afresh and
writes the internal nets in lower case (x, y, qb, n1, n2, n3).

## Layout

| quantity | value |
|---|---|
| width | 5.52 um (12 unithd sites) |
| height | 2.72 um |
| area | 15.01 um2 |
| area goal | at most 20.0192 um2 |

The area is the figure ob_tspcff_1.area_um2 of `signoff run signoff/obrine.toml` at commit 42ff257
(the clean-clone run of doc/runs.md).

## Abstract view

lef/ob_tspcff_1.lef gives each signal pin its li1 shapes and, where the net has any, its met1. CLK's three
li1 pieces are joined by a met1 strap (0.620 1.630 4.135 1.860) that covers every CLK li1 shape, so the
strap is part of PIN CLK on met1 beside the li1 rectangles. Written as an obstruction, as the first LEF
view did, it left the router no mcon position on CLK, and a block stopped at global routing with
DRT-0073 (no access point for CLK). The drawing is kept and the LEF writer is fixed at the cause,
because the strap is CLK's own wire and a router that lands on it reaches the pin. OBS holds only the
metal of inner and supply nets.

tests/test_pin_access.py places the cell between two sky130_fd_sc_hd__tapvpwrvgnd_1 in a one-row
OpenROAD floorplan with the kit's technology LEF and the sky130hd tracks, runs pin_access with met1 to
met5 as routing layers, and holds every signal pin to at least one access point. It finds one preferred
access point each for CLK, D and Q on the built LEF, and none for CLK on
tests/cases/ob_tspcff_1_clk_obs.lef, the view as written at 27b2423.

## Capture bench

The testbench is benches/ob_tspcff_1_capture.sp. CLK has a 2 ns period and 100 ps edges, with its rising
50% points at 1.05 ns + k x 2 ns. The low phase, measured between 50% points, is the parameter tlow
(1 ns unless swept). D is set 0.5 ns before each of six rising edges so that 1, 0, 1, 1, 0 and 0 are
captured. After the fifth edge (9.05 ns), D pulses to 1 from 9.3 ns to 9.7 ns while CLK is high, and Q
must stay 0. Q is loaded with 5 fF.

| figure | unit | definition |
|---|---|---|
| clk_to_q_rise | s | CLK rise at 5.05 ns to Q rise, both at 50% (0 to 1) |
| clk_to_q_fall | s | CLK rise at 3.05 ns to Q fall, both at 50% (1 to 0) |
| capture_errors | count | Q samples on the wrong side of vdd/2, taken 0.3 ns before each following rising edge, out of 6 |
| qb_dip_min | V | least v(xdut.qb) from 11.0 ns to 11.6 ns, the sixth edge, where 0 is captured over 0 |
| qb_dip_depth | V | vdd minus qb_dip_min |
| q_glitch_max | V | greatest v(Q) in the same window |

The bench is run by benches/run_capture.sh, which builds a top deck with the combined sky130 models at
the given corner (.temp 25 for tt, 100 for ss), vdd = 1.8 V and the netlist extracted with wiring
capacitance. Every run is one ngspice 45 process in batch mode on one thread. The figures below were
produced at commit 559472f, on the netlist written by `signoff extract signoff/obrine.toml`, with these
commands:

```
signoff extract signoff/obrine.toml
benches/run_capture.sh tt
benches/run_capture.sh ss
benches/run_clock_low.sh ss 1n 0.5n 0.3n 0.2n 0.175n 0.15n 0.125n 0.1n
```

signoff also runs the deck as the bench capture of signoff/obrine.toml, on its own extraction, with the
spec row capture_errors at most 0 at tt_025C_1v80, ss_100C_1v80 and ff_125C_1v80. This row stands in
for the logic check until the Verilog model exists.

The bench prints delays in seconds. They are given here in ps.

| corner | clk_to_q_rise (ps) | clk_to_q_fall (ps) | capture_errors | qb_dip_min (V) | q_glitch_max (mV) |
|---|---|---|---|---|---|
| tt, 25 C, 1.8 V | 135.9 | 202.9 | 0 | 1.019 | 11.9 |
| ss, 100 C, 1.8 V | 169.5 | 268.9 | 0 | 1.020 | 13.0 |

### QB dip

When 0 is captured while Q is already 0, Y is still precharged at the CLK rise, so MN8 and MN9 conduct
together and pull QB down until Y has been discharged through MN5 and MN6. MP7 then restores QB. At tt
and 25 C the dip reaches 1.019 V, 0.781 V below VPWR, at 11.11 ns, and Q rises by at most 11.9 mV.

## Clock-path threshold

pfet_01v8 may be used only on a clock-path device that a bench shows to need it. No device of
ob_tspcff_1 uses it, because the all-hvt cell captures correctly at ss, 100 C and 1.8 V at the bench
clock. The capture bench gives capture_errors = 0 with CLK-to-Q 169.5 ps (rise) and 268.9 ps (fall).
A variant of the extracted netlist with MP2 and MP4 changed to pfet_01v8 gives 169.4 ps and 268.8 ps.
The low-Vt clock pfets gain nothing at a 1 ns low phase.

benches/run_clock_low.sh makes that variant (the two pfets whose gate is CLK) and runs the capture
bench at ss, 100 C with tlow swept and the rising edges fixed. A dash marks a delay that was not
measured because Q did not switch.

| CLK low (ns) | all-hvt errors | all-hvt rise (ps) | all-hvt fall (ps) | MP2, MP4 on pfet_01v8 errors | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|
| 1.0 | 0 | 169.5 | 268.9 | 0 | 169.4 | 268.8 |
| 0.5 | 0 | 169.9 | 268.9 | 0 | 169.7 | 268.8 |
| 0.3 | 0 | 170.1 | 270.3 | 0 | 169.9 | 268.7 |
| 0.2 | 0 | 172.1 | 313.6 | 0 | 170.1 | 275.9 |
| 0.175 | 0 | 175.6 | 403.3 | 0 | 170.6 | 288.1 |
| 0.15 | 1 | 184.4 | 921.9 | 0 | 172.0 | 333.1 |
| 0.125 | 3 | - | - | 0 | 177.5 | 597.4 |
| 0.1 | 3 | - | - | 3 | - | - |

The shortest low phase that still captures is 0.175 ns for the all-hvt cell and 0.125 ns for the
variant. At 0.1 ns the clock is a triangle that touches 0 only for an instant. The all-hvt cell first
fails on the charge of X through MP1 and MP2 in series, not on the precharge of Y. At 0.15 ns, X has
reached only 0.80 V at the fifth CLK rise (9.05 ns). Y falls slowly and is still near 1 V when the D
pulse discharges X at 9.3 ns. Y then floats at 0.91 V and Q stays at 1.80 V where 0 is expected. In the same
run Y is precharged to 1.43 V by the third CLK rise (5.05 ns), which is enough to capture 1. Note that
the D pulse starts 0.25 ns after the CLK rise, so this failure is also a hold failure of the slowed
capture.

## Pending work

The retention bench, which finds the longest CLK low and CLK high time at ff_125C_1v80 for the dynamic
nodes, is not built yet and is listed in signoff/pending (brief:retention-bench).
