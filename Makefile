# piatrim: build, simulate and sign off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/piatrim.toml
CORE_CONFIG := signoff/piatrim_core.toml
MODE ?= fast
SEED ?= 7
CORNER ?= tt

LOWNOISE_fast := 0
LOWNOISE_lownoise := 1
LOWNOISE = $(or $(LOWNOISE_$(MODE)),$(error MODE must be fast or lownoise))

.PHONY: all venv rtl pytest sim corners mc rateshift convergence crossings trimgain datasheet signoff pending test clean layout drc lvs pex

all: rtl

include mk/rtl.mk
include mk/layout.mk
include mk/logic.mk
include mk/model.mk
include mk/flow.mk

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

pytest: venv rtl
	$(PY) -m pytest -q tests

# whole macro at one corner: calibrate, then decide
sim: venv rtl layout
	signoff sim $(CONFIG) macro --corner $(CORNER) --at lownoise=$(LOWNOISE)

corners: venv rtl layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) macro --corner $$corner --at lownoise=$(LOWNOISE) || exit 1; \
	done

# fixed-seed mismatch run of the residual offset
mc: venv rtl layout
	signoff sim $(CONFIG) offset --corner $(CORNER) --at lownoise=$(LOWNOISE) --samples 30 --seed $(SEED)

# offset of one trim code (48 on BP, the slowest to settle) under calibration and under operating
# conditions, every corner, both modes; nominal devices unless SAMPLES is set (fast about 8
# CPU-minutes a run, low-noise about five times that)
SAMPLES ?= 0
rateshift: venv rtl layout
	signoff sim sweeps/sweeps.toml rateshift --corner tt,ss_cold,ff_hot --at lownoise=1,0 --samples $(SAMPLES) -j 3 \
	  --out build/rateshift

# residual offset of the nominal devices with 7 mV added, at the sign-off settings and at settings
# three times tighter (reltol, chgtol and the maximum step), tt and ss_cold, both modes
convergence: venv rtl layout
	signoff sim $(CONFIG) offset --corner tt,ss_cold --at lownoise=0,1 --at vos=0.007 --samples 0 -j 4 \
	  --out build/convergence/signoff
	signoff sim sweeps/sweeps.toml offset --corner tt,ss_cold --at lownoise=0,1 --at vos=0.007 --samples 0 \
	  --at tolerance=0.333 -j 4 --out build/convergence/tight

# shortest bench of each block at the crossings of the specification's ranges
crossings: venv rtl layout
	signoff sim sweeps/sweeps.toml delay valid dac settle switch_res rate body_kick \
	  --corner ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high -j 4 --out build/crossings

# trim gain of the pair at the two binding crossings, both modes
trimgain: venv
	signoff sim sweeps/sweeps.toml trim_gain --corner ss_cold_hv,ff_hot_lv --at lownoise=0,1 -j 4 --out build/trimgain

# datasheet tables and plots from the last whole signoff run, or from the model bench of make model
# where no whole run has been made in this tree
DATASHEET_RUN ?= $(if $(wildcard build/signoff/piatrim/spec),build/signoff/piatrim,build/model_fit)
datasheet: venv
	$(PY) scripts/datasheet.py $(DATASHEET_RUN)

# both configurations; the second signs off the drawn core on its own
signoff: venv rtl layout
	status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE_CONFIG) || status=1; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the open items are printed whatever the verdict
test: pytest
	status=0; $(MAKE) signoff || status=1; $(MAKE) pending; exit $$status

clean:
	rm -rf build $(VENV)
