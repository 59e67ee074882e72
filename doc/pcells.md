# PCells

Every device and contact of the library is drawn by four PCells in src/pcell/. Each takes its
dimensions from the rule table and returns its shapes and its terminals (named li1, met1, met2 or poly
shapes that routing connects to). The caller runs the internal check on what it builds. The sweep below
proves the PCells in the kit's decks and in Magic's extraction.

## Parameters and limits

Dimensions are in um and lie on the 5 nm grid. A value out of range is refused with the parameter's
name and the rule, and nothing is drawn.

### mos

| parameter | values | limit |
|---|---|---|
| device | nfet_01v8, special_nfet_01v8, pfet_01v8_hvt, pfet_01v8 | the model is chosen by W: an nfet under 0.42 um is special_nfet_01v8 |
| W | one finger's width | 0.42 and up (difftap.2); special_nfet_01v8 0.36 to under 0.42 (difftap.2b), only under areaid.standardc |
| L | gate length | 0.15 and up (poly.1a) |
| fingers | gates on one diffusion | 1 and up |
| left, right | contact, shared, shared contact | shared continues into the next device at half of poly.2; shared contact at half of the contacted gap, with its contact drawn by the left device |
| strap | none, top, bottom | a poly bar licon.14 off the diffusion, 0.27 tall; on one finger it is widened to 0.33 for a contact, away from a shared end, and a finger between two shared ends takes none |

The terminals are g0 to gN-1 (poly), sd0 to sdN (li1 columns, none where an end is shared) and strap.

### via_stack

| parameter | values | limit |
|---|---|---|
| from, to | li1 to met1, li1 to met2, met1 to met2 | upward only |
| cols, rows | cut array | 1 and up each |

Pads take the pair enclosure along x and are grown along y to the layer's area (li.6, m1.6, m2.6).

### tap_strip

