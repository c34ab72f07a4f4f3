# Ectile

Ectile generates a row-based library of 1.2 V MOS current-mode logic (CML) buffers for IHP SG13G2.
Each cell is an nMOS differential pair with rppd loads and a tail on a shared bias rail (VBN), which
ectile_bias sets with a swing replica. The layout is drawn by our own Magic Tcl in
`magic -dnull -noconsole` with the kit's tech file, and every width, spacing and enclosure is read from
that file by `tech/rules.tcl`.

The library serves an optical-link receiver that distributes CML data and clocks from the 1.2 V core
supply, so the figure we optimise is energy per bit at full switching in the slow corner.

## Cells built so far

Release 2b with the repairs of issues 18 and 29, on a row of 18 tracks (7.56 um, doc/template.md).
Sizes are the LEF's and areas the figure CELL.area_um2 of the signoff run of 2026-12-24
(`signoff run signoff/ectile.toml`).

| cell | function | ports | size (um) | area (um2) |
|---|---|---|---|---|
| ectile_tap | ptap1 under VSS from edge to edge, so that taps of flipped rows one site apart merge. Rails and VBN pass through. Row end | VBN VDD VSS | 0.96 x 7.56 | 7.26 |
| ectile_bias | bias reference, a swing replica. IREF (50 uA) feeds an nMOS diode, and a copy of IREF drops the swing across four loads to REF. A quarter-size replica of the X1, steered by the swing, drops its current across four loads to REP. An nMOS amplifier with an rppd load sets VBN so that REP meets REF, and each X1 tail unit carries 4 IREF. nMOS and rppd only, with VBN decoupling | IREF VBN VDD VSS | 24.48 x 7.56 | 185.07 |
| ectile_cmlbuf_1 | CML buffer X1 (Y = A, Y_N = A_N), 200 uA, 0.42 V swing | A A_N Y Y_N VBN VDD VSS | 7.20 x 7.56 | 54.43 |
| ectile_cmlbuf_2 | CML buffer X2, 400 uA, half the X1 load | as X1 | 14.40 x 7.56 | 108.86 |
| ectile_cmlbuf_4 | CML buffer X4, 800 uA, a quarter of the X1 load | as X1 | 28.32 x 7.56 | 214.10 |
| ectile_cmlbuf_8 | CML buffer X8, 1.6 mA, an eighth of the X1 load, with its own ptap under VSS, as it is wider than two taps reach | as X1 | 44.16 x 7.56 | 333.85 |
| ectile_array_3 | abutment array: tap, bias, two X1, tap, X1, tap, with one VBN net (not a row cell) | IREF VBN VDD VSS and A_k A_N_k Y_k Y_N_k | 48.96 x 8.76 (its GDS box, half rails included) | 428.89 |
| ectile_array_2_4_8 | abutment array: tap, X2, tap, X4, tap, bias, tap, X8, tap (not a row cell) | IREF VBN VDD VSS and A_k A_N_k Y_k Y_N_k | 116.16 x 8.76 | 1017.6 |

IREF. Every bench of ours feeds IREF at 50 uA from an ideal source, so every row is read there. The
tail currents and the swing follow IREF (the ectile_bias row). At ss the tails grow faster than IREF
above 50 uA, and an IREF well above 50 uA takes the X1's swing past x1_swing's upper limit, so IREF
must be held close to 50 uA. No run of ours sweeps IREF, so we state no tolerance. Taking IREF away
does not turn the buffers off: the bias amplifier then leaves VBN where every tail keeps running. The
library has no power-down.

Every row cell carries its VDD and VSS rails as a stack of Metal1, Metal2 and Metal3 (VDD's Metal3
1.60 um, the rest 0.80 um), joined by a via1 and a via2 on every Metal2 pitch, and has its pins
VDD and VSS on all three layers. The arrays' GDS boxes grew from 8.36 to 8.76 um high with VDD's
wider Metal3.

