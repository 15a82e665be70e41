# ============================================================================
# testpath.py  decks and trip-point bisection on the test path
# ============================================================================

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

# ============================================================================
# Settings
# ============================================================================

PMT_LEVEL     = 0.80
VRT_LEVEL     = 0.800
VRB_LEVEL     = 0.640
REFERENCE_R   = 10          # ohm, each reference source
SOURCE_R      = 50          # ohm, tester and PMT sources
MUX_R         = 200         # ohm, a mux gate at the baseline, for decks without tf_inmux

PERIOD        = 2.0         # ns
CLOCK_EDGE    = 0.05        # ns
FIRST_EDGE    = 0.5         # ns, mid-rise of the first CKA edge
LEVEL_DELAY   = 0.3         # ns after the slice's own edge
LEVEL_EDGE    = 0.1         # ns
GRID          = 0.1         # ns, linearize step
DECIDE_READ   = 1.9         # ns after the own edge, where the sequencer would take Q
MAX_STEP      = "20p"
OPTIONS       = "method=gear reltol=1e-4"
LEAD_CLOCKS   = 4

REFERENCE_LIFT = 50e-3      # previous sample away from the tap for a trip trial
RAIL_MARGIN    = 0.1        # fraction of vdd a logic level may sit off its rail

SLICES = {
    "a": {"offset": 0.0,        "output": "qa"},
    "b": {"offset": PERIOD / 2, "output": "qb"},
}

FATAL = re.compile(r"error|abort|fail|cannot|unable|not found|too small|unknown subckt"
                   r"|no such|singular", re.IGNORECASE)


class BenchError(Exception):
    pass


class NoTrip(BenchError):
    """The slice does not follow its input across the bracket."""


# ============================================================================
# Run folder and tools
# ============================================================================

