# ============================================================================
# extract.py  test-mode counts to thresholds
# ============================================================================

import argparse
import math
import numbers
import sys


class ExtractionError(Exception):
    pass


# ============================================================================
# Staircases
# ============================================================================

def _step_count(width, step):
    if not (math.isfinite(width) and math.isfinite(step)) or width <= 0 or step <= 0:
        raise ExtractionError(
            f"span {width} V and step {step} V must be finite and positive")

    # Levels come from a whole number of steps so that rounding in the
    # span can neither add nor drop the last level.
    steps = round(width / step)
    if abs(steps * step - width) > 1e-6 * step:
        raise ExtractionError(
            f"span {width} V is not a whole number of {step} V steps")
    return steps


def coarse_levels(tap, half_span=25e-3, step=2e-3):
    if not math.isfinite(tap):
        raise ExtractionError(f"tap {tap} V is not finite")
    steps = _step_count(2 * half_span, step)
    top = tap + half_span
    return [top - index * step for index in range(steps + 1)]


def _coarse_crossing(levels, counts, window):
    try:
        return threshold(levels, counts, window)
    except ExtractionError as error:
        raise ExtractionError(f"coarse sweep: {error}") from None


def _centred_levels(centre, span, step):
    steps = _step_count(span, step)
    top = centre + span / 2
    return [top - index * step for index in range(steps + 1)]


def fine_levels(levels, counts, window, span=2e-3, step=0.25e-3):
    return _centred_levels(_coarse_crossing(levels, counts, window), span, step)


# ============================================================================
# Crossing
# ============================================================================

def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _check_window(window):
    if not isinstance(window, numbers.Integral) or isinstance(window, bool) or window <= 0:
        raise ExtractionError(f"window {window!r} is not a positive integer")
    return int(window)


def _check_level(level):
    if not _is_number(level) or not math.isfinite(level):
        raise ExtractionError(f"level {level!r} is not a finite number")
    return float(level)


def _check_count(count, window):
    if not _is_number(count) or not math.isfinite(count) or count != int(count):
        raise ExtractionError(f"count {count!r} is not an integer")
    if not 0 <= count <= window:
        raise ExtractionError(f"count {int(count)} lies outside 0..{window}")
    return int(count)


def threshold(levels, counts, window):
    window = _check_window(window)
    levels = list(levels)
    counts = list(counts)
    if len(levels) != len(counts):
        raise ExtractionError(
            f"{len(levels)} levels but {len(counts)} counts")
    if len(levels) < 2:
        raise ExtractionError(
            f"{len(levels)} level(s), a sweep needs at least two")

    pairs = [(_check_level(level), _check_count(count, window))
             for level, count in zip(levels, counts)]
    pairs.sort(key=lambda pair: pair[0], reverse=True)
    for (upper, _), (lower, _) in zip(pairs, pairs[1:]):
        if upper == lower:
            raise ExtractionError(f"level {upper!r} V appears twice")

    half = window / 2
    sweep = f"sweep from {pairs[0][0]:.6f} V down to {pairs[-1][0]:.6f} V"
    if pairs[0][1] >= half:
        raise ExtractionError(
            f"no crossing in the {sweep}, the highest level already counts "
            f"{pairs[0][1]} of {window}")

    # First crossing from the top, so that noise below it is ignored
    for (upper_level, upper_count), (lower_level, lower_count) in zip(pairs, pairs[1:]):
        if lower_count >= half:
            fraction = (half - upper_count) / (lower_count - upper_count)
            return upper_level + fraction * (lower_level - upper_level)

    raise ExtractionError(
        f"no crossing in the {sweep}, every count stays below {half:g} of {window}")


# ============================================================================
# Tester's procedure
# ============================================================================

def coarse_done(counts, window):
    window = _check_window(window)
    counts = [_check_count(count, window) for count in counts]
    for index, count in enumerate(counts):
        if count >= window / 2:
            return len(counts) > index + 1
    return False


