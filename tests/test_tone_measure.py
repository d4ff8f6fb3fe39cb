"""Tests of benches/tone_measure.py on transient records built here."""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tone_measure.py"

PERIOD = 10e-9
HALF = PERIOD / 2
OMEGA = 2 * np.pi / PERIOD
VDD = 1.8
RESET = 20e-9
CYCLES = 16
TOTAL = 64
CLOCK_PHASE = 2e-9
RAMP = 60e-12
OUT_EDGE = 120e-12
NAMES = ["time", "v(tap0)", "v(tap32)", "v(out)", "v(outn)", "i(vsupply)"]
FIGURES = ["span_error_pct", "span_ripple_pct", "start_span_pct", "lock_cycles",
           "fundamental_mv", "hd2_dbc", "hd3_dbc", "differential_fundamental_mv",
           "differential_hd2_dbc", "differential_hd3_dbc", "idd_ma"]

A1 = 0.25
OUTN_LEVEL = 3.0
OUTN_GAIN = 0.9
OUTN_SECOND = 2e-3
OUTN_THIRD = 5e-3

IDD_BASE = 1.5e-3
IDD_RIPPLE = 0.3e-3
IDD_PULSE = 5e-3
PULSE_HALF_WIDTH = 100e-12
IDD_MEAN_MA = 1e3 * (IDD_BASE + IDD_PULSE * PULSE_HALF_WIDTH / PERIOD)

spec = importlib.util.spec_from_file_location("tone_measure", SCRIPT)
tone_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tone_measure)


# waveforms

def stepped(edges, start=0.0, ramp=RAMP, corners=2):
    """Steps with raised-cosine edges drawn through `corners` points; two make a ramp."""
    fraction = np.linspace(0, 1, corners)
    shape = 0.5 - 0.5 * np.cos(np.pi * fraction)
    times, levels = [], []
    level = start
    for at, height in sorted(edges):
        times.extend(at + ramp * (fraction - 0.5))
        levels.extend(level + height * shape)
        level += height
    times = np.array(times)
    assert np.all(np.diff(times) > 0), "ramps overlap"
    return times, np.array(levels)


def clock(spans, slow=RAMP):
    tap0, tap32 = [], []
    for k, span in enumerate(spans):
        rise = k * PERIOD + CLOCK_PHASE
        tap0 += [(rise, VDD), (rise + HALF, -VDD)]
        if span is not None:
            tap32 += [(rise + span, VDD), (rise + span + HALF, -VDD)]
    return stepped(tap0), stepped(tap32, ramp=slow)


def tone(a1=A1, hd2=-40.0, hd3=-35.0, settle=0.0):
    """Sine with known harmonics, weaker and more distorted before `settle`."""
    a2 = a1 * 10 ** (hd2 / 20)
    a3 = a1 * 10 ** (hd3 / 20)

    def out(t):
        early = t < settle
        return (VDD - 0.27 + np.where(early, 0.8, 1.0) * a1 * np.sin(OMEGA * t)
                + a2 * np.sin(2 * OMEGA * t + 0.7)
                + np.where(early, 3.0, 1.0) * a3 * np.sin(3 * OMEGA * t - 1.1))
    return out


def quadrature(second=OUTN_SECOND, third=OUTN_THIRD):
    """Second and third harmonics a quarter turn from those of tone()."""
    def added(t):
        return second * np.cos(2 * OMEGA * t + 0.7) + third * np.cos(3 * OMEGA * t - 1.1)
    return added


def complement(out, gain=OUTN_GAIN, added=None):
    """Out mirrored about OUTN_LEVEL at `gain`, plus `added`."""
    added = added or quadrature()

    def outn(t):
        return OUTN_LEVEL - gain * sample(out, t) + added(t)
    return outn


def pair_dbc(hd, added, gain=OUTN_GAIN, a1=A1):
    """Harmonic of out - outn, dBc: out's part scales with 1 + gain, outn's adds in quadrature."""
    share = (1 + gain) * a1 * 10 ** (hd / 20)
    return 20 * np.log10(np.hypot(share, added) / ((1 + gain) * a1))


