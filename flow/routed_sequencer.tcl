# Routed sequencer netlist to JSON
# Run as: yosys -c flow/routed_sequencer.tcl (from the project root)

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set routed build/flow/sequencer/results/sky130hd/sequencer/base/6_final.v

# Read the cells as black boxes, then the routed netlist with its clock tree and port buffers
read_liberty -lib $liberty
read_verilog $routed
hierarchy -check -top sequencer

write_json build/sequencer/sequencer_routed.json
