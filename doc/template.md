# Ectile row template

The template dates from Release 1. Release 2a lowers the row from 30 to 18 tracks for the redrawn X1
and runs the tap's ptap from edge to edge. Issue 18 stacks the rails on Metal1 to Metal3 and sizes
every buffer's current path for a held input, at the same height. Every row cell is drawn on it by layout/ and checked against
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

We set the height from the X1 column (layout/cells/ectile_cmlbuf.tcl at drive 1, sizing of sizing/x1.tcl).
The figures below are measured on build/gds/ectile_cmlbuf_1.gds from `make` at Release 2a, with y
from the VSS edge. Release 2b moves only the gate wiring above the pair (next section). Issue 18 moves
the output bars, pins and loads; those rows give its figures from the X1's plan
(::ectile::buffer::plan and load_rows), with Release 2a's in brackets.

| part of the X1 column | y (um) |
|---|---|
| tail gate bar on the VBN track (y = 0.84 um), poly | from 0.69 |
| tail, 8 fingers of 2.5 um, diffusion | 1.105 to 3.605 |
| tail node bar (Metal1) | 3.765 to 3.925 |
| pair, two fingers of 1.18 um a side, diffusion | 4.145 to 5.325 |
| output bars, Metal2 over the drains (Metal1) | 5.06 to 5.26 (4.165 to 5.695) |
| gate bars with the A and A_N poly contacts | to 6.13 |
| Metal2 pins A, A_N (Y and Y_N rise from their bars) | 5.47 to 6.445 (5.445 to 6.445) |
| the two folded loads beside the pair, rppd poly with heads (2 x 2 segments of 0.5 by 1.79 um) | 4.32 to 6.97 (4.34 to 6.99) |
| their pSD | 4.14 to 7.15 (4.16 to 7.17) |
| VDD rail (Metal1 and Metal2; Metal3 from 6.76) | from 7.16 |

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

## Buffer family (Release 2b, held-input metal of issue 18)

One generator, layout/cells/ectile_cmlbuf.tcl, draws every drive; cdl/cmlbuf.tcl writes each CDL
from the same plan (::ectile::buffer::plan). Drive n has n unit tail currents (8n tail fingers of
2.5 um at L 0.3 um), 1/n of the unit load (two rppd segments a side, n x 0.5 um wide) and the unit's
pair density (eq. 4), so every drive has the stated swing of 0.42 V and any drive switches any other.

