#!/usr/bin/env python3
# ============================================================================
# model.py  channel model from block runs, against the test path
# ============================================================================

import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from tekflash import extract, model  # noqa: E402
from testpath import (REFERENCE_R, VRB_LEVEL, VRT_LEVEL, BenchError, NoTrip, Trip,  # noqa: E402
                      check_output, core_path, environment, includes, measure_trip,
                      printed, report_time, run_spice, test_path)

# ============================================================================
# Bench settings
# ============================================================================

CELLS         = ("tf_ladder", "tf_inmux", "tf_core", "tf_bias", "tf_pre", "tf_slice", "tf_sa1")
JUDGED_TAPS   = (1, 4, 7)
PARAMETERS    = "model_parameters.json"

# Bisections: volts below and above the centre. A run that finds no trip
# point moves on to the wide bracket.
RESOLUTION    = 0.1e-3
DOWN          = (3e-3, 3e-3)          # about the tap
UP            = (0.5e-3, 2.5e-3)      # about the descending trip
PATH          = (2e-3, 2e-3)          # about the model's trip
WIDE          = (25e-3, 30e-3)

NOISE_DECK    = ROOT / "benches" / "noise.sp"

# A slice with no trip point in the wide bracket, or whose reference sample
# answers against it, is stuck. The bench then prints the bracket as its
# error, as the hysteresis bench does, so that the row fails on a figure.
STUCK_MV      = 50.0


class Stuck(Exception):
    pass


# ============================================================================
# Ladder
# ============================================================================

def ladder(settings):
    """Tap voltages and Thevenin resistances from the ladder's .op."""
    names = [f"vref{tap}" for tap in range(1, model.TAPS + 1)]
    prints = " ".join(f"v({name})" for name in ["vrt", "vrb"] + names)
    text = f"""tf_ladder operating point
{includes(settings)}
vrt    vrt_source 0 {VRT_LEVEL}
rrt    vrt_source vrt {REFERENCE_R}
vrb    vrb_source 0 {VRB_LEVEL}
rrb    vrb_source vrb {REFERENCE_R}
xlad   vrt vrb {' '.join(names)} 0 tf_ladder

.control
op
option numdgt=9
print {prints}
.endc
.end
"""
    output = run_spice(settings["SIGNOFF_DIR"], "model_ladder", text)
    check_output(output, "model_ladder.cir", settings["SIGNOFF_DIR"] / "model_ladder.log")
    values = printed(output, [f"v\\({name}\\)" for name in ["vrt", "vrb"] + names],
                     "model_ladder.cir")
    volts = {name: values[f"v\\({name}\\)"] for name in ["vrt", "vrb"] + names}

    # Eight equal segments between the reference pins, each reference
    # source behind its own resistance.
    current = (VRT_LEVEL - volts["vrt"]) / REFERENCE_R
    if not current > 0:
        raise BenchError(f"model_ladder.cir: ladder current {current} A is not positive")
    segment = (volts["vrt"] - volts["vrb"]) / (model.SEGMENTS * current)

    taps = {}
    for tap in range(1, model.TAPS + 1):
        above = REFERENCE_R + tap * segment
        below = REFERENCE_R + (model.SEGMENTS - tap) * segment
        taps[tap] = (volts[f"vref{tap}"], above * below / (above + below))
    return taps


# ============================================================================
# Noise
# ============================================================================

def noise(settings):
    """Input-referred noise estimate of the noise bench's deck."""
    lines = NOISE_DECK.read_text().splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]
    text = f"{lines[0]}, inside the model bench\n{includes(settings)}" + "\n".join(kept) + "\n"
    output = run_spice(settings["SIGNOFF_DIR"], "model_noise", text)
    check_output(output, "model_noise.cir", settings["SIGNOFF_DIR"] / "model_noise.log")
    return printed(output, ["vn_mv"], "model_noise.cir")["vn_mv"] * 1e-3


# ============================================================================
# Trip points
# ============================================================================

def bisect(settings, name, fixture, phase, centre, bracket, direction):
    """Trip point within the planned bracket, or else within the wide one."""
    for below, above in (bracket, WIDE):
        trip = Trip(name, fixture, phase, centre, centre - below, centre + above,
                    direction=direction, resolution=RESOLUTION)
        try:
            return measure_trip(settings, trip)
        except NoTrip as error:
            if (below, above) == WIDE:
                raise Stuck(str(error)) from None
            print(f"{name}: {error}, widening", file=sys.stderr)
            name += "_wide"


