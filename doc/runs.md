# Run times

Stage times of `.ci/run` on a clean clone of main, as the script prints them. The machine has 8 cores;
the crates are fetched into a CARGO_HOME inside the clone, so the library stage includes their download
and compilation.

## Commit 42ff257

Command: `git clone . /tmp/ci3 && cd /tmp/ci3 && env -i HOME=/tmp/emptyhome3 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 8 | 0 |
| library | `cargo build --release --locked`, `obrine build` | 29 | 0 |
| tests | `cargo test`, pytest (11 passed, 1 listed miss) | 6 | 0 |
| signoff | `signoff run signoff/obrine.toml` | 13 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original` | 14 | 0 |
| total | wall clock | 70 | 0 |

The GDS run ended SIGNOFF OPEN. drc, abutment, lvs, pex, lef, original, spec, rebuilt and goals passed
for ob_tspcff_1, and routed, logic, liberty and arcs failed, each on signoff/pending. The lock check
had no ../shared beside the clone and was not applicable there; it passes in the working tree. The .mag
run passed drc, abutment, lvs, lef and original and ended SIGNOFF PARTIAL, as every `--only` run does.

## Commit 590ccf1

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome2 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 4 | 0 |
| library | `cargo build --release --locked`, `obrine build`, `obrine sweep tests/cases/pcell_sweep.txt` | 19 | 0 |
| tests | `cargo test`, pytest (23 passed, 2 listed misses) | 63 | 0 |
| signoff | `signoff run signoff/obrine.toml` | 7 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original` | 8 | 0 |
| pcells | `signoff run signoff/pcells.toml` | 252 | 0 |
| total | wall clock | 353 | 0 |

The GDS run ended SIGNOFF OPEN as at 42ff257, and lock passed against the copy of shared/. The pcells
run ended SIGNOFF OPEN with drc, lvs, pex and lock passed and the four _limit conduct rows open, each on
signoff/pending (doc/pcells.md).

## Commit 0e7f3c6

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome6 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 5 | 0 |
| library | `cargo build --release --locked`, `obrine build`, `obrine sweep tests/cases/pcell_sweep.txt` | 18 | 0 |
| tests | `cargo test`, pytest (34 passed, 2 listed misses) | 63 | 0 |
| signoff | `signoff run signoff/obrine.toml` | 23 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 19 | 0 |
| pcells | `signoff run signoff/pcells.toml` | 269 | 0 |
| total | wall clock | 397 | 0 |

The GDS run ended SIGNOFF OPEN with the capture and capture_long rows passed at all three corners, and
the .mag run passed its drawn checks and both rows. The pcells run ended SIGNOFF OPEN as at 590ccf1.


## Commit ece7489

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome11 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 4 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 16 | 0 |
| tests | `cargo test`, pytest (65 passed, 2 listed misses) | 65 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault | 42 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 28 | 0 |
| pcells | `signoff run signoff/pcells.toml` | 274 | 0 |
| total | sum of the stages | 429 | 0 |

The GDS run ended SIGNOFF OPEN for ob_tspcff_1, ob_tspcffrn_1 and ob_plff_1: lock, drc, abutment, lvs,
pex, lef, original, spec (six rows), rebuilt, goals and faults passed, and routed, logic, liberty and arcs
failed, each on signoff/pending. The faults check reported the pulse-delay patch caught by the pulse
margin row. The .mag run passed its drawn checks and the six spec rows. The pcells run ended SIGNOFF OPEN
as at 590ccf1.

## Commit f44bf80

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome14 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 7 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 29 | 0 |
| tests | `cargo test`, pytest (65 passed, 2 listed misses) | 79 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault | 44 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 28 | 0 |
| pcells | `signoff run signoff/pcells.toml` | 276 | 0 |
| total | sum of the stages | 463 | 0 |

The verdicts were those of ece7489, with ob_plff_1 drawn with its delay chain reversed (76231d8).

## Commit 5a38278

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome21 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared. Two helper jobs of up to three ngspice processes each shared the machine during the run.

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 5 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 25 | 0 |
| pcells | `signoff run signoff/pcells.toml`, beside the characterisation | 277 | 0 |
| characterise | `make liberty` and `make verilog` into build/lib and build/verilog (ob_tspcff_1 and ob_tspcffrn_1) | 609 | 0 |
| tests | `cargo test`, pytest (148 passed, 3 listed misses) | 107 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault | 53 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 32 | 0 |
| total | wall clock, pcells inside characterise | 831 | 0 |

| cell | corner | transients | time (s) |
|---|---|---|---|
| ob_tspcff_1 | tt_025C_1v80 | 642 | 167 |
| ob_tspcff_1 | ss_100C_1v80 | 642 | 236 |
| ob_tspcffrn_1 | tt_025C_1v80 | 1095 | 399 |
| ob_tspcffrn_1 | ss_100C_1v80 | 1095 | 607 |

The GDS run ended SIGNOFF OPEN. lock, drc, abutment, lvs, pex, lef, original, spec (six rows), rebuilt
(lef/, cdl/, lib/ and verilog/, the last two byte-equal to the ones this run characterised), goals and
faults passed. liberty, logic and arcs passed every item of ob_tspcff_1 and ob_tspcffrn_1 at both Liberty
corners (arcs 81 items, logic also at ff_125C_1v80) and were open for ob_plff_1 alone, which is not
characterised yet; routed was open. The .mag run passed its drawn checks and the six spec rows.

The characterisation took 1409 s of one core in all. A 2-core machine runs two cell-corners at a time,
so this stage would take about 1409 / 2 + 277 / 2, some 14 minutes with pcells beside it, and the whole
script about 18 minutes.

## Commit 84c857e

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome22 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared. A helper job of up to three ngspice processes shared the machine (load average 6 to 8 on 8 cores), so every time here is longer than on an idle machine.

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 5 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 27 | 0 |
| pcells | `signoff run signoff/pcells.toml`, beside the characterisation | 541 | 0 |
| characterise | `make liberty` and `make verilog` into build/lib and build/verilog, every cell | 899 | 0 |
| tests | `make extract`, `cargo test`, pytest (158 passed, 2 listed misses) | 161 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault | 56 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 32 | 0 |
| total | wall clock, pcells inside characterise | 1180 | 0 |

| cell | corner | transients | time (s) |
|---|---|---|---|
| ob_tspcff_1 | tt_025C_1v80 | 642 | 380 |
| ob_tspcff_1 | ss_100C_1v80 | 642 | 463 |
| ob_tspcffrn_1 | tt_025C_1v80 | 1095 | 722 |
| ob_tspcffrn_1 | ss_100C_1v80 | 1095 | 896 |
| ob_plff_1 | tt_025C_1v80 | 642 | 645 |
| ob_plff_1 | ss_100C_1v80 | 642 | 873 |

The GDS run ended SIGNOFF OPEN with routed alone open (block/lfsrctr is not built). lock, drc, abutment,
lvs, pex, lef, original, spec (six rows), rebuilt (lef/, cdl/, lib/ and verilog/), liberty (41 items),
logic (16 items, at ff_125C_1v80 too), arcs (119 items), goals and faults passed for all three cells.
The .mag run passed its drawn checks and the six spec rows.

The characterisation took 3979 s of one core on the loaded machine, 4758 transients in all. A 2-core
machine runs two cell-corners at a time, so the stage would take about 3979 / 2 s, 33 minutes, and
pcells beside it adds about half its 541 s. With the other stages (281 s) the whole script comes to about
42 minutes, inside the specification's 60. On 8 cores the longest cell-corner sets the stage, about 15
minutes here.

## Commit 10d3d17

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome23 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared, on an otherwise idle machine. ob_plff_1 is the 28-site cell of 3d065e4.

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 5 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 20 | 0 |
| pcells | `signoff run signoff/pcells.toml`, beside the characterisation | 278 | 0 |
| characterise | `make liberty` and `make verilog` into build/lib and build/verilog, every cell | 559 | 0 |
| tests | `make extract`, `cargo test`, pytest (163 passed, 2 listed misses) | 124 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault | 35 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 22 | 0 |
| total | wall clock, pcells inside characterise | 765 | 0 |

| cell | corner | transients | time (s) |
|---|---|---|---|
| ob_tspcff_1 | tt_025C_1v80 | 642 | 186 |
| ob_tspcff_1 | ss_100C_1v80 | 642 | 249 |
| ob_tspcffrn_1 | tt_025C_1v80 | 1095 | 395 |
| ob_tspcffrn_1 | ss_100C_1v80 | 1095 | 557 |
| ob_plff_1 | tt_025C_1v80 | 642 | 349 |
| ob_plff_1 | ss_100C_1v80 | 642 | 521 |

The GDS run ended SIGNOFF OPEN with routed alone open (block/lfsrctr is not built). lock, drc, abutment,
lvs, pex, lef, original, spec (six rows), rebuilt (lef/, cdl/, lib/ and verilog/), liberty (41 items),
logic (16 items), arcs (118 items), goals and faults passed for all three cells. The .mag run passed its
drawn checks and the six spec rows.

The characterisation took 2257 s of one core, 4758 transients. On 8 cores the longest cell-corner, 557 s,
sets the stage, and the script took 765 s, 13 minutes, inside the 30 minute budget. A 2-core machine
runs two cell-corners at a time: about 2257 / 2 s, 19 minutes, plus half of pcells' 278 s beside it and
206 s for the other stages, about 25 minutes for the whole script, inside the specification's 60.

## Commit af69213

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome30 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared, on an otherwise idle machine. ob_plff_1 is the 31-site cell of c989480.

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 6 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 23 | 0 |
| pcells | `signoff run signoff/pcells.toml`, beside the characterisation | 296 | 0 |
| characterise | `make liberty` and `make verilog` into build/lib and build/verilog, every cell | 672 | 0 |
| tests | `make extract`, `cargo test`, pytest (245 passed, 2 listed misses) | 141 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault and the kit capture rows | 71 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 54 | 0 |
| total | wall clock, pcells inside characterise | 967 | 0 |

| cell | corner | transients | time (s) |
|---|---|---|---|
| ob_tspcff_1 | tt_025C_1v80 | 642 | 200 |
| ob_tspcff_1 | ss_100C_1v80 | 642 | 269 |
| ob_tspcffrn_1 | tt_025C_1v80 | 1095 | 445 |
| ob_tspcffrn_1 | ss_100C_1v80 | 1095 | 645 |
| ob_plff_1 | tt_025C_1v80 | 642 | 443 |
| ob_plff_1 | ss_100C_1v80 | 642 | 669 |

The GDS run ended SIGNOFF OPEN with routed alone open. lock, drc, abutment, lvs, pex, lef, original, spec
(eight rows), rebuilt (lef/, cdl/, lib/ and verilog/), liberty (41 items), logic (16 items), arcs (119
items), goals and faults passed for all three cells. The .mag run passed its drawn checks and the eight
spec rows.

The characterisation took 2671 s of one core, 4758 transients. On 8 cores the longest cell-corner, 669 s,
ob_plff_1 at ss with 35 devices, sets the stage, and the script took 967 s, 16 minutes, inside the 30
minute budget. A 2-core machine runs two cell-corners at a time: about 2671 / 2 s, 22 minutes, plus half
of pcells' 296 s beside it and 295 s for the other stages, about 30 minutes for the whole script, inside
the specification's 60. That estimate was not run on a 2-core machine.

## Commit 1b7f414

Command: `git clone . /tmp/x/main && cd /tmp/x/main && env -i HOME=/tmp/emptyhome19 PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=$PDK_ROOT PDK=$PDK CI=true bash .ci/run`, with a read-only copy of shared/ at /tmp/x/shared. During the characterisation, `signoff sim` runs of ob_plff_1_kit_capture (twice), ob_tspcffrn_1_removal and ob_plff_1_pulse shared the machine for a few minutes. ob_tspcffrn_1's removal is searched over five histories at a 5 ps step.

| stage | what runs | time (s) | exit |
|---|---|---|---|
| setup | venv, pytest, tool checks | 4 | 0 |
| library | `cargo build --release --locked`, `obrine build` (three cells), `obrine sweep tests/cases/pcell_sweep.txt` | 15 | 0 |
| pcells | `signoff run signoff/pcells.toml`, beside the characterisation | 273 | 0 |
| characterise | `make liberty` and `make verilog` into build/lib and build/verilog, every cell | 951 | 0 |
| tests | `make extract`, `cargo test`, pytest (281 passed, 2 listed misses) | 147 | 0 |
| signoff | `signoff run signoff/obrine.toml`, with the pulse-delay fault, the kit capture rows and the removal rows | 103 | 0 |
| signoff-mag | `signoff run signoff/obrine.toml -D view=mag --only drc,abutment,lvs,lef,original,spec` | 76 | 0 |
| total | wall clock, pcells inside characterise | 1296 | 0 |

| cell | corner | transients | time (s) |
|---|---|---|---|
| ob_tspcff_1 | tt_025C_1v80 | 642 | 153 |
| ob_tspcff_1 | ss_100C_1v80 | 642 | 233 |
| ob_tspcffrn_1 | tt_025C_1v80 | 1419 | 656 |
| ob_tspcffrn_1 | ss_100C_1v80 | 1424 | 949 |
| ob_plff_1 | tt_025C_1v80 | 642 | 401 |
| ob_plff_1 | ss_100C_1v80 | 642 | 581 |

The GDS run ended SIGNOFF OPEN with routed and arcs open. arcs failed only its two removal items of
ob_tspcffrn_1, which stand on signoff/pending as a 'tool:' row (doc/cells/ob_tspcffrn_1.md). lock, drc,
abutment, lvs, pex, lef, original, spec (ten rows), rebuilt (lef/, cdl/, lib/ and verilog/), liberty
(41 items), logic (16 items), goals and faults passed. The .mag run passed its drawn checks and the ten
spec rows.

The characterisation took 2973 s of one core, 5411 transients. On 8 cores the longest cell-corner, 949
s, ob_tspcffrn_1 at ss, sets the stage, and the script took 1296 s, 22 minutes, inside the 30 minute
budget. A 2-core machine runs two cell-corners at a time: about 2973 / 2 s, 25 minutes, plus half of
pcells' 273 s beside it and 345 s for the other stages, about 33 minutes for the whole script, inside
the specification's 60. That estimate was not run on a 2-core machine.