def supply(total, sign=-1, settle=0.0):
    """Current pulses at every clock edge on a rippled floor, ngspice sign by default."""
    centres = np.arange(total + 1) * PERIOD + CLOCK_PHASE + 0.5e-9
    corners = (centres[:, None] + [-PULSE_HALF_WIDTH, 0, PULSE_HALF_WIDTH]).ravel()
    heights = np.tile([0.0, IDD_PULSE, 0.0], total + 1)

    def current(t):
        floor = IDD_BASE + IDD_RIPPLE * np.sin(2 * OMEGA * t + 0.3) + 1e-3 * (t < settle)
        return sign * (floor + np.interp(t, corners, heights))

    # Dense points on the pulses make a plain sample mean overshoot.
    dense = (centres[:, None] + np.linspace(-PULSE_HALF_WIDTH, PULSE_HALF_WIDTH, 21)).ravel()
    return current, dense


def steady(span, total=TOTAL):
    return [span] * total


def converging(total=TOTAL):
    """Span from 0.6 H at the first edge after reset to 1.012 H, then +-0.2% ripple."""
    spans = []
    for k in range(total):
        span = 0.5 * HALF if k < 2 else HALF * (1.012 - 0.412 * np.exp(-(k - 2) / 3))
        if k >= 30:
            span += 0.002 * HALF * (1 if k % 2 == 0 else -1)
        spans.append(span)

    # The cycle just before the window is still locked but far off the mean,
    # so a window one cycle too long shows.
    spans[total - CYCLES - 1] = 1.025 * HALF
    return spans


def sample(signal, time):
    if isinstance(signal, tuple):
        return np.interp(time, *signal)
    return signal(time)


# records

def build(spans, out=None, outn=None, current=None, total=TOTAL, tail=0.0, slow=RAMP, seed=1):
    tap0, tap32 = clock(spans, slow)
    out = out or tone()
    outn = outn or complement(out)
    current, current_points = current or supply(total)
    t_end = total * PERIOD + tail

    rng = np.random.default_rng(seed)
    step = PERIOD / 300
    base = np.arange(0, t_end, step)
    base = base + rng.uniform(-0.4, 0.4, base.size) * step
    points = [base, [0.0, t_end], tap0[0], tap32[0], current_points]
    if isinstance(out, tuple):
        points.append(out[0])
    time = np.unique(np.concatenate(points))
    time = time[(time >= 0) & (time <= t_end)]
    time = time[np.append(True, np.diff(time) > 1e-15)]

    data = np.column_stack([time, sample(tap0, time), sample(tap32, time),
                            sample(out, time), sample(outn, time), sample(current, time)])
    return list(NAMES), data


def write(path, names, data):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ", newline=" \n")
    return path


def record(path, spans, **options):
    return write(path, *build(spans, **options))


# running

def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"stray stdout line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


