# Ectile row template

The template dates from Release 1. Release 2a lowers the row from 30 to 18 tracks for the redrawn X1
and runs the tap's ptap from edge to edge. Every row cell is drawn on it by layout/ and checked against
it by tech/invariants.tcl (tests/template.test). The values live in tech/template.tcl; each number below
names the file, command or run that made it. Rule values come from the kit's Magic tech file through
tech/rules.tcl unless a line says otherwise.

## Site and grid

| item | value | source |
|---|---|---|
| site | ectile_cml_site, CLASS CORE, SYMMETRY X Y | lef/ectile_site.lef, written by layout/site.tcl |
| horizontal pitch | 0.48 um | Metal2 PITCH of the kit's technology LEF (sg13g2_tech.lef) |
| track | 0.42 um | Metal1 PITCH of the same LEF |
| Metal2 tracks in a cell | x = 0.24 + k * 0.48 um | half a pitch, so no track lies on a cell edge |
| Metal1 and Metal3 tracks | y = k * 0.42 um | rails and VBN sit on tracks |
| cell height | 18 tracks, 7.56 um | the X1 column, below |
| grid | 5 nm | Magic's GDS grid for this kit |

We set the height from the X1 column (layout/cells/ectile_cmlbuf_1.tcl, sizing of sizing/x1.tcl).
The figures below are measured on build/gds/ectile_cmlbuf_1.gds from `make`, the GDS of the signoff
run of 2026-12-20, with y from the VSS edge.

| part of the X1 column | y (um) |
|---|---|
| tail gate bar on the VBN track (y = 0.84 um), poly | from 0.69 |
| tail, 8 fingers of 2.5 um, diffusion | 1.105 to 3.605 |
| tail node bar (Metal1) | 3.765 to 3.925 |
| pair, two fingers of 1.18 um a side, diffusion | 4.145 to 5.325 |
| output bars (Metal1) | 4.165 to 5.695 |
| gate bars with the A and A_N poly contacts | to 6.13 |
| Metal2 pins A, A_N, Y, Y_N | 5.445 to 6.445 |
| the two folded loads beside the pair, rppd poly with heads (2 x 2 segments of 0.5 by 1.79 um) | 4.34 to 6.99 |
| their pSD | 4.16 to 7.17 |
| VDD rail (Metal1) | from 7.16 |

- The loads stand beside the pair and over the tail's diffusion, which spans 0.73 to 6.47 um of the
  7.20 um width. They set the height. Their pSD keeps pSD.j (0.30 um) from the tail's diffusion, and
  the joint of their top heads keeps M1.e (0.22 um) from the VDD rail. Placed at the least, the loads'
  poly would run from 4.085 to 6.735 um and the rail would start at 6.905 um, so the column needs
  7.305 um.
- The pair column alone needs 7.055 um. Its pins end at 6.445 um, and Metal2 keeps the 0.61 um band
  along the VDD edge (the third review, S3).
- 17 tracks give 7.14 um and 18 tracks 7.56 um, so 18 tracks it is. A build of the X1 at 17 tracks (a
  copy of tech/, layout/ and sizing/ with height_tracks 17, 2026-12-20, not kept) stops with
  `ectile_cmlbuf_1: the loads' pSD reaches the tail; the row is too low`, the message with which
  ectile_cmlbuf_1 stops the build whenever its loads do not fit.
- Release 1 stacked one 0.5 by 3.37 um load a side above a pair of 1.43 um fingers and a tail of
  4.05 um fingers, in 30 tracks (12.6 um).

## Rails and VBN

| item | value | source |
|---|---|---|
| VSS, VDD | Metal1, centred on the bottom and top edges | template |
| rail width | 0.80 um (0.40 um inside each cell) | rail budget below |
| VBN | Metal3, full width, on track 2 (y = 0.84 um), 0.20 um wide | M3.a; track chosen to clear the VSS rail by more than M1.e |
| A, A_N, Y, Y_N | Metal2 stripes on the Metal2 tracks | lef/ectile_cmlbuf_1.lef |

Rail budget (finding R11). The technology LEF allows 1 mA per um of Metal1 width (DCCURRENTDENSITY
AVERAGE 1). We budget the densest row at 0.04 mA of tail current per um of row and feed the rails by
straps every 20 um. Two flipped rows share a rail, and a span fed at both ends carries half of each
row's span current, so a rail carries at most 2 x 0.04 x 20 / 2 = 0.8 mA and needs 0.8 um.

- ectile_cmlbuf_1 draws 200 uA over 7.20 um, 0.028 mA/um, inside the budget. ectile_bias draws
  210 uA over 24.48 um, 0.0086 mA/um. Both currents are those of sizing/cells.tcl. The 210 uA is the
  bias cell's own VDD current at tt without IREF. An operating point of cdl/ectile_bias.cdl with one
  steered X1 (ngspice, tt, run once and not kept) read 209 uA, and 259 uA with IREF's 50 uA, which
  leaves on VSS 0.011 mA/um.
- tests/template.test 5.* hold each drawn cell to the budget, with its current read from
  sizing/cells.tcl, the one place it is written. A cell with no stated current fails there.
- A block with straps further apart than 20 um breaks the budget. The routed block (Release 1c)
  places its straps from this figure: three pairs 15.84 um apart over its 48.00 um rows.

VBN choice for the routed block (block/pdn.tcl). VBN is a `joined` port that connects by abutment
inside a row. In the routed block each row has its own bias cell and its own VBN net (VBN0, VBN1),
which is a special net that neither router touches, since the cells' drawn Metal3 rails already
touch. Global connections put the VBN pin of every instance of the row on that net, taps included, and
the flow stops if an instance misses one. So the database, DRC and LVS agree (signoff routed).

- The rows are abutted with no gap, so no fill cell has to carry VBN (review 2, case 4). A block with
  gaps needs the VBN fill cells of signoff/pending first.
- A routed VBN between rows would make VBN an ordinary net again; we give each row its bias cell.

## pSD edge policy (finding R4)

pSD is generated by the tech file's cifoutput (style gdsii, layer PSD), so its spacing rules do not
appear in the drc section. We keep drawn rppd and ptap far enough from the side edges that two
abutting cells can never bring their pSD closer than its spacing.

| item | value | source |
|---|---|---|
| pSD growth around rppd | 0.18 um | `grow 180` after `bloat-all pres,xres poly` |
| pSD growth around ptap | 0.03 um | `bloat-or allpactivetap * 30` |
| pSD spacing | 0.31 um | `bridge 310 310` of the same layer |
| rppd from a side edge | at least 0.335 um | growth plus half the spacing |
| ptap from a side edge | at least 0.185 um | growth plus half the spacing |
| least pSD area | 0.25 um2 | pSD.k of the KLayout deck's table (sg13g2_tech_default.json) |

Magic's drc section has no pSD.k, so a tap that Magic finds clean can still fail the KLayout deck.
We read that one value from the deck's own table, and ectile_tap sizes its ptap from it. The ptap is
0.44 um high and runs from edge to edge less 0.185 um (0.59 um wide), so the taps of flipped rows one
site apart merge.

Other layers keep half their spacing from the side edges: diffusion 0.105 um (Act.b), poly 0.09 um
(Gat.b), Metal1 0.09 um (M1.b), Metal2 0.105 um (M2.b).

## Taps and latch-up

Row cells are tapless. ectile_tap holds a ptap1 centred on the VSS edge, so the flipped row that shares
the rail uses it too. LU.b allows 20 um from N+ diffusion to a ptap; rules.tcl reads it from the
cifoutput drc style (templayer ptap_reach, 32 grows of 0.62 um and one of 0.16 um), since its drc
statement carries 0. The kit's KLayout deck measures the rule with octagon steps of 0.5 um, so the
number of cells between taps is taken from the deck itself by tech/tap_reach.py:

| item | value | source |
|---|---|---|
| LU.b | 20 um | cifoutput drc, templayer ptap_reach |
| X1 cells between two taps | 6 | study/tap_reach.txt (7 fails) |
| X1 cells beside a tap at a row end | 3 | study/tap_reach.txt (4 fails) |
| X1 cells between two taps with ectile_bias in the span | 3 | signoff drc on ectile_array_3 passes, and the fault tests/faults/tap_reach.patch (a fourth X1) is caught by LU.b (signoff run of 2026-12-20) |
| flipped row sharing VSS | no change | the ptap is centred on the shared edge |

