# Real-number model tests and records

PYTHON ?= python3
MODEL_BUILD := build/model
MODEL_PARAMETERS := model/almgyr_tt.params

# Keep the including Makefile's default goal
model_default_goal := $(.DEFAULT_GOAL)

.PHONY: model-test model-idle-wake model-stopband

# Test the model and the model bench measurements
model-test:
	$(PYTHON) -m pytest -v tests/test_model.py

# Records too long for CI, with the typical parameters of the model bench
model-idle-wake:
	$(PYTHON) benches/model.py idle-wake --parameters $(MODEL_PARAMETERS) --out $(MODEL_BUILD)

model-stopband:
	$(PYTHON) benches/model.py stopband --parameters $(MODEL_PARAMETERS) --out $(MODEL_BUILD)

.DEFAULT_GOAL := $(model_default_goal)
