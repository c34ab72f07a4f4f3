# Device study of Release 2a

We redraw the unit CML buffer X1 (ectile_cmlbuf_1) on a low-headroom tail and feed it from the new
ectile_bias, a swing replica with an nMOS amplifier (issue 12). The sizing is sizing/x1.tcl, exported as
.param lines in sizing/x1_params.spi by `make params`. Every study deck includes that file and takes each
X1 size from it or from the CDL files, and every deck that biases a tail takes its gate from ectile_bias
of cdl/ectile_bias.cdl. The bias sizes that x1_params.spi does not carry sit in study/bias_params.spi,
which tests/study.test holds to sizing/x1.tcl.

Issue 12 started from I_T 150 uA, S 0.46 V and J 100 uA/um. Release 2a is the sizing below, and every
figure here is of it.

| X1 figure | Release 2a | Release 1 |
|---|---|---|
| tail current I_T | 200 uA | 200 uA |
| stated swing S | 0.42 V, R_L 2100 ohm | 0.37 V, R_L 1850 ohm |
| J_op | 84.7 uA/um as drawn (85 asked), pair 2.36 um a side in 2 fingers of 1.18 um, L 0.13 um | 70 uA/um, 2.86 um in 2 fingers of 1.43 um |
| tail | 8 fingers of 2.5 um at L 0.3 um (10 uA/um) | 10 fingers of 4.05 um at L 0.3 um (4.94 uA/um) |
| loads | two rppd 0.5 x 1.79 um in series | one rppd 0.5 x 3.37 um |
| bias | swing replica, IREF 50 uA, I_T = 4 IREF | mirror with a series rppd, IREF 100 uA, ratio 2 |

| ectile_bias part | size |
|---|---|
| IREF diode XMD and its copy XMR | 2 fingers of 2 um at L 1 um each |
| reference | XMR through four loads (eight rppd 0.5 x 1.79 um) to VDD, node REF |
| replica | a quarter of the X1: one pair finger of 0.59 um a side (XPON gate at VDD, XPOFF gate at REF), tail XTR 2 x 2.5 um at L 0.3 um, four loads to REP |
| amplifier | XA1 (gate REP) and XA2 (gate REF, drain VBN), 2 x 2 um at L 0.5 um, load eight rppd 0.5 x 4.26 um |
| amplifier tail | XMT 2 x 2 um at L 1 um beside two rppd 0.5 x 3.86 um |
| VBN decoupling | XDC 2 x 2 um |

All decks run with the commands of the `make study` rule (one run folder a deck, the kit's .spiceinit,
one thread). We ran them on 2026-12-20 with `make -j3 build/study/NAME.out` for every name on the STUDY
line. The tap reach measure of `make study` is in doc/template.md. Each deck's printed lines are kept in
study/NAME.txt. The corners are mos_tt with res_typ at 1.2 V and 25 C, and mos_ss with res_wcs at
1.08 V and 125 C.

- Both corners sit in one circuit through subckt wrappers, since a .lib section read inside a subckt
  stays local to it. study/chain.sp is the exception, as study/x1_rate.sp was. It runs the ss circuit,
  then sources study/chain_tt.cir, so that each transient carries one corner.
- A figure a deck cannot measure prints an empty value, and tests/study.test fails on it.
- The Release 1 figures come from copies of its CDL and params in study/release1/, taken from git
  9faf8a1, each with a first line that says so, or from the Release 1 reports quoted as past runs.

Decks retired with this release.

| deck | why | where its figures went |
|---|---|---|
| study/mirror.sp, mirror.cir | the mirror with a series rppd and the plain diode beside it no longer exist | tail.sp and x1_op.sp read the tail on the replica, steered and at balance. The Release 1 ratios are quoted in study/tail.txt |
| study/x1_rate.sp, x1_rate.cir, x1_rate_tt.cir | its chain of three is the first three cells of chain.sp | the 2nd cell of chain.sp sits where benches/x1_tran.sp's cell sits. Its Release 1 figures are kept below as a past run |

study/x1_op.sp now reads the X1 on the replica at tt and ss, steered and at balance. study/stack.sp and
stack.cir are rewritten for the balance budget. study/steering.cir now places the X1 of the CDL rather
than devices sized from the params, so that the loads follow the CDL's two segments.

## Release 1 and Release 2a

Release 2a is the signoff run of 2026-12-20 on extracted cells (`signoff run signoff/ectile.toml`,
build/signoff/ectile/spec). Release 1 is its signoff run on extracted cells quoted in the README at
9faf8a1. A row that names a study report or says schematic comes from that deck instead. Each cell
gives tt / ss.

| figure (bench, row) | Release 1 | Release 2a |
|---|---|---|
| X1 area (lvs, ectile_cmlbuf_1.area_um2) | 102.82 um2, 8.16 x 12.6 um | 54.43 um2, 7.20 x 7.56 um |
| ectile_bias area | 78.62 um2, 6.24 x 12.6 um | 185.07 um2, 24.48 x 7.56 um |
| energy per bit at 10 Gb/s (x1_tran, energy_fj) | 25.2 / 20.4 fJ | 24.07 / 21.83 fJ |
| eye at 10 Gb/s, one stage (x1_tran, x1_rate_10g) | 0.936 / 0.902 | 0.937 / 0.905 |
| eye at 10 Gb/s, 8th cell, extracted (x1_chain, x1_chain_eye_8) | not run | 0.963 / 0.878 |
| eye at 10 Gb/s, 8th cell, schematic with 1 fF a node (study/chain.txt) | 0.959 / 0.828 | 0.968 / 0.903 |
| eye at 10 Gb/s, 8th cell, schematic with 1.5 fF a node (study/chain.txt) | 0.931 / 0.783 | 0.942 / 0.865 |
| tail / I_T, steered (x1_dc, x1_tail) | 1.062 / 0.962 | 1.012 / 1.045 |
| tail / I_T at balance (x1_dc, x1_tail_balance) | 1.010 / 0.912 on the schematic (study/mirror.txt, 2026-12-19) | 0.962 / 0.959 |
| tail / I_T over 30 mismatch samples, steered and at balance, least to greatest | not run | 0.896 to 1.091 / 0.914 to 1.132 |
| X1 between two taps with the bias cell in the span | 5 | 3 |

