#!/usr/bin/env python3
# ============================================================================
# model.py  channel model from block runs, against the test path
# ============================================================================

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

from tekflash import extract, model
from tekflash.testpath import (HELD_DELAY, LEVEL_DELAY, REFERENCE_R, VRB_LEVEL, VRT_LEVEL,
                               BenchError, NoTrip, Trip, check_output, environment, includes,
                               measure_trip, printed, report_time, run_spice, test_path)

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Bench settings
# ============================================================================

CELLS         = ("tf_ladder", "tf_inmux", "tf_core", "tf_bias", "tf_pre", "tf_slice", "tf_sa1")
JUDGED_TAPS   = (1, 4, 7)
PARAMETERS    = "model_parameters.json"
RECORD        = "model_record.json"

# Bisections: volts below and above the centre. A run that finds no trip
# point moves on to the wide bracket.
RESOLUTION    = 0.1e-3
DOWN          = (3e-3, 3e-3)          # about the tap
HELD          = (1e-3, 1e-3)          # about the descending trip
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
    return {tap: (volts[f"vref{tap}"], thevenin(tap, segment))
            for tap in range(1, model.TAPS + 1)}


def thevenin(tap, segment):
    """Resistance seen into a tap, each reference source behind REFERENCE_R."""
    above = REFERENCE_R + tap * segment
    below = REFERENCE_R + (model.SEGMENTS - tap) * segment
    return above * below / (above + below)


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

def bisect(settings, name, fixture, phase, centre, bracket, direction,
           level_delay=LEVEL_DELAY):
    """Trip point within the planned bracket, or else within the wide one."""
    for below, above in (bracket, WIDE):
        trip = Trip(name, fixture, phase, centre, centre - below, centre + above,
                    direction=direction, resolution=RESOLUTION, level_delay=level_delay)
        try:
            return measure_trip(settings, trip)
        except NoTrip as error:
            if (below, above) == WIDE:
                raise Stuck(str(error)) from None
            print(f"{name}: {error}, widening", file=sys.stderr)
            name += "_wide"


def core_trips(settings, tap, phase, voltage):
    """Trips of the core in place, its bus forced: the descending one, and
    both directions with the partner slice on the previous level."""

    def fixture(settings, source):
        return test_path(settings, source, tap=tap, forced=True)

    down = bisect(settings, f"core_{phase}{tap}_down", fixture, phase, voltage,
                  DOWN, "down")
    held_down = bisect(settings, f"core_{phase}{tap}_held_down", fixture, phase, down,
                       HELD, "down", HELD_DELAY)
    held_up = bisect(settings, f"core_{phase}{tap}_held_up", fixture, phase, held_down,
                     UP, "up", HELD_DELAY)
    return down, held_down, held_up


def path_trip(settings, tap, phase, predicted):
    """Descending trip of one slice on the full test path."""

    def fixture(settings, source):
        return test_path(settings, source, tap=tap)

    return bisect(settings, f"path_{phase}{tap}", fixture, phase, predicted,
                  PATH, "down")


# ============================================================================
# Test path in place
# ============================================================================

def check_device(netlist):
    """First n-channel device of tf_core whose gate is on the tap."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+tf_core\s.*?^\.ends", text,
                     re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise BenchError(f"{netlist}: no tf_core")
    for line in body.group(0).splitlines():
        fields = line.split()
        if (len(fields) > 5 and fields[0][0].lower() == "x" and fields[2].lower() == "vref"
                and fields[5].lower() == "sg13_lv_nmos"):
            return f"@n.xcore.{fields[0].lower()}.nsg13_lv_nmos[delvto]"
    raise BenchError(f"{netlist}: tf_core has no sg13_lv_nmos with its gate on VREF")


def path_point(settings, forced, device):
    """Tap voltages and one device's mismatch draw from the path's .op."""
    name = "model_forced_op" if forced else "model_path_op"
    source = f"btest  test_source 0 v = {model.ideal_tap(4, VRT_LEVEL, VRB_LEVEL):.4f}"
    names = [f"v(vref{tap})" for tap in range(1, model.TAPS + 1)]
    text = (f"tekflash test path operating point\n"
            + test_path(settings, source, tap=4, forced=forced)
            + f"""
.control
op
option numdgt=9
print {' '.join(names)}
print {device}
.endc
.end
""")
    output = run_spice(settings["SIGNOFF_DIR"], name, text)
    check_output(output, f"{name}.cir", settings["SIGNOFF_DIR"] / f"{name}.log")
    patterns = [re.escape(name) for name in names + [device]]
    values = printed(output, patterns, f"{name}.cir")
    taps = {tap: values[patterns[tap - 1]] for tap in range(1, model.TAPS + 1)}
    return taps, values[patterns[-1]]


def same_draw(settings):
    """Taps of the forced path, once its mismatch draw is seen to be the plain path's."""
    device = check_device(settings["SIGNOFF_NETLIST"])
    forced, forced_draw = path_point(settings, True, device)
    _, plain_draw = path_point(settings, False, device)
    print(f"draw check {device}: {forced_draw * 1e3:+.4f} mV forced, "
          f"{plain_draw * 1e3:+.4f} mV on the test path", file=sys.stderr)
    if abs(forced_draw - plain_draw) > 1e-9:
        raise BenchError(f"{device} draws {forced_draw} V forced and {plain_draw} V on the "
                         f"test path, so the forced bus fits other devices")
    return forced


