"""Tests of benches/array_measure.py on records built here."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("array_measure", BENCHES / "array_measure.py")
array_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_measure)

PERIOD = 10e-9
HALF = PERIOD / 2
VDD = 1.8
CYCLES = 20
RAMP = 40e-12
PHASE = 0.4e-9
INSERTION = 150e-12
SLICES = 33
CELLS = [5, 7, 8, 10]
ALL_CYCLES = 7


def pulses(rises, width):
    """Corners of square pulses of `width` from each rise, with linear edges."""
    points, levels = [0.0], [0.0]
    for at in rises:
        points += [at - RAMP / 2, at + RAMP / 2, at + width - RAMP / 2, at + width + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(points), np.array(levels)


def build(span=HALF, even_delay=50e-12, odd_delay=50e-12, on_error=0.0, late_cell=None,
          hd2=-50.0, hd3=-45.0, drop=(), insertion=INSERTION, shifts=None, cycles=CYCLES,
          every_tap=False):
    """Array record; `shifts` moves tap k by a time, or by one time per cycle.

    With every_tap the record is that of the run with every tap selected: clk0 and the taps."""
    launches = PHASE + PERIOD * np.arange(cycles)
    shifts = shifts or {}
    waves = {"v(clk0)": pulses(launches - insertion, HALF)}
    edges = {}
    for k in range(SLICES):
        edges[k] = launches + k * span / 32 + shifts.get(k, 0.0)
        # an odd tap is inverted: it falls at its ideal time and its cell turns on then
        points, levels = pulses(edges[k], HALF)
        waves[f"v(xarray.tap{k})"] = (points, VDD - levels if k % 2 else levels)

    if not every_tap:
        omega = 2 * np.pi / PERIOD
        a1 = 0.25

        def out(time):
            return (VDD - 0.27 + a1 * np.sin(omega * time)
                    + a1 * 10 ** (hd2 / 20) * np.sin(2 * omega * time + 0.4)
                    + a1 * 10 ** (hd3 / 20) * np.sin(3 * omega * time - 0.9))
        waves["v(out)"] = out
        for k in CELLS:
            turn_on = edges[k] + (odd_delay if k % 2 else even_delay)
            width = HALF + on_error + (30e-12 if k == late_cell else 0.0)
            waves[f"v(xarray.xs{k}.on)"] = pulses(turn_on, width)

    # Every pulse is straight between its corners, so a coarse grid through all
    # the corners keeps each edge exact and the record small.
    t_end = cycles * PERIOD + PHASE
    corners = [wave[0] for wave in waves.values() if isinstance(wave, tuple)]
    time = np.unique(np.concatenate([np.linspace(0, t_end, cycles * 500 + 1)] + corners))
    time = time[(time >= 0) & (time <= t_end)]
    time = time[np.append(True, np.diff(time) > 1e-15)]

    names, columns = ["time"], [time]
    for name, wave in waves.items():
        if name not in drop:
            names.append(name)
            columns.append(np.interp(time, *wave) if isinstance(wave, tuple) else wave(time))
    return names, np.column_stack(columns)


def write(path, names, data):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")
    return path


def write_off(path, out_amplitude=0.0, outn_amplitude=0.0, phase=0.0, cycles=10, drop=()):
    """Record with no cell selected: small tones on out and outn, outn shifted by `phase`."""
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    omega = 2 * np.pi / PERIOD
    waves = {"v(out)": VDD + out_amplitude * np.sin(omega * time),
             "v(outn)": VDD + outn_amplitude * np.sin(omega * time + phase)}
    names = ["time"] + [name for name in waves if name not in drop]
    return write(path, names, np.column_stack([time] + [waves[name] for name in names[1:]]))


def write_all(path, every=None, **options):
    """Record with every tap selected, timed like the sine record unless `every` says otherwise;
    a quiet off record goes beside it."""
    timing = {key: options[key] for key in ("span", "insertion", "shifts") if key in options}
    timing.update(every or {})
    write_off(path.parent / "array_off.dat")
    return write(path, *build(cycles=ALL_CYCLES, every_tap=True, **timing))


def run(capsys, *arguments):
    try:
        code = array_measure.main(["--vdd", str(VDD)] + [str(argument) for argument in arguments])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}, err


def figures_of(tmp_path, capsys, every=None, arguments=(), **options):
    path = write(tmp_path / "array.dat", *build(**options))
    write_all(tmp_path / "array_all.dat", every, **options)
    return run(capsys, *arguments, path)


def test_known_record(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, span=1.01 * HALF, odd_delay=70e-12,
                                    on_error=25e-12)
    assert code == 0, err
    assert figures["span_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["on_time_error_ps"] == pytest.approx(25.0, abs=0.5)
    assert figures["on_time_spread_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["on_time_odd_even_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["fundamental_mv"] == pytest.approx(250.0, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(-50.0, abs=0.2)
    assert figures["hd3_dbc"] == pytest.approx(-45.0, abs=0.2)
    assert figures["tap_error_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["tap_change_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("even, odd, skew", [(50e-12, 80e-12, 30.0), (80e-12, 50e-12, -30.0)])
def test_skew_sign(tmp_path, capsys, even, odd, skew):
    code, figures, err = figures_of(tmp_path, capsys, even_delay=even, odd_delay=odd)
    assert code == 0, err
    assert figures["skew_ps"] == pytest.approx(skew, abs=0.5)


@pytest.mark.parametrize("span, error", [(0.98 * HALF, -2.0), (1.03 * HALF, 3.0)])
def test_span_sign(tmp_path, capsys, span, error):
    code, figures, err = figures_of(tmp_path, capsys, span=span)
    assert code == 0, err
    assert figures["span_error_pct"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("late", [5, 8])
def test_one_late_cell(tmp_path, capsys, late):
    code, figures, err = figures_of(tmp_path, capsys, on_error=-10e-12, late_cell=late)
    assert code == 0, err
    assert figures["on_time_spread_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["on_time_error_ps"] == pytest.approx(-10.0 + 30.0 / len(CELLS), abs=0.5)
    odd_minus_even = 15.0 if late % 2 else -15.0
    assert figures["on_time_odd_even_ps"] == pytest.approx(odd_minus_even, abs=0.5)


@pytest.mark.parametrize("dropped", ["v(xarray.tap32)", "v(out)", "v(xarray.tap7)"])
def test_missing_column_fails(tmp_path, capsys, dropped):
    code, figures, err = figures_of(tmp_path, capsys, drop=(dropped,))
    assert code != 0
    assert "array_measure" in err


@pytest.mark.parametrize("dropped, told", [("v(clk0)", "clk0"), ("v(xarray.tap13)", "[13]")])
def test_missing_tap_time_column_fails(tmp_path, capsys, dropped, told):
    code, figures, err = figures_of(tmp_path, capsys, drop=(dropped,))
    assert code != 0
    assert "tap_error_ps" not in figures
    assert "tap_change_ps" not in figures
    assert "tap_error_ps: need" in err or "tap_error_ps: no tap column" in err
    assert told in err
    assert figures["span_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("dropped, told", [("v(clk0)", "clk0"), ("v(xarray.tap0)", "[0]"),
                                           ("v(xarray.tap20)", "[20]")])
def test_missing_column_in_all_record_fails(tmp_path, capsys, dropped, told):
    code, figures, err = figures_of(tmp_path, capsys, every={"drop": (dropped,)})
    assert code != 0
    assert "tap_change_ps" not in figures
    assert "tap_change_ps" in err
    assert told in err
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_extracted_names(tmp_path, capsys):
    # an extracted array names the slice's net xs5_on, not xs5.on
    names, data = build(odd_delay=70e-12)
    names = [name.replace(".on)", "_on)") for name in names]
    write_all(tmp_path / "array_all.dat")
    code = array_measure.main(["--vdd", str(VDD), str(write(tmp_path / "array.dat", names, data))])
    out, err = capsys.readouterr()
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["skew_ps"]) == pytest.approx(20.0, abs=0.5)


def test_odd_cells_missing_fails(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys,
                                    drop=("v(xarray.xs5.on)", "v(xarray.xs7.on)"))
    assert code != 0
    assert "odd and even" in err


def test_garbled_record_fails(tmp_path, capsys):
    names, data = build()
    path = write(tmp_path / "array.dat", names, data)
    write_all(tmp_path / "array_all.dat")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert array_measure.main(["--vdd", str(VDD), str(path)]) != 0
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert array_measure.main(["--vdd", str(VDD), str(tmp_path / "none.dat")]) != 0
    assert "cannot read" in capsys.readouterr().err


# tap times

def test_taps_on_the_grid(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys)
    assert code == 0, err
    assert list(figures)[:2] == ["tap_error_ps", "tap_change_ps"]
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["tap_change_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("tap, shift", [(13, 7e-12), (20, -9e-12), (1, 4e-12), (32, -6e-12),
                                        (0, 5e-12)])
def test_planted_tap_error(tmp_path, capsys, tap, shift):
    code, figures, err = figures_of(tmp_path, capsys, shifts={tap: shift})
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(1e12 * abs(shift), abs=0.01)
    assert figures["tap_change_ps"] == pytest.approx(0.0, abs=0.01)


def test_tap_error_is_the_largest(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, shifts={9: 5e-12, 22: -12e-12, 27: 8e-12})
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(12.0, abs=0.01)


def test_tap_error_is_not_moved_by_insertion(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, insertion=900e-12)
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=0.01)


# The 16 periods judged end at 200.4 ns and hold the whole cycles after the
# clk0 edges from 50.25 ns to 190.25 ns, fifteen of them.
@pytest.mark.parametrize("late, error", [(range(0, 5), 0.0), (range(15, 20), 10.0)])
def test_tap_error_is_the_mean_over_judged_cycles(tmp_path, capsys, late, error):
    shift = np.zeros(CYCLES)
    shift[list(late)] = 30e-12
    code, figures, err = figures_of(tmp_path, capsys, shifts={11: shift}, every={"shifts": {}})
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("tap, move", [(0, 6e-12), (17, -8e-12), (32, 5e-12)])
def test_tap_moved_in_all_record(tmp_path, capsys, tap, move):
    code, figures, err = figures_of(tmp_path, capsys, every={"shifts": {tap: move}})
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(1e12 * abs(move), abs=0.01)
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_tap_change_is_against_the_input_edge(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, every={"insertion": INSERTION + 10e-12})
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(10.0, abs=0.01)


def test_tap_change_compares_like_taps(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, shifts={13: 7e-12},
                                    every={"shifts": {13: 7e-12, 14: -3e-12}})
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["tap_change_ps"] == pytest.approx(3.0, abs=0.01)


def test_all_cycles_option(tmp_path, capsys):
    # The tap moves only in the all record's first four cycles. The last two
    # judge the edge at 60.25 ns alone, the last five the four from 30.25 ns.
    move = np.zeros(ALL_CYCLES)
    move[:4] = 12e-12
    every = {"shifts": {9: move}}
    code, figures, err = figures_of(tmp_path, capsys, every=every)
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(0.0, abs=0.01)

    code, figures, err = figures_of(tmp_path, capsys, every=every, arguments=("--all-cycles", 5))
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(3.0, abs=0.01)


def test_no_all_cycles_is_refused(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys, arguments=("--all-cycles", 0))
    assert code != 0
    assert not figures
    assert "--all-cycles" in err


@pytest.mark.parametrize("cycles", [8])
def test_all_cycles_beyond_the_record_fails(tmp_path, capsys, cycles):
    code, figures, err = figures_of(tmp_path, capsys, arguments=("--all-cycles", cycles))
    assert code != 0
    assert "tap_change_ps" not in figures
    assert "tap_change_ps" in err
    assert figures["tap_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_all_record_given_by_name(tmp_path, capsys):
    path = write(tmp_path / "array.dat", *build())
    every = write_all(tmp_path / "every.dat", {"shifts": {25: 4e-12}})
    write_all(tmp_path / "array_all.dat")
    code, figures, err = run(capsys, path, every)
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(4.0, abs=0.01)


def test_missing_all_record_fails(tmp_path, capsys):
    path = write(tmp_path / "array.dat", *build())
    code, figures, err = run(capsys, path)
    assert code != 0
    assert figures == {}
    assert "cannot read" in err
    assert "array_all.dat" in err

    code, figures, err = run(capsys, path, tmp_path / "every.dat")
    assert code != 0
    assert figures == {}
    assert "every.dat" in err


def test_records_from_run_folder(tmp_path, capsys, monkeypatch):
    figures_of(tmp_path, capsys, every={"shifts": {30: -5e-12}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, err = run(capsys)
    assert code == 0, err
    assert figures["tap_change_ps"] == pytest.approx(5.0, abs=0.01)


def test_clock_names(tmp_path, capsys):
    names, data = build(shifts={6: 3e-12})
    names[names.index("v(clk0)")] = "v(xclkrx.clk0)"
    names.append("v(xclk0)")
    data = np.column_stack([data, np.zeros(len(data))])
    path = write(tmp_path / "array.dat", names, data)
    write_all(tmp_path / "array_all.dat", shifts={6: 3e-12})
    code, figures, err = run(capsys, path)
    assert code == 0, err
    assert figures["tap_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["tap_change_ps"] == pytest.approx(0.0, abs=0.01)


def test_two_clock_columns_fail(tmp_path, capsys):
    names, data = build()
    names.append("v(xarray.clk0)")
    data = np.column_stack([data, data[:, names.index("v(clk0)")]])
    path = write(tmp_path / "array.dat", names, data)
    write_all(tmp_path / "array_all.dat")
    code, figures, err = run(capsys, path)
    assert code != 0
    assert "tap_error_ps" not in figures
    assert "clk0" in err


# off record

@pytest.mark.parametrize("out_amplitude, outn_amplitude, phase, single, pair", [
    (0.4e-3, 0.0, 0.0, 0.4, 0.4),
    (0.2e-3, 0.2e-3, np.pi, 0.2, 0.4),
    (0.2e-3, 0.2e-3, 0.0, 0.2, 0.0),
    (0.1e-3, 0.3e-3, np.pi, 0.1, 0.4),
])
def test_off_tone(tmp_path, capsys, out_amplitude, outn_amplitude, phase, single, pair):
    path = write(tmp_path / "array.dat", *build())
    write_all(tmp_path / "array_all.dat")
    write_off(tmp_path / "array_off.dat", out_amplitude, outn_amplitude, phase)
    code, figures, err = run(capsys, path)
    assert code == 0, err
    assert figures["off_fundamental_mv"] == pytest.approx(single, abs=1e-3)
    assert figures["off_differential_fundamental_mv"] == pytest.approx(pair, abs=1e-3)


def test_quiet_off_record(tmp_path, capsys):
    code, figures, err = figures_of(tmp_path, capsys)
    assert code == 0, err
    assert figures["off_fundamental_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["off_differential_fundamental_mv"] == pytest.approx(0.0, abs=1e-6)


def test_off_record_by_name(tmp_path, capsys):
    path = write(tmp_path / "array.dat", *build())
    write_all(tmp_path / "array_all.dat")
    other = write_off(tmp_path / "other.dat", 0.3e-3)
    code, figures, err = run(capsys, "--off-file", other, path)
    assert code == 0, err
    assert figures["off_fundamental_mv"] == pytest.approx(0.3, abs=1e-3)


def test_missing_off_record_fails(tmp_path, capsys):
    path = write(tmp_path / "array.dat", *build())
    write_all(tmp_path / "array_all.dat")
    (tmp_path / "array_off.dat").unlink()
    code, figures, err = run(capsys, path)
    assert code != 0
    assert figures == {}
    assert "array_off.dat" in err


@pytest.mark.parametrize("dropped", ["v(out)", "v(outn)"])
def test_off_record_without_an_output_fails(tmp_path, capsys, dropped):
    path = write(tmp_path / "array.dat", *build())
    write_all(tmp_path / "array_all.dat")
    write_off(tmp_path / "array_off.dat", 0.3e-3, drop=(dropped,))
    code, figures, err = run(capsys, path)
    assert code != 0
    assert figures == {}
    assert "off record" in err


def test_short_off_record_fails(tmp_path, capsys):
    path = write(tmp_path / "array.dat", *build())
    write_all(tmp_path / "array_all.dat")
    write_off(tmp_path / "array_off.dat", 0.3e-3, cycles=5)
    code, figures, err = run(capsys, path)
    assert code != 0
    assert "shorter than 8 periods" in err
