# REAL-NUMBER MODEL
MODEL_JOBS ?= 3

.PHONY: model

# block runs, fit and residual of the model at each corner (about 4 CPU-minutes a corner before
# the residual)
model: venv rtl layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) --out build/model_fit
