# CPU time of each sign-off bench, one signoff sim call a bench at the corners of its rows

CPU_DIR := build/records/cpu
CPU_BENCHES := chain mismatch boost cmfb startup power noise rout model sequencer flow
CPU_TIMES := $(addprefix $(CPU_DIR)/,$(addsuffix .time,$(CPU_BENCHES) core_boost))

# Corners of each bench's rows; mismatch takes its 12 samples from its rows
cpu_corners_chain := --corner tt,ss_cold,ff_hot
cpu_corners_mismatch := --corner tt
cpu_corners_boost := --corner tt,ss_cold,ff_hot
cpu_corners_cmfb := --corner tt,ss_cold,ff_hot
cpu_corners_startup := --corner tt,ss_cold,ff_hot
cpu_corners_power := --corner tt
cpu_corners_noise := --corner tt
cpu_corners_rout := --corner tt,ss_cold,ff_hot
cpu_corners_model := --corner tt,ss_cold,ff_hot
cpu_corners_sequencer :=
cpu_corners_flow :=

.PHONY: cpu-times

# Run side by side with make -j N; user and system seconds and wall seconds go beside each log
cpu-times: $(CPU_TIMES)
	@for file in $(CPU_TIMES); do printf '%-16s %s\n' "$$(basename $$file .time)" "$$(cat $$file)"; done

$(CPU_DIR)/core_boost.time: all
	@mkdir -p $(@D)
	/usr/bin/time -o $@ -f "%U %S %e" signoff sim signoff/core.toml boost --corner tt,ss_cold,ff_hot \
		--out $(CPU_DIR)/core_boost > $(CPU_DIR)/core_boost.log 2>&1 || { rm -f $@; tail -5 $(CPU_DIR)/core_boost.log; exit 1; }

$(CPU_DIR)/%.time: all
	@mkdir -p $(@D)
	/usr/bin/time -o $@ -f "%U %S %e" signoff sim $(CONFIG) $* $(cpu_corners_$*) \
		--out $(CPU_DIR)/$* > $(CPU_DIR)/$*.log 2>&1 || { rm -f $@; tail -5 $(CPU_DIR)/$*.log; exit 1; }
