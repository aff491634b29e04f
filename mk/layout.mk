# Core layout: drawn by Magic, extracted with capacitance and checked

LAYOUT_DIR := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

ALL_TARGETS += $(LAYOUT_DIR)/core.gds $(LAYOUT_DIR)/core_extracted.spice

.PHONY: all layout layout-png
all: $(LAYOUT_DIR)/core.gds
layout: $(LAYOUT_DIR)/core.gds
layout-png: doc/core_layout.png

# Magic exits with 0 after a script error, so each run is judged by its last line. The GDS is
# removed again when a check fails, so that no later make takes it as built.
$(LAYOUT_DIR)/core.gds: layout/core.tcl layout/extract.tcl tools/layout_caps.tcl $(MEASURE)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/core_flat.spice
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/core.tcl > core.log 2>&1; \
		grep -q "^core: wrote core.gds" core.log || { tail -20 core.log; rm -f core.gds; exit 1; }
	cd $(LAYOUT_DIR) && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1; \
		grep -q "^core: wrote core_flat.spice" extract.log || { tail -20 extract.log; rm -f core.gds; exit 1; }
	$(TCLSH) tools/layout_caps.tcl $(LAYOUT_DIR)/core_flat.spice || { rm -f $@; exit 1; }

# Simulated netlist: Magic's extraction with each device's fingers merged into one instance,
# which halves the chain's CPU time and leaves every net and capacitance as extracted
$(LAYOUT_DIR)/core_extracted.spice: $(LAYOUT_DIR)/core.gds tools/merge_fingers.tcl $(MEASURE) build/spice/core.spice
	$(TCLSH) tools/merge_fingers.tcl $(LAYOUT_DIR)/core_flat.spice $@ --schematic build/spice/core.spice --name core

doc/core_layout.png: $(LAYOUT_DIR)/core.gds tools/layout_png.py
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=$@
