#!/usr/bin/env python3
# ============================================================================
# testmode.py  test-mode thresholds against transistor trip points
# ============================================================================

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tekflash import extract  # noqa: E402

# ============================================================================
# Bench settings
# ============================================================================

TAP           = 0.72        # VREF4, volts
TAP_BIT       = 3
PMT_LEVEL     = 0.80
VRT_LEVEL     = 0.800
VRB_LEVEL     = 0.640

PERIOD        = 2.0         # ns
CLOCK_EDGE    = 0.05        # ns
FIRST_EDGE    = 0.5         # ns, mid-rise of the first CKA edge
LEVEL_DELAY   = 0.3         # ns after the slice's own edge
LEVEL_EDGE    = 0.1         # ns
START_DELAY   = 0.5         # ns after a CKA edge
LOGIC_EDGE    = 0.05        # ns
GRID          = 0.1         # ns, linearize step
DECIDE_READ   = 1.9         # ns after the own edge, where the sequencer would take Q
MAX_STEP      = "20p"
OPTIONS       = "method=gear reltol=1e-4"

WINDOW        = 16
HALF_BIT      = 3           # COUNT bit that first sets as the count reaches WINDOW / 2
STEP_CLOCKS   = WINDOW + 2
LEAD_CLOCKS   = 4
START_CLOCKS  = 4

REFERENCE_LIFT = 50e-3      # previous sample above the tap for a trip trial
BRACKET        = 25e-3
SECTIONS       = 16         # intervals per bisection run
RESOLUTION     = 0.02e-3
MAX_ROUNDS     = 6

RAIL_MARGIN    = 0.1        # fraction of vdd a logic level may sit off its rail

SLICES = {
    "a": {"sel": TAP_BIT,     "offset": 0.0,        "output": "qa"},
    "b": {"sel": 8 + TAP_BIT, "offset": PERIOD / 2, "output": "qb"},
}

FATAL = re.compile(r"error|abort|fail|cannot|unable|not found|too small|unknown subckt"
                   r"|no such|singular", re.IGNORECASE)


class BenchError(Exception):
    pass


# ============================================================================
# Run folder and tools
# ============================================================================

def environment():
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
    for cell in ("tf_inmux", "tf_ladder", "tf_core"):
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