def environment(cells):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} {settings[name]} is not a file")
    netlist = Path(settings["SIGNOFF_NETLIST"]).read_text().lower()
    for cell in cells:
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist, re.MULTILINE):
            raise BenchError(f"SIGNOFF_NETLIST defines no {cell}")
    run_dir = Path(settings["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    settings["SIGNOFF_DIR"] = run_dir
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']!r} is not a number") from None
    return settings


def report_time(settings, began):
    """CPU time of every simulation run so far, and the wall time since began."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"corner {settings['SIGNOFF_CORNER']} cpu_s {usage.ru_utime + usage.ru_stime:.1f} "
          f"wall_s {time.monotonic() - began:.1f}", file=sys.stderr)


def includes(settings):
    return (f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"\n'
            f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"\n')


def run_spice(run_dir, name, text):
    deck = run_dir / f"{name}.cir"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    return output


def check_output(output, name, log):
    for line in output.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{name}: {line.strip()}, see {log}")


def printed(output, names, deck):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{deck}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[0]!r} unparsed") from None
    return values


def run_deck(run_dir, name, text, vectors, stop, halts=False):
    table = run_dir / f"testmode_{name}.dat"
    table.unlink(missing_ok=True)
    output = run_spice(run_dir, f"testmode_{name}", text.replace("@TABLE@", str(table)))
    check_output(output, f"testmode_{name}.cir", run_dir / f"testmode_{name}.log")
    if halts:
        stop = halted_at(output, f"testmode_{name}.cir")
    return read_table(table, vectors, stop)


def halted_at(output, name):
    found = re.findall(r"^testmode_end_s = (\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} end times printed, expected one")
    try:
        return float(found[0]) * 1e9
    except ValueError:
        raise BenchError(f"{name}: end time {found[0]!r} unparsed") from None


def read_table(path, vectors, stop):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    wanted = ["time"] + [f"v({vector})" for vector in vectors]
    if [name.lower() for name in header] != wanted:
        raise BenchError(f"{path.name}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path.name} line {number} unparsed: {line!r}") from None
        if len(values) != len(wanted):
            raise BenchError(f"{path.name} line {number} has {len(values)} fields")

        # linearize runs on to the planned stop after a halt, with rows
        # that hold no simulation, so the table ends at the last real time.
        if values[0] > stop * 1e-9 * (1 + 1e-9):
            break
        rows.append(values)
    if not rows or rows[-1][0] < (stop - GRID) * 1e-9:
        raise BenchError(f"{path.name} ends before {stop} ns")
    return Table(rows, vectors)


class Table:

    def __init__(self, rows, vectors):
        self.rows = rows
        self.column = {vector: index + 1 for index, vector in enumerate(vectors)}
        self.end = rows[-1][0] * 1e9

    def at(self, vector, when):
        index = round(when / GRID)
        if abs(index * GRID - when) > 1e-6:
            raise BenchError(f"read at {when} ns is off the {GRID} ns grid")
        if not 0 <= index < len(self.rows):
            raise BenchError(f"read at {when} ns lies outside the run")
        row = self.rows[index]
        if abs(row[0] * 1e9 - index * GRID) > 1e-3:
            raise BenchError(f"table row {index} sits at {row[0]} s")
        return row[self.column[vector]]

    def bit(self, vector, when):
        rail = self.at("vdd", when)
        level = self.at(vector, when) / rail
        if level > 1 - RAIL_MARGIN:
            return 1
        if level < RAIL_MARGIN:
            return 0
        raise BenchError(f"v({vector}) = {level * rail:.3f} V at {when} ns is no logic level")

    def bit_or_none(self, vector, when):
        try:
            return self.bit(vector, when)
        except BenchError as error:
            if "no logic level" not in str(error):
                raise
            return None


# ============================================================================
# Deck pieces
# ============================================================================

def edge(index, offset=0.0):
    return FIRST_EDGE + index * PERIOD + offset


def pwl(points):
    return " ".join(f"{when:.4f}n {level}" for when, level in points)


def clocks():
    delay = FIRST_EDGE - CLOCK_EDGE / 2
    high = PERIOD / 2 - CLOCK_EDGE
    return f"""
vcka   cka_source 0 pulse(0 {{vdd}} {delay}n {CLOCK_EDGE}n {CLOCK_EDGE}n {high}n {PERIOD}n)
rcka   cka_source cka 50
vckb   ckb_source 0 pulse({{vdd}} 0 {delay}n {CLOCK_EDGE}n {CLOCK_EDGE}n {high}n {PERIOD}n)
rckb   ckb_source ckb 50
"""


def test_path(settings, test_source, tap=4):
    """Tester pin, input mux, ladder and tf_core on one tap."""
    return f"""
{includes(settings)}
* supplies
vvdd   vdd 0 {{vdd}}
vvss   vss 0 0

* tester
vtest  test_source 0 pwl({test_source})
rtest  test_source test {SOURCE_R}
vpmt   pmt_source 0 {PMT_LEVEL}
rpmt   pmt_source pmt {SOURCE_R}
vrt    vrt_source 0 {VRT_LEVEL}
rrt    vrt_source vrt {REFERENCE_R}
vrb    vrb_source 0 {VRB_LEVEL}
rrb    vrb_source vrb {REFERENCE_R}
{clocks()}
* test path, tap {tap}
xmux   pmt test vdd vin vdd vss tf_inmux
xlad   vrt vrb vref1 vref2 vref3 vref4 vref5 vref6 vref7 vss tf_ladder
xcore  vin vref{tap} cka ckb qa qb vdd vss tf_core

* estimated wire loads
xwvin  vin vss cparasitic c=60f
xwtap  vref{tap} vss cparasitic c=20f
"""


def core_path(settings, test_source, tap_voltage, tap_resistance):
    """tf_core alone, its tap a Thevenin source and its input one mux gate."""
    return f"""
{includes(settings)}
* supplies
vvdd   vdd 0 {{vdd}}
vvss   vss 0 0

* tester through one mux gate
vtest  test_source 0 pwl({test_source})
rtest  test_source test {SOURCE_R}
rmux   test vin {MUX_R}
{clocks()}
* tap as the ladder drives it
vtap   tap_source 0 {tap_voltage:.7f}
rtap   tap_source tap {tap_resistance:.3f}
xctap  tap vss cap_cmim w=18.5u l=18.5u
xcore  vin tap cka ckb qa qb vdd vss tf_core

* estimated wire loads
xwvin  vin vss cparasitic c=60f
xwtap  tap vss cparasitic c=20f
"""


def control(vectors, stop, run=None, report=""):
    names = " ".join(f"v({vector})" for vector in vectors)
    run = run or f"tran {GRID}n {stop}n 0 {MAX_STEP}"

    # A decision within 0.1 mV of the trip point follows the integration
    # error at the default reltol. At 1e-4 the trip point stays within
    # 0.04 mV of a 0.5 ps reference run. XSPICE cuts trtol to 1 in the
    # decks that hold the sequencer, so xtrtol restores the default there
    # and every deck integrates alike.
    return f"""
.options {OPTIONS}

.control
set num_threads=1
set xtrtol=7
{run}
option numdgt=9
{report}linearize {names}
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ {names}
.endc
.end
"""


# ============================================================================
# Trip point by bisection
# ============================================================================

class Trip:
    """One bisection of a slice's trip point.

    direction "down" puts every trial after a sample REFERENCE_LIFT above
    the centre, so the slice's previous decision is 0. "up" puts it as far
    below, so the previous decision is 1.
    """

    def __init__(self, name, fixture, slice_name, centre, low, high, direction="down",
                 sections=(16,), resolution=0.02e-3, rounds=6):
        self.name = name
        self.fixture = fixture
        self.slice_name = slice_name
        self.centre = centre
        self.low = low
        self.high = high
        self.direction = direction
        self.sections = sections
        self.resolution = resolution
        self.rounds = rounds

    def sections_of(self, round_number):
        return self.sections[min(round_number, len(self.sections) - 1)]


def decide(settings, trip, round_number, trials):
    slice_ = SLICES[trip.slice_name]
    offset = slice_["offset"]
    output = slice_["output"]
    lift = REFERENCE_LIFT if trip.direction == "down" else -REFERENCE_LIFT
    reference = trip.centre + lift
    expected = 0 if trip.direction == "down" else 1

    # Each trial takes two own-phase samples: the reference level, then the
    # trial level.
    samples = [LEAD_CLOCKS + 2 * index for index in range(len(trials))]
    points = [(0.0, f"{reference:.7f}")]
    for sample, level in zip(samples, trials):
        change = edge(sample, offset) + LEVEL_DELAY
        points += [(change, f"{reference:.7f}"), (change + LEVEL_EDGE, f"{level:.7f}"),
                   (change + PERIOD, f"{level:.7f}"),
                   (change + PERIOD + LEVEL_EDGE, f"{reference:.7f}")]
    stop = edge(samples[-1] + 2, offset) + 2 * GRID

    vectors = ["vdd", output]
    text = (f"tf_core trip-point bisection, {trip.name}, run {round_number}\n"
            + trip.fixture(settings, pwl(points))
            + control(vectors, stop))
    table = run_deck(settings["SIGNOFF_DIR"], f"trip_{trip.name}_{round_number}",
                     text, vectors, stop)

    decisions = []
    for sample, level in zip(samples, trials):
        if table.bit(output, edge(sample, offset) + DECIDE_READ) != expected:
            raise NoTrip(f"{trip.name}: reference sample {lift * 1e3:+.0f} mV from "
                         f"the centre before {level:.6f} V answered {1 - expected}")
        # A trial within a few uV of the trip point can leave the latch
        # unresolved at the read. It is kept out of the bracket, which then
        # rests on the nearest clean decisions either side.
        decisions.append(table.bit_or_none(output, edge(sample + 1, offset) + DECIDE_READ))
    return decisions


def measure_trip(settings, trip):
    low, high = trip.low, trip.high
    count = trip.sections_of(0)
    trials = [high - index * (high - low) / count for index in range(count + 1)]
    for round_number in range(trip.rounds):
        decisions = decide(settings, trip, round_number, trials)
        ordered = sorted(zip(trials, decisions), reverse=True)
        pattern = "".join("x" if decision is None else str(decision) for _, decision in ordered)
        print(f"trip_{trip.name}_{round_number} {ordered[0][0]:.7f} V down: {pattern}",
              file=sys.stderr)
        if round_number == 0 and (pattern[0] != "0" or pattern[-1] != "1"):
            raise NoTrip(f"{trip.name}: no trip point between "
                         f"{low:.6f} V and {high:.6f} V")

        # A decision against its neighbours widens the bracket to span the
        # first 1 and the last 0.
        levels = [level for level, _ in ordered]
        first_one = pattern.find("1") if "1" in pattern else len(levels)
        last_zero = pattern.rfind("0")
        zeros_above = [index for index in range(first_one) if pattern[index] == "0"]
        ones_below = [index for index in range(last_zero + 1, len(levels)) if pattern[index] == "1"]
        if zeros_above:
            high = min(high, levels[zeros_above[-1]])
        if ones_below:
            low = max(low, levels[ones_below[0]])
        if high - low <= trip.resolution:
            return (high + low) / 2
        count = trip.sections_of(round_number + 1)
        trials = [high - index * (high - low) / count for index in range(1, count)]
    raise BenchError(f"{trip.name}: bracket still {(high - low) * 1e3:.4f} mV "
                     f"after {trip.rounds} runs")