def _check_descending(levels, stage):
    for upper, lower in zip(levels, levels[1:]):
        if not lower < upper:
            raise ExtractionError(
                f"{stage} staircase steps from {upper:.6f} V to {lower:.6f} V, "
                f"not down")


def fine_plan(levels, counts, window, lift=5e-3, span=2e-3, step=0.25e-3):
    window = _check_window(window)
    levels = [_check_level(level) for level in levels]
    counts = [_check_count(count, window) for count in counts]
    _check_descending(levels, "coarse")
    if not (math.isfinite(lift) and lift > span / 2):
        raise ExtractionError(
            f"return lift {lift} V must clear the top of the {span} V fine span")
    if len(counts) > len(levels):
        raise ExtractionError(
            f"{len(counts)} coarse counts for a staircase of {len(levels)} levels")

    # The record must end one level after the first count of half the
    # window, or at the last level if the crossing is there.
    reached = [index for index, count in enumerate(counts) if count >= window / 2]
    if reached:
        expected = min(reached[0] + 2, len(levels))
        if len(counts) != expected:
            raise ExtractionError(
                f"coarse sweep ran {len(counts)} levels, its crossing at level "
                f"{reached[0] + 1} ends it after {expected}")
    elif len(counts) < len(levels):
        raise ExtractionError(
            f"coarse sweep stopped after {len(counts)} of {len(levels)} levels "
            f"with no count reaching half of {window}")

    centre = _coarse_crossing(levels[:len(counts)], counts, window)
    return centre + lift, _centred_levels(centre, span, step)


def fine_threshold(return_level, return_count, levels, counts, window):
    window = _check_window(window)
    return_level = _check_level(return_level)
    return_count = _check_count(return_count, window)
    levels = [_check_level(level) for level in levels]
    _check_descending([return_level] + levels, "fine")

    # A slice still answering 1 at the return level would enter the fine
    # staircase from below, where its hysteresis can hide the crossing.
    if return_count >= window / 2:
        raise ExtractionError(
            f"return window at {return_level:.6f} V counts {return_count} of "
            f"{window}, so the fine staircase is not entered from above")
    return threshold(levels, counts, window)


def find_threshold(measure, tap, window):
    """Threshold of one slice by the production staircase.

    measure(level) sets TEST to level in volts, runs one window of the
    sequencer and returns COUNT. The levels are asked for in the tester's
    order, so the slice's previous decisions are those of the level before.
    """
    window = _check_window(window)
    coarse = coarse_levels(tap)
    counts = []
    for level in coarse:
        counts.append(measure(level))
        if coarse_done(counts, window):
            break

    return_level, fine = fine_plan(coarse, counts, window)
    return_count = measure(return_level)
    fine_counts = [measure(level) for level in fine]
    return fine_threshold(return_level, return_count, fine, fine_counts, window)


# ============================================================================
# Command line
# ============================================================================

class _Parser(argparse.ArgumentParser):

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def _read_counts(path):
    levels = []
    counts = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ExtractionError(
                    f"{path}:{number}: expected a level and a count, got {text!r}")
            try:
                level = float(fields[0])
                count = float(fields[1])
            except ValueError:
                raise ExtractionError(
                    f"{path}:{number}: not a level and a count: {text!r}") from None
            levels.append(level)
            counts.append(count)
    return levels, counts


def main(argv=None):
    parser = _Parser(prog="tekflash.extract",
                     description="Threshold of one slice from its test-mode counts.")
    parser.add_argument("file", help="two columns, level in volts and count")
    parser.add_argument("--window", type=int, required=True,
                        help="clocks counted at each level")
    args = parser.parse_args(argv)

    try:
        levels, counts = _read_counts(args.file)
        value = threshold(levels, counts, args.window)
    except (OSError, UnicodeDecodeError, ExtractionError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"threshold_v = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
