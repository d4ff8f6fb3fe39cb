#!/usr/bin/env python3
"""Tone figures from the whole-circuit transient record."""

import argparse
import math
import os
import re
import sys

import numpy as np

LOCK_TOLERANCE = 0.03
POINTS_PER_PERIOD = 2048

# Node paths from subcircuits come as v(xdut.tap0), so the name may carry
# a dotted prefix, but only whole names match: v(vout) is not v(out).
COLUMNS = {
    "tap0": re.compile(r"v\((?:.*\.)?tap0\)"),
    "tap32": re.compile(r"v\((?:.*\.)?tap32\)"),
    "out": re.compile(r"v\((?:.*\.)?out\)"),
    "outn": re.compile(r"v\((?:.*\.)?outn\)"),
    "supply": re.compile(r"i\((?:.*\.)?vsupply\)"),
}


class MeasureError(Exception):
    pass


# record

def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1)]
    rows = [(number, cells) for number, cells in rows if cells]
    if not rows:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in rows[0][1]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first header name is {rows[0][1][0]!r}, "
                           "not time (write with wr_vecnames and wr_singlescale)")
    body = rows[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data rows, need at least 2")

    for number, cells in body:
        if len(cells) != len(names):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, "
                               f"header names {len(names)}")
    try:
        data = np.array([cells for _, cells in body], dtype=float)
    except ValueError:
        for number, cells in body:
            for cell in cells:
                try:
                    float(cell)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {cell!r}") from None
        raise MeasureError(f"{path}: cannot read the numbers") from None
    bad = np.nonzero(~np.isfinite(data).all(axis=1))[0]
    if bad.size:
        raise MeasureError(f"{path}:{body[bad[0]][0]}: value is not finite")

    step = np.diff(data[:, 0])
    backward = np.nonzero(step < 0)[0]
    if backward.size:
        raise MeasureError(f"{path}:{body[backward[0] + 1][0]}: time goes backward")

    # wrdata prints eight decimals, so two steps closer than that share a
    # time stamp. Keep the later sample of each such pair.
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than 2 distinct time points")

    return names, data


def find_column(names, key, path):
    pattern = COLUMNS[key]
    found = [index for index, name in enumerate(names) if pattern.fullmatch(name)]
    if len(found) != 1:
        listed = ", ".join(names[index] for index in found) or "none"
        raise MeasureError(f"{path}: need exactly one column for {key} "
                           f"({pattern.pattern}), found {listed}")
    return found[0]


# edges and spans

def rising_edges(time, volts, threshold):
    index = np.nonzero((volts[:-1] < threshold) & (volts[1:] >= threshold))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def cycle_spans(starts, finishes, period, t_end):
    """Span from each tap0 edge to the next tap32 edge, inf where it is missing."""
    kept = []
    spans = []
    for k, start in enumerate(starts):
        stop = starts[k + 1] if k + 1 < len(starts) else start + period
        j = np.searchsorted(finishes, start, side="right")
        if j < len(finishes) and finishes[j] < stop:
            spans.append(finishes[j] - start)
        elif stop <= t_end:
            spans.append(math.inf)
        else:
            # The record ends inside this cycle, so it is not judged.
            continue
        kept.append(start)
    return np.array(kept), np.array(spans)


def settled_spans(spans, cycles):
    if len(spans) < cycles:
        raise MeasureError(f"{len(spans)} tap0 cycles after reset, need {cycles}")
    window = spans[-cycles:]
    failed = np.count_nonzero(~np.isfinite(window))
    if failed:
        raise MeasureError(f"{failed} of the last {cycles} cycles have no tap32 edge")
    return window


def lock_cycle(starts, spans, period):
    settled = np.abs(spans - period / 2) <= LOCK_TOLERANCE * period / 2
    if not settled.size or not settled[-1]:
        raise MeasureError("span never settles within 3% of half the period")
    unsettled = np.nonzero(~settled)[0]
    first = unsettled[-1] + 1 if unsettled.size else 0
    return int(round(starts[first] / period))


# tone and supply

def harmonics(time, volts, period, cycles):
    count = cycles * POINTS_PER_PERIOD
    start = time[-1] - cycles * period
    grid = start + np.arange(count) * (cycles * period / count)
    samples = np.interp(grid, time, volts)
    samples -= samples.mean()
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    return amplitude[cycles], amplitude[2 * cycles], amplitude[3 * cycles]


def dbc(harmonic, fundamental):
    if harmonic <= 0 or fundamental <= 0:
        raise MeasureError("zero harmonic or fundamental amplitude")
    return 20 * math.log10(harmonic / fundamental)


