# Device study of Release 1b

We size the unit CML buffer X1 (ectile_cmlbuf_1) on sg13_lv_nmos with rppd loads, fed by the bias cell
ectile_bias. The sizing is sizing/x1.tcl, exported as .param lines in sizing/x1_params.spi by
sizing/spice_params.tcl. Every study deck includes that file and takes every X1 size from it or from the
CDL files. Every deck that biases a tail takes its gate from ectile_bias of cdl/ectile_bias.cdl, so the
study studies the mirror we build.

| X1 figure | value |
|---|---|
| tail current I_T | 200 uA |
| stated swing S | 0.37 V, R_L = S / I_T = 1850 ohm |
| J_op | 70 uA/um, pair 2.86 um a side in 2 fingers of 1.43 um (69.9 uA/um as drawn), L 0.13 um |
| tail | 10 fingers of 4.05 um, L 0.3 um (W/L 135, 4.94 uA/um) |
| bias cell | device 5 fingers of 4.05 um, L 0.3 um, IREF 100 uA, mirror ratio 2 |
| bias resistors | series and filter rppd, each 0.5 x 1.5 um (about 0.9 kohm) |
| loads | rppd 0.5 um wide, 3.37 um long |

All decks run with the commands of the `make study` rule (one run folder a deck, the kit's .spiceinit,
one thread), through `make -j4 study` on 2026-12-19 for this sizing. Each deck's printed lines are kept
in study/NAME.txt, and `make study` writes them to build/study/NAME.out. The corners are mos_tt with
res_typ at 1.2 V and 25 C, and mos_ss with res_wcs at 1.08 V and 125 C.

- Both corners sit in one circuit. A .lib section read inside a subckt stays local to it, so each
  deck wraps its bench (study/NAME.cir) in a subckt per corner, and the control section reads each
  corner at its own temperature. study/x1_rate.sp is the exception. It runs the ss circuit, then
  sources study/x1_rate_tt.cir, so that each transient carries one chain only.
- A figure a deck cannot measure prints an empty value, and tests/study.test fails on it.
- Two earlier sizings are quoted as past runs. The first X1 of this release (S 0.35 V, tail 10 x 4.2 um,
  plain diode bias, rppd 0.5 x 3.17 um) ran on 2026-12-19 in the earlier form of each deck. The sizing
  before it (J 45 uA/um, pair 2 x 2.23 um, tail 6 x 3.5 um at L 0.5 um) is quoted the same way. Their
  figures are kept in the prose of each study/NAME.txt. No deck runs them any more.

## Peak-fT density (eq. 4, Fig. 3)

Deck study/ft.sp, report study/ft.txt. X1 pair device at VDS 0.5 V, source and body at 0, fT from the
PSP operating point [fug] (gm over the gate capacitance with its overlap charge). An AC run of the
current gain at each peak agrees within 0.1 GHz.

| figure | tt | ss |
|---|---|---|
| J_pT | 298 uA/um | 228 uA/um |
| peak fT | 68.0 GHz | 50.1 GHz |
| fT at J_op (70 uA/um) | 45.5 GHz | 39.1 GHz |

