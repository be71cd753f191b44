# Step check and threshold sensitivities, outside CI

STEP_DIR := $(BUILD)/step_check
STEP_CONFIG := $(STEP_DIR)/pausehold_step.toml
STEP_CORNERS := tt ss_cold

.PHONY: step-check

# The bench has no row, so it stays out of signoff/pausehold.toml. A configuration
# under build/ includes the project's and adds the bench, for signoff sim alone.
step-check:
	@mkdir -p $(STEP_DIR)
	@printf 'include = "%s"\n\n[[bench]]\nname = "step_check"\ndeck = "benches/step_check.sp"\n' \
	    $(CURDIR)/signoff/pausehold.toml > $(STEP_CONFIG)
	@for corner in $(STEP_CORNERS); do \
	    echo "step-check: $$corner"; \
	    signoff sim $(STEP_CONFIG) step_check --corner $$corner --samples 0 --schematic -j 1 \
	        --out $(STEP_DIR)/$$corner > $(STEP_DIR)/$$corner.log 2>&1 \
	        || { cat $(STEP_DIR)/$$corner.log; exit 1; }; \
	    grep -E '^(dm|cm)_|no overshoot' $(STEP_DIR)/$$corner/spec/step_check/$$corner/run.log; \
	done

# Per-device sensitivity of the held common mode at tt, outside CI
.PHONY: cm-sensitivity
cm-sensitivity: all
	python3 tools/cm_sensitivity.py --corner tt --work $(BUILD)/cm_sensitivity/tt

# Per-device sensitivity of the raw offset at every corner, outside CI
.PHONY: offset-sensitivity
offset-sensitivity: all
	python3 tools/offset_sensitivity.py --work $(BUILD)/offset_sensitivity