Where Release 2a costs more.

- Energy per bit at ss rises 7 %, from 20.4 to 21.83 fJ, since the replica sets 1.045 I_T at ss where
  the Release 1 mirror set 0.962. At tt it falls 4.5 %, from 25.2 to 24.07 fJ.
- The bias cell is 2.35 times larger, and three X1 rather than five fit between two taps beside it
  by the kit's deck (doc/template.md); issue 29 reads LU.b as worded, which lets two fit. A row of tap,
  bias, three X1 and tap still takes 362.9 um2 of cells against 411.3 um2 in Release 1 (the areas
  above).

What it buys.

- 47 % less X1 area and a row of 18 tracks rather than 30. The one-stage eye stays where it was.
- The chain keeps more of its eye. On the schematic the 8th cell at ss reads 0.903 against 0.828 with
  1 fF a node and 0.865 against 0.783 with 1.5 fF. On extracted cells Release 2a reads 0.878 at ss,
  short of the row's 0.9, and the Release 1 chain was not run there.
- The tail holds at balance. At ss it carries 0.959 I_T against 0.912 in Release 1 (schematic), and
  in every one of the 30 mismatch samples at each corner both tail rows hold. Mean less or plus 3 sigma
  misses two of the three tail rows (Extracted cells beside the schematic, below).

## Peak-fT density (eq. 4, Fig. 3)

Deck study/ft.sp, report study/ft.txt. X1 pair device at VDS 0.5 V, source and body at 0, fT from the
PSP operating point [fug].

| figure | tt | ss |
|---|---|---|
| J_pT | 296 uA/um | 226 uA/um |
| peak fT | 67.1 GHz | 49.5 GHz |
| fT at J_op (84.7 uA/um) | 49.1 GHz | 41.4 GHz |
| Release 1, J_pT and peak fT | 298 uA/um, 68.0 GHz | 228 uA/um, 50.1 GHz |

- J_op lies at 0.29 J_pT at tt and 0.37 J_pT at ss. J_pT stays an upper bound.

## The tail about its operating point

Deck study/tail.sp (benches study/x1_op.cir and study/tail.cir), report study/tail.txt. The X1 of the CDL
on ectile_bias gives the tail's VDS steered and at balance. Copies of the tail, each gate set by a DC
sweep so that it carries I_T at the cell's steered VDS as the replica sets VBN, give the current at the
balance VDS. Density is I_T per um of tail width.

| the X1 on ectile_bias | tt | ss |
|---|---|---|
| VBN | 0.460 V | 0.493 V |
| tail VDS steered / at balance | 0.349 / 0.278 V | 0.198 / 0.152 V |
| tail VDSAT | 0.169 V | 0.220 V |
| tail current / I_T steered | 1.012 | 1.045 |
| tail current / I_T at balance | 0.962 | 0.959 |

Current at the balance VDS over the current at the steered VDS, for tail copies at the cell's VDS.

| L | 5 uA/um tt | 10 uA/um tt | 20 uA/um tt | 5 uA/um ss | 10 uA/um ss | 20 uA/um ss |
|---|---|---|---|---|---|---|
| 0.13 um | 0.911 | 0.929 | 0.942 | 0.915 | 0.919 | 0.913 |
| 0.2 um | 0.923 | 0.938 | 0.948 | 0.922 | 0.919 | 0.903 |
| 0.3 um (X1) | 0.938 | 0.950 | 0.957 | 0.931 | 0.919 | 0.890 |

- At ss the tail runs just below saturation steered (0.198 V against VDSAT 0.220 V) and further below
  at balance. The X1's copy keeps 0.919 of its steered current there, and the cell itself 0.917.
- On the built bias the cell reads 0.959 of I_T at balance at ss, because the replica sets 1.045 I_T
  steered (below, X1 on the replica).
- At ss width is the lever at the X1's length. Half the density gains 0.012 and twice the density loses
  0.029. At 10 uA/um length makes no difference at ss. At 5 uA/um a longer tail keeps more and at
  20 uA/um a shorter one, since below saturation the overdrive at a given density decides.
- At tt the tail stays saturated at both VDS, the output conductance sets the ratio, and longer and
  denser tails keep more.
- Release 1 (study/mirror.txt of 2026-12-19, now retired) read 0.962 steered and 0.912 at balance at
  ss, with the tail at 0.257 and 0.208 V against VDSAT 0.181 V.

## Stack budget at balance (F1)

Deck study/stack.sp (bench study/stack.cir), report study/stack.txt. The budget of Release 1 added the
tail's VDSAT. A tail below saturation has no VDSAT to spend, so we put in its place the VDS the tail
needs at balance to stay inside its row.

The VDS the tail needs is the drain voltage at which the tail, its gate where the replica puts it from
the steered state, carries 0.85 I_T, the least ratio the row x1_tail allows. In the deck a tail copy
carries I_T with its drain at the ON device's source (its gate found by KCL), and a second device on
that gate sinks 0.85 I_T, so its drain settles at that VDS for every J of the sweep.

| at J_op 84.7 uA/um | tt | ss |
|---|---|---|
| VGS of the ON device, body effect included | 0.851 V | 0.875 V |
| tail VDS steered (VDD - VGS) | 0.349 V | 0.205 V |
| tail VDS at balance (one side at VDD - S/2 carrying 0.425 I_T) | 0.291 V | 0.167 V |
| tail gate set from the steered state / its VDSAT | 0.459 / 0.169 V | 0.486 / 0.217 V |
| VDS the tail needs at balance, exact replica | 0.167 V | 0.127 V |
| VDS the tail needs at balance, on the VBN of ectile_bias as built | 0.158 V | 0.115 V |

