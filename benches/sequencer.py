#!/usr/bin/env python3
# ============================================================================
# sequencer.py  tf_seq in Icarus against the channel model
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tekflash import extract, model

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Bench settings
# ============================================================================

SEED          = 1
WINDOWS       = {0: 16, 1: 1023}    # clocks by WIN
STEP_CLOCKS   = 2                   # clocks a tester step holds beyond its window
START_CLOCKS  = 4                   # width of a tester START pulse
LOW_LEVEL     = 0.620               # V, below every tap, so every slice answers 1
HIGH_LEVEL    = 0.820               # V, above every tap
SELECTS       = [*range(7), *range(8, 15)]
UNUSED        = [7, 15]

# The window opens on the CKA edge two after the first that samples START
# high, and counts on each of the following edges the decision that phase A
# made two edges earlier, or that phase B made after the edge three earlier.
START_LAG     = 2
DECISION_LAG  = {"a": 2, "b": 3}

SOURCES       = ["benches/tf_seq_bench.sv", "rtl/tf_seq.sv"]
TOP           = "tf_seq_bench"


class BenchError(Exception):
    pass


def select_slice(select):
    if 0 <= select <= 6:
        return select + 1, "a"
    if 8 <= select <= 14:
        return select - 7, "b"
    return None


def select_code(tap, phase):
    return tap - 1 if phase == "a" else tap + 7


# ============================================================================
# Stimulus
# ============================================================================

class Timeline:
    """CKA periods with the tester's pins and every slice's decisions.

    The level of period n reaches phase B on the CKB edge of that period and
    phase A on the next CKA edge, so after a tester step each phase makes
    exactly one decision at the new level before its window opens.
    """

    def __init__(self, channel, generator):
        self.channel = channel
        self.generator = generator
        self.rstn = []
        self.start = []
        self.win = []
        self.sel = []
        self.level = []
        self.qa = []
        self.qb = []
        self.previous = {key: 0 for key in channel.slices}

    def __len__(self):
        return len(self.rstn)

    def period(self, level, sel, win, start=0, rstn=1):
        index = len(self)
        self.rstn.append(rstn)
        self.start.append(start)
        self.win.append(win)
        self.sel.append(sel)
        self.level.append(level)

        # decision draws
        draws = self.generator.standard_normal(2 * model.TAPS)
        levels = {"a": self.level[index - 1] if index else level, "b": level}
        words = {"a": 0, "b": 0}
        for offset, phase in enumerate(model.PHASES):
            for tap in range(1, model.TAPS + 1):
                slice_ = self.channel.slice(tap, phase)
                draw = draws[offset * model.TAPS + tap - 1]
                decision = slice_.decide(levels[phase], self.previous[(tap, phase)], draw)
                self.previous[(tap, phase)] = decision
                words[phase] |= decision << (tap - 1)
        self.qa.append(words["a"])
        self.qb.append(words["b"])

    def idle(self, periods, level, sel, win, start=0, rstn=1):
        for _ in range(periods):
            self.period(level, sel, win, start, rstn)

    def hold(self, periods=2):
        # The last count of a window is taken one period after the tester's
        # step ends, so SEL and WIN may change only after this.
        self.idle(periods, self.level[-1], self.sel[-1], self.win[-1])

    def decision(self, select, edge):
        # counted decision
        chosen = select_slice(select)
        if chosen is None:
            return 0
        tap, phase = chosen
        index = edge - DECISION_LAG[phase]
        if index < 0:
            raise BenchError(f"edge {edge} counts a decision before the first period")
        words = self.qa if phase == "a" else self.qb
        return words[index] >> (tap - 1) & 1

    def window_count(self, select, load, width):
        return sum(self.decision(select, edge) for edge in range(load + 1, load + width + 1))

    def step(self, level, sel, win, start_clocks=START_CLOCKS, clocks=None):
        """One tester window: START pulse, then the count the tester reads."""
        first = len(self)
        width = WINDOWS[win]
        clocks = width + STEP_CLOCKS if clocks is None else clocks
        for index in range(clocks):
            self.period(level, sel, win, start=int(index < start_clocks))
        load = first + 1 + START_LAG
        return self.window_count(sel, load, width)


