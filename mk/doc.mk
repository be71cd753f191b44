# datasheet figures from the last signoff run

.PHONY: results plots
results:
	for page in README.md doc/datasheet.md; do \
	    python3 tools/results.py signoff/pausehold.toml $(RUN)/table.md $$page || exit 1; \
	    python3 tools/results.py signoff/ph_amp.toml $(BUILD)/signoff/ph_amp/spec/table.md $$page ph_amp || exit 1; \
	    python3 tools/results.py signoff/ph_sampler.toml $(BUILD)/signoff/ph_sampler/spec/table.md $$page ph_sampler || exit 1; \
	done

plots:
	python3 tools/plots.py spectrum --model $(BUILD)/model $(RUN) doc/plots/spectrum.png
	python3 tools/plots.py settle --corners tt,ss_cold $(RUN) doc/plots/settle.png
	python3 tools/plots.py cm --corners tt,ss_cold,ss_hot,ff_hot $(RUN) doc/plots/cm.png
	python3 tools/plots.py loopgain --corner tt $(RUN) doc/plots/loopgain.png
	python3 tools/plots.py trim --corners tt,ss_cold,ss_hot,ff_hot $(RUN) doc/plots/trim.png

# Block benches at the crossings, outside CI
.PHONY: crossings
crossings: all
	python3 tools/crossings.py $(BUILD)/crossings doc/crossings.md 4

# Pictures of the drawn blocks
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
.PHONY: layout-plots
layout-plots: $(LAYOUT_GDS)
	for cell in ph_amp ph_sampler; do \
	    klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT_DIR)/$$cell.gds \
	        -rd png=doc/plots/$${cell}_layout.png -rd lyp=$(LYP) || exit 1; \
	done
