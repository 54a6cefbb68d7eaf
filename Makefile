# Kazeli build. Everything generated goes to build/ and is never committed.
#   make netlist   xschem leaf cells -> build/netlist/NAME.spice
#   make seq       sequencer RTL -> Yosys -> sky130_fd_sc_hd -> build/seq/kazeli_seq.spice
#   make all       both
#   make setup     installs what the project uses (Debian and Python packages)
#   make typical   the whole filter at the typical corner: every whole-filter bench, one run each
#   make test      the project's own tests (pytest)
#   make check     the tests and signoff run on every configuration in signoff/ (what CI runs)
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON  ?= python3

include rtl/seq.mk

.PHONY: all netlist setup typical test check clean
all: netlist seq

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# Tools that come with the machine image (no package carries them): they are checked, and a
# missing one stops the build. Debian's and Python's packages are installed.
TOOLS := ngspice xschem yosys signoff
setup:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "setup: $$t is missing"; exit 1; }; done
	@if ! command -v make >/dev/null || ! command -v patch >/dev/null || ! command -v rsync >/dev/null; then \
	  apt-get update -qq && apt-get install -y -qq make patch rsync; fi
	$(PYTHON) -m pip install -q numpy pytest

TYPICAL := tone response supply powerdown wakeup stability startup
# signoff sim prints every figure and each row's verdict; a bench that fails to run is named at the end.
typical: all
	@bad=; for b in $(TYPICAL); do signoff sim signoff/kazeli.toml $$b --corner tt --samples 0 || bad="$$bad $$b"; done; \
	  if [ -n "$$bad" ]; then echo "typical: signoff sim returned an error for:$$bad"; exit 1; fi

test:
	$(PYTHON) -m pytest -q tests

check: all test
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || exit 1; done
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build