# ============================================================================
# Expected outputs
# ============================================================================

def expected_outputs(timeline):
    """COUNT and DONE at the check point of every period, and every window.

    RSTN clears both at once and the START synchroniser with them. A START
    edge during a count restarts the window.
    """
    periods = len(timeline)
    samples = []
    count = done = None
    window = None
    outputs = []
    windows = []

    for edge in range(periods):
        in_reset = edge == 0 or timeline.rstn[edge - 1] == 0
        samples.append(0 if in_reset else timeline.start[edge - 1])

        if not in_reset:
            opened = (edge >= START_LAG + 1 and samples[edge - START_LAG] == 1
                      and samples[edge - START_LAG - 1] == 0)
            if opened:
                if window is not None:
                    window["end"] = "restarted"
                    windows.append(window)
                select = timeline.sel[edge - 1]
                width = WINDOWS[timeline.win[edge - 1]]
                window = {"load": edge, "width": width, "sel": select, "count": 0}
                count, done = 0, 0
                stable_controls(timeline, edge, width)
            elif window is not None:
                count += timeline.decision(window["sel"], edge)
                window["count"] = count
                if edge == window["load"] + window["width"]:
                    done = 1
                    window["end"] = "done"
                    window["read"] = edge
                    windows.append(window)
                    window = None

        # reset
        if timeline.rstn[edge] == 0:
            if window is not None:
                window["end"] = "reset"
                windows.append(window)
                window = None
            count, done = 0, 0
            samples = [0] * len(samples)

        if count is None:
            raise BenchError(f"period {edge} is checked before the first reset")
        outputs.append((count, done))

    if window is not None:
        raise BenchError(f"the window loaded on edge {window['load']} is still open at the end")
    return outputs, windows


def stable_controls(timeline, load, width):
    # SEL and WIN hold from the START period to the last count
    first = max(load - START_LAG - 1, 0)
    last = min(load + width, len(timeline))
    for name in ("sel", "win"):
        values = set(getattr(timeline, name)[first:last])
        if len(values) != 1:
            raise BenchError(f"{name.upper()} changes inside the window loaded on edge {load}")


# ============================================================================
# Scenarios
# ============================================================================

def tester_staircases(timeline):
    staircases = []
    for select in SELECTS:
        tap, phase = select_slice(select)
        asked = []
        timeline.hold()

        def measure(level, select=select, asked=asked):
            count = timeline.step(level, select, 0)
            asked.append((level, count))
            return count

        slice_ = timeline.channel.slice(tap, phase)
        tap_voltage = model.ideal_tap(tap, slice_.vrt, slice_.vrb)
        try:
            found = extract.find_threshold(measure, tap_voltage, WINDOWS[0])
        except extract.ExtractionError as error:
            raise BenchError(f"slice {slice_.name}: model staircase: {error}") from None
        staircases.append({"select": select, "slice": slice_, "tap_voltage": tap_voltage,
                           "steps": asked, "threshold": found})
    return staircases


