# ==============================================================================================
# Makefile               build, tests and sign-off of the Kazeli filter
# ==============================================================================================
# Everything generated goes to build/ and is never committed.
#   make netlist   xschem leaf cells -> build/netlist/NAME.spice
#   make seq       sequencer RTL -> Yosys -> sky130_fd_sc_hd -> build/seq/kazeli_seq.spice
#   make layout    the biquad core in Magic -> build/gds/kazeli_biquad.gds
#   make all       all three
#   make setup     installs what the project uses (Debian and Python packages)
#   make typical   the whole filter at the typical corner: every whole-filter bench, one run each
#   make test      the project's own tests (pytest)
#   make check     the tests and signoff run on every configuration in signoff/ (what CI runs)
#   make mismatch-hot   30 fixed-seed mismatch samples of the tone bench at ss_hot (outside CI)
#   make crossings      each block's shortest bench at the four corner crossings (outside CI)
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON  ?= python3

include rtl/seq.mk

.PHONY: all netlist setup typical test check clean
all: netlist seq layout

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# Tools that come with the machine image (no package carries them): they are checked, and a
# missing one stops the build. Debian's and Python's packages are installed.
TOOLS := ngspice xschem yosys magic signoff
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

# The configurations run side by side (DRC, LVS and extraction take one thread each); each
# one's output is printed whole when it ends, and any that fails fails the check.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all test
	@mkdir -p build/check
	@pids=; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/check/$$n.log 2>&1; echo $$? > build/check/$$n.rc ) & pids="$$pids $$!"; done; \
	  wait $$pids; bad=; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/check/$$n.log; \
	  [ "$$(cat build/check/$$n.rc)" = 0 ] || bad="$$bad $$c"; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; \
	  if [ -n "$$bad" ]; then echo "check: signoff run failed for:$$bad"; exit 1; fi

clean:
	rm -rf build

# Biquad core layout: Magic in batch draws it from layout/*.tcl. A Tcl error leaves no GDS.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout:
	@mkdir -p build/gds
	@rm -f build/gds/kazeli_biquad.gds
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/kazeli_biquad.tcl </dev/null
	@test -s build/gds/kazeli_biquad.gds || { echo "layout: build/gds/kazeli_biquad.gds was not written"; exit 1; }

# Longer runs outside CI; their results are recorded in doc/design_review.rst.
CROSSINGS := ss_hv_cold,ff_lv_hot,ff_rc_high,ss_rc_low
.PHONY: mismatch-hot crossings
mismatch-hot: all
	signoff sim benches/mismatch_hot.toml tone --corner ss_hot --out build/mismatch_hot

crossings: all
	signoff sim benches/crossings.toml tg_ron ota_ol ota_pm bias_start clkgen_phases settle_p2 \
	  --corner $(CROSSINGS) --out build/crossings
