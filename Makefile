# ==============================================================================================
# Makefile               build, tests and sign-off of the Kazeli filter
# ==============================================================================================
# Everything generated goes to build/ and is never committed.
#   make netlist   xschem leaf cells -> build/netlist/NAME.spice
#   make seq       sequencer RTL -> Yosys -> sky130_fd_sc_hd -> build/seq/kazeli_seq.spice
#   make layout    the biquad core in Magic -> build/gds/kazeli_biquad.gds
#   make extract   its C-only extraction with parallel fingers merged -> build/extracted/
#   make all       all four
#   make setup     installs what the project uses (Debian and Python packages)
#   make typical   every whole-filter bench at the typical corner through signoff sim, side by
#                  side on JOBS cores (default: all), in build/typical; prints signoff's table
#   make plots     the datasheet's plots (doc/*.png) from the runs in build/typical
#   make test      the project's own tests (pytest)
#   make check     the tests and signoff run on every configuration in signoff/ (what CI runs)
#   make mismatch-hot   30 fixed-seed mismatch samples of the tone bench at ss_hot, with the
#                       common modes, on MISMATCH_JOBS cores, in build/mismatch_hot (outside CI)
#   make mismatch-cold  the same at ss_cold, in build/mismatch_cold (outside CI)
#   make crossings      each block's shortest bench at the four corner crossings (outside CI)
#   make sweep-amplitude   the tone bench at 0.5 to 1.7 Vppd at tt (outside CI)
#   make sweep-cm          the tone bench with the input common mode at VDDA/2 and +/-0.2 V (outside CI)
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON  ?= python3

include rtl/seq.mk

.PHONY: all netlist setup typical plots test check clean
all: netlist seq layout extract

netlist: $(NETLIST)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/netlist $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# Tools that come with the machine image (no package carries them): they are checked, and a
# missing one stops the build. Debian's and Python's packages are installed.
TOOLS := ngspice xschem yosys magic signoff iverilog vvp openroad klayout
setup:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "setup: $$t is missing"; exit 1; }; done
	@if ! command -v make >/dev/null || ! command -v patch >/dev/null || ! command -v rsync >/dev/null; then \
	  apt-get update -qq && apt-get install -y -qq make patch rsync; fi
	$(PYTHON) -m pip install -q numpy pytest matplotlib

# Every whole-filter bench once at tt, side by side on JOBS cores (one ngspice thread each), in
# build/typical; signoff sim's log is kept beside its table (spec/table.md), which is printed.
JOBS    ?= $(shell nproc)
TYPICAL := tone response supply powerdown wakeup stability startup model
typical: all
	set -o pipefail; signoff sim signoff/kazeli.toml $(TYPICAL) --corner tt --samples 0 -j $(JOBS) \
	  --out build/typical 2>&1 | tee build/typical.log
	cat build/typical/spec/table.md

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

# The core as every bench simulates it: Magic's C-only extraction of the GDS, named after the
# schematic (signoff extract, which runs the match first), with each device's parallel fingers
# merged into one device of nf fingers and every wiring capacitor kept. Same figures, about a
# third less run time (doc/design_review.rst, 2.19).
.PHONY: extract
extract: layout
	@rm -f build/extracted/kazeli_biquad.spice build/extracted/kazeli_biquad_merged.spice
	signoff extract layout/extract.toml kazeli_biquad
	$(PYTHON) layout/merge_fingers.py build/extracted/kazeli_biquad.spice -o build/extracted/kazeli_biquad_merged.spice

