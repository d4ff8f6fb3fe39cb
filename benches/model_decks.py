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

# First guess of the trimmed vc for each supply and temperature, from the trims of the sign-off
# corners; a supply or temperature not listed starts from the middle of the range.
VC_GUESS = {(1.8, 27): 0.755, (1.62, -40): 0.928, (1.62, 125): 0.799, (1.98, -40): 0.757,
            (1.98, 125): 0.654}
VC_GUESS_DEFAULT = 0.8

# vc at the loop's lock for each supply and temperature, where the loop run starts, from the
# loop runs at the 12.5 ps step. From the trim the loop needs more than 20 cycles to settle on
# ss_hot, where it removes only about 12% of a span error a cycle. A supply or temperature not
# listed starts at the trim.
VC_LOCK = {(1.8, 27): 0.7469, (1.62, -40): 0.9134, (1.62, 125): 0.7819, (1.98, -40): 0.7520,
           (1.98, 125): 0.6483}

# Top-level nets of the loop run that are ports of maksin, and nets that are driven or are
# left to the whole circuit's own operating point.
MAKSIN_PORTS = {"clk", "iref"}
NOT_STARTED = {"vdd", "refsupply", "clksource", "vcsource", "rst", "out", "outn", "0"}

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


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise RunError("SIGNOFF_TEMP is not set to a number") from None


def by_corner(table, vdd, temp, default):
    for (supply_v, temp_c), value in table.items():
        if abs(vdd - supply_v) < 1e-3 and abs(temp - temp_c) < 0.5:
            return value
    return default


def vc_guess(vdd, temp):
    return by_corner(VC_GUESS, vdd, temp, VC_GUESS_DEFAULT)


def vc_lock(vdd, temp):
    """vc where the loop run starts, or 0 for the trim."""
    return by_corner(VC_LOCK, vdd, temp, 0.0)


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


def gate_crossings(names, data, time):
    """Every cell's on/onb crossings, sorted, as (time, cell, edge) with edge on or off."""
    labelled = []
    for k in range(CELLS):
        drive = (column(names, data, f"v(xarray.xs{k}_on)")
                 - column(names, data, f"v(xarray.xs{k}_onb)"))
        labelled += [(at, k, "on") for at in rising_edges(time, drive, 0.0)]
        labelled += [(at, k, "off") for at in falling_edges(time, drive, 0.0)]
    labelled.sort()
    return labelled


def quiet_charges(path):
    """Gate crossings of a record and the charge into out at the quiet points between them.

    Every gate toggles whatever the mask, and each edge drives a displacement current into
    out that nets to almost no charge, so the charge is read only midway between successive
    crossings. The current into out is the negative of vout's.
    """
    names, data = read_record(path)
    time = data[:, 0]
    current = -column(names, data, "i(vout)")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    labelled = gate_crossings(names, data, time)
    crossings = np.array([at for at, _, _ in labelled])
    quiet = (crossings[1:] + crossings[:-1]) / 2
    return labelled, quiet, np.interp(quiet, time, charge), time[-1]


def step_times(quiet, held, steps):
    """Charge-equivalent time of the current step at each crossing index in `steps`.

    The quiet interval of crossing j runs from quiet[j - 1] to quiet[j]. A cell's step and its
    overshoot lie within its own interval and the one on either side, so the step's charge is
    taken over those three, and the levels before and after are the mean currents over the
    next interval out on either side. The ideal step at s carries the same charge.
    """
    times = []
    for index in steps:
        if index < 3 or index > len(quiet) - 3:
            raise MeasureError(f"step {index} has no quiet interval beside it")
        start, stop = quiet[index - 2], quiet[index + 1]
        before = (held[index - 2] - held[index - 3]) / (quiet[index - 2] - quiet[index - 3])
        after = (held[index + 2] - held[index + 1]) / (quiet[index + 2] - quiet[index + 1])
        carried = held[index + 1] - held[index - 2]
        times.append((after * stop - before * start - carried) / (after - before))
    return np.array(times)


