# datasheet figures from the last signoff run

.PHONY: results plots
results:
	python3 tools/results.py signoff/pausehold.toml $(RUN)/table.md README.md

plots:
	python3 tools/plots.py $(RUN)/thd/tt doc/plots/thd_tt.png
	python3 tools/plots.py $(RUN)/thd/ss_cold doc/plots/thd_ss_cold.png
