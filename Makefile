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
	echo "make: CPU time of each trim run, from ngspice's rusage"; \
	grep -h "Total analysis time" $(RUN)/trim/*/run.log \
		| awk '{ n++; s += $$NF; if ($$NF > m) m = $$NF } END { if (n) printf "make: %d trim runs, mean %.1f s, longest %.1f s\n", n, s/n, m; else print "make: no trim run log found" }'; \
	echo "make: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)
