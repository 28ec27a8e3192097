# snogmc sequencer synthesis
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Read and elaborate
yosys read_slang rtl/snogmc_seq.sv
synth -top snogmc_seq -flatten

# Map to the typical-corner cells
# Keep out the multi-domain lpflow cells and the probe cells, as the stock
# OpenROAD platform does.
dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -liberty $liberty

# Merge the reset inverters that dfflibmap adds per flop, to avoid one
# power-down gate a flop after abc.
opt -purge
abc -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
stat -liberty $liberty
write_verilog -noattr build/seq/snogmc_seq.v
