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

