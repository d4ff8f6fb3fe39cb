"""Block decks that feed the real-number model, run through the sign-off header and netlist."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from tone_measure import MeasureError, read_record, rising_edges

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL_RUN = os.path.join(ROOT, "build", "model", "model_run")
PERIOD = 10e-9
MASK = 0x0B77DDA0
TAPS = 33
CELLS = 32

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


# run folder

def run_folder():
    """The sign-off run's folder, with its header and netlist linked under fixed names."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        links = {"signoff_header.spice": os.environ["SIGNOFF_HEADER"],
                 "signoff_cells.spice": os.environ["SIGNOFF_NETLIST"]}
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run this bench through signoff") from None
    for name, target in links.items():
        if not os.path.isfile(target):
            raise RunError(f"{target} is missing")
        path = os.path.join(folder, name)
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(target, path)
    return folder


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_VDD is not set to a number") from None


def write_inputs(folder, **values):
    with open(os.path.join(folder, "model_inputs.spice"), "w") as handle:
        for name, value in values.items():
            handle.write(f".param {name}={value:.6g}\n")


def ngspice(folder, deck, wanted=()):
    """Runs one deck in batch mode and returns the values it printed, all of `wanted` required."""
    name = os.path.splitext(os.path.basename(deck))[0]
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunError(f"ngspice {name} exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
                or "singular matrix" in lowered or "simulation(s) aborted" in lowered):
            raise RunError(f"ngspice {name}: {line.strip()} (see {log})")
    return printed_values(text, wanted, f"ngspice {name}", log)