# ============================================================================
# Model and its judgement
# ============================================================================

def fitted_slice(tap, phase, tap_voltage, down, held_down, held_up, noise_v):
    return model.Slice(tap, phase,
                       ladder_error=tap_voltage - model.ideal_tap(tap, VRT_LEVEL, VRB_LEVEL),
                       offset=down - tap_voltage,
                       hysteresis=held_up - held_down,
                       noise=noise_v,
                       vrt=VRT_LEVEL, vrb=VRB_LEVEL)


def worst(predicted, measured):
    """Judged slice with the largest difference, and that difference in mV."""
    key = max(predicted, key=lambda key: abs(predicted[key] - measured[key]))
    return key, abs(predicted[key] - measured[key]) * 1e3


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.model")
    parser.add_argument("--record", type=Path,
                        help="write the record of the fit and the path's trips here too")
    parser.add_argument("--all-taps", action="store_true",
                        help="fit all fourteen slices and write the model's parameters")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        settings = environment(CELLS)

        # The row judges taps 1, 4 and 7, so only their slices are fitted,
        # and the parameters of all fourteen are written by --all-taps.
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        if args.all_taps and sample:
            raise BenchError("--all-taps writes the parameters of a corner without mismatch")
        fitted = range(1, model.TAPS + 1) if args.all_taps else JUDGED_TAPS

        ladder_taps = ladder(settings)
        noise_v = noise(settings)
        taps = same_draw(settings)
        keys = [(tap, phase) for tap in fitted for phase in model.PHASES]
        slices = {}
        for tap, phase in keys:
            trips = core_trips(settings, tap, phase, taps[tap])
            slices[(tap, phase)] = fitted_slice(tap, phase, taps[tap], *trips, noise_v)

        if args.all_taps:
            channel = model.Channel(list(slices.values()), settings["SIGNOFF_CORNER"])
            parameters = channel.parameters("benches/model.py --all-taps, the model_fit "
                                            "bench of signoff/tekflash.toml, as make "
                                            "model-parameters runs it")
            (settings["SIGNOFF_DIR"] / PARAMETERS).write_text(
                json.dumps(parameters, indent=1) + "\n")

        judged = [(tap, phase) for tap in JUDGED_TAPS for phase in model.PHASES]
        predicted = {key: model.test_threshold(slices[key]) for key in judged}
        measured = {key: path_trip(settings, key[0], key[1], slices[key].trip(0))
                    for key in judged}
    except Stuck as error:
        print(f"model: {error}, so the slice is stuck", file=sys.stderr)
        print(f"error_mv = {STUCK_MV:.4f}")
        return 0
    except (BenchError, model.ModelError, extract.ExtractionError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error_mv = worst(predicted, measured)[1]
    record = {
        "generator": "benches/model.py, the model bench of signoff/tekflash.toml, "
                     "as tests/cases/model_record.sh runs it",
        "header":    Path(settings["SIGNOFF_HEADER"]).read_text().splitlines()[0],
        "corner":    settings["SIGNOFF_CORNER"],
        "seed":      os.environ.get("SIGNOFF_SEED", ""),
        "error_mv":  error_mv,
        "slices": [{"tap": tap, "phase": phase,
                    "ladder_error_v": slice_.ladder_error, "offset_v": slice_.offset,
                    "hysteresis_v": slice_.hysteresis, "noise_v": slice_.noise,
                    "path_trip_v": measured.get((tap, phase))}
                   for (tap, phase), slice_ in sorted(slices.items())],
    }
    for path in [settings["SIGNOFF_DIR"] / RECORD] + ([args.record] if args.record else []):
        path.write_text(json.dumps(record, indent=1) + "\n")

    # table of the judged slices
    print(f"{'slice':<6} {'tap V':>9} {'tap ohm':>8} {'offset mV':>10} {'hyst mV':>8} "
          f"{'model V':>10} {'trip V':>10} {'diff mV':>8}", file=sys.stderr)
    for key in judged:
        slice_ = slices[key]
        print(f"{slice_.name:<6} {slice_.tap_voltage:>9.6f} {ladder_taps[key[0]][1]:>8.2f} "
              f"{slice_.offset * 1e3:>10.3f} {slice_.hysteresis * 1e3:>8.3f} "
              f"{predicted[key]:>10.6f} {measured[key]:>10.6f} "
              f"{(predicted[key] - measured[key]) * 1e3:>8.3f}", file=sys.stderr)

    ladder_error = max(abs(voltage - model.ideal_tap(tap, VRT_LEVEL, VRB_LEVEL))
                       for tap, (voltage, _) in ladder_taps.items())
    trips = {key: slices[key].trip(0) for key in judged}
    print(f"error_mv = {error_mv:.4f}")
    print(f"trip_error_mv = {worst(trips, measured)[1]:.4f}")
    print(f"offset_max_mv = {max(abs(slice_.offset) for slice_ in slices.values()) * 1e3:.4f}")
    print(f"hysteresis_max_mv = {max(slice_.hysteresis for slice_ in slices.values()) * 1e3:.4f}")
    print(f"ladder_error_max_mv = {ladder_error * 1e3:.4f}")
    print(f"noise_mv = {noise_v * 1e3:.4f}")

    report_time(settings, began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
