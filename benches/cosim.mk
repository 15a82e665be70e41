# ============================================================================
# cosim.mk  Icarus image of tf_seq for d_cosim
# ============================================================================

COSIM_DIR   ?= build/cosim
COSIM_IMAGE := $(COSIM_DIR)/tf_seq_cosim.vvp
COSIM_SRC   := benches/tf_seq_cosim.v rtl/tf_seq.sv

.PHONY: cosim
cosim: $(COSIM_IMAGE)

# The wrapper goes first so that its timescale also covers tf_seq.
$(COSIM_IMAGE): $(COSIM_SRC)
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -s tf_seq_cosim -o $@ $(COSIM_SRC)
