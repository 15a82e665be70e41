#!/bin/bash
# ============================================================================
# model_record.sh  model bench record of one mismatch sample
# ============================================================================

# Writes tests/cases/model_mismatch_tt.json with the header and netlist of a
# sample folder that
#   signoff sim signoff/tekflash.toml model --corner tt --samples 3 -j 1 --out OUT
# leaves, given as OUT/spec/model/tt_sample_N.

set -e -o pipefail
sample=$(realpath "$1")
out=$(realpath "$sample/../../..")
seed=$(sed -n 's/^\.option seed=\([0-9]*\).*/\1/p' "$sample/header.spice")
run=build/model_record

mkdir -p "$run"
SIGNOFF_HEADER="$sample/header.spice" \
SIGNOFF_NETLIST="$sample/cells.spice" \
SIGNOFF_DIR="$run" \
SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED="$seed" \
SPICE_USERINIT_DIR="$out/spice" \
  taskset -c 0-5 python3 -m benches.model --record tests/cases/model_mismatch_tt.json
