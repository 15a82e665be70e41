# ============================================================================
# test_judge.py  tests of the channel bench code judge
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from tekflash.judge import JudgeError, aperture_error, judge, main, read_table

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ============================================================================
# Synthetic channel
# ============================================================================

VRT      = 0.80
VRB      = 0.64
LSB      = (VRT - VRB) / 8
VDD      = 1.2
EDGES    = 40
FIRST    = 0.5e-9
SPACING  = 1e-9
RAMP     = 50e-12
DELAY    = 0.3e-9
APERTURE = 50e-12
START    = 10e-9
END      = 40e-9
ROWS     = 5001

# Adjacent codes differ by up to 6, at 1 to 7 and at 6 to 0
PATTERN = [0, 3, 1, 7, 4, 2, 5, 6]

# Instants 10 to 37 have a later edge of their own phase and start at 10.5 ns
JUDGED = range(10, 38)


def edge_time(instant):
    return FIRST + instant * SPACING


def code_of(instant):
    return PATTERN[instant % len(PATTERN)]


def level_of(code):
    return VRT - (code + 0.5) * LSB


def thermometer(code):
    assert 0 <= code <= 7
    return [1 if slice_ <= code else 0 for slice_ in range(1, 8)]


def bits_of_ones(*ones):
    return [1 if slice_ in ones else 0 for slice_ in range(1, 8)]


def channel(faults=None, delay=DELAY):
    # The grid is 8 ps, so no sample falls on a 50 % point of a clock edge.
    time = np.linspace(0.0, END, ROWS)
    faults = faults or {}
    table = {"time": time, "vdd": np.full(ROWS, VDD)}

    # Source steps between instants, flat for 0.9 ns around each edge
    knots, values = [], []
    for instant in range(EDGES):
        knots += [edge_time(instant) - 0.45e-9, edge_time(instant) + 0.45e-9]
        values += [level_of(code_of(instant))] * 2
    table["src"] = np.interp(time, knots, values)

    for phase, first in (("a", 0), ("b", 1)):
        instants = range(first, EDGES, 2)

        knots, values = [], []
        for instant in instants:
            rise = edge_time(instant)
            knots += [rise - RAMP / 2, rise + RAMP / 2,
                      rise + SPACING - RAMP / 2, rise + SPACING + RAMP / 2]
            values += [0.0, VDD, VDD, 0.0]
        table[f"ck{phase}"] = np.interp(time, knots, values)

        # Decisions settle after the delay and hold to the next decision
        decisions = [faults.get(instant, thermometer(code_of(instant))) for instant in instants]
        for slice_ in range(7):
            knots, values = [0.0], [0.0]
            for instant, bits in zip(instants, decisions):
                settle = edge_time(instant) + delay
                knots += [settle - RAMP / 2, settle + RAMP / 2]
                values += [values[-1], VDD * bits[slice_]]
            table[f"q{phase}{slice_ + 1}"] = np.interp(time, knots, values)
    return table


def figures(table, aperture=APERTURE, start=START, stop=None):
    result = judge(table, VRT, VRB, aperture, start=start, stop=stop)
    return result["code_error_lsb"], result["bubbles"], result["instants"]