The budget is VGS(J) + the VDS the tail needs + 5 mV VSS drop (doc/template.md) + 50 mV <= VDD. The
balance form puts S/2 plus the balance side's VGS in place of VGS(J). J_op_max is the greatest J of the
sweep (10 to 400 uA/um in 0.5 uA/um steps) that keeps the budget, 0 where none does and 400 where the
whole sweep does.

| tail density | J_op_max ss | margin at J_op ss | balance form ss | margin ss | J_op_max tt | balance form tt |
|---|---|---|---|---|---|---|
| 5 uA/um | 110 uA/um | +31.8 mV | 75.5 uA/um | -5.9 mV | 242.5 | 400 (all) |
| 10 uA/um (X1) | 102 uA/um | +22.2 mV | 64.5 uA/um | -15.5 mV | 231 | 399 |
| 20 uA/um | 91.5 uA/um | +8.1 mV | 48.5 uA/um | -29.7 mV | 214.5 | 385.5 |

- J_op_max at ss is 102 uA/um, and J_op 84.7 uA/um keeps 22.2 mV of the budget.
- At balance the pair's source sits 38 mV below the steered one. There the tail's 0.167 V clears the
  0.127 V it needs by 40 mV, 15.5 mV short of the 55 mV the budget asks. The balance form is met at ss
  up to 64.5 uA/um, and a tail twice as wide would raise that to 75.5 uA/um.
- So the X1 holds the row at balance with the 5 mV VSS drop and 40 of the 50 mV margin. The built cell
  reads 0.959 at balance at ss, helped by the replica's 1.045 I_T steered.
- Release 1 had J_op_max 75.5 uA/um at ss with 12.6 mV at its J_op of 70 uA/um, on the VDSAT form.

## Swing window (eqs. 5 and 6)

Deck study/steering.sp (bench study/steering.cir), report study/steering.txt. The X1 of the CDL on
ectile_bias, inputs about VDD - S/2, differential input swept 0 to 0.6 V. The share is read from the two
load drops.

| figure | ss | tt |
|---|---|---|
| V_EFF at balance | 0.238 V | 0.227 V |
| sqrt(2) V_EFF (eq. 5) / 2 V_EFF (eq. 6) | 0.337 / 0.476 V | 0.322 / 0.455 V |
| input that steers 95 % | 0.385 V | 0.330 V |
| ON device [vth] at input S | 0.486 V | 0.492 V |
| window | 0.385 to 0.436 V | 0.330 to 0.442 V |
| share at S = 0.42 V | 96.7 % | 98.9 % |
| Release 1 window and share at its S (0.37 V) | 0.342 to 0.440 V, 96.6 % | 0.313 to 0.443 V, 98.1 % |

- S = 0.42 V lies inside the window at both corners, at ss 35 mV above the knee and 16 mV below the
  upper end.
- The higher density raised V_EFF from 0.203 to 0.238 V at ss and the knee by 43 mV, while the
  threshold stayed. The window at ss is 51 mV wide against 98 mV in Release 1.
- The 95 % input lies between eqs. 5 and 6 at both corners, as the anchor expects of a pair in the
  transition region ("A 2.5-V 45-Gb/s Decision Circuit Using SiGe BiCMOS Logic", Section II).

| S | share at ss | S / J at 84.7 uA/um |
|---|---|---|
| 0.35 V | 92.9 % | 4.1 ps |
| 0.40 V | 95.8 % | 4.7 ps |
| 0.45 V | 97.8 % | 5.3 ps |
| 0.50 V | 99.0 % | 5.9 ps |
| 0.55 V | 99.6 % | 6.5 ps |

S / J is the stage time constant in ps per fF of node capacitance per um of pair width.

## Eq. 2 inputs

Deck study/caps.sp (bench study/steering.cir), report study/caps.txt. Capacitances of the ON device
fully steered at J_op, per um of width, from the PSP operating point. A_V = gm R_L with gm at balance.

| figure | tt | ss |
|---|---|---|
| C_GS | 1.00 fF/um | 0.97 fF/um |
| C_GD | 0.56 fF/um | 0.54 fF/um |
| C_DB | 0.18 fF/um | 0.21 fF/um |
| gm at balance | 0.75 mS | 0.65 mS |
| R_L | 2098 ohm | 2295 ohm |
| A_V | 1.57 | 1.49 |
| R_G (eq. 3, rsh_rsil) | 25.6 ohm | 27.1 ohm |
| tau, output term | 3.7 ps | 3.7 ps |
| tau, input term | 12.2 ps | 11.6 ps |
| tau of eq. 2 | 15.9 ps | 15.4 ps |
| Release 1 tau of eq. 2 | 16.7 ps | 15.7 ps |

- k = 1 and C_INT = 0. Wiring, the loads' own capacitance and fan-out are not in this tau.
- S / I_T rose from 1.85 to 2.10 ps per fF while the pair per side fell from 2.86 to 2.36 um.

## Eq. 3 inputs

Deck study/gate_res.sp, report study/gate_res.txt. X1 pair fingers, 2 of 1.18 um at L 0.13 um. The
sources of RSHG, rsh_rsil and R_CONT are those of Release 1 (sg13g2_moslv_parm.lib line 314,
cornerRES.lib, ihp-sg13g2-extract.tech line 91).

| figure | tt | ss |
|---|---|---|
| eq. 3 poly term, RSHG / rsh_rsil | 4.5 / 10.6 ohm | 4.5 / 12.1 ohm |
| eq. 3 contact term, one pc a finger | 7.5 ohm | 7.5 ohm |
| RF model [rg] (rfmode=1) | 84 ohm | 84 ohm |
| Re(Zin) at 1 GHz, gate off / at I_T | 159 / 110 ohm | 167 / 115 ohm |

