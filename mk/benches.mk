# bench files made from the circuits

LOOP := $(BUILD)/bench/pausehold_loop.sp
ALL += $(LOOP)

$(LOOP): circuits/pausehold.sp benches/tools/loopbreak.py
	@mkdir -p $(dir $@)
	python3 benches/tools/loopbreak.py $< $@

.PHONY: test-python
TESTS += test-python
test-python:
	python3 -m pytest -q tests
