# ============================================================================
# test_testpath.py  tests of run tables, bisection and stuck slices
# ============================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import testpath  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

SETTINGS = {"SIGNOFF_DIR": pathlib.Path("unused")}


def trip(centre=0.72, below=6e-3, above=6e-3, direction="down"):
    return testpath.Trip("t", None, "a", centre, centre - below, centre + above,
                         direction=direction, sections=(11, 11), resolution=0.1e-3)


def slice_at(level_v):
    """A slice that answers 1 below its trip level and 0 above it."""
    def decide(settings, trip, round_number, trials):
        return [1 if level < level_v else 0 for level in trials]
    return decide


class Table:
    def __init__(self, answer):
        self.answer = answer

    def bit(self, output, time):
        return self.answer

    def bit_or_none(self, output, time):
        return self.answer


# ============================================================================
# Bisection
# ============================================================================

@pytest.mark.parametrize("level", [0.7234, 0.7171])
def test_trip_found_at_known_level(monkeypatch, level):
    monkeypatch.setattr(testpath, "decide", slice_at(level))
    assert testpath.measure_trip(SETTINGS, trip()) == pytest.approx(level, abs=0.1e-3)


@pytest.mark.parametrize("level", [0.70, 0.74])
def test_no_crossing_in_bracket(monkeypatch, level):
    monkeypatch.setattr(testpath, "decide", slice_at(level))
    with pytest.raises(testpath.NoTrip, match="no trip point"):
        testpath.measure_trip(SETTINGS, trip())


def test_reference_sample_against(monkeypatch):
    # a descending trial expects 0 after the reference sample above the centre
    monkeypatch.setattr(testpath, "run_deck", lambda *args, **kwargs: Table(1))
    monkeypatch.setattr(testpath, "pwl", lambda points: "")
    monkeypatch.setattr(testpath, "control", lambda vectors, stop: "")
    test = trip()
    test.fixture = lambda settings, source: ""
    with pytest.raises(testpath.NoTrip, match="reference sample"):
        testpath.decide(SETTINGS, test, 0, [0.72, 0.71])


# ============================================================================
# Stuck slices in the model bench
# ============================================================================

def test_stuck_after_wide_bracket(monkeypatch):
    calls = []

    def measure(settings, trip):
        calls.append((trip.low, trip.high))
        raise testpath.NoTrip("no trip point")

    monkeypatch.setattr(model_bench, "measure_trip", measure)
    with pytest.raises(model_bench.Stuck):
        model_bench.bisect(SETTINGS, "t", None, "a", 0.72, model_bench.DOWN, "down")
    assert len(calls) == 2
    assert calls[1][1] - calls[1][0] > calls[0][1] - calls[0][0]


def test_widened_bracket_finds_trip(monkeypatch):
    answers = iter([testpath.NoTrip("no trip point"), 0.741])

    def measure(settings, trip):
        answer = next(answers)
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(model_bench, "measure_trip", measure)
    assert model_bench.bisect(SETTINGS, "t", None, "a", 0.72, model_bench.DOWN, "down") == 0.741


def test_other_bench_error_is_no_stuck_slice(monkeypatch):
    def measure(settings, trip):
        raise testpath.BenchError("trip_t_0.cir: ngspice stopped")

    monkeypatch.setattr(model_bench, "measure_trip", measure)
    with pytest.raises(testpath.BenchError, match="ngspice stopped"):
        model_bench.bisect(SETTINGS, "t", None, "a", 0.72, model_bench.DOWN, "down")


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
    with pytest.raises(testpath.BenchError):
        testpath.halted_at(log, "deck")


def test_table_ends_at_halt():
    table = testpath.read_table(CASES / "testmode_halted.dat", ["vdd", "done"], 0.55)
    assert table.end == pytest.approx(0.5, abs=1e-9)
    assert table.bit("done", 0.3) == 0
    assert table.bit("done", 0.5) == 1
    with pytest.raises(testpath.BenchError, match="outside the run"):
        table.at("done", 0.6)


def test_table_short_of_planned_stop():
    with pytest.raises(testpath.BenchError, match="ends before"):
        testpath.read_table(CASES / "testmode_halted.dat", ["vdd", "done"], 1.3)


def test_table_missing():
    with pytest.raises(testpath.BenchError, match="not written"):
        testpath.read_table(CASES / "no_such_table.dat", ["vdd", "done"], 0.55)
