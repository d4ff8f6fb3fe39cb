#!/usr/bin/env python3
"""Real-number model fed by block decks at one corner, against the whole circuit on transistors."""

import os
import resource
import sys

import numpy as np

import model_decks as decks
from tone_measure import cycle_spans, dbc, harmonics, read_record, rising_edges, settled_spans

# The loop run starts near its lock and is read over its last eight cycles, and the whole
# circuit starts from the loop run's last state. Both spans must hold within 0.05% of T/2 over
# the cycles read, by fitted drift and by peak-to-peak, and the two means must agree within
# 0.05% of T/2 over the same number of cycles, or the model's span input would not be the
# span of the circuit that it is compared with.
LOOP_CYCLES = 20
START_CYCLES = 4
JUDGED = 16
SPAN_CYCLES = 8
DRIFT_LIMIT_PCT = 0.05
RIPPLE_LIMIT_PCT = 0.05
SPAN_MATCH_PCT = 0.05
MODEL_FIGURES = ["fundamental_mv", "hd2_dbc", "hd3_dbc", "hd5_dbc"]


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


def span_figures(spans, highs):
    """Span error, drift, peak-to-peak and tap 0 duty of the given cycles, spans in % of T/2."""
    half = decks.PERIOD / 2
    return {"span_error_pct": 100 * (spans.mean() - half) / half,
            "span_drift_pct": fitted_drift_pct(spans),
            "span_ripple_pct": 100 * np.ptp(spans) / half,
            "duty": highs.mean() / decks.PERIOD}


def check_settled(name, figures, cycles):
    drift, ripple = figures["span_drift_pct"], figures["span_ripple_pct"]
    if not (abs(drift) <= DRIFT_LIMIT_PCT and ripple <= RIPPLE_LIMIT_PCT):
        raise decks.RunError(f"{name} not settled: over its last {cycles} cycles its span drifts "
                             f"{drift:.3g}% of T/2 and spans {ripple:.3g}% peak to peak, limits "
                             f"{DRIFT_LIMIT_PCT}% and {RIPPLE_LIMIT_PCT}%")


def whole_circuit(folder, vdd):
    path = os.path.join(folder, "tone_near_lock.dat")
    names, data = read_record(path)
    time = data[:, 0]
    tap0 = decks.column(names, data, "v(xdut.xarray.tap0)")
    tap32 = decks.column(names, data, "v(xdut.xarray.tap32)")
    out = decks.column(names, data, "v(out)")
    starts = rising_edges(time, tap0, vdd / 2)
    stops = decks.falling_edges(time, tap0, vdd / 2)
    finishes = rising_edges(time, tap32, vdd / 2)
    kept, spans = cycle_spans(starts, finishes, decks.PERIOD, time[-1])
    spans = settled_spans(spans, JUDGED)
    highs = np.array([decks.first_after(stops, start, "tap0 fall") - start
                      for start in kept[-JUDGED:]])
    fundamental, second, third = harmonics(time, out, decks.PERIOD, JUDGED)
    figures = span_figures(spans, highs)
    figures["last_span_error_pct"] = span_figures(spans[-SPAN_CYCLES:],
                                                  highs[-SPAN_CYCLES:])["span_error_pct"]
    figures.update({"fundamental_mv": 1e3 * fundamental, "hd2_dbc": dbc(second, fundamental),
                    "hd3_dbc": dbc(third, fundamental)})
    return figures


def run_decks(folder, vdd, times):
    """Every simulation of one corner, with each deck's processor time added to `times`."""
    def timed(name, action):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = action()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        times.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
        return result

    # trim, edge and step records and the locked loop, on one load of the extracted array
    temp = decks.temperature()
    decks.write_inputs(folder, vc_guess=decks.vc_guess(vdd, temp),
                       vc_loop=decks.vc_lock(vdd, temp), cycles=LOOP_CYCLES)
    trim = timed("array_loop", lambda: decks.ngspice(folder, decks.deck("array_loop.sp"),
                                                     ["vc_trim_v", "trim_span_error_pct"]))
    timing = decks.array_timing(os.path.join(folder, "array_timing.dat"), vdd)
    steps = decks.step_terms([os.path.join(folder, f"step_{group}.dat") for group in range(4)],
                             os.path.join(folder, "step_4.dat"), cycles=1)
    selected = [k for k in range(decks.CELLS) if decks.MASK >> k & 1]
    for key, values in steps.items():
        timing[key] = decks.fill_by_parity(values, selected)
    spans, highs = decks.loop_spans(os.path.join(folder, "loop_span.dat"), vdd)
    loop = span_figures(spans[-SPAN_CYCLES:], highs[-SPAN_CYCLES:])
    check_settled("loop run", loop, SPAN_CYCLES)
    decks.write_start_state(os.path.join(folder, "loop_state.raw"),
                            os.path.join(folder, "loop_state.spice"))
    os.remove(os.path.join(folder, "loop_state.raw"))

    # unit cell, load and the pump's offset
    cell = timed("cell_weight", lambda: decks.ngspice(
        folder, decks.deck("cell_weight.sp"), ["out_level_v", "weight_ua", "gout_us"]))
    load = timed("load", lambda: decks.ngspice(folder, decks.deck("load.sp"),
                                               ["load_ohm", "load_pf"]))
    pump = timed("detector", lambda: pump_offset(folder))

    # whole circuit, started from the loop run's last state
    decks.write_inputs(folder, cycles=START_CYCLES + JUDGED)
    timed("tone_near_lock", lambda: decks.ngspice(folder, decks.deck("tone_near_lock.sp")))
    tone = whole_circuit(folder, vdd)
    check_settled("whole circuit", tone, JUDGED)
    mismatch = loop["span_error_pct"] - tone["last_span_error_pct"]
    if not abs(mismatch) <= SPAN_MATCH_PCT:
        raise decks.RunError(f"the loop run's span is {loop['span_error_pct']:.4g}% of T/2 off "
                             f"and the whole circuit's {tone['last_span_error_pct']:.4g}% over "
                             f"their last {SPAN_CYCLES} cycles, which differ by more than "
                             f"{SPAN_MATCH_PCT}%")
    return trim, timing, cell, load, pump, loop, tone


