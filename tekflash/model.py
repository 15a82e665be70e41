# ============================================================================
# model.py  behavioural model of the tekflash channel
# ============================================================================

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

from tekflash import extract

TAPS      = 7
PHASES    = ("a", "b")
SEGMENTS  = 8
VRT       = 0.800
VRB       = 0.640
PERIOD    = 2e-9        # s, one phase


class ModelError(Exception):
    pass


def ideal_tap(tap, vrt=VRT, vrb=VRB):
    return vrt - tap * (vrt - vrb) / SEGMENTS


# ============================================================================
# Slice
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Slice:
    """One comparator slice, tap k of phase a or b.

    A decision of 1 means the input lies below the slice's trip level.
    After a 1 the trip level is raised by the hysteresis, so a descending
    staircase crosses at the plain trip level and an ascending one at the
    raised one.
    """

    tap:          int
    phase:        str
    ladder_error: float     # V, tap voltage less its ideal value
    offset:       float     # V, trip level less the tap voltage, previous decision 0
    hysteresis:   float     # V, trip shift after a decision of 1
    noise:        float     # V rms, input referred
    vrt:          float = VRT
    vrb:          float = VRB

    def __post_init__(self):
        if not (isinstance(self.tap, int) and 1 <= self.tap <= TAPS):
            raise ModelError(f"tap {self.tap!r} is not 1 to {TAPS}")
        if self.phase not in PHASES:
            raise ModelError(f"phase {self.phase!r} is not one of {PHASES}")
        for name in ("ladder_error", "offset", "hysteresis", "noise", "vrt", "vrb"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ModelError(f"slice {self.name}: {name} {value!r} is not a finite number")
        if self.noise < 0:
            raise ModelError(f"slice {self.name}: noise {self.noise} V is negative")
        if self.vrt <= self.vrb:
            raise ModelError(f"slice {self.name}: vrt {self.vrt} V must lie above vrb {self.vrb} V")

    @property
    def name(self):
        return f"{self.phase}{self.tap}"

    @property
    def tap_voltage(self):
        return ideal_tap(self.tap, self.vrt, self.vrb) + self.ladder_error

    def trip(self, previous=0):
        return self.tap_voltage + self.offset + self.hysteresis * previous

    def threshold(self, direction="down"):
        if direction not in ("down", "up"):
            raise ModelError(f"direction {direction!r} is not down or up")
        return self.trip(1 if direction == "up" else 0)

    def probability(self, level, previous):
        margin = self.trip(previous) - level
        if self.noise == 0:
            return 1.0 if margin > 0 else 0.5 if margin == 0 else 0.0
        return 0.5 * math.erfc(-margin / (math.sqrt(2) * self.noise))

    def decide(self, level, previous, draw):
        """Decision for one clock, draw being a standard normal sample."""
        return int(level + self.noise * draw < self.trip(previous))


# ============================================================================
# Test mode
# ============================================================================

# The sequencer counts a step's decisions from the second on, so one
# decision at the new level comes before the window.
SETTLE = 1


def _window(window, clocks):
    window = extract._check_window(window)
    if clocks < window:
        raise ModelError(f"{clocks} clocks a step cannot hold a window of {window}")
    return window


def _step(slice_, level, window, clocks, state):
    after_one = slice_.probability(level, 1)
    after_zero = slice_.probability(level, 0)
    first = min(SETTLE, clocks - window)
    count = 0.0
    for clock in range(clocks):
        state = state * after_one + (1 - state) * after_zero
        if first <= clock < first + window:
            count += state
    return count, state


def window_counts(slice_, levels, window, clocks=None, previous=0.0):
    """Expected counts of a staircase, one window at each level in order.

    The slice decides on every clock of a step, and the window takes
    `window` decisions from the second on. `previous` is the probability
    that the decision before the first step was 1.
    """
    clocks = window if clocks is None else clocks
    window = _window(window, clocks)
    counts = []
    state = previous
    for level in levels:
        count, state = _step(slice_, level, window, clocks, state)
        counts.append(count)
    return counts


def test_threshold(slice_, window=16, clocks=18):
    """Threshold that the tester's staircase reads from this slice."""
    window = _window(window, clocks)
    state = 0.0

    def measure(level):
        nonlocal state
        count, state = _step(slice_, level, window, clocks, state)
        return round(count)

    return extract.find_threshold(measure, ideal_tap(slice_.tap, slice_.vrt, slice_.vrb), window)


def staircase_threshold(slice_, levels, window=16, clocks=18):
    """Crossing of a plain staircase, measured in the order given."""
    counts = window_counts(slice_, levels, window, clocks)
    return extract.threshold(levels, [round(count) for count in counts], window)


# ============================================================================
# Channel
# ============================================================================

class Channel:

    def __init__(self, slices, corner=None):
        self.slices = {(slice_.tap, slice_.phase): slice_ for slice_ in slices}
        wanted = {(tap, phase) for tap in range(1, TAPS + 1) for phase in PHASES}
        if set(self.slices) != wanted or len(slices) != len(wanted):
            raise ModelError(f"a channel needs exactly one slice for each of "
                             f"{TAPS} taps and both phases")
        self.corner = corner

    def slice(self, tap, phase):
        return self.slices[(tap, phase)]

    def thresholds(self, direction="down"):
        return {key: slice_.threshold(direction) for key, slice_ in self.slices.items()}

    # ------------------------------------------------------------------------
    # Parameter files
    # ------------------------------------------------------------------------

    FIELDS = {"ladder_error": "ladder_error_v", "offset": "offset_v",
              "hysteresis": "hysteresis_v", "noise": "noise_v"}

    def parameters(self, generator):
        slices = []
        for tap in range(1, TAPS + 1):
            for phase in PHASES:
                slice_ = self.slice(tap, phase)
                entry = {"tap": tap, "phase": phase}
                entry.update({key: getattr(slice_, field) for field, key in self.FIELDS.items()})
                slices.append(entry)
        reference = self.slice(1, "a")
        return {"generator": generator, "corner": self.corner,
                "vrt_v": reference.vrt, "vrb_v": reference.vrb, "slices": slices}

    @classmethod
    def from_parameters(cls, parameters):
        try:
            vrt = parameters["vrt_v"]
            vrb = parameters["vrb_v"]
            slices = [Slice(entry["tap"], entry["phase"],
                            **{field: entry[key] for field, key in cls.FIELDS.items()},
                            vrt=vrt, vrb=vrb)
                      for entry in parameters["slices"]]
        except (KeyError, TypeError) as error:
            raise ModelError(f"parameter set lacks {error}") from None
        return cls(slices, parameters.get("corner"))

    @classmethod
    def load(cls, path):
        try:
            parameters = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        return cls.from_parameters(parameters)

    # ------------------------------------------------------------------------
    # Pulses
    # ------------------------------------------------------------------------

    def pulse_record(self, amplitudes, count, rng, aperture, baseline=VRT, edge=1e-9,
                     flat=2e-9):
        """Codes of `count` pulses at random arrival phases.

        Each pulse is a trapezoid below the baseline with the given edge and
        flat times, its amplitude drawn from `amplitudes`. Both phases sample
        every 2 ns, half a period apart, at the clock edge plus the aperture.
        Every decision draws its own noise sample.
        """
        amplitudes = np.asarray(amplitudes, dtype=float)
        heights = rng.choice(amplitudes, size=count)
        arrivals = rng.uniform(0.0, PERIOD, size=count)

        taps = np.array([ideal_tap(tap) for tap in range(1, TAPS + 1)])
        trips = {phase: np.array([self.slice(tap, phase).trip(0) for tap in range(1, TAPS + 1)])
                 for phase in PHASES}
        shifts = {phase: np.array([self.slice(tap, phase).hysteresis for tap in range(1, TAPS + 1)])
                  for phase in PHASES}
        noises = {phase: np.array([self.slice(tap, phase).noise for tap in range(1, TAPS + 1)])
                  for phase in PHASES}

        # Sampling instants from two periods before the pulse to two after
        # it, so that every slice starts and ends on the baseline.
        duration = 2 * edge + flat
        first = -2 * PERIOD
        instants = np.arange(first, duration + 2 * PERIOD, PERIOD / 2)

        previous = {phase: np.zeros((count, TAPS), dtype=bool) for phase in PHASES}
        errors = []
        bubbles = 0
        for index, instant in enumerate(instants):
            phase = PHASES[index % 2]
            when = instant + arrivals + aperture
            depth = np.clip(np.minimum(when / edge, (duration - when) / edge), 0.0, 1.0)
            level = baseline - heights * depth

            noise = rng.standard_normal((count, TAPS)) * noises[phase]
            trip = trips[phase] + shifts[phase] * previous[phase]
            bits = (level[:, None] + noise) < trip
            previous[phase] = bits

            ideal = np.count_nonzero(taps[None, :] > level[:, None], axis=1)
            errors.append(np.abs(np.count_nonzero(bits, axis=1) - ideal))
            bubbles += int(np.count_nonzero(np.any(bits[:, 1:] & ~bits[:, :-1], axis=1)))

        errors = np.concatenate(errors)
        return {
            "pulses":         count,
            "instants":       int(errors.size),
            "code_error_lsb": int(errors.max()),
            "errors_1_lsb":   int(np.count_nonzero(errors == 1)),
            "errors_2_lsb":   int(np.count_nonzero(errors >= 2)),
            "bubbles":        bubbles,
        }


CHANNEL_AMPLITUDES = [0.010, 0.030, 0.050, 0.070, 0.090, 0.110, 0.130, 0.150]


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tekflash.model",
                                     description="Pulse record of the channel model.")
    parser.add_argument("parameters", nargs="+", help="parameter file of one corner each")
    parser.add_argument("--pulses", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--aperture-ps", type=float, required=True,
                        help="clock edge to sampling instant, as the channel judge reads it")
    args = parser.parse_args(argv)

    print(f"{'corner':<10} {'pulses':>8} {'instants':>9} {'max error':>10} "
          f"{'1 LSB':>8} {'2+ LSB':>7} {'bubbles':>8}")
    for path in args.parameters:
        try:
            channel = Channel.load(path)
        except ModelError as error:
            print(f"tekflash.model: {error}", file=sys.stderr)
            return 1
        rng = np.random.default_rng(args.seed)
        record = channel.pulse_record(CHANNEL_AMPLITUDES, args.pulses, rng, args.aperture_ps * 1e-12)
        print(f"{channel.corner or path:<10} {record['pulses']:>8} {record['instants']:>9} "
              f"{record['code_error_lsb']:>10} {record['errors_1_lsb']:>8} "
              f"{record['errors_2_lsb']:>7} {record['bubbles']:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
