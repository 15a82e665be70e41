# ============================================================================
# Makefile  tekflash benches, tests and sign-off
# ============================================================================

CONFIG  := signoff/tekflash.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := channel offset decision hysteresis kickback kickstep power noise
CORNERS := tt ss_cold ff_hot
PYTHON  ?= python3

.PHONY: typ corners mc test cosim

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

typ:
	signoff sim $(CONFIG) channel --corner tt
	signoff sim $(CONFIG) power --corner tt

corners:
	for corner in $(CORNERS); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

mc:
	signoff sim $(CONFIG) offset --corner tt --samples 30

include benches/cosim.mk

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

# Every configuration is run whole; the pending list is printed either way.
test: cosim
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status
