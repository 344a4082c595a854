# bor18: design rules of the block

bor18 is the 1.8 V brown-out and power-on-reset block that DANIS is proven on.
It is built cell by cell (steps 5 to 9 of the plan); docs/bor18.md says what each built cell is and measures.
Built: the PNP array of the reference, bor18_pnp, from its description pnp.tcl (issue 10).
Its specification is signoff/bor18.limits.toml, signed off by signoff/bor18.toml; every row not met yet
stands in signoff/pending.

| file | what |
|---|---|
| pnp.tcl | the PNP array: device, design current, the grid of roles (Q1, Q8, dummies) |
| benches/dvbe.sp | the dVBE bench of the PNP array |

The rules below bind the design. Each comes from a review of the plan (docs/review.md) and gets a
binding project row in signoff/bor18.toml when the block is built.

| rule | from | project row |
|---|---|---|
| The PNP array is common-centroid, every device its own instance, dummies all round, in a closed p+ substrate guard ring; its dVBE lies within 3 % of (kT/q) ln 8 at 100 nA and 1 uA. | issue 10, R11, R22 | dvbe_err_pct, and the fault no_guard_ring |
| The reference regulates from VDD = 1.55 V: VREF(1.55 V) within 2 mV of VREF(1.8 V) at every corner and temperature. | R1 | vref_reg_mv |
| While RDY is low, CMPO is forced low and VCAP is held at 0 V; every rise of RDY starts a full release delay. | issue 7, case 1 | rdy_restart_delay_us |
| The trimmed trip error stays within -25 to +25 mV with the card's temperature coefficients on every res_xhigh_po, at -40, 27 and 125 C; the PTAT/CTAT ratio is chosen to meet this and trip_error_mv together. | issue 7, case 2 | trip_error_card_tc_mv |
| From all nodes at 0 V, with VDD rising to {vdd} in 1 us and at 1 V/ms, at every corner and temperature, RSTN stays low through the release delay and then goes high. | issue 7, case 3 | startup_release_us |
