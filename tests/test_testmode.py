# ============================================================================
# test_testmode.py  tests of the test-mode bench helpers
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("testmode", ROOT / "benches" / "testmode.py")
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)


# ============================================================================
# Worst slice
# ============================================================================

@pytest.mark.parametrize("thresholds, trips", [
    ({"a": 0.7231, "b": 0.7200}, {"a": 0.7230, "b": 0.7203}),
    ({"a": 0.7197, "b": 0.7231}, {"a": 0.7200, "b": 0.7230}),
])
def test_worst_error_either_slice(thresholds, trips):
    assert testmode.worst_error_mv(thresholds, trips) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("thresholds, trips", [
    ({}, {}),
    ({"a": 0.72}, {"a": 0.72, "b": 0.72}),
    ({"a": 0.72, "b": 0.72}, {"a": 0.72}),
])
def test_worst_error_needs_matching_slices(thresholds, trips):
    with pytest.raises(testmode.BenchError):
        testmode.worst_error_mv(thresholds, trips)