- rsh_rsil still steers sizing. With a pc on every finger (Release 2b) the contact term falls to
  7.5 ohm, below the poly term; Release 2a's one pc a side gave 15 ohm.

## Eq. 3 in two parts

Magic's extract section has no sheet for gate poly, so we hold eq. 3 against two references at each
drive's pair as the family generator draws it, one pc a finger strapped in Metal1 to a via1 under the
pin. study/eq3.tcl makes every comparison and fails on a miss or on a missing or garbled input (deck
study/eq3.sp, report study/eq3.txt; Magic script study/eq3_extract.tcl; tests tests/eq3.test). The
figures are of build/study/eq3_check.txt, run 2026-12-20 (`make build/study/eq3_check.txt`) on the
cells of issue 18's family; Release 2b's run took 2.2 s on one core for the deck, the four extractions
and the check.

- Contacts: Magic's pc resistors in parallel (extresist network of A and of A_N) against eq. 3's contact
  term R_CONT / (N_CONT N_F), R_CONT 15 ohm. Tolerance 2 %.
- Gate net: Magic's resistance from the pin to all gates tied together, against the contact and metal
  term. The term holds the pin's Metal2 from its label's lower left corner, the input via1 (9 ohm a cut), the Metal1
  strap as a ladder with a pc rung at each finger, and the contacts, at the extract section's nominal
  values. Tolerance 2 %.
- Poly: eq. 3's poly term at rsh_rsil against the RF model's distributed poly part, at tt and ss.
  Tolerance 2 %. The deck reads sg13_lv_nmos rfmode=1 [rg] at one, two and four times the finger
  width, and from rg = a + b W_F + c / W_F it takes b W_F. The kit's subcircuit sets ngcon=2, so the
  model contacts each finger at both ends; a gate contacted at one end, as drawn, has ngcon squared
  (4) times that part. We take it to rsh_rsil by rsh_rsil / RSHG.

Contact and metal part, A (A_N reads the same at every drive), ohm.

| drive | fingers | eq. 3 contacts | Magic contacts | pin M2 + via1 + strap | term | Magic, pin to gates | ratio |
|---|---|---|---|---|---|---|---|
| X1 | 2 x 1.18 um | 7.50 | 7.57 | 0.06 + 9.00 + 0.17 | 16.73 | 16.73 | 1.000 |
| X2 | 7 x 0.68 um | 2.14 | 2.15 | 0.06 + 9.00 + 0.61 | 11.82 | 11.82 | 1.000 |
| X4 | 17 x 0.56 um | 0.88 | 0.88 | 0.06 + 9.00 + 1.15 | 11.10 | 11.10 | 1.000 |
| X8 | 23 x 0.82 um | 0.65 | 0.65 | 0.06 + 9.00 + 1.88 | 11.60 | 11.60 | 1.000 |

- The pin's Metal2 run starts at the label's lower left corner, where Magic's extresist drives the
  net. Release 2b took the stripe's far end, the same point while the input vias sat at the stripe's
  top (0.35 to 0.48 ohm of Metal2 on those cells); issue 18 moved the two apart and the term with it.

Poly part, ohm. eq. 3 at rsh_rsil and at RSHG; the model's part at one end (4 b W_F); the model's whole
[rg] with its fixed part (rgo 40 ohm a device and the poly from contact to channel) and its area part
(rint). The model's figures are the same at tt and ss.

| drive | eq. 3, rsh_rsil tt / ss | eq. 3, RSHG | model, one end | ratio tt / ss | model [rg] | fixed / area |
|---|---|---|---|---|---|---|
| X1 | 10.59 / 12.07 | 4.54 | 4.54 | 1.000 / 1.000 | 84.2 | 40.6 / 42.5 |
| X2 | 1.74 / 1.99 | 0.75 | 0.75 | 1.000 / 1.000 | 61.4 | 40.2 / 21.0 |
| X4 | 0.59 / 0.67 | 0.25 | 0.25 | 1.000 / 1.000 | 50.7 | 40.1 / 10.5 |
| X8 | 0.64 / 0.73 | 0.27 | 0.27 | 1.000 / 1.000 | 45.4 | 40.1 / 5.3 |

- rsh_rsil steers sizing (7.0 ohm/sq at res_typ, sizing/drives.tcl gate_sheet_ohm; the check holds the
  two equal). It is the kit's sheet of silicided gate poly (the rsil resistor), with corners. RSHG
  (3.0) is one parameter of the RF model's fit, made with ngcon=2 beside rgo and rint, which carry at
  least 97.9 % of its [rg]; it is not a sheet to scale fingers by. The higher sheet keeps eq. 3's poly
  term above the model's, 2.33 times at tt.
- The choice of sheet moves R_G, not the fingers. finger_choice with the sheet at 3.0, 6.02, 7.0, 7.98
  and 30 ohm/sq picks the same fingers at every drive (a tclsh run of ::ectile::buffer::plan with the
  sheet replaced, 2026-12-20), since every drive stops at its width budget.
- The input via1 leads the gate net at every drive: 9 of 17.0 ohm at X1, of 12.1 ohm at X2 and of
  11.8 ohm at X8, where eq. 3's contact term is 0.68 ohm. Eq. 3 as sizing uses it (R_G 1.38 ohm at
  X8) leaves out the via, the strap and the pin. A second via1 cut would take 4.5 ohm off every drive.
- The RF model gives 45 to 84 ohm, most of it rgo, which does not scale with the fingers. Eq. 3 with
  Magic's gate net gives 12.5 ohm at X8 and 27.6 ohm at X1.
