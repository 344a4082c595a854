# bor18: the block's cells as built

bor18 is the 1.8 V brown-out and power-on-reset block (architecture, section 5).
It is built cell by cell; signoff/bor18.toml signs off each built cell, and signoff/pending holds the rest.
Built: the PNP array of the reference (issue 10).

## The PNP array bor18_pnp

### What it is

| item | value |
|---|---|
| description | designs/bor18/pnp.tcl, read by the layout generator (danis/magic/pnp.tcl) and the netlist writer (danis/pnpnet.tcl) |
| device | sky130_fd_pr__pnp_05v5_W3p40L3p40, the kit's fixed layout, placed by Magic's device generator |
| devices | 25 instances, each its own: Q1 (1), Q8 (8), dummies (16) |
| arrangement | 5 x 5 on the generator's 6.44 um pitch; Q1 at the centre, Q8's eight devices around it, 16 dummies around those |
| ratio | 1 : 8, common centroid (the description's checker refuses any other centroid) |
| dummies | emitter tied to base (B) by metal 1 |
| guard ring | p+ substrate tap (psubdiff, local interconnect, metal 1), 0.41 um wide, 0.40 um beyond the devices' cells, on VSS |
| ports | E1 (Q1's emitter), E8 (Q8's emitters), B (all bases) on metal 3 bars; VSS on the ring's metal 1 |
| collector | the substrate: every collector is VSS; a substrate PNP has no collector of its own |
| design current | 100 nA into E1 and 100 nA into E8 (the reference's; issue 11 may move it) |
| drawn outline | 36.88 x 34.08 um (`make bor18`) |
| area | 1,266.1 um2 (bor18_pnp.area_um2 of `signoff run signoff/bor18.toml` at commit 5ebe944) |
| wiring | 52.1 fF (bor18_pnp.wiring_fF, same run); wire resistance is not extracted (parasitics "c") |

Wiring in each row: a metal 2 track for E8 (0.60 um below the emitters' centre) where the row holds a
device of Q8, one for E1 (0.60 um above) where it holds Q1, and one for B over the top side of every
base ring. Each device lands on its track through a via 1; each base through a metal 1 pad with two
contacts to the base ring. The tracks end on the metal 3 bars outside the ring: B and E8 on the left,
E1 on the right.

The tracks' resistance is left out of the extraction. A calculation: a 0.32 um metal 2 track 40 um long is
about 125 squares, about 16 Ohm at 0.125 Ohm a square; at 1 uA that is 16 uV, 0.03 % of dVBE.

### Why pnp_05v5_W3p40L3p40 (finding R22)

The plan named pnp_05v5_W0p68L0p68. Its card's emission coefficient is 1.028, which alone puts dVBE 2.8 %
above (kT/q) ln 8; the base current's dependence on current density adds more. Schematic runs of a 1 : 8
pair (one Q1, eight instances of Q8), every corner at -40, 27 and 125 C, nominal R and C
(`tclsh tools/pnp_devices.tcl`, commit 5ebe944):

| device | emitter current | least dvbe_err_pct | greatest dvbe_err_pct |
|---|---|---|---|
| pnp_05v5_W0p68L0p68 | 30 nA | 3.17 % (sf +125 C) | 4.15 % (fs +27 C) |
| pnp_05v5_W0p68L0p68 | 100 nA | 3.26 % (sf +125 C) | 4.08 % (fs +27 C) |
| pnp_05v5_W0p68L0p68 | 1 uA | 4.54 % (sf -40 C) | 5.49 % (fs +27 C) |
| pnp_05v5_W3p40L3p40 | 30 nA | 1.63 % (sf +125 C) | 2.45 % (fs -40 C) |
| pnp_05v5_W3p40L3p40 | 100 nA | 1.39 % (sf +125 C) | 1.77 % (fs -40 C) |
| pnp_05v5_W3p40L3p40 | 1 uA | 1.03 % (sf -40 C) | 1.33 % (fs +125 C) |

No current brings pnp_05v5_W0p68L0p68 within the project row's 3 %: three attempts (30 nA, 100 nA and 1 uA)
miss it at every point. pnp_05v5_W3p40L3p40 (emission coefficient 1.0009) meets it with 1.2 points to spare.
It also lowers VEB at 100 nA by about 60 mV (619 mV against 680 mV at tt, 27 C), which the reference's
headroom needs (finding R1), and its IS mismatch is 0.22 % a device where the small one's is 1.66 %.
The price is area: 1,266 um2 with the ring, where the plan budgeted 650 um2.

### The dVBE bench (designs/bor18/benches/dvbe.sp)

Circuit: B and VSS at 0 V; a current source into E1 and one into E8, equal.
Stimulus: 100 nA, then 1 uA.
Figures: dvbe_mv = V(E1) - V(E8); dvbe_err_pct = 100 x (dVBE - (kT/q) ln 8) / ((kT/q) ln 8), with T the
run's temperature, which the deck reads from the circuit (ngspice's temper); veb1_mv = V(E1).

On the extracted array (`signoff sim signoff/bor18.toml dvbe`, commit 5ebe944):

| corner | temp (C) | dVBE at 100 nA (mV) | error (%) | VEB(Q1) (mV) | dVBE at 1 uA (mV) | error (%) | VEB(Q1) (mV) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 42.493 | 1.71 | 757.3 | 42.255 | 1.14 | 804.1 |
| tt | +27 | 54.605 | 1.52 | 619.3 | 54.423 | 1.19 | 679.6 |
| tt | +125 | 72.374 | 1.44 | 404.6 | 72.283 | 1.31 | 484.6 |
| ss | -40 | 42.552 | 1.85 | 760.6 | 42.282 | 1.20 | 807.5 |
| ss | +27 | 54.646 | 1.60 | 623.4 | 54.447 | 1.23 | 683.7 |
| ss | +125 | 72.412 | 1.50 | 409.9 | 72.304 | 1.34 | 489.9 |
| ff | -40 | 42.430 | 1.56 | 753.5 | 42.227 | 1.07 | 800.2 |
| ff | +27 | 54.555 | 1.43 | 614.5 | 54.398 | 1.14 | 674.8 |
| ff | +125 | 72.333 | 1.38 | 398.4 | 72.263 | 1.29 | 478.4 |
| sf | -40 | 42.488 | 1.70 | 758.0 | 42.225 | 1.07 | 804.8 |
| sf | +27 | 54.598 | 1.51 | 621.2 | 54.403 | 1.15 | 681.4 |
| sf | +125 | 72.368 | 1.43 | 408.1 | 72.261 | 1.28 | 488.1 |
| fs | -40 | 42.470 | 1.66 | 754.8 | 42.251 | 1.13 | 801.6 |
| fs | +27 | 54.576 | 1.47 | 615.6 | 54.420 | 1.18 | 675.9 |
| fs | +125 | 72.353 | 1.41 | 399.2 | 72.283 | 1.31 | 479.3 |

Row dvbe_err_pct (-3 to 3 %): met at all 15 points, both currents; 1.07 % to 1.85 % (ss, -40 C, 100 nA).
The schematic gives the same figures at every point, to the printed digits (`signoff sim signoff/bor18.toml
dvbe --schematic`, same commit): at DC only the devices count. tools/pnp_devices.tcl runs the kit library's
process corners with nominal R and C, where signoff pairs them with their R and C corners; that moves
dvbe_err_pct by up to 0.11 points (ss, -40 C, 100 nA: 1.74 % there, 1.85 % here).

Over 40 mismatch samples at tt, 27 C, 100 nA: sigma(dVBE) = 0.0774 mV (stretch row dvbe_sigma_mv).
A calculation from the card: IS mismatch 0.13 x 1.662 % = 0.216 % a device and BF mismatch
0.45 x 5.537 % = 2.49 % a device, the latter moving the collector's share of the emitter current by
2.49 % / (BF + 1), about 0.13 % at BF = 18.7. With Q8's eight devices averaging sqrt(8):
VT x sqrt(1 + 1/8) x sqrt(0.216 %^2 + 0.13 %^2) = 25.85 mV x 1.061 x 0.25 % = 0.069 mV, 11 % under the
40-sample figure, whose own sampling error is about 11 %.

### Its share of the untrimmed trip sigma (finding R8)

The reference's VREF = (R3/R1) dVBE + (R3/R2) VEB. From the table, dVBE rises 0.181 mV/K and VEB falls
2.06 to 2.19 mV/K at 100 nA, so a flat VREF needs R3/R1 about 11.6 x R3/R2; with VREF = 0.6 V that is
R3/R2 = 0.48 and R3/R1 = 5.6. dVBE's 0.0774 mV then moves VREF by 0.43 mV, and VEB's 0.076 mV (veb1_mv
over the same samples) by 0.04 mV; the trip point, VREF x 1.6 V / 0.6 V, by 1.15 mV and 0.1 mV. The plan's
budget held about 7 mV for the PNP with pnp_05v5_W0p68L0p68 (docs/review.md, R8).

### The guard ring and its query

`tclsh bin/danis ring LAYOUT.mag` loads a layout in Magic (danis/magic/ringcheck.tcl), takes the devices'
outline from the instances of the kit's PNP cells, reads the layout's own p+ tap (psubdiff and its
contacts), and fails unless that tap closes around the outline (danis/ring.tcl: a flood from the devices
through the plane cut on every edge; each side's uncovered range names the gap). Its tests (tests/ring.test):

| case | verdict |
|---|---|
| the whole ring; bor18_pnp as `make bor18` draws it; two devices, in either order | pass |
| a gap of one grid step (5 nm) in a side; a gap of 0.27 um, the least tap spacing; a corner open by 5 nm | fail, the gap named |
| a ring missing its right side | fail, the side named |
| a ring of n+ tap (nsubdiff) | fail, as the wrong type |
| a missing file; a garbled file; a ring around no PNP; a ring around one of two devices | fail |

The fault no_guard_ring (tests/faults/no_guard_ring.patch) draws the array without its ring; signoff's
faults check rebuilds it with `make bor18` and runs the query, which fails with "no p+ tap ring closes
around 25 PNP devices".

## The reference (issue 11, begun)

### Its circuit, as far as it is built
A current-mode (Banba) core: ref_p1 feeds Q1's emitter A and R2a, ref_p2 feeds node B (R1 to Q8's
emitters, and R2b), ref_p3 feeds R3, whose voltage is VREF. The loop amplifier holds A and B equal, so
that each branch carries dVBE/R1 + VEB/R2. The amplifier is an nfet_01v8 pair (amp_in1 on B, amp_in2 on
A) with a pfet mirror load (amp_pl, amp_po) on a tail (amp_nt) biased from the core (ref_pb into
amp_nb). A start-up pulls the gate line VG down while X is low (no core current) or while VREF is low.
The resistors (designs/bor18/res.tcl), the schematic (designs/bor18/bor18_ref.spice) and its layout
(below) are built; RDY and the start-up bench are not.

Design choices, each from a schematic run of the prototype on 2026-12-25 (not committed; the committed
schematic comes with the resistors):

| choice | why |
|---|---|
| a single-stage amplifier whose two drains both follow VDD (amp_pl's diode and VG) | VG must move with VDD by 0.25 V from 1.55 to 1.8 V; with both drains moving alike the pair's output conductance cancels, and VREF moved by at most 0.15 mV over that range at every corner and temperature (nominal R and C) |
| nfet_01v8 for the pair, not nfet_01v8_lvt | the headroom table (`tclsh tools/headroom_pair.tcl`, from the characterisation's tables and the array's VEB at 100 nA, VDD 1.55 V): the tail's least Vds (VEB - VGS) is 0.139 V with nfet_01v8 and 0.219 V with nfet_01v8_lvt, both at fs, 125 C; the output's least Vds (VG - tail) is 0.193 V and 0.091 V, both at sf, -40 C. nfet_01v8's least margin (0.139 V) is the larger. In the prototype the tail sat at 0.118 V at fs, 125 C |
| amp_in2 of 11 copies against amp_in1's 10 | with A = B and no PNP current (A = B = I x R2) the amplifier had no reason to move: the prototype started with VREF resting at 0.1 V at tt, 27 C and ss, -40 C on a 1 V/ms ramp. The 1.1 ratio adds n VT ln 1.1 (3.2 mV at 27 C) that pulls VG down there, and a PTAT voltage to dVBE at the operating point |
| the start-up releases on VREF, not on any current | releasing once any current flowed left the core in that resting state; releasing on the core's current alone (a mirror pulling SU up) latched the start-up on after a 1 us ramp (VG 0.18 V, VREF at VDD). su_na on VREF releases it at every corner on both ramps |
| ref_p3 at 15 devices to ref_p1's 29 (0.517) | sigma_max_pct 0.5 into R3 (R13); 1,654 um2 |

### Its sources, sized by DANIS
`danis size designs/bor18/sources.tcl` (record designs/bor18/sizes.tcl; 7.2 s on one core):

| source | kind | current | vds (V) | bound | stack | area (um2) |
|---|---|---|---|---|---|---|
| ref_p1 | source | 200 nA | 0.7 to 1.45 | rout 500 MOhm | stk_p_a_n8_f1_w16_l1_m29 | 3,257.4 |
| ref_p2 | mirror of ref_p1, 29 : 29 | 200 nA | 0.7 to 1.45 | rout 500 MOhm, sigma 1 % | same | 3,257.4 |
| ref_p3 | mirror of ref_p1, 15 : 29 | 103 nA | 0.8 to 1.3 | rout 1 GOhm, sigma 0.5 % | m15 | 1,653.8 |
| ref_pb | mirror of ref_p1, 4 : 29 | 27.6 nA | 0.8 to 1.45 | current within 20 % | m4 | 424.9 |
| ref_ps, ref_pu | mirror of ref_p1, 1 : 29 | 6.9 nA | 0.1 to 1.8 | current within 50 % | one copy | 116.2 each |
| amp_nb | source | 25 nA | 0.12 to 0.6 | | stk_n_a_n2_f1_w2_l1 | 17.1 |
| amp_nt | mirror of amp_nb, 1 : 1 | 25 nA | 0.12 to 0.45 | rout 100 MOhm | same | 17.1 |
| amp_pl | source | 12.5 nA | 0.5 to 1.1 | | stk_p_a_n7_f1_w16_l1_m10 | 935.9 |
| amp_po | mirror of amp_pl, 1 : 1 | 12.5 nA | 0.5 to 1.2 | rout 5 GOhm, sigma 0.9 % | same | 935.9 |

Areas are signoff's (CELL.area_um2). Asked first, a symmetrical amplifier with three 0.5 % mirrors came
to 22,900 um2, and an nfet output mirror of 10 GOhm at 12.5 nA was out of reach (3.3 GOhm at ss, -40 C
with 12,165 um2): the single-stage amplifier above replaced it.

### The pred bench
Every sized source driven as the block drives it: a source at its sized gate bias (abs(Vgs) of its own
stack as a diode at its current, tt, 27 C), a mirror on a diode of its reference's stack fed with the
reference's current; its output at each end of its own vds range; on the extracted cells
(`signoff sim signoff/bor18.toml pred`, 2026-12-25, before the commit that adds it):

| corner | largest current_err_pct | largest rout_err_pct |
|---|---|---|
| tt | 0.38 % (amp_nt) | 5.58 % (amp_nt) |
| ss | 1.87 % (amp_nb) | 10.38 % (amp_nt) |
| ff | 2.12 % (amp_nb) | 8.98 % (amp_nt) |
| sf | 2.33 % (amp_nb) | 9.57 % (amp_nt) |
| fs | 1.82 % (amp_nb) | 9.76 % (amp_nt) |

Rows pred_current_err_pct and pred_rout_err_pct (tt, at most 10 %): met. The stretch row
pred_rout_err_corners_pct misses at ss by 0.38 points, on amp_nt, whose range starts at 0.12 V, near
its knee. The prototype put the tail at 0.118 V at fs, 125 C, just under the 0.12 V that its spec
holds: open, with the reference's headroom table.

### The reference on its schematic
`signoff sim signoff/bor18.toml ref --samples 40` (2026-12-25, the commit that adds the bench; 64 s on
8 cores, 7 CPU-minutes):

| figure | least | greatest | row |
|---|---|---|---|
| VREF at VDD 1.8 V, 5 corners x -40/27/125 C | 597.75 mV (sf, -40 C) | 601.03 mV (ss, 27 C) | printed |
| vref_reg_mv, VREF(1.55 V) - VREF(1.8 V) | -0.136 mV (sf, 125 C) | 0.017 mV (fs, -40 C) | -2 to 2 mV: met on the schematic |
| iq_ua, the reference's supply current | 0.522 uA (sf, -40 C) | 0.709 uA (fs, 27 C) | at most 0.9 uA: met on the schematic |
| sigma/mean of VREF, 40 samples, tt, 27 C | | 0.911 % | at most 0.75 %: missed |

ngspice applies no temperature coefficient to the resistors' bodies (R6): VREF's flatness above is
ngspice's, not the card's. With the card's body coefficient applied as a length factor on every
segment (`tclsh tools/card_tc.tcl`, schematic, tt, VDD 1.8 V, 2026-12-25):

| temp (C) | body factor | VREF, ngspice (mV) | VREF, card (mV) | shift (mV) | at the 1.6 V trip (mV) |
|---|---|---|---|---|---|
| -40 | 1.1720 | 598.78 | 597.39 | -1.39 | -3.7 |
| +27 | 0.9951 | 600.44 | 600.49 | +0.06 | +0.2 |
| +125 | 0.7800 | 598.99 | 602.96 | +3.97 | +10.6 |

The plan's hand estimate (issue 7, case 2) was +11 mV and -4 mV at the trip. The resistors scale
alike, so the ratios R3/R1 and R3/R2 hold; the shift is VEB's, at the PNPs' changed current.

The mismatch budget, from the parts' own figures (a calculation; the 40-sample figure is 0.91 %):

| part | its sigma | into VREF |
|---|---|---|
| ref_p3 against ref_p1 (R3's current) | 0.5 % (sizer) | 0.5 % |
| R3, 0.35 x 737 um | 4.64 %/sqrt(258 um2) = 0.29 % | 0.29 % |
| amplifier load amp_pl/amp_po | 0.9 % x n VT = 0.30 mV | 0.30 / 57.8 mV x 1/2 = 0.26 % |
| ref_p2 against ref_p1 (dVBE's current ratio) | 1 % x VT = 0.26 mV | 0.22 % |
| the pair amp_in1/amp_in2 | about 0.25 mV | 0.22 % |
| R2a, R2b, 0.35 x 789 um each | 0.27 % each | 0.19 % |
| R1, 1.41 x 370 um | 0.20 % | 0.10 % |
| the PNP array | 0.077 mV of dVBE | 0.07 % |
| root sum of squares | | 0.74 % |

The row needs the larger terms cut: ref_p3 and R3 first.

| attempt | what | sigma/mean of VREF | area of the sized sources |
|---|---|---|---|
| 1 | as built: ref_p2 1 %, ref_p3 0.5 %, amp_po 0.9 % | 0.911 % (40 samples, schematic) | 10,732 um2 |
| 2 | the sizer asked for ref_p2 0.5 %, ref_p3 0.35 %, amp_po 0.5 % (`danis size` on a copy of sources.tcl, 2026-12-25) | not simulated | 34,400 um2 (ref_p1 and ref_p2 9,321 each, ref_p3 4,715, amp_pl and amp_po 4,678 each): beyond what the block's 40,000 um2 leaves for them |

The 1.55 V supply keeps the core's pfets in weak inversion (VG must stay above the amplifier's tail
node), where a mirror's current mismatch falls only with gate area. Open: a third attempt, and the
sigma budget between the reference, the comparator and the ladder (R8, R13).

A first start-up bench (not committed): on the schematic at tt, 27 C, from all nodes at 0 V with VDD
rising to 1.8 V in 1 us, VREF reached 600.4 mV and stayed within 1 % of it from 61.8 us after the
ramp; the same deck's second run, at 1 V/ms, ended with VREF at -6.7 V: at 0.88 ms (VDD 0.88 V) VREF
left for -530 V, a divergence of the solution at the sign-off's gmin of 1e-18 S. With ngspice's default
gmin (1e-12 S) the same run ended at 600.47 mV, within 1 % of it before the ramp reached 1.8 V. Each run
took about 50 s. The row ref_startup_us waits for RDY and this bench.

Each run of the reference costs about 10 s of ngspice set-up for its 1,100 device instances (R16).
A plain first Newton step made the xhigh_po bodies' voltage-coefficient expressions overflow in 5 of 40
mismatch samples, which voids a run; the bench starts from nodesets near the operating point and
gmin stepping (noopiter), and then ran all 55 points.

### The headroom table (headroom_margin_mv)
`signoff run signoff/bor18.toml -j 8` (2026-12-25), on the schematic at VDD = 1.55 V, 5 corners x
-40/27/125 C; each source's abs(Vds) in the reference minus its knee (1 % below its current at the
top of its own vds range, gate at its Vgs in the reference; swept in 20 mV steps, interpolated):

| source | least margin | where | why |
|---|---|---|---|
| ref_ps | -454 mV | ff, -40 C | the start-up's pull-up of X: X sits at VDD once the core runs, so its Vds is 0 V by design |
| amp_nt | -246 mV | fs, 125 C | the tail's current rises about 10 % from 0.2 to 0.45 V (100 MOhm asked): the 1 % knee sits above the 0.12 to 0.26 V that its drain sees |
| amp_nb | -101 mV | sf, 125 C | a diode: its Vds is its Vgs, under the knee of its own 0.12 to 0.6 V range when hot |
| the other 7 | 329 mV | amp_pl, fs, 125 C | |

The row is missed. Open: the tail's vds range and output resistance asked of the sizer, and whether a
diode and a pull-up that the circuit saturates on purpose belong in this row. The bench took 42 s a point
(37.9 s of it the sweeps of the 10 sources).

### Its layout (bor18_ref)
`danis block-layout designs/bor18/ref_place.tcl designs/bor18/bor18_ref.spice build/bor18`, the last line
of `make bor18`, draws build/bor18/mag/bor18_ref.mag and build/bor18/gds/bor18_ref.gds in about 2 s.
danis::block (danis/block.tcl, pure Tcl) reads the subcircuit, each cell's pin order (its .subckt line in
build/bor18/spice) and pin rectangles (its port labels in build/bor18/mag), and computes the plan;
danis/magic/block.tcl paints it. The cells stay subcells; nothing of them is redrawn.

| part | what |
|---|---|
| rows | designs/bor18/ref_place.tcl: five rows, cells 1.5 um apart (n-wells 1.27 um apart, nwell.2a), bottoms on one line; ref_p1 and ref_p2 (the longest row, 172 um) at the bottom; rows 1 and 3 (from 1) flipped in y, so that each faces the row above and shares its channel; the PNP array and the resistors on top |
| channels | below each row and above the top one: a metal 2 track a net that a pin sends there, 0.4 um wide (VDD and VSS 0.8 um), 0.3 um apart and 0.3 um from the rows; at least 1.5 um high between two rows |
| straps | from each pin a vertical metal 3 strap, 0.34 um wide, to its net's track: on a metal 1 pin through a via 1 with a via 2 stacked on it, on the PNP array's metal 3 bars directly; a pin goes the way of its cell's nearer edge |
| trunks | a net with tracks in two channels or more: a vertical metal 3 trunk left of the rows, a via 2 on each of its tracks |
| labels | every net of the subcircuit on its trunk or lowest track, VG, A, B and X among them; the subcircuit's ports as ports |

Metal 3 crosses every cell, because only the PNP array uses it (its bars); the plan's metal 2 lies in the
channels and in the pads of the vias on metal 1 pins. Each place of a via on a pin, from the pin's middle outwards, is checked against the cell's
own metal read from its .mag (spacing 0.14 um on metal 1 and 2, 0.30 um on metal 3) and the plan's metal;
where it comes nearer than the spacing to the plan's metal of its own net, a bridge fills the gap
(with RDY's cells, straps of VSS, VDD and VG from the two rows at one channel needed it). A pin with no such place fails the plan and is
named.

Sign-off of the layout alone: a scratch configuration build/scratch/layout/ref.toml (signoff/bor18.limits.toml,
the library of signoff/bor18.toml, bor18_ref with this layout), `signoff run build/scratch/layout/ref.toml
--only drc,lvs,pex -j 4`, 2026-12-25; 13 to 15 s on 4 cores:

| schematic | drawn (um) | area_um2 | its cells | drc | lvs | pex wiring |
|---|---|---|---|---|---|---|
| before RDY (at 50e57eb, on a copy of that commit) | 180.500 x 157.025 | 28,289 | 17,451 (62 %) | no violation | 1,047 devices, 3 ports match | 2,386 fF |
| with RDY (0a84b54) and its 11 instances placed (80e642e) | 181.900 x 165.575 | 30,064 | 20,225 (67 %) | no violation | 1,153 devices, 4 ports match | 2,735 fF |

area_um2 is signoff's figure; its cells are the sum of the cells' own area_um2. The rest is the
channels (25.4 um of the height without RDY, 33.4 um with it), the trunks left of the rows (8.5 um of
the width for 10 nets, 9.9 um for 12) and rows shorter than the longest.

Open: signoff/bor18.toml still gives bor18_ref no layout, so its benches (ref, headroom) run on the
schematic; none of them was run on this layout's extraction.
