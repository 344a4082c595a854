# DANIS -- sizes stacked-transistor current sources and mirrors on SKY130.
#
#   make        the main job: draws the stacks library and writes its netlists, then prints their table
#   make test   builds everything from source, runs tcltest and signoff, prints signoff/pending
#   make lock   (developers) copies the lead's locked files into signoff/; CI never runs it
#
# Both main targets install what is missing first (tools/setup.sh).

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

STACKS := designs/stacks/cells.tcl
DANIS := tclsh bin/danis

.PHONY: all setup layout netlist table test lock clean

all: layout netlist table

setup:
	@bash tools/setup.sh

layout: setup
	$(DANIS) layout $(STACKS) build/stacks

netlist: setup
	$(DANIS) netlist $(STACKS) build/stacks/spice

table: layout
	@$(DANIS) cells $(STACKS) build/stacks

test: layout netlist
	@bash tools/test.sh

# The lead's files are copied by command, never retyped; signoff run compares them on every run.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
