# datasheet figures from the last signoff run

.PHONY: results plots
results:
	python3 tools/results.py signoff/pausehold.toml $(RUN)/table.md README.md
	python3 tools/results.py signoff/ph_amp.toml $(BUILD)/signoff/ph_amp/spec/table.md README.md ph_amp
	python3 tools/results.py signoff/ph_sampler.toml $(BUILD)/signoff/ph_sampler/spec/table.md README.md ph_sampler

plots:
	python3 tools/plots.py $(RUN)/thd/tt doc/plots/thd_tt.png
	python3 tools/plots.py $(RUN)/thd/ss_cold doc/plots/thd_ss_cold.png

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
