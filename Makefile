# Kazeli build. Everything generated goes to build/ and is never committed.
#   make netlist   xschem leaf cells -> build/netlist/NAME.spice
#   make seq       sequencer RTL -> Yosys -> sky130_fd_sc_hd -> build/seq/kazeli_seq.spice
#   make all       both
#   make test      the project's own tests (pytest)
#   make signoff   signoff run on every configuration in signoff/
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON  ?= python3

include rtl/seq.mk

.PHONY: all netlist seq test signoff clean
all: netlist seq

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build
