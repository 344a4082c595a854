# Sizing (step 2)

`danis size` picks the stack of a current source or mirror from the characterisation tables.
This page says what it takes, what it predicts, what it writes, and how well the predictions hold.
Every figure names the run that made it; the runs were on 2026-12-25, on 8 cores, at the commits named.

## The spec

One `source NAME {key value ...}` line a source in a spec file, or the command line:

    danis size designs/examples/sources.tcl --check
    danis size -name src_delay -device pfet_01v8 -current 20n -vds 0.7:1.8 -rout 0.5G -sigma 3 -lunit 1 -pin {n 4}

| key | meaning | default |
|---|---|---|
| device | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | required |
| kind | source, or mirror (of another source) | source |
| current | output current, A | required; a mirror may give `of NAME ratio R` |
| vds | {lo hi}: the abs(Vds) range over which current and rout hold, V | required |
| rout_min | least output resistance over vds at the worst corner, Ohm | none |
| current_tol_pct | largest output-current error over vds at the worst corner, % | 10 |
| sigma_max_pct | largest random sigma of Iout/Iin at tt, 27 C, % | none |
| leakage_max | largest abs(Id) at Vgs = 0, abs(Vds) = hi, at the worst corner, A | none |
| lunit | unit lengths allowed, um | the device's (0.15 and 1; 0.35 and 1 for pfet_01v8_lvt) |
| pin | fixes any of w, f, n, lunit, topology, copies | none |

An unknown device, key or option, the kit nokit, a spec that no candidate meets (the error names the bound
and the nearest candidate) and a missing table are errors; nothing is written then (tests size-4-*).

## What it predicts

- The gate bias tracks the process as a mirror's does: at each corner the gate sits where a diode of the
  same unit stack carries the source's current (danis::fit::vgs_for, at abs(Vds) = abs(Vgs)).
- At that bias, at each of 15 corners (tt, ss, ff, sf, fs at -40, 27, 125 C): the output current at four
  points over vds, the output resistance over vds, and the leakage at Vgs = 0.
- At tt, 27 C: the sigma of Iout/Iin, from the Pelgrom fit of the device and unit length.
- The lookup is linear in log(Id) along Vgs and linear along Vds, in the table of the finger width itself.
  A point off the grid, a width off the list or a depth not characterised is an error.
- Each bound is held at its worst corner (danis::worst). Of the candidates that meet every bound, the
  least area wins, then the least depth. Area is the generator's drawn outline (danis::area).

## What it writes

| file | what |
|---|---|
| sizes.tcl (the size record) | one `size NAME {geometry}` line a source; netlist writer and generator read only this |
| report.md, report.tsv | geometry, area, gate bias; each figure at tt and at its worst corner beside its bound |
| pred.param | predictions at tt, 27 C as .param lines |
| spice/NAME.spice | the subcircuit, from the record, by the netlist writer |
| mag/, gds/ | the layout, from the record, by the generator |
| plots/NAME.png | the chosen stack's I-V curve at its gate bias (plots/size_iv.gp) |
| check.tsv | with --check: predicted against ngspice |

designs/examples/sizes.tcl is the committed record of designs/examples/sources.tcl.
signoff/stacks.toml's [[rebuilt]] entry holds it equal to a fresh sizing.

## Limits of this step

- Candidates are every listed finger width, depth 1 to 8, 1 to 4 fingers, 1 to 8 copies, topologies A
  and B, tried in order of area; one evaluation serves every arrangement of the same devices, and the
  first candidate that meets every bound is the choice.
- A mirror is sized as its own stack, its gate set by a diode of its own unit stack.
  It does not yet share its reference's unit stack with a ratio of copies.
- The Pelgrom fit leaves out matching rows above 30 % sigma, where the ratio is far from normal.
  Its error at its own rows is large for some devices (table below); the report prints it beside sigma.
