# Sequencer: RTL -> Yosys (sky130_fd_sc_hd, typical Liberty) -> SPICE of the kit's transistor cells.
# Included from the Makefile; uses its PDK_ROOT and PYTHON.
#   make seq   build/seq/kazeli_seq.v and build/seq/kazeli_seq.spice
SEQ_SPICE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: seq
seq: build/seq/kazeli_seq.spice

build/seq/kazeli_seq.v: rtl/kazeli_seq.sv rtl/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c rtl/synth.tcl

build/seq/kazeli_seq.spice: build/seq/kazeli_seq.v rtl/seq2spice.py
	$(PYTHON) rtl/seq2spice.py $< -o $@ --spice $(SEQ_SPICE_LIB) --liberty $(SEQ_LIBERTY)
