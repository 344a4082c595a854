# DANIS -- sizes stacked-transistor current sources and mirrors on SKY130.
#
#   make        the main job: draws the stacks library and writes its netlists, prints their table,
#               characterises the stacks into build/char, sizes the example sources, makes the
#               layout tables, and builds bor18's cells (the PNP array so far)
#   make test   builds everything from source, runs tcltest and signoff, prints signoff/pending
#   make char-report   (developers) docs/characterisation.md and its plots from build/char
#   make size-record   (developers) designs/examples/sizes.tcl, the committed size record
#   make bor18-record  (developers) designs/bor18/sizes.tcl, bor18's committed size record
#   make tables-report (developers) docs/layout-tables.md and its plot
#   make lock   (developers) copies the specification's locked files into signoff/; CI never runs it
#
# Both main targets install what is missing first (tools/setup.sh).

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

STACKS := designs/stacks/cells.tcl
DANIS := tclsh bin/danis

NPROC := $(shell nproc)

EXAMPLES := designs/examples/sources.tcl
BOR18_PNP := designs/bor18/pnp.tcl
BOR18_SOURCES := designs/bor18/sources.tcl
BOR18_SIZES := designs/bor18/sizes.tcl
BOR18_CELLS := designs/bor18/cells.tcl
BOR18_RES := designs/bor18/res.tcl
BOR18_REF := designs/bor18/bor18_ref.spice
BOR18_REF_PLACE := designs/bor18/ref_place.tcl
BOR18_TRIM := designs/bor18/trim.tcl
BOR18_CMP := designs/bor18/bor18_cmp.spice
BOR18_CMP_PLACE := designs/bor18/cmp_place.tcl
BOR18_OUT := designs/bor18/bor18_out.spice
BOR18_OUT_PLACE := designs/bor18/out_place.tcl
BOR18_TOP := designs/bor18/bor18.spice
BOR18_TOP_PLACE := designs/bor18/top_place.tcl

.PHONY: all setup layout netlist table char char-report size size-record tables tables-report bor18 bor18-size bor18-record test lock clean fixtures

all: layout netlist table char size tables bor18 bor18-size

setup:
	@bash tools/setup.sh

layout: setup
	$(DANIS) layout $(STACKS) build/stacks

netlist: setup
	$(DANIS) netlist $(STACKS) build/stacks/spice
	$(DANIS) pred-deck $(STACKS) build/stacks/pred.sp

table: layout
	@$(DANIS) cells $(STACKS) build/stacks

# One deck a worker, one ngspice thread a deck, as many workers as cores.
char: setup
	$(DANIS) char -j $(NPROC) -out build/char

char-report: setup
	$(DANIS) char-report build/char docs

# Size the example sources from the tables: record, report, predictions, subcircuits, layouts, check.
size: setup
	$(DANIS) size $(EXAMPLES) -out build/size/examples --check -j $(NPROC)

# (developers) the committed size record, which signoff's [[rebuilt]] holds equal to a fresh sizing.
size-record: setup
	$(DANIS) size $(EXAMPLES) -out build/size/examples -record designs/examples/sizes.tcl

# The layout tables from the extracted cells; the page goes to build/tables/docs, and the tests hold
# the committed docs/layout-tables.md equal to it.
tables: setup
	$(DANIS) tables -report build/tables/docs -j $(NPROC)

# (developers) docs/layout-tables.md and its plot.
tables-report: setup
	$(DANIS) tables -report docs -j $(NPROC)

# bor18's cells, each drawn and netlisted from its own description: the PNP array, the sized sources
# of the committed size record, the stacks that are no source, and the resistors; then the reference
# drawn from its schematic and placement, with those cells as subcells, and so are the comparator and
# the output stage; the trim ladder's resistors, schematic and placement written from its description,
# and the ladder drawn from them; last the top level bor18, the four blocks in a column.
bor18: setup
	$(DANIS) pnp-layout $(BOR18_PNP) build/bor18
	$(DANIS) pnp-netlist $(BOR18_PNP) build/bor18/spice
	$(DANIS) layout $(BOR18_SIZES) build/bor18
	$(DANIS) netlist $(BOR18_SIZES) build/bor18/spice
	$(DANIS) layout $(BOR18_CELLS) build/bor18
	$(DANIS) netlist $(BOR18_CELLS) build/bor18/spice
	$(DANIS) res-layout $(BOR18_RES) build/bor18
	$(DANIS) res-netlist $(BOR18_RES) build/bor18/spice
	$(DANIS) block-layout $(BOR18_REF_PLACE) $(BOR18_REF) build/bor18
	$(DANIS) ladder $(BOR18_TRIM) build/bor18
	$(DANIS) res-layout build/bor18/ladder_res.tcl build/bor18
	$(DANIS) res-netlist build/bor18/ladder_res.tcl build/bor18/spice
	$(DANIS) block-layout build/bor18/ladder_place.tcl build/bor18/spice/bor18_ladder.spice build/bor18
	$(DANIS) block-layout $(BOR18_CMP_PLACE) $(BOR18_CMP) build/bor18
	$(DANIS) block-layout $(BOR18_OUT_PLACE) $(BOR18_OUT) build/bor18
	$(DANIS) top-layout $(BOR18_TOP_PLACE) $(BOR18_TOP) build/bor18
	$(DANIS) pred-deck-sized $(BOR18_SOURCES) $(BOR18_SIZES) build/bor18/pred.sp

# A fresh sizing of bor18's sources from the tables, which signoff's [[rebuilt]] holds equal to the
# committed record.
bor18-size: setup
	$(DANIS) size $(BOR18_SOURCES) -out build/size/bor18

# (developers) designs/bor18/sizes.tcl, the committed size record.
bor18-record: setup
	$(DANIS) size $(BOR18_SOURCES) -out build/size/bor18 -record $(BOR18_SIZES)

test: layout netlist char size tables bor18 bor18-size
	@bash tools/test.sh

# The specification's locked files are copied by command, never retyped; signoff run compares them
# on every run.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# The reference document's tables as a fixture, extracted from its text (developers; CI reads the file).
fixtures:
	tclsh tools/extract_reference_tables.tcl \
	  ../shared/references/stacked-devices-nanoscale-analog.txt tests/fixtures/reference_tables.tsv