| parameter | values | limit |
|---|---|---|
| tie | p (p+ tap to VGND in pwell), n (n+ tap to VPWR in nwell) | |
| length | tap length along x | contacts x 0.17 + (contacts - 1) x 0.17 + 2 x 0.12 (licon.1, licon.2, licon.7), and 0.415 for the tap area (nsd.10b, psd.10b) |
| contacts | licons in one row | 1 and up (Magic's licon.16: every tap contacted) |

The strip is 0.17 wide, one licon. The implant encloses it by 0.125 (nsd.5b, psd.5b), and an n strip
sits in nwell 0.18 past the tap (difftap.10) and at least 0.84 each way (nwell.1).

### guard_ring

| parameter | values | limit |
|---|---|---|
| tie | p ring in pwell, n ring in nwell | |
| inner | the clear box inside the ring | 0.63 each way: the implant hole keeps psd.2 (nsd.2) across it |
| width | tap width | 0.17 and up (licon.1) |

Contacts sit on the ring's centre line, snapped to the grid. Along the top and bottom they start 0.12
inside the outer corners, and along the sides a contact space clear of those rows. The li1 ring is closed. An n ring's nwell covers the
ring and its inside.

## The sweep

`obrine sweep tests/cases/pcell_sweep.txt` draws one array cell for each array of the list into
build/pcells/pcells_ARRAY.gds, with every instance checked by the internal check before it is placed,
and writes pcells_ARRAY.cdl from the list alone. Each device sits in a guard ring of its body tie. Its
drain, gate, source and (for a pfet) body are nets of its own, each labelled as a port, so netgen
matches every device by name. Instances stand 1.5 um apart, past every spacing rule of the table.
signoff/pcells.toml hands the arrays to signoff (drc, lvs, pex), and a conduct bench
(benches/pcell_conduct.py) simulates each extracted array at the three corners with every gate on and
VDD/2 on every drain. Its row holds the number of drains under 1 nA at 0.

### Model ranges

The W and L ranges are read from the bin cards (lmin, lmax, wmin, wmax) of the kit's models.

| device | file (under $PDK_ROOT/sky130A) | section | W (um) | L (um) |
|---|---|---|---|---|
| nfet_01v8 | libs.tech/combined/continuous/models_fet.spice | .subckt sky130_fd_pr__nfet_01v8, cards nshort_model.1 to .48 | 0.42 to 1010 | 0.15 to 20.2 |
| pfet_01v8_hvt | libs.tech/combined/continuous/models_fet.spice | .subckt sky130_fd_pr__pfet_01v8_hvt, cards phighvt_model.1 to .48 | 0.42 to 1010 | 0.15 to 20.2 |
| pfet_01v8 | libs.tech/combined/continuous/models_fet.spice | .subckt sky130_fd_pr__pfet_01v8, cards pshort_model.1 to .48 | 0.42 to 1010 | 0.15 to 20.2 |
| special_nfet_01v8 | libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice (included by libs.tech/combined/corners/tt.spice) | .subckt sky130_fd_pr__special_nfet_01v8, cards sky130_fd_pr__special_nfet_01v8__model.0 and .1 | 0.36 to 0.42 | 0.15 to 0.18 |

The upper end of each range is the bin card's lmax or wmax. ngspice 45 as signoff runs it (its
.spiceinit sets ngbehavior=hsa and ng_nomodcheck) refuses a device at that end with "could not find a
valid modelname", at all three corners. A plain `ngspice -b` with `.lib libs.tech/combined/sky130.lib.spice
tt` accepted nfet_01v8, pfet_01v8_hvt and pfet_01v8 at W 1010 um and nfet_01v8 and pfet_01v8_hvt at
L 20.2 um, each at its least other dimension, and special_nfet_01v8 at L 0.18 um. The device arrays therefore end one 5 nm step under each
upper end (W 1009.995, L 20.195, special L 0.175), and the ends themselves stand in the _limit arrays,
whose conduct rows are listed on signoff/pending.

Plain ngspice keeps BSIM4's parameter check, which signoff's runs turn off. It stops on pfet_01v8 at
W 0.42 um and L 20.195 um (and 20.2 um) with "Fatal: Pclm = -0.00381242 is not positive", from the bin
card pshort_model.41. pfet_01v8 at W 0.42 um and L 8 um, and at W 7 um and L 20.195 um, ran. The pytest
case that runs each array's schematic in plain ngspice is a listed miss for pcells_pfet_01v8. A bench
of the project's own that simulates pfet_01v8 must set ng_nomodcheck or keep its L under that bin.

Magic extracts a special_nfet_01v8 finger of W 0.415 um as sky130_fd_pr__nfet_01v8 (its device rule is
w<0.42), and the models hold no nfet_01v8 card under 0.42 um. The widest special_nfet_01v8 that
extracts and simulates is therefore 0.41 um. lvs passed the 0.415 um device. The case stands in
pcells_special_nfet_01v8_limit. No cell of the library draws an nfet between 0.41 and 0.42 um.

### Arrays

| array cell | instances | devices | what it spans |
|---|---|---|---|
| pcells_nfet_01v8 | 29 | 31 | fingers 1 to 8 at W 1, L 0.15; W 0.42, 0.55, 3, 5, 7, 100, 1009.995 at L 0.15; L 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.195 at W 0.42; four corners with 1 to 8 fingers; a shared and a shared-contact pair |
| pcells_nfet_01v8_limit | 2 | 2 | W 1010 at L 0.15, L 20.2 at W 0.42 |
| pcells_special_nfet_01v8 | 16 | 18 | fingers 1 to 8 at W 0.36, L 0.15; W 0.39, 0.41; L 0.165, 0.175; two corners; two pairs |
| pcells_special_nfet_01v8_limit | 2 | 2 | L 0.18 at W 0.36, W 0.415 at L 0.15 |
| pcells_pfet_01v8_hvt | 29 | 31 | as pcells_nfet_01v8 |
| pcells_pfet_01v8_hvt_limit | 2 | 2 | as pcells_nfet_01v8_limit |
| pcells_pfet_01v8 | 29 | 31 | as pcells_nfet_01v8 |
| pcells_pfet_01v8_limit | 2 | 2 | as pcells_nfet_01v8_limit |
| pcells_via_tap_ring | 36 | 1 | 15 via stacks (three level pairs at 1x1, 2x1, 1x2, 2x2, 4x1 cuts), 10 tap strips, 10 guard rings, and one nfet_01v8, since signoff's lvs refuses a schematic that holds no device |

Both gate strap sides and both shared-diffusion sides appear in every device array. Each gate contact
is a licon on the strap with its li1 pad and npc. The sources of a multi-finger device are joined on met1,
its drains by an li1 bar on the side away from the strap.

### Sign-off

The sweep was signed off by `signoff run signoff/pcells.toml`, the stage pcells of `bash .ci/run` on a
clean clone of commit 590ccf1 (doc/runs.md). It ended SIGNOFF OPEN. drc (Magic's full rules and the
KLayout deck), lvs and pex passed for all nine arrays, and lock passed. The conduct rows passed for the
five arrays that end under the models' upper ends and failed, as listed on signoff/pending, for the four
_limit arrays.

| array cell | lvs | least drain current tt / ss / ff (uA) | drains under 1 nA |
|---|---|---|---|
| pcells_nfet_01v8 | 31 devices match | 2.73 / 4.52 / 2.23 | 0 of 29 |
| pcells_special_nfet_01v8 | 18 devices match | 96.0 / 56.7 / 102.5 | 0 of 16 |
| pcells_pfet_01v8_hvt | 31 devices match | 0.428 / 0.405 / 0.517 | 0 of 29 |
| pcells_pfet_01v8 | 31 devices match | 0.537 / 0.440 / 0.601 | 0 of 29 |
| pcells_via_tap_ring | 1 device matches | 164.6 / 115.8 / 178.8 | 0 of 1 |
| each _limit array | 2 devices match | ngspice stops: could not find a valid modelname | not measured |

The least currents are the long devices at W 0.42 um and L 20.195 um, over 400 times the 1 nA floor.
drc took 252 s, the whole stage, with lvs, pex and the benches running beside it. Magic's full DRC
took 22 s on one nfet_01v8 of W 1009.995 um in a cell of its own, against 1.5 s at W 100 um, and the
sweep holds six devices of about 1 mm.
