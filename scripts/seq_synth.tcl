# Sequencer synthesis to sky130_fd_sc_hd
#
# Run as: yosys -c scripts/seq_synth.tcl  (writes build/seq/bor_seq.v)

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/seq

# Read and elaborate
read_slang rtl/bor_seq.sv --top bor_seq
hierarchy -check -top bor_seq
synth -top bor_seq -flatten

# Map flops, logic and constants
read_liberty -lib $liberty
dfflibmap -liberty $liberty
abc -liberty $liberty

# Buffer the clock, because the hd flops race through on the pin's 10 to 20 ns edges
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_1 X:A
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
tee -o build/seq/bor_seq.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/seq/bor_seq.v
