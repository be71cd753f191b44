# Real-number model records and the THD tolerance study, outside CI

.PHONY: model-records thd-convergence

# 4096-point spectra and full trim sweeps at tt and ss_cold, the worst THD corner
model-records: all
	MODEL_HELD_TONE=1 MODEL_WORKERS=4 python3 tools/model_records.py --corners tt ss_cold --work $(BUILD)/model --doc doc/model_records.md

# THD bench at tt against reltol and vntol
thd-convergence: all
	python3 tools/thd_convergence.py --work $(BUILD)/convergence --doc doc/thd_convergence.md
