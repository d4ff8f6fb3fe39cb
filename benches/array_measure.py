#!/usr/bin/env python3
"""Figures of the tap array alone from its 100 MHz records: span, tone, tap times, gate skew and on-time."""

import argparse
import os
import re
import sys

import numpy as np

from tone_measure import (MeasureError, dbc, harmonics, print_figures, read_record,
                          rising_edges, take_run_defaults)

TAP = re.compile(r"v\((?:.*\.)?tap(\d+)\)")
ON = re.compile(r"v\((?:.*\.)?xs(\d+)[._]on\)")
CLOCK = re.compile(r"v\((?:.*\.)?clk0\)")
SLICES = 33
OUT = re.compile(r"v\((?:.*\.)?out\)")
OUTN = re.compile(r"v\((?:.*\.)?outn\)")


def falling_edges(time, volts, threshold):
    return rising_edges(time, -volts, -threshold)


def columns_by_index(names, pattern):
    found = {}
    for index, name in enumerate(names):
        match = pattern.fullmatch(name)
        if match:
            key = int(match[1])
            if key in found:
                raise MeasureError(f"two columns for {name}")
            found[key] = index
    return found


def single_column(names, pattern, what):
    found = [index for index, name in enumerate(names) if pattern.fullmatch(name)]
    if len(found) != 1:
        raise MeasureError(f"need exactly one column for {what}, found {len(found)}")
    return found[0]


def mean_of(values, what):
    if not len(values):
        raise MeasureError(f"no {what} in the window")
    return float(np.mean(values))


def gate_delays(time, tap, on, threshold, odd, start):
    """Delay from the tap edge that turns a cell on to its `on` rising, in the window."""
    triggers = (falling_edges if odd else rising_edges)(time, tap, threshold)
    delays = []
    for at in rising_edges(time, on, threshold):
        if at < start:
            continue
        before = triggers[triggers < at]
        if not before.size:
            raise MeasureError("a cell turns on before its tap moves")
        delays.append(at - before[-1])
    return delays


def on_times(time, on, threshold, start):
    """High time of `on` for every pulse that starts and ends in the window."""
    rises = rising_edges(time, on, threshold)
    falls = falling_edges(time, on, threshold)
    widths = []
    for at in rises[rises >= start]:
        later = falls[falls > at]
        if later.size:
            widths.append(later[0] - at)
    return widths


def tap_times(names, data, period, cycles, vdd):
    """Mean time of each tap's edge after the line's input rises, over the last cycles.

    The wave that a rising input launches rises at even taps and falls at odd ones."""
    time = data[:, 0]
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than {cycles} periods")
    threshold = vdd / 2
    taps = columns_by_index(names, TAP)
    missing = [k for k in range(SLICES) if k not in taps]
    if missing:
        raise MeasureError(f"no tap column for {missing}")
    launches = rising_edges(time, data[:, single_column(names, CLOCK, "clk0")], threshold)
    launches = launches[(launches >= start) & (launches + period <= time[-1])]
    if not launches.size:
        raise MeasureError("no input edge with a whole cycle after it")

    times = []
    for k in range(SLICES):
        edges = (falling_edges if k % 2 else rising_edges)(time, data[:, taps[k]], threshold)
        delays = []
        for at in launches:
            later = edges[(edges > at) & (edges < at + period)]
            if not later.size:
                raise MeasureError(f"tap{k} has no edge within a period of the input")
            delays.append(later[0] - at)
        times.append(np.mean(delays))
    return np.array(times)


def off_tone(names, data, period, cycles):
    """Fundamental left on out and on out - outn with no cell selected, V."""
    time = data[:, 0]
    if time[-1] - cycles * period < time[0]:
        raise MeasureError(f"off record of {time[-1] - time[0]:.4g} s is shorter than {cycles} periods")
    out = data[:, single_column(names, OUT, "out in the off record")]
    outn = data[:, single_column(names, OUTN, "outn in the off record")]
    return harmonics(time, out, period, cycles)[0], harmonics(time, out - outn, period, cycles)[0]


