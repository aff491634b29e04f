# Datasheet: doc/datasheet.md and its plots from the sign-off runs and the model records

DATASHEET_SIGNOFF ?= build/signoff/aitsinc
DATASHEET_CORE_SIGNOFF ?= build/signoff/core
DATASHEET_RECORDS ?= build/records/model
DATASHEET_RUN ?=
DATASHEET_CORE_RUN ?= $(DATASHEET_RUN)
DATASHEET_RECORDS_RUN ?=
DATASHEET_DECIMATION_NULL ?= build/records/decimation_null/summary.csv
DATASHEET_DECIMATION_NULL_RUN ?=

.PHONY: datasheet

# Every figure names the run that made it, so every run phrase must be given, for example
#     make datasheet DATASHEET_RUN="CI run of .ci/run on a clean clone of commit abc1234" DATASHEET_RECORDS_RUN="..." \
#         DATASHEET_DECIMATION_NULL_RUN="..."
# The target builds nothing and reads only finished runs.
datasheet:
	$(if $(strip $(DATASHEET_RUN)),,$(error give DATASHEET_RUN, the run that made $(DATASHEET_SIGNOFF)))
	$(if $(strip $(DATASHEET_RECORDS_RUN)),,$(error give DATASHEET_RECORDS_RUN, the run that made $(DATASHEET_RECORDS)))
	$(if $(strip $(DATASHEET_DECIMATION_NULL_RUN)),,$(error give DATASHEET_DECIMATION_NULL_RUN, the run that made $(DATASHEET_DECIMATION_NULL)))
	$(TCLSH) tools/datasheet.tcl --signoff $(DATASHEET_SIGNOFF) --core-signoff $(DATASHEET_CORE_SIGNOFF) \
		--records $(DATASHEET_RECORDS) --run "$(DATASHEET_RUN)" --core-run "$(DATASHEET_CORE_RUN)" \
		--records-run "$(DATASHEET_RECORDS_RUN)" --decimation-null $(DATASHEET_DECIMATION_NULL) \
		--decimation-null-run "$(DATASHEET_DECIMATION_NULL_RUN)" --out doc/datasheet.md --plots doc
