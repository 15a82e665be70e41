# ============================================================================
# test_sequencer.py  tests of the sequencer bench's expectation and parser
# ============================================================================

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tekflash import model

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests/cases/sequencer_parameters.json"

spec = importlib.util.spec_from_file_location("sequencer", ROOT / "benches/sequencer.py")
sequencer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer)


def quiet_timeline():
    channel = model.Channel.load(PARAMETERS)
    return sequencer.Timeline(channel, np.random.default_rng(0))


def marked(select, periods, marks):
    # Decisions 0 everywhere except the periods in marks, on the selected slice
    timeline = quiet_timeline()
    timeline.idle(2, 0.8, select, 0, rstn=0)
    timeline.idle(2, 0.8, select, 0)
    timeline.idle(4, 0.8, select, 0, start=1)
    timeline.idle(periods - 8, 0.8, select, 0)
    tap, phase = sequencer.select_slice(select)
    words = timeline.qa if phase == "a" else timeline.qb
    for index in range(len(words)):
        words[index] = (1 << (tap - 1)) if index in marks else 0
    return timeline


# ============================================================================
# Window alignment
# ============================================================================

# START rises in period 4, so the window loads on edge 7 and counts edges 8
# to 23: phase A decisions of periods 5 to 20, phase B ones of 4 to 19.
@pytest.mark.parametrize("select, inside, outside", [
    (0,  [5, 20], [4, 21]),
    (8,  [4, 19], [3, 20]),
    (6,  [5, 20], [4, 21]),
    (14, [4, 19], [3, 20]),
])
def test_window_takes_exactly_its_decisions(select, inside, outside):
    outputs, windows = sequencer.expected_outputs(marked(select, 30, inside + outside))
    assert len(windows) == 1
    window = windows[0]
    assert (window["load"], window["read"], window["count"]) == (7, 23, 2)
    assert outputs[22] == (1, 0)
    assert outputs[23] == (2, 1)
    assert outputs[29] == (2, 1)


def test_count_builds_one_decision_a_clock():
    timeline = marked(0, 30, set(range(30)))
    outputs, _ = sequencer.expected_outputs(timeline)
    assert [count for count, _ in outputs[6:25]] == [0] * 2 + list(range(1, 17)) + [16]
    assert [done for _, done in outputs[6:25]] == [0] * 17 + [1, 1]


@pytest.mark.parametrize("select", sequencer.UNUSED)
def test_unused_code_counts_nothing(select):
    timeline = quiet_timeline()
    timeline.idle(2, 0.6, select, 0, rstn=0)
    count = timeline.step(0.6, select, 0)
    timeline.hold()
    assert timeline.qa[-1] == timeline.qb[-1] == 0b1111111
    outputs, windows = sequencer.expected_outputs(timeline)
    assert count == 0 and windows[0]["count"] == 0 and outputs[-1] == (0, 1)


# ============================================================================
# Reset and restart
# ============================================================================

def test_reset_cuts_window_and_waits_for_start():
    timeline = marked(0, 40, set(range(40)))
    timeline.rstn[12] = 0
    outputs, windows = sequencer.expected_outputs(timeline)
    assert [window["end"] for window in windows] == ["reset"]
    assert outputs[11] == (4, 0)
    assert all(output == (0, 0) for output in outputs[12:])


def test_start_during_count_restarts():
    timeline = marked(0, 40, set(range(40)))
    timeline.start[10:12] = [1, 1]
    outputs, windows = sequencer.expected_outputs(timeline)
    assert [window["end"] for window in windows] == ["restarted", "done"]
    assert windows[1]["load"] == 13 and outputs[13] == (0, 0)
    assert outputs[29] == (16, 1)


def test_start_held_opens_one_window():
    timeline = marked(0, 60, set(range(60)))
    timeline.start[4:50] = [1] * 46
    _, windows = sequencer.expected_outputs(timeline)
    assert len(windows) == 1


def test_start_held_through_reset_opens_window_on_release():
    timeline = marked(0, 60, set(range(60)))
    timeline.start[4:60] = [1] * 56
    timeline.rstn[30] = 0
    _, windows = sequencer.expected_outputs(timeline)
    assert [window["end"] for window in windows] == ["done", "done"]
    assert windows[1]["load"] == 34


def test_select_change_inside_window_is_refused():
    timeline = marked(0, 30, set())
    timeline.sel[15] = 1
    with pytest.raises(sequencer.BenchError, match="SEL changes"):
        sequencer.expected_outputs(timeline)


def test_checks_before_first_reset_are_refused():
    timeline = quiet_timeline()
    timeline.idle(3, 0.8, 0, 0)
    with pytest.raises(sequencer.BenchError, match="before the first reset"):
        sequencer.expected_outputs(timeline)


# ============================================================================
# Decisions from the model
# ============================================================================

def test_decisions_follow_each_slice_and_phase():
    timeline = quiet_timeline()
    channel = timeline.channel
    level = min(channel.slice(3, phase).trip(0) for phase in model.PHASES) - 5e-3
    assert level > max(channel.slice(4, phase).trip(1) for phase in model.PHASES) + 5e-3
    timeline.idle(3, 0.8, 0, 0)
    timeline.idle(3, level, 0, 0)

    # phase B sees the new level one period before phase A
    assert timeline.qb[3] & 0b111 == 0b111
    assert timeline.qa[3] == 0
    assert timeline.qa[4] & 0b111 == 0b111
    assert timeline.qa[4] >> 3 == 0


# ============================================================================
# Icarus output
# ============================================================================

GOOD = """reset stopped 3000 count 0000000000 done 0
reset held 4500 count 00000x0000 done z
reset probe unknowns 80
read 29 count 0000010000 done 1
failure 30 count 0000010001 expected 16 done 1 expected 1
vectors = 40
checks = 40
failures = 1
reset_checks = 2
reset_unknowns = 2
"""


def test_parse_reads_figures_and_unknown_bits():
    figures, reads, probe = sequencer.parse(GOOD)
    assert figures == {"vectors": 40, "checks": 40, "failures": 1,
                       "reset_checks": 2, "reset_unknowns": 2}
    assert reads == {29: 16}
    assert probe == 80


@pytest.mark.parametrize("text, message", [
    (GOOD + "VCD info: dumpfile\n", "unparsed"),
    (GOOD.replace("checks = 40\n", ""), "no checks"),
    (GOOD.replace("failures = 1", "failures = 2"), "failure lines"),
    (GOOD.replace("reset_unknowns = 2", "reset_unknowns = 0"), "reset lines"),
    (GOOD.replace("reset probe unknowns 80\n", ""), "no reset probe"),
    (GOOD + "checks = 40\n", "printed twice"),
    ("", "printed no"),
])
def test_parse_refuses_garbled_output(text, message):
    with pytest.raises(sequencer.BenchError, match=message):
        sequencer.parse(text)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert sequencer.main([str(tmp_path / "absent.json"), "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


# ============================================================================
# Committed case
# ============================================================================

def test_parameters_case_is_its_generators_output():
    result = subprocess.run([sys.executable, str(ROOT / "tests/cases/sequencer_parameters.py")],
                            capture_output=True, text=True, check=True)
    assert json.loads(result.stdout) == json.loads(PARAMETERS.read_text())