def measure(names, data, period, cycles, vdd, all_names=None, all_data=None, all_cycles=2):
    time = data[:, 0]
    t_end = time[-1]
    start = t_end - cycles * period
    if start < time[0]:
        raise MeasureError(f"record of {t_end - time[0]:.4g} s is shorter than {cycles} periods")
    threshold = vdd / 2
    half = period / 2

    taps = columns_by_index(names, TAP)
    ons = columns_by_index(names, ON)
    for needed in (0, 32):
        if needed not in taps:
            raise MeasureError(f"no column for tap{needed}")
    cells = sorted(ons)
    if not any(k % 2 for k in cells) or not any(k % 2 == 0 for k in cells):
        raise MeasureError("need the on columns of both odd and even cells")
    missing = [k for k in cells if k not in taps]
    if missing:
        raise MeasureError(f"no tap column for cells {missing}")
    out = data[:, single_column(names, OUT, "out")]

    def span_error():
        starts = rising_edges(time, data[:, taps[0]], threshold)
        finishes = rising_edges(time, data[:, taps[32]], threshold)
        spans = []
        for at in starts[starts >= start]:
            later = finishes[finishes > at]
            if later.size and later[0] - at < period:
                spans.append(later[0] - at)
        return 100 * (mean_of(spans, "tap0 to tap32 span") - half) / half

    def delays(odd):
        found = []
        for k in cells:
            if k % 2 == odd:
                found += gate_delays(time, data[:, taps[k]], data[:, ons[k]],
                                     threshold, odd, start)
        return mean_of(found, f"{'odd' if odd else 'even'} cell turn-on")

    def on_time_errors(parity=None):
        return [mean_of(on_times(time, data[:, ons[k]], threshold, start), f"cell {k} pulse")
                - half for k in cells if parity is None or k % 2 == parity]

    def tap_error():
        times = tap_times(names, data, period, cycles, vdd)
        ideal = np.arange(SLICES) * period / 64
        return 1e12 * float(np.max(np.abs(times - times[0] - ideal)))

    def tap_change():
        if all_data is None:
            raise MeasureError("no record with every tap selected")
        sine = tap_times(names, data, period, cycles, vdd)
        every = tap_times(all_names, all_data, period, all_cycles, vdd)
        return 1e12 * float(np.max(np.abs(every - sine)))

    tone = harmonics(time, out, period, cycles)
    return [
        ("tap_error_ps", tap_error),
        ("tap_change_ps", tap_change),
        ("span_error_pct", span_error),
        ("fundamental_mv", lambda: 1e3 * tone[0]),
        ("hd2_dbc", lambda: dbc(tone[1], tone[0])),
        ("hd3_dbc", lambda: dbc(tone[2], tone[0])),
        ("skew_ps", lambda: 1e12 * (delays(1) - delays(0))),
        ("on_time_error_ps", lambda: 1e12 * float(np.mean(on_time_errors()))),
        ("on_time_odd_even_ps", lambda: 1e12 * float(np.mean(on_time_errors(1))
                                                      - np.mean(on_time_errors(0)))),
        ("on_time_spread_ps", lambda: 1e12 * float(np.ptp(on_time_errors()))),
    ]


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=10e-9, help="clock period, s")
    parser.add_argument("--cycles", type=int, default=16, help="cycles judged, at the end")
    parser.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--all-cycles", type=int, default=2,
                        help="cycles judged at the end of the record with every tap selected")
    parser.add_argument("file", nargs="?", help="wrdata record (default $SIGNOFF_DIR/array.dat)")
    parser.add_argument("all_file", nargs="?",
                        help="record with every tap selected (default: array_all.dat beside FILE)")
    parser.add_argument("--off-file", help="record with no cell selected (default: array_off.dat beside FILE)")
    parser.add_argument("--off-cycles", type=int, default=8, help="cycles judged in the off record")
    arguments = parser.parse_args(argv)

    take_run_defaults(parser, arguments, "array.dat")
    if arguments.all_file is None:
        arguments.all_file = os.path.join(os.path.dirname(arguments.file), "array_all.dat")
    if arguments.off_file is None:
        arguments.off_file = os.path.join(os.path.dirname(arguments.file), "array_off.dat")
    if arguments.off_cycles < 1:
        parser.error("--off-cycles must be at least 1")
    if not arguments.period > 0 or not arguments.vdd > 0 or arguments.cycles < 1:
        parser.error("--period and --vdd must be positive, --cycles at least 1")
    if arguments.all_cycles < 1:
        parser.error("--all-cycles must be at least 1")
    return arguments


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        names, data = read_record(arguments.file)
        all_names, all_data = read_record(arguments.all_file)
        off_names, off_data = read_record(arguments.off_file)
        figures = measure(names, data, arguments.period, arguments.cycles, arguments.vdd,
                          all_names, all_data, arguments.all_cycles)
        off = off_tone(off_names, off_data, arguments.period, arguments.off_cycles)
        figures += [("off_fundamental_mv", lambda: 1e3 * off[0]),
                    ("off_differential_fundamental_mv", lambda: 1e3 * off[1])]
    except MeasureError as error:
        print(f"array_measure: {error}", file=sys.stderr)
        return 1

    return 1 if print_figures(figures, "array_measure") else 0


if __name__ == "__main__":
    sys.exit(main())