One generator draws every buffer (layout/cells/ectile_cmlbuf.tcl) and one writes its CDL
(cdl/cmlbuf.tcl). Drive n has n times the X1's tail current with 1/n of its load, at the X1's pair
density and stated swing, so any drive switches any other. Its pair's fingers come from the eq. 3
finger choice within the rules, the row's height and a width budget of n X1 widths, at most six;
`make gds` prints each choice and the bound that set it (doc/template.md, buffer family).
Every piece on a side's current path is sized for the whole tail current, so an input held either
way keeps the technology LEF's DC densities (tests/family.test 6.*).

Fan-out. Each drive is specified driving n X1 inputs (or one input of its own drive), along
n x 7.20 um plus half its own width of Metal2/Metal3 wire, since that is the load its rows hold
(benches/drives.tcl):

| drive | fan-out in X1 inputs | wire (um) | eye at 10 Gb/s at the far end, tt / ss (row xn_rate_10g, at least 0.9) |
|---|---|---|---|
| X1 | 1 | none | 0.938 / 0.906 |
| X2 | 2 | 21.60 | 0.909 / 0.875, ss missed |
| X4 | 4 | 42.96 | 0.905 / 0.874, ss missed |
| X8 | 8 | 79.68 | 0.902 / 0.874, ss missed |

The routed block (`make block`, block/) places and routes two rows that together use every row cell
(123.36 um of cells in a core of 128.16 um, orientations R0 and MX, 20 instances): tap, bias, X1,
tap, X2, tap, X4, tap, X8, tap, and the same cells in the other order, with one chain of eight
buffers from A, A_N to Y, Y_N. Its power grid has 7 VDD and 8 VSS Metal4 straps of 1.76 um, at most
20 um apart and placed without regard to any cell, whose via stacks fall on the cells' own rail vias.
The shared VDD rail carries at most 0.389, 0.956 and 1.148 mA in Metal1, Metal2 and Metal3 (limits
0.8, 1.6 and 3.2 mA), and each VSS rail rises at most 0.89 mV. Detailed routing ends with 0
violations (`make block` of 2026-12-24, build/run/block/flow/flow.log); signoff routed passes its DRC
and LVS in the signoff run of 2026-12-24.

Latch-up. We read LU.b as worded: every portion of N+ within 20 um of a ptap. The kit's deck, which
`signoff run` uses, flags an N+ active only where no part of it comes near a ptap, so it passes
layouts that the rule forbids. tech/tie_reach.py reads every portion; the taps follow from it (five
X1 between taps, two beside the bias cell), and it passes the arrays and the routed block
(tests/array.test 3.*, tests/block.test 10.1; doc/template.md, taps and latch-up).

For scale, the kit's CMOS sg13g2_buf_1 is 1.92 x 3.78 um (7.26 um2). Delay, transition, input
capacitance and power of each drive beside the kit's buffers are in doc/characterisation.md.

## X1, Release 1 and Release 2a

This table is kept as Release 2a left it; the X1 as issue 18 left it is in the next section.

On extracted cells, each release's `signoff run signoff/ectile.toml` with the benches of benches/.
Release 2a is the run of 2026-12-20 (build/signoff/ectile/spec). Release 1 is the run quoted in this
README at 9faf8a1 (SIGNOFF PASS), unless the row says otherwise. Each cell gives tt / ss.

