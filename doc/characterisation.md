# Characterisation

We characterise the Release 2a cells from our own ngspice runs on the netlists that `signoff extract`
writes, and write Liberty at tt and ss and one Verilog module per cell from it. The characteriser is
char/ in Tcl, run by char/char.mk (`make char` builds build/lib, `make lib` refreshes the committed
copies in lib/, `make verilog` writes verilog/ from lib/).

## Cells

| cell | Liberty | Verilog | signoff logic and arcs |
|---|---|---|---|
| ectile_cmlbuf_1 | functions Y = A and Y_N = A_N, tables on A to Y and A_N to Y_N, pin capacitance, leakage, internal energy | `buf` pair with `specify` delays | simulated, with `legal`, `levels`, `bias` and `fixture` |
| ectile_bias | area and pins, no function, IREF and VBN given as bias | ports only | bench bias_dc stands in |
| ectile_tap | area and VBN, no function, VBN given as bias | ports only | no output, nothing to simulate |

VBN is a bias port in every view. In Liberty it is a pin with no timing, and signoff leaves it `open` and
feeds it through the X1's `fixture` (signoff/models.toml), an ectile_bias instance on a supply of its
own and a 50 uA IREF source, as in the characteriser's decks.

## Decks

- One deck per corner, arc and grid point, in its own folder build/run/char_CORNER_JOB with the kit's
  .spiceinit, run with one thread. The job name is ARC_sI_lJ, for slew index I and load index J.
- Each deck includes copies of build/extracted/ectile_cmlbuf_1.spice and ectile_bias.spice, loads
  cornerMOSlv and cornerRES at the corner's sections and sets `.temp`.
