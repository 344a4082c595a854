# DANIS

DANIS sizes stacked-transistor current sources and mirrors on SKY130 (sky130A).
It emulates long channels with stacks of N unit devices.
It picks finger width, stack depth, fingers and layout topology for a target current, output resistance,
mirror matching, leakage and area, and draws the layout in Magic.
It is to be proven on bor18, a 1.8 V brown-out and power-on-reset block.

What is built today:
- the stack description, the netlist writer and the ngspice runner (danis::spice);
- the layout generator: topologies A and B, 1 to 4 fingers, 1 to 32 copies (in rows of at most 8),
  N = 1 to 8; the stacks library of 50 cells, signed off for DRC, LVS, extraction and the pred rows;
- the characterisation of the stacks (step 1): I-V grids, figures, delay, mirror and random matching
  tables for nfet_01v8, pfet_01v8 and their lvt versions, with a 4 um unit and fingers of 24 and
  32 x Wmin on the 1 and 4 um units of nfet_01v8 and pfet_01v8 (docs/characterisation.md);
- the fits, the worst-corner selector and the sizer with its size record (step 2, docs/sizing.md): a
  mirror is sized with its reference, as a ratio of whole devices of the reference's unit stack, and
  the predictions hold the drawn drain's junctions and dummies;
- the layout tables and the area model (step 3, docs/layout-tables.md);
- bor18's first cell (step 5, docs/bor18.md): the PNP array of pnp_05v5_W0p68L0p68, 1 : 8 drawn as
  2 : 16 in common centroid with dummies and a substrate guard ring, drawn and netlisted from one
  description, signed off in signoff/bor18.toml with its dVBE bench; the guard ring query `danis ring`;
- bor18's reference with RDY (step 5, docs/bor18.md): its current sources sized by DANIS
  (designs/bor18/sources.tcl into the committed record designs/bor18/sizes.tcl), its other stacks
  (designs/bor18/cells.tcl) and its xhigh_po resistors (designs/bor18/res.tcl), all drawn and signed
  off, with the block's pred bench; its schematic and its layout bor18_ref, drawn from the schematic
  and a placement (`danis block-layout`, designs/bor18/ref_place.tcl): its cells as subcells in rows,
  wired by metal 3 straps to metal 4 tracks over the rows; DRC, LVS and extraction pass in
  signoff/bor18.toml, and its benches (ref, headroom, rdy, refstart, refdip) run on the extracted
  layout;
- bor18's trim ladder and mux bor18_ladder (issue 12, docs/bor18.md): described once in
  designs/bor18/trim.tcl, netlisted and drawn from it (`danis ladder`), signed off for DRC, LVS and
  extraction; the product's trim code danis::trim;
- bor18's comparator bor18_cmp (VTAP against VREF, with a deglitch of about 3 us on CMPO's fall) and
  its output stage bor18_out with the release timer (RSTN low while CMPO or RDY is low, and for the
  release delay after both are high), each with its cells, its schematic and a one-row layout drawn by
  `danis block-layout`, signed off for DRC, LVS and extraction, with the benches cmp and out on the
  extracted layout (docs/bor18.md);
- bor18's first top level (issue 12, docs/bor18.md): its schematic designs/bor18/bor18.spice and its
  layout, the four blocks in a column joined by a channel (`danis top-layout`), signed off for DRC,
  LVS and extraction; the benches trim, trimcard, trimcodes and window on the extracted block, which
  start from a table of its operating point (danis::nodeset, tools/top_nodesets.tcl) and fall back to
  a power-up where that start fails (danis::trip::solve), and the power-up bench por, which powers
  the block up from 0 V and reads RSTN's release (danis::por), and the timer's benches delay, dip
  and iq.

signoff/pending lists every part that is not built or not met yet.

## Tools it needs

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest | the tool itself and its tests |
| Magic | the layout generator (danis/magic/) |
| ngspice | every simulation (danis::spice) |
| gnuplot | the plots of the docs |
| KLayout, netgen | DRC and LVS, through `signoff` |
| sky130A under $PDK_ROOT | the process kit (default /opt/pdk) |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off command. Only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in signoff/pending; it is not a sign-off.

## Two commands

    make         # the main job: draws the stacks library and its netlists, prints their table,
                 # characterises the stacks into build/char (173 s on 8 cores in `.ci/run` at
                 # 5596106),
                 # sizes the example sources, makes the layout tables and builds bor18's cells
    make test    # the test command: builds everything from source, runs tcltest and signoff

Both install what is missing first (tools/setup.sh, Debian packages through apt-get), so they are all the
set-up a fresh machine needs. `make test` prints signoff/pending and ends with the tcltest summary line.
`.ci/run` runs `make test` with an empty HOME.

## Layout of the repository