| figure (bench, row) | Release 1 | Release 2a | limit |
|---|---|---|---|
| area of the X1 (lvs, ectile_cmlbuf_1.area_um2) | 102.82 um2, 8.16 x 12.6 um | 54.43 um2, 7.20 x 7.56 um | printed |
| energy per bit at 10 Gb/s (x1_tran, energy_fj) | 25.2 / 20.4 fJ | 24.07 / 21.83 fJ | printed |
| eye at 10 Gb/s PRBS7, one stage, over the DC swing (x1_tran, x1_rate_10g) | 0.936 / 0.902 | 0.937 / 0.905 | at least 0.9 |
| eye at 10 Gb/s PRBS7, 8th cell of a chain of eight (x1_chain, x1_chain_eye_8) | not run | 0.963 / 0.878, ss missed | at least 0.9 |
| the same on the schematic, 1 fF a node (study/chain.txt, 2026-12-20) | 0.959 / 0.828 | 0.968 / 0.903 | |
| the same on the schematic, 1.5 fF a node (study/chain.txt, 2026-12-20) | 0.931 / 0.783 | 0.942 / 0.865 | |
| tail / I_T, steered (x1_dc, x1_tail) | 1.062 / 0.962 | 1.012 / 1.045 | 0.85 to 1.15 |
| tail / I_T at balance (x1_dc, x1_tail_balance) | not run, and 1.010 / 0.912 on the schematic (study/mirror.txt at 9faf8a1) | 0.962 / 0.959 | 0.85 to 1.15 |
| tail / I_T, steered and at balance, least to greatest of 30 mismatch samples (x1_tail_mc, x1_tail_balance_mc) | not run | 0.896 to 1.091 / 0.914 to 1.132 | 0.85 to 1.15 |
| the same, mean less and plus 3 sigma (x1_tail_low_3sigma, x1_tail_high_3sigma, x1_tail_balance_3sigma) | not run | 0.849 to 1.138 / 0.877 to 1.169, missed | 0.85 to 1.15 |
| swing / stated swing, lower of Y and Y_N (x1_dc, x1_swing) | 1.021 / 0.992 | 0.990 / 1.067 | 0.8 to 1.25 |
| tail current steered, lower state (x1_dc, x1_switching) | 98.1 / 96.6 % | 98.94 / 96.71 % | at least 95 % |
| steered in the seventh cell of a chain (x1_chain, x1_chain_switching) | 98.4 / 96.1 % | 98.79 / 98.32 % | at least 95 % |

- Release 2a takes 47 % less X1 area and keeps the one-stage eye. At balance at ss its tail carries
  0.959 I_T, where Release 1's read 0.912 on the schematic, and every mismatch sample holds the tail
  rows. On the schematic its 8th cell keeps 0.903 of the eye at ss with 1 fF a node, against 0.828.
- It costs 7 % more energy per bit at ss (4.5 % less at tt), since the replica sets 1.045 I_T at ss
  where Release 1's mirror set 0.962. ectile_bias grows from 78.62 to 185.07 um2, and beside it three
  X1 fit between two taps where five did in Release 1, by the kit's deck (doc/template.md); by LU.b's
  wording two fit (issue 29).
- The 8th cell's eye misses 0.9 at ss. Mean less or plus 3 sigma misses three rows, the tail at
  balance at tt, the steered tail at ss and the steering at ss (94.80 %). The one-stage eye at ss
  clears its row by 0.005, short of the 0.92 that issue 12 asks as a margin. doc/device-study.md gives
  the extracted figures beside the schematic ones.

## Drives, with issue 18's repairs

On extracted cells, the signoff run of 2026-12-20 on the held-input family (its spec rows,
build/signoff/ectile/spec/table.md). Each drive is driven by a cell of its own drive and loaded by n X1
inputs at the end of its wire (benches/drives.tcl, fan-out table above). Each cell gives tt / ss.

