# ============================================================================
# judge.py  channel bench code judge and aperture error
# ============================================================================

import argparse
import collections
import math
import sys

import numpy as np

SLICES  = 7
PHASES  = ("a", "b")
TAPS    = (1, 4, 7)      # measured by the aperture bench
COLUMNS = (("time", "src", "cka", "ckb", "vdd")
           + tuple(f"q{phase}{slice_}" for phase in PHASES
                   for slice_ in range(1, SLICES + 1)))

Instant = collections.namedtuple("Instant", "phase time sample ideal measured")


class JudgeError(Exception):
    pass


# ============================================================================
# Table
# ============================================================================

def _bare_name(name):
    name = str(name).strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1].strip()
    return name


def read_table(path):
    header = None
    rows = []
    try:
        with open(path, encoding="utf-8") as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue

                if header is None:
                    header = [_bare_name(field) for field in fields]
                    repeated = sorted({name for name in header if header.count(name) > 1})
                    if repeated:
                        raise JudgeError(f"{path}:{number}: column {', '.join(repeated)} named twice")
                    continue

                if len(fields) != len(header):
                    raise JudgeError(
                        f"{path}:{number}: {len(fields)} cells under {len(header)} names")
                try:
                    row = [float(field) for field in fields]
                except ValueError:
                    raise JudgeError(f"{path}:{number}: non-numeric cell in {line.strip()[:80]!r}") from None
                if not all(math.isfinite(value) for value in row):
                    raise JudgeError(f"{path}:{number}: cell that is not a finite number")
                rows.append(row)
    except (OSError, UnicodeDecodeError) as error:
        raise JudgeError(f"cannot read {path}: {error}") from None

    if header is None:
        raise JudgeError(f"{path}: empty table")
    if not rows:
        raise JudgeError(f"{path}: header but no rows")

    data = np.array(rows)
    return {name: data[:, index].copy() for index, name in enumerate(header)}


def _columns(table):
    if not hasattr(table, "items"):
        raise JudgeError("table must map column names to values")
    columns = {}
    for name, values in table.items():
        bare = _bare_name(name)
        if bare in columns:
            raise JudgeError(f"column {bare} given twice")
        columns[bare] = values

    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise JudgeError(f"table lacks column(s) {', '.join(missing)}")

    checked = {}
    for name in COLUMNS:
        try:
            values = np.asarray(columns[name], dtype=float)
        except (TypeError, ValueError):
            raise JudgeError(f"column {name} is not numeric") from None
        if values.ndim != 1:
            raise JudgeError(f"column {name} is not one-dimensional")
        if not np.all(np.isfinite(values)):
            raise JudgeError(f"column {name} holds a value that is not finite")
        checked[name] = values

    lengths = {name: values.size for name, values in checked.items()}
    if len(set(lengths.values())) != 1:
        raise JudgeError(f"columns differ in length: {lengths}")
    if lengths["time"] < 2:
        raise JudgeError(f"table has {lengths['time']} row(s), at least two are needed")

    backwards = np.flatnonzero(np.diff(checked["time"]) <= 0)
    if backwards.size:
        row = int(backwards[0]) + 1
        raise JudgeError(f"time column does not increase at row {row} "
                         f"({checked['time'][row - 1]!r} s then {checked['time'][row]!r} s)")
    return checked


# ============================================================================
# Judge
# ============================================================================

def _rising_edges(time, clock, level):
    offset = clock - level
    index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise JudgeError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise JudgeError(f"{name} {value!r} is not finite")
    return value


