#!/usr/bin/env python3
"""Span, fundamental and harmonics of each setting step of the controller run."""

import argparse
import math
import os
import sys

import numpy as np

from tone_measure import (MeasureError, dbc, find_column, mean_over, print_figures,
                          read_record, rising_edges)

# The loop rings for about six cycles after a step, so only the last four of each are judged.
JUDGED_CYCLES = 4
POINTS_PER_PERIOD = 2048
MODES = {0: "off", 1: "sine", 2: "triangle", 3: "raw"}


def read_steps(path):
    """Changes at the controller's pins: time in s, step name and mask, from the Verilog log."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    steps = []
    for number, words in enumerate(lines, 1):
        try:
            time_ps, mode, setting = float(words[0]), int(words[1]), int(words[2])
            mask, triangle = words[3], words[4]
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: cannot read {' '.join(words)!r}") from None
        name = MODES.get(mode, "unknown")
        if name == "sine":
            name = f"sine{setting}"
        steps.append((time_ps * 1e-12, name, mask, triangle))
    return steps


def window_harmonics(time, volts, stop, period):
    count = JUDGED_CYCLES * POINTS_PER_PERIOD
    grid = stop - JUDGED_CYCLES * period + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, volts)
    samples -= samples.mean()
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    return [amplitude[n * JUDGED_CYCLES] for n in (1, 2, 3, 5)]


def window_span(starts, finishes, start, stop, period):
    spans = []
    for edge in starts[(starts >= start) & (starts < stop - period / 2)]:
        later = finishes[finishes > edge]
        if later.size and later[0] < edge + period:
            spans.append(later[0] - edge)
    if not spans:
        raise MeasureError("no tap0 and tap32 edges in the window")
    return 100 * (np.mean(spans) - period / 2) / (period / 2)


def worst_span_from(starts, finishes, begin, stop, period, first=3):
    """Largest span error of the cycles from the first-th tap0 edge after a step to its end."""
    edges = starts[(starts >= begin) & (starts < stop - period / 2)][first - 1:]
    errors = []
    for edge in edges:
        later = finishes[finishes > edge]
        if not (later.size and later[0] < edge + period):
            raise MeasureError(f"no tap32 edge within a period of the tap0 edge at {edge:.4g} s")
        errors.append(100 * (later[0] - edge - period / 2) / (period / 2))
    if not errors:
        raise MeasureError("no cycle from the third after the step")
    return max(errors, key=abs)


def measure(names, data, path, steps, period, vdd):
    time = data[:, 0]
    tap0 = data[:, find_column(names, "tap0", path)]
    tap32 = data[:, find_column(names, "tap32", path)]
    out = data[:, find_column(names, "out", path)]
    supply = data[:, find_column(names, "supply", path)]
    starts = rising_edges(time, tap0, vdd / 2)
    finishes = rising_edges(time, tap32, vdd / 2)

    # The controller wakes up unknown while the supply ramps, so steps count from the change
    # that reset makes. The first step after it holds while the loop locks.
    reset = next((index for index, step in enumerate(steps)
                  if step[2] == "00000000" and step[3] == "0"), None)
    if reset is None:
        raise MeasureError("no change to every cell off, so reset is not in the log")
    figures = []
    for index in range(reset + 1, len(steps)):
        begin, name, mask, triangle = steps[index]
        stop = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        label = "lock_" + name if index == reset + 1 else name
        print(f"{label}: en {mask}, tri {triangle}, from {begin * 1e9:.2f} ns to {stop * 1e9:.2f} ns",
              file=sys.stderr)
        if stop - begin < (JUDGED_CYCLES + 1) * period:
            raise MeasureError(f"step {label} lasts {(stop - begin) * 1e9:.1f} ns, "
                               f"short of {JUDGED_CYCLES + 1} cycles")
        start = stop - JUDGED_CYCLES * period
        tone = window_harmonics(time, out, stop, period)

        def make(tone=tone, start=start, stop=stop, begin=begin):
            return [
                ("span_pct", lambda: window_span(starts, finishes, start, stop, period)),
                ("third_cycle_span_pct",
                 lambda: worst_span_from(starts, finishes, begin, stop, period)),
                ("fundamental_mv", lambda: 1e3 * tone[0]),
                ("hd2_dbc", lambda: dbc(tone[1], tone[0])),
                ("hd3_dbc", lambda: dbc(tone[2], tone[0])),
                ("hd5_dbc", lambda: dbc(tone[3], tone[0])),
                ("out_mean_v", lambda: mean_over(time, out, start, stop)),
                ("idd_ma", lambda: -1e3 * mean_over(time, supply, start, stop)),
            ]

        # With every cell off there is no tone to take harmonics of.
        for figure, value in make():
            if name == "off" and figure.endswith("_dbc"):
                continue
            if label.startswith("lock_") and figure == "third_cycle_span_pct":
                continue
            figures.append((f"{label}_{figure}", value))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=10e-9, help="clock period, s")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        parser.error("SIGNOFF_DIR and SIGNOFF_VDD must be set")

    record = os.path.join(folder, "controller_tone.dat")
    try:
        names, data = read_record(record)
        steps = read_steps(os.path.join(folder, "controller_tone.steps"))
        figures = measure(names, data, record, steps, arguments.period, float(vdd))
    except MeasureError as error:
        print(f"controller_tone_measure: {error}", file=sys.stderr)
        return 1
    return 1 if print_figures(figures, "controller_tone_measure") else 0


if __name__ == "__main__":
    sys.exit(main())