- Neither part holds the neck, the gate poly 0.13 um wide from the channel up to each pc: 0.875 um at
  X1 and X2, 1.065 um at X4, 1.465 um at X8, where the RF model takes 0.1 um (xgw). At rsh_rsil, fingers
  in parallel, it adds 23.6 ohm at X1, 6.7 at X2, 3.4 at X4 and 3.6 at X8 (printed by the check, not
  compared): more than eq. 3's whole R_G at every drive.

## X1 on the replica

Decks study/x1_op.sp (bench study/x1_op.cir) and study/x1_chain_op.sp, reports study/x1_op.txt and
study/x1_chain_op.txt.

| figure | tt | ss |
|---|---|---|
| cell ON drain / replica drain REP | 0.780 / 0.783 V | 0.616 / 0.621 V |
| cell tail VDS steered / replica tail node RT | 0.349 / 0.334 V | 0.198 / 0.181 V |
| replica current / its share of I_T | 1.002 | 1.018 |
| cell tail current / I_T, steered | 1.012 | 1.045 |
| IREF's copy XMR / IREF | 1.052 | 1.007 |
| IREF headroom under VDD | 0.68 V | 0.50 V |
| steered share, swing | 98.9 %, 0.416 V | 96.7 %, 0.448 V |
| settled chain of seven | | 98.3 %, 0.458 V |

- The replica's drain sits within 4.6 mV of the cell's ON drain (F2 asks for them side by side), but
  its tail node sits 17 mV below the cell's steered tail VDS at ss. The replica's tail copy runs deeper
  below saturation than the cell's, so VBN comes out high and the cell carries 1.045 I_T at ss.
- The swing at ss is 1.07 to 1.09 times S, since the reference and the load share the sheet and the
  tail current rises.

## Replica loop (F4)

Deck study/bias_loop.sp (benches study/bias_loop.cir and study/bias_copy.cir), report
study/bias_loop.txt.

The loop cannot be opened inside the cell of the CDL, so the deck uses a study copy. We took the copy,
not a hierarchical CDL: study/bias_copy.cir holds ectile_bias in two parts, the replica core and the
amplifier, joined in ectile_bias_open with XA1's gate on a port of its own (REPG). Its sizes come from
sizing/x1_params.spi and study/bias_params.spi. tests/study.test flattens it and holds it to
cdl/ectile_bias.cdl device by device, nets and sizes, with XA1's gate the one difference allowed. The
counts of rppd segments are written out in the copy, so a change of count fails that test until the
copy is edited. The same split would serve as a hierarchical CDL, and then the copy goes.

The loop is opened at XA1's gate. REP reaches it through 1 kH and the AC source drives it through 1 F.
A second amplifier of the copy, with its gate on REP and fed by copies of IREF and REF, keeps on REP the
load that XA1's gate puts there. T = -v(REP) / v(REPG).

| load on VBN | figure | tt | ss |
|---|---|---|---|
| one X1 | DC loop gain | 19.7 dB | 11.4 dB |
| one X1 | unity-gain frequency | 759 MHz | 267 MHz |
| one X1 | phase margin | 52.6 degrees | 88.3 degrees |
| one X1 | closed cell, VBN impedance peak / DC | 1.58 at 891 MHz | no peak |
| eight X1 | DC loop gain | 19.7 dB | 11.4 dB |
| eight X1 | unity-gain frequency | 203 MHz | 58 MHz |
| eight X1 | phase margin | 83.4 degrees | 102.2 degrees |
| eight X1 | closed cell, VBN impedance peak / DC | no peak | no peak |
| X2, X4 and X8 of ectile_array_2_4_8 (14 X1 tails) | DC loop gain | 19.7 dB | 11.4 dB |
| the same | unity-gain frequency | 126 MHz | 35 MHz |
| the same | phase margin | 88.1 degrees | 103.5 degrees |
| the same | closed cell, VBN impedance peak / DC | no peak | no peak |

- The margin is least at the least load and at tt, 52.6 degrees. Rail capacitance makes VBN the
  dominant pole, so VBN decoupling in the tap and fill cells (F4) raises the margin, and the bench with
  one X1 is the worst case.
- The closed cell of the CDL agrees without any break. Its VBN impedance peaks at 1.58 times its DC
  value near the unity-gain frequency at tt with one X1, and nowhere else.
- XA1's gate load on REP matters. The same break without the second amplifier (a copy of this deck run
  once on 2026-12-20, not kept) read 71.7 degrees at the least load at tt.
- The DC loop gain is 9.6 at tt and 3.7 at ss, so at ss the loop leaves about a fifth of any error it
  corrects, beside the replica's offset above.
- Eight X1 load VBN more than the three X1 of the densest row a bias cell serves (ectile_array_3 and the
  routed block). The margin at tt is 52.6 degrees with one X1 and 83.4 with eight; three X1 were not run.
- The row with an X8 (Release 2b) puts the tails of 14 X1 on one bias cell's VBN, from the schematic
  with no VBN wiring. Its margin is 88.1 degrees at tt and 103.5 at ss, so one X1 stays the least.
  An IREF step of 10 % with an X8, its driver and its eight X1 loads on one bias cell settles without
  overshoot, 90 % in 19 ns against 5.7 ns with an X2 (exploratory runs on extracted cells at ss,
  2026-12-20, not kept).

## The chain (F3)

Deck study/chain.sp (benches study/chain.cir, study/chain_tt.cir and the copies in study/release1/),
report study/chain.txt. A chain of eight X1 and a ninth as the eighth's load on one bias cell, driven by
an ideal source at the stated swing, PRBS7 at 10 Gb/s. The eye of a cell is the least |Y - Y_N| of the
second pattern with the sign of its bit, at the best of 49 sampling phases 2 ps apart, over the DC
swing before the pattern. The schematic has no wiring of its own, so every output node carries cw. We
ran 1 and 1.5 fF, the bracket in which the Release 1 study matched its extracted one-stage eye.