def write_table(path, table, names):
    columns = [table[name] for name in names]
    header = " ".join(f"v({name})" if name != "time" else name for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")
    return path


CLEAN = channel()


# ============================================================================
# Clean channel
# ============================================================================

def test_clean_channel_figures():
    assert figures(CLEAN) == (0, 0, 28)


def test_clean_channel_detail():
    detail = judge(CLEAN, VRT, VRB, APERTURE, start=START)["detail"]
    assert [instant.phase for instant in detail] == ["A", "B"] * 14
    for instant, expected in zip(detail, JUDGED):
        assert instant.time == pytest.approx(edge_time(expected), abs=1e-12)
        assert instant.sample == pytest.approx(level_of(code_of(expected)), abs=1e-9)
        assert instant.ideal == code_of(expected)
        assert instant.measured == code_of(expected)


def test_every_code_is_met():
    detail = judge(CLEAN, VRT, VRB, APERTURE, start=START)["detail"]
    assert sorted({instant.ideal for instant in detail}) == list(range(8))


def test_judged_from_the_first_edge():
    # Instants 0 to 37, the last edge of each phase has no reading
    assert figures(CLEAN, start=0.0) == (0, 0, 38)


def test_stop_limits_the_instants():
    assert figures(CLEAN, stop=19.9e-9) == (0, 0, 10)


def test_late_decision_is_read_at_own_phase():
    # Decisions settle 1.5 ns after their edge, past the other phase's edge
    assert figures(channel(delay=1.5e-9)) == (0, 0, 28)


def test_ideal_code_at_threshold_edges():
    # A sample a hair above or below tap 3 changes the ideal code by one
    table = dict(CLEAN)
    for offset, code in ((+1e-6, 2), (-1e-6, 3)):
        table["src"] = np.full(ROWS, VRT - 3 * LSB + offset)
        detail = judge(table, VRT, VRB, APERTURE, start=START)["detail"]
        assert {instant.ideal for instant in detail} == {code}


# ============================================================================
# Planted faults
# ============================================================================

def test_wrong_bit_moves_code_error():
    faults = {14: thermometer(code_of(14) + 1)}
    assert figures(channel(faults)) == (1, 0, 28)


def test_wrong_bit_low_moves_code_error():
    faults = {21: thermometer(code_of(21) - 2)}
    assert figures(channel(faults)) == (2, 0, 28)


@pytest.mark.parametrize("faults, worst", [
    ({20: thermometer(code_of(20) - 2), 25: thermometer(code_of(25) + 3)}, 3),
    ({20: thermometer(code_of(20) - 3), 25: thermometer(code_of(25) + 2)}, 3),
    ({20: thermometer(code_of(20) + 2), 25: thermometer(code_of(25) - 3)}, 3),
    ({20: thermometer(code_of(20) + 3), 25: thermometer(code_of(25) - 2)}, 3),
], ids=["b_worse_up", "a_worse_down", "b_worse_down", "a_worse_up"])
def test_worst_over_phases(faults, worst):
    assert figures(channel(faults))[0] == worst


@pytest.mark.parametrize("faults, worst", [
    ({12: thermometer(code_of(12) + 3), 33: thermometer(code_of(33) + 1)}, 3),
    ({12: thermometer(code_of(12) + 1), 33: thermometer(code_of(33) + 3)}, 3),
    ({12: thermometer(code_of(12) + 1), 33: thermometer(code_of(33) + 4)}, 4),
    ({12: thermometer(code_of(12) - 4), 33: thermometer(code_of(33) + 1)}, 4),
], ids=["early_worse", "late_worse", "late_worse_more", "early_worse_down"])
def test_worst_over_time(faults, worst):
    assert figures(channel(faults))[0] == worst


def test_bubble_counted():
    # Code 4 with slice 2 low reads three ones, one LSB short
    faults = {20: bits_of_ones(1, 3, 4)}
    assert code_of(20) == 4
    assert figures(channel(faults)) == (1, 1, 28)


def test_two_bubbles_counted():
    faults = {20: bits_of_ones(1, 3, 4, 5), 29: bits_of_ones(2)}
    assert (code_of(20), code_of(29)) == (4, 2)
    assert figures(channel(faults)) == (1, 2, 28)


def test_bubble_in_top_slice():
    faults = {15: bits_of_ones(7)}
    assert code_of(15) == 6
    assert figures(channel(faults)) == (5, 1, 28)


def test_faults_outside_the_judged_instants_ignored():
    # Instant 9 is before the start, 38 and 39 are the last edges of A and B
    faults = {9: bits_of_ones(1, 5), 38: bits_of_ones(2, 6), 39: bits_of_ones(3, 7)}
    assert figures(channel(faults)) == (0, 0, 28)


def test_fault_on_first_judged_instant_counted():
    faults = {10: bits_of_ones(1, 5)}
    assert code_of(10) == 1
    assert figures(channel(faults)) == (1, 1, 28)


def test_fault_after_stop_ignored():
    faults = {21: bits_of_ones(7)}
    assert figures(channel(faults), stop=19.9e-9) == (0, 0, 10)
    assert figures(channel(faults)) == (1, 1, 28)


def test_swapped_outputs():
    table = dict(CLEAN)
    for slice_ in range(1, 8):
        table[f"qa{slice_}"], table[f"qb{slice_}"] = CLEAN[f"qb{slice_}"], CLEAN[f"qa{slice_}"]
    assert figures(table) == (6, 0, 28)


def test_swapped_clocks():
    table = dict(CLEAN)
    table["cka"], table["ckb"] = CLEAN["ckb"], CLEAN["cka"]
    assert figures(table) == (6, 0, 28)


def test_inverted_clock_uses_rising_edge():
    # An inverted clock rises 1 ns later, when the other bank is sampled
    table = dict(CLEAN)
    table["cka"] = VDD - CLEAN["cka"]
    assert figures(table)[0] == 6


@pytest.mark.parametrize("aperture", [0.0, 0.4e-9, -0.4e-9])
def test_aperture_within_the_flat(aperture):
    assert figures(CLEAN, aperture=aperture) == (0, 0, 28)


def test_late_aperture_samples_next_level():
    detail = judge(CLEAN, VRT, VRB, 0.7e-9, start=START)["detail"]
    for instant, expected in zip(detail, JUDGED):
        assert instant.sample == pytest.approx(level_of(code_of(expected + 1)), abs=1e-9)
        assert instant.measured == code_of(expected)
    assert figures(CLEAN, aperture=0.7e-9) == (6, 0, 28)


def test_early_aperture_samples_previous_level():
    detail = judge(CLEAN, VRT, VRB, -0.7e-9, start=START)["detail"]
    for instant, expected in zip(detail, JUDGED):
        assert instant.sample == pytest.approx(level_of(code_of(expected - 1)), abs=1e-9)
    assert figures(CLEAN, aperture=-0.7e-9) == (6, 0, 28)


def test_references_set_the_taps():
    # Half the span moves every code by up to its own value
    assert figures(CLEAN)[0] == 0
    assert judge(CLEAN, VRT, VRT - (VRT - VRB) / 2, APERTURE, start=START)["code_error_lsb"] > 0
    assert judge(CLEAN, VRT - LSB, VRB - LSB, APERTURE, start=START)["code_error_lsb"] == 1


def test_half_vdd_sets_the_bit_level():
    # Outputs swing to 0.3 V, a one on a 0.5 V supply and a zero on 2.4 V
    for supply, error in ((0.5, 0), (2.4, 7)):
        table = {name: values / VDD * (0.3 if name.startswith("q") else supply)
                 for name, values in CLEAN.items() if name not in ("time", "src")}
        table["time"] = CLEAN["time"]
        table["src"] = CLEAN["src"]
        assert figures(table) == (error, 0, 28)


# ============================================================================
# Bad input
# ============================================================================

def test_missing_column():
    table = dict(CLEAN)
    del table["qb7"]
    with pytest.raises(JudgeError, match="qb7"):
        figures(table)


def test_time_backwards():
    table = dict(CLEAN)
    table["time"] = CLEAN["time"].copy()
    table["time"][100], table["time"][101] = table["time"][101], table["time"][100]
    with pytest.raises(JudgeError, match="time"):
        figures(table)


def test_repeated_time():
    table = dict(CLEAN)
    table["time"] = CLEAN["time"].copy()
    table["time"][101] = table["time"][100]
    with pytest.raises(JudgeError, match="time"):
        figures(table)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_cell(value):
    table = dict(CLEAN)
    table["src"] = CLEAN["src"].copy()
    table["src"][50] = value
    with pytest.raises(JudgeError, match="src"):
        figures(table)


def test_non_numeric_column():
    table = dict(CLEAN)
    table["qa3"] = ["x"] * ROWS
    with pytest.raises(JudgeError, match="qa3"):
        figures(table)


def test_columns_of_unequal_length():
    table = dict(CLEAN)
    table["qa1"] = CLEAN["qa1"][:-1]
    with pytest.raises(JudgeError, match="length"):
        figures(table)


def test_empty_columns():
    with pytest.raises(JudgeError):
        figures({name: values[:0] for name, values in CLEAN.items()})


def test_no_clock_edge():
    table = dict(CLEAN)
    table["ckb"] = np.zeros(ROWS)
    with pytest.raises(JudgeError, match="ckb"):
        figures(table)


def test_no_instant_judged():
    with pytest.raises(JudgeError, match="no sampling instant"):
        figures(CLEAN, start=50e-9)


@pytest.mark.parametrize("vrt, vrb", [(0.64, 0.80), (0.7, 0.7), (np.nan, 0.64)])
def test_bad_references(vrt, vrb):
    with pytest.raises(JudgeError):
        judge(CLEAN, vrt, vrb, APERTURE, start=START)


# ============================================================================
# Reading tables
# ============================================================================

NAMES = ["time", "src", "cka", "ckb", "vdd"] + [f"q{phase}{slice_}" for phase in "ab"
                                                for slice_ in range(1, 8)]


@pytest.fixture(scope="module")
def table_file(tmp_path_factory):
    return write_table(tmp_path_factory.mktemp("judge") / "clean.txt", CLEAN, NAMES)


def test_read_table_round_trip(table_file):
    table = read_table(table_file)
    assert sorted(table) == sorted(NAMES)
    assert figures(table) == (0, 0, 28)


def test_read_table_any_order_and_bare_names(tmp_path):
    names = NAMES[::-1]
    path = tmp_path / "shuffled.txt"
    columns = np.column_stack([CLEAN[name] for name in names] + [np.zeros(ROWS)])
    np.savetxt(path, columns, fmt="%.9e", header=" ".join(names + ["v(spare)"]), comments="")
    table = read_table(path)
    assert "spare" in table
    assert figures(table) == (0, 0, 28)


@pytest.mark.parametrize("name, match", [
    ("table_garbled.txt", "non-numeric"),
    ("table_short_row.txt", "cells"),
    ("table_header_only.txt", "no rows"),
    ("table_empty.txt", "empty"),
    ("table_named_twice.txt", "twice"),
    ("no_such_table.txt", "cannot read"),
])
def test_read_table_failures(name, match):
    with pytest.raises(JudgeError, match=match):
        read_table(CASES / name)


@pytest.mark.parametrize("name, match", [
    ("table_missing_column.txt", "qb7"),
    ("table_time_backwards.txt", "time"),
])
def test_read_table_then_judge_failures(name, match):
    table = read_table(CASES / name)
    with pytest.raises(JudgeError, match=match):
        figures(table)


# ============================================================================
# Command line
# ============================================================================

def run(capsys, path, *extra):
    arguments = [str(path), "--vrt", "0.8", "--vrb", "0.64", "--aperture-ps", "50",
                 "--start-ns", "10"] + list(extra)
    status = main(arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_line_prints_three_figures(capsys, table_file):
    status, out, err = run(capsys, table_file)
    assert status == 0
    assert out == "code_error_lsb = 0\nbubbles = 0\ninstants = 28\n"


def test_command_line_aperture_in_picoseconds(capsys, table_file):
    status, out, err = run(capsys, table_file, "--aperture-ps", "700")
    assert status == 0
    assert out.splitlines()[0] == "code_error_lsb = 6"


def test_command_line_stop(capsys, table_file):
    status, out, err = run(capsys, table_file, "--stop-ns", "19.9")
    assert status == 0
    assert out.splitlines()[2] == "instants = 10"


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt",
                                  "table_header_only.txt", "table_empty.txt",
                                  "table_missing_column.txt", "table_time_backwards.txt",
                                  "no_such_table.txt"])
