# bor18: the block's cells as built

bor18 is the 1.8 V brown-out and power-on-reset block (architecture, section 5).
It is built cell by cell; signoff/bor18.toml signs off each built cell, and signoff/pending holds the rest.
Built: the PNP array, the reference with RDY, the trim ladder with its mux, the comparator and the
output stage with the release timer.

## The PNP array bor18_pnp

### What it is

| item | value |
|---|---|
| description | designs/bor18/pnp.tcl, read by the layout generator (danis/magic/pnp.tcl) and the netlist writer (danis/pnpnet.tcl) |
| device | sky130_fd_pr__pnp_05v5_W0p68L0p68, the kit's fixed layout, placed by Magic's device generator; no other PNP is accepted |
| devices | 40 instances, each its own: Q1 (2), Q8 (16), dummies (22) |
| arrangement | 8 x 5 on the generator's 3.72 um pitch; Q1's two devices side by side at the centre, Q8's sixteen around them, 22 dummies on the border |
| ratio | 1 : 8 drawn as 2 : 16, common centroid (the description's checker refuses any other centroid) |
| dummies | emitter tied to base (B) by metal 1 |
| guard ring | p+ substrate tap (psubdiff, local interconnect, metal 1), 0.41 um wide, 0.40 um beyond the devices' cells, on VSS |
| ports | E1 (Q1's emitters), E8 (Q8's emitters), B (all bases) on metal 3 bars; VSS on the ring's metal 1 |
| collector | the substrate: every collector is VSS |
| design current | 100 nA into E1 and 100 nA into E8; in the reference Q8 carries 100.6 nA (dVBE plus the pair's offset over R1, schematic, tt, 27 C, 2026-12-26) |
| drawn outline | 34.44 x 20.48 um (`make bor18`) |
| area | 713.9 um2 (bor18_pnp.area_um2, `signoff run signoff/bor18.toml --only drc,lvs,pex`, 2026-12-26) |

Wiring in each row: a metal 2 track for E8 (0.25 um below the emitters' centre) where the row holds a
device of Q8, one for E1 (0.25 um above) where it holds Q1, and one for B over the top side of every
base ring. Each device lands on its track through a via 1 on its emitter; each base through a metal 1
pad with two contacts to the base ring. The tracks end on the metal 3 bars outside the ring: B and E8
on the left, E1 on the right. The tracks' resistance is left out of the extraction; a 0.32 um metal 2
track 35 um long is about 14 Ohm, 1.4 uV at 100 nA.

Two devices of Q1 against sixteen of Q8 average each side's IS mismatch (1.66 % a device in the card)
over twice the devices of a 1 : 8 array of single units, which halves the array's share of the
untrimmed trip sigma.

### The device

The specification names pnp_05v5_W0p68L0p68. Its card's emission coefficient is NF = 1.028, so its dVBE
lies above (kT/q) ln 8 by 2.8 % from NF alone, and by 3.2 to 4.6 % in all (the table below). The project
row dvbe_err_pct (-3 to 3 %) compares with (kT/q) ln 8 and is out of reach with this device: it stands in
signoff/pending with its best figure and three attempts, which signoff/bor18.toml records as the row's
out_of_reach.

| attempt | run | dvbe_err_pct |
|---|---|---|
| 1 | 1 : 8 of single units at 30 nA, schematic, 15 points (`tclsh tools/pnp_devices.tcl`, 2026-12-25) | 3.17 to 4.15 % |
| 2 | at 100 nA: the same schematic; the extracted 2 : 16 array (2026-12-26) | 3.26 to 4.08 %; 3.19 to 4.12 % |
| 3 | at 1 uA: the same schematic; the extracted 2 : 16 array | 4.54 to 5.49 %; 3.97 to 4.63 % |

The array was first drawn with pnp_05v5_W3p40L3p40 (NF 1.0009), which met dvbe_err_pct with 1.07 to
1.85 % and took 1,266 um2 with its ring. It is reverted: the device is the specification's.

The row dvbe_card_err_pct holds the array to its card instead: dVBE at the design current against
NF(T) (kT/q) ln 8, with NF(T) = nf (1 + tnf1 dT + tnf2 dT^2), dT = T - tref, read by danis::pnpcard from
the kit's models_bjt.spice (nf 1.028, tnf1 1.972e-6, tnf2 -8.8e-7, tref 30; test pnpcard-1.1). The
ratio 8 is the description's (16 over 2).

### The dVBE bench (designs/bor18/benches/dvbe.sp)

Circuit: B and VSS at 0 V; a current source into E1 and one into E8, equal.
Stimulus: 100 nA, then 1 uA.
Figures: dvbe_mv = V(E1) - V(E8); dvbe_err_pct = 100 x (dVBE - (kT/q) ln 8) / ((kT/q) ln 8), with T the
run's temperature, which the deck reads from the circuit (ngspice's temper); veb1_mv = V(E1). The post
script designs/bor18/benches/dvbe_post.tcl prints dvbe_card_err_pct from the run's log.

On the extracted array (`signoff sim build/scratch/pnp/pnp.toml dvbe --corner C --at temp=-40,27,125`, a
scratch configuration of the array alone, 2026-12-26; the same figures in the run of
`signoff run` below):

| corner | temp (C) | dVBE at 100 nA (mV) | dvbe_card_err_pct | VEB(Q1) (mV) | dVBE at 1 uA (mV) | VEB(Q1) at 1 uA (mV) |
|---|---|---|---|---|---|---|
| tt | -40 | 43.406 | 1.52 | 790.7 | 43.470 | 838.9 |
| tt | +27 | 55.971 | 1.23 | 661.2 | 56.252 | 723.4 |
| tt | +125 | 73.640 | 1.19 | 459.1 | 74.357 | 541.4 |
| ss | -40 | 43.445 | 1.61 | 794.1 | 43.500 | 842.3 |
| ss | +27 | 56.003 | 1.29 | 665.4 | 56.276 | 727.6 |
| ss | +125 | 73.660 | 1.22 | 464.5 | 74.377 | 546.8 |
| ff | -40 | 43.357 | 1.40 | 786.8 | 43.438 | 834.9 |
| ff | +27 | 55.938 | 1.17 | 656.3 | 56.226 | 718.5 |
| ff | +125 | 73.620 | 1.16 | 452.9 | 74.337 | 535.1 |
| sf | -40 | 43.397 | 1.49 | 791.8 | 43.432 | 839.9 |
| sf | +27 | 55.963 | 1.22 | 663.6 | 56.208 | 725.8 |
| sf | +125 | 73.628 | 1.17 | 463.2 | 74.303 | 545.4 |
| fs | -40 | 43.383 | 1.46 | 788.1 | 43.482 | 836.2 |
| fs | +27 | 55.956 | 1.20 | 657.2 | 56.268 | 719.5 |
| fs | +125 | 73.636 | 1.18 | 453.5 | 74.375 | 535.8 |

dvbe_card_err_pct (-2 to 2 %) is met at all 15 points, 1.16 to 1.61 % (ss, -40 C). VEB(Q1) at 100 nA is
about 42 mV above the larger device's (661 against 619 mV at tt, 27 C).

The row's tests (tests/bor18.test, tests/pnpcard.test) run the deck in ngspice on netlists of their own:

| netlist | dvbe_card_err_pct | row |
|---|---|---|
| the array's schematic, 125 C | within -2 to 2 % (dvbe_err_pct over 3 %) | met |
| a copy without one device of Q1 (1 : 16) | about +33 % | fails |
| a copy without one device of Q8 (2 : 15), -40, 27, 125 C | -1.67, -1.91, -1.95 % | met: a listed miss (tests/misses) |
| Q8 as one instance with mult=8 | dvbe_err_pct near -100 % | fails |

One missing device of sixteen lowers dVBE by (kT/q) ln (16/15), 3.0 %, and the healthy array sits 1.2 to
1.6 % above the card's value, so the row cannot see it; LVS of the array and of the reference does.

Over 40 mismatch samples at tt, 27 C, 100 nA: sigma(dVBE) = 0.422 mV (stretch row dvbe_sigma_mv) and
sigma(VEB of Q1) = 0.397 mV. A calculation from the card: IS mismatch 1.662 % a device, and BF mismatch
5.537 % moving the collector's share of the emitter current by 5.537 % / (BF + 1), 0.29 % at BF = 18.4;
1.69 % a device, over two devices for Q1 and sixteen for Q8: sqrt(1.69^2 / 2 + 1.69^2 / 16) = 1.27 %,
times NF kT/q = 26.59 mV: 0.336 mV, 20 % under the 40-sample figure, whose own sampling error is about
11 %.

### Its share of the untrimmed trip sigma (finding R8)

VREF = (15/29) R3 (dVBE'/R1 + VEB/R2), dVBE' being dVBE plus the amplifier's built-in offset. At tt, 27 C
half of the core's 200 nA is dVBE'/R1 (59.5 mV over 591 kOhm). dVBE's 0.422 mV then moves VREF by
600 mV x 0.422 / 59.5 x 0.5 = 2.13 mV (0.355 %), and VEB's 0.397 mV by 600 mV x 0.397 / 661 x 0.5 =
0.18 mV; the trip point, VREF x 1.6 V / 0.6 V, by 5.7 mV and 0.5 mV. The larger device's array gave 1.15 mV
at the trip.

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
around 40 PNP devices".

## The reference (issue 11)

### Its circuit
A current-mode (Banba) core: ref_p1 feeds Q1's emitter A and R2a, ref_p2 feeds node B (R1 to Q8's
emitters, and R2b), ref_p3 feeds R3, whose voltage is VREF. The loop amplifier holds A and B equal, so
that each branch carries dVBE/R1 + VEB/R2. The amplifier is an nfet_01v8 pair (amp_in1 on B, amp_in2 on
A) with a pfet mirror load (amp_pl, amp_po) on a tail (amp_nt) biased from the core (ref_pb into
amp_nb). A start-up pulls the gate line VG down while X is low (no core current) or while VREF is low.
RDY (below) says that VDD is above its threshold and the reference runs. The resistors
(designs/bor18/res.tcl), the schematic (designs/bor18/bor18_ref.spice) and its layout (below) are built.
Ports: VDD, VSS, VREF, RDY and RH, the tap of the trim ladder that RDY compares (9/21 of VDD).

Design choices, each from a schematic run of the prototype on 2026-12-25 (not committed; the committed
schematic comes with the resistors):

| choice | why |
|---|---|
| a single-stage amplifier whose two drains both follow VDD (amp_pl's diode and VG) | VG must move with VDD by 0.25 V from 1.55 to 1.8 V; with both drains moving alike the pair's output conductance cancels, and VREF moved by at most 0.15 mV over that range at every corner and temperature (nominal R and C) |
| nfet_01v8 for the pair, not nfet_01v8_lvt | the headroom table (`tclsh tools/headroom_pair.tcl`, from the characterisation's tables and the array's VEB at 100 nA, VDD 1.55 V): the tail's least Vds (VEB - VGS) is 0.139 V with nfet_01v8 and 0.219 V with nfet_01v8_lvt, both at fs, 125 C; the output's least Vds (VG - tail) is 0.193 V and 0.091 V, both at sf, -40 C. nfet_01v8's least margin (0.139 V) is the larger. In the prototype the tail sat at 0.118 V at fs, 125 C |
| amp_in2 of 11 copies against amp_in1's 10 | with A = B and no PNP current (A = B = I x R2) the amplifier had no reason to move: the prototype started with VREF resting at 0.1 V at tt, 27 C and ss, -40 C on a 1 V/ms ramp. The 1.1 ratio adds n VT ln 1.1 (3.2 mV at 27 C) that pulls VG down there, and a PTAT voltage to dVBE at the operating point |
| the start-up releases on VREF, not on any current | releasing once any current flowed left the core in that resting state; releasing on the core's current alone (a mirror pulling SU up) latched the start-up on after a 1 us ramp (VG 0.18 V, VREF at VDD). su_na on VREF releases it at every corner on both ramps |
| ref_p3 at 15 devices to ref_p1's 29 (0.517) | sigma_max_pct 0.5 into R3 (R13); 1,654 um2 |

### RDY
RDY = NOR(VH, SU, VS), three conditions:

| signal | low when | how |
|---|---|---|
| VH | VDD is above 1.40 V | comparator 1: RH (9/21 of VDD, from the ladder) against both VF, VREF through a 5 us filter (res_rdf, about 5 MOhm, into rdy_cf, about 0.9 pF), and VREF itself; an nfet_01v8_lvt pair, rdy_in on RH and on VF, with an rdy_iq on each side, on RH and on VREF (an eighth of rdy_in's width, but about as strong: its 0.84 um fingers carry 6.9 nA where rdy_in's carry 6.6 nA at equal gates, schematic op, tt, -40 C), on rdy_nt (55 nA), loaded on the RH side alone by rdy_po (27.6 nA, half the tail), so that it turns where RH = VF = VREF at any temperature. The filter holds VF through a dip that sags VREF; rdy_iq on VREF holds VH high while VREF runs above RH after the start-up's kick and VF still lags |
| SU | the start-up has let go | the start-up's own enable: the core carries current (X high) and VREF is above su_na's threshold |
| VS | VF is above A70 | comparator 2: the same pair on rdy_ns (55 nA), loaded on the VF side by rdy_ps (27.6 nA, half the tail); A70 is 7/10 of VEB, a tap of R2a (6 and 14 segments; at 3/4 it sat 8 mV under VREF at -40 C with the 2 : 16 array, whose VEB is 786 mV there). With the PNPs off, VREF is 0.48 of A (R3's 12/23 of R2's current) and under A70; under its floor the reference's current and VREF fall, VEB only by its logarithm, so a sagging VREF drops RDY |

The NOR's nfets are nfet_01v8, four times as wide as its three series pfets (L = 1 um), so that it
turns before VH has risen far. rdy_cc (a pfet's gate from RH to VDD) passes part of a fast edge of
VDD to RH at once.

How it came to this, each step a schematic or extracted run of 2026-12-25 (build/scratch, not committed):

| attempt | what was seen | change |
|---|---|---|
| comparator 1 alone, nfet_01v8 pair of one 1.68 um finger, RH from a 17 MOhm divider inside the cell | the pair's tail sat at 34 mV at fs, -40 C: RDY fell at 1.459 V on the 1 V/ms ramp; a 50 ns fall to 1.2 V dropped RDY only after 1.4 us | nfet_01v8_lvt pair; rdy_cc on RH |
| the lvt pair | RDY fell at 1.379 to 1.390 V; but at -40 C a dip to 1.2 V takes VDD under the reference's floor, VREF sags to 0.52 V within 1 us, level with RH, and RDY did not fall at four -40 C points; on the rising ramp from 1.1 V RDY rose at 1.227 V (ff, -40 C) and 1.305 V (sf, -40 C) with VREF sagging | VF, the filtered VREF, for the comparator |
| the filter | the dips passed; RDY still rose at 1.282 V on a falling ramp at sf, -40 C, where VREF collapses under its floor faster than RH falls | comparator 2 (VS) |
| comparator 2 | RDY fell at 1.408 to 1.414 V and rose at 1.426 to 1.440 V at the six points tried; every dip passed on the schematic | |
| the supply current | the divider (0.12 uA) put ref_iq_ua at 0.92 to 0.94 uA at ff and fs | RH from the trim ladder's tap: the block's ladder (about 6 MOhm, its own 0.3 uA in the budget) gives it; the benches put a stand-in of the ladder's impedance (res_rdh and res_rdl, 6.6 MOhm) outside the cell |
| the extracted layout | VH holds about 50 fF of wiring across three channels: RDY fell 1.8 us after VDD at tt, -40 C | the comparators and the NOR in two flipped rows that face one channel; the NOR's nfets lvt: 0.48 to 1.28 us at five points |
| rdy_po at 41.4 nA | 1.09 us at ss, -40 C; ref_iq_ua 0.98 uA at ff, 125 C | kept at 27.6 nA |
| the NOR's nfets lvt (kept for the fall) | at ff, 125 C the one on VH conducts at VH's low level (0.17 V), 160 nA through the NOR: ref_iq_ua 0.99 uA | nfet_01v8 again: RDY falls 0.67 to 1.60 us after VDD over the 15 points, rdy_fall_us missed at 10 of them (the run below) |
| comparator 2 on the extracted block, 40 samples at tt, -40 C (2026-12-26) | the re-sized record had left rdy_ps two devices of ref_p1's 23: 18.6 nA in the operating point against the tail's 25.8 nA, 0.72 of it, so the pair turned with VF about 27 mV above A70, which lies 47 mV under VF at -40 C; at 10 of 40 samples VS was high at VDD = 1.8 V (tail 21.5 nA at sample 1) and RDY low | rdy_ps three devices (as ref_pb, whose current the tail's diode carries) and rdy_ns two units: half the tail again; the trim bench then read all 40 samples at -40 C |

The slowest fall, at ss, -40 C, comes from VH's pull-up rather than the comparator. The refdip deck of
that point, rerun with VH, VG and VREF measured (extracted, build/scratch, 2026-12-26, not committed),
shows RH under VF 3 ns after VDD passes 1.40 V; VH then climbs from its low level of 152 mV through
0.3 V at 0.73 us and 0.5 V at 1.48 us, and RDY falls at 1.92 us with VH at 578 mV. The edge takes the
core under its floor (VREF 468 mV 0.6 us after it) and VG does not follow VDD all the way: the core's
abs(Vgs), which rdy_po mirrors, falls from 1.044 V to 1.025 V, about half of rdy_po's current at
-40 C. A faster fall needs rdy_po's current kept through the edge or less on VH; the two levers tried
before (41.4 nA, lvt nfets in the NOR) broke ref_iq_ua.

### Its sources, sized by DANIS
`danis size designs/bor18/sources.tcl` (record designs/bor18/sizes.tcl, `make bor18-record`, 2026-12-26):

| source | kind | current | vds (V) | bound | stack | kit instances | area (um2) |
|---|---|---|---|---|---|---|---|
| ref_p1 | source | 200 nA | 0.7 to 1.45 | rout 500 MOhm | stk_p_a_n2_f1_w16_l4_m23 | 46 | 2,165.3 |
| ref_p2 | mirror of ref_p1, 23 : 23 | 200 nA | 0.7 to 1.45 | rout 500 MOhm, sigma 1 % | same | 46 | 2,165.3 |
| ref_p3 | mirror of ref_p1, 12 : 23 | 104.3 nA | 0.8 to 1.3 | rout 1 GOhm, sigma 0.5 % | stk_p_a_n2_f3_w16_l4_m4 | 24 | 1,103.2 |
| ref_pb | mirror of ref_p1, 3 : 23 | 26.1 nA | 0.8 to 1.45 | current within 20 % | m3 | 6 | 284.0 |
| ref_ps, ref_pu | mirror of ref_p1, 1 : 23 | 8.7 nA | 0.1 to 1.8 | current within 50 % | one copy | 2 each | 103.7 each |
| amp_nb | source | 25 nA | 0.12 to 0.6 | | stk_n_a_n2_f1_w2_l1 | 2 | 15.1 |
| amp_nt | mirror of amp_nb, 1 : 1 | 25 nA | 0.12 to 0.45 | rout 100 MOhm | same | 2 | 15.1 |
| amp_pl | source | 12.5 nA | 0.5 to 1.1 | abs(Vgs) at most 1.05 V; pinned: 7 x 1 um, 16 x Wmin, 10 copies | stk_p_a_n7_f1_w16_l1_m10 | 70 | 935.9 |
| amp_po | mirror of amp_pl, 10 : 10 | 12.5 nA | 0.5 to 1.2 | rout 5 GOhm, sigma 0.9 % | same | 70 | 935.9 |
| rdy_nt | mirror of amp_nb, 2 : 1 | 50 nA | 0.12 to 0.45 | | stk_n_a_n2_f1_w2_l1_m2 | 4 | 26.3 |
| rdy_po | mirror of ref_p1, 3 : 23 | 26.1 nA | 0.1 to 1.8 | current within 50 % | stk_p_a_n2_f1_w16_l4_m3 | 6 | 284.0 |
| rdy_ns | mirror of amp_nb, 2 : 1 | 50 nA | 0.12 to 0.45 | | stk_n_a_n2_f1_w2_l1_m2 | 4 | 26.3 |
| rdy_ps | mirror of ref_p1, 3 : 23 | 26.1 nA | 0.1 to 1.8 | current within 50 % | stk_p_a_n2_f1_w16_l4_m3 | 6 | 284.0 |

Areas are danis::area's outlines. The record holds 290 kit instances (N x F x copies, dummies left out),
where the record of 6288cbc held 830 (stk_p_a_n8_f1_w16_l1_m29 for ref_p1's group and the same
stk_p_a_n7_f1_w16_l1_m10 for amp_pl and amp_po, all on 1 um units, which ref_p1's spec then named).
The steps that led there, each on the reference with the 2 : 16 array:

| record | kit instances | what the reference did |
|---|---|---|
| the 4 um unit and wide fingers, ref_p1's group pinned to 1 um units | 398 | amp_pl took stk_p_a_n8_f1_w16_l4 (abs(Vgs) 0.98 V, 0.76 V before): XL, amp_in1's drain, fell so low that the ref bench found the high-current state (VREF 1.80 V, 1.0 mA; schematic, tt, 27 C) |
| ref_p1's group unpinned (2 x 4 um), amp_pl's gate held to 1.05 V at its worst corner (vgs_max): stk_p_a_n3_f1_w32_l4_m2 | 158 | after the 1 us power-up's overshoot the loop died at sf, -40 C (VREF 10 mV at 150 us) and left the physical range at tt, -40 C: ref_startup_rdy_frac, met before, missed at 2 of 15 points (extracted) |
| the same, amp_pl on 1 um units: stk_p_a_n7_f1_w32_l1_m5 | 216 | all five corners came back at -40 C, but the ref bench's and refdip's operating points found the high-current state at tt, 27 C |
| ref_p1's group on 1 um units again, 6 x 1 um of 32 x Wmin | 394 | the ref and headroom benches' operating points did not converge at -40 C within 26 CPU-minutes; stopped |
| ref_p1's group on 4 um units, amp_pl pinned to the load of 6288cbc | 286 | every row as "The reference on its extracted layout" gives it |

The amplifier's pair (designs/bor18/cells.tcl) moved to 2 x 4 um units at its gate area, 42 kit
instances instead of 168. The extracted reference holds 504 device instances, where it held 1,153.

Asked first, a symmetrical amplifier with three 0.5 % mirrors came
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

### The reference on its extracted layout
`signoff run signoff/bor18.toml -j 8` (2026-12-26, the commit that lands the 2 : 16 array, the re-sized
sources and the metal 4 layout; 3 minutes 14 s on 8 cores, 20.8 CPU-minutes for the whole
configuration), 5 corners x -40/27/125 C on the extracted reference:

| figure | least | greatest | row |
|---|---|---|---|
| VREF at VDD 1.8 V | 595.96 mV (sf, -40 C) | 600.37 mV (ss, 27 C) | printed |
| vref_reg_mv, VREF(1.55 V) - VREF(1.8 V) | -0.493 mV (sf, -40 C) | -0.131 mV | -2 to 2 mV: met |
| iq_ua, the reference's supply current (the ladder's stand-in left out) | 0.591 uA (ss, -40 C) | 0.829 uA (ff, 125 C) | at most 0.9 uA: met |
| sigma/mean of VREF, 40 samples, tt, 27 C | | 0.765 % | at most 0.75 %: missed |
| rdy_fall_v, RDY's fall on the 1 V/ms ramp | 1.388 V (ff, -40 C) | 1.407 V (fs, 27 C) | rdy_threshold_v, 1.30 to 1.45 V: met |
| VREF where RDY falls | 558.6 mV (sf, -40 C) | 596.4 mV (fs, 27 C) | printed |
| rdy_hold_frac, least RDY/VDD over a 1 us dip to 1.5 V | 0.957 (sf, 125 C) | 0.990 | dip_rdy_hold_frac, at least 0.5: met |
| rdy_low_us, RDY low over a 2 us dip to 1.2 V | 0.18 us (ss, -40 C) | 6.37 us (ff, -40 C) | dip_rdy_drop_us, at least 1 us: missed at 4 points |
| rdy_fall_us, from VDD through 1.40 V to RDY's fall | 0.74 us (ff, 125 C) | 1.92 us (ss, -40 C) | at most 1 us: missed at 11 points |
| RDY back after the 1.2 V dip, from VDD's return | 0.06 us | 7.9 us (tt, -40 C) | printed |
| refstart: RDY/VDD 150 us after a 1 us power-up | 0.997 | 1.000 | ref_startup_rdy_frac, at least 0.5: met |
| refstart, 1 V/ms | 0 us | 0 us | ref_startup_us |
| refstart, 1 us | 34.7 us (fs, 27 C) | 123.3 us (sf, -40 C) | ref_startup_us, at most 20 us: missed |

The reference as now built (comparator 2 of RDY at half its tail, rdy_ps three devices and rdy_ns
two units, section "RDY"; comparator 1 reading VREF too), in the `.ci/run` of 9ffb9c0 (2026-12-27),
where the figures moved:

| figure | least | greatest | row |
|---|---|---|---|
| iq_ua | 0.613 uA | 0.859 uA (ff, 125 C) | at most 0.9 uA: met |
| sigma/mean of VREF, 40 samples, tt, 27 C | | no value: sample 5 stops on the xhigh_po expression | at most 0.75 %: 0.907 % in the run of 2026-12-26 |
| rdy_fall_v | 1.379 V | 1.407 V (fs, 27 C) | rdy_threshold_v: met |
| rdy_hold_frac | 0.943 (sf, 125 C) | 0.989 | dip_rdy_hold_frac: met |
| rdy_low_us | 0.20 us (ss, -40 C) | 2.57 us (ff, -40 C) | dip_rdy_drop_us: missed at 5 points |
| rdy_fall_us | 0.68 us (ff, 125 C) | 1.91 us (ss, -40 C) | missed at 10 points |
| refstart, 1 us | | 120.5 us (sf, -40 C) | ref_startup_us: missed |

vref_reg_mv (-0.493 to -0.131 mV) and ref_startup_rdy_frac (0.997 or more) held their figures. The
comparator no longer pulls RDY down early in the 2 us dip, where with 27 mV of offset it flagged VF
as sagging sooner; the dip's misses are the slow fall of rdy_fall_us. The reference alone's VREF
does not see the comparator's currents, so the higher sigma/mean is likely the other draws of the
samples (two more stacks number every later device differently), not isolated.

The fault no_startup is caught (signoff's faults check, same run): without su_pd the power-up leaves
RDY low at all 15 points. In the ref bench 15 of the 55 runs took the operating point's second solve
(designs/bor18/benches/ref.sp).

ngspice applies no temperature coefficient to the resistors' bodies (R6): VREF's flatness above is
ngspice's, not the card's. With the card's body coefficient applied as a length factor on every
segment (`tclsh tools/card_tc.tcl`, schematic with the 2 : 16 array and the re-sized sources, tt, VDD 1.8
V, 2026-12-26):

| temp (C) | body factor | VREF, ngspice (mV) | VREF, card (mV) | shift (mV) | at the 1.6 V trip (mV) |
|---|---|---|---|---|---|
| -40 | 1.1720 | 596.79 | 595.33 | -1.46 | -3.9 |
| +27 | 0.9951 | 599.91 | 599.97 | +0.06 | +0.2 |
| +125 | 0.7800 | 596.93 | 601.18 | +4.24 | +11.4 |

The plan's hand estimate (issue 7, case 2) was +11 mV and -4 mV at the trip. The resistors scale
alike, so the ratios R3/R1 and R3/R2 hold; the shift is VEB's, at the PNPs' changed current.

The mismatch budget of the first build, from the parts' own figures (a calculation, with the larger PNP; the 40-sample figure was 0.91 %):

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
| 1, with RDY | the same loop, RDY added, on the extracted layout | 0.880 % (40 samples) | 10,732 um2 of the loop's sources |
| 2 | the sizer asked for ref_p2 0.5 %, ref_p3 0.35 %, amp_po 0.5 % (`danis size` on a copy of sources.tcl, 2026-12-25) | not simulated | 34,400 um2 (ref_p1 and ref_p2 9,321 each, ref_p3 4,715, amp_pl and amp_po 4,678 each): beyond what the block's 40,000 um2 leaves for them |
| 3 | the same bounds on the 2 : 16 array of pnp_05v5_W0p68L0p68 and the 4 um units (ref_p1's group 2 x 4 um, 23 copies), extracted, 2026-12-26 | 0.765 % (40 samples; its PNP term 0.355 %) | 8,346 um2 |

The 1.55 V supply keeps the core's pfets in weak inversion (VG must stay above the amplifier's tail
node), where a mirror's current mismatch falls only with gate area. Open: a third attempt, and the
sigma budget between the reference, the comparator and the ladder (R8, R13).

### The start-up (ref_startup_us, ref_startup_rdy_frac)
The refstart bench powers the reference up from all nodes at 0 V twice in one ngspice run: VDD rises
to 1.8 V at 1 V/ms (run to 1.82 ms, 20 us past the ramp) and in 1 us (run to 151 us). The row
ref_startup_us is the time from VDD crossing 1.6 V until RDY is high and VREF within 1 % of its
running value, for good, at most 20 us: the least release delay (delay_us), so that the reference
settles before the release timer can end (architecture, section 5.3, recovery). The running value is
VREF at the end of the 1 V/ms run. The row ref_startup_rdy_frac reads RDY/VDD at the end of the 1 us
run, 150 us after the power-up. The fault no_startup leaves su_pd out of the schematic and the
placement; the reference then stays at zero current (VREF 0 V, RDY low, 300 us, schematic, tt, 27 C,
2026-12-25), and ref_startup_rdy_frac fails.

At 1 V/ms the reference regulates from about 1.2 V up and is settled when VDD reaches 1.6 V (0 us).
After a 1 us ramp it is not: the start-up pulls VG down while VDD rises, the core overshoots (VREF at
VDD for a few us), and the loop then settles with the time constant of its gate line, C_G / (gm x
beta): C_G, the core's gates, 15 to 30 pF; gm of the amplifier's pair, 0.38 uS at 13.8 nA a side;
beta = d(B - A)/dVG, about 2.5 (gm of the core, 5.5 uS, on the 460 kOhm that separates B's and A's
impedances). That is 12 to 16 us, and 1 % takes 4.6 of them after the overshoot: 55 to 75 us. The
amplifier's load mirror (amp_pl, amp_po, about 940 um2 each for its 0.9 % sigma) adds a slow pole
that leaves a tail. Attempts, each one run of the 1 us ramp on a copy of the schematic's netlist at
tt, 27 C (build/scratch, 2026-12-25, not committed):

| attempt | change | VREF within 1 % after | seen |
|---|---|---|---|
| 1 | as built | 63 us | overshoot to VDD, undershoot to -5 %, slow return |
| 2 | the amplifier's bias doubled (a second ref_pb): tail 55 nA | about 55 us | deeper ringing (VREF down to 0.46 V): the load mirror's pole nears the loop's crossover |
| 3 | the load mirror at 3 copies of its 10 (its sigma about 1.6 %) | about 42 us | no undershoot; the tail remains |
| 4 | the start-up's pull-down weakened (1 and 4 MOhm in series with su_pd) | more than 80 us | the core overshoots later, the amplifier saturates and VREF sits at the rail for 15 to 35 us |

Reaching 20 us needs the loop 3 to 4 times faster: the amplifier's current 3 to 4 times (60 to 80 nA
more supply current, against ref_iq_ua, and its mirror pole nearer still) or the gate lines 3 to 4
times smaller (the core's mismatch up by 1.7 to 2 times, against vref_sigma_pct, already missed). The
row stays unmet with its figure in signoff/pending.

Numerics. The xhigh_po model's body factor, 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 =
-0.1228, turns negative past about 1.4 kV across one segment. ngspice found that branch three times
(schematic runs, 2026-12-25): VREF at -530 V at 0.88 ms of a 1 V/ms ramp (gmin 1e-18 S), VREF at -249 V
after the start-up's kick near 1.15 V on a falling ramp at fs, -40 C (also with gmin 1e-12 S), and A75
at -3.2 kV in an operating point at tt, -40 C. The benches keep steps short where the start-up kicks
(rdy: 0.5 us; refstart: 0.2 us on the 1 us ramp), give nodesets for every node of the running state,
and never count a run that ends away from the running VREF (0.5 to 0.7 V) as settled.

The refstart bench integrates with gear, not the default trapezoidal rule. With the trapezoidal rule
and steps of up to 2 us, its 1 V/ms run at ff, -40 C stopped on "Timestep too small" at 1.019 ms
(extracted, `signoff sim signoff/bor18.toml refstart --corner ff --at temp=-40`, 6288cbc, 2026-12-26).
The saved points show the cause. At 0.996 ms, as the start-up pulled VG from 0.41 to 0.06 V within
5 us, the next step (1 us) was cut three times by eight to 2 ns, the cut that ngspice makes when Newton
does not converge. The point accepted then had an inner node of RDY's filter resistor res_rdf (a string
of segments from VREF) at -3.1 kV, where the segments' body factor is negative, and VREF at 1.96 V with
VDD at 1.0 V. The run could not go on from there. A smaller model shows the same (tests/cases/kick/
core.spice: the core, amplifier and start-up with each stack cut to one copy, about 200 instances, 5
to 10 s a run; scratch decks, 2026-12-26, not committed). With the bench's old settings (trapezoidal,
1 V/ms to 2 ms, 1 V/us to 201 us) VREF ended outside 0.5 to 0.7 V in 9 of the 15 1 V/ms runs and in
one of the 15 fast ones, with an inner node of R3's string at about 2 kV. With gear (1 V/ms to 1.82 ms,
1 us to 151 us) it did so in none of the 30. At ff, -40 C up to 1.1 ms, the trapezoidal rule took 7.0
Newton iterations a time point and gear 3.3. tests/kick.test holds both outcomes at ff, -40 C. On the
extracted reference the bench with gear ran the ff, -40 C point in one try (49 s, against 114 s for
the old bench's failed try and its retry). In `signoff run signoff/bor18.toml -j 2` (b7b785e,
2026-12-26) every one of the 15 points ran once, without an ngspice error and with VREF, A and VG in
range: 0 us at 1 V/ms everywhere, 49.3 us (fs, -40 C) to 95.4 us (sf, -40 C) after the 1 us ramp, and
RDY/VDD 0.997 to 1.000 at 151 us. The fault no_startup failed ref_startup_rdy_frac at all 15 points
(RDY/VDD at most 6.8e-8).

On the re-sized reference (the sources of "Its sources, sized by DANIS"; 2026-12-26) the 1 us ramp
settles in 34.7 us (fs, 27 C) to 123.3 us (sf, -40 C), and RDY/VDD is 0.997 to 1.000 at 151 us. Two of
the records tried on the way showed how the loop fails after the overshoot: with amp_pl on 4 um units
the amplifier drove VG up past the running point while its own bias, mirrored from the core, fell
with the core's current, and at sf, -40 C the loop came to rest at about 5 nA a branch (VREF 10 mV, A
and B at 22 mV, the pair off); the start-up's enable SU, pulled up by ref_pu's share of that current,
had reached only 0.3 V after 150 us, too little for su_pd. Three or six devices for ref_pu sped it up
but had not settled by 150 us (extracted copies, not committed). The start-up's enable rests on the
core's own current, which is open.

### The headroom table (headroom_margin_mv)
`signoff run signoff/bor18.toml --only pex,spec -j 3` (2026-12-26, the commit that ramps the operating
point down; 7 minutes 2 s on 3 cores for every row), on the extracted reference at VDD = 1.55 V, 5
corners x -40/27/125 C. Each source's abs(Vds) in the reference is set against its knee, where its
current is 1 % below its value at the top of its own vds range with its gate at its Vgs in the
reference (20 mV steps, interpolated; the sources alone from their netlists of `make bor18`, which LVS
holds equal to the extracted devices). Each point takes two ngspice runs. The first solves the
reference at 1.8 V (once more, shunted harder, where VREF lies off 0.3 to 0.9 V) and takes VDD down to
1.55 V on a 250 us ramp with a 100 us hold; the bench fails where VREF then lies off that range. The
second runs all sources alone in one deck, where one DC sweep takes every drain up together and holds
each at the top of its own range.

| source | least margin | where | its abs(Vds) | its knee | abs(Vds) over the 15 points | why |
|---|---|---|---|---|---|---|
| ref_ps | -399.6 mV | ss, -40 C | 0 mV | 399.6 mV | 0 to 0.2 mV | the start-up's pull-up of X: X sits at VDD once the core runs, so its Vds is 0 V by design |
| rdy_ns | -255.0 mV | fs, 125 C | 101.3 mV | 356.3 mV | 101 to 182 mV | comparator 2's tail: T3 is A70 less the pair's VGS, under the 0.12 V of its range when hot |
| rdy_nt | -238.4 mV | fs, -40 C | 136.0 mV | 374.4 mV | 136 to 337 mV | comparator 1's tail: its current rises past the 1 % knee over 0.12 to 0.45 V |
| amp_nt | -172.0 mV | fs, 125 C | 184.3 mV | 356.3 mV | 184 to 311 mV | the amplifier's tail, as rdy_nt (100 MOhm asked) |
| amp_nb | -104.2 mV | sf, 125 C | 397.4 mV | 501.6 mV | 397 to 630 mV | a diode: its Vds is its Vgs, under the knee of its own 0.12 to 0.6 V range when hot, and over the range's top at ss, -40 C |
| the other 9 | 331.9 mV | amp_pl, fs, 125 C | 535.3 mV | 203.3 mV | | |

ref_ps, rdy_ns, rdy_nt and amp_nt miss at all 15 points, amp_nb at 7. Every point ran on the running
state (VREF 595.5 to 600.2 mV at 1.55 V, from ref_p3's Vds). In the run above a point's first ngspice
run took 4.8 to 15.3 s and its second 0.7 to 5.2 s; the bench alone took 56 s for the 15 points on 3
cores (`signoff sim signoff/bor18.toml headroom --at temp=-40,27,125 -j 3`, same figures).

Two earlier ways to reach 1.55 V failed. An op at 1.55 V starts afresh through gmin stepping (noopiter)
and found the reference's high-current state at sf, 27 C (VREF 1.516 V; `signoff run
signoff/bor18.toml -j 8`, 2026-12-26, the run of "The reference on its extracted layout"), which
gave ref_p3, rdy_po and rdy_ns margins of -175, -280 and -317 mV there. A DC sweep from 1.8 V down in
10 mV steps held the running state in ngspice without signoff's settings, but under signoff's settings (ngbehavior=hsa)
its steps did not converge within the iteration limit, each fell back to gmin stepping, and at tt,
27 C two steps and at tt, 125 C the last one landed on the xhigh_po bodies' negative branch (VREF -1.7
to -4.0 kV; `signoff sim signoff/bor18.toml headroom` and runs of its deck, 2026-12-26). The transient
ramp steps from one time point to the next and takes about as long as one op.

The row is missed. A tail in weak inversion is still exp(-Vds/VT) short of its saturated current,
1 % at 4.6 VT (157 mV at 125 C) before any output conductance, so rdy_ns (101 mV) and amp_nt (184 mV)
miss when hot. rdy_nt misses at -40 C on its output conductance: its current falls 1 % within 76 mV
of its range's top, about 150 MOhm at 50 nA. Attempts are recorded as the row's files
(docs/attempts/headroom_margin_mv).

### Its layout (bor18_ref)
`danis block-layout designs/bor18/ref_place.tcl designs/bor18/bor18_ref.spice build/bor18`, the last line
of `make bor18`, draws build/bor18/mag/bor18_ref.mag and build/bor18/gds/bor18_ref.gds in about 4 s.
danis::block (danis/block.tcl, pure Tcl) reads the subcircuit, each cell's pin order (its .subckt line in
build/bor18/spice) and pin rectangles (its port labels in build/bor18/mag), and computes the plan;
danis/magic/block.tcl paints it. The cells stay subcells; nothing of them is redrawn.

The cells hold metal 1 and 2 (the stacks' lanes, the PNP array's tracks), metal 3 only on the PNP
array's bars and no metal 4, so the horizontal tracks run on metal 4 over the rows and the rows stand
only the wells' spacing apart. Each pin reaches its net's track by a vertical metal 3 strap, and a net
with more than one track is joined by a vertical metal 3 riser over the rows.

| part | what |
|---|---|
| rows | designs/bor18/ref_place.tcl: six rows, cells 1.5 um apart and rows 1.5 um apart (n-wells 1.27 um apart, nwell.2a); ref_p1 and ref_p2 (the longest row, 151.8 um) at the bottom; ref_p3 and ref_pb above them; the amplifier's pair in row 3, its load and RDY's small columns in row 4; the 10 um stacks in row 5; the PNP array and the resistors on top. A row stands on its bottom line; a flipped row (1 and 4) hangs from its top, so that its pins face the row above |
| columns | a slot in braces stacks two small cells, the second mirrored to face the first: RDY's pairs, the tails, the NOR's pfet and nfet of one gate, the start-up's small stacks. A gate that faces its column's other cell turns round and leaves sideways: a via 1 on the pin, a metal 2 leg past the cell's edge, the strap beside the column |
| bands | at each boundary between rows, and at the block's bottom and top, two sides of tracks: the lower side for the pins of the row below, the upper side for those of the row above. A side lies over its own row, inward of the row's edge pins (the stacks' D, S and B bars, within 2 um of the edge), so that no strap crosses the other row's pins |
| tracks | metal 4, 0.4 um wide (VDD and VSS 0.6 um), 0.3 um apart, the first 0.4 um beyond the edge pins. Each holds the x of its pins (and of its riser), and tracks of disjoint x share a line. A row keeps inward as many tracks as it has room for with both of its sides, the longest first; the rest lie in the gap between the rows, which grows to hold them |
| straps | from each pin a vertical metal 3 strap, 0.34 um wide, to its track, ending in a via 3: on a metal 1 pin through a via 1 with a via 2 stacked on it, on the PNP array's metal 3 bars directly. A pin goes the way of its cell's nearer edge |
| risers | a net with two tracks or more: a vertical metal 3 riser over the rows, a via 3 on each of its tracks, in a column clear of all other metal 3 where each of its tracks can grow to it. Each track keeps 2 um either side of the x where the net's tracks need least length in all to reach it |
| labels | every net of the subcircuit on its lowest track, on metal 4, VG, A, B and X among them; the subcircuit's ports as ports |

Each place of a via stack and strap, from the pin's middle outwards and then beside the cell, is
checked against the metal of the cells near it, read from their .mag (spacing 0.14 um on metal 1 and
2, 0.30 um on metal 3), and against the plan's metal; the via 3's metal 4, with its track grown to hold
it, keeps 0.30 um from the tracks of other nets. Where a strap comes nearer than the spacing to metal of
its own net, a bridge fills the gap. A pin with no place fails the plan and is named; a track laid where
its row has no room fails it too, naming the net. The kit's PNP devices, the only subcells, hold metal 1
alone, so straps may cross them on metal 3; no via is placed on them.

The rule values (metal 4 width and spacing 0.30 um, least area 0.24 um2 on metal 3 and 4, via 3 drawn
0.32 um with metal 3 beyond it by 0.03 um on two opposite sides and metal 4 by 0.005 um) are those of
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, kept in danis::block's rule table.

The placement is redone when the cells' widths change: each row is filled up to the width of ref_p1
and ref_p2 with cells of about its height, and `danis block-layout` prints the block's size in a few
seconds.

Sign-off of the layout alone: a scratch configuration build/scratch/layout/ref.toml (signoff/bor18.limits.toml,
the library of signoff/bor18.toml, bor18_ref with this layout), `signoff run build/scratch/layout/ref.toml
--only drc,lvs,pex -j 2` (2026-12-26, commit 81190d3), 16 s on 2 cores. The plan before it is the same
run on a copy of the layout drawn at 6288cbc:

| layout | drawn (um) | area_um2 | its cells | drc | lvs | pex wiring | VH | VS |
|---|---|---|---|---|---|---|---|---|
| metal 2 channels between six rows, metal 3 trunks left of them (6288cbc) | 181.900 x 181.170 | 32,900 | 19,374 (59 %) | no violation | passes, 5 ports | 2,820 fF | 23.0 fF | 24.4 fF |
| metal 4 tracks over five rows (81190d3) | 172.000 x 138.575 | 23,887 | 19,374 (81 %) | no violation | passes, 5 ports | 2,671 fF | 24.7 fF | 25.1 fF |
| metal 4 tracks over six rows, the re-sized sources and the 2 : 16 array (`signoff run signoff/bor18.toml -j 8`, 2026-12-26) | 151.840 x 141.375 | 21,514 | 15,535 (72 %) | no violation | passes, 5 ports | 2,085 fF | not read | not read |

area_um2 is signoff's figure; its cells are the sum of the cells' own area_um2. VH and VS are the sums
of the capacitors on each net in the extracted netlist (build/signoff/ref/netlists/bor18_ref.spice),
couplings included. The reference is under its 24,000 um2 line in the floorplan (below).

signoff/bor18.toml gives bor18_ref the layout that `make bor18` draws, and every bench of the reference
runs on its extraction ("The reference on its extracted layout" gives the figures). RDY's benches on the
layout of 81190d3, with the cells of 6288cbc, from a scratch configuration build/scratch/rdy/rdy.toml
(the rdy and refdip benches and their rows, copied from signoff/bor18.toml), `signoff run
build/scratch/rdy/rdy.toml --only spec -j 2` (2026-12-26; 11.0 minutes on 2 cores), 5 corners x
-40/27/125 C:

| figure | least | greatest | row | at 6288cbc |
|---|---|---|---|---|
| rdy_fall_v | 1.399 V | 1.410 V (sf, 125 C) | rdy_threshold_v, 1.30 to 1.45 V: met | 1.397 to 1.407 V |
| rdy_hold_frac | 0.912 (sf, 125 C) | 0.990 | dip_rdy_hold_frac, at least 0.5: met | 0.930 to 0.981 |
| rdy_low_us | 0.58 us (ss, -40 C) | 1.54 us | dip_rdy_drop_us, at least 1 us: missed at 5 of 15 points | missed at 6 |
| rdy_fall_us | 0.62 us | 1.50 us (ss, -40 C) | at most 1 us: missed at 7 of 15 points | 0.67 to 1.60 us, missed at 10 |

## The trim ladder (bor18_ladder)

### Its circuit
A res_xhigh_po ladder of 7.20 MOhm from VDD to VSS (0.25 uA at 1.8 V) and a 16-way nfet mux that
passes one of its taps to VTAP, the comparator's input. The ladder is described once, in
designs/bor18/trim.tcl, which tools/ladder_lengths.tcl generates from the design values (VREF 0.5999 V,
step 11.0 mV, c0 = 8, static hysteresis 15 mV at 1.6 V, RH at 9/21 of VDD, and the ramp's offset of
22.9 mV). The static hysteresis is the share of the 30 to 80 mV row that the ladder gives; the 1 V/ms
ramp adds about 40 mV more (the section "The top level's benches"). The ramp also lowers the falling
trip: over 40 samples at tt, 27 C the untrimmed trip's mean was 1582.6 mV where code 8's DC trip was
1605.5 mV. The DC trips are raised by that 22.9 mV, so that code 8's DC trip is 1628.4 mV and the
ramp's untrimmed trips centre on 1605.5 mV, where code 8 has 7 steps above it and 8 below. `danis ladder` writes from it the
schematic (build/bor18/spice/bor18_ladder.spice), the list of its resistors (build/bor18/ladder_res.tcl,
drawn and netlisted like designs/bor18/res.tcl) and the placement (build/bor18/ladder_place.tcl), from
which `danis block-layout` draws the cell. The product's trim, danis::trim, takes c0, the sign and the
step from the same description.

| port | what |
|---|---|
| VDD, VSS | the supply and the ladder's ends |
| TRIM0 to TRIM3 | the trim code, static, TRIM0 the least bit |
| CMPO | the comparator's output; while it is high, lad_hs shorts the top segment |
| VTAP | the tap of the code, to the comparator |
| RH | RDY's sense of VDD, 9/21 of VDD with lad_hs open |

| segment | device | segments x l (um) | resistance (kOhm) | bottom node |
|---|---|---|---|---|
| lad_h | res_xhigh_po_0p35 | 2 x 4.560 | 66.8 | HS |
| lad_u | res_xhigh_po_0p35 | 30 x 18.315 | 4,046.3 | RH |
| lad_m | res_xhigh_po_0p35 | 4 x 10.475 | 308.2 | K0 |
| lad_s1 to lad_s15 | res_xhigh_po_1p41 | 2 x 6.630 to 2 x 5.480 | 19.68 to 16.29 | K1 to K15 |
| lad_b | res_xhigh_po_0p35 | 18 x 18.925 | 2,508.8 | VSS |

Code c takes tap Kc, so a higher code takes a lower tap and raises the trip (sign +1). The mux is a
binary tree of nfet_01v8 switches with TRIM0 at the leaves, and the comparator's gate is its only
load, so no ladder current flows through a switch. With lad_h shorted the falling trip is VREF times
the ladder below HS over the ladder below Kc; with lad_hs open the rising trip lies higher by R(lad_h)
over the rest, 0.94 %. The step segments are graded so that every code moves the falling trip by the
same step at VDD; each is two segments of xhigh_po_1p41 with 15.0 (lad_s15) to 18.2 um2 (lad_s1) of
body. Every resistor has an even number of segments, so both of its ends lie at its bottom, next to
the mux.

The lengths come from the resistance of the combined models' xhigh_po at tt and zero bias
(danis::ladder::ohms): 2000 Ohm (l - 0.0592 um) / weff and two heads of 188.2 Ohm um / (weff + 1.41 um),
with weff = w - 0.056 um, less 0.0672 (0.69 um - w) below 0.69 um. The width lost and the crowding
term make a 0.35 um line 29 % more resistive than its drawn width says. A first description, sized
with the plain sheet resistance, gave steps of about 8.9 mV on the extracted ladder.

| cell | device | role |
|---|---|---|
| lad_sw | nfet_01v8, one 0.42 um finger, L 1 um | the 30 switches of the mux |
| lad_in, lad_ip | nfet_01v8 and pfet_01v8, one 0.42 um finger, L 1 um | five inverters: TRIMB0 to TRIMB3 and CMPOB |
| lad_hs | pfet_01v8, four 1.68 um fingers, L 1 um | the hysteresis switch from VDD to HS, gate CMPOB |

The off switches' leakage flows through the tap's source impedance, 1.62 MOhm at K8. One lad_sw
leaks 18.1 pA at abs(Vds) 1.8 V at ff, 125 C (the characterisation's tables), so all 30 at that
current would move K8 by 0.9 mV, 2.4 mV at the trip. In the mux they see at most 70 mV (K0 to K15
at 1.8 V), and the extracted ladder's trips at ff, 125 C lie within 0.035 mV of those at tt, 125 C at
every code.

### The DC check
`tclsh tools/ladder_dc.tcl` runs designs/bor18/benches/ladder_dc.sp on the extracted ladder of
`signoff run signoff/bor18.toml` at tt, 27 C, VDD = 1.8 V (2026-12-26, the description with the ramp's
offset). VTAP / VDD is read at each code with CMPO high; the trip is the description's VREF over it,
and the hysteresis column is the rising trip (CMPO low) minus the falling one, at a fixed VREF. The
design trip is danis::ladder::trips.

| code | tap | design trip (mV) | VTAP / VDD | trip (mV) | difference (mV) | step (mV) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|
| 0 | K0 | 1540.451 | 0.3894023 | 1540.566 | +0.115 |  | 13.87 |
| 1 | K1 | 1551.446 | 0.3866435 | 1551.559 | +0.112 | 10.992 | 13.97 |
| 2 | K2 | 1562.439 | 0.3839236 | 1562.551 | +0.111 | 10.992 | 14.07 |
| 3 | K3 | 1573.436 | 0.3812409 | 1573.546 | +0.110 | 10.995 | 14.17 |
| 4 | K4 | 1584.432 | 0.3785955 | 1584.541 | +0.109 | 10.995 | 14.27 |
| 5 | K5 | 1595.425 | 0.3759874 | 1595.532 | +0.107 | 10.992 | 14.36 |
| 6 | K6 | 1606.420 | 0.3734145 | 1606.526 | +0.106 | 10.994 | 14.46 |
| 7 | K7 | 1617.414 | 0.3708768 | 1617.518 | +0.105 | 10.993 | 14.56 |
| 8 | K8 | 1628.413 | 0.3683721 | 1628.516 | +0.104 | 10.998 | 14.66 |
| 9 | K9 | 1639.405 | 0.3659028 | 1639.507 | +0.102 | 10.99 | 14.76 |
| 10 | K10 | 1650.395 | 0.3634665 | 1650.496 | +0.101 | 10.989 | 14.86 |
| 11 | K11 | 1661.391 | 0.3610612 | 1661.491 | +0.100 | 10.995 | 14.96 |
| 12 | K12 | 1672.390 | 0.3586871 | 1672.489 | +0.098 | 10.998 | 15.06 |
| 13 | K13 | 1683.389 | 0.3563439 | 1683.486 | +0.097 | 10.997 | 15.16 |
| 14 | K14 | 1694.385 | 0.3540319 | 1694.480 | +0.096 | 10.994 | 15.26 |
| 15 | K15 | 1705.384 | 0.3517488 | 1705.478 | +0.094 | 10.998 | 15.35 |

The extracted trips lie 0.094 to 0.115 mV above the design's, and every step is 10.989 to 10.998 mV.
RH is 0.4287451 of VDD (design 0.4286285; 9/21 is 0.4285714), so RH reaches VREF at VDD = 1.399 V. At
c0 the static hysteresis is 14.66 mV against 15 mV designed, the rest across lad_hs. At 125 C the trips
lie 1.71 to 1.79 mV higher at tt and 1.68 to 1.75 mV at ff (`tclsh tools/ladder_dc.tcl tt 125`,
`... ff 125`); since both corners agree, this is the resistor model's temperature dependence, not
leakage.

### Its layout
`make bor18` draws bor18_ladder in three rows, 2 um between cells:

| row | cells |
|---|---|
| 1 (bottom, flipped) | the mux's levels 1 to 3 (14 switches) and the inverters of TRIM1 to TRIM3 |
| 2 (flipped) | the 16 leaves, each under its own tap, and the inverters of TRIM0 and CMPO |
| 3 | the resistors, lad_b on the left to lad_h on the right, the step segments two to a column; lad_hs |

Every tap joins a leaf in row 2 and the resistors in row 3, so each has a metal 3 riser between its
tracks. At 1.5 um between cells some tap found no column for it; at 2 um every one does, with the
taps as described and with those of swap_trim_taps. The upper step segment of each column faces the
top of the block, so its taps' risers cross the resistor row. The first description's cell was 98.615 x
50.545 um, of which its cells were 2,167 um2 (44 %); the small stacks hold no track over them, so the
bands below and between the switch rows take 9 um of the height. With the 15 mV description centred on
the ramp's trip and its ports led to the left edge for the top level, the cell is 5,200 um2, and drc,
lvs and pex pass (`signoff run signoff/bor18.toml -j 8`, 2026-12-26).

The fault swap_trim_taps (tests/faults/swap_trim_taps.patch) swaps the taps of codes 8 and 12 in
trim.tcl. `make bor18` then builds schematic and layout from the patched description, and
`signoff run signoff/bor18.toml --only drc,lvs -j 2` passes on them (2026-12-26). Its [[fault]] entry in
signoff/bor18.toml runs the trim bench on the rebuilt block. On the ladder centred on the ramp's trip,
in `signoff run signoff/bor18.toml --only faults -j 8` (2026-12-26, stopped once the faulty block's
15 points were in, before the check's verdict), its trimmed trip lay -37.5 to -56.5 mV off at every
point, outside trip_error_mv's -25 to 25 mV. At ff, -40 C and fs, 125 C its first trimmed run settled
on the xhigh_po's negative branch (RH at 290 V, out of gmin stepping), and the second, with source
stepping, gave the figures. In the full run before source stepping was added, ff, -40 C gave no
value; a row with a run that gives no value errors rather than fails, and signoff's fault check did
not count the fault as caught.

## The top level (bor18)

The schematic designs/bor18/bor18.spice instances the reference (XR), the ladder (XL), the comparator
(XC) and the output stage (XO). `danis top-layout designs/bor18/top_place.tcl designs/bor18/bor18.spice
build/bor18` stacks the four blocks in one column and draws a channel at their left edge, one vertical
metal 3 line a net. Every block is drawn with `ports left`, so each of its ports has a metal 4 track
that runs to the block's left edge. A metal 4 stub carries that track to its net's line, where a via 3
joins them. The top's pins VDD, VSS, TRIM0 to TRIM3 and RSTN are labelled on their lines, and so are
VREF, VF, VTAP, CMPO, RDY, RH and VBN. The comparator's reference input is VF, VREF after RDY's filter,
so that the comparator's pair (about 1.4 pF of gate) loads the filter's capacitor and not R3, on which
the start-up senses VREF. The channel adds 0.64 um of width a net (14 nets) and the placement's
1.5 um of spacing, which is also the gap between two blocks (the blocks' own spacing between cells,
which keeps two n-wells apart).

signoff's extracted netlist of bor18 is flat. Its ports keep the schematic's names, the top's internal
nets are named in lower case (vref, vf, vtap, cmpo, rdy, rh, vbn) and a net inside a block takes the
instance's name before it (the reference's VG is xr_vg). A bench that instances bor18 as XB probes
v(xb.vref) and v(xb.xr_vg), never v(xb.xr.vg).

Before the ladder and the comparator existed, the command was tried on the reference and a stand-in of
its own cells (tests/cases/top/standin, drawn into build/scratch/standin and signed off from a scratch
configuration, `signoff run build/scratch/standin.toml --only drc,lvs,pex -j 1`, 2026-12-26, 36 s):
DRC, LVS and extraction passed, and the stand-in top measured 29,845 um2 (bor18s.area_um2).

### The top level's benches
Four command benches read the trip on the extracted block (signoff/bor18.toml), each ramping VDD at
1 V/ms from {vdd}. They share designs/bor18/benches/top.tcl, which builds their decks with danis::trip
and runs them with danis::trip::solve. A fifth, por, powers the block up from 0 V, and three more,
delay, dip and iq, read the release timer and the supply current (both below).

| bench | ramp | figures | rows |
|---|---|---|---|
| trim | at 27 C, code 8, 1.8 to 1.48 V: the untrimmed falling trip; danis::trim picks the code; at the run's temperature, that code, 1.8 to 1.50 to 1.75 V | untrimmed_mv, code, error_mv (falling trip - 1600 mV), hysteresis_mv | trip_error_mv, hysteresis_mv and their 40-sample rows |
| trimcard | the same, every res_xhigh_po length scaled by the card's tc1 and tc2 at each temperature | the same | trip_error_card_tc_mv |
| trimcodes | code 8, 1.8 to 1.48 V; every code's tap over VDD at the ramp's start | untrimmed_mv, step_mv, up_mv, down_mv | trim_step_mv, trim_step_mc_mv, trim_up_mv, trim_down_mv, untrimmed_mean_mv, untrimmed_sigma_mv |
| window | code 0, 1.8 to 1.33 V | fall_v, rdy_fall_v, window_mv (least VF - VTAP from CMPO's fall to RDY's fall) | ref_window_mv |

The falling trip is read where RSTN falls through VDD/2, the rising one where CMPO rises through it.
Because the mux draws no current, the tap of code c is VTAP at code c, so trimcodes reads all 16
taps from one operating point with the hysteresis switch closed. At tt, 27 C the step from code 7 to
code 8 is 10.866 mV from the taps and 10.905 mV on the ramps (the trim run's untrimmed trip at code 8,
1608.897 mV, against its trimmed trip at code 7, 1597.992 mV; the taps from a rerun of that point's
trimcodes deck). Each run ends once the edge it reads has passed (ngspice's `stop when`: RSTN under
0.5 V, or CMPO over 1.2 V after the ramp's last turn), and after at most three times the ramp's steps
in accepted time points (`stop after`), where a run that has left the block's path ends and its
measures fail. One such run, before this cap, took 18 minutes.

**Operating point.** The kit's res_xhigh_po body is a behavioural resistance whose value falls to
zero and then turns negative some tens of volts across a segment. Newton's method on the extracted
block can settle there. In scratch runs of 2026-12-26 an operating point at tt, -40 C came out with
the ladder's inner nodes at 100 to 2,000 V, another with VREF at 2.38 V, and transients at ss and sf,
-40 C jumped there at CMPO's falling edge. At fs, 125 C gmin stepping also found a second solution with
VREF at 1.773 V and RDY, CMPO and RSTN low. The benches guard against all of these:

| measure | what it does |
|---|---|
| nodesets | designs/bor18/benches/nodesets.tcl holds the block's 102 named nets at each corner and at -40, 27 and 125 C, at VDD = 1.8 V, code 8 (generated by tools/top_nodesets.tcl); danis::nodeset interpolates it in temperature, gives each resistor chain's inner nodes their share of the chain's ends, and each kit resistor's inner ends (x0.t1, x0.t2) its own ends' voltages |
| gmin 1e-12 S | at sign-off's 1e-18 S the inner nodes of off stacks are all but floating; 1e-12 S adds 1 pA a volt at each junction |
| trtol 1 | at the default 7 a step at CMPO's edge landed on the negative branch at sf, -40 C |
| state | VREF within 0.45 to 0.75 V, RDY, CMPO and RSTN above 1.6 V at the ramp's start, and VREF within 1 mV over the 10 us hold before it |
| guard | VREF, VTAP, RH, HS, CMPO, RDY and RSTN never above VDD + 0.1 V in magnitude over the run |
| retries | a run that fails any of these is run again at reltol 1e-4, with source stepping in place of gmin stepping where its operating point needs stepping, then at reltol 1e-4 on steps of 0.25 us (at sf, -40 C the window bench's first two runs put RH at 12.5 and 285 V in the one step at CMPO's falling edge; this run passes it), and then from 0 V: VDD rises to 1.8 V in 20 us, is held until 210 us, and the same ramp follows, with VREF within 1 mV over the 50 us before the ramp. Where the last run fails too, the bench fails. RDY low at the start with VREF in range ends the runs at once: where the tighter run and the power-up were tried there, they gave no trip either |

With these, every point of the four benches gave its figures in `signoff run signoff/bor18.toml -j 8`
(2026-12-26, the runs below). In the trim bench the first run of the trimmed ramp failed at 18 of 135
points, 7 at 27 C and 11 at 125 C over mismatch (`.ci/run` of 0359036): at 9 ngspice stopped on the
xhigh_po expression (a value near 1e160 out of range for ^, the negative branch) and at 9 a guarded
node left the supply (RH at 66 V to 867 kV, VTAP at 11.9 V, HS at 2.6 to 3.7 V); the second run gave
the figures at all 18. Steps of at most 2 and 10 us instead
of 1 us were tried in scratch runs of the same day: at 2 us the first run failed at 3 of the 30
points of trim and window, at 10 us at 13 of the 45 points of trim, trimcodes and window (the
negative branch, or CMPO driven to 2.5 V with RDY low), so the step stays 1 us.

**Hysteresis on the ramp.** With the ladder's first description, 50 mV of static hysteresis, the trim
bench read 90.4 mV at tt, 27 C and 87.2 to 99.6 mV at seven points from tt, -40 C to ss, 125 C
(scratch runs, code 8). At tt, 27 C, VTAP crossed VREF at VDD = 1.5955 V on the way down, where the
DC trip is 1.6056 V. VREF was 2.6 mV under its DC value there and 2.5 mV over it on the way up (0.5973
and 0.6025 V against 0.5999 V). The likely cause, not isolated by these runs, is the large loop
devices' gate lines, which must follow VDD: 1 V/ms on their 20 to 30 pF is 20 to 30 nA that the loop
amplifier supplies. The tap's lag (1.6 MOhm
on the pair's 4.8 pF at balance, 7.8 us) adds 3 mV, and CMPO fell 9.2 us after the crossing and rose
11.1 us after it, about 10 mV each way. Together these are about 40 mV of the row's 30 to 80 mV, so
the ladder's static hysteresis is now 15 mV.

| figure (15 points) | least | greatest | row |
|---|---|---|---|
| trim.error_mv | -14.202 mV (ss, 125 C) | +5.076 mV (sf, 27 C) | trip_error_mv, -25 to 25 mV: met |
| trim.hysteresis_mv | 49.900 mV (ff, -40 C) | 67.454 mV (ss, 125 C) | hysteresis_mv, 30 to 80 mV: met |
| trim.code | 7 | 8 (sf) | |
| trimcodes.step_mv | 10.773 mV (sf, 125 C) | 10.880 mV (fs, 27 C) | trim_step_mv, at most 12 mV: met |
| window.window_mv | 3.255 mV (ff, -40 C) | 4.964 mV (ss, 125 C) | ref_window_mv, above 0: met |
| window.rdy_fall_v | 1.3751 V (sf, -40 C) | 1.4048 V (fs, 27 C) | |

The trimmed trip lies within -14.2 to +5.1 mV of 1.600 V at every point: the trim takes out the value
at 27 C, up to half a step, and VREF's curvature, the ladder's coefficient and the comparator's delay
move it at -40 and 125 C. The table's figures are those of the block with the release timer (`.ci/run`
of 9ffb9c0): RDY falls last at sf, -40 C. The window bench at tt, -40 C ran to 1.25 V
at first and failed there: below RDY's fall the reference leaves regulation, and at 1.27 V the solve
jumped to the negative branch; its ramp ends at 1.33 V.

**Over mismatch.** The same run ran the trim bench on 40 samples at tt and each temperature, and
trimcodes on 40 samples at 27 C:

| figure (40 samples) | -40 C | 27 C | 125 C |
|---|---|---|---|
| trim.error_mv | -14.630 to +3.383 mV | -5.431 to +5.595 mV | -17.777 to +0.414 mV |
| trim.hysteresis_mv | 49.907 to 61.114 mV | 52.332 to 64.158 mV | 56.050 to 66.907 mV |
| trim.code | | 5 to 11 | |
| trimcodes.untrimmed_mv | | 1565.894 to 1637.262 mV; mean 1607.546, sigma 16.008 mV | |
| trimcodes.step_mv | | 10.678 to 11.298 mV | |
| trimcodes.up_mv, down_mv | | at least 73.545 and 84.194 mV | |

The goal trim_cover_sigma is min(73.545 + 7.546, 84.194 - 7.546) / 16.008 = 4.79, against at least 4.
In the run before the timer (2026-12-26) it was 5.85 (mean 1611.152 mV, sigma 12.547 mV): the
samples' draws move with the netlist's instances, and the cause of the wider spread is not isolated.
With the ladder centred on the DC trip it was 3.69 (untrimmed mean 1582.6 mV, sigma 15.3 mV).

The card's coefficients (trimcard, 15 points) move the trimmed trip to -16.925 mV (ss, -40 C) to
+11.916 mV (sf, 125 C), within trip_error_card_tc_mv's -25 to 25 mV, with 48.3 to 66.5 mV of
hysteresis.

**RDY over mismatch at -40 C.** Before comparator 2 of RDY was made half its tail (section "RDY"),
the same run found RDY low at VDD = 1.8 V at 10 of the 40 samples at -40 C, so that RSTN stayed low
and no trip was read, and at one more RDY fell at 1.784 V on the ramp. In the operating point at tt,
-40 C without mismatch rdy_ps carried 18.6 nA against the tail's 25.8 nA: the pair turned with VF
about 27 mV above A70, where VF lies 47 mV above A70 at -40 C, and at sample 1 the tail's 21.5 nA left
VS high with VF 48 mV above A70. With rdy_ps at three devices and rdy_ns at two units all 40 samples
gave a trip at -40 C (the table above).

### The block's power-up (por)
The por bench (designs/bor18/benches/por.tcl, danis::por) powers the extracted block up from all
nodes at 0 V, with VDD from an ideal source through 10 Ohm, TRIM3 to TRIM0 at the untrimmed code 8
through 1 kOhm each and RSTN on 50 fF. It integrates with gear at gmin 1e-12 S and trtol 1, as the
other benches of the top level do, and makes two ngspice runs a point:

| run | supply | step | windows |
|---|---|---|---|
| slow | 0 to {vdd} at 1 V/ms, then held for 100 us | at most 1 us | the whole run |
| fast | 0 to {vdd} in 1 us, then held for 200 us; at -40 C then a dip to 0.9 V and one to 0 V, each with 1 us edges, 20 us low and 200 us after it | at most 0.2 us | the power-up; each dip from its start |

Each window prints six figures, each judged by a binding project row:

| figure | what | row |
|---|---|---|
| release_v | least VDD at which RSTN rises through VDD/2 with VDD at 0.6 V or more; 0 where it never rises | por_release_v, at least 1.575 V, the lowest falling trip that trip_error_mv allows |
| rises | how many times RSTN rises so | por_rises, exactly 1 |
| full_falls | falls of RSTN through VDD/2 with VDD at 1.7 V or more, once released (risen with VDD at 1.575 V or more, or high at the window's start) | por_full_falls, 0, at tt, ss and ff |
| release_us | from VDD's last rise through 1.6 V to RSTN's last rise | startup_release_us, 20 to 200 us |
| vref_err_pct | VREF's largest deviation over the window's last 50 us from its running value (the nodeset table's VREF at the point) | por_vref_err_pct, -1 to 1 % |
| rdy_end_frac | RDY / VDD at the window's end | por_rdy_end_frac, at least 0.5 |

The slow run also prints rstn_max_frac, the highest RSTN / VDD from 0.6 to 1.5 V (the stretch row
por_hold_frac). RSTN high where VDD reaches 0.6 V counts as a rise there, and RSTN high at a dip's
start is no rise, so a dip that never pulls RSTN low reads 0 rises. A run that fails (an ngspice
error, or VREF, RDY, RSTN, VTAP or RH past VDD + 0.1 V in magnitude, the xhigh_po's negative branch)
is run again at reltol 1e-4, then also at half the step; where the third fails too, the bench fails. On the schematic at tt, 27 C
the slow run's release_v (1.6566 V, the first point past the crossing) lies within 0.1 mV of ngspice's
own `meas ... when v(rstn)=half rise=1` on the same run (1.65657 V).

`signoff sim signoff/bor18.toml por -j 5 --samples 0` on the extracted block with the release timer
(2026-12-27). full_falls is 0 in every window, read from the runs' traces with danis::por::falls as
committed (the run printed an earlier form of the figure).

| point | 1 V/ms: RSTN rises at (V) | rises: 1 V/ms, 1 us, dip to 0.9 V, dip to 0 V | release_us, same windows | VREF off its value, largest (%) | RDY / VDD at the ends, least | highest RSTN / VDD, 0.6 to 1.5 V |
|---|---|---|---|---|---|---|
| tt, -40 C | 1.6896 | 1, 1, 1, 2 | 89.4, 121.6, 119.6, 122.2 | +0.07 | 1.000 | 1.2e-04 |
| tt, 27 C | 1.7002 | 1, 1 | 99.6, 72.7 | -0.05 | 1.000 | 5.0e-06 |
| tt, 125 C | 1.6950 | 1, 1 | 94.2, 93.9 | -0.04 | 0.999 | 1.3e-06 |
| ss, -40 C | 1.6993 | 1, 1, 1, 2 | 99.3, 141.4, 146.5, 142.2 | +0.45 | 1.000 | 0.0825 |
| ss, 27 C | 1.7097 | 1, 1 | 108.8, 83.2 | -0.10 | 1.000 | 4.9e-06 |
| ss, 125 C | 1.7040 | 1, 1 | 104.0, 107.4 | -0.06 | 1.000 | 1.2e-06 |
| ff, -40 C | 1.6799 | 1, 1, 1, 2 | 79.7, 102.3, 83.6, 102.5 | -0.03 | 1.000 | 1.8e-06 |
| ff, 27 C | 1.6907 | 1, 1 | 90.7, 62.3 | -0.01 | 1.000 | 5.1e-06 |
| ff, 125 C | 1.6858 | 1, 1 | 85.0, 80.3 | -0.03 | 0.999 | 1.4e-06 |
| sf, -40 C | 1.6914 | 1, 1, 1, 2 | 90.6, 164.4, 147.2, 165.3 | +1.79 | 1.000 | 0.0809 |
| sf, 27 C | 1.7028 | 1, 1 | 102.5, 95.0 | -0.10 | 1.000 | 1.8e-06 |
| sf, 125 C | 1.6985 | 1, 1 | 98.0, 94.9 | -0.05 | 0.997 | 9.0e-05 |
| fs, -40 C | 1.6850 | 1, 1, 1, 2 | 84.1, 94.5, 73.3, 93.4 | +0.01 | 1.000 | 5.8e-06 |
| fs, 27 C | 1.6953 | 1, 1 | 94.9, 75.0 | -0.01 | 1.000 | 1.5e-06 |
| fs, 125 C | 1.6897 | 1, 1 | 88.9, 86.6 | -0.03 | 1.000 | 1.6e-06 |

RSTN is released once, at 1.680 to 1.710 V, on the 1 V/ms ramp at all 15 points, and once after the
1 us rise and the dip to 0.9 V. At tt, 27 C the 1 V/ms window's release_us (99.6 us) is within 0.7 us
of the figure by hand from its release_v: VDD passes 1.6 V at 1.6 ms and 1.7002 V at 1.7002 ms on
the ramp, 100.2 us later, the steps being up to 1 us. The timer holds RSTN low while the reference settles after the
start-up's kick, when VREF swings from near VDD down to 0.27 V and back for up to 80 us and CMPO and
RDY say good for 2 to 10 us at a time: each fall of either restarts it. At sf, 125 C the timer also
holds RSTN through the state under VDD = 1 V in which the amplifier's output VG cannot fall under its
tail node and VH, VS and SU all read good. The rows still fail at these points (the project's open
items):

| where | what RSTN does | why |
|---|---|---|
| -40 C, return from 0 V in 1 us | high where VDD reaches 0.6 V (0.602 to 0.679 V), at all five points, then released once after the delay | on the 1 us fall neither CMPO, deglitched for 1.5 us, nor RDY falls before the logic loses its supply: RSTN, RDY and CMPO keep 0.51 to 0.57 V through the 20 us at 0 V (extracted, tt, -40 C, before the timer), and RSTN reads high at the floor |
| sf, -40 C, 1 us rise and the dip to 0 V | VREF 1.79 % off 200 us after | the loop settles as slowly as in ref_startup_us (up to 120 us after the rise on the reference alone) |

Before the timer, RSTN also rose two to four times after the 1 us rise and the dips at -40 C and
sf, 27 C (the kick), and first at 0.878 V on 1 V/ms at sf, 125 C. These attempts were taken out
again:

| attempt | what was seen |
|---|---|
| comparator 3 of RDY, A against B, a third of a tail as its load | caught the sf, 125 C state on the schematic, but its output sat near the NOR's threshold at -40 C and RDY sagged on the trim bench's falling ramp at one of 40 samples (157 mV of trip error) |
| a gate capacitor from NR to VDD (the return from 0 V) | the stage rang with the 10 Ohm source (extracted) |
| a settling window in RDY (the kick): rdy_in on VF against rdy_in on VREF (VZ) and rdy_in on VREF against rdy_iq on VF (VY), each on half of amp_nb's unit, loaded by a sixth of it | one rise at sf, 27 C on the schematic, where the first comparator alone left three; on the extracted refdip its narrow devices missed their ratios (a load of a quarter of ref_p1's unit width carried 0.69 of the unit at tt, -40 C; rdy_iq as in "RDY") and held RDY low at balance at three -40 C points, and VY fires in the 1.5 V dip, where VREF runs 94 mV under VF. Ratios by whole units cost 74 nA against the 41 nA that ref_iq_ua leaves (2026-12-27) |

### The timer's benches
Three command benches start from the block's operating point at {vdd} (the nodeset table), with RSTN
unloaded and the untrimmed code. They share designs/bor18/benches/released.tcl. A run fails where VREF, VTAP, RH, RDY, CMPO or RSTN leaves the
supply (an operating point on the xhigh_po's negative branch put RH at -285 V at ss, 125 C on the
fault's netlist), and is then run again at reltol 1e-4 with source stepping (danis::trip::solve):

| bench | what | figures | rows |
|---|---|---|---|
| delay | VDD down to 1.50 V in 1 us and held 29 us under the trip (CMPO, RSTN low, VCAP at 0 V), then up to {vdd} in 1 us | delay_us, from the step's start to RSTN's rise | delay_us, delay_mc_us, 20 to 200 us |
| dip | a dip of 0.3 V for 1 us (50 ns edges) and the 300 us after it; then a dip to 1.2 V for 2 us, which drops RDY | rstn_min_v, RSTN's least after the first dip; restart_us, from RDY's return to RSTN's rise | dip_rstn_min_v (stretch), at least 0.9 V; rdy_restart_delay_us, 20 to 200 us |
| iq | 20 us at {vdd}, reset released | iq_ua, the mean supply current over the last 10 us | iq_ua, at most 3 uA |

The operating point at 1.50 V itself found RDY low at sf, -40 C and fs, 125 C, so the delay bench
reaches its held state from the released one. It checks that state at the step (CMPO and RSTN low,
VCAP at 0 V) but not RDY, which 1.50 V, under the reference's regulation, can drop: on the fault's
netlist at ss, 125 C RDY fell during the hold. Runs of 2026-12-27 on the extracted block
(`signoff sim signoff/bor18.toml delay`, `dip`, `iq` with `--samples 0`, and `delay --corner tt --at
temp=27 --samples 40`):

| figure | least | greatest |
|---|---|---|
| delay_us, 15 points | 34.10 us (ff, 125 C) | 47.33 us (fs, -40 C) |
| delay_us, 40 samples at tt, 27 C | 30.67 us | 53.98 us (sigma 5.33 us) |
| rstn_min_v | 1.4995 V (tt, -40 C) | 1.5000 V (sf, -40 C) |
| restart_us | 31.61 us (ff, 27 C) | 100.63 us (sf, -40 C) |
| iq_ua | 1.036 uA (ss, -40 C) | 1.460 uA (ff, 125 C) |

At sf, -40 C RDY falls only once VDD is back from the 2 us dip to 1.2 V (rdy_fall_us), so its
return, and restart_us, come latest there.

The delay is set by a transistor threshold and a mirrored current, not by C x R as the plan gives
it. ngspice applies no temperature coefficient to res_xhigh_po (R6). The timer's current follows
the core's, which goes as 1/R, so by hand the card's body factor (1.172 at -40 C, 0.780 at 125 C)
moves the delay by the same factors: 55.5 us at most at -40 C (fs) and 26.6 us at least at 125 C
(ff), within 20 to 200 us. The plan's row delay_card_us, which would simulate it, has no bench yet
(signoff/pending).

## The comparator (bor18_cmp) and the output stage with the release timer (bor18_out)

### The comparator
bor18_cmp compares the ladder's tap VTAP with VREF. Its pair cmp_in (nfet_01v8_lvt, 4 x 1 um deep,
6 copies of 6.72 um a side, designs/bor18/cells.tcl) sits on the tail cmp_nt and is loaded by the pfet
mirror cmp_pl (the diode, on VREF's side) and cmp_po (the output OA, on VTAP's side). The tail and the
deglitch's sink are mirrored from VBN, the gate of the reference's amp_nb diode. OA feeds a
current-starved inverter. While OA is low, cmp_ps pulls DG up at once. Once OA rises, cmp_ns lets
cmp_nd (26 nA) discharge the gate capacitor cmp_cg, and CMPO falls when DG passes the NAND's
threshold. CMPO = AND(DG, RDY), so RDY low forces CMPO low within nanoseconds. Hysteresis is not in
this cell. The ladder's switch, driven by CMPO, gives it.

| port | what |
|---|---|
| VDD, VSS | supply |
| VTAP | the ladder's tap (0.375 of VDD at the 1.6 V trip) |
| VREF | the reference's output, about 0.6 V |
| RDY | the reference's ready signal; low forces CMPO low |
| VBN | the gate of the reference's amp_nb diode, the bias of cmp_nt and cmp_nd |
| CMPO | high while VTAP is above VREF and RDY is high; rises within 3 us, falls 2.7 to 4.4 us after VTAP falls 20 mV under VREF |

Its sources, sized by DANIS (`make bor18-record`, 2026-12-26; the columns as in the reference's table):

| source | kind | current | vds (V) | bound | stack | kit instances | area (um2) |
|---|---|---|---|---|---|---|---|
| cmp_nt | mirror of amp_nb, 8 : 1 | 209 nA | 0.12 to 0.45 | | stk_n_a_n2_f1_w2_l1_m8 | 16 | 95.2 |
| cmp_pl | source | 104 nA | 0.4 to 1.0 | abs(Vgs) at most 1.0 V | stk_p_a_n2_f1_w32_l1_m5 | 10 | 276.3 |
| cmp_po | mirror of cmp_pl, 5 : 5 | 104 nA | 0.2 to 1.2 | sigma 1.5 % (1.46 % predicted) | same | 10 | 276.3 |
| cmp_nd | mirror of amp_nb, 1 : 1 | 26.1 nA | 0.4 to 1.8 | current within 20 % | stk_n_a_n2_f1_w2_l1 | 2 | 15.1 |

The pair's headroom at VDD = 1.4 V, about RDY's threshold, from the characterisation's tables at half
the tail's current (`tclsh tools/headroom_cmp.tcl 1.4`): with nfet_01v8_lvt the tail's least Vds is
0.157 V (fs, -40 C) and the output's 0.184 V (sf, -40 C). With nfet_01v8 the tail would keep 0.054 V,
under cmp_nt's 0.12 V.

How it came to this, each a run of 2026-12-26 (build/scratch, not committed):

| attempt | what was seen | change |
|---|---|---|
| a 26 nA tail, the load at 13 nA with abs(Vgs) at most 0.9 V, cmp_ps two copies of cmp_pl's stack | CMPO never fell after VTAP stepped 20 mV under VREF: cmp_ps's 53.8 um2 of gate (about 450 fF) held OA at 0.55 V 15 us after the step (schematic, tt, 27 C) | cmp_ps a 1 um logic pfet |
| the small cmp_ps | deglitch 9.0 us, rise 10.6 us (schematic, tt, 27 C) | a 104 nA tail, the load at 52 nA and 1.0 V |
| the 104 nA tail | deglitch 2.8 to 3.5 us on the schematic but 4.4 to 6.6 us extracted, rise 4.2 to 4.9 us: the drains' junctions and wiring double OA's capacitance (15 points) | cmp_cg halved: 3.7 to 6.0 us, the rise unchanged |
| a 209 nA tail, the load at 104 nA | the figures below | kept |

OA's swing is most of the deglitch, and all of the rise. A copy without cmp_cg and with cmp_nd fully
on falls 0.72 us after the step (schematic, tt, 27 C; tests/bor18.test).

### The comparator's bench (designs/bor18/benches/cmp.sp)
The comparator alone from {vdd}, RDY high, VREF from a 0.6 V source and VBN from a diode of amp_nb's
stack fed with 26.1 nA (ref_pb's 3/23 of ref_p1's 200 nA). The source and the diode belong to the
bench, not to the block. VTAP steps 20 mV under VREF and back, dips 20 mV under it for 1 us, then
falls slowly through VREF at 0.375 mV/us, the tap's slope on the 1 V/ms ramp of VDD.

| figure | what |
|---|---|
| deglitch_us | from VTAP falling through VREF to CMPO falling through VDD/2 (the row deglitch_us, at least 1.5 us) |
| rise_us | from VTAP rising through VREF to CMPO rising through VDD/2 |
| dip_frac | least CMPO/VDD over the 1 us dip and the 10 us after it |
| offset_mv | VTAP - VREF where OA rises through VDD/2 on the slow ramp; it holds OA's delay on that ramp |
| rdy_fall_ns | from RDY falling through VDD/2 to CMPO falling through VDD/2 |
| iq_na | the comparator's supply current with CMPO high, the bench's 26.1 nA left out |

`signoff run signoff/bor18.toml --only lock,drc,lvs,pex,spec,rebuilt -j 2` (2026-12-26, RUNTIME
for the whole configuration on 2 cores) gives the row, and `signoff sim signoff/bor18.toml cmp --at
temp=-40,27,125` the same day every figure, 5 corners x -40/27/125 C on the extracted comparator. The
line at VDD = 1.6 V is from `signoff sim signoff/bor18.toml cmp --at vdd=1.6 --at temp=-40,27,125`,
the mismatch from `signoff sim signoff/bor18.toml cmp --corner tt --samples 40` (tt, 27 C):

| figure | least | greatest | row |
|---|---|---|---|
| deglitch_us | 3.09 us (sf, -40 C) | 4.41 us (fs, 125 C) | deglitch_us, at least 1.5 us: met |
| deglitch_us at VDD = 1.6 V | 2.66 us (ff, -40 C) | 3.70 us (fs, 125 C) | printed |
| rise_us | 2.46 us (ff, -40 C) | 2.88 us (ss, 125 C) | printed |
| dip_frac | 0.99996 | 0.99997 | printed |
| offset_mv | -3.30 mV (ss, -40 C) | -1.83 mV (ff, 125 C) | printed |
| offset_mv, 40 samples | -4.19 mV | -1.42 mV | mean -2.79 mV, sigma 0.672 mV |
| deglitch_us, 40 samples | 3.01 us | 4.26 us | sigma 0.355 us |
| rdy_fall_ns | 6.3 ns (ff, 125 C) | 8.2 ns (ss, 125 C) | printed |
| iq_na | 191.4 nA (fs, -40 C) | 218.4 nA (sf, 125 C) | printed |

At the tap's 0.375 of VDD, the offset's sigma of 0.672 mV is 1.79 mV at the trip point, inside the
comparator's 2 mV of the sigma budget (finding R8). Its spread over the 15 points (1.47 mV) moves
the falling trip by 3.9 mV, and the deglitch's spread (1.32 us) moves it by 1.3 mV more on the
1 V/ms ramp. The trim takes out the value at 27 C.

VTAP sees the pair's gate, which the ladder's tap resistance must charge: 1.10 pF with VTAP 20 mV over
VREF, 0.51 pF 20 mV under it, and 4.82 pF at balance, where OA's gain multiplies the gate-drain
overlap (AC at 1 kHz on the extracted comparator, tt, 27 C, 2026-12-26; a scratch deck, not
committed).

### The output stage and the release timer
bor18_out gives RSTN = NOR(NR, TB). NR = NAND(CMPO, RDY) is high while either input is low, and TB is
high until the release timer has run its delay. While NR is high, the switch tmr_sw holds the timer's
capacitor VCAP at 0 V. Once both inputs are high, src_delay charges tmr_cg, and the inverter
tmr_ip / tmr_in pulls TB low when VCAP passes its threshold. Any fall of CMPO or RDY pulls RSTN low
within nanoseconds through NR and discharges VCAP, so the next release waits a full delay. This holds
RSTN through the start-up's kick, where CMPO and RDY say good for 2 to 10 us at a time while VREF
still swings (see "The block's power-up").

The timer's current is set by the reference: tmr_nb, one unit of amp_nb's stack on VBN, feeds the
4-deep diode tmr_pd, and src_delay mirrors it 1 : 1 (26.1 nA, ref_pb's 3/23 of ref_p1's 200 nA).
tmr_cg is 215 um2 of pfet_01v8 gate from VCAP to VDD, inverted from VCAP = 0 V up to a threshold
under VDD, so its capacitance holds over the ramp that the inverter reads. By hand, 1.8 pF charged
to the inverter's threshold near 0.7 V by 26 nA takes about 50 us. The inverter's devices are 2 um
deep, to keep the current through it small while VCAP passes the threshold. The capacitor is a MOS
gate, not the plan's cap_mim_m3_1 ("DANIS: architecture", section 5.2), because the block's metal 4
tracks run over every cell and a MIM's plates are metal 3 and 4 (signoff/pending, danis:bor18-mim).

The NAND's pfets out_lp are pfet_01v8_lvt, 4 x 1 um deep and 0.42 um wide, so that NR rises with VDD
on a power-up from 0 V before RSTN's pull-up does. RSTN's pull-ups out_pp are two pfet_01v8 of the
same stack in series, and its pull-downs out_pd are one on NR and one on TB. All its pfets are 1 um
long or longer.

| port | what |
|---|---|
| VDD, VSS | supply |
| CMPO | the comparator's output |
| RDY | the reference's ready signal |
| VBN | the gate of the reference's amp_nb diode, the bias of tmr_nb |
| RSTN | the block's reset, active low: low while CMPO or RDY is low, and for the release delay after both are high |

The timer's sources, sized by DANIS (`make bor18-record`; the columns as in the reference's table):

| source | kind | current | vds (V) | bound | stack | kit instances | area (um2) |
|---|---|---|---|---|---|---|---|
| tmr_nb | mirror of amp_nb, 1 : 1 | 26.1 nA | 0.4 to 1.3 | current within 20 % (8.72 %) | stk_n_a_n2_f1_w2_l1 | 2 | 15.1 |
| tmr_pd | source, depth pinned at 4 | 26.1 nA (sized at 25 nA) | 0.5 to 1.2 | | stk_p_a_n4_f1_w1_l1 | 4 | 25.1 |
| src_delay | mirror of tmr_pd, 1 : 1 | 26.1 nA | 0.7 to 1.8 | rout at least 0.5 GOhm (3.83 GOhm) | same | 4 | 25.1 |

The fault delay_stack_1 (tests/faults/delay_stack_1.patch) sets src_delay one device deep in the size
record, its diode left four deep. The delay then falls to 12.0 to 13.7 us (tt and ss, -40 and 125 C,
extracted), against 40.1 to 46.8 us as built.

The NAND and the pull-down came to this in runs of 2026-12-26, before the timer (build/scratch, not
committed, but for the first):

| attempt | what was seen | change |
|---|---|---|
| three equal 0.42 um pfet_01v8, a 1.68 um nfet_01v8 pull-down (tests/cases/bor18_out_equal.spice) | RSTN at 0.2 V at VDD = 0.64 V (schematic, tt, -40 C) | the NAND's pfets 3.36 um, out_pp 4 x 1 um deep, out_pd a 3.36 um nfet_01v8_lvt |
| that stage | rstn_max_v at most 18.3 mV (extracted, 15 points); once drawn with `ports left`, whose tracks couple 2.25 fF from VDD to RSTN, 0.162 V at fs, -40 C, where NR stood at 0.25 V at VDD = 0.6 V | the NAND's pfets pfet_01v8_lvt |
| the lvt pfets of 3.36 um | RSTN held, but 156 nA of supply current with RSTN high at fs, 125 C (61 nA at ff), the lvt pfets' leakage | the lvt pfets 4 x 1 um deep and 0.42 um wide (7.5 nA); out_pd nfet_01v8 again |

Its bench (designs/bor18/benches/out.sp) ramps VDD from 0 V to 1.8 V in 1 ms from all nodes at 0 V,
CMPO and RDY at 0 V, VBN from a diode of amp_nb's stack fed through 48 MOhm, and prints rstn_under_v
(the highest RSTN while VDD is below 0.6 V) and rstn_max_v (the highest from VDD = 0.6 V on). Then
both inputs rise, CMPO falls for 1 us 20 us later, before the timer ends, and returns: rstn_early_v
is the highest RSTN in the 40 us after the inputs first rose, delay_us the time from CMPO's return
to RSTN's rise, rstn_high_v RSTN 99 us after it. Last CMPO falls (rstn_fall_ns, from CMPO to RSTN
through VDD/2). No row reads it. `signoff sim signoff/bor18.toml out --at temp=-40,27,125 --samples
0` (2026-12-27), 5 corners x -40/27/125 C on the extracted stage:

| figure | least | greatest |
|---|---|---|
| rstn_under_v | 3.7 mV (sf, 125 C) | 153.2 mV (tt, -40 C) |
| rstn_max_v | 0.63 uV (sf, 125 C) | 13.9 uV (fs, 27 C) |
| rstn_early_v | 1.2 mV (ss, 27 C) | 4.9 mV (ff, -40 C) |
| delay_us | 34.87 us (sf, 125 C) | 46.16 us (fs, -40 C) |
| rstn_high_v | 1.7999 V (ff, 125 C) | 1.8000 V (tt, 27 C) |
| rstn_fall_ns | 6 ns (ff, -40 C) | 11 ns (ss, 27 C) |

The stage's delay_us at tt, 27 C (40.27 us, with VBN from the bench) lies within 20 % of the hand
figure above (about 50 us) and of the block's delay bench (40.43 us).

### Their layouts
`make bor18` draws both with `danis block-layout`, from their schematics and placements
(designs/bor18/cmp_place.tcl, out_place.tcl), each in one row of columns, with `ports left` for the
top level. Both pass drc, lvs and pex (`signoff run signoff/bor18.toml --only drc,lvs,pex`,
2026-12-27, the comparator's figures unchanged since 2026-12-26):

| cell | drawn (um) | area_um2 | its cells | pex wiring |
|---|---|---|---|---|
| bor18_cmp | 102.420 x 22.140 | 2,278.5 | 1,459.1 (64 %) | 313.5 fF |
| bor18_out | 96.100 x 12.770 | 1,192.7 | 637.2 (53 %) | 175.2 fF |

The comparator is 14 % over its 2,000 um2 line. The pair (two 336.1 um2 cells) and the load (two
276.3 um2 cells) are 84 % of its cells. Three rows (the pair, the load, the logic) took 69.000 x
40.570 um, 2,799 um2 (`danis block-layout`, 2026-12-26).

## The block's floorplan

Each part of bor18 with signoff's area_um2 (`signoff run signoff/bor18.toml --only drc,lvs,pex`,
2026-12-27). The block's line is 34,000 um2, 15 % under the specification's 40,000 um2.

| part | area (um2) | source |
|---|---|---|
| reference with RDY (bor18_ref, the PNP array and its resistors included) | 21,575 | drawn |
| ladder and mux (bor18_ladder) | 5,200 | drawn; over the plan's 3,000 |
| comparator with deglitch (bor18_cmp; the hysteresis switch is the ladder's) | 2,279 | drawn; over the plan's 2,000 |
| output stage with the release timer (bor18_out) | 1,193 | drawn; the plan gave 500 and 2,500 |
| the top level's channel, spacing and the blocks' unequal widths | 7,417 | drawn: bor18's area less its four blocks; the plan's line was 2,000 |
| the top level as drawn (bor18) | 37,664 | area_um2 (at most 40,000): met, 10.8 % over the block's line |

The column of four blocks is as wide as the reference (151.84 um) plus the channel, so the narrower
ladder, comparator and output stage leave part of their rows empty. Placing the ladder and the
comparator side by side is the floorplan's next step.
