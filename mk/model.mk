# Real-number model: records too long for CI

.PHONY: model-records

MODEL_PARAMETERS = $(RECORDS_DIR)/model/spec/model/$(1)/model_parameters.json

# Model bench at the three corners, then the model's frequency response to 200 MHz, its null
# depth against the output resistance, its decimation nulls at each corner, and the spur of the
# routed sequencer's skew
model-records: all sequencer-flow-report
	@mkdir -p $(RECORDS_DIR)
	set -o pipefail; signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(RECORDS_DIR)/model 2>&1 | tee $(RECORDS_DIR)/model.log
	set -o pipefail; $(TCLSH) tools/model_records.tcl --parameters $(call MODEL_PARAMETERS,tt) \
		$(foreach corner,tt ss_cold ff_hot,--corner $(corner)=$(call MODEL_PARAMETERS,$(corner))) \
		--out $(RECORDS_DIR)/model/records --jobs 4 2>&1 | tee $(RECORDS_DIR)/model_records.log
	set -o pipefail; $(TCLSH) tools/skew_spur.tcl --arrivals build/flow/sequencer/integrate_arrivals.csv \
		--slow $(RECORDS_DIR)/model/spec/model/ss_cold/model_parameters.json \
		--fast $(RECORDS_DIR)/model/spec/model/ff_hot/model_parameters.json \
		--out $(RECORDS_DIR)/model/skew 2>&1 | tee $(RECORDS_DIR)/sequencer_skew.log
