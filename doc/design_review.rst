Design review
=============

The table below holds the findings R1 to R13 of the design review of the architecture, the cases S1 to
S4 of the second review (filed as issue 5), the cases T1 and T2 of the review of the TSPC precharge
change, P1, found by routing a block with the cell, and W1 and L1, found by benches on the extracted
cells. S1 to S4 were found by reading the plan, nothing was simulated for them, and each concerns a part
that is not built yet. The second review and the precharge review gave no severities, and W1 and L1 came
with none, so those of S1 to S4, T1, T2, W1 and L1 are the project's own. Each row gives the failing
case, the fix made to the plan or the reason there is none, and the test or run that covers it. A row
whose part is not built yet is marked pending and names the part and its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 37 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - An nfet_01v8 finger under 0.42 um has no model in ngspice, and Magic extracts it as
       special_nfet_01v8, so simulation and lvs fail.
     - high
     - The mos PCell, the topology and the CDL name every nfet finger from 0.36 um to under 0.42 um
       special_nfet_01v8, which is allowed only under areaid.standardc.
     - Cargo test ``mos::tests``, signoff lvs of ob_tspcff_1, and ``signoff run signoff/pcells.toml``
       (doc/pcells.md): lvs and the conduct row of pcells_special_nfet_01v8 over W 0.36 to 0.41 um and
       L 0.15 to 0.175 um. The sweep found that Magic extracts W 0.415 um as nfet_01v8, which has no
       model, and that L 0.18 um is refused. Both stand in pcells_special_nfet_01v8_limit, listed as
       pcells:spec:dead_paths_special_limit.
   * - R2
     - Magic regrows nsdm, psdm and hvtp short of the cell sides, and a kit neighbour then fails
       nsdm.1, psdm.1, hvtp.2 and npc.2.
     - high
     - The .mag writer writes FIXED_BBOX and the GDS view's bands as MASKHINTS_NSDM, MASKHINTS_PSDM
       and MASKHINTS_HVTP, and the npc boxes as MASKHINTS_NPC. npc reaches the cell side or stays 0.27 um from it in both views.
     - drc and abutment of ``signoff run signoff/obrine.toml -D view=mag --only
       drc,abutment,lvs,lef,original``, and the pytest row-template case that reads the GDS Magic
       writes from ob_tspcff_1.mag.
   * - R3
     - A positive_unate CLK to PULSE arc closes ob_plat_1 at the CLK fall and hides its hold race.
     - high
     - The arc is non_unate, with cell_fall the opening delay plus the pulse width, both from the CLK
       rise, and PULSE carries ``pulse_clock : rise_triggered_high_pulse``. The generated-clock form
       is dropped.
     - pending: ob_pgen_2 (brief:ob_pgen_2), the block's test of one hold path into ob_plat_1 against
       the calculated closing edge (brief:lfsrctr-hold-test).
   * - R4
     - Characterisation at four corners and the Qcrit study run far past the 60 min CI limit.
     - high
     - Liberty at two corners, a whole cell-corner a worker with nproc workers, CI's qcrit rows
       injecting the stated least Qcrit once, bisection in 8 steps, the study in ``make study`` with
       one cell in CI, and a budget of 30 min on 8 cores.
     - The stage times that .ci/run prints, kept in doc/runs.md with the transients and time of each
       cell-corner of the characterisation stage. The characteriser bisects in 10 steps, not 8, for
       steps of 4 ps at tt's 0.5 ns constraint slews. pending: qcrit bench (brief:qcrit-bench), study
       (brief:study).
   * - R5
     - 7 by 7 constraint tables and leakage over every input vector exceed the transient cap.
     - high
     - 3 by 3 constraint tables, ob_plff4_1's four D pins searched in the same transients, leakage
       from one stepped transient, and a budget per cell from its pins that fails the stage when
       exceeded.
     - python/obrine/char: 3 by 3 constraint tables, leakage from one transient that holds each state
       in turn, and a transient budget a cell-corner that fails it when spent (doc/characterisation.md).
   * - R6
     - Judging Q after the next edge never counts a hold-phase upset, because that edge rewrites
       every storage node.
     - high
     - Q is judged at the sampling instant, the next active edge less the setup time, with D held at
       the stored value. S3 adds a run with D switched.
     - pending: qcrit bench (brief:qcrit-bench), study (brief:study).
   * - R7
     - A pair was injected with the polarities of two different wells, which no single strike does.
     - medium
     - A pair is chosen by its well, and both drains take that well's polarity.
     - pending: study (brief:study), pairs report (brief:pairs).
   * - R8
     - A race through an open pulsed latch passes capture, and removal has no CLK to Q to compare.
     - medium
     - A capture passes when Q reaches the expected value within 110% of the settled CLK to Q and
       does not cross VDD/2 again before the next active edge. A removal point passes when Q stays at
       the reset value until the next edge.
     - benches/ob_plff_1_capture.sp judges every capture of ob_plff_1 this way and moves D at the stated
       hold time of 750 ps; its hold cases fail at ss_100C_1v80 with 550 ps (doc/cells/ob_plff_1.md).
       The characteriser judges every constraint point by this criterion and every removal point by Q
       holding the reset value (python/obrine/char/judge.py, tests/test_char_judge.py).
   * - R9
     - The integrated energy of an ideal source cancels over a cycle and drops the clock-pin energy.
     - medium
     - Each driver's energy is VDD times the charge that its ideal source delivers while its current
       flows out. The kit's cells use the same bench code.
     - pending: energy bench with its 10 fF capacitor case and recomputation row
       (brief:energy-bench), kit bench (brief:kit-bench).
   * - R10
     - One deck start per PCell instance, and a second whole run for the .mag view.
     - medium
     - One array cell a device, with every instance on labelled nets of its own. The .mag view runs
       only drc, abutment, lvs, lef, original and the spec rows (the capture benches, about 20 s), under
       the name obrine-mag.
     - ``signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec``, and
       ``signoff run signoff/pcells.toml``: nine array cells of 2 to 36 instances, run whole by .ci/run
       as the stage pcells (doc/runs.md).
   * - R11
     - Block-corner Liberty would drive the block's repairs unjudged, and Verilog had no [[rebuilt]]
       entry.
     - medium
     - The block is routed at the typical corner with the judged tt Liberty and signed off by the
       library's routed check. Slow and fast Liberty come later under a cells configuration of their
       own. [[rebuilt]] names verilog/.
     - verilog/ is under [[rebuilt]] in signoff/obrine.toml. pending: routed block (brief:lfsrctr),
       block sign-off (brief:lfsrctr-signoff).
   * - R12
     - A corner without Liberty was thought to fail liberty and arcs for every cell.
     - low
     - None. Signoff notes a corner with no Liberty and runs logic and arcs at the corners that have
       one, so ff_125C_1v80 stays for the retention bench. Every spec row names its corners with a
       reason.
     - Signoff's liberty check passes the libraries of tt_025C_1v80 and ss_100C_1v80 and notes
       ff_125C_1v80 as a corner with no lib, where logic still runs (doc/runs.md).
   * - R13
     - The kit's Liberty lies 8% to 39% from ngspice on its unextracted netlist and has no table at
       ss 1.8 V.
     - medium
     - The kit bench holds our cell's CLK to Q at one point to our own Liberty table, which signoff
       re-simulates.
     - tests/test_char_views.py holds the committed tt Liberty's CLK to Q at the centre of the grid to
       each cell's capture bench run at that slew and load, within 2%. pending: kit bench
       (brief:kit-bench).
   * - S1
     - The block's load on PULSE narrows the pulse at a latch below its write pulse, and no timing,
       DRC, LVS or pulse row sees it.
     - high
     - The pulse row is measured at the latch input under ob_pgen_2's greatest PULSE load (eight
       ob_plat_1 and their wiring). That load is ob_pgen_2's max_capacitance, and PULSE nets take no
       buffers.
     - pending: pulse bench and ob_pgen_2 (brief:pgen-max-capacitance).
   * - S2
     - A short CLK high time cuts the internal pulse of ob_plff_1 below its write pulse while setup
       and hold are met, and Liberty has no min_pulse_width to catch it.
     - high
     - The characteriser finds the least CLK high, CLK low and RESET_B low widths by bisection at
       each Liberty corner, writes them as min_pulse_width and counts their runs in the cell's budget.
     - min_pulse_width of CLK high, CLK low and RESET_B low in both libraries, by the pin's slew
       (doc/characterisation.md). The CLK high search also moves D in the following low phase, since a
       keeper variant of ob_plff_1 (8692191, tests/cases/ob_plff_1_keeper.spice) left its latch open
       after a short high; benches/ob_plff_1_clk_high.py checks the same. For ob_tspcff_1 the case
       holds: the clock-low sweep of doc/cells/ob_tspcff_1.md loses a capture at ss_100C_1v80 below a
       0.2 ns low phase, which no setup or hold value shows.
   * - S3
     - D held at the stored value keeps the first TSPC node driven and hides the weaker state in
       which it floats after D switches.
     - high
     - Every hold-phase injection, in the study and in CI's qcrit rows, also runs with D switched to
       the opposite value after the hold time, and the lesser Qcrit is stated.
     - pending: qcrit bench and study (brief:qcrit-d-switched).
   * - S4
     - A CLK edge that leaves Q unchanged gets no internal energy in Liberty, so a power report
       undercounts the clock.
     - medium
     - The characteriser measures the supply energy of CLK rise and fall with Q unchanged, for each D
       state and CLK slew, writes it as internal_power on CLK and counts the runs in the budget.
     - internal_power on CLK for each D and Q state and CLK slew in both libraries. For a cell with a
       reset, the entries with Q at 0 are the greater of the edges after a capture and the first edges
       after a reset (doc/characterisation.md).
   * - P1
     - A block on the sky130hd platform with eight ob_tspcff_1 stopped at global routing with DRT-0073,
       no access point for CLK. The LEF wrote the met1 strap that joins CLK's li1 pieces as OBS, and it
       covers every CLK li1 shape, so no mcon could land on the pin. signoff's lef check passed the view,
       since it judges that all metal is covered, not that a pin can be reached.
     - high
     - The LEF writer puts the met1 of a signal net into that net's PIN beside its li1, and OBS holds
       only the metal of inner and supply nets. The drawing is unchanged.
     - tests/test_pin_access.py: OpenROAD's pin_access on every cell of the library placed between two
       kit tap cells finds an access point for every signal pin, and finds none for CLK on the case
       LEF tests/cases/ob_tspcff_1_clk_obs.lef. Cargo test ``views::lef::tests``.
   * - T1
     - With the second stage precharged only when D or Q is 1, Y floats at 0 through a long clock-low
       phase with Q and D at 0. At ff 125 C it crosses VDD/2 after 17.1 us while Q stays right to
       100 us, so a retention bench that judged only Q would state about 23 us.
     - medium
     - The retention bench judges every storage node of the cell description and Q, in every state,
       and the datasheet states the least time.
     - pending: retention bench (brief:retention-bench). The capture_long row of signoff/obrine.toml
       holds Q = 1 with D = 0 through 1 us of CLK low at all three corners, the state MP13 is for.
   * - T2
     - D's energy now depends on the stored state (15.9 fJ with Q at 0 against 1.5 fJ with Q at 1, CLK
       low, tt), so one D internal_power entry cannot lie within a factor of 1.35 of both.
     - medium
     - D's internal_power carries when conditions on CLK and the stored state.
     - internal_power on D with when conditions on CLK and Q in both libraries.
   * - W1
     - ob_plff_1's feedback took PB, whose slow rise closed it before P fell, so a 1 from nor2_1 at ss
       25 C was lost.
     - high
     - MP22 and MN27 take PN, P's own complement.
     - Rows ob_plff_1_pulse_margin, ob_plff_1_kit_capture_errors and ob_plff_1_kit_mismatch_errors.
   * - L1
     - ob_tspcffrn_1's removal missed resets asserted with CLK low after a stored 1 or with D at 1, which
       leave Y precharged, so an earlier release let the edge set Q.
     - high
     - Removal also searches these histories.
     - Row ob_tspcffrn_1_removal_errors.
