# ============================================================================
# test_extract.py  tests of the test-mode threshold extractor
# ============================================================================

import math
import pathlib
import subprocess
import sys

import numpy
import pytest

from tekflash.extract import (ExtractionError, coarse_levels, fine_levels,
                              main, threshold)

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

TAP        = 0.72
RESOLUTION = 0.125e-3
ROUNDING   = 1e-12


# ============================================================================
# Slice models
# ============================================================================

def strict_counts(levels, trip, window):
    return [window if level < trip else 0 for level in levels]


def settled_counts(levels, trip, window, band=1e-9):
    # A level within the band of the trip point counts half the window, as a
    # slice sitting on its trip point decides either way with equal odds.
    counts = []
    for level in levels:
        if abs(level - trip) <= band:
            counts.append(window // 2)
        else:
            counts.append(window if level < trip else 0)
    return counts


def extract(trip, window, model=strict_counts, tap=TAP):
    coarse = coarse_levels(tap)
    fine = fine_levels(coarse, model(coarse, trip, window), window)
    return threshold(fine, model(fine, trip, window), window)


# ============================================================================
# Staircases
# ============================================================================

@pytest.mark.parametrize("tap", [0.78, 0.76, 0.74, 0.72, 0.70, 0.68, 0.66, 0.123456789, 0.1])
def test_coarse_levels_span_and_count(tap):
    levels = coarse_levels(tap)
    assert len(levels) == 26
    assert levels[0] == pytest.approx(tap + 25e-3, abs=ROUNDING)
    assert levels[-1] == pytest.approx(tap - 25e-3, abs=ROUNDING)
    for upper, lower in zip(levels, levels[1:]):
        assert upper - lower == pytest.approx(2e-3, abs=ROUNDING)


def test_coarse_levels_other_span():
    levels = coarse_levels(0.5, half_span=1e-3, step=0.25e-3)
    assert len(levels) == 9
    assert levels[0] == pytest.approx(0.501, abs=ROUNDING)
    assert levels[-1] == pytest.approx(0.499, abs=ROUNDING)


@pytest.mark.parametrize("half_span, step", [(25e-3, 3e-3), (25e-3, 0.0), (25e-3, -2e-3),
                                             (0.0, 2e-3), (math.nan, 2e-3)])
def test_coarse_levels_reject_bad_span(half_span, step):
    with pytest.raises(ExtractionError):
        coarse_levels(TAP, half_span=half_span, step=step)


def test_fine_levels_centred_on_crossing():
    # Crossing a third of the way down from 0.728 V to 0.726 V
    levels = [0.730, 0.728, 0.726, 0.724]
    counts = [0, 4, 16, 16]
    fine = fine_levels(levels, counts, 16)
    centre = 0.728 - 2e-3 / 3
    assert len(fine) == 9
    assert fine[0] == pytest.approx(centre + 1e-3, abs=ROUNDING)
    assert fine[4] == pytest.approx(centre, abs=ROUNDING)
    assert fine[-1] == pytest.approx(centre - 1e-3, abs=ROUNDING)
    for upper, lower in zip(fine, fine[1:]):
        assert upper - lower == pytest.approx(0.25e-3, abs=ROUNDING)


def test_fine_levels_cover_the_coarse_interval():
    coarse = coarse_levels(TAP)
    fine = fine_levels(coarse, strict_counts(coarse, TAP + 18.3e-3, 16), 16)
    assert fine[0] == pytest.approx(TAP + 19e-3, abs=ROUNDING)
    assert fine[-1] == pytest.approx(TAP + 17e-3, abs=ROUNDING)


@pytest.mark.parametrize("trip", [TAP + 26e-3, TAP - 26e-3])
def test_fine_levels_need_a_coarse_crossing(trip):
    coarse = coarse_levels(TAP)
    with pytest.raises(ExtractionError, match="coarse sweep"):
        fine_levels(coarse, strict_counts(coarse, trip, 16), 16)


# ============================================================================
# Whole extraction
# ============================================================================

@pytest.mark.parametrize("offset", [18e-3, -18e-3])
@pytest.mark.parametrize("window", [16, 1023])
def test_offset_slices_found_by_coarse_sweep(offset, window):
    assert abs(extract(TAP + offset, window) - (TAP + offset)) <= RESOLUTION + ROUNDING


@pytest.mark.parametrize("offset", [18e-3, -18e-3])
def test_offset_slices_on_a_fine_level(offset):
    assert extract(TAP + offset, 16, settled_counts) == pytest.approx(TAP + offset, abs=ROUNDING)


@pytest.mark.parametrize("offset", [-24.9e-3, -12.34e-3, -7.77e-3, -1e-3, 0.0, 0.06e-3,
                                    3.9e-3, 11.11e-3, 18.2e-3, 24.9e-3])
@pytest.mark.parametrize("window", [16, 1023])
def test_noiseless_slice_within_half_a_step(offset, window):
    assert abs(extract(TAP + offset, window) - (TAP + offset)) <= RESOLUTION + ROUNDING


def test_slice_on_a_coarse_level():
    trip = coarse_levels(TAP)[15]
    assert extract(trip, 16, settled_counts) == pytest.approx(trip, abs=ROUNDING)


def test_slice_on_a_fine_level_strict():
    # On a fine level the slice answers 0, so the estimate is half a step low
    trip = TAP + 0.5e-3
    assert extract(trip, 16) == pytest.approx(trip - RESOLUTION, abs=ROUNDING)


# ============================================================================
# Interpolation
# ============================================================================

FINE = [0.72300, 0.72275, 0.72250, 0.72225, 0.72200, 0.72175, 0.72150, 0.72125, 0.72100]


def test_interpolation_between_partial_counts():
    counts = [0, 0, 1, 2, 10, 15, 16, 16, 16]
    assert threshold(FINE, counts, 16) == pytest.approx(0.72225 - 0.75 * 0.25e-3, abs=ROUNDING)


def test_count_of_exactly_half():
    counts = [0, 0, 0, 8, 16, 16, 16, 16, 16]
    assert threshold(FINE, counts, 16) == pytest.approx(0.72225, abs=ROUNDING)


def test_half_reached_then_lost():
    # The level that first reaches half is the crossing, the dip below it is noise
    counts = [0, 0, 8, 6, 16, 16, 16, 16, 16]
    assert threshold(FINE, counts, 16) == pytest.approx(0.72250, abs=ROUNDING)


def test_odd_window_half():
    counts = [0, 0, 0, 0, 511, 512, 1023, 1023, 1023]
    assert threshold(FINE, counts, 1023) == pytest.approx(0.722 - 0.5 * 0.25e-3, abs=ROUNDING)


def test_order_of_input_does_not_matter():
    counts = [0, 0, 1, 2, 10, 15, 16, 16, 16]
    expected = threshold(FINE, counts, 16)
    assert threshold(FINE[::-1], counts[::-1], 16) == expected
    order = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    assert threshold([FINE[i] for i in order], [counts[i] for i in order], 16) == expected


def test_noisy_counts_take_first_crossing_from_top():
    counts = [0, 3, 9, 6, 12, 4, 16, 16, 16]
    expected = 0.72275 - 5 / 6 * 0.25e-3
    assert threshold(FINE, counts, 16) == pytest.approx(expected, abs=ROUNDING)
    assert threshold(FINE[::-1], counts[::-1], 16) == pytest.approx(expected, abs=ROUNDING)


def test_noisy_counts_large_window():
    counts = [0, 100, 600, 400, 900, 1023, 1023, 1023, 1023]
    expected = 0.72275 - (511.5 - 100) / 500 * 0.25e-3
    assert threshold(FINE, counts, 1023) == pytest.approx(expected, abs=ROUNDING)


def test_numpy_inputs():
    counts = numpy.array([0, 0, 1, 2, 10, 15, 16, 16, 16])
    assert threshold(numpy.array(FINE), counts, numpy.int64(16)) == pytest.approx(
        0.72225 - 0.75 * 0.25e-3, abs=ROUNDING)


# ============================================================================
# Failures
# ============================================================================

def test_all_counts_below_half_names_the_sweep():
    with pytest.raises(ExtractionError, match=r"0\.723000 V down to 0\.721000 V"):
        threshold(FINE, [0, 0, 1, 2, 3, 4, 5, 6, 7], 16)


def test_highest_level_at_half_names_the_sweep():
    with pytest.raises(ExtractionError, match=r"0\.723000 V down to 0\.721000 V"):
        threshold(FINE, [8, 9, 10, 12, 16, 16, 16, 16, 16], 16)


@pytest.mark.parametrize("levels, counts, window", [
    ([], [], 16),
    ([0.72], [16], 16),
    ([0.72, 0.71, 0.70], [0, 16], 16),
    ([0.72, 0.71], [0, 16, 16], 16),
    ([0.72, 0.71], [0, 15.5], 16),
    ([0.72, 0.71], [0, "16"], 16),
    ([0.72, 0.71], [0, None], 16),
    ([0.72, 0.71], [0, True], 16),
    ([0.72, 0.71], [0, math.nan], 16),
    ([0.72, 0.71], [-1, 16], 16),
    ([0.72, 0.71], [0, 17], 16),
    ([0.72, math.nan], [0, 16], 16),
    ([math.inf, 0.71], [0, 16], 16),
    ([0.72, "0.71"], [0, 16], 16),
    ([0.72, 0.71, 0.72], [0, 16, 0], 16),
    ([0.72, 0.71], [0, 16], 0),
    ([0.72, 0.71], [0, 16], -16),
    ([0.72, 0.71], [0, 16], 16.0),
    ([0.72, 0.71], [0, 16], "16"),
    ([0.72, 0.71], [0, 1], True),
])
def test_bad_input_raises(levels, counts, window):
    with pytest.raises(ExtractionError):
        threshold(levels, counts, window)


# ============================================================================
# Command line
# ============================================================================

def run(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_line_prints_threshold(capsys):
    status, out, err = run(capsys, CASES / "counts_fine.txt", "--window", 16)
    assert status == 0
    name, value = out.strip().split(" = ")
    assert name == "threshold_v"
    assert float(value) == pytest.approx(0.722125, abs=1e-9)
    assert out.count("\n") == 1


@pytest.mark.parametrize("name", ["counts_garbled.txt", "counts_extra_field.txt",
                                  "counts_fractional.txt", "counts_no_crossing.txt",
                                  "counts_comments_only.txt", "no_such_file.txt"])
def test_command_line_failures(capsys, name):
    status, out, err = run(capsys, CASES / name, "--window", 16)
    assert status == 1
    assert out == ""
    assert err.strip()


def test_command_line_zero_window(capsys):
    status, out, err = run(capsys, CASES / "counts_fine.txt", "--window", 0)
    assert status == 1
    assert out == ""
    assert "window" in err


@pytest.mark.parametrize("arguments", [["--window", "16.5"], []])
def test_command_line_bad_arguments(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "counts_fine.txt")] + arguments)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_module_runs_from_project_root():
    good = subprocess.run([sys.executable, "-m", "tekflash.extract",
                           "tests/cases/counts_fine.txt", "--window", "16"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("threshold_v = 0.722125")

    bad = subprocess.run([sys.executable, "-m", "tekflash.extract",
                          "tests/cases/counts_garbled.txt", "--window", "16"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "counts_garbled.txt:4" in bad.stderr