| release | cw | ss 2nd | ss 4th | ss 8th | tt 2nd | tt 4th | tt 8th | energy ss / tt |
|---|---|---|---|---|---|---|---|---|
| Release 1 | 1 fF | 0.968 | 0.929 | 0.828 | 0.980 | 0.977 | 0.959 | 20.4 / 25.2 fJ |
| Release 2a | 1 fF | 0.968 | 0.943 | 0.903 | 0.973 | 0.971 | 0.968 | 21.9 / 24.1 fJ |
| Release 1 | 1.5 fF | 0.959 | 0.905 | 0.783 | 0.974 | 0.963 | 0.931 | 20.4 / 25.2 fJ |
| Release 2a | 1.5 fF | 0.958 | 0.923 | 0.865 | 0.967 | 0.958 | 0.942 | 21.8 / 24.1 fJ |

| release | ss delay to the 8th cell, 1 / 1.5 fF | DC swing at the 8th cell, ss / tt |
|---|---|---|
| Release 1 | 135 / 142 ps | 0.360 / 0.379 V |
| Release 2a | 126 / 133 ps | 0.459 / 0.414 V |

- Release 2a keeps the 2nd cell's eye and gains 0.01 to 0.02 at the 4th and about 0.08 at the 8th
  cell at ss. It holds 0.9 at the 8th cell at ss with 1 fF and not with 1.5 fF. Release 1 holds it
  with neither.
- Its cell 2 draws 7 % more energy a bit at ss than Release 1's and 4 % less at tt, since the replica
  sets 1.045 I_T at ss.
- On extracted Release 2a cells signoff's x1_chain reads 0.962, 0.932 and 0.878 at ss and 0.972, 0.970
  and 0.963 at tt (signoff run of 2026-12-20). Each lies between the 1 and 1.5 fF rows above. The
  Release 1 chain was not run on extracted cells in the project.
- tests/study.test runs the deck's measure on ideal chains, with dips in both orders, a clean and an
  inverted output, and a pattern past the transient, which must print an empty value.

Past run, Release 1. The retired study/x1_rate.sp (chain of three, eye at a fixed phase of the bit
centre plus a tenth of a bit after the delay, 2026-12-19) read 0.911, 0.895 and 0.878 at ss with 1, 1.5
and 2 fF, and 0.913 at tt with 2 fF. The signoff sim on extracted cells then read 0.902 at ss and 0.936
at tt. The best phase of chain.sp reads about 0.06 higher than that fixed phase at the 2nd cell.

## Available bandwidth f_A

Deck study/fa.sp (bench study/fa.cir), report study/fa.txt. The definition and the bench are those of
Release 1 ("10-40GHz design in SiGe-BiCMOS and Si-CMOS", Section II.B), at the new pair.

| figure | tt | ss |
|---|---|---|
| f_A at J_op (84.7 uA/um), 20 dB | 7.39 GHz | 6.40 GHz |
| R_L for 20 dB / its drop | 27.0 kohm / 2.70 V | 36.6 kohm / 3.66 V |
| gain VDD allows at J_op | 10.4 dB | 6.8 dB |
| rate estimate (Section IV) | 7.4 Gb/s | 6.4 Gb/s |
| Release 1, f_A at its J_op (70 uA/um) | 6.63 GHz | 5.78 GHz |

- The device still reaches 20 dB nowhere, so the 20 dB load returns to an ideal supply above VDD, as in
  Release 1. The estimate is printed, never gated.

## Extracted cells beside the schematic

The signoff run of 2026-12-20 (`signoff run signoff/ectile.toml`, verdict SIGNOFF OPEN, outputs in
build/signoff/ectile/spec) ran the benches of benches/ on the extracted cells. Their extraction adds
capacitance only (signoff pex, 10.39 fF in ectile_cmlbuf_1 and 35.01 fF in ectile_bias, no resistors).
The schematic figures are those of the decks above, study/x1_op.txt for DC and study/chain.txt for the
chain, whose 2nd cell sits where benches/x1_tran.sp's cell sits.

| figure | schematic tt | extracted tt | schematic ss | extracted ss |
|---|---|---|---|---|
| tail / I_T, steered (x1_tail) | 1.012 | 1.012 | 1.045 | 1.045 |
| tail / I_T at balance (x1_tail_balance) | 0.962 | 0.962 | 0.959 | 0.959 |
| steering, one cell (x1_switching) | 98.9 % | 98.94 % | 96.7 % | 96.71 % |
| steering, seventh cell of a chain (x1_chain_switching, and study/x1_chain_op.txt at ss only) | not run | 98.79 % | 98.32 % | 98.32 % |
| energy per bit, 2nd cell at 10 Gb/s, 1 fF / x1_tran | 24.07 fJ | 24.07 fJ | 21.85 fJ | 21.83 fJ |
| delay to the 2nd cell, 1 / 1.5 fF / x1_tran | 26.0 / 27.4 ps | 27.6 ps | 28.2 / 29.8 ps | 30.0 ps |
| eye of the 2nd cell at the best phase, 1 / 1.5 fF / x1_chain | 0.973 / 0.967 | 0.972 | 0.968 / 0.958 | 0.962 |
| eye of the 4th cell | 0.971 / 0.958 | 0.970 | 0.943 / 0.923 | 0.932 |
| eye of the 8th cell (x1_chain_eye_8) | 0.968 / 0.942 | 0.963 | 0.903 / 0.865 | 0.878, missed |
| eye of one stage at the bit centre (x1_rate_10g) | not run | 0.937 | not run | 0.905 |

- DC figures agree within 0.0003, as the extraction adds no resistance.
- The extracted chain's eye lies between the schematic's 1 and 1.5 fF a node at every cell read and at
  both corners, and its delay through two cells lies 0.1 to 0.2 ps past the 1.5 fF figure. For Release
  2a, 1 to 1.5 fF a node brackets the extracted eye along the chain.
