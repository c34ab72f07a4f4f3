# Characterisation

We characterise the buffer family (ectile_cmlbuf_1, _2, _4 and _8) from our own ngspice runs on the
netlists that `signoff extract` writes, and write Liberty at tt and ss and one Verilog module per cell
from it. The characteriser is char/ in Tcl, run by char/char.mk (`make char` builds build/lib, `make
lib` refreshes the committed copies in lib/, `make verilog` writes verilog/ from lib/). The drives come
from the family's drive list in sizing (`::ectile::sizing::family drives`), so a new drive needs no
change in char/.

## Cells

| cell | Liberty | Verilog | signoff logic and arcs |
|---|---|---|---|
| ectile_cmlbuf_1, _2, _4, _8 | functions Y = A and Y_N = A_N, tables on A to Y and A_N to Y_N, pin capacitance, leakage, internal energy | `buf` pair with `specify` delays | simulated, with `legal`, `levels`, `bias` and `fixture` |
| ectile_bias | area and pins, no function, IREF and VBN given as bias | ports only | bench bias_dc stands in |
| ectile_tap | area and VBN, no function, VBN given as bias | ports only | no output, nothing to simulate |

VBN is a bias port in every view. In Liberty it is a pin with no timing, and signoff leaves it `open` and
feeds it through each buffer's `fixture` (signoff/models.toml), an ectile_bias instance on a supply of
its own and a 50 uA IREF source, as in the characteriser's decks. Drive n carries n x 200 uA of tail
current with 1/n of the X1's load resistor at the same stated swing, so every buffer has the same
`levels`.

## Decks

- One deck per buffer and corner, in its own folder build/run/char_CORNER_CELL with the kit's
  .spiceinit, run with one thread. Its .control section walks the whole grid: for each point it
  alters the two loads and the input ramps and runs two transients. `make -j` spreads the eight decks
  over the cores, the X8 first.
- Each deck includes copies of the buffer's and ectile_bias's netlists from `signoff extract`, loads
  cornerMOSlv and cornerRES at the corner's sections and sets `.temp`.
- VDD and VSS are ideal sources. ectile_bias has a supply of its own (vbias_vdd, at the corner's VDD),
  since its reference, replica and amplifier draw from VDD, and IREF (x1_iref, 50 uA, sizing/x1.tcl)
  comes from an ideal source. The current of VDD is then the buffer alone. signoff's fixture does the
  same.
- The input pair moves together, as `legal = "A ^ A_N"` says. Each input is a straight ramp between
  the stated levels VDD - S and VDD, S = 0.42 V, crossing the middle at the edge time, with 20 to 80 %
  of the swing in the table's input transition. This is signoff's default driver. The tables hold for
  that pair alone. In a path a buffer's Y rises before its Y_N falls (cell_rise 12.6 ps against
  cell_fall 15.8 ps at 20 ps and 5 fF, tt, lib/), so the next cell's pair arrives skewed: a cell whose
  A_N lags its A is slower on its rise arc than the tables, by more than signoff's 5 % or 2 ps, and
  one whose A_N leads is faster on its fall arc. STA over a CML path then reads a rising edge early,
  and a duty-cycle drift from cell to cell that the cells do not have. A single-ended table cannot
  carry that skew, so CML paths are timed in ngspice (benches/x1_chain.sp for a chain of X1).
- Both outputs carry the grid point's load to ground, as signoff loads them.
- Each transient starts from the operating point of one input state and switches the pair once: A
  rises in the first (the rise of Y and the fall of Y_N), falls in the second. So one pair of runs
  gives both arcs. A run is 100 ps of lead, the ramp and 800 ps after it.
- The settled levels and the standing current of each input state come from an operating point of
  that state at the start of the deck. Delay and transition thresholds are placed on those levels,
  so no edge waits for VBN to recover from the one before; the bias cell's amplifier takes one to two
  nanoseconds to pull VBN back after an edge.
- The longest time step is 2 ps, or 0.025 of the input transition where that is longer (4, 9 and
  20 ps at 160, 360 and 800 ps).
- Every figure is printed as `name = value`, under a line `point sI_lJ` and a line `arc ARC`. A failed
  measure, a missing or garbled figure, a point missing or printed twice, an output cut off before
  `points done` or an ngspice error stops the job with a message that names the deck and the point. A
  transition, swing, charge or current of zero or less is refused. A delay may be negative, since with
  a slow input the output can cross its middle first.
