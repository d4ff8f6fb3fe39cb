#!/usr/bin/env python3
"""HD2 and HD3 of the ideal tap staircase, split among its error sources."""

import argparse
import math

import numpy as np

PERIOD = 10e-9
FREQUENCY = 1 / PERIOD
STAGES = 32
STAGE_DELAY = PERIOD / 2 / STAGES
STEPS = 17
OVERRANGE = 1.047
SINE_TAPS = [5, 7, 8, 10, 11, 12, 14, 15, 16, 17, 18, 20, 21, 22, 24, 25, 27]
NONE_BELOW = -100.0
PERCENTILE = 99


# sine mask

def sine_taps():
    n = np.arange(1, STEPS + 1)
    ratio = (n - 0.5 - STEPS / 2) / (OVERRANGE * STEPS / 2)
    taps = (STAGES // 2 + np.round(STAGES / np.pi * np.arcsin(ratio))).astype(int).tolist()
    assert taps == SINE_TAPS, taps
    return taps


# exact harmonics

def pulse_coefficient(rise, fall, order, period=PERIOD):
    """Harmonic `order` of a unit pulse from rise to fall, repeating every period."""
    omega = 2 * np.pi * order / period
    return (np.exp(-1j * omega * rise) - np.exp(-1j * omega * fall)) / (2j * np.pi * order)


def harmonics(rise, fall, weights=None, pole_hz=None, orders=(1, 2, 3)):
    """Coefficients of the summed cells, one per order; taps on the last axis."""
    if weights is None:
        weights = np.ones(np.shape(rise)[-1])
    coefficients = []
    for order in orders:
        coefficient = np.sum(weights * pulse_coefficient(rise, fall, order), axis=-1)
        if pole_hz:
            coefficient = coefficient / (1 + 1j * order * FREQUENCY / pole_hz)
        coefficients.append(coefficient)
    return coefficients


def distortion(rise, fall, weights=None, pole_hz=None):
    """HD2 and HD3 in dBc."""
    first, second, third = harmonics(rise, fall, weights, pole_hz)

    # Even orders cancel to rounding noise, not zero; the floor only keeps log10 finite.
    hd2 = 20 * np.log10(np.maximum(np.abs(second) / np.abs(first), 1e-15))
    hd3 = 20 * np.log10(np.maximum(np.abs(third) / np.abs(first), 1e-15))
    return hd2, hd3


# tap edges

def edges(taps, rise_delays=None, fall_delays=None, span_pct=0.0, skew=0.0):
    """Rise and fall times of the taps, from per-stage delays on the last axis."""
    taps = np.asarray(taps)
    if rise_delays is None:
        rise_delays = np.full(STAGES, STAGE_DELAY)
    if fall_delays is None:
        fall_delays = np.full(STAGES, STAGE_DELAY)
    rise_delays, fall_delays = np.broadcast_arrays(rise_delays, fall_delays)

    # Odd stages invert, so the rising clock edge leaves them as a fall and
    # takes their fall delay; the falling clock edge takes the rise delay.
    odd = np.arange(1, STAGES + 1) % 2 == 1
    leading = np.where(odd, fall_delays, rise_delays)
    trailing = np.where(odd, rise_delays, fall_delays)
    zeros = np.zeros(leading.shape[:-1] + (1,))
    rise = np.concatenate([zeros, np.cumsum(leading, axis=-1)], axis=-1)
    fall = np.concatenate([zeros, np.cumsum(trailing, axis=-1)], axis=-1)

    # loop lock, then span error
    scale = (PERIOD / 2) / rise[..., STAGES:]
    rise = rise * scale * (1 + span_pct / 100)
    fall = fall * scale * (1 + span_pct / 100)

    # odd/even skew
    late = np.where(taps % 2 == 1, skew, 0.0)
    return rise[..., taps] + late, PERIOD / 2 + fall[..., taps] + late


def asymmetric_delays(asymmetry):
    return STAGE_DELAY + asymmetry / 2, STAGE_DELAY - asymmetry / 2


def random_delays(rng, sigma_pct, draws):
    spread = rng.normal(0.0, sigma_pct / 100, (2, draws, STAGES))
    return STAGE_DELAY * (1 + spread[0]), STAGE_DELAY * (1 + spread[1])


def random_weights(rng, sigma_pct, draws, count):
    return rng.normal(1.0, sigma_pct / 100, (draws, count))


# budget

def budget(span_pct=1.0, stage_sigma_pct=3.0, asymmetry_ps=25.0, skew_ps=15.0,
           cell_sigma_pct=1.0, pole_mhz=0.0, draws=400, seed=1):
    """Rows of (source, parameter, HD3 dBc, HD2 dBc); random rows at the 99th percentile."""
    taps = sine_taps()
    pole = pole_mhz * 1e6 if pole_mhz else None
    asymmetry = asymmetry_ps * 1e-12
    skew = skew_ps * 1e-12

    # shared draws
    rng = np.random.default_rng(seed)
    rise_delays, fall_delays = random_delays(rng, stage_sigma_pct, draws)
    weights = random_weights(rng, cell_sigma_pct, draws, len(taps))

    def fixed(source, parameter, rise, fall):
        hd2, hd3 = distortion(rise, fall, pole_hz=pole)
        return source, parameter, float(hd3), float(hd2)

    def spread(source, parameter, rise, fall, cell_weights=None):
        hd2, hd3 = distortion(rise, fall, cell_weights, pole)
        return (source, parameter, float(np.percentile(hd3, PERCENTILE)),
                float(np.percentile(hd2, PERCENTILE)))

    # one source at a time
    rows = [
        fixed("tap rounding", f"{len(taps)} steps", *edges(taps)),
        fixed("span error", f"{span_pct:+g} %", *edges(taps, span_pct=span_pct)),
        spread("stage delay", f"sigma {stage_sigma_pct:g} %",
               *edges(taps, rise_delays, fall_delays)),
        fixed("rise/fall asymmetry", f"{asymmetry_ps:g} ps",
              *edges(taps, *asymmetric_delays(asymmetry))),
        fixed("odd/even skew", f"{skew_ps:g} ps", *edges(taps, skew=skew)),
        spread("cell mismatch", f"sigma {cell_sigma_pct:g} %", *edges(taps), weights),
    ]

    # all together
    rise_delays = rise_delays + asymmetry / 2
    fall_delays = fall_delays - asymmetry / 2
    rows.append(spread("all together", f"p{PERCENTILE} of {draws}",
                       *edges(taps, rise_delays, fall_delays, span_pct, skew), weights))
    return rows


def decibels(value):
    return "none" if value < NONE_BELOW else f"{value:.1f}"


def table(rows, pole_mhz=0.0):
    pole = f"{pole_mhz:g} MHz" if pole_mhz else "none"
    lines = [f"output pole: {pole}",
             f"{'source':<21}{'parameter':<18}{'HD3 dBc':>9}{'HD2 dBc':>9}"]
    for source, parameter, hd3, hd2 in rows:
        lines.append(f"{source:<21}{parameter:<18}{decibels(hd3):>9}{decibels(hd2):>9}")
    return "\n".join(lines)


# command line

def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span-pct", type=finite, default=1.0, help="span error, %%")
    parser.add_argument("--stage-sigma-pct", type=finite, default=3.0,
                        help="random stage delay, %% of a stage, one sigma")
    parser.add_argument("--asymmetry-ps", type=finite, default=25.0,
                        help="stage rise minus fall delay, ps")
    parser.add_argument("--skew-ps", type=finite, default=15.0, help="odd taps late by, ps")
    parser.add_argument("--cell-sigma-pct", type=finite, default=1.0,
                        help="unit current mismatch, %%, one sigma")
    parser.add_argument("--pole-mhz", type=finite, default=0.0, help="output pole, 0 for none")
    parser.add_argument("--draws", type=int, default=400, help="random draws")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    if arguments.draws < 1:
        parser.error("--draws must be at least 1")
    if arguments.span_pct <= -100:
        parser.error("--span-pct must be above -100")
    if arguments.stage_sigma_pct < 0 or arguments.cell_sigma_pct < 0:
        parser.error("--stage-sigma-pct and --cell-sigma-pct must not be negative")
    if abs(arguments.asymmetry_ps) * 1e-12 >= 2 * STAGE_DELAY:
        parser.error(f"--asymmetry-ps must stay within +-{2 * STAGE_DELAY * 1e12:g}")
    if arguments.pole_mhz < 0:
        parser.error("--pole-mhz must not be negative")
    if arguments.seed < 0:
        parser.error("--seed must not be negative")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    rows = budget(arguments.span_pct, arguments.stage_sigma_pct, arguments.asymmetry_ps,
                  arguments.skew_ps, arguments.cell_sigma_pct, arguments.pole_mhz,
                  arguments.draws, arguments.seed)
    print(table(rows, arguments.pole_mhz))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