| drive | I_T | width (um) | width budget (um) | pair fingers a side | finger bound | widest finger the row holds | load segment (um) | load metal | VDD strap (um) | output bar, Metal2 (um) | node bar, Metal1 (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| X1 | 200 uA | 7.20 | 7.20 | 2 x 1.18 um | width | 1.86 um | 0.50 x 1.79 | Metal1 | 0.20, Metal1 | 0.20 | 0.16 |
| X2 | 400 uA | 14.40 | 14.40 | 7 x 0.68 um | width | 1.86 um | 1.00 x 1.77 | Metal2 | 0.20, Metal2 and Metal3 | 0.20 | 0.20 |
| X4 | 800 uA | 28.32 | 28.80 | 17 x 0.56 um | width | 1.68 um | 2.00 x 1.76 | Metal2 | 0.40, Metal2 and Metal3 | 0.40 | 0.40 |
| X8 | 1600 uA | 44.16 | 43.20 | 23 x 0.82 um | width | 1.28 um | 4.00 x 1.76 | Metal2 | 0.80, Metal2 and Metal3 | 0.80 | 0.80 |

The figures are the plan's (`::ectile::buffer::report`, the line `make gds` prints for each drive,
2026-12-20 at the commit of issue 18's family). Issue 18 took the X4 from 28.80 to 28.32 um and
moved the X8 from 22 fingers of 0.86 um to 23 of 0.82 um: the wider node bar and the Metal2 bars
change the stack under the pins and so the widest finger each drive's column holds.

- **Finger choice (eq. 3, review R6).** At the drive's pair width the plan tries every finger count,
  each finger rounded up to 10 nm and contacted once at its top. A count is allowed when its finger
  is no narrower than one ndc with its enclosure (0.30 um), no wider than the row holds (the widest
  finger column above, found by stacking the pair, bars, gate straps and pins under the VDD rail), and
  the pair's fingers fit the width budget less the loads and their pSD gaps. Of the allowed counts we
  take the least R_G; sizing/drives.tcl `finger_choice` reports the bound that stops one finger more
  (rules, width, or resistance on a tie). tests/family.test holds a case just past each bound.
- **Width budget.** A drive may take n X1 widths (15 pitches each), at most six X1 (90 pitches,
  43.20 um, sizing/drives.tcl `cap_pitches`), so it costs no more row than the X1 it replaces. Six X1
  was the deck's tap reach when the family was sized; LU.b as worded reaches five, and the X8, wider
  than two taps reach, ties itself (taps and latch-up, below). Eq. 3 alone would
  always take the narrowest finger (review R6); the budget is what stops it. The R_G it buys is small
  beside R_L (X8: 1.38 ohm of eq. 3 against 262 ohm), so we take the budget as a plain area bound.
- **X8 is set by its tail.** 64 tail fingers at the contacted pitch of 0.68 um need 44.16 um, 0.96 um
  over the budget; the pair and loads use 42.6 um of the 43.20. The tail is the replica's unit finger
  and its length, which the plan keeps for every drive.
- **Held input (issue 18, review G2).** A static input puts the whole I_T on one side, so every
  piece on a side's current path is sized for I_T at the technology LEF's DC density (Metal1
  1 mA/um, Metal2 and Metal3 2 mA/um, 0.4 mA a via cut): the VDD strap, the loads' head pads and
  joint, the output bar over the drains (Metal2, a via1 on every drain) and the plate over the inner
  bottom head. The tail node bar carries at most I_T/2 at the middle and its outer parts their share
  of the fingers beside them. Where a head's Metal1 pad carries I_T (the X1, 0.2 mA) the strap and
  joint stay Metal1 with a via1 row; from the X2 up the joint is a Metal2 plate over the top heads,
  and the VDD strap is Metal2 and Metal3 joined by a via2 field of 12 cuts a mA (sizing/drives.tcl
  `strap_via2_per_ma`, the fields at most three cuts one way for Vn.b1), so the strap meets all three
  rail layers. The generator writes a probe list beside each .mag (build/mag/CELL.probes):
  tech/invariants.tcl `held_check` reads each named piece back from the .mag, its width across the
  current and its via cuts, in both held states (tests/family.test 6.*, with a bar too narrow by one
  grid step, one via too few, a probe on no metal and a missing or garbled probe list of our own in
  tests/cases/held/). The probes name the pieces, so a piece the generator leaves off its list is
  not read; the X8's layout held to its drawn metal through LVS and DRC is what covers that.
- **Cost.** No drive grew: the heights stay 18 tracks, the X1, X2 and X8 keep their widths and the X4
  is 0.48 um narrower. An X1 drawn like the X2, with the Metal2 strap and joint plate, read 0.899
  of the eye at ss and missed x1_rate_10g (spec group of `signoff run`, 2026-12-20, extracted cells,
  layout not kept); with its Metal1 strap and joint it reads 0.905 again, which is why the X1 keeps
  Metal1.
- **Gate wiring.** Every pair finger has its own pc at its top, and the pcs of a side are strapped in
  Metal1 out to the input's via. The strap keeps a Metal2 pitch (0.48 um) from the output bar, more
  than M1.b, since that coupling is gate to drain and the gain doubles it at the input: a strap at
  M1.b took the X1's one-stage eye at ss from 0.905 to 0.892 (x1_tran, signoff sim of 2026-12-20 on
  extracted cells, not kept), and the pitch gives 0.905 back. Release 2a joined a side's two gates
  with a poly bar and one pc.

