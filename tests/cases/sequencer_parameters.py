#!/usr/bin/env python3
# ============================================================================
# sequencer_parameters.py  writes the sequencer bench's synthetic slices
# ============================================================================
# Generates sequencer_parameters.json beside it:
#   python3 tests/cases/sequencer_parameters.py > tests/cases/sequencer_parameters.json

import json

import numpy as np

SEED       = 7
TAPS       = 7
LADDER_SD  = 0.3e-3
OFFSET_SD  = 3e-3
HYSTERESIS = 0.15e-3
NOISE      = 0.4e-3


def main():
    # one draw stream, taps in order: the tap's ladder error, then slice A's
    # and slice B's offsets
    draws = np.random.default_rng(SEED)
    slices = []
    for tap in range(1, TAPS + 1):
        ladder_error = round(float(draws.normal(0, LADDER_SD)), 7)
        for phase in ("a", "b"):
            slices.append({"tap": tap,
                           "phase": phase,
                           "ladder_error_v": ladder_error,
                           "offset_v": round(float(draws.normal(0, OFFSET_SD)), 7),
                           "hysteresis_v": HYSTERESIS,
                           "noise_v": NOISE})
    record = {"generator": "tests/cases/sequencer_parameters.py: numpy default_rng(7), "
                           "ladder error N(0, 0.3 mV) per tap, offset N(0, 3 mV) per slice, "
                           "hysteresis 0.15 mV, noise 0.4 mV",
              "corner": "tt",
              "vrt_v": 0.8,
              "vrb_v": 0.64,
              "slices": slices}
    print(json.dumps(record, indent=2))


if __name__ == "__main__":
    main()
