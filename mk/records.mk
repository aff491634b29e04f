# Recorded runs outside CI: known answer of the null depth and the reset

RECORDS_DIR := build/records

.PHONY: known-answer reset

# 1 Mohm leak on each gm output must read 1/(2 pi 40 MHz R C) within 1 dB, and a coarse step must move it.
# The coarse step must also move the design's own null depth, the figure whose numerical floor the chain checks.
known-answer: all
	@mkdir -p $(RECORDS_DIR)
	set -o pipefail; signoff sim $(CONFIG) known_answer --corner tt --out $(RECORDS_DIR)/known_answer 2>&1 | tee $(RECORDS_DIR)/known_answer.log
	$(PYTHON) tools/record_check.py $(RECORDS_DIR)/known_answer/spec/known_answer command.log \
		'known_error_db <= 1' 'known_error_db >= -1' 'abs coarse_shift_db >= 1' 'abs coarse_own_shift_db >= 1'

# First four samples after release within 1 mV of the settled output, every mismatch sample
reset: all
	@mkdir -p $(RECORDS_DIR)
	set -o pipefail; signoff sim $(CONFIG) reset --corner ss_cold,ff_hot --samples 12 --out $(RECORDS_DIR)/reset 2>&1 | tee $(RECORDS_DIR)/reset.log
	$(PYTHON) tools/record_check.py $(RECORDS_DIR)/reset/spec/reset post.log 'reset_error_mv <= 1'