| figure (row) | X1 | X2 | X4 | X8 | limit |
|---|---|---|---|---|---|
| swing / stated swing (xn_swing) | 0.990 / 1.067 | 0.982 / 1.051 | 0.979 / 1.045 | 0.986 / 1.057 | 0.8 to 1.25 |
| tail current steered (xn_switching) | 98.94 / 96.71 % | 98.85 / 96.68 % | 98.83 / 96.69 % | 98.86 / 96.64 % | at least 95 % |
| tail / I_T, steered (xn_tail) | 1.012 / 1.045 | 1.005 / 1.029 | 1.003 / 1.023 | 1.007 / 1.034 | 0.85 to 1.15 |
| tail / I_T at balance (xn_tail_balance) | 0.962 / 0.959 | 0.955 / 0.938 | 0.953 / 0.929 | 0.957 / 0.943 | 0.85 to 1.15 |
| eye at 10 Gb/s PRBS7 at the loads (xn_rate_10g) | 0.938 / 0.906 | 0.909 / 0.875 | 0.905 / 0.874 | 0.902 / 0.874 | at least 0.9 |
| energy per bit at 10 Gb/s (xn_tran, energy_fj, printed) | 24.07 / 21.83 fJ | 47.80 / 42.96 fJ | 95.38 / 85.36 fJ | 191.6 / 172.6 fJ | |
| area (lvs, CELL.area_um2) | 54.43 um2 | 108.86 um2 | 214.10 um2 | 333.85 um2 | |

- Every DC row holds on every drive at both corners, and the drives scale: energy per bit is n times
  the X1's within 2 %, and swing, steering and tail ratio stay within 0.03 of the X1's.
- The eye misses 0.9 at ss on X2, X4 and X8, by the wire to their loads (Release 2b read 0.877,
  0.867 and 0.869; with the wire taken out X2 read 0.900 and X8 0.904 at ss in exploratory runs, not
  kept). The X1 keeps its one-stage eye (0.938 / 0.906) and its 8th chain cell reads 0.964 / 0.878.
- The X8 of ectile_array_2_4_8, fed at its bias cell only, now sees a VSS rise of 3.13 / 3.22 mV
  against the 5 mV budget (vss_drop_x8_rise met; Release 2b read 7.76 / 8.08 mV on Metal1 rails).

What issue 18 changed (the repairs from the Release 2 review, doc/design_review.rst):

- **Held input (review G2).** Straps, head plates, joint, output bar and via rows of every drive
  carry the whole tail current; the X1 keeps Metal1, the X2 and up use Metal2 and Metal3.
  design:static_input_current leaves signoff/pending.
- **Rails.** Stacked Metal1 to Metal3 rails, solved as a resistor network with every input held
  either way; no cell needs a strap of its own (design:vdd_entry leaves signoff/pending, and
  tests template-7.3 and 7.4 leave the listed misses). The block's PDN lost its entry straps.
- **Tail spread.** study/tail_mc.cir splits the tail ratio's sigma by part (doc/device-study.md): the
  bias cell's IREF mirror and replica tail copy set most of it, and no tail or replica area at the
  same W/L holds both 3-sigma rows. x1_tail_high_3sigma (1.165 at ss) stays on signoff/pending for a
  bias cell redesign. x1_tail_balance_3sigma (0.850 at tt) and x1_switching_3sigma (95.20 % at ss) now
  pass, but no device of the tail or bias cell changed: the redraw dealt the 30 fixed seeds' draws to
  other devices, and both sit at their limits (review G4).

What issue 29 changed (rule breaks of a sign-off run outside the project, doc/design_review.rst):

- **Edges.** Metal keeps half its wide-line spacing from the side edges (M1.e, M2.e, M3.e), so the
  VDD straps of the X2 and up stand 0.015 um further in, and the X1's Metal1 straps and loads 0.02 um.
- **Latch-up.** LU.b is read as worded (tech/tie_reach.py): the arrays and the block's rows take a
  tap more, and the X8 carries its own ptap under VSS.
- In the signoff run of 2026-12-24 the drives' rows read as in the table above, but for three: the
  moved X1 deals the mismatch seeds' draws anew, so x1_switching_3sigma reads 94.82 % at ss and
  misses, and x1_tail_high_3sigma 1.161 (review G4); the X8's VSS rise in ectile_array_2_4_8 reads
  2.61 / 2.67 mV, low, because Magic's rc extraction joins the X8's ptap contacts at one node (3.14 mV
  at tt with the ptap taken out, doc/template.md, VSS drop budget).