def cell_steps(path, cells, baseline, cycles=2):
    """Step time less crossing, in ps, of each listed cell and edge over the last cycles.

    The record `baseline` has no cell selected. Its charge, which the gates' edges leave on
    out whatever the mask, is taken off at each quiet point, because a few tenths of a uA
    that alternate between the intervals of even and odd gates would move a step by ps.
    """
    labelled, quiet, held, end = quiet_charges(path)
    _, base_quiet, base_held, _ = quiet_charges(baseline)
    nearest = np.clip(np.searchsorted(base_quiet, quiet), 1, len(base_quiet) - 1)
    nearest -= (quiet - base_quiet[nearest - 1]) < (base_quiet[nearest] - quiet)
    first = end - (cycles + 0.5) * PERIOD
    chosen = [index for index, (at, k, _) in enumerate(labelled)
              if k in cells and at >= first and 3 <= index <= len(quiet) - 3]
    used = slice(min(chosen) - 3, max(chosen) + 3)
    if np.max(np.abs(quiet[used] - base_quiet[nearest[used]])) > 20e-12:
        raise MeasureError(f"the gate crossings of {path} and {baseline} do not match")
    held = held - base_held[nearest]
    steps = step_times(quiet, held, chosen)
    read = {}
    for index, step in zip(chosen, steps):
        at, k, edge = labelled[index]
        read.setdefault((k, edge), []).append(1e12 * (step - at))
    for k in cells:
        for edge in ("on", "off"):
            if len(read.get((k, edge), [])) < cycles:
                raise MeasureError(f"cell {k} has {len(read.get((k, edge), []))} {edge} steps "
                                   f"in {path}, need {cycles}")
    return {key: float(np.mean(values[-cycles:])) for key, values in read.items()}


def step_terms(paths, baseline, cycles=2):
    """Step time less the on/onb crossing, on and off, of every cell, in ps.

    Record g of `paths` has every fourth cell selected from cell g on, so that the intervals
    that a cell's step is read over hold no other cell's step.
    """
    terms = {"step_on_ps": np.full(CELLS, np.nan), "step_off_ps": np.full(CELLS, np.nan)}
    for group, path in enumerate(paths):
        read = cell_steps(path, range(group, CELLS, len(paths)), baseline, cycles)
        for (k, edge), value in read.items():
            terms[f"step_{edge}_ps"][k] = value
    return terms


def fill_by_parity(values, selected):
    """Cells outside `selected` take the mean of the selected cells of their own parity."""
    filled = np.array(values, dtype=float)
    for parity in (0, 1):
        read = [k for k in selected if k % 2 == parity]
        if not read:
            raise MeasureError(f"no selected cell of parity {parity}")
        mean = float(np.mean(filled[read]))
        for k in range(parity, CELLS, 2):
            if k not in selected:
                filled[k] = mean
    return filled


def read_raw_last(path):
    """Names and last point of an ngspice binary rawfile of real vectors."""
    with open(path, "rb") as handle:
        header = b""
        while not header.endswith(b"Binary:\n"):
            line = handle.readline()
            if not line:
                raise MeasureError(f"{path} has no binary section")
            header += line
        lines = header.decode("ascii", "replace").splitlines()
        count = points = None
        names = []
        for number, line in enumerate(lines):
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:") and "complex" in line:
                raise MeasureError(f"{path} holds complex data")
            elif line.startswith("Variables:"):
                names = [entry.split()[1] for entry in lines[number + 1:number + 1 + count]]
        if not count or not points or len(names) != count:
            raise MeasureError(f"{path} has a garbled header")
        start = handle.tell()
        handle.seek(start + (points - 1) * count * 8)
        last = np.frombuffer(handle.read(count * 8), dtype="<f8")
    if len(last) != count:
        raise MeasureError(f"{path} is cut short")
    return names, last


def write_start_state(raw, path, instance="xdut"):
    """Initial conditions of the whole circuit from the loop run's last point."""
    names, last = read_raw_last(raw)
    lines = []
    for name, value in zip(names, last):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node in NOT_STARTED or "#" in node or re.fullmatch(r"en\d+", node):
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{raw}: {node} is {value}")
        target = node if node in MAKSIN_PORTS else f"{instance}.{node}"
        lines.append(f".ic v({target})={value:.9g}")
    if len(lines) < 100:
        raise MeasureError(f"{raw} holds only {len(lines)} nodes")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(lines)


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
    """The model's parameter file. Weights and conductances are one value or one per cell.

    Step terms not in `timing` are written as zero, the ideal step at the crossing.
    """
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
    for key in ("step_on_ps", "step_off_ps"):
        values = timing.get(key, np.zeros(CELLS))
        lines += [f"{key} {k} {values[k]:.4f}" for k in range(CELLS)]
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
