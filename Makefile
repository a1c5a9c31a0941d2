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

.PHONY: all venv rtl pytest sim corners mc rateshift datasheet signoff pending test clean layout drc lvs pex

all: rtl

include mk/rtl.mk
include mk/layout.mk

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/.done

pytest: venv rtl
	$(PY) -m pytest -q tests

# whole macro at one corner: calibrate, then decide
sim: venv rtl
	signoff sim $(CONFIG) macro --corner $(CORNER) --at lownoise=$(LOWNOISE)

corners: venv rtl
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) macro --corner $$corner --at lownoise=$(LOWNOISE) || exit 1; \
	done

# fixed-seed mismatch run of the residual offset
mc: venv rtl
	signoff sim $(CONFIG) offset --corner $(CORNER) --at lownoise=$(LOWNOISE) --samples 30 --seed $(SEED)

# offset of one trim code (48 on BP, the slowest to settle) under calibration and under operating
# conditions, every corner and mode (fast about 8 CPU-minutes a run, low-noise about five times that)
SAMPLES ?= 2
rateshift: venv rtl
	signoff sim sweeps/sweeps.toml rateshift --corner tt,ss_cold,ff_hot --at lownoise=$(LOWNOISE) --samples $(SAMPLES) -j 4

# datasheet tables and plots from the last whole signoff run
datasheet: venv
	$(PY) scripts/datasheet.py build/signoff/piatrim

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
