# Crossed-corner sweep

CROSSED_CONFIG := flow/crossed.toml
CROSSED_DIR := build/crossed
CROSSED_BENCHES := boost rout noise drivers_timing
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
CROSSED_FILES := spice rtl signoff/aitsinc.toml signoff/aitsinc.limits.toml $(CROSSED_CONFIG) \
	$(CROSSED_BENCHES:%=benches/%.sp) tools/loop_margin.py tools/measure.py tools/waveform.py
CROSSED_TREE := { git rev-parse HEAD; git status --porcelain --untracked-files=all -- $(CROSSED_FILES) \
	| while read -r state path; do \
	    if [ -f "$$path" ]; then echo "$$state $$path $$(md5sum < "$$path" | cut -c1-12)"; else echo "$$state $$path"; fi; \
	  done; }

# Run one bench at one case into its own folder. The CPU time and exit status go beside the
# log, so that a crash is listed as a miss rather than skipped.
define crossed_run
	@echo "crossed: $(1) $(2)"
	@/usr/bin/time -q -o $(CROSSED_DIR)/$(1).$(2).time -f "user_seconds = %U\nsystem_seconds = %S" \
		signoff sim $(CROSSED_CONFIG) $(1) $(crossed_$(2)) --out $(CROSSED_DIR)/$(1).$(2) \
		> $(CROSSED_DIR)/$(1).$(2).log 2>&1; \
		echo "exit_status = $$?" >> $(CROSSED_DIR)/$(1).$(2).time

endef

.PHONY: crossed crossed-report
crossed: all
	@rm -rf $(CROSSED_DIR)
	@mkdir -p $(CROSSED_DIR)
	@$(CROSSED_TREE) > $(CROSSED_DIR)/tree_before.txt
	$(foreach bench,$(CROSSED_BENCHES),$(foreach case,$(CROSSED_CASES),$(call crossed_run,$(bench),$(case))))
	@$(CROSSED_TREE) > $(CROSSED_DIR)/tree_after.txt
	$(MAKE) -s crossed-report

# Write doc/crossed.rst from the last sweep's logs. The script exits non-zero after writing
# when a case misses.
crossed-report:
	$(PYTHON) tools/crossed_report.py --config $(CROSSED_CONFIG) --folder $(CROSSED_DIR) \
		--benches $(CROSSED_BENCHES) --cases $(CROSSED_CASES) --out doc/crossed.rst
