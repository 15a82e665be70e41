# ============================================================================
# test_testpath.py  tests of the test path, bisection and model bench
# ============================================================================

import pathlib
import re
import tomllib

import pytest

from benches import model as model_bench
from tekflash import model, testpath

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SETTINGS = {"SIGNOFF_DIR": pathlib.Path("unused"), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": "cells.spice"}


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


# ============================================================================
# Ascending bisection
# ============================================================================

def test_up_bisection_starts_below_after_a_one():
    test = trip(direction="up")
    assert test.lift == -testpath.REFERENCE_LIFT
    assert test.expected == 1
    base = re.search(r"v = (\S+) \+", testpath.trip_source(test))
    assert float(base.group(1)) == pytest.approx(0.72 - testpath.REFERENCE_LIFT, abs=1e-7)


def test_down_bisection_starts_above_after_a_zero():
    test = trip(direction="down")
    base = re.search(r"v = (\S+) \+", testpath.trip_source(test))
    assert float(base.group(1)) == pytest.approx(0.72 + testpath.REFERENCE_LIFT, abs=1e-7)
    assert test.expected == 0


@pytest.mark.parametrize("delay", [testpath.LEVEL_DELAY, testpath.HELD_DELAY])
def test_trial_follows_the_own_edge(delay):
    test = testpath.Trip("t", None, "b", 0.72, 0.714, 0.726, level_delay=delay)
    window = re.search(r"pwl\(0\.0000n 0 (\S+)n 0 ", testpath.trip_source(test))
    assert float(window.group(1)) == pytest.approx(testpath.edge(testpath.TRIP_LEAD, 1.0)
                                                   + delay, abs=1e-4)


def test_partner_samples_between_the_delays():
    aperture = tomllib.loads((ROOT / "signoff" / "tekflash.toml").read_text())["vars"]["aperture_ps"]
    partner_sample = testpath.PERIOD / 2 + aperture * 1e-3
    assert testpath.LEVEL_DELAY < partner_sample < testpath.HELD_DELAY


# ============================================================================
# Forced bus
# ============================================================================

def instances(deck):
    return [line.split()[0] for line in deck.splitlines()
            if line[:1].lower() == "x"]


@pytest.mark.parametrize("tap", [1, 4, 7])
def test_forced_bus_keeps_the_instance_order(tap):
    plain = testpath.test_path(SETTINGS, "* source", tap=tap)
    forced = testpath.test_path(SETTINGS, "* source", tap=tap, forced=True)
    assert instances(forced) == instances(plain)
    assert re.search(r"^xmux\s+pmt test vdd mux_out ", forced, re.MULTILINE)
    assert re.search(r"^xmux\s+pmt test vdd vin ", plain, re.MULTILINE)
    assert re.search(rf"^rmux\s+test vin {testpath.MUX_R}$", forced, re.MULTILINE)
    assert "rmux" not in plain


def test_check_device_is_a_tap_side_nmos(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tf_pre VIN VREF VSS\n"
                       "X9 a VREF b VSS sg13_lv_nmos w=3u l=0.5u\n.ends\n"
                       ".subckt tf_core VIN VREF CKA CKB QA QB VDD VSS\n"
                       "X0 VSS VSS VSS VSS sg13_lv_nmos w=3u l=0.5u\n"
                       "X3 p VREF s VDD sg13_lv_pmos w=3u l=0.5u\n"
                       "X4 d VREF s VSS sg13_lv_nmos w=3u l=0.5u\n.ends\n")
    assert model_bench.check_device(netlist) == "@n.xcore.x4.nsg13_lv_nmos[delvto]"


# ============================================================================
# Model bench arithmetic
# ============================================================================

@pytest.mark.parametrize("tap, ohms", [(1, 34.2920), (4, 77.1), (7, 34.2920)])
def test_thevenin_resistance(tap, ohms):
    # 38.3 ohm segments: tap 4 sees 154.2 ohm both ways, tap 1 39.3 and 269.1 ohm
    assert model_bench.thevenin(tap, 38.3) == pytest.approx(ohms, abs=1e-4)


def test_fitted_signs():
    tap_voltage = model.ideal_tap(4) + 0.3e-3
    slice_ = model_bench.fitted_slice(4, "b", tap_voltage, tap_voltage + 2e-3,
                                      tap_voltage + 1.8e-3, tap_voltage + 2.3e-3, 0.1e-3)
    assert slice_.ladder_error == pytest.approx(0.3e-3, abs=1e-12)
    assert slice_.offset == pytest.approx(2e-3, abs=1e-12)
    assert slice_.hysteresis == pytest.approx(0.5e-3, abs=1e-12)
    assert slice_.threshold("down") == pytest.approx(tap_voltage + 2e-3, abs=1e-12)
    assert slice_.threshold("up") == pytest.approx(tap_voltage + 2.5e-3, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_pick(order, sign):
    measured = {(1, "a"): 0.78, (4, "b"): 0.72, (7, "a"): 0.66}
    predicted = {(1, "a"): 0.7804, (4, "b"): 0.72 + sign * 0.9e-3, (7, "a"): 0.6597}
    keys = list(measured)[::order]
    key, difference = model_bench.worst({key: predicted[key] for key in keys},
                                        {key: measured[key] for key in keys})
    assert key == (4, "b")
    assert difference == pytest.approx(0.9, abs=1e-9)


# ============================================================================
# Operating point fallbacks
# ============================================================================

GMIN_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
"""


def test_gmin_failure_passes_when_source_stepping_completes():
    testpath.check_output(GMIN_LOG + "Note: Source stepping completed\n", "deck", "log")


@pytest.mark.parametrize("ending", ["", "Warning: source stepping failed\n",
                                    "Note: Source stepping completed, not\n"])
def test_gmin_failure_without_source_stepping_fails(ending):
    with pytest.raises(testpath.BenchError, match="gmin stepping failed|source stepping failed"):
        testpath.check_output(GMIN_LOG + ending, "deck", "log")
