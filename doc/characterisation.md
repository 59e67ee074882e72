# Characterisation

`make liberty` characterises every drawn cell at tt_025C_1v80 and ss_100C_1v80 on the netlist that
`signoff extract` writes (build/extracted/CELL.spice), and writes one Liberty library a corner into lib/.
`make verilog` then writes a behavioural model a cell into verilog/ from the tt library. Both views are
committed, and signoff's rebuilt check holds them equal to the ones CI builds from source.

## Runs

`python -m obrine.char CELL CORNER` characterises one cell at one corner. It reads
build/cells/CELL.json and the extracted netlist, and refuses a netlist whose ports differ from the
description. One ngspice process in pipe mode serves the whole cell-corner on one thread. The device
models (libs.tech/combined/sky130.lib.spice) and the netlist are read once, and every later point sets
its sources with `alter` before its own `tran`. The reader of ngspice's log fails the cell-corner on a
missing log, an unparsed line, a failed measure that no search expects, or a non-zero exit, and the
results file build/char/CELL/CORNER/char.json is written only when every figure is decided.
`python -m obrine.char.build` runs one such worker for each cell-corner, at most nproc at once, and
writes a library only when every cell of its corner has passed.

| corner | process | VDD (V) | temperature (C) | header and index from |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 | 25 | sky130_fd_sc_hd__tt_025C_1v80.lib |
| ss_100C_1v80 | ss | 1.8 | 100 | sky130_fd_sc_hd__ss_100C_1v60.lib, with voltage and operating conditions set to 1.8 V |

The kit has no ss_100C_1v80 library, so the ss header and index come from the kit's ss_100C_1v60 file.
Units, thresholds (delays at 50%, slews at 20% to 80%) and the driver waveform (a straight ramp) are
the kit's own.

## Index

Every table lies on the index of sky130_fd_sc_hd__dfxtp_1 in the kit's library of the same corner, so
that a block mixing Obrine and kit flops sees one grid.

| table | index_1 | index_2 | tt values | ss values |
|---|---|---|---|---|
| delay, slew, output energy (del_1_7_7, power_outputs_1) | input slew (ns) | output load (pF) | 0.01 to 1.5, 7 points; 0.0005 to 0.162, 7 points | 0.01 to 5.0; 0.0005 to 0.346 |
| setup, hold, recovery, removal (vio_3_3_1) | CLK slew (ns) | D or RESET_B slew (ns) | 0.01, 0.5, 1.5 | 0.01, 2.5, 5.0 |
| min_pulse_width (constraint_3_0_1) | the pin's own slew (ns) | | 0.01, 0.5, 1.5 | 0.01, 2.5, 5.0 |
| input energy (power_inputs_1) | the pin's slew (ns) | | as the delay slews | as the delay slews |

## Measurement

| figure | how it is found |
|---|---|
| CLK to Q cell_rise, cell_fall, rise_transition, fall_transition | one transient a grid point that captures a 1 and then a 0, at a 5 ps largest step; delay from CLK at 50% to Q at 50%, transition from 20% to 80% |
| internal energy on the Q arcs | supply energy over the same capture, less the state's leakage over the window and half the load's C V^2 at each edge, as the kit's tables take it |
| setup, hold | bisection, 10 steps, of D's offset from the edge, for D rising and falling, at each CLK and D slew |
| recovery, removal | bisection of RESET_B's release against the edge. Removal is the greatest over five histories, each with D at 1 at the edge: a CLK pulse under the reset, RESET_B low from the operating point, and Q stored as 1 or 0 with D at 1 or 0 while RESET_B falls with CLK low, for the three pairs that leave the dynamic node Y precharged: (1, 1), (1, 0) and (0, 1) |
| min_pulse_width | bisection of the CLK high, CLK low and RESET_B low width at each of the pin's slews, the greatest over both captured values (RESET_B: CLK high and low); after a CLK high pulse, D goes back to the other value 1 ns into the low phase and Q must hold until the next edge, so a pulse that leaves a pulsed latch open fails |
| RESET_B to Q | the greater of CLK low and CLK high at RESET_B's fall |
| pin capacitance | charge from the pin's source over its swing, the greatest over the states in which the edge leaves Q unchanged |
| leakage | one transient that reaches each state and holds it 20 us; the mean supply and input power over its last 10 us |
| input internal energy | supply energy of each edge that leaves Q unchanged, by when condition; CLK by D and Q, D by CLK and Q; for a reset cell, CLK with Q at 0 also just after a reset, and the greater kept |

