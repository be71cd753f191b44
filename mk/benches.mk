# bench files made from the circuits

LOOP := $(BUILD)/bench/pausehold_loop.sp
SCHCOPY := $(BUILD)/bench/pausehold_sch.sp
ALL += $(LOOP) $(SCHCOPY)

$(LOOP): circuits/pausehold.sp benches/tools/loopbreak.py
	@mkdir -p $(dir $@)
	python3 benches/tools/loopbreak.py $< $@

$(SCHCOPY): $(wildcard circuits/*.sp) benches/tools/schematic_copy.py
	python3 benches/tools/schematic_copy.py circuits/pausehold.sp $@

.PHONY: test-python
TESTS += test-python
test-python:
	python3 -m pytest -q tests