def build_image(run_dir):
    # Each run builds its own image, so corners running side by side never
    # share one file and the image always matches the RTL.
    image_dir = run_dir / "testmode_cosim"
    command = ["make", "--no-print-directory", "-f", "benches/cosim.mk",
               f"COSIM_DIR={image_dir}", "cosim"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    image = image_dir / "tf_seq_cosim.vvp"
    if result.returncode != 0 or not image.is_file():
        raise BenchError("cosim image build failed:\n" + result.stdout + result.stderr)
    return image


def run_deck(run_dir, name, text, vectors, stop, halts=False):
    deck = run_dir / f"testmode_{name}.cir"
    table = run_dir / f"testmode_{name}.dat"
    log = run_dir / f"testmode_{name}.log"
    table.unlink(missing_ok=True)
    deck.write_text(text.replace("@TABLE@", str(table)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if FATAL.search(line):
            raise BenchError(f"{deck.name}: {line.strip()}, see {log}")
    if halts:
        stop = halted_at(result.stdout, deck.name)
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


def staircase(lead, levels, changes):
    points = [(0.0, f"{lead:.7f}")]
    for level, change in zip(levels, changes):
        points.append((change, points[-1][1]))
        points.append((change + LEVEL_EDGE, f"{level:.7f}"))
    return pwl(points)


def test_path(settings, test_source):
    delay = FIRST_EDGE - CLOCK_EDGE / 2
    high = PERIOD / 2 - CLOCK_EDGE
    return f"""
.include "{Path(settings['SIGNOFF_HEADER']).resolve()}"
.include "{Path(settings['SIGNOFF_NETLIST']).resolve()}"

* supplies
vvdd   vdd 0 {{vdd}}
vvss   vss 0 0

* tester
vtest  test_source 0 pwl({test_source})
rtest  test_source test 50
vpmt   pmt_source 0 {PMT_LEVEL}
rpmt   pmt_source pmt 50
vrt    vrt_source 0 {VRT_LEVEL}
rrt    vrt_source vrt 10
vrb    vrb_source 0 {VRB_LEVEL}
rrb    vrb_source vrb 10
vcka   cka_source 0 pulse(0 {{vdd}} {delay}n {CLOCK_EDGE}n {CLOCK_EDGE}n {high}n {PERIOD}n)
rcka   cka_source cka 50
vckb   ckb_source 0 pulse({{vdd}} 0 {delay}n {CLOCK_EDGE}n {CLOCK_EDGE}n {high}n {PERIOD}n)
rckb   ckb_source ckb 50

* test path, tap 4
xmux   pmt test vdd vin vdd vss tf_inmux
xlad   vrt vrb vref1 vref2 vref3 vref4 vref5 vref6 vref7 vss tf_ladder
xcore  vin vref4 cka ckb qa qb vdd vss tf_core

* estimated wire loads
xwvin  vin vss cparasitic c=60f
xwtap  vref4 vss cparasitic c=20f
"""


def control(vectors, stop, halt=None):
    names = " ".join(f"v({vector})" for vector in vectors)
    run = f"tran {GRID}n {stop}n 0 {MAX_STEP}"
    report = ""
    if halt is not None:
        run = crossing_run(stop, *halt)
        report = "print testmode_end_s\n"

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


def crossing_run(stop, rail, reads):
    step = reads[1] - reads[0]

    # The run halts once the count reaches half the window. That window is
    # the one whose read comes first after the halt, and the run resumes
    # to the read of the next level, or to the planned stop. At the first
    # halt ngspice prints the last error left from the operating point
    # (the iteration limit before gmin stepping), which does not concern
    # the transient.
    return f"""stop when v(count{HALF_BIT}) > {(1 - RAIL_MARGIN) * rail:.4f}
tran {GRID}n {stop}n 0 {MAX_STEP}
let halted = time[length(time) - 1]
if halted < {stop - GRID:.4f}e-9
  let crossing = ceil((halted - {reads[0]:.4f}e-9) / {step:.4f}e-9)
  let until = {reads[0] + 2 * GRID:.4f}e-9 + (crossing + 1) * {step:.4f}e-9
  delete all
  if until < {stop - GRID:.4f}e-9
    stop when time > $&until
  end
  resume
end
let testmode_end_s = time[length(time) - 1]"""


def sequencer(image, sel, rstn, start):
    qa = " ".join("qa" if bit == TAP_BIT else "0" for bit in reversed(range(7)))
    qb = " ".join("qb" if bit == TAP_BIT else "0" for bit in reversed(range(7)))
    sel_sources = "\n".join(f"vsel{bit}  sel{bit} 0 {'{vdd}' if sel >> bit & 1 else 0}"
                            for bit in reversed(range(4)))
    inputs = f"cka ckb rstn start win sel3 sel2 sel1 sel0 {qa} {qb}"
    pins = (["cka", "ckb", "rstn", "start", "win", "sel3", "sel2", "sel1", "sel0"]
            + [f"qa{bit}" for bit in reversed(range(7))]
            + [f"qb{bit}" for bit in reversed(range(7))])
    digital = " ".join(f"d_{pin}" for pin in pins)
    outputs = "d_done " + " ".join(f"d_count{bit}" for bit in reversed(range(10)))
    analog = "done " + " ".join(f"count{bit}" for bit in reversed(range(10)))
    return f"""
* sequencer pins from the tester
vrstn  rstn 0 pwl({rstn})
vstart start 0 pwl({start})
vwin   win 0 0
{sel_sources}

* sequencer, logic delays of a few ps
abridge [{inputs}]
+ [{digital}] to_logic
aseq   [{digital}]
+ [{outputs}] sequencer
adac   [{outputs}]
+ [{analog}] to_analog
.model to_logic  adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=2p fall_delay=2p
.model sequencer d_cosim simulation="ivlng" sim_args=["{image}"] delay=5p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=5p t_fall=5p
"""


# ============================================================================
# Staircase through the sequencer
# ============================================================================

def count_levels(settings, image, slice_name, stage, levels, lead=None, halts=False):
    slice_ = SLICES[slice_name]
    steps = range(len(levels))
    first = [LEAD_CLOCKS + step * STEP_CLOCKS for step in steps]

    # With START rising just after CKA edge j, the window counts phase A
    # decisions from edge j + 2 and phase B decisions from the CKB edge after
    # edge j + 1. Phase B therefore changes level half a period earlier than
    # phase A, so both drop exactly one decision after each change. The count
    # is read 1.5 ns after DONE rises, before the next START clears it.
    changes = [edge(index, -slice_["offset"]) + LEVEL_DELAY for index in first]
    starts = [edge(index) + START_DELAY for index in first]
    reads = [edge(index + WINDOW + 3) + 1.5 for index in first]
    checks = [edge(index + WINDOW // 2 + 1) + 1.5 for index in first]
    stop = reads[-1] + 2 * GRID

    rstn = pwl([(0.0, 0), (1.0, 0), (1.0 + LOGIC_EDGE, "{vdd}")])
    start_points = [(0.0, 0)]
    for when in starts:
        fall = when + START_CLOCKS * PERIOD
        start_points += [(when, 0), (when + LOGIC_EDGE, "{vdd}"),
                         (fall, "{vdd}"), (fall + LOGIC_EDGE, 0)]

    halt = (settings["vdd"], reads) if halts else None
    lead = levels[0] if lead is None else lead
    vectors = ["vdd", "done"] + [f"count{bit}" for bit in range(10)]
    text = (f"tf_seq test-mode staircase, slice {slice_name}, {stage}\n"
            + test_path(settings, staircase(lead, levels, changes))
            + sequencer(image, slice_["sel"], rstn, pwl(start_points))
            + control(vectors, stop, halt))
    table = run_deck(settings["SIGNOFF_DIR"], f"{stage}_{slice_name}", text, vectors,
                     stop, halts)

    # levels read before a halt
    measured = [read for read in reads if read + 2 * GRID <= table.end + GRID / 2]
    if not measured:
        raise BenchError(f"slice {slice_name} {stage}: run ended at {table.end:.1f} ns, "
                         f"before the first read")

    counts = []
    for level, check, read in zip(levels, checks, measured):
        if table.bit("done", check) != 0:
            raise BenchError(f"slice {slice_name} {stage}: DONE high inside the "
                             f"window at {level:.6f} V")
        if table.bit("done", read) != 1:
            raise BenchError(f"slice {slice_name} {stage}: DONE low at the read "
                             f"of {level:.6f} V")
        count = sum(table.bit(f"count{bit}", read) << bit for bit in range(10))
        if count > WINDOW:
            raise BenchError(f"slice {slice_name} {stage}: count {count} over {WINDOW}")
        counts.append(count)
    return counts


def measure_threshold(settings, image, slice_name):
    coarse = extract.coarse_levels(TAP)
    coarse_counts = count_levels(settings, image, slice_name, "coarse", coarse, halts=True)
    report_counts(slice_name, "coarse", coarse, coarse_counts)

    # The fine run starts on the last coarse level, below the crossing, and
    # spends one window above it before the fine staircase.
    return_level, fine = extract.fine_plan(coarse, coarse_counts, WINDOW)
    levels = [return_level] + fine
    counts = count_levels(settings, image, slice_name, "fine", levels,
                          lead=coarse[len(coarse_counts) - 1])
    report_counts(slice_name, "fine", levels, counts)

    return extract.fine_threshold(return_level, counts[0], fine, counts[1:], WINDOW)


def report_counts(slice_name, stage, levels, counts):
    pairs = " ".join(f"{level:.5f}:{count}" for level, count in zip(levels, counts))
    print(f"counts_{stage}_{slice_name} {pairs}", file=sys.stderr)


# ============================================================================
# Trip point by bisection
# ============================================================================

def decide(settings, slice_name, round_number, trials):
    slice_ = SLICES[slice_name]
    offset = slice_["offset"]
    output = slice_["output"]
    reference = TAP + REFERENCE_LIFT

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
    text = (f"tf_core trip-point bisection, slice {slice_name}, run {round_number}\n"
            + test_path(settings, pwl(points))
            + control(vectors, stop))
    table = run_deck(settings["SIGNOFF_DIR"], f"trip_{slice_name}_{round_number}",
                     text, vectors, stop)

    decisions = []
    for sample, level in zip(samples, trials):
        if table.bit(output, edge(sample, offset) + DECIDE_READ) != 0:
            raise BenchError(f"slice {slice_name}: reference sample above "
                             f"{level:.6f} V answered 1")
        # A trial within a few uV of the trip point can leave the latch
        # unresolved at the read. It is kept out of the bracket, which then
        # rests on the nearest clean decisions either side.
        decisions.append(table.bit_or_none(output, edge(sample + 1, offset) + DECIDE_READ))
    return decisions


def measure_trip(settings, slice_name):
    low, high = TAP - BRACKET, TAP + BRACKET
    trials = [high - index * (high - low) / SECTIONS for index in range(SECTIONS + 1)]
    for round_number in range(MAX_ROUNDS):
        decisions = decide(settings, slice_name, round_number, trials)
        ordered = sorted(zip(trials, decisions), reverse=True)
        pattern = "".join("x" if decision is None else str(decision) for _, decision in ordered)
        print(f"trip_{slice_name}_{round_number} {ordered[0][0]:.7f} V down: {pattern}",
              file=sys.stderr)
        if round_number == 0 and (pattern[0] != "0" or pattern[-1] != "1"):
            raise BenchError(f"slice {slice_name}: no trip point between "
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
        if high - low <= RESOLUTION:
            return (high + low) / 2
        trials = [high - index * (high - low) / SECTIONS for index in range(1, SECTIONS)]
    raise BenchError(f"slice {slice_name}: bracket still {(high - low) * 1e3:.4f} mV "
                     f"after {MAX_ROUNDS} runs")


# ============================================================================
# Main
# ============================================================================

def worst_error_mv(thresholds, trips):
    if not thresholds or set(thresholds) != set(trips):
        raise BenchError(f"thresholds of {sorted(thresholds)} against trips of {sorted(trips)}")
    return max(abs(thresholds[name] - trips[name]) for name in thresholds) * 1e3


def main():
    began = time.monotonic()
    try:
        settings = environment()
        image = build_image(settings["SIGNOFF_DIR"])
        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            thresholds = {name: pool.submit(measure_threshold, settings, image, name)
                          for name in SLICES}
            trips = {name: pool.submit(measure_trip, settings, name) for name in SLICES}
            thresholds = {name: job.result() for name, job in thresholds.items()}
            trips = {name: job.result() for name, job in trips.items()}
    except (BenchError, extract.ExtractionError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    error_mv = worst_error_mv(thresholds, trips)
    for name in SLICES:
        print(f"threshold_{name}_v = {thresholds[name]:.7f}")
        print(f"trip_{name}_v = {trips[name]:.7f}")
    print(f"error_mv = {error_mv:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"corner {settings['SIGNOFF_CORNER']} cpu_s {usage.ru_utime + usage.ru_stime:.1f} "
          f"wall_s {time.monotonic() - began:.1f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
