# ============================================================================
# testpath.py  decks and trip-point bisection on the test path
# ============================================================================

import math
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
REFERENCE_R   = 1           # ohm, each reference source, route included
SOURCE_R      = 50          # ohm, tester and PMT sources
MUX_R         = 200         # ohm, a mux gate at the baseline, for the forced bus

PERIOD        = 2.0         # ns
CLOCK_EDGE    = 0.05        # ns
FIRST_EDGE    = 0.5         # ns, mid-rise of the first CKA edge
LEVEL_DELAY   = 0.3         # ns after the slice's own edge
HELD_DELAY    = 0.9         # ns after the own edge, once the partner has sampled
LEVEL_EDGE    = 0.1         # ns
GRID          = 0.1         # ns, linearize step
DECIDE_READ   = 1.9         # ns after the own edge, where the sequencer would take Q
MAX_STEP      = "20p"
# reltol 1e-3 moves the model's agreement at tt from 0.217 to 0.224 mV and
# each bisected test-path trip by at most 0.05 mV against the sign-off's 1e-4,
# in half the time; a test-mode threshold moves by one 0.25 mV step where
# its trip lies within 0.01 mV of a level.
OPTIONS       = "method=gear reltol=1e-3"
LEAD_CLOCKS   = 4
TRIP_LEAD     = 1           # clocks before a bisection's first reference sample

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


# ngspice falls back from gmin stepping to source stepping for the operating
# point. A gmin failure is passed over only when source stepping completes
# after it.
GMIN_FAILED   = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\s*$")
SOURCE_DONE   = "Note: Source stepping completed"


def check_output(output, name, log):
    lines = output.splitlines()
    for number, line in enumerate(lines):
        if GMIN_FAILED.match(line) and any(later.strip() == SOURCE_DONE
                                           for later in lines[number + 1:number + 5]):
            continue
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


def test_path(settings, test_source, tap=4, forced=False):
    """Tester pin, input mux, ladder and tf_core on one tap.

    Forced, the mux drives a node of its own and the tester drives the bus
    through one mux gate's resistance. The instances stay in the same order,
    so every device draws the same mismatch as on the plain path.
    """
    mux_output = "mux_out" if forced else "vin"
    bus = f"\n* bus forced from the tester\nrmux   test vin {MUX_R}\n" if forced else ""
    return f"""
{includes(settings)}
* supplies
vvdd   vdd 0 {{vdd}}
vvss   vss 0 0

* tester
{test_source}
rtest  test_source test {SOURCE_R}
vpmt   pmt_source 0 {PMT_LEVEL}
rpmt   pmt_source pmt {SOURCE_R}
vrt    vrt_source 0 {VRT_LEVEL}
rrt    vrt_source vrt {REFERENCE_R}
vrb    vrb_source 0 {VRB_LEVEL}
rrb    vrb_source vrb {REFERENCE_R}
{clocks()}
* test path, tap {tap}
xmux   pmt test vdd {mux_output} vdd vss tf_inmux
xlad   vrt vrb vref1 vref2 vref3 vref4 vref5 vref6 vref7 vss tf_ladder
xcore  vin vref{tap} cka ckb qa qb vdd vss tf_core

* estimated wire loads
xwvin  vin vss cparasitic c=60f
xwtap  vref{tap} vss cparasitic c=20f
{bus}"""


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
    """One bisection of a slice's trip point, run in one transient.

    Every step is a reference sample REFERENCE_LIFT from the centre, then a
    trial sample that halves the bracket. Direction "down" puts the
    reference above the centre, so the previous decision is 0; "up" puts it
    below, so it is 1. A bracket that ends at one of its first ends with
    every answer alike holds no trip point.

    The trial level follows the slice's own edge by level_delay. At
    LEVEL_DELAY the partner slice samples the trial level too, and at
    HELD_DELAY it samples the reference, as in the hysteresis row.
    """

    def __init__(self, name, fixture, slice_name, centre, low, high, direction="down",
                 resolution=0.02e-3, level_delay=LEVEL_DELAY):
        if not low < high:
            raise BenchError(f"{name}: bracket {low} to {high} V is empty")
        self.name = name
        self.fixture = fixture
        self.slice_name = slice_name
        self.centre = centre
        self.low = low
        self.high = high
        self.direction = direction
        self.resolution = resolution
        self.level_delay = level_delay

    @property
    def steps(self):
        return max(1, math.ceil(math.log2((self.high - self.low) / self.resolution)))

    @property
    def lift(self):
        return REFERENCE_LIFT if self.direction == "down" else -REFERENCE_LIFT

    @property
    def expected(self):
        return 0 if self.direction == "down" else 1


def trip_reads(trip):
    """Times of the reference and trial reads of the first step, and the stop."""
    offset = SLICES[trip.slice_name]["offset"]
    reference = edge(TRIP_LEAD, offset) + DECIDE_READ
    stop = reference + (2 * trip.steps - 1) * PERIOD + 2 * GRID
    return reference, stop


