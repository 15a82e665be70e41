# ============================================================================
# Makefile  tekflash benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/tekflash.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := channel offset decision hysteresis kickback kickstep power noise preamp aperture
CORNERS := tt ss_cold ff_hot
PYTHON  ?= python3

.PHONY: typ corners mc flow test cosim layout layout-picture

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

flow:
	$(PYTHON) flow/run.py build/flow

include benches/cosim.mk

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

KLAYOUT      := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_FILES := $(wildcard cells/*.spice)

layout: build/layout/tf_core.gds

build/layout/tf_core.gds: layout/tf_core.py $(LAYOUT_FILES)
	$(KLAYOUT) -r layout/tf_core.py

layout-picture: build/layout/tf_core.gds
	$(KLAYOUT) -r layout/render.py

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
