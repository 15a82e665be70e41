# ============================================================================
# test_model.py  tests of the channel model
# ============================================================================

import json
import math
import pathlib

import numpy as np
import pytest

from tekflash import model

TAP       = 4
IDEAL     = 0.720
WINDOW    = 16
STEP      = 0.25e-3
QUANTUM   = STEP / 2 + 1e-9


def synthetic(offset=2.0e-3, hysteresis=3.0e-3, ladder_error=0.4e-3, noise=0.0,
              tap=TAP, phase="a"):
    return model.Slice(tap, phase, ladder_error=ladder_error, offset=offset,
                       hysteresis=hysteresis, noise=noise)


def staircase(centre, direction, span=30e-3):
    count = round(2 * span / STEP)
    levels = [centre + span - index * STEP for index in range(count + 1)]
    return levels if direction == "down" else levels[::-1]


# ============================================================================
# Thresholds of a synthetic slice
# ============================================================================

@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3, 5.5e-3, -7.25e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.8e-3, 3.0e-3])
def test_descending_staircase_reads_offset(offset, hysteresis):
    slice_ = synthetic(offset=offset, hysteresis=hysteresis)
    read = model.staircase_threshold(slice_, staircase(IDEAL, "down"))
    assert abs(read - (IDEAL + 0.4e-3 + offset)) <= QUANTUM


@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3, 5.5e-3, -7.25e-3])
@pytest.mark.parametrize("hysteresis", [0.0, 0.8e-3, 3.0e-3])
def test_ascending_staircase_adds_hysteresis(offset, hysteresis):
    slice_ = synthetic(offset=offset, hysteresis=hysteresis)
    read = model.staircase_threshold(slice_, staircase(IDEAL, "up"))
    assert abs(read - (IDEAL + 0.4e-3 + offset + hysteresis)) <= QUANTUM


@pytest.mark.parametrize("direction", ["down", "up"])
def test_factor_of_two_or_swapped_sign_is_seen(direction):
    slice_ = synthetic()
    read = model.staircase_threshold(slice_, staircase(IDEAL, direction))
    for wrong in (synthetic(offset=4.0e-3), synthetic(offset=-2.0e-3),
                  synthetic(hysteresis=6.0e-3), synthetic(hysteresis=-3.0e-3),
                  synthetic(ladder_error=0.8e-3), synthetic(ladder_error=-0.4e-3)):
        if direction == "down" and wrong.hysteresis != slice_.hysteresis:
            continue
        assert abs(wrong.threshold(direction) - read) > QUANTUM


def test_threshold_directions():
    slice_ = synthetic()
    assert slice_.threshold("down") == pytest.approx(IDEAL + 2.4e-3, abs=1e-12)
    assert slice_.threshold("up") == pytest.approx(IDEAL + 5.4e-3, abs=1e-12)
    with pytest.raises(model.ModelError):
        slice_.threshold("sideways")


def test_tester_procedure_reads_the_descending_trip():
    slice_ = synthetic(offset=-3.1e-3, hysteresis=0.3e-3, noise=0.05e-3)
    assert abs(model.test_threshold(slice_) - slice_.trip(0)) <= QUANTUM


def test_noise_with_hysteresis_lifts_the_tester_reading():
    # A 1 near the trip point latches the slice for the rest of the window,
    # so the half count comes above the noiseless trip point.
    quiet = synthetic(hysteresis=3.0e-3, noise=0.0)
    noisy = synthetic(hysteresis=3.0e-3, noise=0.25e-3)
    assert model.test_threshold(noisy) > model.test_threshold(quiet) + STEP


# ============================================================================
# Noise sets the slope of the counts
# ============================================================================

@pytest.mark.parametrize("sigmas", [-2.0, -1.0, 0.0, 1.0, 2.0])
def test_counts_follow_the_noise(sigmas):
    noise = 0.25e-3
    slice_ = synthetic(hysteresis=0.0, noise=noise)
    level = slice_.trip(0) + sigmas * noise
    count = model.window_counts(slice_, [level], WINDOW)[0]
    expected = WINDOW * 0.5 * math.erfc(sigmas / math.sqrt(2))
    assert count == pytest.approx(expected, rel=1e-9)