def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(points, time, values)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(points))
    return area / (stop - start)


# figures

def measure(names, data, path, period, cycles, vdd, reset):
    time = data[:, 0]
    columns = {key: data[:, find_column(names, key, path)] for key in COLUMNS}

    t_end = time[-1]
    start = t_end - cycles * period
    if t_end - reset < cycles * period or start < time[0]:
        raise MeasureError(f"{path}: record ends at {t_end:.4g} s, short of "
                           f"{cycles} periods after reset at {reset:.4g} s")

    half = period / 2
    threshold = vdd / 2
    starts = rising_edges(time, columns["tap0"], threshold)
    finishes = rising_edges(time, columns["tap32"], threshold)

    # The line keeps its edges in order, so the first tap32 edges belong to the tap0 edges
    # launched before the end of reset. One of those can still be in flight when reset ends,
    # and paired with the next tap0 edge it would read as a short span.
    launched = np.count_nonzero(starts <= reset)
    finishes = finishes[launched:]
    starts = starts[starts > reset]
    starts, spans = cycle_spans(starts, finishes, period, t_end)

    def span_error():
        return 100 * (settled_spans(spans, cycles).mean() - half) / half

    def span_ripple():
        window = settled_spans(spans, cycles)
        return 100 * (window.max() - window.min()) / half

    def start_span():
        if not spans.size or not math.isfinite(spans[0]):
            raise MeasureError("first cycle after reset has no tap32 edge")
        return 100 * spans[0] / half

    tone = harmonics(time, columns["out"], period, cycles)
    pair = harmonics(time, columns["out"] - columns["outn"], period, cycles)

    def idd():
        return -1e3 * mean_over(time, columns["supply"], start, t_end)

    return [
        ("span_error_pct", span_error),
        ("span_ripple_pct", span_ripple),
        ("start_span_pct", start_span),
        ("lock_cycles", lambda: lock_cycle(starts, spans, period)),
        ("fundamental_mv", lambda: 1e3 * tone[0]),
        ("hd2_dbc", lambda: dbc(tone[1], tone[0])),
        ("hd3_dbc", lambda: dbc(tone[2], tone[0])),
        ("differential_fundamental_mv", lambda: 1e3 * pair[0]),
        ("differential_hd2_dbc", lambda: dbc(pair[1], pair[0])),
        ("differential_hd3_dbc", lambda: dbc(pair[2], pair[0])),
        ("idd_ma", idd),
    ]


# command line

def take_run_defaults(parser, arguments, record):
    """Record file and supply from the signoff run's folder and corner, unless given."""
    if arguments.file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("no FILE given and SIGNOFF_DIR is not set")
        arguments.file = os.path.join(folder, record)

    if arguments.vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            parser.error("no --vdd given and SIGNOFF_VDD is not set")
        try:
            arguments.vdd = float(text)
        except ValueError:
            parser.error(f"SIGNOFF_VDD is not a number: {text!r}")


def print_figures(figures, program):
    """Prints every figure that can be measured and returns how many could not."""
    failures = 0
    for name, figure in figures:
        try:
            value = figure()
            if not math.isfinite(value):
                raise MeasureError(f"value is {value}")
        except MeasureError as error:
            print(f"{program}: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        text = f"{value:d}" if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return failures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=10e-9, help="clock period, s")
    parser.add_argument("--cycles", type=int, default=16, help="settled cycles judged")
    parser.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--reset", type=float, default=20e-9, help="end of reset, s")
    parser.add_argument("file", nargs="?", help="wrdata record (default $SIGNOFF_DIR/tone.dat)")
    arguments = parser.parse_args(argv)

    take_run_defaults(parser, arguments, "tone.dat")
    if not arguments.period > 0 or not arguments.vdd > 0:
        parser.error("--period and --vdd must be positive")
    if arguments.cycles < 1 or not arguments.reset >= 0:
        parser.error("--cycles must be at least 1 and --reset not negative")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)

    try:
        names, data = read_record(arguments.file)
        figures = measure(names, data, arguments.file, arguments.period,
                          arguments.cycles, arguments.vdd, arguments.reset)
    except MeasureError as error:
        print(f"tone_measure: {error}", file=sys.stderr)
        return 1

    # Print every figure that can be measured, so a failed run still shows
    # the rest, and let one failure fail the run.
    return 1 if print_figures(figures, "tone_measure") else 0


if __name__ == "__main__":
    sys.exit(main())
