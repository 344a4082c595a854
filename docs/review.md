# DANIS: the project's review table

One row for each finding of the plan's design review (DANIS: design review of the plan: R1 to R12 of
its first round, R13 to R21 of its second, R24 to R29 of its third), for each case of the issue 7 review of the plan, and for
what building bor18 found (R22 on).
Each row names the test or run that covers it, or says 'open' with the step that will.
A row says 'covered' only where that test or run exists and passes now.

## Findings R1 to R12

| id | finding, in short | status | test or run |
|---|---|---|---|
| R1 | no headroom at the trip point with a self-biased core | part covered; the headroom row missed | The reference is current-mode (VREF 597.7 to 603.6 mV) and its layout is signed off. On the extracted reference, vref_reg_mv lies within -0.142 to 0.017 mV at all 15 points (met). The headroom bench at 1.55 V on the extracted reference (the table in docs/bor18.md, "The headroom table"): 9 of 14 sized sources have 331.9 mV or more; ref_ps (a pull-up at 0 V by design, -399.6 mV), the three tails amp_nt, rdy_nt, rdy_ns (-172.0, -238.4, -255.0 mV) and the diode amp_nb (-104.2 mV) miss (`signoff run signoff/bor18.toml --only pex,spec -j 3`, 2026-12-26, every point on the running state; bor18:spec:headroom_margin_mv). The amplifier's pair came from the headroom table (tools/headroom_pair.tcl): nfet_01v8, least tail Vds 0.139 V against 0.219 V for nfet_01v8_lvt. The PNP array's VEB at 100 nA runs from 398 mV (ff, 125 C) to 761 mV (ss, -40 C) on the extracted array (R22) |
| R2 | the tables need a width axis | covered | The characterisation tables have finger width as an axis, 1, 2, 3, 4, 6, 8, 12, 16 x Wmin (build/char/*.tsv, docs/characterisation.md). Predictions of 1, 6 and 32 x Wmin between grid points agree with ngspice within 2 %: test fit-3.1. The stacks library's pred rows pass in signoff (47 cells: at most 0.046 % in current and 0.30 % in rout at tt; `.ci/run` of a fresh clone at commit af2b654). Widths off the list are refused: tests desc-2.7, desc-2.8, cli-*-bad_width, char-5-width_off_list, fit-2.3. A device of F fingers is F instances of the finger width: test netlist-1.4. The usual one-width method misses a 4-deep pfet source by 32 % where DANIS is within 0.01 % (docs/sizing.md) |
| R3 | an nfet stack cannot charge the timer's capacitor up | covered | src_delay, a 4-deep pfet_01v8 stack mirrored from its own 4-deep diode tmr_pd, charges tmr_cg up from 0 V (designs/bor18/bor18_out.spice); delay_us and delay_mc_us met on the extracted block ("bor18: the block's cells as built", section "The timer's benches") |
| R4 | delay_stack_1 needs a size record to patch | covered | danis size writes the size record (designs/examples/sizes.tcl for the examples), which the netlist writer and the generator read, never the spec; signoff's [[rebuilt]] holds it equal to a fresh sizing. The fault delay_stack_1 (tests/faults/delay_stack_1.patch) sets src_delay one device deep in designs/bor18/sizes.tcl and `make bor18` rebuilds from the record; signoff's faults check runs delay_us on it ("bor18: the block's cells as built", section "The output stage and the release timer") |
| R5 | src_delay's example bounds out of reach | covered for the timer's kind of source | The example src_slow (pfet_01v8, 20 nA over 0.7 to 1.8 V, rout_min 0.5 GOhm, sigma_max_pct 4, 1 um units, N pinned at 4) is met: 3.9 GOhm at its worst corner (docs/sizing.md). A bound out of reach is an error naming the bound and the nearest candidate: test size-4-unmet |
| R6 | ngspice ignores the res_xhigh_po temperature coefficient | test written, listed miss | test char-2.2 compares ngspice's R(T) of res_xhigh_po_0p35 (l = 10 um) with the card's tc1 and tc2: ngspice gives 1.00x at -40 and 125 C where the card gives 1.18x and 0.78x; listed in tests/misses while the gap stands. The hand budgets and the second simulation come with steps 5 and 8 |
| R7 | the quiescent budget left out leakage and the resistor coefficient | measured in ngspice; the card's share by hand | The reference's supply current on its extracted layout, leakage included: 0.594 to 0.839 uA (ff, 125 C) over 15 points, ref_iq_ua (at most 0.9 uA) met; the plan's budget line is 0.6 uA typical, measured 0.687 uA at tt, 27 C. RDY's two comparators take 83 nA of it; its VDD sense is the trim ladder's tap, whose current is the ladder's budget line. A NOR of nfet_01v8_lvt conducted 160 nA at ff, 125 C and was replaced (docs/bor18.md, "RDY"). ngspice's run holds no resistor coefficient (R6): with the card's body factor (1.172 at -40 C, 0.780 at 125 C), the core's current moves with 1/R by -15 % at -40 C and +28 % at 125 C, a hand calculation: about -0.08 and +0.14 uA on the core's 0.5 uA, 0.98 uA at ff, 125 C, over the row's 0.9 uA (the row is ngspice's). The block's iq_ua (at most 3 uA) is met at 15 points ("bor18: the block's cells as built", section "The timer's benches") |
| R8 | the trim range did not cover +-4 sigma | measured on the block; the goal met | trim_cover_sigma is met on the extracted block over 40 samples at tt, 27 C ("bor18: the block's cells as built", section "The top level's benches", `.ci/run` of 9ffb9c0). The 1 V/ms ramp puts the untrimmed trip under the DC trip ("bor18: the block's cells as built", section "The top level's benches"); the ladder's DC trips are raised by that offset, 22.9 mV, so that the ramp's trips centre on code 8 (tools/ladder_lengths.tcl). Centred on the DC trip, the run before gave 3.69 (mean 1582.636 mV, sigma 15.322 mV). The budget of the untrimmed trip sigma stands below, term by term |
| R9 | CI did not fit 2 cores | measured at each landing | .ci/run wall time on 8 cores and under `taskset -c 0,1`: see the table below |
| R10 | layout input capacitance and its cross-check measured different things | part covered, one listed miss | in_C (wiring on G, from the extracted netlist) and cgg (the model's, ngspice) are columns of their own (docs/layout-tables.md). cgg of stk_n_a_n4_f1_w6 against Cox W L N F = 12.59 fF within 30 %: test tables-1.4. Cvss against a hand count of G's poly, li1 and met1 with the tech file's coefficients within 30 %: test tables-1.2. in_C against the same hand count: test tables-1.1, a listed miss (36 % over: the hand count leaves out G's coupling to S, D and n1) |
| R11 | the PNP model ignores mult | covered | test char-2.1: one instance with mult=8 gives dVBE below 1 mV against a unit device at the same current; eight instances give kT/q ln 8 within 10 %. The PNP array's netlist writer makes every PNP its own instance, never mult (test pnp-4.1); the reference instances the array as a subcell, so its extracted netlist holds the 25 devices too (LVS of bor18_ref, signoff/bor18.toml). The dVBE bench on the extracted array meets dvbe_err_pct (-3 to 3 %) at all 15 points, at 100 nA and 1 uA: 1.07 % to 1.85 % (docs/bor18.md; `signoff sim signoff/bor18.toml dvbe` at commit 5ebe944; the same figures in the run of 2026-12-25 that signs the reference's layout). The same deck on a netlist whose Q8 is one instance with mult=8 prints about -100 % at both currents and fails the row (test bor18-1.2) |
| R12 | equal ladder segments give an uneven trim step | covered | The step segments are graded from one description (designs/bor18/trim.tcl, tools/ladder_lengths.tcl). The extracted ladder's steps are 10.989 to 10.998 mV at tt, 27 C (tools/ladder_dc.tcl). On the extracted block, trim_step_mv is 10.778 to 10.884 mV at the 15 points and trim_step_mc_mv 10.806 to 11.366 mV over 40 samples, against 12 mV (`signoff run signoff/bor18.toml -j 8`, 2026-12-26). The step from the DC taps (10.866 mV, code 7 to 8) is within 0.039 mV of the step read on the ramps (10.905 mV) at tt, 27 C |

## Findings R13 to R21 (second round)

| id | finding, in short | status | test or run |
|---|---|---|---|
| R13 | the reference's loop devices were budgeted 6 to 19 times too small for the untrimmed sigma | the sizer's part covered; the block's row missed | Copies up to 32, drawn in rows of at most 8 (tests desc-1.7, desc-1.8, desc-2.13, layout-1.6, area-2.3); the area model counts the rows (test size-5.1). A source of sigma_max_pct 0.5 at 20 nA on pfet_01v8 1 um is sized: stk_p_a_n8_f1_w16_l1_m31, predicted 0.500 %, 0.530 % in 200 samples of its own mirror (test size-9.3). vref_sigma_pct over 40 samples on the extracted reference: 0.880 % against 0.75 % (`signoff run signoff/bor18.toml -j 8`, 2026-12-25); 0.911 % on its schematic before RDY; the sizer asked for tighter mirrors gives 34,400 um2 of sources (docs/bor18.md, "The reference on its extracted layout"); two attempts, open (bor18:spec:vref_sigma_pct). The third attempt, the 2 : 16 array and the 4 um units (`signoff run signoff/bor18.toml -j 8`, 2026-12-26): 0.765 % |
| R14 | an 11 mV step had no room for the ladder's own mismatch | 40 samples measured; 500 open (step 10) | Each step segment has 15.0 to 18.2 um2 of xhigh_po_1p41 body. trim_step_mc_mv over 40 samples on the extracted block: 10.806 to 11.366 mV, against 12 mV (`signoff run signoff/bor18.toml -j 8`, 2026-12-26). 500 samples come with mc500 (step 10) |
| R15 | RDY was tied to the reference's regulation floor | RDY built; two of its rows missed | RDY = NOR(VH, SU, VS): VDD above 1.40 V by comparator 1 (RH, the ladder's tap at 9/21 of VDD, against VREF filtered), the start-up let go, and VREF not sagging (comparator 2: VREF filtered against 7/10 of VEB). Each comparator's one-sided load is half its tail, so that it turns where its inputs meet. The re-sized record had left comparator 2's load at 0.72 of its tail, and on the extracted block at -40 C mismatch then held RDY low at VDD = 1.8 V at 10 of 40 samples; with the load at three devices of ref_p1's stack and the tail at two units all 40 samples read their trip ("bor18: the block's cells as built", sections "RDY" and "The top level's benches"). RDY's rows on the extracted reference are in "bor18: the block's cells as built", section "The reference on its extracted layout": rdy_threshold_v and dip_rdy_hold_frac met, dip_rdy_drop_us and rdy_fall_us missed (RDY's fall takes up to 1.9 us: VH, lifted by 27.6 nA, holds about 50 fF). ref_window_mv is met on the block as now drawn (section "The top level's benches"). The attempts that led here are in "bor18: the block's cells as built", section "RDY" |
| R16 | the CI run table left out the project's rows and priced too small a netlist | measured at each landing | CI wall times below. ngspice takes about 1 MB and 10 to 20 ms of set-up a device instance (a flat deck of 1,000 instances: 24.2 s and 1.1 GB, 2026-12-25). On the extracted reference (1,100 devices and 2,820 fF of wiring), 2026-12-25: one point of the refdip transient (300 us) about 60 s; one refstart point (a 2 ms and a 200 us transient from 0 V) 40 to 120 s, 6 minutes with 0.5 us steps; the ref bench's 15 points and 40 samples about 7 CPU-minutes; the whole of signoff/bor18.toml 10.6 minutes on 8 cores, 70 CPU-minutes. At 2026-12-26 (the reference of 504 instances, R25): the whole configuration 3 minutes 14 s on 8 cores, 20.8 CPU-minutes. With the top level (issue 12; 741 devices and 2,526 capacitors extracted), `signoff run signoff/bor18.toml -j 8` took 36 minutes 52 s on 8 cores and 195 CPU-minutes (2026-12-26): the trim bench 143.4 of them over 135 runs (two ngspice runs each, 25 to 45 s where the first start holds, up to 780 s where a run from a power-up followed; the issue's target is 6 s), trimcodes 14.0 (55 runs), trimcard 8.9 (15), window 6.0 (15). An operating point of the block takes 15 to 60 Newton iterations from the table of nodesets and 1,300 to 1,800 with gmin stepping, at about 7 ms an iteration. With the runs stopped at their edge and capped (2026-12-26, `.ci/run` of 02a95f7, 8 cores): the trim bench 134.2 CPU-minutes over 288 ngspice runs (135 untrimmed, 135 trimmed, 18 trimmed runs repeated at reltol 1e-4 with source stepping), trimcodes 14.9 (55), trimcard 13.5 (31), window 7.1 (15); bor18's spec group 1,738 s on 8 cores. Alone, at tt, 27 C, the stops cut a trimmed run's analysis from 29.2 to 26.3 s (scratch runs); steps of 10 us would have cut both runs by about 40 %, but ended 13 of 45 first runs on a wrong state. A trim point's two runs are still about 40 s against the issue's 6 s |
| R17 | the checks of R13 and R15 came a step after the design they judge | the step 5 rows measured in step 5 | vref_sigma_pct, RDY's rows and the reference's dip and start-up benches run on the extracted reference in signoff/bor18.toml (step 5, issue 11); this table uses the plan's step numbers |
| R18 | a mirror was sized as a stack of its own, not as a ratio of its reference's unit stack | covered | danis::size sizes a reference and its mirrors together on one unit stack, a mirror a whole number of its devices; --check drives it from its reference's diode. The review's 1:4 pfet_01v8 mirror of 250 nA: before, 140 nA (14 % of 1 uA) on the reference's diode while --check said 0.00 %; after, 4 devices to 1, within 0.01 % of ngspice in current on the reference's diode (docs/sizing.md, "Mirrors"; tests size-10.1, size-10.2). A 1:0.5 mirror: size-10.3. A ratio no count gives: size-10.4, size-10.5. A mirror's bound deepening its reference: size-10.7 |
| R19 | matching was the sample sigma of Iout/Iin, not over its mean | covered | The matching tables and the Pelgrom fit use sigma over the mean (tests char-4.5 to char-4.9: 1.9 and 2.1 give 7.07 %; one sample and none fail). pfet_01v8 0.15 um, 4 x Wmin, N = 1 at 20 nA: 260.11 % before, 21.86 % after (docs/characterisation.md). The fits' largest error at their rows: 155 % before, 86 % after (docs/sizing.md, "The fits"). A second point: a 0.15 um nfet_01v8 mirror at its own 1 uA, 4.97 % predicted, 5.14 % in 200 samples (test size-9.2) |
| R20 | predictions left out the junction currents of the drawn diffusions | covered | The predictions add the drawn drain's junctions (by area and perimeter) and its end dummies, from the generator's row (danis::area::drain; test area-2.1 against Magic's extraction of all 47 cells) and a diffusion table of the characterisation; sign-off runs at the characterisation's gmin. stk_p_b_n8_f4_w1_l1: 7.14 % in rout at tt before (696cb8a), 0.23 % after (af2b654); the stretch row pred_rout_err_corners_pct 16.47 % (missed) before, 5.95 % (met) after. Tests fit-4.1 to fit-4.6 |
| R21 | the nearest candidate of an unmet bound was not the nearest | covered | The nearest is the least shortfall on the failing bound, at its worst corner, and the message says how far it reaches. The review's nfet_01v8_lvt pair at 0.5 % is now met (27 copies); 3 % under the least sigma any candidate reaches, the error names that candidate, 3.1 % short (tests size-11.1 to size-11.3) |

## Issue 10: bor18, part 1 (the PNP array)

| id | finding, in short | status | test or run |
|---|---|---|---|
| R22 | the plan's pnp_05v5_W0p68L0p68 cannot meet dvbe_err_pct (-3 to 3 %): its card's emission coefficient (1.028) alone puts dVBE 2.8 % above (kT/q) ln 8 | reverted: the array is the specification's pnp_05v5_W0p68L0p68 again (R24); dvbe_err_pct out of reach, pending | The array was first drawn with pnp_05v5_W3p40L3p40, which met the row (1.07 % to 1.85 % on the extracted array, commit 5ebe944) in 1,266 um2. It was reverted because the specification names the small device; the row was the project's own and left the card's NF out. Three attempts with the named device miss the row at every point: 30 nA 3.17 % to 4.15 %, 100 nA 3.26 % to 4.08 %, 1 uA 4.54 % to 5.49 % (schematic 1 : 8, tools/pnp_devices.tcl at 5ebe944); on the extracted 2 : 16 array 3.19 % to 4.12 % at 100 nA and 3.97 % to 4.63 % at 1 uA (2026-12-26). The row stands in signoff/pending with its best figure and these attempts as its out_of_reach |
| R23 | the plan's guard ring query and its fault no_guard_ring (architecture, section 6) | covered | `danis ring` (danis/magic/ringcheck.tcl, danis/ring.tcl): the whole ring and the drawn array pass; a 5 nm gap, a 0.27 um gap, a 5 nm corner, a missing side, an n+ ring, a missing file, a garbled file, no device, and a ring around one of two devices fail (tests ring-1.1 to ring-2.13). The fault no_guard_ring is caught in signoff's faults check (signoff/bor18.toml) |

## Third round (R24 to R29)

| id | finding, in short | status | test or run |
|---|---|---|---|
| R24 | the PNP array used a device the specification does not name | fixed | designs/bor18/pnp.tcl names pnp_05v5_W0p68L0p68, and danis::pnp accepts no other device (test pnp-3.11). The 2 : 16 array is 34.44 x 20.48 um, 713.9 um2; drc, lvs and pex pass (signoff/bor18.toml, 2026-12-26). The guard ring query passes on it and the fault no_guard_ring is caught (signoff's faults check). dvbe_card_err_pct (dVBE within -2 to 2 % of NF(T) (kT/q) ln 8, NF read from the kit's models_bjt.spice by danis::pnpcard, test pnpcard-1.1): 1.16 % to 1.61 % (ss, -40 C) at 15 points on the extracted array, met. The review's check of a missing device does not hold for 2 : 16: one Q8 device of sixteen left out reads -1.67 % to -1.95 %, inside the row (tests bor18-1.6.*, listed misses); one Q1 device left out reads about +33 % and fails it (test bor18-1.7). dvbe_err_pct: R22 |
| R26 | with the named PNP the trim no longer covers +-4 sigma with margin | the array's term measured; the trim's rows open: issue 12 | 2 : 16 in common centroid: sigma(dVBE) = 0.422 mV over 40 samples at tt, 27 C (stretch row dvbe_sigma_mv), against 0.336 mV from the card (docs/bor18.md, "The dVBE bench"). Into VREF through the PTAT half of the core's current: 0.355 %, 5.7 mV at the trip; VEB's 0.397 mV adds 0.5 mV. The plan's estimate was 5.4 mV. The reference re-balanced on the array: R1 40.0 um segments (was 37.0), R3 36.65 um (was 36.85), R2a's tap at 7/10 of VEB (was 3/4): VREF 596.8 to 601.4 mV over 5 process corners and -40, 27, 125 C (schematic, nominal R and C, 2026-12-26) |
| R25 | CI cannot end within 60 minutes on 2 cores once the block's benches exist | bor18's configuration within its 30 CPU-minutes; the complete block's table still over 45 minutes on 2 cores, its next lever named | A 4 um unit for nfet_01v8 and pfet_01v8 and fingers of 24 and 32 x Wmin on the 1 and 4 um units in the characterisation, fits, generator and sizer, which breaks a tie of area on the fewest kit instances (tests size-2.3 to size-2.8, size-10.14; three cells join the stacks library, SIGNOFF PASS). bor18's sized sources: 286 kit instances, 830 before (docs/bor18.md, "Its sources, sized by DANIS", with the four records tried); the amplifier's pair on 4 um units (42 instead of 168). The extracted reference: 504 device instances, 1,153 before. Benches: refwake read from refstart's 1 us power-up (no_startup caught there), the headroom bench's sources in one sweep, shorter stop times, refstart on gear (one try at every point; tests/kick.test). bor18's configuration: 20.8 CPU-minutes, 3 minutes 14 s on 8 cores (2026-12-26), against 90 CPU-minutes at 6288cbc. Measured per run on the extracted reference (`signoff sim signoff/bor18.toml BENCH --corner tt --at temp=27`, 2026-12-26, CPU time while CI ran beside it): the ref bench's two operating points 9.6 s a run (393 s for its 41 runs), refstart's 1.8 ms and 151 us transients 16.3 s, refdip's 160 us of dips 16.3 s. Re-priced from these, a calculation: the plan's 401 runs at 10 s a DC run and 16 to 25 s a transient (a trim run holds a 27 C trim and two ramps) come to about 120 CPU-minutes, about 60 minutes on 2 cores with the reference alone, over the plan's 45. The next lever: each trim run reads all three temperatures from one sample (ngspice sets the temperature between analyses), so the 120 runs of trip_error_mc_mv and hysteresis_mc_mv become 40, about 33 CPU-minutes less; named here for step 6, not built |
| R27 | the reference's line cannot be met with channel routing | fixed | danis::block lays the horizontal tracks on metal 4 over the rows, each metal 3 strap joined by a via 3, risers on metal 3 (tests block-3.7 to block-3.14). bor18_ref: 151.84 x 141.375 um, 21,514 um2, its cells 72 % of its box; drc, lvs and pex pass (`signoff run signoff/bor18.toml -j 8`, 2026-12-26). The floorplan table in docs/bor18.md totals 31,514 um2 against 34,000 |

## Fourth round (R30 to R37)

| id | finding, in short | status | test or run |
|---|---|---|---|
| R32 | the block did not power up from 0 V | comparator on VF, RDY reads VREF, release timer restarted by CMPO or RDY: one release in every window but the -40 C returns from 0 V | the por rows ("bor18: the block's cells as built", its power-up) |

## Budget of the untrimmed trip sigma (R8, R13)

The plan's budget (architecture, section 5.3): at most 14 mV at the trip; trim covers +-4 sigma.
A term is moved from the trip to VREF by the divider, trip = VREF x 1.6 V / 0.6 V.

| term | planned | measured or open | run |
|---|---|---|---|
| PNP array (dVBE and VEB) | about 7 mV for 1 : 8 single units; 5.4 mV for 2 : 16 (R26) | 5.7 mV from dVBE, 0.5 mV from VEB | sigma(dVBE) = 0.422 mV and sigma(VEB) = 0.397 mV over 40 samples at tt, 27 C, 100 nA, on the extracted 2 : 16 array of pnp_05v5_W0p68L0p68 (`signoff run` of a scratch configuration with the dvbe and ref benches, 2026-12-26); to VREF through the PTAT half of the core's current, calculated (docs/bor18.md) |
| mirrors into R3, core pair, loop amplifier | 12 mV with the PNP (sigma(VREF)/VREF at most 0.75 %) | 14.1 mV with the PNP: sigma(VREF)/VREF = 0.880 %, over the 0.75 % | vref_sigma_pct over 40 samples at tt, 27 C on the extracted reference (`signoff run signoff/bor18.toml -j 8`, 2026-12-25); x 1.6 V / 0.6 V |
| comparator | 2 mV | 1.79 mV | offset sigma 0.672 mV at VTAP over 40 samples, tt, 27 C, on the extracted comparator (`signoff sim signoff/bor18.toml cmp --corner tt --samples 40`, 2026-12-26); x 1.6 V / 0.6 V |
| ladder | 2.6 mV | not separated | its share lies in the block's total below |
| the block, all terms | 14 mV | 16.008 mV, over the plan's line; the trim still covers its +-4 sigma | untrimmed_sigma_mv over 40 samples at tt, 27 C on the extracted block (`.ci/run` of 9ffb9c0; 12.547 mV in the run of 2026-12-26 before the timer and RDY's reading of VREF, 15.322 mV in the one before that; that the samples' draws moved with the instances is the likely cause, not isolated) |

### CI wall time (R9)

| what | cores | wall time | run |
|---|---|---|---|
| `make` | 8 | 0.6 s | issue 2's landing, on a built tree |
| `.ci/run` | 8 | 9.5 s | issue 2's landing, fresh clone |
| `.ci/run` | 2 (`taskset -c 0,1`) | 13.1 s | issue 2's landing, fresh clone |
| `make` | 8 | 161.3 s (characterisation 142.5 s) | commit d1a599f, fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 294.9 s (characterisation 151.0 s) | commit d1a599f, fresh clone, 2026-12-25 |
| `.ci/run` | 2 (`taskset -c 0,1`) | 660.9 s (characterisation 444.6 s) | commit d1a599f, fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 711.9 s (characterisation 433.2 s) | commit 7f3fb60 (a docs change from d1a599f), fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 438.5 s (characterisation 132.5 s) | commit af2b654 (issue 9), fresh clone, 2026-12-25 |
| `.ci/run` | 2 (`taskset -c 0,1`) | 1493.8 s (characterisation 516.7 s) | commit af2b654 (issue 9), fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 507.8 s (characterisation 161.9 s) | commit 5ebe944 (issue 10: signoff/bor18.toml added), fresh clone, 2026-12-25 |
| `.ci/run` | 2 (`taskset -c 0,1`) | 1762.5 s (characterisation 587.2 s) | commit 18e169c (issue 10, its docs), fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 591.9 s | commit c49e054 (issue 10 landed), fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 758.6 s (characterisation 155.1 s) | commit 7ef5a7e (issue 11 begun: the reference's cells, schematic, ref, headroom and pred benches), fresh clone, 2026-12-25 |
| `.ci/run` | 2 (`taskset -c 0,1`) | 2030.4 s (characterisation 528.9 s) | commit 7ef5a7e, fresh clone, 2026-12-25 |
| `.ci/run` | 8 | 1113.1 s (characterisation 136.0 s) | commit f48c907 (issue 11: the reference's layout and RDY in signoff/bor18.toml, its benches on the extracted layout), fresh clone, 2026-12-25; 113 CPU-minutes |
| `.ci/run` | 8 | 831.4 s (characterisation 173.0 s) | commit 5596106 (the 2 : 16 array, the 4 um units, the re-sized reference on metal 4, the cheaper benches), fresh clone, 2026-12-26; 69.6 CPU-minutes, tcltest 388 passed with 5 listed misses, SIGNOFF PASS stacks, SIGNOFF OPEN bor18 |
| `.ci/run` | 2 (`taskset -c 0,1`) | 2453.2 s (characterisation 688.2 s) | commit 5596106, fresh clone, 2026-12-26; rc 0, tcltest 388 passed, SIGNOFF PASS stacks, SIGNOFF OPEN bor18 (60.0 minutes at c9289b4) |
| `.ci/run` | 8 | 2260.5 s | commit b00507a (issue 12: the top level and its benches), fresh clone, 2026-12-26; 221.8 CPU-minutes; tcltest 536 passed, SIGNOFF PASS stacks, SIGNOFF FAIL bor18 (the fault check, swap_trim_taps not caught); rc 2 |
| `.ci/run` | 8 | 2152.9 s | commit c8d9e91 (the same, swap_trim_taps in signoff/pending), fresh clone, 2026-12-26; 203.7 CPU-minutes; tcltest 536 passed, SIGNOFF PASS stacks, SIGNOFF OPEN bor18; rc 0 |
| `.ci/run` | 8 | 3535.1 s | commit 02a95f7 (RDY's comparator 2 at half its tail, the ladder centred on the ramp's trip, source stepping), fresh clone, 2026-12-26; 319.5 CPU-minutes, with a local tcltest and a scratch ngspice run beside it for its first 25 minutes; tcltest 536 passed, 1 failed (bor18-2.1, the ref bench's branch count, mended in the next commit), SIGNOFF PASS stacks, SIGNOFF OPEN bor18 (faults 3 of 3 caught); rc 2 |
| `.ci/run` | 8 | 6882 s | commit 2ec759b (the comparator on VF, comparator 1 on VREF too, the por bench), fresh clone, 2026-12-27; 690.4 CPU-minutes (`/usr/bin/time -v`); tcltest 569 passed, 0 failed; SIGNOFF PASS stacks; SIGNOFF FAIL bor18: refdip's start at fs, -40 C ran 25 minutes and failed dip_rdy_hold_frac, signoff voided two por points whose output quoted ngspice's words, window gave no value at sf, -40 C (mended or listed in the commits after); rc 2 |
| `.ci/run` | 8 | 6117 s | commit 42cb186 (the top benches' third run on a quarter of the step; the settling window tried and taken out), fresh clone, 2026-12-27; 649.9 CPU-minutes (`/usr/bin/time -v`); tcltest 570 passed, 0 failed; SIGNOFF PASS stacks; SIGNOFF OPEN bor18 (faults 3 of 3 caught; ref_window_mv met at 15 points, 4.728 mV or more); rc 0 |
| `.ci/run` | 8 | 5263 s | commit 0fbe264 (docs and a pending text from 42cb186), fresh clone, 2026-12-27; 565.5 CPU-minutes (`/usr/bin/time -v`); tcltest 570 passed, 0 failed; SIGNOFF PASS stacks; SIGNOFF OPEN bor18 (spec 22 of 36, faults 3 of 3); rc 0 |
| `.ci/run` | 8 | 3079 s | commit 9ffb9c0 (the release timer, its benches delay, dip and iq, the fault delay_stack_1, por's full_falls), fresh clone, 2026-12-27; 324.5 CPU-minutes (`/usr/bin/time -v`); tcltest 592 passed, 0 failed; SIGNOFF PASS stacks; SIGNOFF OPEN bor18 (spec 28 of 37, faults 4 of 4); rc 0 |

The power-up bench por (15 points: a 1 V/ms run of 1.9 ms and a 1 us run of 201 us, at -40 C with
the two dips 645 us, at most 1 and 0.2 us a step) took 26 minutes 24 s and 101 CPU-minutes in
`signoff sim signoff/bor18.toml por -j 6` (2026-12-27): 2.6 to 3.8 minutes a point at 27 and 125 C, 7
to 26 minutes at -40 C, where 4 of 5 points needed a second run of one of their two ramps. The -40 C
points' retries set the bench's wall time; the next lever is a start from the table's operating
point before the dips, which would save a third of a -40 C point's fast run.
In the `.ci/run` of 9ffb9c0 the benches' own logs give trim 107.4 CPU-minutes, por 47.7 (3 retried
runs at -40 C, against 4 of 5 points before), delay 18.2, trimcodes 14.3, trimcard 12.1, dip 10.6,
window 8.2, headroom 4.7 and iq 2.0. The run took 51 minutes on 8 cores, within the specification's
60, and 241 CPU-minutes less than at 0fbe264; the por and trim benches account for about 80 of them,
and the rest is not isolated (the machine's virtual cores vary from run to run, see below).
The release timer's benches, priced before they landed from `signoff sim` runs on the extracted block
(2026-12-27): delay 19.3 s a run (55 runs, 15 points and 40 samples: about 18 CPU-minutes), dip
22.2 s (15 runs: 5.6), iq 9.2 s (15 runs: 2.3), and the fault delay_stack_1 a build, an extraction and
15 delay runs (about 6): about 32 CPU-minutes in all, 5 % of the last `.ci/run`.
With the top level's benches `.ci/run` is past issue 12's 20 minutes on 8 cores. No 2-core run of it
was made: at 204 to 320 CPU-minutes it would take two hours or more, past the 45 minutes asked; the trim
bench's 134 to 143 CPU-minutes are most of it (R16).
The characterisation's target is 180 s on 8 cores.
It took 142.5 s, 151.0 s and 433.2 s in the 8-core runs above; earlier runs on the same machine took 193.6 s to 207 s.
The machine's 8 cores are virtual and their throughput varies from run to run: right after the 711.9 s run,
eight shell loops run at once took 7.9 s to 9.8 s each, where one alone took 5.7 s.
The 8-core target was met in the first two runs above, and missed in the third and in the earlier runs.
It was met at af2b654 (132.5 s), with the drawn-diffusion sweep added to every grid deck.
From af2b654 on, the tests hold three 200-sample mismatch runs (tests size-9.1 to size-9.3), the largest
of a 1,667 um2 device of 248 instances a stack: about 29 of the 45 CPU-minutes that `.ci/run` used on 2
cores (R16). The 2-core run stays within the plan's 45 minutes (the limit is 60), with bor18 still to come.
At issue 10, signoff/bor18.toml runs whole in CI: DRC, LVS and PEX of the PNP array, its dVBE bench at 15
points and 40 samples, and the fault no_guard_ring, in 9.5 s on 8 cores (`signoff run signoff/bor18.toml
-j 8`, commit 5ebe944). The 2-core run took 29.4 minutes.
At 7ef5a7e (issue 11 begun) signoff/bor18.toml also runs the reference's ref bench (15 points and 40
samples, about 7 CPU-minutes), its headroom bench (15 points, about 10 CPU-minutes) and the pred bench of
its sources; `.ci/run` took 12.6 minutes on 8 cores and 33.8 minutes on 2.
At f48c907 signoff/bor18.toml signs the reference's layout and runs its benches on the extraction: ref,
headroom, rdy, refstart, refwake, refdip (15 points each) and the fault no_startup (the refwake bench on
a rebuilt, faulty layout); the bor18 configuration alone took 10.6 minutes on 8 cores, 70 CPU-minutes,
and `.ci/run` 18.6 minutes on 8 cores, 113 CPU-minutes. That is over 20 minutes' worth on 8 cores for
issue 12's target once the falling path is added, and about 57 minutes of CPU a core on 2 cores, past the
plan's 45 minutes; the refstart bench (1 V/ms from 0 V, 15 points) is about a fifth of bor18's time.
At 5596106 the reference holds 504 device instances (1,153 before), its benches share runs and stop
sooner, and signoff/bor18.toml takes 20.8 CPU-minutes, 3 minutes 14 s on 8 cores (`signoff run
signoff/bor18.toml -j 8`, 2026-12-26). The characterisation's 4 um units and wide fingers cost 173.0 s
on 8 cores, within its 180 s target, against 136.0 s at f48c907; `.ci/run` took 13.9 minutes on 8 cores,
69.6 CPU-minutes, and 40.9 minutes on 2, within the plan's 45.

## Second review of the plan (issue 7)

Each case was read against the plan, and each held for the plan as written.
Cases 1 to 3 concern bor18, of which nothing is built, so nothing was simulated for them; their rules stand
in the block's description (designs/bor18/README.md) and their checks in signoff/pending.
Case 4 concerns the characterisation and the fits, which are built; it is fixed and has its test.

| case | what fails in the plan | rule | check, and its pending row |
|---|---|---|---|
| 1 | RDY low forces reset but leaves CMPO high through the 3 us deglitch and VCAP charged, so RSTN releases as soon as RDY returns, with no release delay; the same hole at power-up | while RDY is low, CMPO is forced low and VCAP is held at 0 V, so that every rise of RDY starts a full release delay | project row: a VDD dip to 1.2 V for 2 us from a released state, then RSTN low for 20 to 200 us after RDY returns (bor18:spec:rdy_restart_delay_us) |
| 2 | the PTAT current is dVBE / R, so the card's resistor coefficient moves VEB (+8.5 mV at 125 C, -3.2 mV at -40 C), about +11 mV and -4 mV at the 1.6 V trip; ngspice does not show it and the 27 C trim cannot remove it | the trim bench is also run with the card's coefficients on every res_xhigh_po, and the PTAT/CTAT ratio is chosen so that both runs meet +-25 mV | project row: trip error with the card's coefficients at -40, 27 and 125 C (bor18:spec:trip_error_card_tc_mv). The reference's part, run (tools/card_tc.tcl; the reference's schematic at tt, every xhigh_po body lengthened by the card's factor 1.172 at -40 C and 0.780 at 125 C): with the 2 : 16 array of pnp_05v5_W0p68L0p68 and the re-sized sources (2026-12-26) VREF moves -1.46 mV at -40 C and +4.24 mV at 125 C, -3.9 mV and +11.4 mV at the 1.6 V trip, against the hand estimate of -4 mV and +11 mV; with the larger PNP it was -3.7 and +10.6 mV (2026-12-25). On the extracted block (trimcard, `signoff run` of `.ci/run`, 2026-12-26): trip_error_card_tc_mv -19.335 to +5.170 mV at the 15 points, met; against the plain trim bench at tt the card moves the trimmed trip by +15.4 mV at 125 C and -6.3 mV at -40 C, against the hand estimate of +11 and -4 mV |
| 3 | no bench powers the block up from 0 V; the por bench scores a block that never starts as 0, and is a stretch row; the other benches can start from a powered operating point | a binding power-up bench: all nodes at 0 V, VDD to {vdd} in 1 us and at 1 V/ms, every corner and temperature; RSTN stays low through the release delay, then goes high | project row (bor18:spec:startup_release_us) |
| 4 | random matching at one strong bias (abs(Vgs) = 0.9 V) cannot separate A_VT from A_beta, so a nanoamp mirror's sigma can be predicted 3x too low | random matching also at a nanoamp bias; both Pelgrom coefficients fitted to both biases; one sized mirror's predicted sigma checked against a mismatch run at its own current | fixed: 200 mirrors a deck at the stack's 0.9 V current and at 20 nA (build/char/*_matching.tsv); danis::fit::pelgrom fits A_VT and A_beta to both biases; test size-9.1 checks src_slow (pfet_01v8, 4 x 1 um, 8 x Wmin, 20 nA): predicted 3.89 %, 3.75 % in 200 samples at 20 nA (run of 2026-12-25 at commit 1b9f777) |