- The tables come from schematics without drain and source areas, so the drawn diffusions' junction
  currents are not in the predictions. Where the output resistance is highest they matter: in the
  stacks library's pred bench, stk_p_b_n8_f4_w1_l1 (8 x 1 um pfet_01v8, 4 fingers) is 7.1 % off in rout
  at tt and 16.5 % at a stretch corner, where every other cell is within 1.1 % (`signoff run
  signoff/stacks.toml` of 2026-12-25 at commit 892fda7).

## Example: designs/examples/sources.tcl

From `danis size designs/examples/sources.tcl` at commit 892fda7 (the committed record equals it):

| source | device | cell | w (Wmin) | F | N | L unit (um) | area (um2) | Vgs at tt (V) |
|---|---|---|---|---|---|---|---|---|
| src_slow | pfet_01v8 | stk_p_a_n4_f1_w8_l1 | 8 | 1 | 4 | 1 | 45.05 | 0.889 |
| src_tail | nfet_01v8 | stk_n_a_n5_f1_w1 | 1 | 1 | 5 | 0.15 | 11.31 | 0.706 |
| mir_half | nfet_01v8 | stk_n_a_n5_f1_w1 | 1 | 1 | 5 | 0.15 | 11.31 | 0.672 |
| src_load | pfet_01v8 | stk_p_a_n1_f1_w1_l1 | 1 | 1 | 1 | 1 | 11.68 | 1.151 |

| source | figure | bound | at tt, 27 C | worst | worst corner |
|---|---|---|---|---|---|
| src_slow | current error | <= 10 % | 1.00 % | 1.19 % | fs/125 |
| src_slow | rout | >= 500 MOhm | 4.32 GOhm | 3.94 GOhm | ff/-40 |
| src_slow | sigma | <= 4 % | 3.89 % | - | tt/27 |
| src_tail | current error | <= 10 % | 6.94 % | 8.30 % | sf/125 |
| src_tail | rout | >= 50 MOhm | 103 MOhm | 90.4 MOhm | ff/125 |
| mir_half | current error | <= 10 % | 6.50 % | 9.02 % | sf/125 |
| mir_half | rout | >= 100 MOhm | 208 MOhm | 181 MOhm | ff/125 |
| src_load | current error | <= 10 % | 3.69 % | 4.23 % | ss/125 |
| src_load | rout | >= 5 MOhm | 23.2 MOhm | 19.7 MOhm | ss/125 |
| src_load | leakage | <= 1 nA | 39.9 fA | 504 fA | fs/125 |

In these tables the nfet carries the most current at the kit's sf corner and the pfet at fs.

## Predicted against ngspice

`danis size --check` simulates each generated subcircuit in a mirror (input diode fed with the source's
current, output over its vds range) at tt, 27 C. Run at commit 253466f, with the same stacks chosen:

| source | gate bias | Iout at vds lo | Iout at vds hi | rout |
|---|---|---|---|---|
| src_slow | 0.00 % | 0.00 % | 0.00 % | 0.53 % |
| src_tail | 0.00 % | 0.02 % | 0.02 % | 0.01 % |
| mir_half | 0.00 % | 0.02 % | 0.02 % | 0.01 % |
| src_load | 0.00 % | 0.00 % | 0.00 % | 0.05 % |

Test size-8.1 holds every figure within 10 %. The stacks library's pred bench (signoff, on the extracted
cells, 46 cells) gives at most 0.046 % for current and 7.1 % for rout at tt, and at most 1.4 % and 16.5 %
over the five corners, the rout figures from stk_p_b_n8_f4_w1_l1 (`signoff run signoff/stacks.toml` of
2026-12-25 at commit 892fda7; see the limits above).

Sigma: test size-9.1 runs 200 mismatch samples of src_slow's stack at its own 20 nA in one deck:
3.75 % against 3.89 % predicted (at commit 1b9f777).

The fits, from the tables of the characterisation at commit 1b9f777:

