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


def fine_levels(levels, counts, window, span=2e-3, step=0.25e-3):
    try:
        centre = threshold(levels, counts, window)
    except ExtractionError as error:
        raise ExtractionError(f"coarse sweep: {error}") from None
    steps = _step_count(span, step)
    top = centre + span / 2
    return [top - index * step for index in range(steps + 1)]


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