- x1_rate_10g samples each bit at its centre, placed by the delay of one edge, where the chain's reader
  takes the best phase. On the cell in the same place at ss they read 0.905 and 0.962. The row
  x1_rate_10g is met by 0.005 at ss, short of the 0.92 that issue 12 asks as a margin (an aim on
  signoff/pending).
- x1_tran also prints the cell's least supply current over its DC value, which dips where the input
  crosses balance, 0.808 at tt and 0.828 at ss (F1). With one bias cell serving three X1 it prints a
  VBN ripple of 5.0 and 4.1 mV peak to peak (F4).
- ectile_bias leaves IREF 0.676 V of headroom at tt and 0.496 V at ss (bias_dc, row bias_headroom, at
  least 0.4 V). Its amplifier's error is 5.39 % (23.8 mV) at tt and 0.56 % (2.6 mV) at ss.

Mismatch, 30 fixed seeds at each corner on extracted cells (x1_dc). The means and sigmas in the notes
are from build/signoff/ectile/spec/values.csv, and mean less or plus 3 sigma of them gives the run's
_3sigma figures again.

| row | tt | ss | limit |
|---|---|---|---|
| swing / stated swing, every sample (x1_swing_mc) | 0.931 to 1.088 | 1.013 to 1.168 | 0.8 to 1.25 |
| steering, every sample (x1_switching_mc) | 98.28 to 99.43 % | 95.30 to 97.71 % | at least 95 % |
| tail / I_T steered, every sample (x1_tail_mc) | 0.946 to 1.091 | 0.992 to 1.132 | 0.85 to 1.15 |
| tail / I_T at balance, every sample (x1_tail_balance_mc) | 0.896 to 1.038 | 0.914 to 1.028 | 0.85 to 1.15 |
| swing, mean less / plus 3 sigma (x1_swing_low_3sigma, x1_swing_high_3sigma) | 0.869 / 1.127 | 0.972 / 1.196 | 0.8 to 1.25 |
| steering of the weaker state, mean less 3 sigma (x1_switching_3sigma) | 97.94 % | 94.80 %, missed | at least 95 % |
| tail steered, mean less / plus 3 sigma (x1_tail_low_3sigma, x1_tail_high_3sigma) | 0.896 / 1.138 | 0.949 / 1.169, missed | 0.85 to 1.15 |
| tail at balance, mean less / plus 3 sigma (x1_tail_balance_3sigma) | 0.849, missed / 1.084 | 0.877 / 1.065 | 0.85 to 1.15 |

- Every sample meets its row at both corners.
- Three 3 sigma rows miss. The larger steered tail ratio at ss has a mean of 1.062 and a sigma of
  0.036, the tail ratio at balance at tt a mean of 0.966 and a sigma of 0.039, and the weaker state's
  steering at ss a mean of 96.16 % and a sigma of 0.45 %. All three are on signoff/pending.
- A sigma from 30 samples has a standard error of about 13 % of itself. On these rows that is 0.014 to
  0.015 of the tail ratios and 0.18 % of steering, the size of the misses (0.019, 0.001 and 0.20 %).
- Release 1 had no mismatch rows.

## Tail ratio over mismatch

Deck study/tail_mc.sp (circuits study/tail_mc.cir and study/tail_mc_parts.cir, statistics
study/tail_mc_stats.cir), report study/tail_mc.txt, run 2026-12-20 through make (43 s on one core).
Three X1 of the CDL on one ectile_bias of the CDL, A high, A low and at balance (issue 18, item 4).

- Samples: the kit's mismatch sections as signoff's rows use them, 30 fixed seeds (setseed 1 to 30
  and mc_source). The draws are not signoff's, since the netlist and its device order differ.
- Parts: on the nominal sections, each device moves by one sigma of each of the kit's mismatch
  terms in turn (delvto and factuo, which scale with 1/sqrt(WL), w and l for the nMOS; nsmm_rsh,
  nsmm_w and nsmm_l for the rppd). A part's sigma is the root sum of squares of its moves. Steered
  is the A high state.
- Candidates scale the width, length and fingers of a group by s, so that W/L stays and the gate
  area is s^2 times. They are alter runs on the nominal circuit, not drawn cells.

Sigma of the tail ratio by part, as built (tt / ss).

| part | gate area | steered | at balance |
|---|---|---|---|
| replica's tail copy XTR | 1.5 um2 | 0.0305 / 0.0174 | 0.0301 / 0.0148 |
| IREF mirror XMD, XMR, XMT | 4 um2 each | 0.0211 / 0.0235 | 0.0208 / 0.0200 |
| X1 tail | 6 um2 | 0.0167 / 0.0111 | 0.0165 / 0.0094 |
| bias rppd (reference, replica loads, amplifier load and tail) | | 0.0111 / 0.0142 | 0.0110 / 0.0121 |
| amplifier XA1, XA2 | 2 um2 each | 0.0107 / 0.0131 | 0.0106 / 0.0111 |
| replica pair XPON, XPOFF | 0.077 um2 each | 0.0094 / 0.0169 | 0.0093 / 0.0144 |
| X1 pair | 0.31 um2 a side | 0.0035 / 0.0059 | 0.0031 / 0.0077 |
| X1 loads | | 0.0003 / 0.0007 | 0.0001 / 0.0002 |
| all | | 0.0446 / 0.0409 | 0.0440 / 0.0353 |

- The bias cell sets most of the sigma. At tt the replica's tail copy leads: it has a quarter of
  the X1 tail's area (replica_share 4), so its delvto sigma is twice the tail's, and the loop
  hands its error to every tail on VBN. At ss the mirror, the replica's tail copy and pair, the
  bias rppd and the amplifier are of one size. The X1's own tail is 0.017 at tt and 0.011 at ss.
