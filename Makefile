# aitsinc build

SHELL := /bin/bash
ALL_TARGETS :=
TCLSH ?= tclsh
MEASURE := $(sort $(wildcard tools/measure/*.tcl))
CONFIG := signoff/aitsinc.toml

.DEFAULT_GOAL := all

include $(sort $(wildcard mk/*.mk))

.PHONY: all test chain signoff clean

all: $(ALL_TARGETS)

# measurement code and sequencer tests
test: all
	$(MAKE) -s sequencer-test | tee build/sequencer/sequencer_test.log
	grep -qx "failures = 0" build/sequencer/sequencer_test.log
	grep -qx "unknown_outputs = 0" build/sequencer/sequencer_test.log
	$(TCLSH) tests/all.tcl

# whole chain at the typical corner
chain: all
	signoff sim $(CONFIG) chain --corner tt

# every check of the configuration
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
