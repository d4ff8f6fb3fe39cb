#!/usr/bin/env python3
"""Real-number model fed by block decks at one corner, against the whole circuit on transistors."""

import os
import sys

import numpy as np

import model_decks as decks
from tone_measure import cycle_spans, dbc, harmonics, read_record, rising_edges, settled_spans

# The loop deck starts at the array's trim and reads the mean of its last three cycles. The
# whole circuit starts at the loop deck's lock, but its line still starts from rest, and the
# loop's answer to that dies out slowly on ff_hot: there the span still drifted 0.41% of T/2
# over the judged cycles after four start cycles, and 0.11% after twelve. Twenty cycles
# therefore precede the 16 judged ones, over which the span may drift by at most 0.05% of T/2.
LOOP_CYCLES = 20
START_CYCLES = 20
JUDGED = 16
DRIFT_LIMIT_PCT = 0.05


def pump_offset(folder):
    """The detector bench's deck, run here on this corner's netlist without the array.

    That deck builds its two short lines from the schematic slices, so the extracted
    tap_array is left out of the netlist that it reads.
    """
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    blocks, keep = [], True
    for line in netlist.splitlines():
        lowered = line.lower().split()
        if lowered[:2] == [".subckt", "tap_array"]:
            keep = False
        if keep:
            blocks.append(line)
        if not keep and lowered[:1] == [".ends"]:
            keep = True
    with open(os.path.join(folder, "signoff_blocks.spice"), "w") as handle:
        handle.write("\n".join(blocks) + "\n")

    source = os.path.join(decks.ROOT, "benches", "detector.sp")
    with open(source) as handle:
        lines = handle.read().splitlines()
    body = [line.replace(".include ../", f".include {decks.ROOT}/") for line in lines[1:]]
    copy = os.path.join(folder, "detector.sp")
    with open(copy, "w") as handle:
        handle.write("\n".join([lines[0], ".include signoff_header.spice",
                                ".include signoff_blocks.spice"] + body) + "\n")
    return decks.ngspice(folder, copy, ["span_offset_pct"])["span_offset_pct"]


def fitted_drift_pct(spans):
    """Change of the span over the given cycles, from a straight-line fit, in % of T/2."""
    cycles = np.arange(len(spans))
    slope = np.polyfit(cycles, spans, 1)[0]
    return 100 * slope * (len(spans) - 1) / (decks.PERIOD / 2)


def check_settled(drift_pct):
    if not abs(drift_pct) <= DRIFT_LIMIT_PCT:
        raise decks.RunError(f"whole circuit not settled: its span drifts {drift_pct:.3g}% of T/2 "
                             f"over the {JUDGED} judged cycles, limit {DRIFT_LIMIT_PCT}%")


def whole_circuit(folder, vdd):
    path = os.path.join(folder, "tone_near_lock.dat")
    names, data = read_record(path)
    time = data[:, 0]
    tap0 = decks.column(names, data, "v(xdut.xarray.tap0)")
    tap32 = decks.column(names, data, "v(xdut.xarray.tap32)")
    out = decks.column(names, data, "v(out)")
    starts = rising_edges(time, tap0, vdd / 2)
    finishes = rising_edges(time, tap32, vdd / 2)
    _, spans = cycle_spans(starts, finishes, decks.PERIOD, time[-1])
    spans = settled_spans(spans, JUDGED)
    half = decks.PERIOD / 2
    fundamental, second, third = harmonics(time, out, decks.PERIOD, JUDGED)
    return {"span_error_pct": 100 * (spans.mean() - half) / half,
            "span_ripple_pct": 100 * np.ptp(spans) / half,
            "span_drift_pct": fitted_drift_pct(spans),
            "fundamental_mv": 1e3 * fundamental,
            "hd2_dbc": dbc(second, fundamental),
            "hd3_dbc": dbc(third, fundamental)}


def run():
    folder = decks.run_folder()
    vdd = decks.supply()

    # tap and cell edges of the extracted array at its trimmed vc
    trim = decks.ngspice(folder, decks.deck("array_timing.sp"),
                        ["vc_trim_v", "trim_span_error_pct"])
    timing = decks.array_timing(os.path.join(folder, "array_timing.dat"), vdd)

    # unit cell and load
    cell = decks.ngspice(folder, decks.deck("cell_weight.sp"),
                         ["out_level_v", "weight_ua", "gout_us"])
    load = decks.ngspice(folder, decks.deck("load.sp"), ["load_ohm", "load_pf"])

    # span error and tap 0 duty of the locked loop, started at the trim
    decks.write_inputs(folder, vc_start=trim["vc_trim_v"], cycles=LOOP_CYCLES)
    decks.ngspice(folder, decks.deck("loop_span.sp"))
    spans, highs = decks.loop_spans(os.path.join(folder, "loop_span.dat"), vdd)
    names, data = read_record(os.path.join(folder, "loop_span.dat"))
    vc_lock = float(decks.column(names, data, "v(vc)")[-1])
    half = decks.PERIOD / 2
    span_error = 100 * (spans[-3:].mean() - half) / half
    span_drift = 100 * (spans[-1] - spans[-3]) / half
    duty = highs[-3:].mean() / decks.PERIOD

    pump = pump_offset(folder)

    # model
    parameters = os.path.join(folder, "model_parameters.txt")
    decks.write_parameters(parameters, vdd, timing, duty, span_error, load["load_ohm"],
                           load["load_pf"], cell["out_level_v"], cell["weight_ua"],
                           cell["gout_us"])
    model = decks.run_model(folder, [f"+params={parameters}", f"+mask={decks.MASK:08X}"],
                            ["fundamental_mv", "hd2_dbc", "hd3_dbc", "hd5_dbc"])

    # whole circuit, started at the loop's lock
    decks.write_inputs(folder, vc_start=vc_lock, cycles=START_CYCLES + JUDGED)
    decks.ngspice(folder, decks.deck("tone_near_lock.sp"))
    tone = whole_circuit(folder, vdd)

    decks.report([
        ("hd3_dbc", model["hd3_dbc"]),
        ("transistor_hd3_dbc", tone["hd3_dbc"]),
        ("hd3_error_db", model["hd3_dbc"] - tone["hd3_dbc"]),
        ("hd2_dbc", model["hd2_dbc"]),
        ("transistor_hd2_dbc", tone["hd2_dbc"]),
        ("fundamental_mv", model["fundamental_mv"]),
        ("transistor_fundamental_mv", tone["fundamental_mv"]),
        ("span_error_pct", span_error),
        ("span_drift_pct", span_drift),
        ("transistor_span_error_pct", tone["span_error_pct"]),
        ("transistor_span_ripple_pct", tone["span_ripple_pct"]),
        ("transistor_span_drift_pct", tone["span_drift_pct"]),
        ("pump_offset_pct", pump),
        ("tap0_duty_pct", 100 * duty),
        ("vc_trim_v", trim["vc_trim_v"]),
        ("trim_span_error_pct", trim["trim_span_error_pct"]),
        ("load_ohm", load["load_ohm"]),
        ("load_pf", load["load_pf"]),
        ("weight_ua", cell["weight_ua"]),
        ("gout_us", cell["gout_us"]),
    ])
    check_settled(tone["span_drift_pct"])


if __name__ == "__main__":
    sys.exit(decks.main_guard(run, "model_bench"))