| device | unit length (um) | A_VT (mV um) | A_beta (% um) | rows fitted | rows left out (> 30 %) | largest error at its rows (%) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 7.66 | 0.00 | 5 | 7 | 37 |
| nfet_01v8 | 1 | 4.61 | 2.82 | 11 | 1 | 78 |
| pfet_01v8 | 0.15 | 8.19 | 0.00 | 8 | 4 | 42 |
| pfet_01v8 | 1 | 6.01 | 0.00 | 12 | 0 | 8 |
| nfet_01v8_lvt | 0.15 | 8.98 | 0.00 | 7 | 5 | 73 |
| nfet_01v8_lvt | 1 | 7.38 | 0.00 | 11 | 1 | 31 |
| pfet_01v8_lvt | 0.35 | 18.18 | 0.00 | 7 | 5 | 155 |
| pfet_01v8_lvt | 1 | 14.57 | 0.00 | 10 | 2 | 74 |

| stack | K' (A/V2) | Vth (V) | lambda (1/V) | largest error at its points (%) |
|---|---|---|---|---|
| stk_n_a_n1_f1_w1 | 1.13e-4 | 0.219 | 0.189 | 5.1 |
| stk_n_a_n4_f1_w6 | 4.85e-4 | 0.541 | 0.080 | 4.8 |
| stk_p_a_n1_f1_w1 | 6.12e-5 | 0.483 | 0.261 | 4.6 |
| stk_p_a_n4_f1_w8_l1 | 4.71e-5 | 0.977 | 0.007 | 1.4 |

The square law is fitted at abs(Vds) = 1.8 V over abs(Vgs) 1.2 to 1.8 V, for the report; the sizer uses
the lookup, not the square law.

## Time

On loaded tables, one process, at commit 892fda7:

| what | time |
|---|---|
| loading a device's two tables (0.15 and 1 um) | 1.1 s |
| sizing src_slow (n and lunit pinned: 512 candidates, ranked by area, evaluated until one meets every bound) | 0.06 s |
| sizing the same source unpinned (8192 candidates) | 0.37 s |
| a source that no candidate meets, with its nearest candidate (10 evaluated at every corner) | 3.0 s |
| the four examples from the command line, tables loaded in the run | 3.5 s |

## Against the usual method

`tclsh tools/peer_sizing.tcl` at commit 253466f, with the same stacks chosen. The case is a ratioed mirror from a 1 x Wmin reference
stack at the gate bias DANIS chose. The usual method scales one width's gm/ID table: W = I / (Id(1 x
Wmin) / Wmin), any width. DANIS takes the listed width whose own table predicts the current nearest the
target. Both stacks are simulated in the same mirror at tt, 27 C, output at the low end of vds.

| source | device, N x L unit | target | reference (1 x Wmin) | DANIS W (um) | DANIS predicted | DANIS in ngspice | DANIS error | usual W (um) | usual in ngspice | usual error |
|---|---|---|---|---|---|---|---|---|---|---|
| src_slow | pfet_01v8, 4 x 1 um | 20 nA | 11.6 nA | 3.36 | 19.9 nA | 19.9 nA | 0.01 % | 0.725 | 13.6 nA | 32.24 % |
| src_tail | nfet_01v8, 5 x 0.15 um | 100 nA | 100 nA | 0.42 | 93.1 nA | 93.1 nA | 0.02 % | 0.420 | 93.1 nA | 6.92 % |
| mir_half | nfet_01v8, 5 x 0.15 um | 50 nA | 50 nA | 0.42 | 46.7 nA | 46.8 nA | 0.02 % | 0.420 | 46.8 nA | 6.48 % |
| src_load | pfet_01v8, 1 x 1 um | 1 uA | 1 uA | 0.42 | 963 nA | 963 nA | 0.00 % | 0.420 | 963 nA | 3.69 % |

Where the width leaves 1 x Wmin (src_slow), the usual method misses by 32 %: the kit's models are binned
in width, and a 4-deep pfet_01v8 stack carries far less per um at 0.73 um than at 0.42 um (finding R2).
Where both keep 1 x Wmin, the usual method's error is the output's channel-length modulation between the
diode's abs(Vds) and the low end of vds, which DANIS predicts and the one-point method does not.
Both take well under a millisecond a source on loaded tables (DANIS 0.2 ms for the eight widths here).