def judge(table, vrt, vrb, aperture, start=0.0, stop=None):
    columns = _columns(table)
    vrt = _finite("vrt", vrt)
    vrb = _finite("vrb", vrb)
    aperture = _finite("aperture", aperture)
    start = _finite("start", start)
    if stop is not None:
        stop = _finite("stop", stop)
    if vrt <= vrb:
        raise JudgeError(f"vrt {vrt} V must lie above vrb {vrb} V")

    time = columns["time"]
    half_vdd = columns["vdd"] / 2
    taps = vrt - (vrt - vrb) / 8 * np.arange(1, SLICES + 1)

    found = []
    for phase in PHASES:
        edges = _rising_edges(time, columns[f"ck{phase}"], half_vdd)
        if edges.size == 0:
            raise JudgeError(f"no rising edge of ck{phase} through half of vdd")

        # Each decision is read at the next edge of its own phase, so the
        # last edge of a phase has no reading and is left out.
        sampled = edges[:-1]
        read = edges[1:]
        keep = ((sampled >= start)
                & (sampled + aperture >= time[0])
                & (sampled + aperture <= time[-1]))
        if stop is not None:
            keep &= sampled <= stop
        sampled = sampled[keep]
        read = read[keep]

        samples = np.interp(sampled + aperture, time, columns["src"])
        ideal = np.count_nonzero(taps[None, :] > samples[:, None], axis=1)

        level = np.interp(read, time, columns["vdd"]) / 2
        bits = np.column_stack(
            [np.interp(read, time, columns[f"q{phase}{slice_}"]) > level
             for slice_ in range(1, SLICES + 1)])
        measured = np.count_nonzero(bits, axis=1)
        bubble = np.any(bits[:, 1:] & ~bits[:, :-1], axis=1)

        for index in range(sampled.size):
            found.append((Instant(phase.upper(), float(sampled[index]),
                                  float(samples[index]), int(ideal[index]),
                                  int(measured[index])),
                          bool(bubble[index])))

    if not found:
        window = f"from {start!r} s" + ("" if stop is None else f" to {stop!r} s")
        raise JudgeError(f"no sampling instant judged {window}")

    found.sort(key=lambda item: item[0].time)
    detail = [instant for instant, _ in found]
    return {
        "code_error_lsb": max(abs(instant.measured - instant.ideal) for instant in detail),
        "bubbles":        sum(1 for _, bubble in found if bubble),
        "instants":       len(detail),
        "detail":         detail,
    }


# ============================================================================
# Aperture
# ============================================================================

def aperture_error(table, aperture_ps):
    """Largest distance, ps, of the aperture bench's taps from the judge's aperture."""
    aperture_ps = _finite("aperture", aperture_ps)
    if not hasattr(table, "items"):
        raise JudgeError("table must map column names to values")
    columns = {_bare_name(name): values for name, values in table.items()}

    names = [f"aperture_tap{tap}_ps" for tap in TAPS]
    missing = [name for name in names if name not in columns]
    if missing:
        raise JudgeError(f"table lacks column(s) {', '.join(missing)}")
    unknown = sorted(set(columns) - set(names))
    if unknown:
        raise JudgeError(f"table holds unknown column(s) {', '.join(unknown)}")

    distances = []
    for name in names:
        try:
            values = np.asarray(columns[name], dtype=float).ravel()
        except (TypeError, ValueError):
            raise JudgeError(f"column {name} is not numeric") from None
        if values.size != 1:
            raise JudgeError(f"column {name} holds {values.size} values, not one")
        distances.append(abs(_finite(name, values[0]) - aperture_ps))
    return max(distances)


# ============================================================================
# Command line
# ============================================================================

class _Parser(argparse.ArgumentParser):

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="tekflash.judge",
                     description="Judge the thermometer codes of a channel bench table, "
                                 "or the aperture bench's taps against the same aperture.")
    parser.add_argument("table", nargs="?", help="wrdata table of the channel bench")
    parser.add_argument("--apertures", metavar="TABLE",
                        help="aperture bench's tap apertures in ps, judged in place of a channel table")
    parser.add_argument("--vrt", type=float, help="top reference, V")
    parser.add_argument("--vrb", type=float, help="bottom reference, V")
    parser.add_argument("--aperture-ps", type=float, required=True,
                        help="clock edge to the instant at which the source is read, ps")
    parser.add_argument("--start-ns", type=float, help="first clock edge judged, ns")
    parser.add_argument("--stop-ns", type=float, help="last clock edge judged, ns")
    args = parser.parse_args(argv)

    channel = {"table": args.table, "--vrt": args.vrt, "--vrb": args.vrb,
               "--start-ns": args.start_ns, "--stop-ns": args.stop_ns}
    if args.apertures is not None:
        given = [name for name, value in channel.items() if value is not None]
        if given:
            parser.error(f"--apertures takes none of {', '.join(given)}")
    else:
        missing = [name for name in ("table", "--vrt", "--vrb") if channel[name] is None]
        if missing:
            parser.error(f"the following arguments are required: {', '.join(missing)}")

    try:
        if args.apertures is not None:
            error_ps = aperture_error(read_table(args.apertures), args.aperture_ps)
        else:
            figures = judge(read_table(args.table), args.vrt, args.vrb,
                            args.aperture_ps * 1e-12, (args.start_ns or 0.0) * 1e-9,
                            None if args.stop_ns is None else args.stop_ns * 1e-9)
    except JudgeError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    if args.apertures is not None:
        print(f"aperture_error_ps = {error_ps:.2f}")
        return 0
    print(f"code_error_lsb = {figures['code_error_lsb']}")
    print(f"bubbles = {figures['bubbles']}")
    print(f"instants = {figures['instants']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