def trip_source(trip):
    # The trial level is held as its distance from the centre, because the
    # control language passes numbers on with six digits.
    offset = SLICES[trip.slice_name]["offset"]
    points = [(0.0, 0)]
    for step in range(trip.steps):
        change = edge(TRIP_LEAD + 2 * step, offset) + trip.level_delay
        points += [(change, 0), (change + LEVEL_EDGE, 1),
                   (change + PERIOD, 1), (change + PERIOD + LEVEL_EDGE, 0)]
    base = trip.centre + trip.lift
    first = (trip.low + trip.high) / 2 - trip.centre
    return (f"vwindow trial_window 0 pwl({pwl(points)})\n"
            f"vtrial  trial_offset 0 {first:.9f}\n"
            f"btest   test_source 0 v = {base:.7f} + v(trial_window) * "
            f"(v(trial_offset) - ({trip.lift:.4f}))")


def trip_control(trip):
    output = SLICES[trip.slice_name]["output"]
    first_read, stop = trip_reads(trip)
    against = "reference > rail / 2" if trip.expected == 0 else "reference < rail / 2"
    return f"""
.options {OPTIONS}

.control
set num_threads=1
save v(vdd) v({output})
let low = {trip.low - trip.centre:.9f}
let high = {trip.high - trip.centre:.9f}
let level = (low + high) / 2
let quit = 0
let step = 0
while step < {trip.steps}
  let read_at = {first_read:.4f}e-9 + step * {2 * PERIOD:.4f}e-9
  delete all
  stop when time > $&read_at
  if step = 0
    tran {GRID}n {stop:.4f}n 0 {MAX_STEP}
  else
    resume
  end
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let reference = v({output})[last]
  let read_at = read_at + {PERIOD:.4f}e-9
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  let trial = v({output})[last]
  let answer = 0
  if trial > rail / 2
    let answer = 1
  end
  echo trip_step $&step $&rail $&reference $&trial $&answer
  if {against}
    let quit = 1
  end
  if answer = 1
    let low = level
  else
    let high = level
  end
  let level = (low + high) / 2
  alter vtrial dc = $&level
  let step = step + 1
  if quit = 1
    let step = {trip.steps}
  end
end
echo trip_end
.endc
.end
"""


STEP_LINE = re.compile(r"^trip_step (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def trip_steps_read(output, name):
    """Steps printed by a bisection run: rail, reference and trial level, answer."""
    if len(re.findall(r"^trip_end\s*$", output, re.MULTILINE)) != 1:
        raise BenchError(f"{name}: the bisection did not finish")
    steps = []
    for number, match in enumerate(STEP_LINE.finditer(output)):
        try:
            index = int(float(match.group(1)))
            rail, reference, trial, answer = (float(field) for field in match.groups()[1:])
        except ValueError:
            raise BenchError(f"{name}: step line {match.group(0)!r} unparsed") from None
        if index != number or answer not in (0, 1):
            raise BenchError(f"{name}: step line {match.group(0)!r} out of order")
        steps.append((rail, reference, trial, int(answer)))
    if not steps:
        raise BenchError(f"{name}: no bisection step printed")
    return steps


def logic_level(level, rail, what):
    if level > (1 - RAIL_MARGIN) * rail:
        return 1
    if level < RAIL_MARGIN * rail:
        return 0
    raise BenchError(f"{what}: {level:.3f} V is no logic level")


def replay(trip, steps):
    """Trip point from the answers of one bisection run."""
    low, high = trip.low, trip.high
    for number, (rail, reference, trial, answer) in enumerate(steps):
        level = (low + high) / 2
        if logic_level(reference, rail, f"{trip.name} reference {number}") != trip.expected:
            raise NoTrip(f"{trip.name}: reference sample {trip.lift * 1e3:+.0f} mV from "
                         f"the centre before {level:.6f} V answered {1 - trip.expected}")

        # A trial within a few uV of the trip point can leave the latch
        # unresolved at the read; its answer is taken at half the rail.
        if answer != (1 if trial > rail / 2 else 0):
            raise BenchError(f"{trip.name}: answer {answer} of step {number} against "
                             f"its level {trial:.4f} V")
        if answer:
            low = level
        else:
            high = level
    if len(steps) != trip.steps:
        raise BenchError(f"{trip.name}: {len(steps)} bisection steps printed, "
                         f"expected {trip.steps}")
    pattern = "".join(str(step[3]) for step in steps)
    print(f"trip_{trip.name} {low:.7f} to {high:.7f} V {pattern}", file=sys.stderr)
    if pattern in ("0" * len(steps), "1" * len(steps)):
        raise NoTrip(f"{trip.name}: no trip point between "
                     f"{trip.low:.6f} V and {trip.high:.6f} V")
    return (low + high) / 2


def measure_trip(settings, trip):
    name = f"trip_{trip.name}"
    text = (f"tf_core trip-point bisection, {trip.name}\n"
            + trip.fixture(settings, trip_source(trip))
            + trip_control(trip))
    output = run_spice(settings["SIGNOFF_DIR"], name, text)
    check_output(output, f"{name}.cir", settings["SIGNOFF_DIR"] / f"{name}.log")
    return replay(trip, trip_steps_read(output, f"{name}.cir"))
