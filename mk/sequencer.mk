# Sequencer: cosimulation image, gate netlist and testbench

SEQUENCER_DIR := build/sequencer
SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQUENCER_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

SEQUENCER_ROUTED := build/flow/sequencer/results/sky130hd/sequencer/base/6_final.v
SEQUENCER_OUTPUTS := $(SEQUENCER_DIR)/sequencer.vvp $(SEQUENCER_DIR)/sequencer_gates.spice \
	$(SEQUENCER_DIR)/sequencer_routed.spice
ALL_TARGETS += $(SEQUENCER_OUTPUTS)

.PHONY: all sequencer sequencer-test
all: $(SEQUENCER_OUTPUTS)
sequencer: $(SEQUENCER_OUTPUTS)

$(SEQUENCER_DIR):
	mkdir -p $@

# Icarus image for d_cosim (simulation="ivlng")
$(SEQUENCER_DIR)/sequencer.vvp: rtl/sequencer_cosim.sv $(SEQUENCER_RTL) | $(SEQUENCER_DIR)
	iverilog -g2012 -Wall -o $@ rtl/sequencer_cosim.sv $(SEQUENCER_RTL)

# Gate netlist; abc needs a short TMPDIR
$(SEQUENCER_DIR)/sequencer_gates.json: $(SEQUENCER_RTL) flow/synth_sequencer.tcl $(SEQUENCER_LIBERTY) | $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -c flow/synth_sequencer.tcl

$(SEQUENCER_DIR)/sequencer_gates.spice: $(SEQUENCER_DIR)/sequencer_gates.json flow/gates_to_spice.tcl $(SEQUENCER_CELLS)
	tclsh flow/gates_to_spice.tcl $< $(SEQUENCER_CELLS) $@

# Routed netlist with its clock tree, for the power bench, which clocks it from the pin
$(SEQUENCER_DIR)/sequencer_routed.json: $(SEQUENCER_ROUTED) flow/routed_sequencer.tcl | $(SEQUENCER_DIR)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/routed.log -c flow/routed_sequencer.tcl

$(SEQUENCER_DIR)/sequencer_routed.spice: $(SEQUENCER_DIR)/sequencer_routed.json flow/gates_to_spice.tcl $(SEQUENCER_CELLS)
	tclsh flow/gates_to_spice.tcl $< $(SEQUENCER_CELLS) $@

# Self-checking testbench around the RTL
$(SEQUENCER_DIR)/sequencer_tb.vvp: tests/sequencer/sequencer_tb.sv $(SEQUENCER_RTL) | $(SEQUENCER_DIR)
	iverilog -g2012 -Wall -o $@ tests/sequencer/sequencer_tb.sv $(SEQUENCER_RTL)

sequencer-test: $(SEQUENCER_DIR)/sequencer_tb.vvp
	vvp -n $<