## Rails and VBN

| item | value | source |
|---|---|---|
| VSS, VDD | a stack of Metal1, Metal2 and Metal3 on each of the bottom and top edges | template `rail_layers` (issue 18) |
| Metal1 and Metal2 of each rail | 0.80 um (0.40 um inside each cell) | rail budget below |
| Metal3 of VDD | 1.60 um (0.80 um inside each cell) | a held X8 row, below |
| Metal3 of VSS | 0.80 um | keeps clear of VBN's track by M3.b |
| rail vias | a via1 and a via2 at x = k x 0.48 um, none on a side edge, 0.24 um inside the cell's bottom and top edges | template `rail_via_pitch`, `rail_via_inset`, layout/draw.tcl `rail_vias` |
| Metal4 strap | 1.76 um, a stack of 2 x 4 cuts a level, its columns at +-0.24 and +-0.72 um of its centre | template `strap_width`, block/pdn.tcl |
| VBN | Metal3, full width, on track 2 (y = 0.84 um), 0.20 um wide | M3.a; track chosen to clear the VSS rail by more than M1.e |
| A, A_N, Y, Y_N | Metal2 stripes on the Metal2 tracks | lef/ectile_cmlbuf_1.lef |

Rail budget (finding R11). The technology LEF allows 1 mA per um of Metal1, 2 mA per um of Metal2 to
Metal4 and 0.4 for each via level (DCCURRENTDENSITY AVERAGE), which we read as mA a cut: as mA per
um2 a 0.19 um cut would carry 14 uA, which every via of the kit's own cells would break. We budget
the densest row at 0.04 mA of tail current per um of row and feed the rails by straps every 20 um.
Two flipped rows share a rail, and a span fed at both ends carries half of each row's span current,
so a Metal1 rail alone would carry 2 x 0.04 x 20 / 2 = 0.8 mA and needs 0.8 um.

- ectile_cmlbuf_1 draws 200 uA over 7.20 um, 0.028 mA/um, inside the budget. ectile_bias draws
  210 uA over 24.48 um, 0.0086 mA/um. Both currents are those of sizing/cells.tcl. The 210 uA is the
  bias cell's own VDD current at tt without IREF. An operating point of cdl/ectile_bias.cdl with one
  steered X1 (ngspice, tt, run once and not kept) read 209 uA, and 259 uA with IREF's 50 uA, which
  leaves on VSS 0.011 mA/um.
- tests/template.test 5.* hold each drawn cell to the budget, with its current read from
  sizing/cells.tcl, the one place it is written. A cell with no stated current fails there.

Where a cell draws its current matters as much as how much. Each drive takes its load current at its
two VDD straps, one beside each output's loads, and a held input puts all of it on one of them. On
Metal1 alone a row of X8 put 3.0 mA into the rail at one place (Release 2b). Issue 18 stacks the rails
instead, so that the current runs up to Metal2 and Metal3 where it enters:

