# Sequencer place and route: OpenROAD-flow-scripts on sky130hd

FLOW_HOME ?= /opt/orfs/flow
SEQUENCER_FLOW_CONFIG := flow/sequencer/config.mk
SEQUENCER_FLOW_SOURCES := rtl/sequencer.sv $(SEQUENCER_FLOW_CONFIG) flow/sequencer/constraint.sdc flow/sequencer/post_cts.tcl
SEQUENCER_FLOW_WORK := build/flow/sequencer
SEQUENCER_FLOW_RESULTS := $(SEQUENCER_FLOW_WORK)/results/sky130hd/sequencer/base
SEQUENCER_FLOW_OUTPUTS := $(addprefix $(SEQUENCER_FLOW_RESULTS)/6_final.,odb gds spef v)
ALL_TARGETS += $(SEQUENCER_FLOW_OUTPUTS)

.PHONY: sequencer-flow sequencer-flow-report
sequencer-flow: $(SEQUENCER_FLOW_OUTPUTS)

# Run the whole flow afresh in its own folder, which is also its working directory because
# extraction leaves a scratch file there. The flow gets a home of its own there too, since
# KLayout and OpenROAD read and write settings in the home. The outer make's flags are kept
# out of the flow's own make, and the time of the run goes beside the results.
$(SEQUENCER_FLOW_OUTPUTS) &: $(SEQUENCER_FLOW_SOURCES)
	rm -rf $(SEQUENCER_FLOW_WORK)
	mkdir -p $(SEQUENCER_FLOW_WORK)/home
	cd $(SEQUENCER_FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL FLOW_HOME=$(FLOW_HOME) HOME=$$PWD/home \
		/usr/bin/time -o flow_time.txt -f "wall_seconds = %e\nuser_seconds = %U\nsystem_seconds = %S" \
		make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(SEQUENCER_FLOW_CONFIG)) \
		WORK_HOME=$(abspath $(SEQUENCER_FLOW_WORK)) NUM_CORES=2 finish > flow.log 2>&1 \
		|| { tail -n 40 flow.log; exit 1; }
	cat $(SEQUENCER_FLOW_WORK)/flow_time.txt

# Timing, routing violations and integrate arrivals of the routed sequencer
sequencer-flow-report: $(SEQUENCER_FLOW_OUTPUTS)
	$(TCLSH) tools/flow_report.tcl $(SEQUENCER_FLOW_WORK)
