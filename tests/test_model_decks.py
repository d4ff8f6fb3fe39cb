"""Tests of the measurements that feed the real-number model and the yield."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_bench  # noqa: E402
import model_decks as decks  # noqa: E402
import yield_bench  # noqa: E402
from tone_measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 10e-9
STEP = 1e-12
EDGE = 20e-12


def square(time, rises, falls, high_first=False):
    """0 to VDD square wave with linear 20 ps edges centred on the given crossing times."""
    level = np.full_like(time, VDD if high_first else 0.0)
    for at in sorted([(t, 1) for t in rises] + [(t, -1) for t in falls]):
        ramp = np.clip((time - at[0]) / EDGE + 0.5, 0, 1)
        level = level + at[1] * VDD * ramp if at[1] > 0 else level - VDD * ramp
    return np.clip(level, 0, VDD)


def write(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def array_record(path, stage_up, stage_down, gate_on, gate_off, cycles=4, start=0.5e-9,
                 clock_delay=0.3e-9, duty=0.5, mask=(1 << 32) - 1):
    """Taps whose rising-wave edges are spaced by stage_up and falling-wave edges by stage_down."""
    time = np.arange(0, cycles * PERIOD + 0.4e-9, STEP)
    names, columns = ["v(clk)"], [time]
    clocks = [start - clock_delay + n * PERIOD for n in range(cycles + 1)]
    columns.append(square(time, clocks, [c + duty * PERIOD for c in clocks]))
    ups = np.concatenate([[0.0], np.cumsum(stage_up)])
    downs = np.concatenate([[0.0], np.cumsum(stage_down)])
    waves = [(start + n * PERIOD, start + n * PERIOD + duty * PERIOD) for n in range(-1, cycles + 1)]
    for k in range(33):
        up = [a + ups[k] for a, _ in waves]
        down = [b + downs[k] for _, b in waves]
        # even taps rise on the rising wave, odd taps fall
        rises, falls = (up, down) if k % 2 == 0 else (down, up)
        names.append(f"v(xarray.tap{k})")
        columns.append(square(time, rises, falls, high_first=k % 2 == 1))
    for k in range(32):
        on = [a + ups[k] + gate_on[k] for a, _ in waves]
        off = [b + downs[k] + gate_off[k] for _, b in waves]
        drive = square(time, on, off)
        if not mask >> k & 1:
            # an unselected cell's gate holds on high in even slices and low in odd ones
            drive = np.full_like(time, 0.0 if k % 2 else VDD)
        names += [f"v(xarray.xs{k}_on)", f"v(xarray.xs{k}_onb)"]
        columns += [drive, VDD - drive]
    write(path, names, columns)


def test_array_timing_scales_tap32_to_half_period(tmp_path):
    stage = np.full(32, 160e-12)
    gate_on = np.where(np.arange(32) % 2, 230e-12, 170e-12)
    gate_off = np.where(np.arange(32) % 2, 172e-12, 187e-12)
    path = tmp_path / "array.dat"
    array_record(path, stage, stage * 1.02, gate_on, gate_off)
    timing = decks.array_timing(str(path), VDD, mask=(1 << 32) - 1)
    assert timing["tap_rise_ps"][0] == pytest.approx(0, abs=0.01)
    assert timing["tap_rise_ps"][32] == pytest.approx(5000, abs=0.01)
    assert timing["tap_rise_ps"][16] == pytest.approx(2500, abs=0.2)
    # the falling wave is 2% slower than the rising one and keeps the same scale
    assert timing["tap_fall_ps"][32] == pytest.approx(5100, abs=0.3)
    assert timing["gate_on_ps"][:2] == pytest.approx([170, 230], abs=0.3)
    assert timing["gate_off_ps"][:2] == pytest.approx([187, 172], abs=0.3)
    assert timing["clock_to_tap0_ps"] == pytest.approx(300, abs=0.3)


def test_array_timing_fills_unselected_cells_by_parity(tmp_path):
    stage = np.full(32, 156.25e-12)
    gate_on = np.where(np.arange(32) % 2, 230e-12, 170e-12)
    path = tmp_path / "array.dat"
    array_record(path, stage, stage, gate_on, gate_on)
    timing = decks.array_timing(str(path), VDD, mask=0b1100)
    assert timing["gate_on_ps"][2] == pytest.approx(170, abs=0.3)
    assert timing["gate_on_ps"][30] == pytest.approx(170, abs=0.3)
    assert timing["gate_on_ps"][31] == pytest.approx(230, abs=0.3)
    with pytest.raises(MeasureError):
        decks.array_timing(str(path), VDD, mask=0b100)


def test_array_timing_reads_every_tap_with_the_sine_mask(tmp_path):
    stage = np.linspace(150e-12, 162e-12, 32)
    gate_on = np.where(np.arange(32) % 2, 230e-12, 170e-12)
    gate_off = np.where(np.arange(32) % 2, 172e-12, 187e-12)
    path = tmp_path / "array.dat"
    array_record(path, stage, stage, gate_on, gate_off, mask=decks.MASK)
    timing = decks.array_timing(str(path), VDD)
    scale = 5e-9 / stage.sum()
    expected = 1e12 * scale * np.concatenate([[0.0], np.cumsum(stage)])
    assert timing["tap_rise_ps"] == pytest.approx(expected, abs=0.3)
    assert timing["tap_fall_ps"] == pytest.approx(expected, abs=0.3)
    assert timing["gate_on_ps"][0] == pytest.approx(170, abs=0.3)
    assert timing["gate_on_ps"][1] == pytest.approx(230, abs=0.3)
    assert timing["gate_off_ps"][31] == pytest.approx(172, abs=0.3)


def test_stage_spread_reads_rise_and_fall_apart(tmp_path):
    rng = np.random.default_rng(3)
    mean = 156.25e-12
    rise = mean * (1 + 0.02 * rng.standard_normal(32))
    fall = mean * (1 + 0.05 * rng.standard_normal(32))
    # stage j rises on the rising wave when j is even (stages counted from 1)
    stages = np.arange(1, 33)
    up = np.where(stages % 2 == 0, rise, fall)
    down = np.where(stages % 2 == 0, fall, rise)
    path = tmp_path / "array.dat"
    array_record(path, up, down, np.full(32, 0.1e-9), np.full(32, 0.1e-9))
    timing = decks.array_timing(str(path), VDD, mask=(1 << 32) - 1)
    rise_sigma, fall_sigma = yield_bench.stage_spread(timing["tap_rise_ps"], timing["tap_fall_ps"])
    relative = lambda values: np.concatenate([values[stages % 2 == 0] / values[stages % 2 == 0].mean(),
                                              values[stages % 2 == 1] / values[stages % 2 == 1].mean()]) - 1
    expected_rise = np.sqrt(np.sum(relative(rise) ** 2) / 30)
    expected_fall = np.sqrt(np.sum(relative(fall) ** 2) / 30)
    assert rise_sigma == pytest.approx(expected_rise, rel=0.03)
    assert fall_sigma == pytest.approx(expected_fall, rel=0.03)
    assert fall_sigma > 1.8 * rise_sigma


def test_cell_currents_take_conductance_with_its_sign(tmp_path):
    log = tmp_path / "array_mismatch.log"
    lines = [f"cell{k} = {40e-6 + k * 1e-8:.6E} {40e-6 + k * 1e-8 + 5e-10:.6E}" for k in range(32)]
    log.write_text("noise\n" + "\n".join(reversed(lines)) + "\n")
    weight, conductance = yield_bench.cell_currents(str(log))
    assert weight[0] == pytest.approx(40.0)
    assert weight[31] == pytest.approx(40.31)
    assert conductance == pytest.approx(np.full(32, 0.01), rel=1e-3)


def test_cell_currents_fail_on_missing_or_garbled_cells(tmp_path):
    log = tmp_path / "array_mismatch.log"
    log.write_text("\n".join(f"cell{k} = 4E-05 4E-05" for k in range(31)) + "\n")
    with pytest.raises(MeasureError):
        yield_bench.cell_currents(str(log))
    log.write_text("\n".join(f"cell{k} = 4E-05 x4E-05" for k in range(32)) + "\n")
    with pytest.raises(MeasureError):
        yield_bench.cell_currents(str(log))


def test_loop_spans_and_duty(tmp_path):
    time = np.arange(0, 8 * PERIOD, STEP)
    starts = [0.5e-9 + n * PERIOD for n in range(8)]
    spans = [5e-9 * (1 + 0.01 * 0.5 ** n) for n in range(8)]
    tap0 = square(time, starts, [s + 4.9e-9 for s in starts])
    tap32 = square(time, [s + d for s, d in zip(starts, spans)],
                   [s + d + 5e-9 for s, d in zip(starts, spans)])
    path = tmp_path / "loop_span.dat"
    write(path, ["v(xarray.tap0)", "v(xarray.tap32)"], [time, tap0, tap32])
    measured, highs = decks.loop_spans(str(path), VDD)
    assert measured[:3] == pytest.approx(spans[:3], abs=0.2e-12)
    assert highs == pytest.approx(np.full(len(highs), 4.9e-9), abs=0.2e-12)


def test_whole_circuit_reads_a_known_tone(tmp_path):
    time = np.arange(0, 24 * PERIOD, 5e-12)
    omega = 2 * np.pi / PERIOD
    out = 1.5 + 0.24 * np.sin(omega * time) + 0.24 * 10 ** (-50 / 20) * np.sin(3 * omega * time + 1)
    out += 0.24 * 10 ** (-40 / 20) * np.sin(2 * omega * time)
    starts = [0.3e-9 + n * PERIOD for n in range(24)]
    tap0 = square(time, starts, [s + 5e-9 for s in starts])
    tap32 = square(time, [s + 5.01e-9 for s in starts], [s + 10.01e-9 for s in starts[:-1]])
    write(tmp_path / "tone_near_lock.dat",
          ["v(xdut.xarray.tap0)", "v(xdut.xarray.tap32)", "v(out)"], [time, tap0, tap32, out])
    tone = model_bench.whole_circuit(str(tmp_path), VDD)
    assert tone["hd3_dbc"] == pytest.approx(-50, abs=0.05)
    assert tone["hd2_dbc"] == pytest.approx(-40, abs=0.05)
    assert tone["fundamental_mv"] == pytest.approx(240, abs=0.1)
    assert tone["span_error_pct"] == pytest.approx(0.2, abs=0.01)
    assert tone["span_drift_pct"] == pytest.approx(0, abs=0.005)


def test_span_drift_is_the_fitted_change_over_the_judged_cycles():
    half = PERIOD / 2
    cycles = np.arange(16)
    ramp = half * (1 + 0.0004 * cycles / 15)
    assert model_bench.fitted_drift_pct(ramp) == pytest.approx(0.04, rel=1e-6)
    # a cycle-to-cycle ripple of 0.03% moves the fit by about 0.01%, where the two end
    # cycles alone would read -0.02%
    ripple = ramp + half * 0.0003 * (-1.0) ** cycles
    assert model_bench.fitted_drift_pct(ripple) == pytest.approx(0.04, abs=0.015)


def test_unsettled_span_fails():
    def figures(drift, ripple):
        return {"span_drift_pct": drift, "span_ripple_pct": ripple}
    model_bench.check_settled("loop run", figures(0.049, 0.049), 8)
    model_bench.check_settled("loop run", figures(-0.049, 0.0), 8)
    for drift, ripple in ((0.051, 0.0), (-0.2, 0.0), (float("nan"), 0.0), (0.0, 0.051),
                          (0.0, float("nan"))):
        with pytest.raises(decks.RunError):
            model_bench.check_settled("whole circuit", figures(drift, ripple), 16)


def smooth_step(time, at, width, level):
    return level / (1 + np.exp(np.clip(-(time - at) / width, -50, 50)))


def test_step_times_of_rising_and_falling_steps():
    # steps of both signs on a standing current, three gate crossings between each two
    time = np.arange(0, 2e-9, 0.5e-12)
    steps = [0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9]
    levels = [40e-6, 41e-6, -40e-6, 39e-6]
    current = 5e-6 + sum(smooth_step(time, at, 8e-12, level) for at, level in zip(steps, levels))
    gates = np.array([0.05, 0.12, 0.2, 0.27, 0.35, 0.42, 0.58, 0.65, 0.73, 0.87, 0.95, 1.03,
                      1.17, 1.25, 1.33, 1.47, 1.55, 1.62, 1.7, 1.77, 1.85]) * 1e-9
    crossings = np.sort(np.concatenate([np.array(steps) - 3e-12, gates]))
    quiet = (crossings[1:] + crossings[:-1]) / 2
    charge = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    indices = [int(np.argmin(abs(crossings - at + 3e-12))) for at in steps]
    found = decks.step_times(quiet, np.interp(quiet, time, charge), indices)
    assert found == pytest.approx(steps, abs=0.05e-12)


def step_record(path, group, step_on, step_off, gate_on=170e-12, cycles=4):
    """Crossings and out current of every fourth cell from `group` on, taps 156.25 ps apart."""
    time = np.arange(0, cycles * PERIOD + 0.4e-9, 1e-12)
    names, columns, current = [], [time], np.full_like(time, 2e-6)
    for k in range(32):
        ons = [0.5e-9 + n * PERIOD + k * 156.25e-12 + gate_on for n in range(-1, cycles + 1)]
        offs = [on + PERIOD / 2 for on in ons]
        drive = square(time, ons, offs)
        names += [f"v(xarray.xs{k}_on)", f"v(xarray.xs{k}_onb)"]
        columns += [drive, VDD - drive]

        # every gate's edge drives a current into out for 15 ps and takes it back over the next
        # 15 ps, and odd gates leave a little charge that even gates take back
        for at in ons + offs:
            current += (0.3e-6 * (-1) ** k) * np.clip((time - at - 40e-12) / 1e-12, 0, 1) * (time < at + 120e-12)
            current += 20e-6 * (np.clip((time - at + 15e-12) / 15e-12, 0, 1)
                                - 2 * np.clip((time - at) / 15e-12, 0, 1)
                                + np.clip((time - at - 15e-12) / 15e-12, 0, 1))
        if group is not None and k % 4 == group:
            for on, off in zip(ons, offs):
                current += smooth_step(time, on + step_on[k], 10e-12, 40e-6)
                current -= smooth_step(time, off + step_off[k], 10e-12, 40e-6)
    write(path, ["i(vout)"] + names, [time, -current] + columns[1:])


def test_step_terms_of_every_cell_and_edge(tmp_path):
    cells = np.arange(32)
    step_on = np.where(cells % 2, -6e-12, 9e-12) + 0.1e-12 * cells
    step_off = np.where(cells % 2, 11e-12, -4e-12)
    paths = [tmp_path / f"step_{group}.dat" for group in range(4)]
    for group, path in enumerate(paths):
        step_record(path, group, step_on, step_off)
    step_record(tmp_path / "step_4.dat", None, step_on, step_off)
    terms = decks.step_terms([str(path) for path in paths], str(tmp_path / "step_4.dat"))
    assert terms["step_on_ps"] == pytest.approx(1e12 * step_on, abs=0.1)
    assert terms["step_off_ps"] == pytest.approx(1e12 * step_off, abs=0.1)
    filled = decks.fill_by_parity(terms["step_on_ps"], [5, 7, 8, 10])
    assert filled[[0, 1, 5, 8]] == pytest.approx([1e12 * (step_on[8] + step_on[10]) / 2,
                                                  1e12 * (step_on[5] + step_on[7]) / 2,
                                                  1e12 * step_on[5], 1e12 * step_on[8]], abs=0.1)


def test_start_state_from_the_loop_run(tmp_path):
    names = ["time", "v(vc)", "v(xarray.tap3)", "v(clk)", "v(out)", "v(en5)", "i(vout)",
             "v(vdd)"] + [f"v(xarray.n{k})" for k in range(120)]
    points = np.arange(3 * len(names), dtype=float).reshape(3, len(names))
    header = ["Title: loop", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    raw = tmp_path / "loop_state.raw"
    raw.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + points.astype("<f8").tobytes())
    count = decks.write_start_state(str(raw), str(tmp_path / "state.spice"))
    lines = (tmp_path / "state.spice").read_text().splitlines()
    assert count == 123 and len(lines) == 123
    last = points[-1]
    assert lines[0] == f".ic v(xdut.vc)={last[1]:.9g}"
    assert lines[1] == f".ic v(xdut.xarray.tap3)={last[2]:.9g}"
    assert lines[2] == f".ic v(clk)={last[3]:.9g}"


def test_trim_guess_by_supply_and_temperature():
    assert decks.vc_guess(1.8, 27) == decks.VC_GUESS[(1.8, 27)]
    assert decks.vc_guess(1.7, 0) == decks.VC_GUESS_DEFAULT
    assert decks.vc_lock(1.62, 125) == decks.VC_LOCK[(1.62, 125)]
    assert decks.vc_lock(1.7, 0) == 0


def test_parameter_file_has_every_key(tmp_path):
    timing = {"clock_to_tap0_ps": 300.0, "tap_rise_ps": np.arange(33) * 156.25,
              "tap_fall_ps": np.arange(33) * 156.25, "gate_on_ps": np.full(32, 170.0),
              "gate_off_ps": np.full(32, 180.0)}
    path = tmp_path / "model.params"
    decks.write_parameters(str(path), VDD, timing, 0.4994, -0.25, 812, 1.22, 1.53, 40.1, 0.008)
    keys = [line.split()[0] for line in path.read_text().splitlines()]
    assert keys.count("tap_rise_ps") == 33 and keys.count("weight_ua") == 32
    assert "span_error_pct -0.250000" in path.read_text()
    assert keys.count("step_on_ps") == 32 and "step_off_ps 31 0.0000" in path.read_text()
    del timing["clock_to_tap0_ps"]
    with pytest.raises(MeasureError):
        decks.write_parameters(str(path), VDD, timing, 0.5, 0, 812, 1.22, 1.53, 40.1, 0.008)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        decks.array_timing(str(tmp_path / "none.dat"), VDD)
    (tmp_path / "bad.dat").write_text("time v(xarray.tap0)\n0 0\n1e-9 x\n")
    with pytest.raises(MeasureError):
        decks.loop_spans(str(tmp_path / "bad.dat"), VDD)


def test_printed_values_need_every_name():
    text = "Circuit: span error deck\nvc_trim_v = 7.435070e-01\nweight_ua = 4.0109e+01\n"
    values = decks.printed_values(text, ["vc_trim_v", "weight_ua"], "ngspice", "log")
    assert values == {"vc_trim_v": pytest.approx(0.743507), "weight_ua": pytest.approx(40.109)}
    with pytest.raises(decks.RunError):
        decks.printed_values(text, ["load_ohm"], "ngspice", "log")
