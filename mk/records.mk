# Recorded runs outside CI: known answer of the null depth, the decimation null and the reset

RECORDS_DIR := build/records

.PHONY: known-answer decimation-null reset

# 1 Mohm leak on each gm output must read 1/(2 pi 40 MHz R C) within 1 dB, and a coarse step must move it.
# The coarse step must also move the design's own null depth, the figure whose numerical floor the chain checks.
known-answer: all
	@mkdir -p $(RECORDS_DIR)
	set -o pipefail; signoff sim $(CONFIG) known_answer --corner tt --out $(RECORDS_DIR)/known_answer 2>&1 | tee $(RECORDS_DIR)/known_answer.log
	$(TCLSH) tools/record_check.tcl $(RECORDS_DIR)/known_answer/spec/known_answer command.log \
		'known_error_db <= 1' 'known_error_db >= -1' 'abs coarse_shift_db >= 1' 'abs coarse_own_shift_db >= 1'

# 10 MHz null beside the first at tt and ss_cold, extracted core and schematic, one netlist after the
# other. Each sim runs DECIMATION_JOBS corners at a time and the bench runs three ngspice processes at
# once. The CPU time and exit status go beside each log, so that a failed sim fails the summary.
DECIMATION_DIR := $(RECORDS_DIR)/decimation_null
DECIMATION_CORNERS := tt ss_cold
DECIMATION_JOBS ?= 1

decimation-null: all
	@rm -rf $(DECIMATION_DIR)
	@mkdir -p $(DECIMATION_DIR)
	@for netlist in extracted schematic; do \
		flag=$$([ $$netlist = schematic ] && echo --schematic); \
		echo "decimation-null: $$netlist netlist"; \
		/usr/bin/time -q -o $(DECIMATION_DIR)/$$netlist.status -f "user_seconds = %U\nsystem_seconds = %S" \
			signoff sim $(CONFIG) decimation_null --corner $$(echo $(DECIMATION_CORNERS) | tr ' ' ,) $$flag -j $(DECIMATION_JOBS) \
			--out $(DECIMATION_DIR)/$$netlist 2>&1 | tee $(DECIMATION_DIR)/$$netlist.log; \
		echo "exit_status = $${PIPESTATUS[0]}" >> $(DECIMATION_DIR)/$$netlist.status; \
	done
	$(TCLSH) tools/decimation_summary.tcl $(DECIMATION_DIR) --netlists extracted schematic \
		--corners $(DECIMATION_CORNERS) --out $(DECIMATION_DIR)/summary.csv

# First four samples after release within 1 mV of the settled output, every mismatch sample
reset: all
	@mkdir -p $(RECORDS_DIR)
	set -o pipefail; signoff sim $(CONFIG) reset --corner ss_cold,ff_hot --samples 12 --out $(RECORDS_DIR)/reset 2>&1 | tee $(RECORDS_DIR)/reset.log
	$(TCLSH) tools/record_check.tcl $(RECORDS_DIR)/reset/spec/reset post.log 'reset_error_mv <= 1'
