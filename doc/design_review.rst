Design review findings
======================

We keep here the thirteen findings of the design review of the plan, the four cases of the second
review, the cases of the third and the findings of the fourth and fifth, and the rule breaks of a
sign-off run outside the project (issue 29), with the test or run that holds each. A row whose part is not built yet names the step that will hold it; its part is on
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - held by
   * - R1
     - A pair sized at the peak-fT density crushes the tail at ss.
     - high
     - We size from the stack budget at ss. J_pT (300 uA/um at tt, 230 at ss) only bounds it. J_op is
       70 uA/um against a budget limit near 75 uA/um at ss with the tail at 4.9 uA/um
       (doc/device-study.md).
     - study/stack.sp and study/ft.sp (make study, reports study/stack.txt and study/ft.txt); spec row
       x1_tail at tt and ss on extracted cells (benches/x1_dc.sp, signoff spec).
   * - R2
     - The swing window of eqs. 5 and 6 does not fit 1.08 V.
     - high
     - We choose the swing after J_op, between the simulated 95 % steering input at ss and the ON
       device's threshold at ss less 50 mV. S is 0.37 V (doc/device-study.md).
     - study/steering.sp (report study/steering.txt); spec rows x1_swing and x1_switching at tt and ss
       on extracted cells (benches/x1_dc.sp); fault tests/faults/x1_load_length.patch fails x1_swing.
   * - R3
     - The kit's drc section defeats a naive parser (three unclosed messages, PWB.f with two values,
       Cnd.d misspelt, LU.b written as a cif operation).
     - high
     - tech/rules.tcl parses each statement as Magic does, keys rules by kind and layers, fails on an
       ambiguous name, reads LU.b from the cifoutput drc style and stops on a used rule that is missing
       or zero.
     - tests/rules.test: the unclosed messages, the ambiguous names, LU.b at 20 um with its source, a
       garbled and a missing tech file, and every rule shared with the KLayout table (differences are
       listed in tests/misses.txt).
   * - R4
     - pSD edges and the tap reach had no source; pSD over an edge breaks pSD.d beside a neighbour, and
       the deck measures LU.b with octagon steps.
     - high
     - rppd and ptap kept 0.335 um and 0.185 um from side edges (growth plus half the pSD spacing, both
       from cifoutput); tap reach with LU.b read as worded, every portion of N+ within 20 um of a ptap
       (the deck reads it by the nearest edge): 5 X1 between taps, 2 at a row end, and 2 with the bias
       cell in the span; the X8, wider than two taps reach, ties itself under VSS.
     - tests/template.test 2.9, 2.10 (one grid step inside each edge) and 3.* on the drawn cells;
       signoff abutment; tech/tap_reach.py (study/tap_reach.txt); tech/tie_reach.py on the arrays and
       the routed block (tests/array.test 3.*, tests/block.test 10.1, tests/ties.test) and the fault
       tests/faults/tap_reach.patch (a third X1 beside the bias cell, caught by tech/tie_reach.py;
       the deck passes it).
   * - R5
     - The eq. 3 comparison cannot catch a factor of 2.
     - high
     - Two-part check: contact and metal term against Magic, poly term against rfmode=1.
     - study/eq3.tcl on every drive (make study, build/study/eq3_check.txt): eq. 3's contacts and the
       pin, via and strap against Magic's extracted gate net, and eq. 3's poly term against the RF
       model's distributed part, each within 2 %; tests/eq3.test holds a case just past each tolerance
       in both directions (study/eq3.txt, doc/device-study.md).
   * - R6
     - Minimising eq. 3 alone picks the narrowest finger.
     - high
     - Minimise within rules, height and a width budget, and report the bound.
     - sizing/drives.tcl finger_choice, run by ::ectile::buffer::plan for every drive (make gds prints
       the choice and its bound); tests/family.test 1.* (a case just past each bound) and 3.*
       (doc/template.md, buffer family).
   * - R7
     - The X4 width fault can round back inside netgen's 1 %.
     - medium
     - Move every tail finger by whole grid steps, 1.1 % to 2 % in all.
     - tests/faults/x4_tail_width.patch (six 5 nm steps on 2.5 um fingers, 80 to 80.96 um, 1.2 %),
       caught by signoff lvs of ectile_cmlbuf_4; tests/faults.test computes the step count from the
       sizing and reads the extracted width back.
   * - R8
     - A shifted VBN rail is invisible to a DRC-only abutment check.
     - medium
     - Abutment array ectile_array_3 listed as a cell with a hand-written CDL whose VBN is one net; the
       fault has a lef entry and an lvs entry.
     - tests/faults/vbn_shift.patch, caught by signoff lef (ectile_cmlbuf_1) and lvs of ectile_array_3;
       tests/template.test 2.5 and 2.6 catch VBN one grid step off its track in the layout and the LEF.
   * - R9
     - The routed block came last and the kit's ORFS platform contradicts the template.
     - high
     - Routed block in CI from Release 1c, with platform pieces of our own (site, tracks of 0.48 um in x
       and 0.42 um in y, tap script at the template's reach with the bias cell taken as three X1, PDN
       of 0.8 um followpins, and Metal4 straps of 1.76 um at most 20 um apart that answer to no
       cell, whose 2 x 4 cut stacks fall on the cells' own rail vias). We run them as plain OpenROAD Tcl
       (block/flow.tcl), not through ORFS's Makefile, because every ORFS step reads Liberty, which
       comes with the characteriser.
     - signoff routed (DRC and LVS of build/block/ectile_block.gds), on every landing (make block).
   * - R10
     - Tail currents are referenced to a distant VSS.
     - high
     - VSS drop budget of 5 mV in doc/template.md; straps from the rail budget; each routed row has its
       own bias cell.
     - benches/array_dc.sp on ectile_array_3 with rc parasitics, fed at the bias end only: the farthest
       X1 meets rows vss_drop_swing, vss_drop_switching and vss_drop_rise at tt and ss.
       benches/array_drives.sp on ectile_array_2_4_8 puts an X8 farthest from its bias cell, and
       meets vss_drop_x8_rise at tt and ss since the rails are stacked on Metal1 to Metal3 (issue 18;
       values in doc/template.md). tech/invariants.tcl holds the VSS rise of every template row and
       of the routed block to 5 mV (tests/template.test 6.7, 7.*; tests/block.test 9.*).
   * - R11
     - Rails sized for one X8 instead of the row.
     - medium
     - Rail width from Metal1's DC density and a row budget of 0.04 mA/um with straps every 20 um:
       0.8 um (doc/template.md); each cell's current stated in sizing/cells.tcl.
     - tests/template.test 1.3 and 5.* (each drawn cell against the budget, one case just past it),
       and 7.* (the densest rows on their flipped twins, straps 20 um apart at every position, every
       input held either way): the rails are a stack of Metal1, Metal2 and Metal3, solved as a
       resistor network with the cells' rail vias and the straps' stacks (tech/rails.tcl,
       tests/rails.test), each layer and via level held to the technology LEF's DC density
       (issue 18). The routed block's PDN has no strap of any cell's own, and tests/block.test 9.*
       hold its rails at its straps.
   * - R12
     - CI time exceeded 60 minutes.
     - high
     - Every step of .ci/run is timed and printed; the budget is in doc/template.md.
     - The times .ci/run prints at each landing.
   * - R13
     - The sweep disagrees with the committed views, and a failed measure can win.
     - high
     - Chosen point committed per drive (sizing/x1.tcl for X1). A missing or failed measure is an
       error everywhere: the study rule of the Makefile stops on an ngspice error or failed measure,
       benches/figures.tcl reads no missing or failed figure as a value, and signoff voids a run whose
       measure other lines use.
     - tests/bench.test (missing, failed, garbled and doubled figures), tests/study.test (missing and
       failed report values). The sweep's picker tests come with the energy sweep (pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - what it found
     - what we did
     - held by
   * - 1
     - Full switching is tested with an ideal input swing; a chain of identical cells only sees 0.9 of
       it, and steering decays along the chain.
     - We ran the shortest showing run: seven schematic X1 at ss. At a stated swing of 0.35 V this
       settled at 91.6 %, because the ss output swing fell below the ss knee. The X1 now states 0.37 V
       and its bias cell matches the mirror's drain voltage, and the chain settles at 96.1 %.
     - spec row x1_chain_switching (benches/x1_chain.sp, seven extracted X1 at tt and ss);
       study/x1_chain_op.txt on the schematic.
   * - 2
     - The energy sweep has no speed condition and drifts to the slowest cell.
     - A candidate must also keep 90 % of its DC swing at ss at a fixed bit rate and fan-out stated for
       its drive. Written into the sweep's pending row; the sweep is not built.
     - pending row plan:sweep:energy.
   * - 3
     - Each drive gets its own swing, so one drive may not switch another.
     - One stated swing for the whole library; the sweep varies only current density. Written into the
       sweep's pending row.
     - pending row plan:sweep:energy.
   * - 4
     - Fill cells have no VBN rail, so a fill or a placer gap cuts VBN.
     - Every fill cell carries the full-width Metal3 VBN rail and a VBN port; fill moves to Release 1c
       with the routed block, which fills every gap.
     - pending row plan:cell:ectile_fill.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - what it found
     - what we did
     - held by
   * - S4
     - A swing at the lower end of the window makes the slowest cell; the rate must be measured in a
       chain.
     - The study runs S / J at J_op for S from 0.25 to 0.45 V and the 10 Gb/s eye over S. At ss the
       stack budget caps J, so above the 95 % knee a larger swing only slows the stage, against the
       review's advice. We raised J to 70 uA/um by running the tail at 4.9 uA/um (lower VDSAT) and set
       S at 0.37 V, 37 mV above the ss knee, the least that keeps a settled chain above 95 % at ss. The
       rate is measured through a driver X1 into one X1 input at 10 Gb/s.
     - study/steering.txt, study/x1_rate.txt, study/x1_chain_op.txt; spec row x1_rate_10g
       (benches/x1_tran.sp), met at ss by 0.002.
   * - S3
     - The PDN's via stacks from the straps to the Metal1 rails land 0.095 um from the X1's Metal2 pads
       under its VBN stacks (M2.b).
     - The template keeps a band along each rail, the rail half-width plus the layer's spacing
       (0.61 um for Metal2 and Metal3), free of cell Metal2 and Metal3. The Metal2 pads of the VBN via
       stacks now grow up, away from the rail.
     - tests/template.test 2.14 to 2.17 (a shape at the band edge passes, one grid step inside fails,
       at both rails and in both layers) and 3.* on the drawn cells; signoff routed (DRC) once the block
       lands. Issue 18 puts the rails themselves in Metal2 and Metal3: the band admits the rail and
       metal that meets it from inside the cell, and Metal3 keeps 1.01 um along the wider VDD rail
       (2.18 to 2.23).
   * - S1
     - VBN as an ordinary routed net stops the detailed router with a connectivity error on VBN.
     - The shortest run did not show it on our block: two rows of tap, bias, three X1 and tap, with VBN
       as an ordinary net, routed with 0 violations both with tracks half a pitch off the cell edges
       and at offset 0 (build/run/blockhelper_vbn_*, not kept in CI). We keep VBN a special net per
       row that joins by abutment alone, with no gap in a row (doc/template.md).
     - signoff routed on the two-row block with a tap at each row end (make block).
   * - S2
     - The tap's VBN pin floats in the database while its drawn bar joins its neighbours.
     - Global connections put the VBN pin of every instance of a row, taps included, on that row's
       VBN net; block/pdn.tcl stops the flow if an instance misses one.
     - signoff routed (LVS of the block); the DEF lists all six instances of each row on VBN0 and VBN1.

Fourth review
-------------

The fourth review read the plan's low-headroom tail against the Release 1 study figures (Release 2a,
issue 12). Figures below name the run that made them: the study decks of `make study` (reports
study/NAME.txt) and `signoff run signoff/ectile.toml` on extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - held by
   * - F1
     - The replica copies the steered state, and a tail below saturation loses current at balance,
       where its drain sits lowest.
     - high
     - The tail is 8 fingers of 2.5 um at L 0.3 um (10 uA/um), so that it stays near saturation at
       balance. The stack budget now takes the VDS the tail needs at balance (study/stack.sp). The tail
       ratio is read in both steered states and at balance, each held at tt and ss, and over 30
       mismatch samples at each corner.
     - Rows x1_tail and x1_tail_balance at tt and ss on extracted cells (benches/x1_dc.sp); the
       mismatch rows x1_tail_mc, x1_tail_balance_mc and the _3sigma rows (three of them on
       signoff/pending with their values); study/tail.sp and study/stack.sp; study/tail_mc.sp splits
       the tail ratio's sigma by part and against gate area (issue 18).
   * - F2
     - A stack replica without an amplifier cannot put its pair copy's drain at VDD - S and leave IREF
       its headroom.
     - high
     - ectile_bias is the swing replica with an nMOS amplifier and an rppd load (cdl/ectile_bias.cdl).
       IREF feeds a diode, and a copy of it drops the swing across four loads. The replica is a
       quarter of the X1.
     - Row bias_headroom at tt and ss; bias_dc prints the replica's drain (REP) beside the reference
       and the amplifier's error, and x1_dc prints the cell's ON drain, on extracted cells; the fault
       tests/faults/replica_tail_length.patch (replica tail at twice the cell's length, drawn and
       netlisted alike) is caught by spec x1_tail.
   * - F3
     - Chain depth quoted but not held: one stage passes while the 8th cell of a chain loses its eye.
     - high
     - benches/x1_chain.sp runs a chain of eight X1 on PRBS7 at 10 Gb/s and benches/chain_eye.tcl
       reads the eye at the 2nd, 4th and 8th cell at the best sampling phase.
     - Row x1_chain_eye_8 at tt and ss (the ss row on signoff/pending with its value);
       tests/bench.test for the eye reader; study/chain.sp for Release 1 and 2a side by side.
   * - F4
     - VBN ripple through a tail below saturation when many cells switch in phase; the loop sees from
       one X1 to a row of rail.
     - medium
     - The bias cell carries a VBN decoupling device (XDC). x1_tran prints the VBN ripple and the tail
       current's dip at a crossing. study/bias_loop.sp runs the loop in AC, broken at the amplifier's
       input, at one X1 and at eight X1 on VBN.
     - study/bias_loop.txt (phase margin and loop gain at tt and ss); x1_tran figures vbn_ripple_mv
       and tail_dip_ratio. The row bench with clock buffers in phase comes with the clock buffers
       (signoff/pending).
   * - F5
     - An NWell in the bias cell breaks the row's rules and moves the tap reach.
     - medium
     - The amplifier uses nMOS and rppd only. The tap reach was measured again with the redrawn bias
       cell in the span: two X1 fit between taps beside it, with LU.b read as worded.
     - tests/template.test 3.* (no NWell in any row cell); tests/array.test 3.* on ectile_array_3 and
       the fault tests/faults/tap_reach.patch (a third X1 leaves N+ beyond LU.b);
       study/tap_reach.txt.

