"""Tests of tools/error_budget.py."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "error_budget.py"

spec = importlib.util.spec_from_file_location("error_budget", SCRIPT)
error_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(error_budget)

PERIOD = error_budget.PERIOD
DELAY = PERIOD / 64
SINE_TAPS = [5, 7, 8, 10, 11, 12, 14, 15, 16, 17, 18, 20, 21, 22, 24, 25, 27]


def hd(taps=None, **options):
    taps = error_budget.sine_taps() if taps is None else taps
    return error_budget.distortion(*error_budget.edges(taps, **options))


# ideal staircase

def test_sine_taps():
    assert error_budget.sine_taps() == SINE_TAPS


def test_sine_ideal():
    # -66.2 dBc from the model
    hd2, hd3 = hd()
    assert hd3 == pytest.approx(-66, abs=2)
    assert hd2 < -100


def test_triangle():
    hd2, hd3 = hd(list(range(32)))
    assert hd3 == pytest.approx(-19.1, abs=0.3)
    assert hd2 < -100


@pytest.mark.parametrize("rise, fall, order", [
    (1.3e-9, 6.3e-9, 1),
    (2.0e-9, 4.1e-9, 2),
    (0.7e-9, 3.9e-9, 3),
    (7.2e-9, 12.2e-9, 3),
])
def test_pulse_against_dft(rise, fall, order):
    samples = 2 ** 20
    time = (np.arange(samples) + 0.5) * PERIOD / samples
    pulse = (np.mod(time - rise, PERIOD) < fall - rise).astype(float)
    brute = np.mean(pulse * np.exp(-2j * np.pi * order * time / PERIOD))
    exact = error_budget.pulse_coefficient(rise, fall, order)
    assert abs(exact - brute) < 1e-3 * abs(brute)


# span error

def test_span_scales_tap_times():
    taps = np.array(SINE_TAPS)
    for span_pct in (3.0, -3.0):
        rise, fall = error_budget.edges(taps, span_pct=span_pct)
        np.testing.assert_allclose(rise, taps * DELAY * (1 + span_pct / 100), rtol=1e-12)
        np.testing.assert_allclose(fall - rise, PERIOD / 2, rtol=1e-12)


def test_span_error_grows():
    ideal = hd()[1]
    small = hd(span_pct=1.0)[1]
    large = hd(span_pct=3.0)[1]
    short = hd(span_pct=-3.0)[1]
    assert ideal < small - 10
    assert small < large - 6
    assert short == pytest.approx(large, abs=1.0)
    assert hd(span_pct=3.0)[0] < -100


# stage delays

def test_asymmetry_walks_odd_duty():
    asymmetry = 20e-12
    taps = np.arange(33)
    rise, fall = error_budget.edges(taps, *error_budget.asymmetric_delays(asymmetry))
    odd = taps % 2 == 1
    np.testing.assert_allclose(rise, taps * DELAY - np.where(odd, asymmetry / 2, 0), atol=1e-18)
    np.testing.assert_allclose(fall, PERIOD / 2 + taps * DELAY + np.where(odd, asymmetry / 2, 0),
                               atol=1e-18)


def test_asymmetry_hd2_doubles():
    def asymmetric(asymmetry):
        rise_delays, fall_delays = error_budget.asymmetric_delays(asymmetry)
        return hd(rise_delays=rise_delays, fall_delays=fall_delays)

    assert asymmetric(40e-12)[0] - asymmetric(20e-12)[0] == pytest.approx(6.02, abs=0.2)
    assert asymmetric(0.0) == pytest.approx(hd())


def test_random_line_locks():
    rng = np.random.default_rng(3)
    rise_delays, fall_delays = error_budget.random_delays(rng, 5.0, 10)
    rise, fall = error_budget.edges(np.arange(33), rise_delays, fall_delays)
    np.testing.assert_allclose(rise[:, 32], PERIOD / 2, rtol=1e-12)
    assert np.all(np.diff(rise, axis=-1) > 0)


def test_skew_delays_odd_taps():
    taps = np.array(SINE_TAPS)
    rise, fall = error_budget.edges(taps, skew=15e-12)
    late = np.where(taps % 2 == 1, 15e-12, 0)
    np.testing.assert_allclose(rise, taps * DELAY + late, atol=1e-18)
    np.testing.assert_allclose(fall, PERIOD / 2 + taps * DELAY + late, atol=1e-18)


# command line

def test_table_is_repeatable():
    runs = [subprocess.run([sys.executable, str(SCRIPT), "--draws", "50"],
                           capture_output=True, text=True) for _ in range(2)]
    assert runs[0].returncode == 0, runs[0].stderr
    assert runs[0].stdout == runs[1].stdout
    lines = runs[0].stdout.splitlines()
    assert len(lines) == 9
    assert lines[2].split()[-1] == "none"


@pytest.mark.parametrize("arguments", [
    ["--draws", "-5"],
    ["--draws", "0"],
    ["--draws", "many"],
    ["--span-pct", "abc"],
    ["--cell-sigma-pct", "nan"],
    ["--pole-mhz", "-10"],
])
def test_bad_arguments(arguments):
    with pytest.raises(SystemExit) as stop:
        error_budget.main(arguments)
    assert stop.value.code != 0