# Longer runs outside CI; their results are recorded in doc/design_review.rst.
# Mismatch: the samples run side by side on MISMATCH_JOBS cores; signoff sim's log is kept
# beside its spec/table.md and spec/values.csv, which list every sample's figures.
MISMATCH_JOBS ?= $(shell nproc)
MISMATCH      := mismatch-hot mismatch-cold
CROSSINGS     := ss_hv_cold,ff_lv_hot,ff_rc_high,ss_rc_low
.PHONY: $(MISMATCH) crossings
$(MISMATCH): mismatch-%: all
	set -o pipefail; signoff sim benches/mismatch_$*.toml tone --corner ss_$* -j $(MISMATCH_JOBS) \
	  --out build/mismatch_$* 2>&1 | tee build/mismatch_$*.log

crossings: all
	signoff sim benches/crossings.toml tg_ron ota_ol ota_pm bias_start clkgen_phases settle_p2 \
	  --corner $(CROSSINGS) --out build/crossings

# The sweeps' decks are benches/tone.sp and benches/kazeli_tb.spice with one value made a
# parameter (defaulting to today's value), derived here so that they follow every change to the
# bench; each substitution is counted, and a deck that no longer matches stops the target.
SWEEP_JOBS ?= 3
AMPLITUDES := 0.25,0.5,0.65,0.75,0.85
CM_SHIFTS  := -0.2,0,0.2
.PHONY: sweep-amplitude sweep-cm
build/sweep/tone_amplitude.sp: benches/tone.sp
	@mkdir -p build/sweep
	sed -e 's/ amp=0\.5 / amp={amplitude} /' \
	  -e 's|^\.include \$$ROOT/benches/kazeli_tb\.spice$$|&\n.param amplitude=0.5|' $< > $@
	@[ "$$(grep -c 'amp={amplitude}' $@)" = 1 ] && [ "$$(grep -c '^\.param amplitude=0\.5$$' $@)" = 1 ] \
	  || { echo "sweep: benches/tone.sp no longer passes amp=0.5 to kazeli_tb"; rm -f $@; exit 1; }

build/sweep/kazeli_tb_cm.spice: benches/kazeli_tb.spice
	@mkdir -p build/sweep
	sed -e 's/SIN({vdd\/2} /SIN({vdd\/2+cm_shift} /' $< > $@
	@[ "$$(grep -c 'SIN({vdd/2+cm_shift} ' $@)" = 2 ] && ! grep -q 'SIN({vdd/2} ' $@ \
	  || { echo "sweep: benches/kazeli_tb.spice no longer drives INP and INN around vdd/2"; rm -f $@; exit 1; }

build/sweep/tone_cm.sp: benches/tone.sp build/sweep/kazeli_tb_cm.spice
	sed -e 's|^\.include \$$ROOT/benches/kazeli_tb\.spice$$|.include $$ROOT/build/sweep/kazeli_tb_cm.spice\n.param cm_shift=0|' $< > $@
	@[ "$$(grep -c '^\.param cm_shift=0$$' $@)" = 1 ] \
	  || { echo "sweep: benches/tone.sp no longer includes benches/kazeli_tb.spice"; rm -f $@; exit 1; }

sweep-amplitude: all build/sweep/tone_amplitude.sp
	set -o pipefail; signoff sim benches/sweeps.toml tone_amplitude --corner tt --at amplitude=$(AMPLITUDES) \
	  -j $(SWEEP_JOBS) --out build/sweep/amplitude 2>&1 | tee build/sweep/amplitude.log

sweep-cm: all build/sweep/tone_cm.sp
	set -o pipefail; signoff sim benches/sweeps.toml tone_cm --corner tt --at cm_shift=$(CM_SHIFTS) \
	  -j $(SWEEP_JOBS) --out build/sweep/cm 2>&1 | tee build/sweep/cm.log

# Datasheet plots from the runs of make typical
plots:
	$(PYTHON) doc/plots/wakeup_waveform.py build/typical doc/wakeup_waveform.png
	$(PYTHON) doc/plots/response_nominal.py build/typical doc/response_nominal.png
	$(PYTHON) doc/plots/thd_amplitude.py build/typical/spec/model/tt/model.json doc/thd_amplitude.png \
	  $(wildcard build/sweep/amplitude)
