# SYNTH_OUTPUT=NETLIST.v yosys -c rtl/lifecap_sequencer_synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(SYNTH_OUTPUT)

read_slang [file dirname [info script]]/lifecap_sequencer.sv
synth -top lifecap_sequencer -flatten
# the low-power isolation cells are left to the flow's own choice
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants from tie cells, and no assign statements, so the netlist is plain cell instances
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