- tech/rails.tcl solves each rail as a ladder of its layers at half a Metal2 pitch a node, with the
  cells' rail vias and each strap's stack joining the layers (20 ohm a cut, the LEF's RESISTANCE),
  the layers at their sheet resistance, and the straps as ideal supplies at their stacks' columns.
  It gives each layer's greatest current, the greatest current through a cut of cell and of strap
  vias, and the rise.
- tech/invariants.tcl reads each cell's feeds from its .mag: every piece of metal that meets a rail
  layer from inside the cell, traced through vias to the output it serves (Y or Y_N), and the cell's
  rail vias. A buffer's VDD feeds are solved in both held states, the worse taken at every node,
  and the flipped twin row on the same rail is counted twice. Straps 20 um apart are tried at every
  position on the Metal4 tracks (tests/template.test 6.* and 7.*, tests/rails.test).

Densest rows, with their flipped twins, straps 20 um apart at their worst position, every input held
either way (tech/invariants.tcl `rail_figures`, run on the cells of `make` at issue 18's family,
2026-12-20, and again on issue 29's cells, 2026-12-24, with the same figures; limits from the LEF at
the widths above). The first, second and fourth rows are denser than LU.b as worded now lets the taps
stand (taps and latch-up, below), so they bound the rows we build:

| row | VDD Metal1 / 0.8 mA | VDD Metal2 / 1.6 mA | VDD Metal3 / 3.2 mA | VSS Metal1, Metal2, Metal3 (mA) | a via1, via2 cut (mA, 0.4) | VSS spread (mV, 5) |
|---|---|---|---|---|---|---|
| tap, bias, three X1, tap | 0.524 | 0.158 | 0.420 | 0.240, 0.188, 0.353 | 0.019, 0.016 | 0.58 |
| six X1 between taps, twice | 0.554 | 0.204 | 0.727 | 0.187, 0.183, 0.560 | 0.021, 0.022 | 0.53 |
| X8 between taps, three times | 0.692 | 1.461 | 2.200 | 0.239, 0.250, 0.739 | 0.017, 0.033 | 0.96 |
| X2 and X4 between taps, twice | 0.355 | 0.867 | 1.067 | 0.237, 0.182, 0.573 | 0.014, 0.026 | 0.53 |

- A strap's stack carries at most 0.248 mA a cut of via3 in these rows (X8), against 0.4.
- The X8 row is the one that sets the stack: its VDD Metal2 keeps 9 % and its Metal3 31 % of their
  limits. With VDD's Metal3 at 0.8 um the same row breaks all three layers (Metal1 0.851 mA, Metal2
  1.694 mA, Metal3 1.985 mA against 1.6; the same run with the width set in the template dict, not
  kept), so VDD's Metal3 is 1.6 um. VSS's keeps 0.8 um, as the tails draw along the whole cell.
- Metal2 rails keep the 0.61 um band of the third review (S3) along each edge, and the cells' own
  metal meets them only from inside (tech/invariants.tcl band check). Metal3 keeps 1.01 um along the
  VDD edge, so the bias cell's REP, REF and RT tracks run below it.
- Issue 18 adds `rppd_side_edge`, the greater of the pSD growth plus half its spacing and the
  salicide block's need (0.41 um): the loads of every drive now keep it from the side edges.

The routed block's PDN (block/plan.tcl `strap_plan`, block/pdn.tcl) places Metal4 straps of 1.76 um
at most 20 um apart, spread evenly on the Metal4 tracks, with no strap of any cell's own, and
connects them to the Metal1 followpins with `-cut_pitch {0.48 0.48}`, so that pdngen's cuts fall on
the cells' rail vias. tech/invariants.tcl `rail_straps_check` takes the rows as placed and the straps
as read back from the database; each rail takes the rows on both sides of it (tests/block.test 9.*).
`make block` of 2026-12-20 on issue 18's family (build/run/block/flow/flow.log): 7 VDD and 8 VSS
straps of 1.76 um, 23 via stacks, detailed routing with 0 violations.

| rail | Metal1 (mA) | Metal2 (mA) | Metal3 (mA) | a cut of via1, via2, via3 under a strap (mA) | rise (mV) |
|---|---|---|---|---|---|
| VSS under row 0 | 0.153 | 0.100 | 0.195 | 0.013, 0.015, 0.061 | 0.86 |
| VDD, shared | 0.406 | 0.967 | 1.151 | 0.006, 0.022, 0.156 | 2.23 |
| VSS over row 1 | 0.152 | 0.096 | 0.195 | 0.013, 0.015, 0.060 | 0.68 |

