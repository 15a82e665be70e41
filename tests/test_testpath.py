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
                         direction=direction, resolution=0.1e-3)


def run_of(test, level_v, rail=1.2, reference=None):
    """Step lines of a bisection on a slice that answers 1 below level_v."""
    reference = test.expected if reference is None else reference
    low, high = test.low, test.high
    lines = []
    for number in range(test.steps):
        level = (low + high) / 2
        answer = 1 if level < level_v else 0
        lines.append(f"trip_step {number} {rail} {reference * rail} {answer * rail} {answer}")
        if answer:
            low = level
        else:
            high = level
    return "\n".join(lines) + "\ntrip_end\n"


def replayed(test, output):
    return testpath.replay(test, testpath.trip_steps_read(output, "deck"))


# ============================================================================
# Bisection
# ============================================================================

@pytest.mark.parametrize("level", [0.7234, 0.7171])
@pytest.mark.parametrize("direction", ["down", "up"])
def test_trip_found_at_known_level(level, direction):
    test = trip(direction=direction)
    assert replayed(test, run_of(test, level)) == pytest.approx(level, abs=0.1e-3)


def test_steps_halve_the_bracket_to_the_resolution():
    assert trip().steps == 7
    assert trip(below=1e-3, above=1e-3).steps == 5


@pytest.mark.parametrize("level", [0.70, 0.74, 0.71399, 0.72601])
def test_no_crossing_in_bracket(level):
    test = trip()
    with pytest.raises(testpath.NoTrip, match="no trip point"):
        replayed(test, run_of(test, level))


@pytest.mark.parametrize("direction", ["down", "up"])
def test_reference_sample_against(direction):
    test = trip(direction=direction)
    with pytest.raises(testpath.NoTrip, match="reference sample"):
        replayed(test, run_of(test, 0.7212, reference=1 - test.expected))


def test_reference_sample_no_logic_level():
    test = trip()
    output = run_of(test, 0.7212).replace("trip_step 3 1.2 0.0", "trip_step 3 1.2 0.6")
    with pytest.raises(testpath.BenchError, match="no logic level"):
        replayed(test, output)


def test_answer_against_its_level():
    test = trip()
    output = run_of(test, 0.7212).replace("trip_step 0 1.2 0.0 1.2 1", "trip_step 0 1.2 0.0 1.2 0")
    with pytest.raises(testpath.BenchError, match="against its level"):
        replayed(test, output)


def test_run_cut_short():
    test = trip()
    lines = run_of(test, 0.7212).splitlines()
    output = "\n".join(lines[:-3] + lines[-1:]) + "\n"
    with pytest.raises(testpath.BenchError, match="steps printed"):
        replayed(test, output)


@pytest.mark.parametrize("output", [
    "",
    "trip_step 0 1.2 0.0 0.0 0\n",
    "trip_step 0 1.2 0.0 0.0 0\ntrip_step 2 1.2 0.0 1.2 1\ntrip_end\n",
    "trip_step 0 1.2 O.0 0.0 0\ntrip_end\n",
    "trip_end\n",
])
def test_steps_missing_or_garbled(output):
    with pytest.raises(testpath.BenchError):
        testpath.trip_steps_read(output, "deck")


def test_empty_bracket():
    with pytest.raises(testpath.BenchError, match="empty"):
        trip(below=-1e-3, above=-1e-3)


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
