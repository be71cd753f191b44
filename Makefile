# pausehold build and tests

SHELL := /bin/bash
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := $(BUILD)/signoff/pausehold/spec

ALL :=
TESTS :=

include $(wildcard mk/*.mk)

.PHONY: all test check signoff clean
all: $(ALL)

test: all $(TESTS)

# run every configuration, then show what stays open
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config -v || status=1; \
	done; \
	echo "make: CPU time of each bench, from ngspice's own accounting"; \
	python3 tools/cpu_report.py $(BUILD)/signoff || status=1; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)
