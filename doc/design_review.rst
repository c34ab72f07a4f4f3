Design review findings
======================

We keep here the thirteen findings of the design review of the plan, and the four cases of the second
review, with the test or run that holds each. A row whose part is not built yet names the step that
will hold it; its part is on signoff/pending.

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
     - Size from the stack budget at ss; J_pT only bounds it. The provisional X1 was sized from one
       operating point at ss that keeps the tail 0.14 V above VDSAT (study/x1_op.txt).
     - Release 1b: device study runs at ss and spec row x1_tail (pending).
   * - R2
     - The swing window of eqs. 5 and 6 does not fit 1.08 V.
     - high
     - Swing chosen after J_op between the simulated 95 % steering swing and the threshold less a margin.
     - Release 1b: the study's steering run and spec rows x1_swing, x1_switching (pending).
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
       from cifoutput); tap reach measured with the kit's own deck.
     - tests/template.test 2.9, 2.10 (one grid step inside each edge) and 3.* on the drawn cells;
       signoff abutment; tech/tap_reach.py (study/tap_reach.txt). The array at the reach and the fault
       with one cell more come with Release 1c (pending).
   * - R5
     - The eq. 3 comparison cannot catch a factor of 2.
     - high
     - Two-part check: contact and metal term against Magic, poly term against rfmode=1.
     - Release 2 (pending).
   * - R6
     - Minimising eq. 3 alone picks the narrowest finger.
     - high
     - Minimise within rules, height and a width budget, and report the bound.
     - Release 2 (pending).
   * - R7
     - The X4 width fault can round back inside netgen's 1 %.
     - medium
     - Move every tail finger by whole grid steps, 1.1 % to 2 % in all.
     - Release 2 (pending).
   * - R8
     - A shifted VBN rail is invisible to a DRC-only abutment check.
     - medium
     - Abutment array as a cell with one VBN net; the fault has a lef entry and an lvs entry.
     - Release 1c (pending). Today tests/template.test 2.5 and 2.6 catch VBN one grid step off its
       track in the layout and in the LEF.
   * - R9
     - The routed block came last and the kit's ORFS platform contradicts the template.
     - high
     - Routed block from Release 1 on our own platform.
     - Release 1c (pending: ectile:routed).
   * - R10
     - Tail currents are referenced to a distant VSS.
     - high
     - VSS drop budget of 5 mV in doc/template.md; straps from the rail budget.
     - Release 1c: the extracted array bench at ss (pending).
   * - R11
     - Rails sized for one X8 instead of the row.
     - medium
     - Rail width from Metal1's DC density and a row budget of 0.04 mA/um with straps every 20 um:
       0.8 um (doc/template.md).
     - tests/template.test 1.3; the routed block's PDN in Release 1c (pending).
   * - R12
     - CI time exceeded 60 minutes.
     - high
     - Every step of .ci/run is timed and printed; the budget is in doc/template.md.
     - The times .ci/run prints at each landing.
   * - R13
     - The sweep disagrees with the committed views, and a failed measure can win.
     - high
     - Chosen point committed per drive; a missing measure is an error everywhere.
     - Release 1b benches and the energy sweep (pending).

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
     - We ran the shortest showing run: seven schematic X1 at ss. The settled stage steers 96.7 %, so
       the provisional X1 holds, but nothing gates it yet. The chain row is planned with the X1 benches
       and gives the lower end of the swing window.
     - study/x1_chain_op.txt; pending row plan:row:x1_chain_switching.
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
