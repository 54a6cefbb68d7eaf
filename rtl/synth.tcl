# Yosys: rtl/kazeli_seq.sv -> sky130_fd_sc_hd (typical Liberty) -> build/seq/kazeli_seq.v.
# Run from the repository root: TMPDIR=/tmp yosys -c rtl/synth.tcl   (see rtl/seq.mk)
yosys -import
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang rtl/kazeli_seq.sv --top kazeli_seq
hierarchy -check -top kazeli_seq
synth -top kazeli_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# BIAS_EN = EN is a plain wire after synthesis: a real buffer drives it.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
# Constants (none in this design) come from tie cells.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
check -assert
tee -o build/seq/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/seq/kazeli_seq.v