- Each run also prints how far the output still lies from its settled level at the end, as a share of
  the swing. More than 5 % fails the job. The make char runs of 2026-12-20, of Release 2b and of
  issue 18, read at most 2.7 % (X8 at tt, 800 ps and 480 fF) and 1.4 % at ss.

### Against the previous decks

Until this release each grid point and arc was a deck of its own: one transient from the operating
point with a rising and a falling edge, 3 ns apart, a step of 2 ps or a tenth of the input
transition where shorter. We ran that form once more with a 1 ps step on the X1 and the X8 at tt and
compared the present decks with it (decks in /tmp/char/var, run once outside CI, not kept):

| figure | X1, greatest difference | X8, greatest difference |
|---|---|---|
| delay | 0.15 ps | 0.11 ps |
| transition | 0.66 % | 0.72 % |
| input charge at 20 ps, where the pin capacitance is read | 0.77 % | 0.74 % |
| standing current | 0.004 % | 0.02 % |
| supply charge beyond the standing current | 0.29 fC | 21 fC (800 ps, 480 fF) |

- The supply charge differs because our runs stop 800 ps after the ramp while VBN still recovers. The
  X8's 21 fC is 3 % of that point's internal energy, inside signoff's factor of 1.35.
- Two edges 1.5 ns apart, each waiting for the last to settle, read the X8's delay at 800 ps and
  480 fF 2.5 ps and 2.9 ps off the reference (4 % of the rise). That is why each edge now starts from
  an operating point.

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

signoff/models.toml gives every buffer `levels` A and A_N = [VDD - 0.42, VDD] (the drive) and Y and
Y_N = [VDD - 0.336, VDD - 0.084] (a 0 is at most 80 % of the swing below VDD, a 1 at least 20 %
below).

## Grid

| axis | points | limits the characteriser enforces |
|---|---|---|
| input transition (ps) | 5, 10, 20, 40, 80, 160, 360, 800 | 3 to 8 points, rising, no step over 2.5 times |
| load on each output of drive n (fF) | n x (2.5, 5, 10, 20, 40, 60) | the same, and from at most n to at least 8 n X1 inputs |

One X1 input is 4.93 fF at tt and 4.95 fF at ss (lib/), so drive n's loads span 0.51 n to 12.2 n X1
inputs at tt, and drive n sees at each load index the R C of the X1 at the same index. The n and 4 n
X1 loads lie inside every drive's axis. max_capacitance is the end of each drive's axis (60, 120,
240 and 480 fF) and default_max_transition the end of the input-transition axis, 800 ps.

- The lightest point of the X8 is 20 fF, four X1 inputs. An X8 driving one X1 input is read below its
  axis, where STA extrapolates; the kit's buffers keep a 1 fF point on every drive instead.
- Interpolation was checked on the Release 1 grid (6 x 6, to 160 ps). At twelve midpoints the tables
  lay within 2.4 % of ngspice for delays and within 6 % and 1.6 ps for transitions, inside signoff's
  5 % or 2 ps (build/run/char_mid_*, run once outside CI, not kept). The midpoints of the 8 x 6 grid
  have not been run. signoff's arcs check compares entries of its choosing with its own ngspice runs
  (below).