def special_windows(timeline):
    short, long = WINDOWS[0], WINDOWS[1]

    # unused codes
    for select in UNUSED:
        timeline.hold()
        timeline.step(LOW_LEVEL, select, 0)
        timeline.step(HIGH_LEVEL, select, 0)

    # long windows
    middle = timeline.channel.slice(4, "b").trip(0)
    for level, select in ((LOW_LEVEL, select_code(1, "a")), (middle, select_code(4, "b")),
                          (LOW_LEVEL, 15)):
        timeline.hold()
        timeline.step(level, select, 1)

    # one-clock START pulse
    timeline.hold()
    timeline.step(LOW_LEVEL, select_code(3, "b"), 0, start_clocks=1)

    # reset in mid-window
    for win, into in ((0, short // 2), (1, long // 2)):
        select = select_code(6, "a")
        timeline.hold()
        timeline.idle(START_CLOCKS, LOW_LEVEL, select, win, start=1)
        timeline.idle(START_LAG + 1 + into - START_CLOCKS, LOW_LEVEL, select, win)
        timeline.idle(2, LOW_LEVEL, select, win, rstn=0)
        timeline.idle(8, LOW_LEVEL, select, win)
        timeline.step(LOW_LEVEL, select, win)

    # START again during a count restarts the window
    for win, into in ((0, 6), (1, 300)):
        select = select_code(2, "b")
        timeline.hold()
        timeline.idle(2, LOW_LEVEL, select, win, start=1)
        timeline.idle(START_LAG + 1 + into - 2, LOW_LEVEL, select, win)
        timeline.step(LOW_LEVEL, select, win, start_clocks=2)

    # START held over a whole window and past it
    for win in (0, 1):
        select = select_code(5, "a")
        width = WINDOWS[win]
        timeline.hold()
        timeline.step(LOW_LEVEL, select, win, start_clocks=width + 12, clocks=width + 16)
        timeline.step(LOW_LEVEL, select, win)

    # START held high across a reset, so the release looks like an edge
    select = select_code(1, "b")
    timeline.hold()
    timeline.idle(10, LOW_LEVEL, select, 0, start=1)
    timeline.idle(2, LOW_LEVEL, select, 0, start=1, rstn=0)
    timeline.idle(short + 12, LOW_LEVEL, select, 0, start=1)
    timeline.idle(4, LOW_LEVEL, select, 0)


def build(channel):
    timeline = Timeline(channel, np.random.default_rng(SEED))
    timeline.idle(4, HIGH_LEVEL, 0, 0, rstn=0)
    timeline.idle(4, HIGH_LEVEL, 0, 0)
    staircases = tester_staircases(timeline)
    special_windows(timeline)
    timeline.idle(4, HIGH_LEVEL, 0, 0)
    return timeline, staircases


def write_vectors(path, timeline, outputs, windows):
    reads = {window["read"] for window in windows if "read" in window}
    with open(path, "w") as handle:
        for index in range(len(timeline)):
            count, done = outputs[index]
            handle.write(f"{timeline.rstn[index]} {timeline.start[index]} {timeline.win[index]} "
                         f"{timeline.sel[index]} {timeline.qa[index]} {timeline.qb[index]} "
                         f"{count} {done} {int(index in reads)}\n")


# ============================================================================
# Icarus run
# ============================================================================

FIGURE  = re.compile(r"^(vectors|checks|failures|reset_checks|reset_unknowns) = (\d+)$")
FAILURE = re.compile(r"^failure (\d+) count ([01xz]{10}) expected (\d+) done ([01xz]) expected ([01])$")
READ    = re.compile(r"^read (\d+) count ([01xz]{10}) done ([01xz])$")
RESET   = re.compile(r"^reset (\w+) (\d+) count ([01xz]{10}) done ([01xz])$")
PROBE   = re.compile(r"^reset probe unknowns (\d+)$")


def run_icarus(run_dir, vectors):
    image = run_dir / "tf_seq_bench.vvp"
    image.unlink(missing_ok=True)
    for source in SOURCES:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image),
                       *[str(ROOT / source) for source in SOURCES]]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exit {result.returncode}: {result.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={vectors}"],
                            capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exit {result.returncode}: {result.stderr.strip()}"
                         f"{result.stdout.strip()[-400:]}")
    if result.stderr.strip():
        raise BenchError(f"vvp wrote to stderr: {result.stderr.strip()[:400]}")
    return result.stdout