def test_counts_see_a_doubled_noise():
    slice_ = synthetic(hysteresis=0.0, noise=0.25e-3)
    wider = synthetic(hysteresis=0.0, noise=0.5e-3)
    level = slice_.trip(0) + 0.25e-3
    assert abs(model.window_counts(slice_, [level], WINDOW)[0]
               - model.window_counts(wider, [level], WINDOW)[0]) > 1.0


def test_noiseless_counts_step():
    slice_ = synthetic(hysteresis=0.0)
    counts = model.window_counts(slice_, [slice_.trip(0) + 1e-4, slice_.trip(0) - 1e-4], WINDOW)
    assert counts == [0.0, WINDOW]


def test_decision_draws():
    slice_ = synthetic(hysteresis=1.0e-3, noise=0.2e-3)
    level = slice_.trip(0) + 0.5e-3
    assert slice_.decide(level, 0, 0.0) == 0
    assert slice_.decide(level, 1, 0.0) == 1
    assert slice_.decide(level, 0, -3.0) == 1


# ============================================================================
# Parameters
# ============================================================================

def channel_parameters():
    slices = [synthetic(offset=1e-4 * tap, tap=tap, phase=phase)
              for tap in range(1, model.TAPS + 1) for phase in model.PHASES]
    return model.Channel(slices, "tt").parameters("tests/test_model.py")


def test_parameters_round_trip():
    parameters = channel_parameters()
    channel = model.Channel.from_parameters(parameters)
    assert channel.slice(7, "b").offset == pytest.approx(7e-4)
    assert channel.parameters("tests/test_model.py") == parameters


@pytest.mark.parametrize("key", ["ladder_error_v", "offset_v", "hysteresis_v", "noise_v",
                                 "tap", "phase"])
def test_missing_parameter_fails(key):
    parameters = channel_parameters()
    del parameters["slices"][3][key]
    with pytest.raises(model.ModelError):
        model.Channel.from_parameters(parameters)


def test_missing_slice_fails():
    parameters = channel_parameters()
    del parameters["slices"][5]
    with pytest.raises(model.ModelError):
        model.Channel.from_parameters(parameters)


@pytest.mark.parametrize("field, value", [("offset", float("nan")), ("noise", -1e-4),
                                          ("hysteresis", None), ("tap", 8), ("phase", "c")])
def test_bad_parameter_fails(field, value):
    arguments = dict(tap=TAP, phase="a", ladder_error=0.0, offset=0.0, hysteresis=0.0, noise=0.0)
    arguments[field] = value
    with pytest.raises(model.ModelError):
        model.Slice(**arguments)


def test_slice_needs_every_parameter():
    with pytest.raises(TypeError):
        model.Slice(TAP, "a", ladder_error=0.0, offset=0.0, hysteresis=0.0)


# ============================================================================
# Pulse record
# ============================================================================

def ideal_channel(changes=None):
    changes = changes or {}
    slices = []
    for tap in range(1, model.TAPS + 1):
        for phase in model.PHASES:
            offset = changes.get((tap, phase), 0.0)
            slices.append(model.Slice(tap, phase, ladder_error=0.0, offset=offset,
                                      hysteresis=0.0, noise=0.0))
    return model.Channel(slices, "ideal")


def test_ideal_channel_codes_exactly():
    record = ideal_channel().pulse_record(model.CHANNEL_AMPLITUDES, 2000,
                                          np.random.default_rng(1), -266e-12)
    assert record["code_error_lsb"] == 0
    assert record["bubbles"] == 0
    assert record["instants"] == 2000 * 12


def test_slice_a_tap_off_makes_bubbles_and_errors():
    record = ideal_channel({(3, "a"): -25e-3}).pulse_record(model.CHANNEL_AMPLITUDES, 2000,
                                                                np.random.default_rng(1),
                                                                -266e-12)
    assert record["code_error_lsb"] >= 1
    assert record["bubbles"] > 0