- The most loaded stack carries 1.233 mA on 8 cuts a level (3.2 mA), and the most loaded strap
  1.233 mA against 3.52 mA of Metal4. The flow reads the cuts back and stops on any excess.
- Release 2b needed a VDD strap on every VDD entry of the X2, X4 and X8 (11 of its 14 VDD straps)
  and 0.80 um straps; issue 18 removes them, and with them the rule that a block must know where
  each cell takes VDD.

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

Other layers keep half their spacing from the side edges: diffusion 0.105 um (Act.b) and poly 0.09 um
(Gat.b). Metal keeps half its wide-line spacing, since a cell that abuts may put a wide line against
any line of ours: Metal1 0.11 um (M1.e), Metal2 and Metal3 0.12 um (M2.e, M3.e).

- The rails, VBN's track and metal that runs from edge to edge are exempt; tech/invariants.tcl holds
  every other piece of Metal1 to Metal3 of a row cell to its edge (tests/template.test 2.27 to 2.31).
- At half of M2.b, 0.105 um, the 0.40 and 0.80 um VDD straps of two abutting X4 or X8 stood 0.21 um
  apart over 2.6 um, and an X2's strap as near an X4's, which breaks M2.e and M3.e (0.24 um beside a
  line over 0.39 um wide). The kit's deck, run on the abutted cells, did not flag it; the straps
  join the same VDD rail, so the gap is a notch of one polygon.

## Taps and latch-up

ectile_tap holds a ptap1 centred on the VSS edge, so the flipped row that shares the rail uses it too.
LU.b allows 20 um from any portion of N+ diffusion to a ptap; rules.tcl reads it from the cifoutput
drc style (templayer ptap_reach, 32 grows of 0.62 um and one of 0.16 um), since its drc statement
carries 0.

We read LU.b as worded: every point of N+ active within 20 um of a ptap. The kit's KLayout deck
flags an N+ active only where no part of it touches the grown ptap, so the nearest edge decides and a
long or far diffusion passes it. tech/tie_reach.py grows each ptap by a 256-sided polygon inside the
circle of LU.b and flags every portion of N+ left outside (tests/ties.test). tech/tap_reach.py runs
both on rows of X1 and gives the counts the template takes:

| item | LU.b as worded | the kit's deck | source |
|---|---|---|---|
| X1 cells between two taps | 5 (6 fails) | 6 (7 fails) | study/tap_reach.txt |
| X1 cells beside a tap at a row end | 2 (3 fails) | 3 (4 fails) | study/tap_reach.txt |
| X1 cells between two taps with ectile_bias in the span | 2 (3 fails) | 3 (4 fails) | tests/array.test 3.*, tests/faults/tap_reach.patch |
| flipped row sharing VSS | no change | no change | the ptap is centred on the shared edge |

- The X1 counts are from tech/tap_reach.py (`make study`, report study/tap_reach.txt of 2026-12-24, 28
  deck runs). CI runs the measure again on every landing (build/study/tap_reach.txt), and
  tests/template.test holds the template's counts to it.
- Until issue 29 the template took the deck's counts, 6 and 3. Six X1 between taps leave N+ of the
  middle X1 21.3 um from a ptap, and tap, bias, three X1, tap leaves N+ of the first X1 beyond 20 um
  of both taps (tests/array.test 3.3), which LU.b's wording forbids.
- The deck still judges every layout in `signoff run`; tech/tie_reach.py stands beside it on the
  arrays and the routed block (tests/array.test 3.*, tests/block.test 10.1), and catches the
  tap_reach fault, which the deck passes.

Row cells are tapless but for the widest. A buffer ties itself to VSS when a tap on each side cannot
reach its middle: half its width and the ptap's edge distance across and a row height up, 22.27 um
for the X8 against 20 (layout/cells/ectile_cmlbuf.tcl `own_ties`). Its ptap runs under the VSS rail
from edge to edge less 0.185 um, 0.30 um high and centred on the VSS edge, with a contact on every
whole Metal2 pitch, where ectile_tap's contact falls, so that a tap or tied cell in the flipped row
keeps Cnt.b (layout/draw.tcl `vss_ties`). The X1, X2 and X4 stay tapless.