| path | what |
|---|---|
| danis/ | the Tcl package, one namespace a file: desc (stack description), netlist, spice, table, char (characterisation), charreport, fit, worst, size, sizeout, area, pred, tables, tablesreport, util; pnp (PNP array description), pnpnet (its netlist), pnpcard (the PNP card's emission coefficient, for the dVBE bench), ring (the guard ring's geometry), res (resistor description), resnet (its netlist), datafile (reading their description files), headroom (the headroom bench's measurement), block (a block's placement and wiring plan from its schematic and its cells' pins), ladder (the trim ladder's description, its arithmetic and bor18_ladder's schematic, resistor list and placement), trim (the product's one-pass trim code), top (a top level's plan: blocks in a column joined by a channel at their left edge), trip (the trip points on supply ramps: decks, guards, the run from an operating point or a power-up), nodeset (starting values from a table of named nets and the resistor chains), por (a power-up's supply and what RSTN, VREF and RDY do in it) |
| danis/magic/ | the Magic side: stack.tcl draws one stack cell, library.tcl a cell list; pnp.tcl draws a PNP array, pnplayout.tcl runs it; res.tcl draws a resistor, reslayout.tcl a list; block.tcl draws a block from its plan, blocklayout.tcl runs it; top.tcl draws a top level, toplayout.tcl runs it; paint.tcl holds their painting helpers; ringcheck.tcl is the guard ring query |
| bin/danis | the command line: netlist, layout, cells, pnp-netlist, pnp-layout, res-netlist, res-layout, block-layout, top-layout, ladder, ring, pred-deck, pred-deck-sized, char, char-report, size, tables (`danis help`) |
| char/ | the characterisation's ngspice control-script templates |
| plots/ | the gnuplot scripts of the docs' plots |
| designs/examples/ | example source specs for `danis size` and their committed size record |
| designs/stacks/cells.tcl | the stacks library's cell list |
| designs/bor18/ | bor18's descriptions (pnp.tcl, sources.tcl, sizes.tcl, cells.tcl, res.tcl, trim.tcl), the schematics of the reference, the comparator, the output stage and the top level (bor18_ref.spice, bor18_cmp.spice, bor18_out.spice, bor18.spice) and their placements (ref_place.tcl, cmp_place.tcl, out_place.tcl, top_place.tcl), benches (benches/, pred_post.tcl) and design rules (README.md) |
| signoff/ | stacks.toml and bor18.toml (the project's configurations), the specification's locked files, pending |
| tests/ | tcltest files, all.tcl (the runner), misses, cases/ (our inputs), fixtures/ (inputs from elsewhere) |
| docs/review.md | the project's review table: each design-review finding and the test or run that covers it |
| docs/characterisation.md | the study's Tables I and II on SKY130 beside the reference document's, generated |
| docs/sizing.md | the sizer: spec, predictions, outputs, checks in ngspice, time, the usual method beside it |
| docs/layout-tables.md | the study's Tables III to V and Fig. 5 on SKY130 beside the reference document's, generated |
| docs/bor18.md | bor18's cells as built: the PNP array, its dVBE figures, its guard ring query; the reference, its sources, benches and layout; the comparator and the output stage; the block's floorplan |
| docs/attempts/ | the recorded attempts of rows out of reach, which signoff/bor18.toml names |
| tools/ | setup.sh (installs what is missing), test.sh (the body of `make test`), the reference-table extractor, peer_sizing.tcl (the usual method beside DANIS), sigma_check.tcl (predicted sigma beside mismatch runs), review_cases.tcl (the second review's sizing cases), pnp_devices.tcl (dVBE of each kit PNP, schematic), headroom_pair.tcl (the headroom table of bor18's amplifier pair), headroom_cmp.tcl (the same for the comparator's pair), card_tc.tcl (VREF with the card's resistor coefficient), ladder_lengths.tcl (writes designs/bor18/trim.tcl from the ladder's design values), ladder_dc.tcl (the extracted ladder's tap ratios beside the design's trips), top_nodesets.tcl (writes designs/bor18/benches/nodesets.tcl, the extracted block's operating point at each corner and temperature) |

## Developers' targets

    make char-report   # docs/characterisation.md and docs/plots/ from build/char; commit both
    make size-record   # designs/examples/sizes.tcl from a fresh sizing; commit it
    make bor18-record  # designs/bor18/sizes.tcl from a fresh sizing; commit it
    make tables-report # docs/layout-tables.md and its plot; commit both
    make fixtures      # tests/fixtures/reference_tables.tsv from the reference document's text
    make lock          # the specification's locked files into signoff/

## Cell names

`stk_n_a_n4_f1_w6` is an nfet_01v8 stack in topology A, four deep, one finger, 6 x Wmin a finger, at the
default unit length 0.15 um. A suffix `_l1` names a 1 um unit length, `_l4` a 4 um one, `_m2` two copies.
A sized source's cell takes the source's name (designs/*/sizes.tcl).

## The locked specification

The files in signoff/ named *.limits.toml and sky130_1v8.corners.toml are the specification's locked files.
Developers copy them with `make lock`; nobody edits them; `signoff run` compares them on every run.