Fifth review
------------

The fifth review read the plan's energy sweep, drive fan-out and rail rules against the Release 2
figures (issue 18 took G2; G1, G3, G4 and G5 belong to the energy sweep, plan:sweep:energy on
signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - held by
   * - G1
     - The sweep came after the cells it resizes.
     - high
     - The sweep is step 6, the X1 with its bias first (issue 20).
     - Not built yet: each drive's choice naming its X1 point comes with the sweep (signoff/pending,
       plan:sweep:energy).
   * - G2
     - A whole side's current in every Metal1 piece cannot be drawn at the X8.
     - high
     - The load current runs in Metal2 where a head's Metal1 pad cannot carry it: a VDD strap of
       Metal2 and Metal3 joined by via2, plates over the loads' heads, a joint plate over the top
       heads and an output bar over the drains, each sized for the whole tail current; the node bar
       for half of it at the middle. The X1, whose pads carry its 0.2 mA, keeps its Metal1 strap
       and joint (doc/template.md, buffer family).
     - tests/family.test 6.*: every drive's straps, bars, plates, node bar and via rows read back
       from its .mag at the probes the generator writes, in both held states, at the technology
       LEF's DC densities; a bar one grid step too narrow, one via too few, a probe on no metal, a
       cell with no stated current and a missing or garbled probe list each fail.
   * - G3
     - The sweep had no outcome when nothing passes.
     - high
     - The best eye among candidates that hold every other row is committed, the missed row staying
       pending (issue 20).
     - Not built yet (plan:sweep:energy).
   * - G4
     - Mismatch rows flip the choice by chance.
     - medium
     - Each 3-sigma row in the sweep carries a guard band of its standard error (issue 20).
     - Not built yet (plan:sweep:energy). Issue 18's redraw moved two 3-sigma rows across their limits
       with no change to any device: x1_tail_balance_3sigma and x1_switching_3sigma passed, as
       the case foresaw, and issue 29's move of the X1's straps and loads by 0.02 um took
       x1_switching_3sigma back to 94.82 % at ss.
   * - G5
     - Re-running every row for the chosen point and its neighbours breaks the CI budget.
     - high
     - Each neighbour runs only the row and corner that failed it (issue 20).
     - Not built yet (plan:sweep:energy).

