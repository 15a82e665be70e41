# ============================================================================
# Makefile  tekflash benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/tekflash.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := channel offset decision hysteresis kickback kickstep power noise preamp aperture
CORNERS := tt ss_cold ff_hot
PYTHON  ?= python3

CORNER  ?= tt
PULSES  ?= 100000

# channel judge's aperture
APERTURE_PS = $(shell $(PYTHON) -c "import tomllib; print(tomllib.load(open('$(CONFIG)', 'rb'))['vars']['aperture_ps'])")

.PHONY: typ corners mc testmode model model-parameters datasheet sequencer flow test cosim layout layout-picture

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

typ: layout
	signoff sim $(CONFIG) channel --corner tt
	signoff sim $(CONFIG) power --corner tt

corners: layout
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

mc: layout
	signoff sim $(CONFIG) offset --corner tt --samples 30

sequencer:
	signoff sim $(CONFIG) sequencer --corner tt --out build/signoff/sequencer

# all fourteen slices
testmode: layout
	signoff sim $(CONFIG) testmode_sweep --corner $(CORNER) --samples 0 --out build/testmode

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

PARAMETERS := $(foreach corner,$(CORNERS),tekflash/parameters/$(corner).json)

# model pulse record
model: $(PARAMETERS)
	$(PYTHON) -m tekflash.model $(PARAMETERS) --pulses $(PULSES) --seed 1 --aperture-ps $(APERTURE_PS)

# Fits all fourteen slices at each corner and commits their parameters.
model-parameters: layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model_fit --corner $$corner --samples 0 \
	    --out build/model_fit/$$corner || exit 1; \
	  cp build/model_fit/$$corner/spec/model_fit/$$corner/model_parameters.json \
	     tekflash/parameters/$$corner.json || exit 1; \
	done

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

DOC_PYTHON := build/venv/bin/python

datasheet: layout-picture
	$(PYTHON) -m venv --system-site-packages build/venv
	$(DOC_PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	# Overdrives under 5 mV lie outside the decision row and may miss it, so the
	# sweep's verdict is not read; the plot script fails on any missing point.
	-signoff sim $(CONFIG) decision --corner ss_cold --samples 0 \
	  --at overdrive=1m,2m,5m,10m,20m --out build/datasheet/decision
	PYTHONPATH=. $(DOC_PYTHON) doc/datasheet.py build/signoff/tekflash build/signoff/tf_core build/datasheet/decision doc $(if $(RUN),"$(RUN)")

flow:
	$(PYTHON) flow/run.py build/flow

include benches/cosim.mk

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

KLAYOUT      := env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_FILES := $(wildcard cells/*.spice)

# The sign-off's fault copies redraw the core side by side, and IHP's PCells
# are drawn by one KLayout at a time, so every drawing takes this lock first.
PCELL_LOCK   := $(or $(TMPDIR),/tmp)/tekflash-pcells.lock

layout: build/layout/tf_core.gds

build/layout/tf_core.gds: layout/tf_core.py $(LAYOUT_FILES)
	flock $(PCELL_LOCK) $(KLAYOUT) -r layout/tf_core.py

layout-picture: build/layout/tf_core.gds
	flock $(PCELL_LOCK) $(KLAYOUT) -r layout/render.py

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

# Every configuration is run whole; the pending list is printed either way.
test: cosim layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status