At the first failing count (7 between taps, 4 at a row end) the deck flags the N+ active of the
farthest buffer. The nearest gap it flags is 22.515 um and the farthest gap it passes is 17.015 um,
between taps and at a row end alike. The deck flags an active only if no part of it touches the grown
ptap, so the nearest edge decides. The tail of the farthest passing buffer ends 21.055 um from the
ptap, so a stricter, far-edge reading of LU.b would allow fewer cells. We follow the kit's deck.

- The gaps are from tech/tap_reach.py (`make study`, report study/tap_reach.txt of 2026-12-20) on the
  present tap and X1.
- CI runs the measure again on every landing (`make study`, build/study/tap_reach.txt) and
  tests/template.test holds the template's counts to it.

The routed block's tap script (block/plan.tcl) takes the reach as six X1 widths, 43.2 um, and counts
ectile_bias as three X1 of it rather than its 24.48 um: its N+ diffusion lies within 9.04 um of its
left edge and its right 15.44 um holds only rppd. At its drawn width the block's row (bias and three
X1, 46.08 um) would take an inner tap. With four X1 after the bias the deck flags the first X1 (the
tap_reach fault, at x = 29.04 um). The count holds for the bias with its diffusion on the left, as in
rows of orientation R0 and MX; tests/block.test 1.5 holds it to layout/array.py.

## VSS drop budget

The tail current and the swing are referenced to the local VSS. We budget 5 mV of VSS drop between a
bias cell and the tails it serves, about 4 % of tail current at the tail's gm/ID near 8 per volt
quoted in finding R10.

- With the 0.8 um rail (0.135 ohm/sq in the technology LEF) and two rows at the 0.04 mA/um budget,
  the drop at the middle of a 20 um span fed at both ends is 0.169 ohm/um x 0.08 mA/um x 20^2 / 8 =
  0.68 mV. The strap pitch is therefore set by the rail current, not by the drop.
- The array ectile_array_3 (tap, bias, three X1, tap, 48.00 um) fed at the bias cell's end only, with
  rc parasitics, holds this (finding R10). benches/array_dc.sp in the signoff run of 2026-12-20
  (`signoff run signoff/ectile.toml`, bench array_dc), in both input states.

| corner | VSS rise at the farthest X1 | its swing / stated swing | its steering |
|---|---|---|---|
| tt | 2.06 mV | 0.992 to 0.994 | 98.5 to 98.6 % |
| ss | 2.11 mV | 1.079 to 1.081 | 96.2 to 96.3 % |

  Both are inside the 5 mV budget and the rows vss_drop_swing and vss_drop_switching.

## CI time budget

CI must finish within 60 minutes on a 2-core machine (finding R12). .ci/run prints the time of each
step; the figures below are from the run named.

| step | budget | 2 cores, 2026-12-20 |
|---|---|---|
| apt packages | 2 min | 4 s |
| venv with liberty-parser | 2 min | 25 s |
| build (make all) | 3 min | 10 s |
| study (decks and tap reach) | 8 min | 349 s |
| abutment arrays (make arrays) | 1 min | 5 s |
| routed block (make block) | 3 min | 5 s |
| characterisation (make char, 192 decks) | 10 min | 496 s |
| tests (tclsh tests/all.tcl) | 3 min | 86 s |
| signoff run, whole | 20 min | 433 s |
| total | 60 min | 1413 s |

The run is `taskset -c 6,7 bash .ci/run` in a fresh clone, with no locale and an empty HOME (nproc 2),
at commit "Release 2a documents". It ended 499 passed, 0 failed, with signoff OPEN on the rows of
signoff/pending. The budget column is what each step may grow to as more cells, drives and corners
arrive. The study grew past its earlier 5 minutes with the chain of eight (study/chain.sp), so it now
takes 3 of the spare minutes, and the sum leaves 8 minutes spare.
