#!/usr/bin/env python3
"""Datasheet curves from a sign-off run: tone at typical, lock at every corner, harmonics over corners."""
import argparse
import csv
import os
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD = 10e-9
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98, "ff_hot": 1.98}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def load(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    pick = lambda tail: data[:, next(i for i, name in enumerate(names) if name.endswith(tail))]
    return data[:, 0], pick("tap0)"), pick("tap32)"), pick("(out)")


def rising(time, signal, threshold):
    index = np.where((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    return time[index] + (threshold - signal[index]) * (time[index + 1] - time[index]) / (
        signal[index + 1] - signal[index])


def rows(run):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values[(entry["row"], entry["where"])] = float(entry["value"])
    return values


def printed(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match[1]] = float(match[2])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/maksin")
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args()
    tone = lambda corner: os.path.join(arguments.run, "spec", "tone", corner, "tone.dat")

    # tone at typical: waveform and spectrum of the last 16 cycles
    figure, (wave, spectrum, lock) = plt.subplots(1, 3, figsize=(12, 3.2))
    time, tap0, tap32, out = load(tone("tt"))
    window = time > time[-1] - 2 * PERIOD
    wave.plot((time[window] - time[-1] + 2 * PERIOD) * 1e9, out[window])
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("out (V)")
    wave.set_title("tt, last two cycles", fontsize=9)
    wave.grid(alpha=0.3)

    cycles, points = 16, 16 * 2048
    grid = time[-1] - cycles * PERIOD + np.arange(points) * (cycles * PERIOD / points)
    samples = np.interp(grid, time, out)
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / points
    harmonics = amplitude[cycles:cycles * 16:cycles]
    level = 20 * np.log10(harmonics / harmonics[0])
    spectrum.bar(np.arange(1, 16), level - level.min() + 5, bottom=level.min() - 5)
    spectrum.set_xlabel("harmonic")
    spectrum.set_ylabel("dBc")
    spectrum.set_title("tt, FFT of the last 16 cycles", fontsize=9)
    spectrum.grid(alpha=0.3)

    # span of each cycle from power-up at every corner
    for corner in CORNERS:
        time, tap0, tap32, _ = load(tone(corner))
        starts = rising(time, tap0, SUPPLY[corner] / 2)
        ends = rising(time, tap32, SUPPLY[corner] / 2)
        starts = starts[starts > 20e-9]
        spans = [ends[ends > start][0] - start for start in starts[:-1] if np.any(ends > start)]
        lock.plot(np.round(starts[:len(spans)] / PERIOD), 100 * np.array(spans) / (PERIOD / 2),
                  ".-", markersize=2, linewidth=0.8, label=corner)
    lock.axhspan(97, 103, color="green", alpha=0.15)
    lock.set_xlabel("clock cycle")
    lock.set_ylabel("span (% of T/2)")
    lock.set_title("lock from power-up", fontsize=9)
    lock.legend(fontsize=7)
    lock.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(arguments.output, "datasheet_tone.png"), dpi=80)

    # harmonics and amplitude over corners
    values = rows(arguments.run)
    figure, (distortion, swing) = plt.subplots(1, 2, figsize=(9, 3.2))
    x = np.arange(len(CORNERS))
    hd3 = [values[("hd3", corner)] for corner in CORNERS]
    hd2 = [values[("hd2", corner)] for corner in CORNERS]
    model = [printed(os.path.join(arguments.run, "spec", "model", corner, "command.log"))["hd3_dbc"]
             for corner in CORNERS]
    distortion.plot(x, hd3, "o-", label="HD3, transistors")
    distortion.plot(x, model, "s--", label="HD3, model")
    distortion.plot(x, hd2, "^-", label="HD2, transistors")
    distortion.axhline(-32, color="red", linewidth=0.8)
    distortion.axhline(-26, color="orange", linewidth=0.8)
    distortion.set_xticks(x, CORNERS, fontsize=8)
    distortion.set_ylabel("dBc")
    distortion.legend(fontsize=7)
    distortion.grid(alpha=0.3)
    swing.bar(x, [values[("amplitude", corner)] for corner in CORNERS])
    swing.axhline(180, color="red", linewidth=0.8)
    swing.axhline(320, color="red", linewidth=0.8)
    swing.set_xticks(x, CORNERS, fontsize=8)
    swing.set_ylabel("fundamental (mV peak)")
    swing.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(arguments.output, "datasheet_corners.png"), dpi=80)


if __name__ == "__main__":
    main()
