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

We set the height from the X1 column (layout/cells/ectile_cmlbuf.tcl at drive 1, sizing of sizing/x1.tcl).
The figures below are measured on build/gds/ectile_cmlbuf_1.gds from `make` at Release 2a, with y
from the VSS edge. Release 2b moves only the gate wiring above the pair (next section).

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

## Buffer family (Release 2b)

One generator, layout/cells/ectile_cmlbuf.tcl, draws every drive; cdl/cmlbuf.tcl writes each CDL
from the same plan (::ectile::buffer::plan). Drive n has n unit tail currents (8n tail fingers of
2.5 um at L 0.3 um), 1/n of the unit load (two rppd segments a side, n x 0.5 um wide) and the unit's
pair density (eq. 4), so every drive has the stated swing of 0.42 V and any drive switches any other.

| drive | I_T | width (um) | width budget (um) | pair fingers a side | finger bound | widest finger the row holds | load segment (um) | VDD strap, output bar, node bar (um) |
|---|---|---|---|---|---|---|---|---|
| X1 | 200 uA | 7.20 | 7.20 | 2 x 1.18 um | width | 1.73 um | 0.50 x 1.79 | 0.16, 0.21, 0.16 |
| X2 | 400 uA | 14.40 | 14.40 | 7 x 0.68 um | width | 1.73 um | 1.00 x 1.77 | 0.20, 0.21, 0.16 |
| X4 | 800 uA | 28.80 | 28.80 | 17 x 0.56 um | width | 1.54 um | 2.00 x 1.76 | 0.40, 0.40, 0.20 |
| X8 | 1600 uA | 44.16 | 43.20 | 22 x 0.86 um | width | 0.96 um | 4.00 x 1.76 | 0.80, 0.80, 0.40 |

The figures are the plan's (`make gds` prints the finger choice of each drive, 2026-12-20).

- **Finger choice (eq. 3, review R6).** At the drive's pair width the plan tries every finger count,
  each finger rounded up to 10 nm and contacted once at its top. A count is allowed when its finger
  is no narrower than one ndc with its enclosure (0.30 um), no wider than the row holds (the widest
  finger column above, found by stacking the pair, bars, gate straps and pins under the VDD rail), and
  the pair's fingers fit the width budget less the loads and their pSD gaps. Of the allowed counts we
  take the least R_G; sizing/drives.tcl `finger_choice` reports the bound that stops one finger more
  (rules, width, or resistance on a tie). tests/family.test holds a case just past each bound.
- **Width budget.** A drive may take n X1 widths (15 pitches each), at most the six X1 of the tap
  reach (90 pitches, 43.20 um), so it costs no more row than the X1 it replaces. Eq. 3 alone would
  always take the narrowest finger (review R6); the budget is what stops it. The R_G it buys is small
  beside R_L (X8: 1.38 ohm of eq. 3 against 262 ohm), so we take the budget as a plain area bound.
- **X8 is set by its tail.** 64 tail fingers at the contacted pitch of 0.68 um need 44.16 um, 0.96 um
  over the budget; the pair and loads use 42.6 um of the 43.20. The tail is the replica's unit finger
  and its length, which the plan keeps for every drive.
- **Metal1 for the current.** Each side of a drive carries I_T/2 on average under data. The VDD straps
  and output bars are sized for that at the technology LEF's 1 mA/um, and the tail node bar for I_T/4,
  a bound on what flows along it. A static input puts the whole I_T on one side; that case is not
  sized (signoff/pending, design:static_input_current).
- **Gate wiring.** Every pair finger has its own pc at its top, and the pcs of a side are strapped in
  Metal1 out to the input's via. The strap keeps a Metal2 pitch (0.48 um) from the output bar, more
  than M1.b, since that coupling is gate to drain and the gain doubles it at the input: a strap at
  M1.b took the X1's one-stage eye at ss from 0.905 to 0.892 (x1_tran, signoff sim of 2026-12-20 on
  extracted cells, not kept), and the pitch gives 0.905 back. Release 2a joined a side's two gates
  with a poly bar and one pc.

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
- Where a cell draws its current matters as much as how much (Release 2b). tech/invariants.tcl
  reads each cell's rail contacts from its .mag, shares the cell's current among them, tries straps
  20 um apart at every position and doubles the result for the two rows on a rail (tests/template.test
  7.*). Each drive takes its load current on VDD at its two side edges, beside its loads:

  | row, two rows on each rail | VDD rail (mA) | VSS rail (mA) | VSS rise between straps (mV) |
  |---|---|---|---|
  | tap, bias, three X1, tap | 0.705 | 0.605 | 0.47 |
  | six X1 between taps | 0.758 | 0.605 | 0.47 |
  | X8 between taps | 3.045 | 0.762 | 0.60 |
  | X2 and X4 between taps | 1.463 | 0.740 | 0.59 |

  The rows with X2 and up break the 0.8 mA of the rail (template-7.3 and 7.4 are listed misses, and
  signoff/pending holds design:vdd_entry). No strap pitch mends it while the loads sit at the cell's
  ends; a wider VDD rail for rows with X2 and up, or straps over the taps beside each drive, would.