def core_trips(settings, tap, phase, voltage, resistance):
    """Descending and ascending trip of tf_core alone at one tap."""

    def fixture(settings, source):
        return core_path(settings, source, voltage, resistance)

    down = bisect(settings, f"core_{phase}{tap}_down", fixture, phase, voltage,
                  DOWN, "down")
    up = bisect(settings, f"core_{phase}{tap}_up", fixture, phase, down,
                UP, "up")
    return down, up


def path_trip(settings, tap, phase, predicted):
    """Descending trip of one slice on the full test path."""

    def fixture(settings, source):
        return test_path(settings, source, tap=tap)

    return bisect(settings, f"path_{phase}{tap}", fixture, phase, predicted,
                  PATH, "down")


# ============================================================================
# Main
# ============================================================================

def build_channel(settings, taps, noise_v, trips):
    slices = []
    for (tap, phase), (down, up) in sorted(trips.items()):
        voltage, _ = taps[tap]
        slices.append(model.Slice(tap, phase,
                                  ladder_error=voltage - model.ideal_tap(tap, VRT_LEVEL, VRB_LEVEL),
                                  offset=down - voltage,
                                  hysteresis=up - down,
                                  noise=noise_v,
                                  vrt=VRT_LEVEL, vrb=VRB_LEVEL))
    return model.Channel(slices, settings["SIGNOFF_CORNER"])


def main():
    began = time.monotonic()
    try:
        settings = environment(CELLS)
        taps = ladder(settings)
        noise_v = noise(settings)
        keys = [(tap, phase) for tap in range(1, model.TAPS + 1) for phase in model.PHASES]
        trips = {key: core_trips(settings, key[0], key[1], *taps[key[0]]) for key in keys}

        channel = build_channel(settings, taps, noise_v, trips)
        parameters = channel.parameters("benches/model.py, the model bench of "
                                        "signoff/tekflash.toml")
        (settings["SIGNOFF_DIR"] / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")

        judged = [(tap, phase) for tap in JUDGED_TAPS for phase in model.PHASES]
        predicted = {key: model.test_threshold(channel.slice(*key)) for key in judged}
        measured = {key: path_trip(settings, key[0], key[1], channel.slice(*key).trip(0))
                    for key in judged}
    except Stuck as error:
        print(f"model: {error}, so the slice is stuck", file=sys.stderr)
        print(f"error_mv = {STUCK_MV:.4f}")
        return 0
    except (BenchError, model.ModelError, extract.ExtractionError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # table of the judged slices
    print(f"{'slice':<6} {'tap V':>9} {'offset mV':>10} {'hyst mV':>8} {'model V':>10} "
          f"{'trip V':>10} {'diff mV':>8}", file=sys.stderr)
    for key in judged:
        slice_ = channel.slice(*key)
        print(f"{slice_.name:<6} {slice_.tap_voltage:>9.6f} {slice_.offset * 1e3:>10.3f} "
              f"{slice_.hysteresis * 1e3:>8.3f} {predicted[key]:>10.6f} {measured[key]:>10.6f} "
              f"{(predicted[key] - measured[key]) * 1e3:>8.3f}", file=sys.stderr)

    slices = channel.slices.values()
    error_mv = max(abs(predicted[key] - measured[key]) for key in judged) * 1e3
    trip_error_mv = max(abs(channel.slice(*key).trip(0) - measured[key]) for key in judged) * 1e3
    print(f"error_mv = {error_mv:.4f}")
    print(f"trip_error_mv = {trip_error_mv:.4f}")
    print(f"offset_max_mv = {max(abs(slice_.offset) for slice_ in slices) * 1e3:.4f}")
    print(f"hysteresis_max_mv = {max(slice_.hysteresis for slice_ in slices) * 1e3:.4f}")
    print(f"ladder_error_max_mv = {max(abs(slice_.ladder_error) for slice_ in slices) * 1e3:.4f}")
    print(f"noise_mv = {noise_v * 1e3:.4f}")

    report_time(settings, began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