The drives (study/tap_reach.txt of 2026-12-24). "far" is the greatest distance from a corner or
midpoint of an N+ active's box to the nearest ptap's box; "portions" counts what tech/tie_reach.py
finds beyond 20 um.

| row | deck LU.b items | far (um) | portions beyond LU.b |
|---|---|---|---|
| tap, six X1, tap | 0 | 21.325 | 4 |
| tap, X2, X4, tap | 0 | 22.044 | 2 |
| tap, X8, tap | 0 | 5.395 | 0 |
| tap, X8, row end | 0 | 5.395 | 0 |
| tap, bias, X8, tap | 0 | 11.449 | 0 |
| tap, X8, X8, tap | 0 | 5.395 | 0 |

- X2 and X4 take a span each in ectile_array_2_4_8 and in the routed block.
- The X8's own ptap reaches every N+ of its own and of a neighbour within 20 um of it.

The routed block's tap script (block/plan.tcl) takes the reach as five X1 widths, 36.0 um, and counts
ectile_bias as three X1 of it rather than its 24.48 um: its N+ diffusion lies within 9.04 um of its
left edge and its right 15.44 um holds only rppd. At its drawn width the bias and two X1 (38.88 um)
would take an inner tap. The count holds for the bias with its diffusion on the left, as in rows of
orientation R0 and MX, and with a tap right before it, which the script puts there whatever the run
(block/plan.tcl `span_starts`, tests/block.test 2.14 and 6.12); tests/block.test 1.5 holds the count
to layout/array.py's SPAN. It counts the X8 as
the whole reach, so that it keeps a span of its own; its ptap does not enter the count.

## VSS drop budget

The tail current and the swing are referenced to the local VSS. We budget 5 mV of VSS drop between a
bias cell and the tails it serves, about 4 % of tail current at the tail's gm/ID near 8 per volt
quoted in finding R10.

- With a Metal1 rail of 0.8 um alone (0.135 ohm/sq in the technology LEF) and two rows at the
  0.04 mA/um budget, the drop at the middle of a 20 um span fed at both ends is 0.169 ohm/um x
  0.08 mA/um x 20^2 / 8 = 0.68 mV. The strap pitch is therefore set by the rail current, not by the
  drop. The stacked rail's network gives at most 0.96 mV of VSS spread in the densest rows (rails
  section), the held X8's tails included.
- The arrays are fed at the bias cell's end only, with rc parasitics (finding R10), in the signoff
  run of 2026-12-24 (`signoff run signoff/ectile.toml`, benches array_dc and array_drives), in both
  input states. ectile_array_3 is tap, bias, two X1, tap, X1, tap (48.96 um); ectile_array_2_4_8 is
  tap, X2, tap, X4, tap, bias, tap, X8, tap (116.16 um), the X8 farthest from the bias on one side
  and the X2 and X4 on the other.

| array, cell | corner | VSS rise (mV) | swing / stated swing | steering |
|---|---|---|---|---|
| ectile_array_3, farthest X1 | tt | 1.01 | 1.008 to 1.009 | 98.75 to 98.78 % |
| ectile_array_3, farthest X1 | ss | 1.03 | 1.091 | 96.41 to 96.44 % |
| ectile_array_2_4_8, X8 | tt | 2.61 | 1.008 to 1.012 | 98.56 % |
| ectile_array_2_4_8, X8 | ss | 2.67 | 1.084 to 1.088 | 96.20 to 96.22 % |
| ectile_array_2_4_8, X2 and X4 | tt | not printed | 0.994 to 0.998 | 98.42 to 98.57 % |
| ectile_array_2_4_8, X2 and X4 | ss | not printed | 1.066 to 1.075 | 96.17 to 96.30 % |