# ============================================================================
# Record of one mismatch sample
# ============================================================================

RECORD   = pathlib.Path(__file__).resolve().parent / "cases" / "model_mismatch_tt.json"
JUDGED   = {(tap, phase) for tap in (1, 4, 7) for phase in model.PHASES}
LIMIT_MV = 1.0


def recorded():
    record = json.loads(RECORD.read_text())
    slices = {(entry["tap"], entry["phase"]): entry for entry in record["slices"]}
    measured = {key: entry["path_trip_v"] for key, entry in slices.items()}
    return record, slices, measured


def fitted(entry, **changes):
    values = {"ladder_error": entry["ladder_error_v"], "offset": entry["offset_v"],
              "hysteresis": entry["hysteresis_v"], "noise": entry["noise_v"]}
    values.update(changes)
    return model.Slice(entry["tap"], entry["phase"], **values)


def agreement_mv(slices, measured):
    return max(abs(model.test_threshold(slices[key]) - measured[key]) for key in measured) * 1e3


def test_record_is_a_mismatch_sample():
    record, slices, _ = recorded()
    assert record["seed"] and "sample" in record["header"]
    assert set(slices) == JUDGED

    # Without mismatch no offset reaches 0.3 mV at any corner.
    assert max(abs(entry["offset_v"]) for entry in slices.values()) > LIMIT_MV * 1e-3


def test_right_model_agrees():
    record, slices, measured = recorded()
    error = agreement_mv({key: fitted(entry) for key, entry in slices.items()}, measured)
    assert error == pytest.approx(record["error_mv"], abs=1e-9)
    assert error <= LIMIT_MV


def test_phases_exchanged_fails():
    _, slices, measured = recorded()
    other = {"a": "b", "b": "a"}
    wrong = {(tap, phase): fitted(entry, offset=slices[(tap, other[phase])]["offset_v"])
             for (tap, phase), entry in slices.items()}
    assert agreement_mv(wrong, measured) > LIMIT_MV


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_offset_dropped_or_reversed_fails(scale):
    _, slices, measured = recorded()
    wrong = {key: fitted(entry, offset=scale * entry["offset_v"])
             for key, entry in slices.items()}
    assert agreement_mv(wrong, measured) > LIMIT_MV


# The test path holds one core, so taps 1, 4 and 7 of a sample are one core at
# three common modes and their offsets differ by under 0.1 mV. An offset taken
# at the neighbouring tap therefore still agrees, and this case is a listed
# miss until the path holds a core on every tap.
NEIGHBOUR = {1: 4, 4: 7, 7: 4}


@pytest.mark.xfail(strict=True, reason="listed miss: one core serves taps 1, 4 and 7 on the test path")
def test_offset_from_the_neighbouring_tap_fails():
    _, slices, measured = recorded()
    wrong = {(tap, phase): fitted(entry, offset=slices[(NEIGHBOUR[tap], phase)]["offset_v"])
             for (tap, phase), entry in slices.items()}
    assert agreement_mv(wrong, measured) > LIMIT_MV


def test_recorded_hysteresis_sign_on_an_ascending_staircase():
    # The slice with the largest hysteresis, read without noise, so that the
    # staircase shows the hysteresis alone.
    _, slices, _ = recorded()
    entry = max(slices.values(), key=lambda entry: abs(entry["hysteresis_v"]))
    assert abs(entry["hysteresis_v"]) > 2 * QUANTUM
    slice_ = fitted(entry, noise=0.0)
    flipped = fitted(entry, noise=0.0, hysteresis=-entry["hysteresis_v"])
    centre = model.ideal_tap(entry["tap"])
    down = model.staircase_threshold(slice_, staircase(centre, "down"))
    up = model.staircase_threshold(slice_, staircase(centre, "up"))
    assert abs(down - slice_.trip(0)) <= QUANTUM
    assert abs(up - (slice_.trip(0) + entry["hysteresis_v"])) <= QUANTUM
    assert abs(up - flipped.threshold("up")) > QUANTUM