- J_pT at tt falls in the 0.3 to 0.4 mA/um the anchor reports across nodes ("A 2.5-V 45-Gb/s Decision
  Circuit Using SiGe BiCMOS Logic", Section II, Fig. 3).
- We do not size from eq. 4. J_pT is an upper bound. The stack budget below caps J at ss near a third
  of J_pT.
- The pair did not change with the final sizing, and neither did these figures.

## Stack budget at ss

Deck study/stack.sp, report study/stack.txt. ON device with its gate at VDD, drain at VDD - S, body at 0
and its source lifted by the current. Tail VDSAT ([vdss]) at I_T over the tail width. The budget adds
the 5 mV VSS drop of doc/template.md ("VSS drop budget") and a 50 mV margin.

| figure | ss | tt |
|---|---|---|
| VGS of the ON device at J_op (70 uA/um) | 0.834 V | 0.815 V |
| VGS at 50 uA/um | 0.784 V | 0.772 V |
| tail VDSAT at 4.94 uA/um, L 0.3 um | 0.179 V | 0.143 V |
| J_op_max | 75.5 uA/um | 199 uA/um |
| margin at J_op | 12.6 mV | 187 mV |

- J_op 70 uA/um keeps 12.6 mV of the budget at ss. The past run at S 0.35 V with 4.2 um tail fingers
  kept 15.3 mV (J_op_max 76.7 uA/um).
- The narrower tail finger costs 1.1 mV of VDSAT, and the lower drain of S 0.37 V costs 1.5 mV of VGS.
- The tail density is the lever. The sizing before (9.52 uA/um, VDSAT 0.235 V at ss) capped J_op_max at
  57.2 uA/um.

## Swing window (eqs. 5 and 6)

Deck study/steering.sp, report study/steering.txt. X1 pair on its tail, mirrored from ectile_bias, with
the rppd loads, inputs about VDD - S/2, differential input swept 0 to 0.6 V. The share is read from the
two load drops.

| figure | ss | tt |
|---|---|---|
| V_EFF at balance (VGS - [vth], I_T / 2 a side) | 0.203 V | 0.209 V |
| sqrt(2) V_EFF (eq. 5) | 0.288 V | 0.295 V |
| 2 V_EFF (eq. 6) | 0.407 V | 0.417 V |
| input that steers 95 % | 0.342 V | 0.313 V |
| ON device [vth] at input S, body effect included | 0.490 V | 0.493 V |
| window | 0.342 to 0.440 V | 0.313 to 0.443 V |
| share at S = 0.37 V | 96.6 % | 98.1 % |

- The 95 % input lies between eqs. 5 and 6 at both corners, as the anchor expects of a pair biased in
  the transition region (Section II).
- S = 0.37 V lies inside the ss window, 28 mV above its lower end and 70 mV below its upper end.
- The knee at ss moved from 0.333 V (past run, S 0.35 V, plain diode) to 0.342 V. The built mirror
  carries more tail current at ss, which raises V_EFF.

Speed at J_op. The stage time constant is S c / J, printed as S / J in ps per fF of node capacitance per
um of pair width (study/steering.txt).

| S | share at ss | S / J at 70 uA/um |
|---|---|---|
| 0.25 V | 87.2 % | 3.6 ps |
| 0.30 V | 91.9 % | 4.3 ps |
| 0.35 V | 95.5 % | 5.0 ps |
| 0.37 V | 96.6 % | 5.3 ps |
| 0.40 V | 97.8 % | 5.7 ps |
| 0.45 V | 99.1 % | 6.4 ps |

## Eq. 2 inputs

Deck study/caps.sp (bench study/steering.cir), report study/caps.txt. Capacitances of the ON device fully
steered at J_op, per um of width, from the PSP operating point. C_GS = [cgs] + [cgsol], C_GD = [cgd] +
[cgdol], C_DB = [cjd] + [cbd]. A_V = gm R_L with gm at balance.

| figure | tt | ss |
|---|---|---|
| C_GS | 0.98 fF/um | 0.94 fF/um |
| C_GD | 0.55 fF/um | 0.53 fF/um |
| C_DB | 0.18 fF/um | 0.20 fF/um |
| gm at balance | 0.83 mS | 0.68 mS |
| R_L | 1851 ohm | 2048 ohm |
| A_V | 1.54 | 1.40 |
| R_G (eq. 3, rsh_rsil) | 28 ohm | 30 ohm |
| tau, output term | 3.9 ps | 3.9 ps |
| tau, input term | 12.8 ps | 11.8 ps |
| tau of eq. 2 | 16.7 ps | 15.7 ps |

- k = 1 and C_INT = 0. Wiring, the loads' own capacitance and fan-out are not in this tau. The
  datasheet's eq. 2 estimate adds them from extraction.
- The overlap charge makes C_GD over half of C_GS, so the Miller term dominates even at A_V near 1.4.
- The past run at S 0.35 V read 15.2 ps at tt and 14.4 ps at ss. The longer load raises R_L and A_V.

## Eq. 3 inputs and the sheet that steers sizing

Deck study/gate_res.sp, report study/gate_res.txt. X1 pair fingers (2 of 1.43 um, L 0.13 um).

| input | value | source |
|---|---|---|
| RSHG of the RF model | 3.0 ohm/sq | sg13g2_moslv_parm.lib line 314, `rshg = 'rfmode * 3.0'` |
| rsh_rsil | 7.0 ohm/sq (res_typ), 7.98 (res_wcs) | cornerRES.lib |
| R_CONT | 15 ohm a pc | ihp-sg13g2-extract.tech line 91, `contact pc 15000` (mohm), included by ihp-sg13g2.tech line 690 |
| contacts | one pc per gate bar side, joining both fingers | layout/cells/ectile_cmlbuf_1.tcl |

| figure | tt | ss |
|---|---|---|
| eq. 3 poly term, RSHG | 5.5 ohm | 5.5 ohm |
| eq. 3 poly term, rsh_rsil | 12.8 ohm | 14.6 ohm |
| eq. 3 contact term | 15 ohm | 15 ohm |
| RF model [rg] (rfmode=1) | 77.0 ohm | 77.0 ohm |
| Re(Zin) at 1 GHz, gate off | 138 ohm | 145 ohm |
| Re(Zin) at 1 GHz, at I_T | 100 ohm | 104 ohm |

- The RF model's gate resistance has no corner and no temperature term. It takes the gate as contacted
  at both ends (the kit's subckt passes ngcon=2), and its card sets a fixed rgo = 'rfmode * 40.0' on the
  same line as RSHG. We did not split its 77 ohm into those parts.
- rsh_rsil steers sizing. It is the larger sheet, it has corners, and eq. 3 with one-sided contacts is
  how our cells are drawn. RSHG would under-state the poly term by 2.3 times.
- The contact term leads the eq. 3 sum at these narrow fingers.
- Re(Zin) lies above both eq. 3 sums, and we print it beside them rather than fit it. Its check at
  0.2 GHz (within 0.2 ohm) was made on the earlier 2.23 um fingers and not repeated.

## Bias cell and its series resistor

Deck study/mirror.sp (bench study/mirror.cir), report study/mirror.txt. The X1 cell of the CDL fed by
ectile_bias as built, beside the same bias device with its drains on its gate node (the plain diode of
the past run). The figure is tail current over 2 x IREF. Steered has the input fully steered by S, and
balance has both inputs at VDD - S/2, where the tail's drain sits lowest. The row x1_tail holds the
figure within 0.85 to 1.15 (signoff/ectile.limits.toml).

| bias | input | tt | ss | tail VDS at ss | bias device VDS at ss |
|---|---|---|---|---|---|
| ectile_bias, series rppd | steered | 1.062 | 0.962 | 0.257 V | 0.299 V |
| ectile_bias, series rppd | balance | 1.010 | 0.912 | 0.208 V | 0.299 V |
| plain diode | steered | 0.995 | 0.900 | 0.268 V | 0.391 V |
| plain diode | balance | 0.944 | 0.852 | 0.216 V | 0.391 V |

The VDS-matching argument. At L 0.3 um the device's output conductance is high, so the tail copies the
bias current only as well as its VDS matches the bias device's. A plain diode holds its drain at its
VGS, near 0.39 V, while the tail's drain sits at the pair's source node, 0.27 V at ss with the input
steered. In ectile_bias the drains hang from the gate node through the series rppd, which drops IREF R,
0.090 V at tt and 0.098 V at ss. The bias device's drain then sits at 0.30 V at ss, near the tail's.
The filter rppd carries no DC current, so VBN equals the gate node.

- At ss the series resistor lifts the steered ratio from 0.900 to 0.962 and the balance ratio from
  0.852 (0.002 above the bound) to 0.912.
- The cost is at tt. There the tail's drain (0.38 V steered) sits above the bias device's (0.31 V), so
  the tail carries 1.062, 0.088 inside the 1.15 bound.
- The signoff sim on extracted cells (`signoff sim signoff/ectile.toml x1_dc`, this session, not run
  here) reads tail ratios of 1.062 at tt and 0.962 at ss, the steered figures of the built rows above.

Tail length, past run. The earlier form of this deck (plain diode, tail 10 x 4.2 um, 2026-12-19) swept
the tail and diode length at the sizing's W/L of 140. The tail's VDSAT at ss stayed at 0.178 to 0.181 V
from L 0.3 to 1.2 um, so a longer tail buys no stack headroom and costs area in proportion to L squared.
That run read 0.999 at tt and 0.904 at ss at L 0.3 um, 1.044 and 0.962 at 0.6 um, and 1.064 and 0.995
at 1.2 um. We keep L 0.3 um. The series resistor gives at ss what a 0.6 um tail would have, without the
area. No deck sweeps the length with the series resistor, since its size lives in the CDL only.

## X1 at ss and the chain

study/x1_op.sp and study/x1_chain_op.sp, reports study/x1_op.txt and study/x1_chain_op.txt. Both take
the bias from ectile_bias. The chain takes its cells from cdl/ectile_cmlbuf_1.cdl.

| figure | value |
|---|---|
| tail VDS / VDSAT | 0.257 V / 0.181 V, headroom 76 mV |
| bias device VDS | 0.299 V |
| tail current | 192.4 uA, 0.962 of its mirror value |
| steering, one cell | 96.6 %, swing 0.367 V |
| settled chain of seven | 96.1 %, swing 0.360 V |

- The settled chain holds 95 % on the schematic. Its swing of 0.360 V lies 18 mV above the 0.342 V knee
  of the ss window, so each stage hands the next a swing it still steers fully.
- The past run at S 0.35 V with the plain diode settled at 91.6 % with 0.287 V. There one cell's
  swing at ss (0.322 V) sat below that run's 0.333 V knee, and the chain lost steering at each stage.
- The signoff sim on extracted cells (`signoff sim signoff/ectile.toml x1_dc`, this session, not run
  here) reads at ss a swing ratio of 0.992, steering 96.57 % and a tail ratio of 0.962. These match the
  one-cell figures above (0.367 V is 0.992 of S).
- The chain runs on the schematic only. The chain row on extracted cells stays on signoff/pending.

## Rate at 10 Gb/s

Deck study/x1_rate.sp (chain study/x1_rate.cir, tt circuit study/x1_rate_tt.cir), report
study/x1_rate.txt. The bench chain of benches/x1_tran.sp on the schematic, PRBS7 at 10 Gb/s, with cw of
wiring on each output node, biased by ectile_bias. The eye ratio is the least |Y - Y_N| at the bit
centres over the DC swing.

| corner | cw | eye ratio | DC swing | delay | energy |
|---|---|---|---|---|---|
| ss | 1 fF | 0.911 | 0.363 V | 30.6 ps | 20.4 fJ/bit |
| ss | 1.5 fF | 0.895 | 0.363 V | 32.0 ps | 20.4 fJ/bit |
| ss | 2 fF | 0.878 | 0.363 V | 33.5 ps | 20.4 fJ/bit |
| tt | 2 fF | 0.913 | 0.378 V | 30.7 ps | 25.1 fJ/bit |

- The signoff sim on extracted cells (`signoff sim signoff/ectile.toml x1_tran`, this session, not run
  here) reads 0.902 at ss and 0.936 at tt, with 25.2 fJ/bit at tt and 20.4 at ss. At ss that lies
  between our runs at 1 and 1.5 fF.
- The energy matches the extracted figures within 0.1 fJ/bit, so the wiring moves the eye and not the
  energy.

### The choice at the margin

The 10 Gb/s row at ss is met by 0.002 on extracted cells. We chose the least energy that meets every
row. The candidates of this session, from the signoff sim on extracted cells (x1_dc and x1_tran, not run
here) and the schematic chain of study/x1_chain_op.sp, are these.

| candidate | chain at ss (schematic) | eye at ss (extracted) | other rows at ss |
|---|---|---|---|
| S 0.35 V, plain diode | 91.6 %, 0.287 V | 0.912 | met, tail 0.904 |
| S 0.40 V, plain diode | 97.2 % | 0.887, misses | |
| S 0.37 V, series rppd (X1) | 96.1 %, 0.360 V | 0.902 | met, tail 0.962 |

- A larger swing holds the chain and costs eye. The swing must clear the ss knee with the chain's own
  loss, and the 0.37 V of the X1 leaves 18 mV of settled swing above it.
- The series resistor lifts the tail current by about 6 % at both corners, and the energy per bit with
  it (20.4 against 19.3 fJ/bit at ss on the schematic). At ss that current buys the swing above the knee.
- A schematic sweep of this session (helper report, not a study deck, 1.5 fF of wiring per node) tried
  I_T 200 and 230 uA, J 65 and 70 uA/um, S 0.35, 0.37 and 0.39 V, and the series rppd at 0 or 1.5 um.
  It found no point at 200 uA with a wider margin on both the chain and the eye. 230 uA at J 70 and
  S 0.37 V gave an eye of 0.902 on the schematic at 29.3 fJ/bit.
- The schematic eye at 1.5 fF (0.895) sits below the row. Wiring added to the cell beyond what the
  extracted X1 carries today would take the row at ss with it, and x1_tran watches that.

### Past runs

The single output pole, from the rate investigation (a helper report on the S 0.35 V sizing, schematic
at ss, 2 fF of wiring), put each output node near 14.5 fF. The pair did not change since.

| part of the output node | C |
|---|---|
| wiring | 2 fF |
| own drain | 2.9 fF |
| next cell's Cgs + Cgd | 5 fF |
| Miller of the next cell's Cgd | 4.5 fF |

- The next cell's input is about two thirds of the node. It scales with the pair width I_T / J, so the
  pair density is the strongest lever on the pole, and the wiring and own drain are the weaker ones.
- At ss, R_L is now 2048 ohm, so 14.5 fF makes a pole near 30 ps against a 100 ps bit.

The first X1 of this release (S 0.35 V, tail 10 x 4.2 um, plain diode), in the earlier form of
study/x1_rate.sp on 2026-12-19.

| corner | cw | eye ratio | DC swing | delay | energy |
|---|---|---|---|---|---|
| ss | 1 fF | 0.921 | 0.308 V | 29.5 ps | 19.3 fJ/bit |
| ss | 1.5 fF | 0.905 | 0.308 V | 30.9 ps | 19.3 fJ/bit |
| ss | 2 fF | 0.890 | 0.308 V | 32.3 ps | 19.3 fJ/bit |
| tt | 2 fF | 0.919 | 0.326 V | 29.7 ps | 23.7 fJ/bit |

The signoff sim on extracted cells of that sizing read 0.912 at ss and 0.940 at tt.

The S4 finding. At ss with J capped by the stack budget, a swing above the 95 % knee only slows the
stage. The design review's S4 ("A swing at the lower end of the window makes the slowest cell") holds
only while J can rise with S. The rate investigation's swing sweeps on the sizing before (helper report,
schematic at ss, 2 fF) show it.

| S | eye at J 48 | eye at J 70 |
|---|---|---|
| 0.30 V | 0.844 | |
| 0.33 V | | 0.912, steering 94.5 %, fails |
| 0.35 V | 0.812 | 0.899 |
| 0.40 V | 0.784 | 0.883 |
| 0.44 V | 0.764 | 0.872 |

The chain at ss now bounds the swing from below more tightly than one cell does, and that is why the X1
sits at 0.37 V rather than at the one-cell knee.

Options. The eye ratio at ss with 2 fF of wiring for each option the rate investigation tried, each one
change from the sizing before unless stated. The rows marked past run come from the earlier forms of
study/x1_rate.sp, the others from the helper report.

| option | eye ratio | source |
|---|---|---|
| sizing before (J 45, tail 6 x 3.5 um at L 0.5 um) | 0.793 (0.810 at 1.5 fF) | past run |
| J 50, earlier tail | 0.822 | helper report |
| S 0.30 V | 0.832 | helper report |
| I_T 100, 150, 300 uA | 0.744, 0.785, 0.813 | helper report |
| pair in 1, 4, 6 fingers | 0.732, 0.820, 0.821 | helper report |
| rppd 1.0 um wide | 0.782 | helper report |
| neutralising caps, 1 to 2 fF | 0.801 to 0.803 | helper report |
| tail node caps, 20 to 100 fF | 0.818 to 0.801 | helper report |
| tail 10 fingers (5.7 uA/um) at J 60 | 0.869 | helper report |
| tail 20 fingers (2.86 uA/um) at J 70, margin 14.7 mV | 0.899 | past run and helper report |
| the same at J 75, margin 2.4 mV | 0.910 | helper report |
| the same at J 80 | fails the stack budget | helper report |
| first X1, tail 10 x 4.2 um at L 0.3 um, S 0.35 V, plain diode | 0.890 (0.905 at 1.5 fF) | past run |
| X1, tail 10 x 4.05 um at L 0.3 um, S 0.37 V, ectile_bias | 0.878 (0.895 at 1.5 fF) | study/x1_rate.txt |

- Only the tail-density rows move the eye past 0.85. Current, fingers, load width and added caps do not.
- The X1 gives up 0.012 of schematic eye at 2 fF against the first X1 for a chain that holds 95 % at ss.

## Available bandwidth f_A

Deck study/fa.sp (bench study/fa.cir), report study/fa.txt. "10-40GHz design in SiGe-BiCMOS and
Si-CMOS" (Section II.B) defines f_A as the 3-dB bandwidth of a differential pair driven by a voltage
source, its load R_L set for 20 dB of low-frequency gain and its output unloaded. Our pair is the X1 pair
device on an ideal tail with ideal loads. The gates sit at the drains' DC level, as along a chain of such
pairs, and the pair's source may fall to ground and no lower. J is I_T over one side's width, as J_op.
The device carries no gate resistance (rfmode 0, as in every deck), so f_V is unbounded and f_A is the
output bandwidth alone, the CMOS case of Section V.

| figure | tt | ss |
|---|---|---|
| f_A at 25 uA/um | 3.36 GHz | 2.99 GHz |
| f_A at 50 uA/um | 5.36 GHz | 4.71 GHz |
| f_A at J_op (70 uA/um) | 6.63 GHz | 5.78 GHz |
| f_A at 100 uA/um | 8.23 GHz | 7.06 GHz |
| f_A at 200 uA/um | 11.9 GHz | 9.81 GHz |
| f_A at 300 uA/um, the greatest of the sweep | 14.3 GHz | 11.4 GHz |
| gain used | 20 dB | 20 dB |
| R_L for 20 dB at J_op | 25.2 kohm | 34.1 kohm |
| its drop R_L I_T / 2 | 2.52 V | 3.41 V |
| room between VDD and the gate level, source at ground | 0.54 V | 0.40 V |
| load supply the 20 dB figure needs | 3.18 V | 4.09 V |
| gain VDD allows at J_op | 11.3 dB | 8.0 dB |
| gain VDD allows, best of the sweep (10 uA/um) | 15.9 dB | 14.0 dB |
| bandwidth at the gain VDD allows, J_op | 19.1 GHz | 26.1 GHz |
| rate estimate from f_A at J_op (Section IV) | 6.6 Gb/s | 5.8 Gb/s |
| X1 eye at 10 Gb/s, extracted cells (benches/x1_tran.sp) | 0.936 | 0.902 |

- The 1.2 V device reaches 20 dB nowhere in 10 to 300 uA/um. The 20 dB drop would pull the pair's
  source below ground at every density. We keep 20 dB and return the load to an ideal supply above VDD,
  because the rule of Section IV, that a chain of such pairs carries data up to about f_A, is stated
  for the 20 dB figure.
- The bandwidth at the gain VDD allows is printed and not used. It lacks the loading margin the 20 dB
  definition builds in (Section IV), and it ranks ss above tt only because ss allows less gain.
- The X1 carries 10 Gb/s at 1.5 times the estimate at tt and 1.7 times at ss. The eyes are those of the
  signoff sim on extracted cells (`signoff sim signoff/ectile.toml x1_tran`, this session, not run here).
  The reference notes that circuits may exceed f_A (Section IV). Its bipolar CML stages run at 6 to
  12 dB, and the X1 at an A_V of 1.4 to 1.5 (eq. 2 inputs above). Like eq. 2, the estimate is printed,
  never gated.
- f_A rises through the whole sweep with no peak. The reference's peak comes from the Miller term
  C_bc (1 + gm R_b) (Section II.B), which has no gate resistance to act on here. A copy of the deck swept
  to 1000 uA/um in steps of 20, run once in this session and not kept, still rose there (19.9 GHz tt,
  14.4 GHz ss).
- Hand check at tt J_op. The 20 dB output resistance is 10 / gm, 12.0 kohm with the gm at balance of
  the eq. 2 inputs (0.83 mS), and their C_GD + C_DB put 2.1 fF on 2.86 um. The pole lands at 6.3 GHz
  against 6.63 GHz simulated.
- The 0.12 um CMOS process of the reference's Table II has an f_A of 6.7 GHz (Section V). Context only.

## Summary

- The runs confirm I_T 200 uA, J_op 70 uA/um (below J_op_max 75.5 uA/um at ss, 12.6 mV of budget),
  S 0.37 V inside the ss window 0.342 to 0.440 V, and the tail and bias device at L 0.3 um.
- With the series rppd of ectile_bias the mirror ratios are 1.062 at tt and 0.962 at ss, and 0.912 at
  ss at balance. The plain diode would give 0.995, 0.900 and 0.852.
- The settled schematic chain of seven steers 96.1 % with 0.360 V at ss.
- Eye ratios at 10 Gb/s on the schematic at ss are 0.911, 0.895 and 0.878 at 1, 1.5 and 2 fF, and 0.913
  at tt with 2 fF. The extracted cells read 0.902 at ss (signoff sim, not run here), 0.002 above the row.
- f_A at J_op is 6.63 GHz at tt and 5.78 GHz at ss at 20 dB, on a load supply above VDD, since VDD
  allows at most 15.9 dB. The rate estimate of 6.6 and 5.8 Gb/s lies below the 10 Gb/s the X1 carries.
- No deck here runs the chain on extracted cells.
- The anchor's 130 nm figures and its 45 Gb/s result are context only.
