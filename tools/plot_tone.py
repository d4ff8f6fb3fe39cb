#!/usr/bin/env python3
"""Plots the tone, the triangle and the span during lock from tone bench records (writes a PNG)."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD = 10e-9


def load(path):
    names = open(path).readline().split()
    data = np.loadtxt(path, skiprows=1)
    column = {name.lower(): data[:, index] for index, name in enumerate(names)}
    pick = lambda tail: next(value for name, value in column.items() if name.endswith(tail))
    return column["time"], pick("tap0)"), pick("tap32)"), pick("(out)")


def rising(time, signal, threshold):
    above = signal > threshold
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (threshold - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


parser = argparse.ArgumentParser()
parser.add_argument("sine")
parser.add_argument("triangle")
parser.add_argument("--vdd", type=float, default=1.8)
parser.add_argument("--output", default="doc/tone_tt.png")
arguments = parser.parse_args()

figure, (waves, lock) = plt.subplots(1, 2, figsize=(9, 3.2))

# last two cycles of each mode
for path, label in ((arguments.sine, "sine, mask 0x0B77DDA0"), (arguments.triangle, "triangle")):
    time, _, _, out = load(path)
    window = time > time[-1] - 2 * PERIOD
    waves.plot((time[window] - time[-1] + 2 * PERIOD) * 1e9, out[window], label=label)
waves.set_xlabel("time (ns)")
waves.set_ylabel("out (V)")
waves.legend(fontsize=8)
waves.grid(alpha=0.3)

# span of each cycle from power-up
time, tap0, tap32, _ = load(arguments.sine)
starts = rising(time, tap0, arguments.vdd / 2)
ends = rising(time, tap32, arguments.vdd / 2)
spans = [ends[ends > start][0] - start for start in starts[:-1] if np.any(ends > start)]
lock.plot(np.round(starts[: len(spans)] / PERIOD), 100 * np.array(spans) / (PERIOD / 2), ".-", markersize=3)
lock.axhspan(97, 103, color="green", alpha=0.15)
lock.set_xlabel("clock cycle")
lock.set_ylabel("span (% of T/2)")
lock.grid(alpha=0.3)

figure.tight_layout()
figure.savefig(arguments.output, dpi=90)
