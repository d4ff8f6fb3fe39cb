#!/usr/bin/env python3
"""Model records too long for CI: HD3 and HD2 against span error and clock duty, and every setting.

Each corner's model parameters are the ones that the model bench wrote in a sign-off run.
"""
import argparse
import os
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_RUN = "build/model/model_run"
MASKS = "build/records/print_masks.vvp"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
SPAN_ERRORS = [-3, -2, -1, -0.5, 0, 0.5, 1, 2, 3]
DUTIES = [0.46, 0.47, 0.48, 0.49, 0.50, 0.51, 0.52, 0.53, 0.54]


def read_parameters(path):
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle]


def value_of(lines, key):
    for line in lines:
        parts = line.split()
        if parts[:1] == [key]:
            return float(parts[1])
    raise SystemExit(f"{key} is not in the parameter file")


def with_values(lines, **values):
    changed = []
    for line in lines:
        key = line.split()[0] if line.split() else ""
        changed.append(f"{key} {values[key]:.6f}" if key in values else line)
    return changed


def tone(lines, folder, mask):
    path = os.path.join(folder, "record.params")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run([MODEL_RUN, "+verilator+quiet", f"+params={path}", f"+mask={mask}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"model_run failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    for key in ("fundamental_mv", "hd2_dbc", "hd3_dbc", "hd5_dbc"):
        if key not in figures:
            raise SystemExit(f"model_run printed no {key}")
    return figures


def sine_masks():
    result = subprocess.run(["vvp", "-n", MASKS], capture_output=True, text=True)
    masks = [line.split() for line in result.stdout.splitlines() if re.match(r"^\d+ [0-9a-f]{8}$", line)]
    if result.returncode != 0 or len(masks) != 11:
        raise SystemExit("cannot read the sine masks of the package")
    return [(int(steps), mask.upper()) for steps, mask in masks]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off or signoff sim output folder with model runs")
    parser.add_argument("--plot", default="doc/model_span_duty.png")
    arguments = parser.parse_args()

    folder = "build/records"
    os.makedirs(folder, exist_ok=True)
    corners = {}
    for corner in CORNERS:
        path = os.path.join(arguments.run, "spec", "model", corner, "model_parameters.txt")
        if not os.path.isfile(path):
            raise SystemExit(f"no model parameters for {corner}: {path}")
        corners[corner] = read_parameters(path)

    figure, (span_axis, duty_axis) = plt.subplots(1, 2, figsize=(9, 3.2))

    # span error, everything else as measured
    rows = []
    for error in SPAN_ERRORS:
        row = [f"{error:+.1f}"]
        for corner, lines in corners.items():
            result = tone(with_values(lines, span_error_pct=error), folder, "0B77DDA0")
            row.append(f"{result['hd3_dbc']:.1f} / {result['hd2_dbc']:.1f}")
        rows.append(row)
    print("HD3 / HD2 (dBc) against the span error (%), mask 0x0B77DDA0\n")
    print(table(["span error"] + CORNERS, rows) + "\n")
    for corner, lines in corners.items():
        hd3 = [tone(with_values(lines, span_error_pct=e), folder, "0B77DDA0")["hd3_dbc"]
               for e in SPAN_ERRORS]
        span_axis.plot(SPAN_ERRORS, hd3, ".-", label=corner)

    # Clock duty: the loop locks the span to tap 0's high time, so a duty d moves tap 0's
    # duty by d - 0.5 and the span by 2 (d - 0.5) of T/2.
    rows = []
    for duty in DUTIES:
        row = [f"{100 * duty:.0f}%"]
        for corner, lines in corners.items():
            shifted = with_values(lines, duty=value_of(lines, "duty") + duty - 0.5,
                                  span_error_pct=value_of(lines, "span_error_pct")
                                  + 200 * (duty - 0.5))
            result = tone(shifted, folder, "0B77DDA0")
            row.append(f"{result['hd3_dbc']:.1f} / {result['hd2_dbc']:.1f}")
        rows.append(row)
    print("HD3 / HD2 (dBc) against the clock duty, mask 0x0B77DDA0\n")
    print(table(["clock duty"] + CORNERS, rows) + "\n")
    for corner, lines in corners.items():
        hd2 = []
        for duty in DUTIES:
            shifted = with_values(lines, duty=value_of(lines, "duty") + duty - 0.5,
                                  span_error_pct=value_of(lines, "span_error_pct")
                                  + 200 * (duty - 0.5))
            hd2.append(tone(shifted, folder, "0B77DDA0")["hd2_dbc"])
        duty_axis.plot([100 * d for d in DUTIES], hd2, ".-", label=corner)

    # every amplitude setting
    rows = []
    for steps, mask in sine_masks():
        row = [str(steps), f"0x{mask}"]
        for corner, lines in corners.items():
            result = tone(lines, folder, mask)
            row.append(f"{result['fundamental_mv']:.0f} mV, {result['hd3_dbc']:.1f} / "
                       f"{result['hd5_dbc']:.1f}")
        rows.append(row)
    print("Fundamental, HD3 / HD5 (dBc) of every amplitude setting\n")
    print(table(["N", "mask"] + CORNERS, rows) + "\n")

    span_axis.set_xlabel("span error (% of T/2)")
    span_axis.set_ylabel("HD3 (dBc)")
    span_axis.axhline(-32, color="red", linewidth=0.8)
    span_axis.legend(fontsize=7)
    span_axis.grid(alpha=0.3)
    duty_axis.set_xlabel("clock duty (%)")
    duty_axis.set_ylabel("HD2 (dBc)")
    duty_axis.axhline(-26, color="red", linewidth=0.8)
    duty_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.plot, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