- VDD and VSS are ideal sources. ectile_bias has a supply of its own (vbias_vdd, at the corner's VDD),
  since its reference, replica and amplifier draw from VDD, and IREF (x1_iref, 50 uA, sizing/x1.tcl)
  comes from an ideal source. The current of VDD is then the X1 alone. signoff's fixture does the same.
- The arc's input and its partner move together, as `legal = "A ^ A_N"` says. Each is a straight ramp
  between the stated levels VDD - S and VDD, S = 0.42 V, crossing the middle at the edge time, with
  20 to 80 % of the swing in the table's input transition. This is signoff's default driver.
- Both outputs carry the grid point's load to ground, as signoff loads them.
- The input rises, holds 3 ns, falls and holds 3 ns. Levels are read before each edge and at the end,
  so delay and transition use the settled swing of that edge.
- Every figure is printed as `name = value`. A failed measure, a missing or garbled figure, an output
  cut off before the run ended or an ngspice error stops the job with a message that names the deck.
  A transition, swing, charge or current of zero or less is refused. A delay may be negative, since
  with a slow input the output can cross its middle first.

## Thresholds and levels

Every signal pin swings from VDD - S to VDD. The Liberty thresholds are in % of that swing, the swing
that signoff's `levels` states for the inputs and reads from the waveform for the outputs.

| threshold | % of the swing | % of VDD at tt (1.20 V) | % of VDD at ss (1.08 V) |
|---|---|---|---|
| input and output (delay) | 50 | 82.50 | 80.56 |
| slew lower | 20 | 72.00 | 68.89 |
| slew upper | 80 | 93.00 | 92.22 |

We state them as 50, 20 and 80 because signoff places its input ramp by the thresholds as shares of
the input's stated levels, while it reads an output's thresholds on 0 to VDD and on the output's own
swing. In Release 1 (S 0.37 V) the same tables written as % of VDD put signoff's input edge at 84.6 %
of the swing and stretched it 3.2 times against our decks, and arcs passed 20 of 42 items (copies of
both libraries with only the thresholds changed, build/run/char_pctvdd, `signoff run --only arcs`, a
Release 1 run not made again). Each library's header comment gives the % of VDD beside them.

signoff/models.toml gives the X1 `levels` A and A_N = [VDD - 0.42, VDD] (the drive) and Y and Y_N =
[VDD - 0.336, VDD - 0.084] (a 0 is at most 80 % of the swing below VDD, a 1 at least 20 % below).

## Grid

| axis | points | limits the characteriser enforces |
|---|---|---|
| input transition (ps) | 5, 10, 20, 40, 80, 160, 360, 800 | 3 to 8 points, rising, no step over 2.5 times |
| load on each output (fF) | 2.5, 5, 10, 20, 40, 60 | the same, and from at most one to at least eight X1 inputs |

One X1 input is 4.85 fF at tt and 4.87 fF at ss (lib/), so the loads span 0.52 to 12.4 X1 inputs at
tt. max_capacitance is 60 fF and default_max_transition is the end of the input-transition axis,
800 ps.

- Interpolation was checked on the Release 1 grid (6 x 6, to 160 ps). At twelve midpoints the tables
  lay within 2.4 % of ngspice for delays and within 6 % and 1.6 ps for transitions, inside signoff's
  5 % or 2 ps (build/run/char_mid_*, run once outside CI, not kept). The midpoints of the 8 x 6 grid
  of Release 2a have not been run. signoff's arcs check compares entries of its choosing with its own
  ngspice runs (below).
- The input-transition axis ends at 800 ps because each output edge is the next cell's input. Fed its
  own output at 60 fF, the rise_transition table of pin Y in lib/ settles at 298 ps at tt and 353 ps
  at ss (the table iterated from 5 ps with char/compare.tcl's interpolation, 2026-12-20), well inside
  the axis.
- The liberty step runs `check_transitions` (char/coverage.tcl) before it writes a library, and
  `tclsh char/char.tcl check LIB` runs it on any file. Every rise_transition and fall_transition table
  must read whole, its greatest entry must lie within the last point of its index_1, and
  default_max_transition must lie between that entry and the axis end. On lib/ it reads a greatest
  entry of 655 ps at tt and 705 ps at ss, rise_transition of pin Y at 800 ps and 60 fF, inside the
  800 ps axis (`tclsh char/char.tcl check lib/ectile_typ_1p20V_25C.lib` and the ss file, 2026-12-20).

## Figures in the Liberty

- cell_rise, cell_fall, rise_transition and fall_transition of each arc, 8 x 6.
- Pin capacitance is the charge from the input's source over one edge divided by S, at 20 ps and
  5 fF. `capacitance` is the greater of rise and fall.
- Leakage is VDD times the standing supply current in each input state. cell_leakage_power is the
  greater of the two states.
- Internal energy of each output edge is the energy the supply gives beyond its standing current,
  less C VDD^2 / 2 for each of the two outputs that switch, shared between the two outputs. A power
  tool books C VDD^2 / 2 for each net toggle, while a CML cell draws a constant current, so the
  entries are negative and the totals come right. signoff's energy check uses the same definition.
- Verilog `specify` delays are the cell_rise and cell_fall entries at [2][1] (20 ps, 5 fF) of the tt
  library, with the index beside each delay, 12.7 ps rise and 15.8 ps fall (verilog/ectile_cmlbuf_1.v).

## Corners

| corner | MOS section | resistor section | VDD | temperature | Liberty |
|---|---|---|---|---|---|
| tt | mos_tt | res_typ | 1.20 V | 25 C | lib/ectile_typ_1p20V_25C.lib |
| ss | mos_ss | res_wcs | 1.08 V | 125 C | lib/ectile_slow_1p08V_125C.lib |

## Results

X1 against the kit's CMOS buffers at tt, input transition 20 ps, loads of one X1 input (4.85 fF) and
four. Delay and transition are the slower of rise and fall. Made by `tclsh char/compare.tcl 20`
(2026-12-20) from lib/ectile_typ_1p20V_25C.lib and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, by
bilinear interpolation of their tables.

| cell | delay 1 X1 (ps) | transition 1 X1 (ps) | delay 4 X1 (ps) | transition 4 X1 (ps) | input cap (fF) | static power (uW) | area (um2) |
|---|---|---|---|---|---|---|---|
| ectile_cmlbuf_1 | 15.6 | 28.8 | 32.3 | 65.3 | 4.85 | 243 | 54.43 |
| sg13g2_buf_1 | 62.8 | 30.1 | 104.2 | 87.7 | 2.26 | 0.00011 | 7.26 |
| sg13g2_buf_2 | 66.9 | 22.4 | 86.4 | 50.7 | 2.62 | 0.000182 | 9.07 |

- The X1's transition is 20 to 80 % of 0.42 V, the kit's of 1.2 V, so the two are not the same slope.
- The X1's static power is its tail current at VDD (202.5 uA at tt), the kit's is leakage.
- One X1 input is 16 % less than in Release 1 (5.79 fF), so the kit's buffers are read at lighter
  loads than in the Release 1 table, and their figures there move too.
- Release 1, from the same command on its lib/ (doc/characterisation.md at 9faf8a1), read 16.7 ps and
  29.7 ps at one X1, 34.0 ps and 68.2 ps at four, 5.79 fF, 255 uW, 102.82 um2.

signoff on the views, from the signoff run of 2026-12-20 (`signoff run signoff/ectile.toml`, whole).
Its verdict is SIGNOFF OPEN for four spec rows (README), and these three checks pass.

| check | tt and ss | worst |
|---|---|---|
| logic | 11 of 11 passed | |
| liberty | 31 of 31 passed | OpenSTA and Yosys read both files with no complaint |
| arcs | 42 of 42 passed | delay A to Y rise at tt, 360 ps and 20 fF, 25.74 ps in the table against 26.07 ps in ngspice (1.3 %) |

- The arcs check also compares a delay of -2.74 ps in the table with -2.65 ps in ngspice (A_N to Y_N
  rise at tt, 360 ps and 5 fF), 0.10 ps apart.

## Cost

`make char` runs 192 decks (8 x 6 grid, 2 arcs, 2 corners). We ran the same commands (`tclsh
char/char.tcl run CORNER JOB OUT`, spread over three processes with xargs -P 3) on 2026-12-20 in a copy
of char/, sizing/ and build/extracted/ of the signoff run, on the shared 8-core machine. They took
436 s. The libraries that `tclsh char/char.tcl liberty` wrote from them equal lib/ byte for byte.

- Release 1 ran 144 decks (6 x 6) in 185 s over two processes, and 56 s with `make -j8 char` on 8 cores.
- The `char` target prints the decks run and the wall time of each build, and .ci/run prints it on the
  CI machine.