This is not a release. Its signoff run ends SIGNOFF OPEN: every failure is on signoff/pending, with
its value. The misses are x1_chain_eye_8 at ss, x1_tail_high_3sigma and x1_switching_3sigma at ss,
and the eye of each drive at ss (x2_rate_10g, x4_rate_10g, x8_rate_10g). signoff/pending also holds the aim of 0.92 for
x1_rate_10g and the plan's cells, views, rows and faults for Release 2c and later.

## Use

| command | what it does |
|---|---|
| `make` | builds the library: build/mag, build/gds (with EXTBlock), build/lef |
| `make arrays` | builds the abutment array GDS from the cell GDS (layout/array.py) |
| `make block` | places and routes the block with OpenROAD and writes its odb, DEF and GDS (build/block) |
| `make char` | characterises the cells at tt and ss into build/lib and prints the time it took |
| `make lib verilog` | refreshes the committed Liberty in lib/ from build/lib, and verilog/ from lib/ |
| `make lef` | refreshes the committed LEF views in lef/ from build/lef |
| `make study` | runs the study decks in study/, the eq. 3 check (build/study/eq3_check.txt) and the tap reach measure |
| `make params` | writes sizing/x1_params.spi, the X1 sizing as .param lines for decks and benches |
| `make cdl` | writes the buffers' CDL (cdl/ectile_cmlbuf_N.cdl) from the layout's plan |
| `make benches` | writes the drive benches (benches/x2_dc.sp ... x8_tran.sp) from benches/drives.tcl |
| `make check` | runs every test (`tclsh tests/all.tcl`) and `signoff run signoff/ectile.toml` whole |
| `bash .ci/run` | installs what CI uses, runs `make check`, prints signoff/pending and the closing count |

## Required tools

- **signoff**: the project's sign-off command. Only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which CI prints.
- magic, netgen, klayout, ngspice, openroad, tclsh with tcltest, and the IHP SG13G2 kit in $PDK_ROOT.
- A Python venv with liberty-parser (made by .ci/run at build/venv), which char/specify.py uses to
  hold each Verilog delay to its Liberty entry.

## Layout of the repository

| path | contents |
|---|---|
| tech/ | rules.tcl (rule reader), template.tcl (row template), invariants.tcl, rails.tcl, tap_reach.py (tap reach), tie_reach.py (LU.b as worded) |
| layout/ | the synthesiser: ectile.tcl, draw.tcl, nmos.tcl, res.tcl, lef.tcl, site.tcl, cells/ (the buffer family in ectile_cmlbuf.tcl), extblock.rb, array.py |
| block/ | the routed block: netlist, OpenROAD Tcl (flow, tracks, taps, PDN), def2gds.py |
| cdl/ | hand-written CDL for the tap, the bias cell and the arrays; cmlbuf.tcl writes each buffer's CDL from the layout's plan |
| sizing/ | the committed X1 choice (x1.tcl), the drives and the eq. 3 finger choice (drives.tcl), the anchor's equations (equations.tcl) and the .param export |
| benches/ | the specification benches (x1_dc, x1_chain with chain_eye.tcl, x1_tran, bias_dc, array_dc, array_drives), the drive benches x2, x4, x8 with their generator drives.tcl, the PRBS7 source and its generator, figures.tcl |
| study/ | the device study: ngspice decks and their short reports (doc/device-study.md) |
| lef/ | committed LEF views, generated by `make lef` |
| char/ | the characteriser (Tcl, one ngspice deck a grid point) and its Makefile part |
| lib/ verilog/ | committed Liberty at tt and ss, and one Verilog module a cell, generated by char/ |
| signoff/ | ectile.toml with models.toml, array.toml and block.toml, ectile.limits.toml (locked copy), pending |
| doc/ | template.md, device-study.md, characterisation.md, design_review.rst |
| tests/ | tcltest suites, tie_reach.tcl (their shared run of tech/tie_reach.py), cases/ (our inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs), misses.txt |

A test that fails and is kept as a known miss is listed in tests/misses.txt with its reason. The
runner counts it apart and fails when a listed miss starts to pass.
