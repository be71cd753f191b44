# Trim logic through the OpenROAD flow

# Clear SIGNOFF_DIR so that the run lands in build/flow
.PHONY: flow
flow:
	env -u SIGNOFF_DIR python3 flow/run.py