- Every row holds: vss_drop_swing, vss_drop_switching, vss_drop_rise and the X8's rows, with
  vss_drop_x8_rise at 2.67 mV against the 5 mV budget. On Metal1 rails (Release 2b) the same X8 saw
  7.76 / 8.08 mV and the X1 2.06 / 2.11 mV: the Metal2 and Metal3 of the stack carry the X8's
  1.6 mA along its 44.16 um.
- The X8's rise reads low. Magic's rc extraction joins the X8's ptap contacts and its devices' bodies
  at one node of the VSS net, 20 to 190 ohm from each, which runs beside the rails as a conductor the
  0.30 um ptap strip is not. The same bench on the same array with the X8's ptap and contacts taken
  out of the GDS before extraction reads 3.14 mV at tt, against 2.61 mV with them (ngspice on a copy
  of signoff's extraction and deck, 2026-12-24, not kept); issue 18's X8, with no ptap, read 3.13 mV.
  The budget holds either way.

## CI time budget

CI must finish within 60 minutes on a 2-core machine (finding R12). .ci/run prints the time of each
step; the figures below are from the run named.

| step | budget | 2 cores, Release 2a | 2 cores, Release 2b | 2 cores, issue 18 | 2 cores, issue 29 |
|---|---|---|---|---|---|
| apt packages | 2 min | 4 s | 2 s | 3 s | 5 s |
| venv with liberty-parser | 2 min | 25 s | 12 s | 11 s | 32 s |
| build (make all) | 3 min | 10 s | 8 s | 6 s | 13 s |
| study (decks, eq. 3 check and tap reach) | 8 min | 349 s | 268 s | 185 s | 375 s |
| abutment arrays (make arrays) | 1 min | 5 s | 3 s | 2 s | 4 s |
| routed block (make block) | 3 min | 5 s | 8 s | 8 s | 20 s |
| characterisation (make char) | 10 min | 496 s (192 decks, X1) | 236 s (8 decks, X1 to X8) | 153 s (8 decks) | 259 s (8 decks) |
| tests (tclsh tests/all.tcl) | 3 min | 86 s | 88 s | 103 s | 293 s, over |
| signoff run, whole | 20 min | 433 s | 557 s | 388 s | 777 s |
| total | 60 min | 1413 s | 1182 s | 859 s | 1778 s |

Each run is `taskset -c 6,7 bash .ci/run` in a fresh clone, with no locale and an empty HOME (nproc 2).
Release 2a's is at commit "Release 2a documents" (499 passed, 0 failed); Release 2b's at 34e8187
(733 passed, 0 failed); issue 18's at 712e62e (842 passed, 0 failed); issue 29's at 595e78b (868
passed, 0 failed), on cores 4 and 5 while a second CI ran on cores 6 and 7. Each ends with signoff OPEN on
the rows of signoff/pending. The budget column is what each step may grow to as more cells, drives
and corners arrive.

- Release 2b characterises four buffers in less time than Release 2a took for one: each buffer and
  corner is one ngspice run that walks its whole grid (doc/characterisation.md).
- The signoff run grows by the drive benches (about 3.7 minutes of one core at each corner's
  transients) and the three drives' arcs; the spec group takes 461 s of its 557 s.
- Issue 18's run is the fastest so far; its spec group takes 328 s of signoff's 388 s, and the
  faults group 60 s. Nothing else ran on the machine during it.
- Issue 29's run takes twice issue 18's, inside the 60 minutes. The tests go past their 3 minute
  budget: tech/tie_reach.py's runs take one KLayout start each (ties.test 76 s, array.test 51 s).
  The spec group took 674 s of signoff's 777 s. A run of 1777 s at 7a29f00, on the same machine
  the same day, gives like figures. We did not find why the spec group runs twice as long as on
  2026-12-20 with the same benches.
