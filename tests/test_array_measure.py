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
CELLS = [5, 7, 8, 10]


def pulses(time, rises, width):
    """Square pulses of `width` from each rise, with linear edges."""
    points, levels = [0.0], [0.0]
    for at in rises:
        points += [at - RAMP / 2, at + RAMP / 2, at + width - RAMP / 2, at + width + RAMP / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, levels)


def build(span=HALF, even_delay=50e-12, odd_delay=50e-12, on_error=0.0, late_cell=None,
          hd2=-50.0, hd3=-45.0, drop=()):
    time = np.arange(0, CYCLES * PERIOD + PHASE, 2e-12)
    launches = PHASE + PERIOD * np.arange(CYCLES)
    names, columns = ["time"], [time]

    def add(name, values):
        if name not in drop:
            names.append(name)
            columns.append(values)

    add("v(xarray.tap0)", pulses(time, launches, HALF))
    add("v(xarray.tap32)", pulses(time, launches + span, HALF))
    omega = 2 * np.pi / PERIOD
    a1 = 0.25
    out = (VDD - 0.27 + a1 * np.sin(omega * time) + a1 * 10 ** (hd2 / 20) * np.sin(2 * omega * time + 0.4)
           + a1 * 10 ** (hd3 / 20) * np.sin(3 * omega * time - 0.9))
    add("v(out)", out)
    for k in CELLS:
        ideal = launches + k * span / 32
        if k % 2:
            # an odd tap is inverted: it falls at its ideal time and its cell turns on then
            tap = VDD - pulses(time, ideal, HALF)
            turn_on = ideal + odd_delay
        else:
            tap = pulses(time, ideal, HALF)
            turn_on = ideal + even_delay
        width = HALF + on_error + (30e-12 if k == late_cell else 0.0)
        add(f"v(xarray.tap{k})", tap)
        add(f"v(xarray.xs{k}.on)", pulses(time, turn_on, width))
    return names, np.column_stack(columns)


def write(path, names, data):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")
    return path


def figures_of(tmp_path, capsys, **options):
    path = write(tmp_path / "array.dat", *build(**options))
    code = array_measure.main(["--vdd", str(VDD), str(path)])
    out, err = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in values.items()}, err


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


def test_extracted_names(tmp_path, capsys):
    # an extracted array names the slice's net xs5_on, not xs5.on
    names, data = build(odd_delay=70e-12)
    names = [name.replace(".on)", "_on)") for name in names]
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
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert array_measure.main(["--vdd", str(VDD), str(path)]) != 0
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert array_measure.main(["--vdd", str(VDD), str(tmp_path / "none.dat")]) != 0
    assert "cannot read" in capsys.readouterr().err
