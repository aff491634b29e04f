# Crossed-corner sweep

CROSSED_CONFIG := flow/crossed.toml
CROSSED_DIR := build/crossed
CROSSED_BENCHES := boost rout noise drivers_timing cmfb startup
CROSSED_CASES := tt ss_cold ff_hot ss_hot ff_low_supply ff_cold ss_cold_rc_low ff_hot_rc_high

# Corner arguments, locked corners first for comparison
crossed_tt := --corner tt
crossed_ss_cold := --corner ss_cold
crossed_ff_hot := --corner ff_hot
crossed_ss_hot := --corner ss_cold --at temp=85
crossed_ff_low_supply := --corner ff_hot --at vdd=1.62
crossed_ff_cold := --corner ff_hot --at temp=-40
crossed_ss_cold_rc_low := --corner ss_cold_rc_low
crossed_ff_hot_rc_high := --corner ff_hot_rc_high

# Record the commit and the changed files before and after the sweep. Other work can edit the
# tree while a sweep runs, and the report refuses a sweep that mixes two trees.
CROSSED_FILES := spice rtl benches tools signoff/aitsinc.toml signoff/aitsinc.limits.toml $(CROSSED_CONFIG)
CROSSED_TREE := { git rev-parse HEAD; git status --porcelain --untracked-files=all -- $(CROSSED_FILES) \
	| while read -r state path; do \
	    if [ -f "$$path" ]; then echo "$$state $$path $$(md5sum < "$$path" | cut -c1-12)"; else echo "$$state $$path"; fi; \
	  done; }

# Run one bench at one case into its own folder, one signoff sim call a worker (make -j N). The CPU
# time and exit status go beside the log, so that a crash is listed as a miss rather than skipped.
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach case,$(CROSSED_CASES),$(CROSSED_DIR)/$(bench).$(case).time))

$(CROSSED_DIR)/%.time:
	@echo "crossed: $*"
	@bench=$(word 1,$(subst ., ,$*)); \
	/usr/bin/time -q -o $@.part -f "user_seconds = %U\nsystem_seconds = %S" \
		signoff sim $(CROSSED_CONFIG) $$bench $(crossed_$(word 2,$(subst ., ,$*))) -j 1 --out $(CROSSED_DIR)/$* \
		> $(CROSSED_DIR)/$*.log 2>&1; \
		echo "exit_status = $$?" >> $@.part; mv $@.part $@

.PHONY: crossed crossed-runs crossed-report
crossed: all
	@rm -rf $(CROSSED_DIR)
	@mkdir -p $(CROSSED_DIR)
	@$(CROSSED_TREE) > $(CROSSED_DIR)/tree_before.txt
	$(MAKE) crossed-runs
	@$(CROSSED_TREE) > $(CROSSED_DIR)/tree_after.txt
	$(MAKE) -s crossed-report

crossed-runs: $(CROSSED_RUNS)

# Write doc/crossed.rst from the last sweep's logs. The script exits non-zero after writing
# when a case misses.
crossed-report:
	$(TCLSH) tools/crossed_report.tcl --config $(CROSSED_CONFIG) --folder $(CROSSED_DIR) \
		--benches $(CROSSED_BENCHES) --cases $(CROSSED_CASES) --out doc/crossed.rst