- The input-transition axis ends at 800 ps because each output edge is the next cell's input. Fed its
  own output at the end of its load axis, the rise_transition table of pin Y in lib/ settles at 298 ps
  (X1) and 301 ps (X2, X4, X8) at tt, and 353 and 354 ps at ss (the table iterated from 5 ps with
  char/compare.tcl's interpolation, 2026-12-20), well inside the axis.
- The liberty step runs `check_transitions` (char/coverage.tcl) before it writes a library, and
  `tclsh char/char.tcl check LIB` runs it on any file. Every rise_transition and fall_transition table
  must read whole, its greatest entry must lie within the last point of its index_1, and
  default_max_transition must lie between that entry and the axis end. On lib/ it reads a greatest
  entry of 672 ps at tt (X4) and 707 ps at ss (X2), rise_transition of pin Y at 800 ps and the end of
  the load axis, inside the 800 ps axis (`tclsh char/char.tcl check` on both files, 2026-12-20).

## Figures in the Liberty

- cell_rise, cell_fall, rise_transition and fall_transition of each arc, 8 x 6. The table templates
  carry the X1's axes; each table of a buffer carries its own index_2.
- Pin capacitance is the charge from the input's source over one edge divided by S, at 20 ps and the
  second load (5 n fF). `capacitance` is the greater of rise and fall.
- Leakage is VDD times the standing supply current in each input state. cell_leakage_power is the
  greater of the two states.
- Internal energy of each output edge is the energy the supply gives beyond its standing current,
  less C VDD^2 / 2 for each of the two outputs that switch, shared between the two outputs. A power
  tool books C VDD^2 / 2 for each net toggle, while a CML cell draws a constant current, so the
  entries are negative and the totals come right. signoff's energy check uses the same definition.
- Verilog `specify` delays are the cell_rise and cell_fall entries at [2][1] (20 ps, 5 n fF) of the tt
  library, with the index beside each delay: 12.6 and 15.8 ps (X1), 12.7 and 15.9 ps (X2), 12.7 and
  15.9 ps (X4), 12.4 and 15.9 ps (X8) (verilog/ of issue 18's family).

## Corners

| corner | MOS section | resistor section | VDD | temperature | Liberty |
|---|---|---|---|---|---|
| tt | mos_tt | res_typ | 1.20 V | 25 C | lib/ectile_typ_1p20V_25C.lib |
| ss | mos_ss | res_wcs | 1.08 V | 125 C | lib/ectile_slow_1p08V_125C.lib |

## Results

Each drive n beside the kit's sg13g2_buf_n at tt, input transition 20 ps, loads of n and 4 n X1
inputs (one X1 input 4.873 fF). Delay and transition are the slower of rise and fall. Made by `tclsh
char/compare.tcl 20` (2026-12-20) from lib/ectile_typ_1p20V_25C.lib of the make char run on issue 18's family
and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, by bilinear interpolation of their tables.

| cell | delay n X1 (ps) | transition n X1 (ps) | delay 4n X1 (ps) | transition 4n X1 (ps) | input cap (fF) | static power (uW) | energy per edge 4n X1 (fJ) | power at 10 Gb/s 4n X1 (uW) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| ectile_cmlbuf_1 | 15.6 | 28.9 | 32.4 | 65.6 | 4.87 | 243 | -14.1 | 242.5 | 54.43 |
| sg13g2_buf_1 | 62.8 | 30.3 | 104.5 | 88.2 | 2.26 | 0.00011 | 6.02 | 100.3 | 7.26 |
| ectile_cmlbuf_2 | 15.7 | 28.7 | 32.5 | 65.5 | 9.91 | 483 | -28.2 | 481.7 | 108.86 |
| sg13g2_buf_2 | 73.5 | 32.0 | 114.9 | 88.9 | 2.62 | 0.000182 | 10.4 | 192.4 | 9.07 |
| ectile_cmlbuf_4 | 15.8 | 28.6 | 32.5 | 65.4 | 19.90 | 963 | -56.4 | 960.5 | 214.10 |
| sg13g2_buf_4 | 86.7 | 36.7 | 134.5 | 92.2 | 3.70 | 0.000337 | 19.6 | 378.5 | 14.52 |
| ectile_cmlbuf_8 | 15.8 | 28.4 | 32.5 | 65.4 | 37.46 | 1.93e+03 | -113 | 1926 | 333.85 |
| sg13g2_buf_8 | 77.1 | 32.8 | 118.3 | 89.4 | 8.57 | 0.000693 | 39.8 | 760.4 | 23.59 |

- Energy per edge is the mean of rise_power and fall_power of pin Y (ours) or X (the kit's) at 20 ps
  and 4 n X1 inputs, the internal energy each Liberty states. Ours is negative by the definition above.
- Power at 10 Gb/s is what a power tool makes of each Liberty on PRBS data at 4 n X1 inputs: static
  power, and for each output net 5e9 edges a second, each its internal energy plus C VDD^2 / 2. Ours
  counts both output nets. A CML buffer draws its tail current at any rate, so ours is its static
  power; each of the kit's buffers draws 39 to 42 % of the drive beside it there, at four to five and
  a half times its delay.
- Drive n at n and 4 n X1 inputs keeps the X1's delay within 0.2 ps and its transition within
  0.6 ps: the family scales as drawn. The kit's buffers do not, since each of them is sized for its own load range.
- The X1's transition is 20 to 80 % of 0.42 V, the kit's of 1.2 V, so the two are not the same slope.
- The X8 is 6.1 times the X1's area, not 8, since its width budget stops at six X1
  (sizing/drives.tcl); X2 is 2 times and X4 3.9 times, as issue 18 took 0.48 um off the X4.

The same at ss, from the kit's sg13g2_stdcell_slow_1p08V_125C.lib (`tclsh char/compare.tcl 20 ss`,
2026-12-20, issue 18's family; one X1 input 4.894 fF):

| cell | delay n X1 (ps) | transition n X1 (ps) | delay 4n X1 (ps) | transition 4n X1 (ps) | input cap (fF) | static power (uW) |
|---|---|---|---|---|---|---|
| ectile_cmlbuf_1 | 16.8 | 30.2 | 35.9 | 70.6 | 4.89 | 226 |
| sg13g2_buf_1 | 94.5 | 47.1 | 160.0 | 136.9 | 2.12 | 0.000532 |
| ectile_cmlbuf_2 | 16.9 | 30.1 | 36.0 | 70.6 | 9.92 | 445 |
| sg13g2_buf_2 | 110.1 | 49.7 | 176.0 | 137.6 | 2.45 | 0.000882 |
| ectile_cmlbuf_4 | 17.0 | 30.0 | 36.0 | 70.6 | 19.90 | 884 |
| sg13g2_buf_4 | 132.6 | 57.4 | 207.2 | 143.0 | 3.46 | 0.00165 |
| ectile_cmlbuf_8 | 16.8 | 29.8 | 35.8 | 70.5 | 37.52 | 1.79e+03 |
| sg13g2_buf_8 | 115.3 | 51.0 | 181.9 | 138.7 | 8.00 | 0.00337 |

Release 2a's X1, from the same command on its lib/ (this note's Results at 976cbbc), read 15.6 ps and
28.8 ps at one X1 input, 32.3 ps and 65.3 ps at four, 4.85 fF and 243 uW. With a pc on every pair
finger and the new decks together, the X1's delay and transition tables lie within 0.23 ps of Release
2a's (lib/ at 976cbbc against the make char run of 2026-12-20, entry by entry).

signoff on the views, from the whole `signoff run signoff/ectile.toml` of 2026-12-20 on issue 18's
family, after `make char lib verilog` (build/signoff/ectile/report.json).

| check | tt and ss | worst |
|---|---|---|
| logic | 36 of 36 passed | the buffers, and the benches that stand in for the bias cell and the arrays |
| liberty | 64 of 64 passed | OpenSTA and Yosys read both files with no complaint |
| arcs | 168 of 168 passed | delay: A to Y fall of the X2 at ss, 360 ps and 80 fF, 117.6 ps in the table against 118.1 ps in ngspice; transition: the same arc, 309 ps against 310.1 ps |
| rebuilt | 9 of 9 passed | lib/ equals build/lib |

- The arcs check also compares a delay of -2.713 ps in the table with -2.598 ps in ngspice (A_N to
  Y_N rise of the X1 at tt, 360 ps and 5 fF), 0.115 ps apart, the largest relative gap (4.4 %) on the
  smallest delay.

## Cost

`make char` runs 8 decks (4 buffers, 2 corners), each of 48 grid points and both arcs. After `rm -rf
build/char build/lib`, `taskset -c 0,1 make -j2 char` printed `=== char: 8 of 8 decks run, grid 8
slews x 6 loads x 2 arcs x 4 buffers, 2 corners, 192 s on 2 cores` (2026-12-20, 3 min 14 s with the
extraction, on the shared 8-core machine at a load average near 2). The runs took the netlists from
`signoff extract ... --to build/run/char/extracted` (`CHAR_EXTRACTED`), so as not to write
build/extracted under other runs.

- Release 2a ran the X1 alone in 192 decks, one a grid point and arc, in 436 s over three processes and
  about nine minutes on two cores. One deck a buffer and corner, both arcs from one pair of runs, runs
  that stop 800 ps after their ramp and a longer step on slow edges make the four buffers cost less
  than the X1 did alone.
- The `char` target prints the decks run and the wall time of each build, and .ci/run prints it on the
  CI machine.