- The root sum of the parts agrees with the samples at tt balance, 0.0440 against 0.0436 over the
  30 seeds. At ss the 30 seeds read 0.0325 for the greater steered ratio against 0.0409; a sigma of
  30 samples has a standard error of about 13 %. A run of 200 seeds of a scratch copy (2026-12-20,
  not kept) read 0.0424 at tt balance and 0.0401 at ss for the greater steered ratio.
- Hand check: at equal sensitivity the replica copy's part is sqrt(6 / 1.5) = 2 times the X1
  tail's; the deck reads 1.83 at tt, the replica copy running at a lower VDS than the cell.

Nominal ratio and ratio less or plus 3 sigma of the parts, against gate area at the same W/L (tt / ss).

| candidate | X1 tail / XTR area | steered | steered plus 3 sigma | at balance | balance less 3 sigma |
|---|---|---|---|---|---|
| as built, L 0.3 um | 6 / 1.5 um2 | 1.012 / 1.045 | 1.146 / 1.168 | 0.962 / 0.959 | 0.830 / 0.853 |
| tail and replica copy x 2.25, L 0.45 um | 13.5 / 3.4 um2 | 1.053 / 1.108 | 1.162 / 1.232 | 1.006 / 1.016 | 0.897 / 0.913 |
| tail and replica copy x 4, L 0.6 um | 24 / 6 um2 | 1.076 / 1.144 | 1.173 / 1.270 | 1.032 / 1.046 | 0.936 / 0.941 |
| mirror x 4, L 2 um | 6 / 1.5 um2 | 1.003 / 1.047 | 1.125 / 1.154 | 0.953 / 0.961 | 0.833 / 0.868 |
| amplifier x 4, L 1 um | 6 / 1.5 um2 | 0.972 / 0.958 | 1.097 / 1.067 | 0.922 / 0.884 | 0.798 / 0.789 |

- No area of the tail and its replica copy at the X1's W/L holds both rows. Four times the area
  halves their parts and holds the balance row at tt (0.936), but the longer tail carries more
  current at ss, 1.144 steered, and its sigma at ss does not fall (0.042), as the mirror, the
  replica pair and the rppd stay. The longer tail would also widen every drive.
- The same W/L does not keep the ratio: the tail at L 0.45 and 0.6 um carries 4 to 10 % more at
  ss than at L 0.3 um, so the headroom the X1 was sized on does not carry over.
- Each part of the bias cell moves the nominal ratio too. A larger amplifier at the same W/L lowers
  it by 0.04 at tt and 0.09 at ss. We have not traced why; bias_dc reads the amplifier's error as
  5.4 % at tt and 0.56 % at ss.
- Exploratory runs of 200 seeds on a scratch copy of ectile_bias (2026-12-20, not kept) read, for
  the greater steered ratio at ss and the ratio at balance at tt: a replica of half the X1 (4
  fingers, 100 uA) with the mirror at four times its area, 0.0301 and 0.0333 about 1.039 and 0.943;
  with the amplifier at four times its area as well, 0.0268 and 0.0307 about 0.954 and 0.905. The
  last leaves room for both rows, 0.078 of the 0.30 between the limits, but only with the ratio
  raised by about 0.07 at both corners, which no size of this study does.
- The kit's rppd mismatch draws nsmm_rsh, nsmm_w and nsmm_l about 1, not 0 (gauss(1, 1, 1) in
  resistors_mod_mismatch.lib), so every rppd of a sample sits one sigma off on average. With every
  draw switched off (mm_ok 0 on a scratch copy, 2026-12-20, not kept) the rppd still sit at 1 and
  the steered ratio at tt reads 1.0136 against 1.0124 nominal. The parts above move from 0.

## Summary

- At ss the X1 tail runs just below saturation, 0.198 V steered and 0.152 V at balance against VDSAT
  0.220 V. It needs 0.127 V at balance to carry 0.85 I_T with an exact replica, 0.115 V on the bias as
  built.
- J_op_max at ss is 102 uA/um, and J_op 84.7 uA/um keeps 22.2 mV. At balance the budget holds up to
  64.5 uA/um, and J_op is 15.5 mV short of its 50 mV margin there. The built cell holds 0.959 at balance.
- The swing window at ss is 0.385 to 0.436 V and at tt 0.330 to 0.442 V. S = 0.42 V lies inside both.
- tau of eq. 2 is 15.9 ps at tt and 15.4 ps at ss.
- The replica loop's phase margin is 52.6 and 83.4 degrees at tt and 88.3 and 102.2 degrees at ss, at
  one and eight X1.
- The eye at the 2nd, 4th and 8th cell at ss on the schematic is 0.968, 0.929 and 0.828 for Release 1
  and 0.968, 0.943 and 0.903 for Release 2a with 1 fF, and 0.959, 0.905 and 0.783 against 0.958, 0.923
  and 0.865 with 1.5 fF.
- On extracted cells (signoff run of 2026-12-20) the Release 2a chain reads 0.962, 0.932 and 0.878 at
  ss, inside the schematic's 1 to 1.5 fF bracket, and misses 0.9 at the 8th cell. The one-stage eye is
  0.937 at tt and 0.905 at ss, against 0.936 and 0.902 in Release 1.
- Against Release 1, Release 2a spends 7 % more energy per bit at ss (21.83 against 20.4 fJ) and 4.5 %
  less at tt. It takes 47 % less X1 area, keeps more of the chain's eye on the schematic, and holds the
  tail at balance, 0.959 I_T at ss against 0.912 (Release 1 on the schematic), and in all 30 mismatch
  samples at each corner.
- Three mismatch rows of mean less or plus 3 sigma miss, with every sample inside its row. The
  bias cell sets most of the tail ratio's sigma (Tail ratio over mismatch): the replica's tail copy
  0.030 at tt, and at ss the mirror, the replica and the amplifier alike; the X1 tail 0.017 and
  0.011. No area of the tail and its replica copy at the same W/L holds both tail rows.
