# Datasheet: doc/datasheet.md and its plots from the sign-off runs and the model records

DATASHEET_SIGNOFF ?= build/signoff/aitsinc
DATASHEET_CORE_SIGNOFF ?= build/signoff/core
DATASHEET_RECORDS ?= build/records/model
DATASHEET_RUN ?=
DATASHEET_CORE_RUN ?= $(DATASHEET_RUN)
DATASHEET_RECORDS_RUN ?=

.PHONY: datasheet

# Every figure names the run that made it, so both run phrases must be given, for example
#     make datasheet DATASHEET_RUN="CI run of .ci/run on a clean clone of commit abc1234" DATASHEET_RECORDS_RUN="..."
# The target builds nothing and reads only finished runs.
datasheet:
	$(if $(strip $(DATASHEET_RUN)),,$(error give DATASHEET_RUN, the run that made $(DATASHEET_SIGNOFF)))
	$(if $(strip $(DATASHEET_RECORDS_RUN)),,$(error give DATASHEET_RECORDS_RUN, the run that made $(DATASHEET_RECORDS)))
	$(PYTHON) tools/datasheet.py --signoff $(DATASHEET_SIGNOFF) --core-signoff $(DATASHEET_CORE_SIGNOFF) \
		--records $(DATASHEET_RECORDS) --run "$(DATASHEET_RUN)" --core-run "$(DATASHEET_CORE_RUN)" \
		--records-run "$(DATASHEET_RECORDS_RUN)" --out doc/datasheet.md --plots doc
