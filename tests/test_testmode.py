# ============================================================================
# test_testmode.py  tests of the test-mode bench and its run tables
# ============================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import testpath  # noqa: E402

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


# ============================================================================
# Halted runs and signal tables
# ============================================================================

def test_end_time_read_from_log():
    log = "condition met: stop  when time > 2.9e-07\ntestmode_end_s = 2.900123450e-07\n"
    assert testpath.halted_at(log, "deck") == pytest.approx(290.012345, abs=1e-6)


@pytest.mark.parametrize("log", [
    "",
    "testmode_end_s = 2.9e-07\ntestmode_end_s = 3.1e-07\n",
    "testmode_end_s = 2.9o-07\n",
    "testmode_end_s 2.9e-07\n",
])
def test_end_time_missing_or_garbled(log):
    with pytest.raises(testmode.BenchError):
        testpath.halted_at(log, "deck")


def test_table_ends_at_halt():
    table = testpath.read_table(CASES / "testmode_halted.dat", ["vdd", "done"], 0.55)
    assert table.end == pytest.approx(0.5, abs=1e-9)
    assert table.bit("done", 0.3) == 0
    assert table.bit("done", 0.5) == 1
    with pytest.raises(testmode.BenchError, match="outside the run"):
        table.at("done", 0.6)


def test_table_short_of_planned_stop():
    with pytest.raises(testmode.BenchError, match="ends before"):
        testpath.read_table(CASES / "testmode_halted.dat", ["vdd", "done"], 1.3)


def test_table_missing():
    with pytest.raises(testmode.BenchError, match="not written"):
        testpath.read_table(CASES / "no_such_table.dat", ["vdd", "done"], 0.55)