Rule breaks of issue 29
-----------------------

A sign-off run of commit 1818f87 outside the project read LU.b and the wide-line spacing more
strictly than our `signoff run` and the kit's deck. The names are that run's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix
     - held by
   * - M2.e, M3.e
     - ectile:abutment:rows_7.56um/M2.e and M3.e, ectile:drc:ectile_array_2_4_8/M2.e and M3.e: the
       0.40 and 0.80 um VDD straps of the X4 and X8 stood 0.105 um inside the side edge, so two
       abutting cells put them 0.21 um apart over 2.6 um, against 0.24 um beside a line over 0.39 um.
     - high
     - Metal keeps half its wide-line spacing from the side edges: 0.11 um on Metal1, 0.12 um on
       Metal2 and Metal3 (tech/template.tcl m1_edge, m2_edge, m3_edge).
     - tech/invariants.tcl on every drawn cell (tests/template.test 3.*) and tests/template.test
       2.27 to 2.31 (one grid step inside each edge, VBN in pieces).
   * - LU.b
     - ectile:drc:ectile_array_2_4_8/LU.b, ectile:drc:ectile_array_3/LU.b,
       ectile:routed:drc/KLayout: LU.b: N+ of the X2 and X4 span, of the X8's middle, of the first X1
       beside the bias cell and of the routed block lay beyond 20 um of every ptap. The kit's deck
       flags an N+ active only where no part of it comes near a ptap.
     - high
     - LU.b read as worded (tech/tie_reach.py): 5 X1 between taps, 2 at a row end, 2 beside the bias
       cell; the X8 ties itself under VSS; ectile_array_3 and ectile_array_2_4_8 and the block's rows
       take a tap more.
     - tests/ties.test; tests/array.test 3.*; tests/block.test 10.1; tests/template.test 4.*
       against study/tap_reach.txt; the fault tests/faults/tap_reach.patch.