def parse(output):
    figures = {}
    failures = []
    reads = {}
    resets = []
    probe = None
    for number, line in enumerate(output.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if match := FIGURE.match(line):
            if match[1] in figures:
                raise BenchError(f"vvp line {number}: {match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif match := FAILURE.match(line):
            failures.append(int(match[1]))
        elif match := READ.match(line):
            reads[int(match[1])] = bits_value(match[2])
        elif match := RESET.match(line):
            resets.append(unknown_bits(match[3] + match[4]))
        elif match := PROBE.match(line):
            probe = int(match[1])
        else:
            raise BenchError(f"vvp line {number} unparsed: {line!r}")

    missing = {"vectors", "checks", "failures", "reset_checks", "reset_unknowns"} - set(figures)
    if missing:
        raise BenchError(f"vvp printed no {', '.join(sorted(missing))}")
    if len(failures) != figures["failures"]:
        raise BenchError(f"{len(failures)} failure lines against failures = {figures['failures']}")
    if len(resets) != figures["reset_checks"] or sum(resets) != figures["reset_unknowns"]:
        raise BenchError("reset lines disagree with reset_checks or reset_unknowns")
    if probe is None:
        raise BenchError("vvp printed no reset probe")
    return figures, reads, probe


def bits_value(bits):
    return None if set(bits) - {"0", "1"} else int(bits, 2)


def unknown_bits(bits):
    return sum(bit in "xz" for bit in bits)


# ============================================================================
# Thresholds from the sequencer's counts
# ============================================================================

def replay(staircase, counts):
    # The tester's procedure fed with the counts that Icarus read, level by
    # level, must ask for the same levels as it did of the expectation.
    levels = iter(staircase["steps"])
    measured = iter(counts)

    def measure(level):
        planned, _ = next(levels)
        if abs(planned - level) > 1e-12:
            raise BenchError(f"asked for {level:.6f} V where the plan has {planned:.6f} V")
        return next(measured)

    return extract.find_threshold(measure, staircase["tap_voltage"], WINDOWS[0])


def staircase_reads(staircases, windows):
    # Each tester step is one window read in order, and the expectation must
    # count what the tester's plan was built on.
    done = [window for window in windows if "read" in window]
    first = 0
    for staircase in staircases:
        steps = staircase["steps"]
        taken = done[first:first + len(steps)]
        first += len(steps)
        if [window["count"] for window in taken] != [count for _, count in steps]:
            raise BenchError(f"slice {staircase['slice'].name}: expected counts differ "
                             f"from the tester's plan")
        staircase["reads"] = [window["read"] for window in taken]


def report_thresholds(staircases, reads):
    for staircase in staircases:
        slice_ = staircase["slice"]
        counts = [reads.get(line) for line in staircase["reads"]]
        try:
            if None in counts:
                raise BenchError("a read is missing or holds unknown bits")
            found = f"{replay(staircase, counts):.6f} V"
        except (BenchError, extract.ExtractionError, StopIteration) as error:
            found = f"none ({error or 'the counts ran out'})"
        print(f"slice {slice_.name}: threshold {found} from the sequencer, "
              f"{staircase['threshold']:.6f} V expected, trip {slice_.trip(0):.6f} V",
              file=sys.stderr)


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="tf_seq against the channel model in Icarus")
    parser.add_argument("parameters", help="parameter file of the channel model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/sequencer"),
                        help="run folder")
    args = parser.parse_args(argv)

    try:
        channel = model.Channel.load(args.parameters)
        run_dir = Path(args.dir).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)

        timeline, staircases = build(channel)
        outputs, windows = expected_outputs(timeline)
        staircase_reads(staircases, windows)
        vectors = run_dir / "sequencer_vectors.txt"
        write_vectors(vectors, timeline, outputs, windows)

        figures, reads, probe = parse(run_icarus(run_dir, vectors))
        if figures["vectors"] != len(timeline) or figures["checks"] != len(timeline):
            raise BenchError(f"vvp ran {figures['vectors']} vectors and {figures['checks']} "
                             f"checks of {len(timeline)}")
        if probe == 0:
            raise BenchError("the reset probe saw no unknown bit, so the reset test is void")
        report_thresholds(staircases, reads)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    ends = [window["end"] for window in windows]
    print(f"periods {len(timeline)}, windows {len(windows)}: {ends.count('done')} done, "
          f"{ends.count('restarted')} restarted, {ends.count('reset')} reset; "
          f"reset checks {figures['reset_checks']}", file=sys.stderr)
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
