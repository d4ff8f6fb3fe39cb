#!/usr/bin/env python3
"""HD3 yield of 1000 model draws, built from the stage and cell spread of one extracted array."""

import os
import re
import sys

import numpy as np

import model_decks as decks
from tone_measure import MeasureError

DRAWS = 1000
LIMIT_DBC = -30
ALL_CELLS = (1 << 32) - 1

# The yield run has no loop, so the model takes the span error at the span row's limit, on
# the side that gives the worse HD3 with ideal taps (+3%: -39.4 dBc, -3%: -39.7 dBc).
SPAN_ERROR_PCT = 3.0

CELL_LINE = re.compile(r"^cell(\d+)\s*=\s*(\S+)\s+(\S+)\s*$")


def stage_spread(rise, fall):
    """Rise and fall spread of the 32 stages, each sigma/mean, from the tap times.

    On the rising wave stage j's output rises for even j and falls for odd j, and the other
    way on the falling wave. The two waves load a stage's output with different tap gates,
    so the spread is pooled within each wave and not across them.
    """
    up = np.diff(rise)
    down = np.diff(fall)
    stages = np.arange(1, decks.TAPS)
    even, odd = stages % 2 == 0, stages % 2 == 1
    groups = {"rise": (up[even], down[odd]), "fall": (up[odd], down[even])}
    spread = {}
    for edge, (first, second) in groups.items():
        relative = np.concatenate([first / first.mean() - 1, second / second.mean() - 1])
        spread[edge] = float(np.sqrt(np.sum(relative ** 2) / (len(relative) - 2)))
    return spread["rise"], spread["fall"]


def cell_currents(log):
    weights, conductances = {}, {}
    with open(log) as handle:
        for line in handle:
            match = CELL_LINE.match(line.strip())
            if match:
                try:
                    at_level, at_upper = float(match[2]), float(match[3])
                except ValueError:
                    raise MeasureError(f"{log}: garbled cell line {line.strip()!r}") from None
                weights[int(match[1])] = 1e6 * at_level
                conductances[int(match[1])] = 1e6 * (at_upper - at_level) / 0.05
    if sorted(weights) != list(range(decks.CELLS)):
        raise MeasureError(f"{log}: currents of {len(weights)} cells, need {decks.CELLS}")
    weight = np.array([weights[k] for k in range(decks.CELLS)])
    if not (weight > 0).all():
        raise MeasureError(f"{log}: a cell carries no current")
    return weight, np.array([conductances[k] for k in range(decks.CELLS)])


def run():
    folder = decks.run_folder()
    vdd = decks.supply()
    seed = os.environ.get("SIGNOFF_SEED") or "1"

    # one array, its edges at the trimmed vc and each cell's current
    trim = decks.ngspice(folder, decks.deck("array_mismatch.sp"),
                        ["vc_trim_v", "trim_span_error_pct", "trim_runs"])
    record = os.path.join(folder, "array_mismatch.dat")
    timing = decks.array_timing(record, vdd, cycles=2, mask=ALL_CELLS)
    weight, conductance = cell_currents(os.path.join(folder, "array_mismatch.log"))

    # mismatch is static, so the two cycles are averaged before the spread is taken
    rise_sigma, fall_sigma = stage_spread(timing["tap_rise_ps"], timing["tap_fall_ps"])
    cell_sigma = float(weight.std(ddof=1) / weight.mean())

    load = decks.ngspice(folder, decks.deck("load.sp"), ["load_ohm", "load_pf"])

    # Each draw adds fresh mismatch to this array's own tap times and weights, so the array's
    # mismatch is counted twice and the yield reads low rather than high. The step terms are
    # left ideal (zero) here, because the yield bench records no out current.
    parameters = os.path.join(folder, "model_parameters.txt")
    decks.write_parameters(parameters, vdd, timing, 0.5, SPAN_ERROR_PCT, load["load_ohm"],
                           load["load_pf"], vdd - 0.27, weight, conductance)
    model = decks.run_model(folder, [
        "+yield", f"+params={parameters}", f"+mask={decks.MASK:08X}", f"+draws={DRAWS}",
        f"+seed={seed}", f"+sigma_rise={rise_sigma:.6g}", f"+sigma_fall={fall_sigma:.6g}",
        f"+sigma_cell={cell_sigma:.6g}", f"+limit_dbc={LIMIT_DBC}"],
        ["hd3_pass_pct", "hd3_median_dbc", "hd3_p99_dbc", "hd3_worst_dbc"])

    decks.report([
        ("hd3_pass_pct", model["hd3_pass_pct"]),
        ("hd3_median_dbc", model["hd3_median_dbc"]),
        ("hd3_p99_dbc", model["hd3_p99_dbc"]),
        ("hd3_worst_dbc", model["hd3_worst_dbc"]),
        ("stage_rise_sigma_pct", 100 * rise_sigma),
        ("stage_fall_sigma_pct", 100 * fall_sigma),
        ("cell_sigma_pct", 100 * cell_sigma),
        ("vc_trim_v", trim["vc_trim_v"]),
        ("trim_span_error_pct", trim["trim_span_error_pct"]),
        ("trim_runs", trim["trim_runs"]),
    ])


if __name__ == "__main__":
    sys.exit(decks.main_guard(run, "yield_bench"))