def printed_values(text, wanted, program, log):
    """The `name = value` lines of a run's output, every name in `wanted` required."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    missing = [key for key in wanted if key not in values]
    if missing:
        raise RunError(f"{program} printed no {', '.join(missing)} (see {log})")
    return values


def deck(name):
    return os.path.join(DECKS, name)


# edges

def falling_edges(time, volts, threshold):
    return rising_edges(time, -volts, -threshold)


def first_after(edges, start, what):
    later = edges[edges > start]
    if not later.size:
        raise MeasureError(f"no {what} after {start:.4g} s")
    return later[0]


def column(names, data, name):
    try:
        return data[:, names.index(name)]
    except ValueError:
        raise MeasureError(f"no column {name}") from None


def tap_column(names, data, tap):
    return column(names, data, f"v(xarray.tap{tap})")


def array_timing(path, vdd, cycles=2, mask=MASK):
    """Tap and cell edge times of the last `cycles` cycles, tap 32 scaled to T/2.

    Tap k's edge on the clock's rising wave rises for even k and falls for odd k, and the
    other way on the falling wave. A cell turns on where its `on` crosses `onb` upward.
    """
    names, data = read_record(path)
    time = data[:, 0]
    threshold = vdd / 2
    taps = [tap_column(names, data, k) for k in range(TAPS)]
    starts = rising_edges(time, taps[0], threshold)
    starts = starts[starts < time[-1] - PERIOD]
    if len(starts) < cycles:
        raise MeasureError(f"{len(starts)} whole cycles in {path}, need {cycles}")

    edges = {}
    for k, volts in enumerate(taps):
        edges[k] = (rising_edges(time, volts, threshold), falling_edges(time, volts, threshold))
    switching = {}
    for k in range(CELLS):
        if mask >> k & 1:
            drive = (column(names, data, f"v(xarray.xs{k}_on)")
                     - column(names, data, f"v(xarray.xs{k}_onb)"))
            switching[k] = (rising_edges(time, drive, 0.0), falling_edges(time, drive, 0.0))

    rise = np.zeros((cycles, TAPS))
    fall = np.zeros((cycles, TAPS))
    gate_on = np.zeros((cycles, CELLS))
    gate_off = np.zeros((cycles, CELLS))
    for row, start in enumerate(starts[-cycles:]):
        stop = first_after(edges[0][1], start, "tap0 fall")
        wave_up = [start] + [first_after(edges[k][k % 2], start, f"tap{k} edge")
                             for k in range(1, TAPS)]
        wave_down = [stop] + [first_after(edges[k][1 - k % 2], stop, f"tap{k} edge")
                              for k in range(1, TAPS)]
        scale = 0.5 * PERIOD / (wave_up[32] - start)
        rise[row] = [(at - start) * scale for at in wave_up]
        fall[row] = [(at - stop) * scale for at in wave_down]
        for k, (ons, offs) in switching.items():
            gate_on[row, k] = first_after(ons, wave_up[k], f"cell {k} on") - wave_up[k]
            gate_off[row, k] = first_after(offs, wave_down[k], f"cell {k} off") - wave_down[k]

    clock_to_tap0 = []
    if "v(clk)" in names:
        clock = rising_edges(time, column(names, data, "v(clk)"), threshold)
        clock_to_tap0 = [start - clock[clock < start][-1] for start in starts[-cycles:]]

    timing = {"clock_to_tap0_ps": 1e12 * float(np.mean(clock_to_tap0)) if clock_to_tap0 else None,
              "tap_rise_ps": 1e12 * rise.mean(axis=0), "tap_fall_ps": 1e12 * fall.mean(axis=0),
              "gate_on_ps": 1e12 * gate_on.mean(axis=0), "gate_off_ps": 1e12 * gate_off.mean(axis=0)}

    # Cells outside the mask never switch here, so they take the mean of the selected cells
    # of their own parity (even cells turn on at a rising tap, odd cells at a falling one).
    for key in ("gate_on_ps", "gate_off_ps"):
        for parity in (0, 1):
            read = [k for k in switching if k % 2 == parity]
            if not read:
                raise MeasureError(f"no switching cell of parity {parity}")
            mean = float(np.mean(timing[key][read]))
            for k in range(parity, CELLS, 2):
                if k not in switching:
                    timing[key][k] = mean
    return timing


def loop_spans(path, vdd):
    """Span and tap 0 high time of every whole cycle of the loop record."""
    names, data = read_record(path)
    time = data[:, 0]
    threshold = vdd / 2
    tap0 = tap_column(names, data, 0)
    tap32 = tap_column(names, data, 32)
    starts = rising_edges(time, tap0, threshold)
    stops = falling_edges(time, tap0, threshold)
    finishes = rising_edges(time, tap32, threshold)
    spans, highs = [], []
    for start in starts:
        if start + PERIOD > time[-1]:
            break
        spans.append(first_after(finishes, start, "tap32 rise") - start)
        highs.append(first_after(stops, start, "tap0 fall") - start)
    if len(spans) < 6:
        raise MeasureError(f"{len(spans)} whole cycles in {path}, need 6")
    return np.array(spans), np.array(highs)


# model

def write_parameters(path, vdd, timing, duty, span_error_pct, load_ohm, load_pf,
                     out_level_v, weight_ua, gout_us):
    """The model's parameter file. Weights and conductances are one value or one per cell."""
    weights = np.broadcast_to(np.asarray(weight_ua, dtype=float), (CELLS,))
    conductances = np.broadcast_to(np.asarray(gout_us, dtype=float), (CELLS,))
    lines = [f"period_ns {PERIOD * 1e9:.6g}", f"duty {duty:.6f}",
             f"span_error_pct {span_error_pct:.6f}", f"vdd {vdd:.6g}",
             f"load_ohm {load_ohm:.6g}", f"load_pf {load_pf:.6g}",
             f"out_level_v {out_level_v:.6g}"]
    if timing.get("clock_to_tap0_ps") is None:
        raise MeasureError("the array record has no clock column for clock_to_tap0_ps")
    lines.append(f"clock_to_tap0_ps {timing['clock_to_tap0_ps']:.4f}")
    for key in ("tap_rise_ps", "tap_fall_ps"):
        lines += [f"{key} {k} {timing[key][k]:.4f}" for k in range(TAPS)]
    for key in ("gate_on_ps", "gate_off_ps"):
        lines += [f"{key} {k} {timing[key][k]:.4f}" for k in range(CELLS)]
    lines += [f"weight_ua {k} {weights[k]:.6g}" for k in range(CELLS)]
    lines += [f"gout_us {k} {conductances[k]:.6g}" for k in range(CELLS)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, arguments, wanted):
    if not os.access(MODEL_RUN, os.X_OK):
        raise RunError(f"{MODEL_RUN} is missing: build it with make model-bin")
    log = os.path.join(folder, "model_run.log")
    result = subprocess.run([MODEL_RUN] + arguments, cwd=folder, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(" ".join([MODEL_RUN] + arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"model_run exited with {result.returncode} (see {log})")
    return printed_values(result.stdout, wanted, "model_run", log)


def report(figures):
    """Prints each figure as name = value; a figure that is not finite fails the run."""
    for name, value in figures:
        if not math.isfinite(value):
            raise RunError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main_guard(body, program):
    try:
        body()
    except (RunError, MeasureError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