A search brackets the pass-fail edge and runs both ends first; a bracket that does not hold the edge
fails the cell-corner. Searches run at a 20 ps largest step, since they judge 50% crossings alone. A
scratch comparison at commit 6682234 on ob_tspcff_1 at tt (setup of both D edges, hold of a captured 1,
and the least CLK high and low of both values, all at 0.5 ns slews, run once at a 5 ps and once at a 20
ps step) gave the same setup, hold and CLK high within 0.1 ps and CLK low within 3 ps, in a third of the
time. Removal searches run at 5 ps, because the release races the discharge of Y: scratch runs of the
removal bench's deck on ob_tspcffrn_1 at tt (netlist of `signoff extract` at commit a600ad8), after a
stored 1 and with 0.01 ns slews, kept Q at 0 with a release 7.9 ps after the edge at a 20 ps step, and
let the edge set Q at 5 ps and at 1 ps. A release 10 ps after the edge kept Q at 0 at all three steps.

A constraint point passes by the capture criterion of design review R8: Q crosses VDD/2 towards the new
value within 110% of the settled CLK to Q and does not cross back before the next active edge. A removal
point passes when Q stays at the reset value until the next edge. ob_plff_1 is timed as a rising-edge
flop, so its hold covers the whole internal pulse.

Leakage of a cell with dynamic nodes is taken from a transient hold of each state, never from a DC
operating point, because a DC point can settle in a state that the cell never reaches within its
retention time. The cells' mean leakage is 21 to 119 pW (ob_tspcff_1 at tt to ob_plff_1 at ss), and at
these levels the simulator's gmin of 1e-12 S a junction adds a share of the same order: a scratch run
of ob_tspcff_1 at tt with gmin and abstol at 1e-15 read 1 to 13 pW a state, against 18 to 26 pW here.
The hold is 20 us because a 1 us hold left floating-node currents that read some states below zero.

## Verilog models

verilog/CELL.v is a behavioural model of the flop with a `specify` block. The generator reads each
delay and timing check from the tt Liberty file and states beside it which table entry it is:
CLK to Q rise and fall, RESET_B to Q, setup and hold of each D edge, and recovery and removal are each
their table's centre entry, and the `$width` checks are the centre entry of min_pulse_width. Yosys and
iverilog read the models in the tests.

## Figures

Centre entries of the committed libraries (lib/ at commit 53a8f1a, `make liberty`): CLK to Q at a
slew of 0.122 ns and a load of 9.0 fF (tt) or 0.224 ns and 13.2 fF (ss), and the constraints and pulse
widths at the middle slews, 0.5 ns at tt and 2.5 ns at ss. Times in ps.

| cell | corner | CLK to Q rise / fall | setup D rise / fall | hold D rise / fall | least CLK high / low |
|---|---|---|---|---|---|
| ob_tspcff_1 | tt | 198.1 / 256.9 | 501.3 / 508.5 | 116.4 / -383.1 | 232.4 / 536.8 |
| ob_tspcffrn_1 | tt | 219.1 / 256.7 | 501.3 / 529.9 | 100.3 / -404.6 | 268.4 / 534.0 |
| ob_plff_1 | tt | 503.9 / 517.8 | 14.3 / 171.9 | 766.3 / 712.6 | 304.4 / 431.6 |
| ob_tspcff_1 | ss | 347.1 / 410.0 | 1291.7 / 1372.4 | 373.4 / -988.9 | 704.6 / 1318.8 |
| ob_tspcffrn_1 | ss | 389.8 / 410.1 | 1392.6 / 1412.8 | 328.0 / -1034.3 | 788.9 / 1300.8 |
| ob_plff_1 | ss | 762.5 / 745.1 | 1049.5 / 1069.7 | 2386.6 / 2295.7 | 481.8 / 1132.2 |

ob_tspcffrn_1's RESET_B, at the same points: RESET_B to Q 246.5 ps (tt) and 373.6 ps (ss), recovery
522.8 and 1372.4 ps, removal 64.5 and 201.8 ps (lib/ at commit 9442213, which changes nothing else),
least RESET_B low 522.9 and 1349.0 ps.

A hold is D's change after the edge, so ob_plff_1's hold covers its internal pulse. A negative hold of
a TSPC cell's falling D is D falling before the edge while a 1 is still captured.

The tt library's CLK to Q at the centre of the grid against each cell's capture bench, run on the same
extracted netlist with its CLK ramps and load set to that point (tests/test_char_views.py, ob_tspcff_1
and ob_tspcffrn_1 at commit 48fb34e, ob_plff_1 at c989480):

| cell | Liberty rise / fall (ps) | capture bench rise / fall (ps) |
|---|---|---|
| ob_tspcff_1 | 198.1 / 256.9 | 197.9 / 256.6 |
| ob_tspcffrn_1 | 219.1 / 256.7 | 219.1 / 256.4 |
| ob_plff_1 | 503.9 / 517.8 | 503.9 / 517.8 |
