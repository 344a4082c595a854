# Sizing (step 2)

`danis size` picks the stack of a current source or mirror from the characterisation tables.
This page says what it takes, what it predicts, what it writes, and how well the predictions hold.
Every figure names the run that made it; the runs were on 2026-12-25, on 8 cores, at the commits named.
Commit af2b654 is the sizer of issue 9; 7157497 adds tools/review_cases.tcl to it and changes nothing else.

## The spec

One `source NAME {key value ...}` line a source in a spec file, or the command line:

    danis size designs/examples/sources.tcl --check
    danis size -name src_delay -device pfet_01v8 -current 20n -vds 0.7:1.8 -rout 0.5G -sigma 3 -lunit 1 -pin {n 4}

| key | meaning | default |
|---|---|---|
| device | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt; a mirror's is its reference's | required |
| kind | source (its gate from a diode of its own stack), or mirror | source |
| current | output current, A | required for a source |
| of | a mirror's reference: the source (or mirror) listed before it whose diode sets its gate | required for a mirror |
| ratio | a mirror's Iout / Iref; a mirror may give its current instead | one of the two for a mirror |
| vds | {lo hi}: the abs(Vds) range over which current and rout hold, V | required |
| rout_min | least output resistance at the worst corner, as the chord (hi - lo) / (I(hi) - I(lo)) over vds, Ohm; the small-signal value near the low end of vds can be much lower | none |
| current_tol_pct | largest output-current error over vds at the worst corner, % | 10 |
| sigma_max_pct | largest sigma over the mean of Iout/Iin at tt, 27 C, % | none |
| leakage_max | largest abs(Id) at Vgs = 0, abs(Vds) = hi, at the worst corner, A | none |
| vgs_max | largest abs(Vgs) of the gate (the reference's diode) at the worst corner, V | none |
| lunit | unit lengths allowed, um | the device's (0.15, 1 and 4 for nfet_01v8 and pfet_01v8; 0.15 and 1 for nfet_01v8_lvt; 0.35 and 1 for pfet_01v8_lvt) |
| pin | fixes any of w, f, n, lunit, topology, copies | none |

An unknown device, key or option, the kit nokit, a spec that no candidate meets, a mirror's ratio that no
whole number of devices gives within its current_tol_pct, and a missing table are errors; nothing is
written then (tests size-4-*, size-10.4, size-10.10 to size-10.12).

## Mirrors

A reference and the mirrors of it are one group, sized together (plan, section 4.5; finding R18).

- They share one unit stack: device, unit length, finger width w and depth n.
- Each member is a whole number of devices of it (fingers x copies). A ratio is a ratio of devices:
  1:4 is four times the reference's devices. A mirror takes the count nearest ratio x the reference's.
- The reference is a diode carrying its current. At each corner its gate sits where it carries it.
  Every member's output is predicted at that gate bias.
- A ratio that no count gives within the mirror's current_tol_pct is an error that names the nearest
  ratio (test size-10.4: 1:3.3 on a one-device reference, "the nearest ratio is 3:1 (3, 9.09 % off)").
- The group's choice meets every bound of every member. A mirror's own bound can force a deeper or wider
  unit stack on its reference (test size-10.7: a 100 MOhm mirror takes its 100 nA reference from 5 to 6 deep).
- A mirror's sigma uses both gate areas: its own and its reference's.
- A mirror of a mirror sits on the same gate line: its ratio multiplies along the chain (test size-10.8).
- `danis size --check` drives a mirror from its reference's subcircuit, diode-connected and fed with the
  reference's current; a source from a copy of its own stack.

The review's case (R18), a ratio-4 pfet_01v8 mirror of a 250 nA source over vds 0.3 to 1.0 V.
Before (the review, at 696cb8a): the reference was one 1 um device of 1 x Wmin, the mirror 8 x 1 um of
8 x Wmin, 2 copies; wired to the reference's diode it carried 140 nA, 14 % of its 1 uA target, while
`--check` said 0.00 %. After (`tclsh tools/review_cases.tcl` at commit 7157497):

| source | cell | devices (fingers x copies) | area (um2) | Vgs at tt (V) |
|---|---|---|---|---|
| ref | stk_p_a_n1_f1_w1_l1 | 1 | 11.68 | 1.0104 |
| mir | stk_p_a_n1_f4_w1_l1 | 4 | 25.68 | 1.0104 |

| source | figure | predicted | ngspice, gate on ref's diode | error (%) |
|---|---|---|---|---|
| ref | iout_lo | 240.59 nA | 240.61 nA | 0.01 |
| ref | rout | 75.03 MOhm | 75.20 MOhm | 0.23 |
| mir | vgs | 1.0104 V | 1.0101 V | 0.03 |
| mir | iout_lo | 962.35 nA | 962.44 nA | 0.01 |
| mir | iout_hi | 999.67 nA | 999.68 nA | 0.00 |
| mir | rout | 18.76 MOhm | 18.80 MOhm | 0.23 |

Tests size-10.2 and size-10.3 hold this 1:4 mirror and a 1:0.5 mirror within 10 % of ngspice.

## What it predicts

- At each of 15 corners (tt, ss, ff, sf, fs at -40, 27, 125 C): each member's output current at four
  points over its vds, its output resistance over vds (the same chord), and its leakage at Vgs = 0.
- At tt, 27 C: the sigma over the mean of Iout/Iin, from the Pelgrom fit of the device and unit length.
- The lookup is linear in log(Id) along Vgs and linear along Vds, in the table of the finger width itself.
  A point off the grid, a width off the list or a depth not characterised is an error.
- The prediction of a drawn cell is its stack's channel current and the currents of its drawn drain
  (finding R20): the drain regions' junctions, by area and by perimeter, and the dummies whose both ends
  sit on D (topology B's end dummies). The areas, perimeters and dummies come from the generator's own
  row (danis::area::drain); test area-2.1 holds them equal to Magic's extraction of all 50 library cells.
  Their currents come from the diffusion table that each grid deck of the characterisation writes.
- Each bound is held at its worst corner (danis::worst). Candidates are every unit stack (a finger width
  listed for the unit, depth 1 to 8, allowed unit length) and every count of reference devices (1 to 4
  fingers x 1 to 32 copies); each member takes the arrangement (fingers, copies, topology) of least area
  for its count. Of the candidates that meet every bound, the least total area wins, then the fewest kit
  instances (depth x fingers x copies, summed over the group's members, dummies left out), then the least
  depth (tests size-2.1 to size-2.8). The report gives each source's kit instances and their sum.

## The nearest candidate

When no candidate meets every bound, the error names the failing bound and the candidate nearest it
(finding R21). For each bound of each member, the candidates that meet every other bound are searched for
the least shortfall on it, at its worst corner; the failing bound is the one whose least shortfall is
least. The message names that candidate, its area, what it reaches, where, and how far short that is.
A bound's shortfall at tt is never more than at its worst corner, so the candidates are taken in order
of their shortfall at tt and the search stops where that is no less than the best found.

The review's case, a 1 uA nfet_01v8_lvt pair (a 1:1 mirror) over vds 0.3 to 1.5 V.
Before (the review, at 696cb8a, copies up to 8): at sigma_max_pct 0.5 the error named a 2.7 % candidate,
where a 1,552 um2 stack met 1.0 %. After (`tclsh tools/review_cases.tcl` at commit 7157497):

- sigma_max_pct 0.5 is met: stk_nlvt_a_n8_f1_w16_l1_m27 for both, 0.494 %, 1,451.5 um2 of gate a device.
- The least sigma of any candidate is 0.2476 % (every candidate evaluated at tt, 27 C).
- At sigma_max_pct 0.2402, 3 % under it: "no candidate meets sigma_max_pct = 0.2402 %; the nearest,
  stk_nlvt_b_n8_f4_w16_l1_m32 (18174.2 um2), reaches 0.2476 % at tt/27, 3.1 % short of it".

Tests size-11.1 (this case), size-11.2 (the candidates in the other order name the same one) and size-11.3
(a rout bound 2 % past the highest worst-corner rout of a pinned unit) hold the nearest within 5 %.

## What it writes

| file | what |
|---|---|
| sizes.tcl (the size record) | one `size NAME {geometry}` line a source, a comment before each mirror naming its reference and devices; netlist writer and generator read only this |
| report.md, report.tsv | geometry, area, gate bias and where it comes from; each figure at tt and at its worst corner beside its bound |
| pred.param | predictions at tt, 27 C as .param lines |
| spice/NAME.spice | the subcircuit, from the record, by the netlist writer |
| mag/, gds/ | the layout, from the record, by the generator |
| plots/NAME.png | the chosen stack's I-V curve at its gate bias (plots/size_iv.gp) |
| check.tsv | with --check: predicted against ngspice |

designs/examples/sizes.tcl is the committed record of designs/examples/sources.tcl.
signoff/stacks.toml's [[rebuilt]] entry holds it equal to a fresh sizing.

## Limits of this step

- The Pelgrom fit leaves out matching rows above 30 % sigma over the mean, where the ratio is far from
  normal. Its error at its own rows is large for some devices (table below); the report prints it.
- The characterisation takes the kit's process corners with nominal resistors and capacitors (`.lib
  ss`); sign-off pairs ss, ff, sf and fs with their resistor and capacitor corners
  (signoff/sky130_1v8.corners.toml). The MOSFET's series resistance follows the diffusion's sheet
  resistance, so the two differ: the stacks library's current is up to 1.36 % apart at ss, and
  stk_p_b_n8_f4_w1_l1's rout 5.95 % there (the stretch rows, below).
- Junctions and dummies of internal nodes are left out: they sit at a fraction of the drain's voltage
  and carry a fraction of its currents (the dummies of topology A with an even number of fingers).
- Simulation cost: ngspice takes about 1 MB and 10 to 20 ms of set-up a device instance of the kit's
  pfet_01v8 (a flat deck of kit instances alone, run on 2026-12-25: 1,000 instances 24.2 s and
  1.1 GB, 500 instances 10.0 s and 0.56 GB). The matching devices that bor18 needs are hundreds of instances: the 0.5 % source below
  is 248 a stack, and its 200-sample run takes about 29 CPU-minutes.

## Example: designs/examples/sources.tcl

From `danis size designs/examples/sources.tcl --check` in `.ci/run` of a fresh clone at commit af2b654
(the committed record equals it). mir_half mirrors src_tail at 0.5: src_tail has two devices, mir_half one.

| source | device | cell | w (Wmin) | F | N | L unit (um) | copies | area (um2) | Vgs at tt (V) | gate from |
|---|---|---|---|---|---|---|---|---|---|---|
| src_slow | pfet_01v8 | stk_p_a_n4_f1_w8_l1 | 8 | 1 | 4 | 1 | 1 | 45.05 | 0.889 | its own diode |
| src_tail | nfet_01v8 | stk_n_a_n5_f1_w1_m2 | 1 | 1 | 5 | 0.15 | 2 | 19.18 | 0.672 | its own diode |
| mir_half | nfet_01v8 | stk_n_a_n5_f1_w1 | 1 | 1 | 5 | 0.15 | 1 | 11.31 | 0.672 | src_tail's diode, 1 device to 2 |
| src_load | pfet_01v8 | stk_p_a_n1_f1_w1_l1 | 1 | 1 | 1 | 1 | 1 | 11.68 | 1.151 | its own diode |

| source | figure | bound | at tt, 27 C | worst | worst corner |
|---|---|---|---|---|---|
| src_slow | current error | <= 10 % | 1.00 % | 1.19 % | fs/125 |
| src_slow | rout | >= 500 MOhm | 4.32 GOhm | 3.94 GOhm | ff/-40 |
| src_slow | sigma / mean | <= 4 % | 3.77 % | - | tt/27 |
| src_tail | current error | <= 10 % | 6.50 % | 9.02 % | sf/125 |
| src_tail | rout | >= 50 MOhm | 104 MOhm | 90.3 MOhm | ff/125 |
| mir_half | current error | <= 10 % | 6.50 % | 9.02 % | sf/125 |
| mir_half | rout | >= 100 MOhm | 208 MOhm | 181 MOhm | ff/125 |
| src_load | current error | <= 10 % | 3.69 % | 4.23 % | ss/125 |
| src_load | rout | >= 5 MOhm | 23.2 MOhm | 19.7 MOhm | ss/125 |
| src_load | leakage | <= 1 nA | 40.3 fA | 7.78 pA | fs/125 |

In these tables the nfet carries the most current at the kit's sf corner and the pfet at fs.

## Predicted against ngspice

`danis size --check`, same run: each subcircuit at tt, 27 C, its gate on its reference's diode:

| source | gate bias | Iout at vds lo | Iout at vds hi | rout |
|---|---|---|---|---|
| src_slow | 0.00 % | 0.00 % | 0.00 % | 0.10 % |
| src_tail | 0.00 % | 0.02 % | 0.02 % | 0.01 % |
| mir_half | 0.00 % | 0.02 % | 0.02 % | 0.01 % |
| src_load | 0.00 % | 0.00 % | 0.00 % | 0.06 % |

Test size-8.1 holds every figure within 10 %.

### Junctions and dummies (finding R20)

The stacks library's pred bench on the extracted cells, largest errors over the cells:

| figure | before: `signoff run signoff/stacks.toml` at 696cb8a, 46 cells | after: `.ci/run` of a fresh clone at af2b654, 47 cells |
|---|---|---|
| current at tt (row pred_current_err_pct, at most 10 %) | 0.046 % (stk_p_a_n1_f1_w6) | 0.046 % (stk_p_a_n1_f1_w6) |
| rout at tt (row pred_rout_err_pct, at most 10 %) | 7.14 % (stk_p_b_n8_f4_w1_l1) | 0.30 % (stk_n_a_n8_f4_w16); stk_p_b_n8_f4_w1_l1 0.23 % |
| current at every corner (stretch row) | 1.40 % (stk_p_b_n8_f4_w1_l1, ss) | 1.36 % (stk_p_b_n8_f4_w1_l1, ss) |
| rout at every corner (stretch row) | 16.47 % (stk_p_b_n8_f4_w1_l1, sf): missed | 5.95 % (stk_p_b_n8_f4_w1_l1, ss): met |
| the new cell of 16 copies, stk_p_a_n4_f1_w8_l1_m16 | - | 0.001 % and 0.083 % at tt; 3.53 % in rout at ff |

Of stk_p_b_n8_f4_w1_l1's 7.14 % at tt, junction currents of the drawn areas were under 0.01 %.
About 4 points came from ngspice's gmin, 1 pS across each of the eight junctions on its drain (the
characterisation runs at gmin = 1e-18 S; sign-off took ngspice's default, 1e-12 S), and about 3 from the
leakage of its two end dummies (gate on the bulk, both ends on D: 1.75 pA at 1.8 V, 20 fA at 0.9 V in
the model at tt), which the tables of the bare stack do not hold.
Sign-off now runs at the characterisation's gmin ([spice] of signoff/stacks.toml), and the predictions
hold the dummies and junctions. Test fit-4.6 holds that cell's prediction against ngspice on its schematic.

## Sigma against mismatch runs

`tclsh tools/sigma_check.tcl` at commit 7157497: each case sized, then 200 mismatch samples of its own
mirror (its stack on its reference's diode, at its current; tt with mismatch, 27 C; output at the top of
its vds range). Tests size-9.1 to size-9.3 hold each prediction within 25 % of its run.

| source | spec | cell | predicted sigma / mean (%) | simulated, 200 samples (%) | mean ratio | prediction over simulation |
|---|---|---|---|---|---|---|
| src_slow | pfet_01v8, 20 nA, 4 x 1 um, sigma_max_pct 4 | stk_p_a_n4_f1_w8_l1 | 3.767 | 3.913 | 1.0127 | -3.7 % |
| n015 | nfet_01v8, 1 uA, 0.15 um units, sigma_max_pct 5 | stk_n_a_n8_f1_w16 | 4.972 | 5.138 | 1.0304 | -3.2 % |
| src_match | pfet_01v8, 20 nA, 1 um units, sigma_max_pct 0.5 | stk_p_a_n8_f1_w16_l1_m31 | 0.500 | 0.530 | 1.0058 | -5.7 % |

src_match is the kind of device that bor18's mirrors into R3 need (finding R13): 31 copies in four rows
of 8, 8, 8, 7, 1,666.6 um2 of gate and 3,257 um2 of layout.

## The fits

The Pelgrom fit of sigma over the mean (finding R19), `tclsh tools/review_cases.tcl` at commit 7157497,
from the tables of the characterisation at af2b654, beside the fit of the sample sigma in % of 1 before
(the tables of 1b9f777, as this page printed them then):

| device | unit length (um) | A_VT (mV um) | A_beta (% um) | rows fitted | rows left out (> 30 %) | largest error at its rows (%) | before: A_VT, A_beta, rows, largest error |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 4.97 | 1.76 | 6 | 6 | 29 | 7.66, 0.00, 5, 37 |
| nfet_01v8 | 1 | 4.06 | 3.15 | 12 | 0 | 86 | 4.61, 2.82, 11, 78 |
| pfet_01v8 | 0.15 | 5.60 | 0.00 | 10 | 2 | 64 | 8.19, 0.00, 8, 42 |
| pfet_01v8 | 1 | 5.81 | 0.00 | 12 | 0 | 4 | 6.01, 0.00, 12, 8 |
| nfet_01v8_lvt | 0.15 | 5.39 | 0.00 | 9 | 3 | 35 | 8.98, 0.00, 7, 73 |
| nfet_01v8_lvt | 1 | 5.22 | 1.05 | 12 | 0 | 9 | 7.38, 0.00, 11, 31 |
| pfet_01v8_lvt | 0.35 | 9.84 | 0.00 | 9 | 3 | 66 | 18.18, 0.00, 7, 155 |
| pfet_01v8_lvt | 1 | 9.77 | 0.00 | 11 | 1 | 20 | 14.57, 0.00, 10, 74 |

The largest error fell from 155 % to 86 %; four of the eight are now under 30 % (one before).
It rose for nfet_01v8 at 1 um (78 to 86 %) and pfet_01v8 at 0.15 um (42 to 64 %): their strong-inversion
sigma falls faster with width than the area law (nfet_01v8, 1 um, N = 1: 7.77 % at 1 x Wmin, 1.15 % at
16 x Wmin, where the law gives a ratio of 4), so one A_VT cannot hold both ends.
pfet_01v8 at 1 um, the unit of bor18's loop devices, fits within 4 %.

The 4 um units, fitted by danis::fit::pelgrom to the matching tables of the characterisation at 7e2e4ce
(the same six stacks at both biases): nfet_01v8 3.69 mV um and 2.57 % um, largest error 76 % at its 12
rows; pfet_01v8 5.84 mV um and 0.00 % um, within 3 % at its 12 rows. The 0.15 and 1 um coefficients of
that run are those of the table above.

| stack | K' (A/V2) | Vth (V) | lambda (1/V) | largest error at its points (%) |
|---|---|---|---|---|
| stk_n_a_n1_f1_w1 | 1.13e-4 | 0.219 | 0.189 | 5.1 |
| stk_n_a_n4_f1_w6 | 4.85e-4 | 0.541 | 0.080 | 4.8 |
| stk_p_a_n1_f1_w1 | 6.12e-5 | 0.483 | 0.261 | 4.6 |
| stk_p_a_n4_f1_w8_l1 | 4.71e-5 | 0.977 | 0.007 | 1.4 |

The square law is fitted at abs(Vds) = 1.8 V over abs(Vgs) 1.2 to 1.8 V, for the report (the tables of
commit 1b9f777; the I-V grid is unchanged since); the sizer uses the lookup, not the square law.

## Time

At commit 7157497, one process pinned to one core:

| what | time |
|---|---|
| loading pfet_01v8's tables (grid, diffusion and matching, 0.15 and 1 um) | 1.04 s |
| src_slow on loaded tables (n and lunit pinned; ranked by area, evaluated until one meets every bound) | 0.03 s |
| the same source unpinned (9,984 candidates) | 0.41 s |
| src_match, 0.5 % at 20 nA (lunit pinned; 1,667 um2 of gate) | 1.11 s |
| the same at 0.1 %, which no candidate meets, with its nearest | 1.72 s |
| the four examples from the command line, tables loaded in the run | 3.26 s |
| the 1 uA nfet_01v8_lvt pair at 0.5 % (two members, tables loaded in the run) | 4.6 s |
| the same pair just out of reach, with its nearest | 6.7 s |

## Against the usual method

`tclsh tools/peer_sizing.tcl` at commit 7157497. The case is a ratioed mirror from a 1 x Wmin reference
stack at the gate bias DANIS chose. The usual method scales one width's gm/ID table: W = I / (Id(1 x
Wmin) / Wmin), any width. DANIS takes the listed width whose own table predicts the current nearest the
target. Both stacks are simulated in the same mirror at tt, 27 C, output at the low end of vds.

| source | device, N x L unit | target | reference (1 x Wmin) | DANIS W (um) | DANIS predicted | DANIS in ngspice | DANIS error | usual W (um) | usual in ngspice | usual error |
|---|---|---|---|---|---|---|---|---|---|---|
| src_slow | pfet_01v8, 4 x 1 um | 20 nA | 11.6 nA | 3.36 | 19.9 nA | 19.9 nA | 0.00 % | 0.725 | 13.6 nA | 32.24 % |
| src_tail | nfet_01v8, 5 x 0.15 um | 100 nA | 50 nA | 0.84 | 116 nA | 116 nA | 0.02 % | 0.840 | 116 nA | 15.75 % |
| mir_half | nfet_01v8, 5 x 0.15 um | 50 nA | 50 nA | 0.42 | 46.7 nA | 46.8 nA | 0.02 % | 0.420 | 46.8 nA | 6.48 % |
| src_load | pfet_01v8, 1 x 1 um | 1 uA | 1 uA | 0.42 | 963 nA | 963 nA | 0.00 % | 0.420 | 963 nA | 3.69 % |

Where the width leaves 1 x Wmin (src_slow), the usual method misses by 32 %: the kit's models are binned
in width, and a 4-deep pfet_01v8 stack carries far less per um at 0.73 um than at 0.42 um (finding R2).
src_tail now has two devices on its diode, so its gate bias is where one carries 50 nA; there both
methods take 2 x Wmin, which carries 116 nA, not 100: DANIS says so (0.02 % from ngspice), the usual
method does not (15.75 %). The sizer itself meets src_tail's 10 % with two devices of 1 x Wmin.
Where both keep 1 x Wmin, the usual method's error is the output's channel-length modulation between the
diode's abs(Vds) and the low end of vds, which DANIS predicts and the one-point method does not.
Both take well under a millisecond a source on loaded tables (DANIS 0.2 to 0.5 ms for the eight widths here).