def run_model(folder, vdd, timing, duty, span_error, cell, load, name):
    parameters = os.path.join(folder, f"{name}.txt")
    decks.write_parameters(parameters, vdd, timing, duty, span_error, load["load_ohm"],
                           load["load_pf"], cell["out_level_v"], cell["weight_ua"],
                           cell["gout_us"])
    return decks.run_model(folder, [f"+params={parameters}", f"+mask={decks.MASK:08X}"],
                           MODEL_FIGURES)


def run():
    folder = decks.run_folder()
    vdd = decks.supply()
    times = []
    trim, timing, cell, load, pump, loop, tone = run_decks(folder, vdd, times)

    # The model's edge terms are all measured. It runs first with the loop run's span and
    # duty, as a model fed by block runs would, then with the whole circuit's own, so that the
    # HD3 error splits into the error of those two inputs and the error of the edge terms.
    model = run_model(folder, vdd, timing, loop["duty"], loop["span_error_pct"], cell, load,
                      "model_parameters")
    own = run_model(folder, vdd, timing, tone["duty"], tone["span_error_pct"], cell, load,
                    "model_parameters_circuit_span")

    with open(os.path.join(folder, "processor_time.txt"), "w") as handle:
        for name, seconds in times:
            handle.write(f"{name} {seconds:.1f} s\n")
        handle.write(f"all decks {sum(seconds for _, seconds in times):.1f} s\n")

    step_on, step_off = timing["step_on_ps"], timing["step_off_ps"]
    decks.report([
        ("hd3_dbc", model["hd3_dbc"]),
        ("transistor_hd3_dbc", tone["hd3_dbc"]),
        ("hd3_error_db", model["hd3_dbc"] - tone["hd3_dbc"]),
        ("circuit_span_hd3_dbc", own["hd3_dbc"]),
        ("hd3_input_error_db", model["hd3_dbc"] - own["hd3_dbc"]),
        ("hd3_edge_error_db", own["hd3_dbc"] - tone["hd3_dbc"]),
        ("hd2_dbc", model["hd2_dbc"]),
        ("circuit_span_hd2_dbc", own["hd2_dbc"]),
        ("transistor_hd2_dbc", tone["hd2_dbc"]),
        ("fundamental_mv", model["fundamental_mv"]),
        ("transistor_fundamental_mv", tone["fundamental_mv"]),
        ("span_error_pct", loop["span_error_pct"]),
        ("span_drift_pct", loop["span_drift_pct"]),
        ("span_ripple_pct", loop["span_ripple_pct"]),
        ("transistor_span_error_pct", tone["span_error_pct"]),
        ("span_match_pct", loop["span_error_pct"] - tone["last_span_error_pct"]),
        ("transistor_span_ripple_pct", tone["span_ripple_pct"]),
        ("transistor_span_drift_pct", tone["span_drift_pct"]),
        ("pump_offset_pct", pump),
        ("tap0_duty_pct", 100 * loop["duty"]),
        ("transistor_tap0_duty_pct", 100 * tone["duty"]),
        ("step_on_even_ps", float(np.mean(step_on[0::2]))),
        ("step_on_odd_ps", float(np.mean(step_on[1::2]))),
        ("step_off_even_ps", float(np.mean(step_off[0::2]))),
        ("step_off_odd_ps", float(np.mean(step_off[1::2]))),
        ("vc_trim_v", trim["vc_trim_v"]),
        ("trim_span_error_pct", trim["trim_span_error_pct"]),
        ("load_ohm", load["load_ohm"]),
        ("load_pf", load["load_pf"]),
        ("weight_ua", cell["weight_ua"]),
        ("gout_us", cell["gout_us"]),
    ])


if __name__ == "__main__":
    sys.exit(decks.main_guard(run, "model_bench"))