- A block with straps further apart than 20 um breaks the budget, and so does a block with X2 and up
  whose straps are 20 um apart but placed anywhere. The routed block's PDN (block/plan.tcl) puts a VDD
  strap on the Metal4 track nearest each VDD feed of an X2, X4 and X8, reading the feeds from the
  cell's .mag. Two feeds closer than the strap separation of 1.44 um share one strap. Each net then
  takes straps at most 20 um apart, with no row end more than 10 um from one. tech/invariants.tcl
  `rail_straps_check` takes the rows as placed and the strap list, and each rail takes the rows on
  both sides of it (tests/block.test 9.*, tests/template.test 8.*). `make block` of 2026-12-20, 22
  straps (14 VDD, 11 of them on entries, and 8 VSS):

  | rail | along the rail into a strap (mA) | up one strap (mA) | rise (mV) |
  |---|---|---|---|
  | VSS under row 0 | 0.295 | 0.574 | 0.193 |
  | VDD, shared | 0.330 | 0.900 | 0.068 |
  | VSS over row 1 | 0.281 | 0.565 | 0.171 |

- The X8's VDD feeds are centred midway between Metal4 tracks, so an entry strap covers 0.57 um of
  the 0.80 um feed. One track further off, the right entry of row 0's X8 puts 0.810 mA on the rail.
  Straps at an even pitch (eight pairs 15.36 um apart) would put 0.989 mA on it.
- Each via stack under a 0.80 um strap has 2 x 2 cuts a level. At the technology LEF's 0.4 for Via1
  to Via3, read as mA per cut, a level carries 1.600 mA; the most loaded stack carries 0.900 mA. The
  flow reads the cuts back and stops on any excess. The LEF format can also be read as mA per um2 of
  cut, which would leave 14 uA a cut and fail every via of the kit's own cells; we did not find the
  kit's figure in the files on this machine.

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

The drives (tech/tap_reach.py, `make study`, study/tap_reach.txt of 2026-12-20, 28 deck runs). "far"
is the distance from the farthest point of any N+ active to its nearest ptap, as the rule is worded;
the deck flags an active only if no part of it touches the grown ptap.

| row | deck LU.b items | far (um) |
|---|---|---|
| tap, six X1, tap | 0 | 21.325 |
| tap, X2, X4, tap | 0 | 22.242 |
| tap, X8, tap | 0 | 22.812 |
| tap, X8, row end | 0 | 44.305 |
| tap, bias, X8, tap | 0 | 34.671 |
| tap, X8, X8, tap | 0 | 44.305 |

- The deck passes every row here, since the X8's tail runs nearly edge to edge. We do not take that
  reach: the abutment array ectile_array_2_4_8 (tap, X2, X4, tap, bias, tap, X8, tap) and the routed
  block give the X8 a span of its own, 22.81 um from a ptap at worst, beside the 21.3 um that six X1
  already take.
- So no fault of one X8 past the reach can exist while the deck reads LU.b by the nearest edge.

It counts the X8 as the whole reach, so that it has a span of its own: at 44.16 um it is wider than
the reach measured on X1, and its tail runs nearly edge to edge. signoff routed passes tap, X8, tap in
R0 and MX. Its N+ reaches 22.8 um from the nearest ptap at its middle (measured on the block's GDS,
2026-12-20), so this too rests on the deck's nearest-edge reading of LU.b; an every-point reading
would need a ptap inside the X8.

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
- The array ectile_array_2_4_8 (tap, X2, X4, tap, bias, tap, X8, tap, 115.68 um) fed at its bias cell
  only, with rc parasitics, puts the X8 farthest from the bias on one side and the X2 and X4 on the
  other (benches/array_drives.sp, `signoff sim signoff/ectile.toml array_drives`, 2026-12-20):

  | corner | VSS rise at the X8 | X8 swing / stated | X8 steering | X2, X4 swing / stated | X2, X4 steering |
  |---|---|---|---|---|---|
  | tt | 7.76 mV | 0.972 to 0.993 | 98.21 to 98.25 % | 0.949 to 0.975 | 97.38 to 98.30 % |
  | ss | 8.08 mV | 1.059 to 1.079 | 95.95 to 96.06 % | 1.036 to 1.051 | 95.37 to 96.12 % |

  The X8's rise misses the 5 mV budget (signoff/pending). Fed from one end its own 44.16 um of rail
  drops about 6 mV, so no array fed at the bias alone meets it; straps 20 um apart give 0.60 mV.

## CI time budget

CI must finish within 60 minutes on a 2-core machine (finding R12). .ci/run prints the time of each
step; the figures below are from the run named.

| step | budget | 2 cores, Release 2a | 2 cores, Release 2b |
|---|---|---|---|
| apt packages | 2 min | 4 s | 2 s |
| venv with liberty-parser | 2 min | 25 s | 12 s |
| build (make all) | 3 min | 10 s | 8 s |
| study (decks, eq. 3 check and tap reach) | 8 min | 349 s | 268 s |
| abutment arrays (make arrays) | 1 min | 5 s | 3 s |
| routed block (make block) | 3 min | 5 s | 8 s |
| characterisation (make char) | 10 min | 496 s (192 decks, X1) | 236 s (8 decks, X1 to X8) |
| tests (tclsh tests/all.tcl) | 3 min | 86 s | 88 s |
| signoff run, whole | 20 min | 433 s | 557 s |
| total | 60 min | 1413 s | 1182 s |

Each run is `taskset -c 6,7 bash .ci/run` in a fresh clone, with no locale and an empty HOME (nproc 2).
Release 2a's is at commit "Release 2a documents" (499 passed, 0 failed); Release 2b's at 34e8187
(733 passed, 0 failed). Both end with signoff OPEN on the rows of signoff/pending. The budget column is
what each step may grow to as more cells, drives and corners arrive.

- Release 2b characterises four buffers in less time than Release 2a took for one: each buffer and
  corner is one ngspice run that walks its whole grid (doc/characterisation.md).
- The signoff run grows by the drive benches (about 3.7 minutes of one core at each corner's
  transients) and the three drives' arcs; the spec group takes 461 s of its 557 s.