def test_command_line_failures(capsys, name):
    status, out, err = run(capsys, CASES / name)
    assert status == 1
    assert out == ""
    assert err.strip()


def test_command_line_no_clock_edge(capsys, tmp_path):
    table = dict(CLEAN)
    table["cka"] = np.zeros(ROWS)
    path = write_table(tmp_path / "dead_clock.txt", table, NAMES)
    status, out, err = run(capsys, path)
    assert (status, out) == (1, "")
    assert "cka" in err


def test_command_line_no_instant_judged(capsys, table_file):
    status, out, err = run(capsys, table_file, "--start-ns", "50")
    assert (status, out) == (1, "")
    assert "no sampling instant" in err


def test_command_line_missing_reference(capsys, table_file):
    with pytest.raises(SystemExit) as stop:
        main([str(table_file), "--vrb", "0.64", "--aperture-ps", "50"])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_module_runs_from_project_root(table_file):
    good = subprocess.run([sys.executable, "-m", "tekflash.judge", str(table_file),
                           "--vrt", "0.8", "--vrb", "0.64", "--aperture-ps", "50",
                           "--start-ns", "10"],
                          cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout == "code_error_lsb = 0\nbubbles = 0\ninstants = 28\n"

    bad = subprocess.run([sys.executable, "-m", "tekflash.judge",
                          "tests/cases/table_garbled.txt", "--vrt", "0.8", "--vrb", "0.64",
                          "--aperture-ps", "50"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "non-numeric" in bad.stderr


# ============================================================================
# Aperture error
# ============================================================================

APERTURES = {"aperture_tap1_ps": [-300.0], "aperture_tap4_ps": [-318.0],
             "aperture_tap7_ps": [-344.0]}


def write_apertures(path, table):
    names = list(table)
    lines = [" ".join(names), " ".join(str(table[name][0]) for name in names)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("aperture, error", [
    (-322.0, 22.0),    # tap 1 and tap 7 equally far
    (-330.0, 30.0),    # tap 1 the farthest
    (-310.0, 34.0),    # tap 7 the farthest
    (-318.0, 26.0),
    (318.0, 662.0),    # sign of the judge's aperture
])
def test_aperture_error_known_answers(aperture, error):
    assert aperture_error(APERTURES, aperture) == pytest.approx(error)


def test_aperture_error_tap_4_counts():
    table = dict(APERTURES, aperture_tap4_ps=[-400.0])
    assert aperture_error(table, -322.0) == pytest.approx(78.0)


@pytest.mark.parametrize("change, match", [
    ({"aperture_tap4_ps": None}, "aperture_tap4_ps"),
    ({"aperture_tap7_ps": [-344.0, -345.0]}, "not one"),
    ({"aperture_tap7_ps": []}, "not one"),
    ({"aperture_tap1_ps": [float("nan")]}, "finite"),
    ({"aperture_tap1_ps": ["x"]}, "numeric"),
    ({"aperture_tap2_ps": [-300.0]}, "unknown"),
])
def test_aperture_error_failures(change, match):
    table = dict(APERTURES)
    for name, values in change.items():
        if values is None:
            del table[name]
        else:
            table[name] = values
    with pytest.raises(JudgeError, match=match):
        aperture_error(table, -322.0)


def test_aperture_error_bad_judge():
    with pytest.raises(JudgeError, match="aperture"):
        aperture_error(APERTURES, float("inf"))


def test_command_line_aperture_error(capsys, tmp_path):
    path = write_apertures(tmp_path / "aperture.txt", APERTURES)
    status = main(["--apertures", str(path), "--aperture-ps", "-310"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (0, "aperture_error_ps = 34.00\n")


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_header_only.txt",
                                  "table_empty.txt", "no_such_table.txt"])
def test_command_line_aperture_failures(capsys, name):
    status = main(["--apertures", str(CASES / name), "--aperture-ps", "-310"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err.strip()


def test_command_line_aperture_two_rows(capsys, tmp_path):
    path = tmp_path / "aperture.txt"
    path.write_text("aperture_tap1_ps aperture_tap4_ps aperture_tap7_ps\n"
                    "-300 -318 -344\n-300 -318 -344\n")
    status = main(["--apertures", str(path), "--aperture-ps", "-310"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert "not one" in captured.err


@pytest.mark.parametrize("extra", [["--vrt", "0.8"], ["--start-ns", "5"], ["table.txt"]])
def test_command_line_aperture_refuses_channel_arguments(capsys, tmp_path, extra):
    path = write_apertures(tmp_path / "aperture.txt", APERTURES)
    with pytest.raises(SystemExit) as stop:
        main(["--apertures", str(path), "--aperture-ps", "-310"] + extra)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_command_line_missing_table(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--vrt", "0.8", "--vrb", "0.64", "--aperture-ps", "50"])
    assert stop.value.code == 1
    assert "table" in capsys.readouterr().err
