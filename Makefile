# ==============================================================================================
# Makefile               build, tests and sign-off of the Kazeli filter
# ==============================================================================================
# Everything generated goes to build/ and is never committed.
#   make netlist   xschem leaf cells -> build/netlist/NAME.spice
#   make seq       sequencer RTL -> Yosys -> sky130_fd_sc_hd -> build/seq/kazeli_seq.spice
#   make layout    the biquad core in Magic -> build/gds/kazeli_biquad.gds
#   make all       all three
#   make setup     installs what the project uses (Debian and Python packages)
#   make typical   every whole-filter bench at the typical corner, side by side on JOBS cores
#                  (default: all), each in build/typical/BENCH, then one table of their figures
#   make plots     the datasheet's plots (doc/*.png) from the runs in build/typical
#   make test      the project's own tests (pytest)
#   make check     the tests and signoff run on every configuration in signoff/ (what CI runs)
#   make mismatch-hot   30 fixed-seed mismatch samples of the tone bench at ss_hot (outside CI)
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
all: netlist seq layout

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

# One simulation thread a core: the benches share JOBS cores, and the table comes from what each
# signoff sim printed and from its spec/values.csv. A bench that fails to run, or a row that
# is missed, is named at the end and fails the target.
JOBS    ?= $(shell nproc)
TYPICAL := tone response supply powerdown wakeup stability startup model
typical: all
	$(PYTHON) benches/typical.py --config signoff/kazeli.toml --out build/typical --jobs $(JOBS) $(TYPICAL)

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
	$(PYTHON) benches/typical.py --config benches/sweeps.toml --out build/sweep --jobs $(SWEEP_JOBS) \
	  --at amplitude=$(AMPLITUDES) tone_amplitude

sweep-cm: all build/sweep/tone_cm.sp
	$(PYTHON) benches/typical.py --config benches/sweeps.toml --out build/sweep --jobs $(SWEEP_JOBS) \
	  --at cm_shift=$(CM_SHIFTS) tone_cm

# Datasheet plots from the runs of make typical
plots:
	$(PYTHON) doc/plots/wakeup_waveform.py build/typical/wakeup doc/wakeup_waveform.png
	$(PYTHON) doc/plots/response_nominal.py build/typical/response doc/response_nominal.png
	$(PYTHON) doc/plots/thd_amplitude.py build/typical/model/spec/model/tt/model.json doc/thd_amplitude.png \
	  $(wildcard build/sweep/tone_amplitude.log)
