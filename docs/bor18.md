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
