#!/usr/bin/env python3
# ============================================================================
# testmode.py  test-mode thresholds against transistor trip points
# ============================================================================

import argparse
import subprocess
import sys
import time
from pathlib import Path

from tekflash import extract, model
from tekflash.testpath import (GRID, LEAD_CLOCKS, LEVEL_DELAY, LEVEL_EDGE, MAX_STEP, PERIOD,
                               RAIL_MARGIN, SLICES, BenchError, Trip, control, edge,
                               environment, measure_trip, pwl, report_time, run_deck, test_path)

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Bench settings
# ============================================================================

LOGIC_EDGE    = 0.05        # ns
START_DELAY   = 0.5         # ns after a CKA edge

WINDOW        = 16
HALF_BIT      = 3           # COUNT bit that first sets as the count reaches WINDOW / 2
STEP_CLOCKS   = WINDOW + 2
START_CLOCKS  = 4

BRACKET        = 8e-3
RESOLUTION     = 0.02e-3

# The benches run without mismatch, so every trip point lies within 1.5 mV
# of its tap. The coarse staircase starts 4 mV above the tap, where a device
# on the tester starts 25 mV above it to cover a 3-sigma offset. A trip point
# above the first level fails the bench, as no crossing is found.
COARSE_SPAN    = 4e-3

SELECT_BASE   = {"a": 0, "b": 8}   # SEL of tap 1, one code a tap above it

# Each corner judges its own tap, both phases, so the three corners cover
# taps 1, 4 and 7 at the run time of one tap a corner.
CORNER_TAPS   = {"ss_cold": 1, "tt": 4, "ff_hot": 7}


# ============================================================================
# Run folder and tools
# ============================================================================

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


# ============================================================================
# Deck pieces
# ============================================================================

def staircase(lead, levels, changes):
    points = [(0.0, f"{lead:.7f}")]
    for level, change in zip(levels, changes):
        points.append((change, points[-1][1]))
        points.append((change + LEVEL_EDGE, f"{level:.7f}"))
    return f"vtest  test_source 0 pwl({pwl(points)})"


def halt_control(stop, halt):
    if halt is None:
        return None, ""
    return crossing_run(stop, *halt), "print testmode_end_s\n"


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


def sequencer(image, sel, tap, rstn, start):
    qa = " ".join("qa" if bit == tap - 1 else "0" for bit in reversed(range(7)))
    qb = " ".join("qb" if bit == tap - 1 else "0" for bit in reversed(range(7)))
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

def count_levels(settings, image, tap, phase, stage, levels, lead=None, halts=False):
    slice_ = SLICES[phase]
    slice_name = f"{phase}{tap}"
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
            + test_path(settings, staircase(lead, levels, changes), tap)
            + sequencer(image, SELECT_BASE[phase] + tap - 1, tap, rstn, pwl(start_points))
            + control(vectors, stop, *halt_control(stop, halt)))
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


def measure_threshold(settings, image, tap, phase):
    slice_name = f"{phase}{tap}"
    coarse = extract.coarse_levels(model.ideal_tap(tap), half_span=COARSE_SPAN)
    coarse_counts = count_levels(settings, image, tap, phase, "coarse", coarse, halts=True)
    report_counts(slice_name, "coarse", coarse, coarse_counts)

    # The fine run starts on the last coarse level, below the crossing, and
    # spends one window above it before the fine staircase. The threshold
    # rests on the first crossing from the top, so the run halts one level
    # after it, as the coarse run does.
    return_level, fine = extract.fine_plan(coarse, coarse_counts, WINDOW)
    levels = [return_level] + fine
    counts = count_levels(settings, image, tap, phase, "fine", levels,
                          lead=coarse[len(coarse_counts) - 1], halts=True)
    report_counts(slice_name, "fine", levels, counts)

    return extract.fine_threshold(return_level, counts[0], fine[:len(counts) - 1],
                                  counts[1:], WINDOW)


def report_counts(slice_name, stage, levels, counts):
    pairs = " ".join(f"{level:.5f}:{count}" for level, count in zip(levels, counts))
    print(f"counts_{stage}_{slice_name} {pairs}", file=sys.stderr)


# ============================================================================
# Trip point by bisection
# ============================================================================

def slice_trip(settings, tap, phase):
    centre = model.ideal_tap(tap)

    def fixture(settings, source):
        return test_path(settings, source, tap)

    trip = Trip(f"{phase}{tap}", fixture, phase, centre, centre - BRACKET, centre + BRACKET,
                resolution=RESOLUTION)
    return measure_trip(settings, trip)


# ============================================================================
# Main
# ============================================================================

def corner_taps(corner):
    if corner not in CORNER_TAPS:
        raise BenchError(f"corner {corner} has no judged tap, give --taps")
    return [CORNER_TAPS[corner]]


def worst_error_mv(thresholds, trips):
    if not thresholds or set(thresholds) != set(trips):
        raise BenchError(f"thresholds of {sorted(thresholds)} against trips of {sorted(trips)}")
    return max(abs(thresholds[name] - trips[name]) for name in thresholds) * 1e3


def arguments(argv):
    parser = argparse.ArgumentParser(prog="testmode")
    parser.add_argument("--taps", help="taps to sweep, as 1,4,7; the corner's judged tap if left out")
    parser.add_argument("--model", help="model parameters of the same corner, printed beside")
    args = parser.parse_args(argv)
    if args.taps is None:
        return args
    try:
        args.taps = sorted({int(tap) for tap in args.taps.split(",")})
    except ValueError:
        parser.error(f"taps {args.taps!r} are not integers")
    if not all(1 <= tap <= model.TAPS for tap in args.taps):
        parser.error(f"taps {args.taps} lie outside 1 to {model.TAPS}")
    return args


def main(argv=None):
    args = arguments(argv)
    began = time.monotonic()
    try:
        channel = model.Channel.load(args.model) if args.model else None
        settings = environment(("tf_inmux", "tf_ladder", "tf_core"))
        taps = args.taps or corner_taps(settings["SIGNOFF_CORNER"])
        keys = [(tap, phase) for tap in taps for phase in SLICES]
        image = build_image(settings["SIGNOFF_DIR"])
        thresholds = {key: measure_threshold(settings, image, *key) for key in keys}
        trips = {key: slice_trip(settings, *key) for key in keys}
    except (BenchError, extract.ExtractionError, model.ModelError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1

    error_mv = worst_error_mv(thresholds, trips)
    for tap, phase in keys:
        print(f"threshold_{phase}{tap}_v = {thresholds[(tap, phase)]:.7f}")
        print(f"trip_{phase}{tap}_v = {trips[(tap, phase)]:.7f}")
    print(f"error_mv = {error_mv:.4f}")

    if channel is not None:
        print(f"{'slice':<6} {'test mode V':>12} {'trip V':>10} {'model V':>10} "
              f"{'test-trip mV':>13} {'model-trip mV':>14}", file=sys.stderr)
        for tap, phase in keys:
            predicted = model.test_threshold(channel.slice(tap, phase))
            read, trip = thresholds[(tap, phase)], trips[(tap, phase)]
            print(f"{phase}{tap:<5} {read:>12.6f} {trip:>10.6f} {predicted:>10.6f} "
                  f"{(read - trip) * 1e3:>13.3f} {(predicted - trip) * 1e3:>14.3f}",
                  file=sys.stderr)

    report_time(settings, began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