@pytest.fixture
def run(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def run(*arguments, vdd=VDD):
        argv = [str(argument) for argument in arguments]
        if vdd is not None:
            argv = ["--vdd", str(vdd)] + argv
        try:
            code = tone_measure.main(argv)
        except SystemExit as stop:
            code = stop.code
        stdout, stderr = capsys.readouterr()
        return code, parse(stdout), stderr
    return run


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    # Tone and supply change just before the window, so a window one cycle
    # long or in the wrong place shows.
    settle = (TOTAL - CYCLES) * PERIOD - 1e-9
    return record(tmp_path_factory.mktemp("nominal") / "tone.dat", converging(),
                  out=tone(settle=settle), current=supply(TOTAL, settle=settle))


# synthetic record

def test_nominal_figures(run, nominal):
    code, figures, stderr = run(nominal)
    assert code == 0, stderr
    assert list(figures) == FIGURES
    assert figures["span_error_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["span_ripple_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["start_span_pct"] == pytest.approx(60.0, abs=1e-3)
    assert figures["lock_cycles"] == 9
    assert figures["fundamental_mv"] == pytest.approx(250.0, abs=0.2)
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-35.0, abs=0.1)
    assert figures["differential_fundamental_mv"] == pytest.approx(475.0, abs=0.4)
    assert figures["differential_hd2_dbc"] == pytest.approx(pair_dbc(-40.0, OUTN_SECOND), abs=0.1)
    assert figures["differential_hd3_dbc"] == pytest.approx(pair_dbc(-35.0, OUTN_THIRD), abs=0.1)
    assert figures["idd_ma"] == pytest.approx(IDD_MEAN_MA, rel=1e-3)


def test_command_line(nominal):
    environment = dict(os.environ, SIGNOFF_DIR=str(nominal.parent), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert list(parse(done.stdout)) == FIGURES


def test_period_option_scales_record(run, tmp_path):
    names, data = build(converging(), out=tone(), current=supply(TOTAL))
    data[:, 0] *= 2
    path = write(tmp_path / "slow.dat", names, data)
    code, figures, stderr = run("--period", 2 * PERIOD, "--reset", 2 * RESET, path)
    assert code == 0, stderr
    assert figures["span_error_pct"] == pytest.approx(1.2, abs=1e-3)
    assert figures["lock_cycles"] == 9
    assert figures["hd3_dbc"] == pytest.approx(-35.0, abs=0.1)
    assert figures["differential_hd3_dbc"] == pytest.approx(pair_dbc(-35.0, OUTN_THIRD), abs=0.1)
    assert figures["idd_ma"] == pytest.approx(IDD_MEAN_MA, rel=1e-3)


@pytest.mark.parametrize("reset, start", [
    (RESET, 60.0),
    (0.0, 50.0),
    (25e-9, 100 * (1.012 - 0.412 * np.exp(-1 / 3))),
])
def test_start_span_follows_reset(run, nominal, reset, start):
    code, figures, stderr = run("--reset", reset, nominal)
    assert code == 0, stderr
    assert figures["start_span_pct"] == pytest.approx(start, abs=1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_idd_is_delivered_current(run, tmp_path, sign):
    path = record(tmp_path / "tone.dat", steady(HALF), current=supply(TOTAL, sign))
    code, figures, stderr = run(path)
    assert code == 0, stderr
    assert figures["idd_ma"] == pytest.approx(-sign * IDD_MEAN_MA, rel=1e-3)


# differential pair

@pytest.mark.parametrize("second, third", [(0.0, 0.0), (4e-3, 1e-3), (1e-2, 2e-2)])
def test_differential_harmonics_from_known_outn(run, tmp_path, second, third):
    outn = complement(tone(), added=quadrature(second, third))
    path = record(tmp_path / "tone.dat", steady(HALF), outn=outn)
    code, figures, stderr = run(path)
    assert code == 0, stderr
    assert figures["differential_fundamental_mv"] == pytest.approx(475.0, abs=0.4)
    assert figures["differential_hd2_dbc"] == pytest.approx(pair_dbc(-40.0, second), abs=0.1)
    assert figures["differential_hd3_dbc"] == pytest.approx(pair_dbc(-35.0, third), abs=0.1)
    assert figures["fundamental_mv"] == pytest.approx(250.0, abs=0.2)
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(-35.0, abs=0.1)


@pytest.mark.parametrize("gain", [0.5, 1.0, 1.2])
def test_differential_fundamental_follows_outn_swing(run, tmp_path, gain):
    path = record(tmp_path / "tone.dat", steady(HALF), outn=complement(tone(), gain))
    code, figures, stderr = run(path)
    assert code == 0, stderr
    assert figures["differential_fundamental_mv"] == pytest.approx(1e3 * (1 + gain) * A1, abs=0.4)
    assert figures["differential_hd3_dbc"] == pytest.approx(
        pair_dbc(-35.0, OUTN_THIRD, gain), abs=0.1)


def test_even_harmonic_common_to_both_sides_cancels(run, tmp_path):
    second = A1 * 10 ** (-40 / 20)
    common = complement(tone(), 1.0, lambda t: 2 * second * np.sin(2 * OMEGA * t + 0.7))
    code, figures, stderr = run(record(tmp_path / "tone.dat", steady(HALF), outn=common))
    assert code == 0, stderr
    assert figures["hd2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["differential_fundamental_mv"] == pytest.approx(500.0, abs=0.4)
    assert figures["differential_hd2_dbc"] < -100
    assert figures["differential_hd3_dbc"] == pytest.approx(-35.0, abs=0.1)


def test_differential_harmonics_judge_the_window(run, tmp_path):
    # Outn carries five times the third harmonic until just before the window,
    # so a window in the wrong place shows.
    settle = (TOTAL - CYCLES) * PERIOD - 1e-9
    early = quadrature(OUTN_SECOND, 5 * OUTN_THIRD)
    late = quadrature()

    def added(t):
        return np.where(t < settle, early(t), late(t))

    path = record(tmp_path / "tone.dat", steady(HALF), outn=complement(tone(), added=added))
    code, figures, stderr = run(path)
    assert code == 0, stderr
    assert figures["differential_hd3_dbc"] == pytest.approx(pair_dbc(-35.0, OUTN_THIRD), abs=0.1)


def test_outn_equal_to_out_fails_differential_ratios(run, tmp_path):
    names, data = build(steady(HALF))
    data[:, names.index("v(outn)")] = data[:, names.index("v(out)")]
    code, figures, stderr = run(write(tmp_path / "tone.dat", names, data))
    assert code != 0
    assert figures["differential_fundamental_mv"] == 0
    assert "differential_hd2_dbc" not in figures
    assert "differential_hd3_dbc" not in figures
    assert "differential_hd2_dbc" in stderr
    assert figures["hd3_dbc"] == pytest.approx(-35.0, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(IDD_MEAN_MA, rel=1e-3)


# span sign and edges

@pytest.mark.parametrize("lag, error", [(1.025, 2.5), (0.975, -2.5)])
def test_span_error_sign(run, tmp_path, lag, error):
    code, figures, stderr = run(record(tmp_path / "tone.dat", steady(lag * HALF)))
    assert code == 0, stderr
    assert figures["span_error_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["span_ripple_pct"] == pytest.approx(0.0, abs=1e-3)


def test_swapped_taps_change_answers(run, tmp_path):
    names, data = build(steady(1.02 * HALF))
    straight = write(tmp_path / "straight.dat", names, data)
    names[1], names[2] = names[2], names[1]
    swapped = write(tmp_path / "swapped.dat", names, data)

    _, forward, _ = run(straight)
    _, backward, _ = run(swapped)
    assert forward["span_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert backward["span_error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_edges_cross_at_half_vdd(run, tmp_path):
    # A slow tap32 edge moves its crossing with the threshold, so a span
    # measured at any level other than vdd/2 comes out long or short.
    path = write(tmp_path / "tone.dat", *build(steady(HALF), slow=400e-12))
    code, figures, stderr = run(path)
    assert code == 0, stderr
    assert figures["span_error_pct"] == pytest.approx(0.0, abs=1e-3)

    code, figures, stderr = run(path, vdd=2.0)
    shift = (1.0 / VDD - 0.5) * (400e-12 - RAMP)
    assert figures["span_error_pct"] == pytest.approx(100 * shift / HALF, abs=1e-3)


def test_cycle_cut_by_record_end_is_not_judged(run, tmp_path):
    spans = converging(TOTAL + 1)
    path = record(tmp_path / "tone.dat", spans, total=TOTAL, tail=4e-9)
    code, figures, stderr = run(path)
    assert code == 0, stderr
    window = np.array(spans[-CYCLES - 1:-1])
    assert figures["span_error_pct"] == pytest.approx(100 * (window.mean() / HALF - 1), abs=1e-3)
    assert figures["span_ripple_pct"] == pytest.approx(100 * np.ptp(window) / HALF, abs=1e-3)


def test_lock_counts_cycles_from_power_up(run, tmp_path):
    spans = [0.9 * HALF] * 40 + [1.01 * HALF] * (TOTAL - 40)
    spans[20] = 1.0 * HALF
    spans[39] = 0.96 * HALF
    spans[40] = 0.972 * HALF
    spans[50] = 1.029 * HALF
    code, figures, stderr = run(record(tmp_path / "tone.dat", spans))
    assert code == 0, stderr
    assert figures["lock_cycles"] == 40


def test_lock_fails_when_last_cycle_is_out(run, tmp_path):
    spans = steady(HALF)
    spans[-1] = 1.05 * HALF
    code, figures, stderr = run(record(tmp_path / "tone.dat", spans))
    assert code != 0
    assert "lock_cycles" not in figures
    assert "span_error_pct" in figures
    assert "lock_cycles" in stderr


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_is_max_minus_min(run, tmp_path, order):
    pattern = [0.1, 0.0, 0.05, 0.3, 0.1, 0.0, -0.2, 0.1,
               0.15, 0.05, 0.0, 0.2, 0.1, -0.1, 0.0, 0.05][::order]
    spans = [HALF] * (TOTAL - CYCLES) + [HALF * (1 + offset / 100) for offset in pattern]
    code, figures, stderr = run(record(tmp_path / "tone.dat", spans))
    assert code == 0, stderr
    assert figures["span_ripple_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["span_error_pct"] == pytest.approx(np.mean(pattern), abs=1e-3)

    code, figures, stderr = run("--cycles", 8, tmp_path / "tone.dat")
    assert code == 0, stderr
    last = pattern[-8:]
    assert figures["span_ripple_pct"] == pytest.approx(max(last) - min(last), abs=1e-3)


def test_missing_tap32_edge_in_window_fails(run, tmp_path):
    spans = steady(HALF)
    spans[TOTAL - 5] = None
    code, figures, stderr = run(record(tmp_path / "tone.dat", spans))
    assert code != 0
    assert "span_error_pct" not in figures
    assert "span_ripple_pct" not in figures
    assert figures["start_span_pct"] == pytest.approx(100.0, abs=1e-3)
    assert figures["lock_cycles"] == TOTAL - 4


def test_missing_tap32_edge_before_window_delays_lock(run, tmp_path):
    spans = steady(HALF)
    spans[30] = None
    code, figures, stderr = run(record(tmp_path / "tone.dat", spans))
    assert code == 0, stderr
    assert figures["lock_cycles"] == 31
    assert figures["span_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_edge_in_flight_at_reset_end_is_not_paired(run, tmp_path):
    # The tap0 edge of cycle 1 leaves a slow line (span 10.5 ns) after the tap0 edge of
    # cycle 2, the first judged one, whose own span is 74% of T/2.
    names, data = build(steady(HALF))
    time = data[:, 0]
    tap0_edges, tap32_edges = [], []
    for k in range(TOTAL):
        rise = k * PERIOD + CLOCK_PHASE
        tap0_edges += [(rise, VDD), (rise + HALF, -VDD)]
    stale = PERIOD + CLOCK_PHASE + 10.5e-9
    first = 2 * PERIOD + CLOCK_PHASE + 0.74 * HALF
    tap32_edges += [(CLOCK_PHASE + 0.5 * HALF, VDD), (CLOCK_PHASE + 1.5 * HALF, -VDD)]
    tap32_edges += [(stale, VDD), (stale + 1.2e-9, -VDD)]
    tap32_edges += [(first, VDD), (first + HALF, -VDD)]
    for k in range(3, TOTAL):
        rise = k * PERIOD + CLOCK_PHASE + HALF
        tap32_edges += [(rise, VDD), (rise + HALF, -VDD)]
    points = np.unique(np.concatenate([time] + [stepped(edges)[0]
                                                for edges in (tap0_edges, tap32_edges)]))
    points = points[(points >= 0) & (points <= time[-1])]
    columns = [np.interp(points, time, data[:, index]) for index in range(data.shape[1])]
    columns[0] = points
    columns[1] = sample(stepped(tap0_edges), points)
    columns[2] = sample(stepped(tap32_edges), points)
    code, figures, stderr = run(write(tmp_path / "tone.dat", names, np.column_stack(columns)))
    assert code == 0, stderr
    assert figures["start_span_pct"] == pytest.approx(74.0, abs=1e-3)
    assert figures["span_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["lock_cycles"] == 3


# harmonics of stepped waveforms

def staircase(steps=17, step=0.028, duty_walk=0.0, total=24):
    """Sine quantized to `steps` cells, each on for half the period."""
    amplitude = 1.047 * steps * step / 2
    levels = (np.arange(1, steps + 1) - 0.5 - steps / 2) * step
    turn_on = np.arcsin(levels / amplitude) / OMEGA
    edges = []
    for k in range(-1, total + 1):
        for n, at in enumerate(turn_on):
            begin = k * PERIOD + at + 0.37e-9
            edges += [(begin, step), (begin + HALF + n * duty_walk, -step)]
    return stepped(edges, VDD - 0.27 - steps * step, OUT_EDGE, corners=9)


def triangle(step=0.02, total=24):
    edges = []
    for k in range(-1, total + 1):
        for n in range(32):
            begin = k * PERIOD + n * PERIOD / 64 + 0.37e-9
            edges += [(begin, step), (begin + HALF, -step)]
    return stepped(edges, VDD - 0.27 - 32 * step, OUT_EDGE, corners=9)


def direct_dft(signal, t_end, points=1 << 16):
    """Peak amplitudes of harmonics 1 to 3 over the last period, by a plain sum."""
    time = t_end - PERIOD + np.arange(points) * PERIOD / points
    volts = sample(signal, time)
    volts = volts - volts.mean()
    return [2 * abs(np.sum(volts * np.exp(-1j * k * OMEGA * time))) / points
            for k in (1, 2, 3)]


def stepped_figures(run, path, out, total=24):
    record(path, steady(HALF, total), out=out, total=total)
    code, figures, stderr = run(path)
    assert code == 0, stderr
    return figures, direct_dft(out, total * PERIOD)


def test_sine_staircase_against_direct_dft(run, tmp_path):
    figures, (a1, a2, a3) = stepped_figures(run, tmp_path / "tone.dat", staircase())
    assert figures["fundamental_mv"] == pytest.approx(1e3 * a1, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(a3 / a1), abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(-40.5, abs=1.0)

    # Cells on for exactly half the period make no even harmonics.
    assert figures["hd2_dbc"] < -100
    assert 20 * np.log10(a2 / a1) < -100


def test_duty_walk_staircase_against_direct_dft(run, tmp_path):
    out = staircase(duty_walk=2e-12)
    figures, (a1, a2, a3) = stepped_figures(run, tmp_path / "tone.dat", out)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(a2 / a1), abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(a3 / a1), abs=0.5)
    assert -60 < figures["hd2_dbc"] < -40


def test_triangle_against_direct_dft(run, tmp_path):
    figures, (a1, a2, a3) = stepped_figures(run, tmp_path / "tone.dat", triangle())
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(a3 / a1), abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(20 * np.log10(1 / 9), abs=0.3)
    assert figures["fundamental_mv"] == pytest.approx(1e3 * a1, abs=0.5)


# column names

def test_prefixed_names_any_case(run, tmp_path):
    names, data = build(converging())
    plain = write(tmp_path / "plain.dat", names, data)
    names = ["TIME", "V(XDUT.TAP0)", "v(xdut.tap32)", "V(Out)", "V(XDUT.OUTN)", "i(v.xdut.vsupply)"]
    prefixed = write(tmp_path / "prefixed.dat", names, data)
    code, figures, stderr = run(prefixed)
    assert code == 0, stderr
    assert figures == run(plain)[1]


def test_similar_names_are_not_taken(run, tmp_path):
    names, data = build(steady(HALF))
    names += ["v(vout)", "v(xtap0)", "i(vsupply2)", "v(voutn)", "v(outn2)"]
    data = np.column_stack([data, data[:, 1:4], data[:, [3, 3]]])
    code, figures, stderr = run(write(tmp_path / "tone.dat", names, data))
    assert code == 0, stderr
    assert figures["span_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["differential_fundamental_mv"] == pytest.approx(475.0, abs=0.4)


@pytest.mark.parametrize("column, key", [(1, "tap0"), (4, "outn")])
def test_ambiguous_column_fails(run, tmp_path, column, key):
    names, data = build(steady(HALF))
    names[column] = f"v(xa.{key})"
    names.append(f"v(xb.{key})")
    data = np.column_stack([data, data[:, column]])
    code, figures, stderr = run(write(tmp_path / "tone.dat", names, data))
    assert code != 0
    assert figures == {}
    assert key in stderr


@pytest.mark.parametrize("name, key", [("i(vsupply)", "supply"), ("v(outn)", "outn")])
def test_missing_column_fails(run, tmp_path, name, key):
    names, data = build(steady(HALF))
    kept = [index for index, column in enumerate(names) if column != name]
    code, figures, stderr = run(write(tmp_path / "tone.dat", [names[index] for index in kept],
                                      data[:, kept]))
    assert code != 0
    assert figures == {}
    assert key in stderr


# garbled input

@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return build(steady(HALF), total=20)


def garble(path, names, data, line, text):
    write(path, names, data)
    lines = path.read_text().splitlines(keepends=True)
    lines[line] = text
    path.write_text("".join(lines))
    return path


def test_duplicate_time_stamps_are_merged(run, small, tmp_path):
    names, data = small
    data = np.insert(data, 500, data[500], axis=0)
    code, figures, stderr = run(write(tmp_path / "tone.dat", names, data))
    assert code == 0, stderr


@pytest.mark.parametrize("text", [
    " 1.00000000e-09  abc  1.0  1.0  1.0  1.0\n",
    " 1.00000000e-09  nan  1.0  1.0  1.0  1.0\n",
    " 1.00000000e-09  1.0  1.0  1.0  1.0\n",
    " 1.00000000e-07  1.0  1.0  1.0  1.0  1.0\n",
])
def test_bad_row_fails(run, small, tmp_path, text):
    names, data = small
    path = garble(tmp_path / "tone.dat", names, data, 1000, text)
    code, figures, stderr = run(path)
    assert code != 0
    assert figures == {}
    assert ":1001:" in stderr or ":1002:" in stderr


@pytest.mark.parametrize("content", [
    "",
    "\n\n",
    "time v(tap0) v(tap32) v(out) v(outn) i(vsupply)\n",
    "time v(tap0) v(tap32) v(out) v(outn) i(vsupply)\n0 0 0 0 0 0\n",
    "0 0 0 0 0 0\n1e-9 0 0 0 0 0\n2e-9 0 0 0 0 0\n",
])
def test_empty_or_headless_file_fails(run, tmp_path, content):
    path = tmp_path / "tone.dat"
    path.write_text(content)
    code, figures, stderr = run(path)
    assert code != 0
    assert figures == {}
    assert stderr


def test_missing_file_fails(run, tmp_path):
    code, figures, stderr = run(tmp_path / "none.dat")
    assert code != 0
    assert figures == {}
    assert "cannot read" in stderr


def test_record_short_after_reset_fails(run, tmp_path):
    path = record(tmp_path / "tone.dat", steady(HALF, 30), total=30)
    code, figures, stderr = run("--reset", 150e-9, path)
    assert code != 0
    assert figures == {}


def test_record_shorter_than_window_fails(run, tmp_path):
    path = record(tmp_path / "tone.dat", steady(HALF, 12), total=12)
    code, figures, stderr = run(path)
    assert code != 0
    assert figures == {}


def test_vdd_from_environment(run, nominal, monkeypatch):
    expected = run(nominal)[1]
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, figures, stderr = run(nominal, vdd=None)
    assert code == 0, stderr
    assert figures == expected


def test_vdd_is_required(run, nominal):
    code, figures, stderr = run(nominal, vdd=None)
    assert code != 0
    assert figures == {}
    assert "SIGNOFF_VDD" in stderr


def test_file_is_required(run):
    code, figures, stderr = run()
    assert code != 0
    assert "SIGNOFF_DIR" in stderr


def test_command_line_failure_prints_nothing(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_VDD", "SIGNOFF_DIR")}
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat")],
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr
