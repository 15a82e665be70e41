# ============================================================================
# test_staircase.py  tests of the tester's test-mode procedure
# ============================================================================

import math

import pytest

from tekflash.extract import (ExtractionError, coarse_done, coarse_levels,
                              find_threshold, fine_levels, fine_plan,
                              fine_threshold, threshold)

TAP        = 0.72
WINDOW     = 16
RESOLUTION = 0.125e-3
ROUNDING   = 1e-12


# ============================================================================
# Slice model
# ============================================================================

class Slice:

    # A slice whose last decision was 1 keeps answering 1 up to its trip
    # point plus its hysteresis. Every level asked for is logged in order.
    def __init__(self, trip, hysteresis, window=WINDOW):
        self.trip = trip
        self.hysteresis = hysteresis
        self.window = window
        self.previous = 0
        self.asked = []

    def __call__(self, level):
        self.asked.append(level)
        count = 0
        for _ in range(self.window):
            bound = self.trip + (self.hysteresis if self.previous else 0.0)
            self.previous = 1 if level < bound else 0
            count += self.previous
        return count


def entered_from_below(slice_, tap=TAP):
    # The former procedure: the whole coarse staircase, then the fine one
    coarse = coarse_levels(tap)
    counts = [slice_(level) for level in coarse]
    fine = fine_levels(coarse, counts, slice_.window)
    return threshold(fine, [slice_(level) for level in fine], slice_.window)


# ============================================================================
# Hysteresis against the last coarse level
# ============================================================================

def test_hysteresis_past_last_coarse_level_shows_crossing():
    # Trip 3.1 mV above the tap: the coarse run crosses at 0.723 V and stops
    # at 0.721 V, 2.1 mV below the trip point and inside the 3 mV hysteresis.
    slice_ = Slice(TAP + 3.1e-3, 3e-3)
    assert find_threshold(slice_, TAP, WINDOW) == pytest.approx(0.723125, abs=ROUNDING)

    coarse = coarse_levels(TAP)
    fine = [0.725 - index * 0.25e-3 for index in range(9)]
    expected = coarse[:13] + [0.729] + fine
    assert slice_.asked == pytest.approx(expected, abs=ROUNDING)
    assert slice_.trip - slice_.asked[12] < slice_.hysteresis


def test_same_slice_entered_from_below_hides_crossing():
    with pytest.raises(ExtractionError, match="no crossing"):
        entered_from_below(Slice(TAP + 3.1e-3, 3e-3))


@pytest.mark.parametrize("offset", [-24.9e-3, -18.3e-3, -7.77e-3, -0.1e-3, 0.0,
                                    3.1e-3, 12.7e-3, 23.9e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.3e-3, 2.5e-3, 3.9e-3])
def test_slices_with_hysteresis_within_half_a_step(offset, hysteresis):
    trip = TAP + offset
    assert abs(find_threshold(Slice(trip, hysteresis), TAP, WINDOW) - trip) \
        <= RESOLUTION + ROUNDING


def test_hysteresis_over_return_lift_fails():
    with pytest.raises(ExtractionError, match="not entered from above"):
        find_threshold(Slice(TAP + 3.1e-3, 6e-3), TAP, WINDOW)


def test_slice_crossing_on_last_coarse_level():
    # No level follows the last one, so the coarse run ends on its crossing
    slice_ = Slice(TAP - 24.5e-3, 3e-3)
    assert abs(find_threshold(slice_, TAP, WINDOW) - slice_.trip) <= RESOLUTION + ROUNDING
    assert slice_.asked[:26] == coarse_levels(TAP)
    assert slice_.asked[26] == pytest.approx(TAP - 19e-3, abs=ROUNDING)


# ============================================================================
# Coarse stop
# ============================================================================

@pytest.mark.parametrize("counts, window, done", [
    ([], 16, False),
    ([0], 16, False),
    ([0, 7], 16, False),
    ([0, 8], 16, False),
    ([0, 8, 0], 16, True),
    ([0, 7, 16], 16, False),
    ([0, 7, 16, 16], 16, True),
    ([0, 0, 9, 3], 16, True),
    ([16], 16, False),
    ([16, 16], 16, True),
    ([0, 511, 1023], 1023, False),
    ([0, 512, 0], 1023, True),
])
def test_coarse_done(counts, window, done):
    assert coarse_done(counts, window) is done


@pytest.mark.parametrize("counts, window", [
    ([0, None], 16), ([0, "8"], 16), ([0, 8.5], 16), ([0, -1], 16), ([0, 17], 16),
    ([0, math.nan], 16), ([0, True], 16), ([0, 8], 0), ([0, 8], 16.0),
])
def test_coarse_done_rejects_bad_input(counts, window):
    with pytest.raises(ExtractionError):
        coarse_done(counts, window)


# ============================================================================
# Fine plan
# ============================================================================

COARSE = coarse_levels(TAP)


def test_fine_plan_known_answer():
    # 0.725 V counts 2, 0.723 V counts 10, so the crossing is 0.7235 V
    counts = [0] * 10 + [2, 10, 16]
    return_level, fine = fine_plan(COARSE, counts, WINDOW)
    assert return_level == pytest.approx(0.7285, abs=ROUNDING)
    assert len(fine) == 9
    assert fine[0] == pytest.approx(0.7245, abs=ROUNDING)
    assert fine[-1] == pytest.approx(0.7225, abs=ROUNDING)
    for upper, lower in zip(fine, fine[1:]):
        assert upper - lower == pytest.approx(0.25e-3, abs=ROUNDING)


def test_fine_plan_count_of_exactly_half():
    # A count of half the window is the crossing, so one level more ends it
    return_level, fine = fine_plan(COARSE, [0] * 11 + [8, 16], WINDOW)
    assert return_level == pytest.approx(0.728, abs=ROUNDING)
    assert fine[4] == pytest.approx(0.723, abs=ROUNDING)


def test_fine_plan_other_lift():
    return_level, _ = fine_plan(COARSE, [0] * 11 + [16, 16], WINDOW, lift=3e-3)
    assert return_level == pytest.approx(0.727, abs=ROUNDING)


def test_fine_plan_accepts_crossing_on_last_level():
    return_level, fine = fine_plan(COARSE, [0] * 25 + [16], WINDOW)
    assert return_level == pytest.approx(TAP - 19e-3, abs=ROUNDING)
    assert fine[4] == pytest.approx(TAP - 24e-3, abs=ROUNDING)


@pytest.mark.parametrize("levels, counts, window, message", [
    (COARSE, [0] * 11 + [16], WINDOW, "ends it after 13"),
    (COARSE, [0] * 11 + [16, 16, 16], WINDOW, "ends it after 13"),
    (COARSE, [0] * 5, WINDOW, "stopped after 5 of 26"),
    (COARSE, [0] * 26, WINDOW, "every count stays below"),
    (COARSE, [16, 16], WINDOW, "highest level already counts"),
    (COARSE, [0] * 27, WINDOW, "27 coarse counts"),
    (COARSE, [], WINDOW, "stopped after 0 of 26"),
    (COARSE[::-1], [0] * 11 + [16, 16], WINDOW, "not down"),
    (COARSE[:5] + COARSE[4:], [0] * 11 + [16, 16], WINDOW, "not down"),
    (COARSE[:3] + [math.nan] + COARSE[4:], [0] * 11 + [16, 16], WINDOW, "not a finite"),
    (COARSE, [0] * 11 + ["16", 16], WINDOW, "not an integer"),
    (COARSE, [0] * 11 + [None, 16], WINDOW, "not an integer"),
    (COARSE, [0] * 11 + [17, 16], WINDOW, "outside"),
    (COARSE, [0] * 11 + [16, 16], 0, "window"),
])
def test_fine_plan_rejects(levels, counts, window, message):
    with pytest.raises(ExtractionError, match=message):
        fine_plan(levels, counts, window)


def test_fine_plan_rejects_lift_inside_fine_span():
    with pytest.raises(ExtractionError, match="lift"):
        fine_plan(COARSE, [0] * 11 + [16, 16], WINDOW, lift=1e-3)


# ============================================================================
# Fine threshold
# ============================================================================

FINE = [0.72300, 0.72275, 0.72250, 0.72225, 0.72200, 0.72175, 0.72150, 0.72125, 0.72100]
FINE_COUNTS = [0, 0, 1, 2, 10, 15, 16, 16, 16]


def test_fine_threshold_known_answer():
    value = fine_threshold(0.726, 0, FINE, FINE_COUNTS, WINDOW)
    assert value == pytest.approx(0.72225 - 0.75 * 0.25e-3, abs=ROUNDING)


def test_fine_threshold_accepts_return_count_below_half():
    assert fine_threshold(0.726, 7, FINE, FINE_COUNTS, WINDOW) == pytest.approx(
        0.72225 - 0.75 * 0.25e-3, abs=ROUNDING)


@pytest.mark.parametrize("return_level, return_count, levels, counts, message", [
    (0.726, 8, FINE, FINE_COUNTS, "not entered from above"),
    (0.726, 16, FINE, FINE_COUNTS, "not entered from above"),
    (0.722, 0, FINE, FINE_COUNTS, "not down"),
    (0.723, 0, FINE, FINE_COUNTS, "not down"),
    (0.726, 0, FINE[::-1], FINE_COUNTS[::-1], "not down"),
    (0.726, None, FINE, FINE_COUNTS, "not an integer"),
    (0.726, "0", FINE, FINE_COUNTS, "not an integer"),
    (0.726, 0.5, FINE, FINE_COUNTS, "not an integer"),
    (0.726, 17, FINE, FINE_COUNTS, "outside"),
    (math.nan, 0, FINE, FINE_COUNTS, "not a finite"),
    (0.726, 0, FINE, FINE_COUNTS[:-1], "9 levels but 8 counts"),
    (0.726, 0, FINE, [0] * 9, "no crossing"),
])
def test_fine_threshold_rejects(return_level, return_count, levels, counts, message):
    with pytest.raises(ExtractionError, match=message):
        fine_threshold(return_level, return_count, levels, counts, WINDOW)


# ============================================================================
# Tester answers
# ============================================================================

def answering(garbage, at_call):
    slice_ = Slice(TAP + 3.1e-3, 0.3e-3)

    def measure(level):
        count = slice_(level)
        return garbage if len(slice_.asked) == at_call else count
    return measure


# Calls 1 and 13 are coarse, 14 is the return window and 15 and 23 are fine.
@pytest.mark.parametrize("at_call", [1, 13, 14, 15, 23])
@pytest.mark.parametrize("garbage", [None, "16", 16.5, -1, 17, math.nan, True])
def test_garbled_count_fails(garbage, at_call):
    with pytest.raises(ExtractionError):
        find_threshold(answering(garbage, at_call), TAP, WINDOW)


@pytest.mark.parametrize("tap, window", [(math.nan, WINDOW), (TAP, 0), (TAP, "16"), (TAP, None)])
def test_bad_tap_or_window_fails(tap, window):
    with pytest.raises(ExtractionError):
        find_threshold(Slice(TAP, 0.0), tap, window)
