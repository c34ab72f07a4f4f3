# Ectile

Ectile generates a row-based library of 1.2 V MOS current-mode logic (CML) buffers for IHP SG13G2.
Each cell is an nMOS differential pair with rppd loads and a tail that mirrors a shared bias rail
(VBN). The layout is drawn by our own Magic Tcl in `magic -dnull -noconsole` with the kit's tech file,
and every width, spacing and enclosure is read from that file by `tech/rules.tcl`.

The library serves an optical-link receiver that distributes CML data and clocks from the 1.2 V core
supply, so the figure we optimise is energy per bit at full switching in the slow corner.

## Cells built so far

| cell | function | ports | size (um) | area (um2) |
|---|---|---|---|---|
| ectile_tap | ptap1 under VSS, rails and VBN pass through, row end | VBN VDD VSS | 0.96 x 12.6 | 12.10 |
| ectile_bias | bias reference: IREF into the gate of an nMOS whose drains hang from it through an rppd, rppd filter to VBN | IREF VBN VDD VSS | 6.24 x 12.6 | 78.62 |
| ectile_cmlbuf_1 | CML buffer X1 (Y = A, Y_N = A_N), 200 uA, 0.37 V swing | A A_N Y Y_N VBN VDD VSS | 8.16 x 12.6 | 102.82 |
| ectile_array_3 | abutment array: tap, bias, three X1, tap, with one VBN net (not a row cell) | IREF VBN VDD VSS and A_k A_N_k Y_k Y_N_k | 48.00 x 8.36 (its GDS box, half rails included) | 401.28 |

The routed block (`make block`, block/) places and routes two rows of tap, bias, three X1 and tap with
OpenROAD, one chain from A, A_N to Y, Y_N; signoff's routed check runs DRC and LVS on its GDS.

For scale, the kit's CMOS sg13g2_buf_1 is 1.92 x 3.78 um (7.26 um2). Areas are from
`signoff run signoff/ectile.toml` (figure CELL.area_um2). Delay, transition, input capacitance and
power of the X1 beside sg13g2_buf_1 and sg13g2_buf_2 are in doc/characterisation.md (from the Liberty
in lib/; at tt, 20 ps in, one X1 load: 16.7 ps against 65.1 ps for sg13g2_buf_1, at 255 uW of static
power against its leakage).

The Release 1 cells pass `signoff run signoff/ectile.toml` whole (SIGNOFF PASS, this session's run).
signoff/pending still holds the plan's rows for Release 2 and later, so no release is made yet.

X1 on extracted netlists (`signoff sim signoff/ectile.toml x1_dc` and `x1_tran`, benches/):

| figure | tt | ss | limit |
|---|---|---|---|
| swing / stated swing (x1_dc.swing_ratio, lower of Y and Y_N) | 1.021 | 0.992 | 0.8 to 1.25 |
| tail current steered (x1_dc.steer_pct, lower state) | 98.1 % | 96.6 % | at least 95 % |
| tail / mirror value (x1_dc.tail_ratio) | 1.062 | 0.962 | 0.85 to 1.15 |
| steered in the seventh cell of a chain (x1_chain.steer_pct) | 98.4 % | 96.1 % | at least 95 % |
| eye at 10 Gb/s PRBS7 / DC swing (x1_tran.swing_ratio_10g) | 0.936 | 0.902 | at least 0.9 |
| energy per bit at 10 Gb/s (x1_tran.energy_fj) | 25.2 fJ | 20.4 fJ | printed |

The X1 is the least energy we found that meets every row at ss; the 10 Gb/s eye at ss clears its
bound by 0.002 (doc/device-study.md).

## Use

| command | what it does |
|---|---|
| `make` | builds the library: build/mag, build/gds (with EXTBlock), build/lef |
| `make arrays` | builds the abutment array GDS from the cell GDS (layout/array.py) |
| `make block` | places and routes the block with OpenROAD and writes its odb, DEF and GDS (build/block) |
| `make char` | characterises the cells at tt and ss into build/lib and prints the time it took |
| `make lib verilog` | refreshes the committed Liberty in lib/ from build/lib, and verilog/ from lib/ |
| `make lef` | refreshes the committed LEF views in lef/ from build/lef |
| `make study` | runs the study decks in study/ and the tap reach measure |
| `make params` | writes sizing/x1_params.spi, the X1 sizing as .param lines for decks and benches |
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
| tech/ | rules.tcl (rule reader), template.tcl (row template), invariants.tcl, tap_reach.py |
| layout/ | the synthesiser: ectile.tcl, draw.tcl, nmos.tcl, res.tcl, lef.tcl, site.tcl, cells/, extblock.rb, array.py |
| block/ | the routed block: netlist, OpenROAD Tcl (flow, tracks, taps, PDN), def2gds.py |
| cdl/ | one hand-written CDL file per cell |
| sizing/ | the committed X1 choice (x1.tcl), the anchor's equations (equations.tcl) and the .param export |
| benches/ | the specification benches (x1_dc, x1_chain, x1_tran, bias_dc), the PRBS7 source and its generator, figures.tcl |
| study/ | the device study: ngspice decks and their short reports (doc/device-study.md) |
| lef/ | committed LEF views, generated by `make lef` |
| char/ | the characteriser (Tcl, one ngspice deck a grid point) and its Makefile part |
| lib/ verilog/ | committed Liberty at tt and ss, and one Verilog module a cell, generated by char/ |
| signoff/ | ectile.toml with models.toml, array.toml and block.toml, ectile.limits.toml (locked copy), pending |
| doc/ | template.md, device-study.md, design_review.rst |
| tests/ | tcltest suites, cases/ (our inputs), fixtures/ (taken from elsewhere), faults/ (planted bugs), misses.txt |

A test that fails and is kept as a known miss is listed in tests/misses.txt with its reason. The
runner counts it apart and fails when a listed miss starts to pass.
