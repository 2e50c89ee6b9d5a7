# PALTRA datasheet plots
# Generates the PNG plots of the datasheet from signoff run folders, for `make datasheet`.
import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

PALTRA_CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSING_CORNERS = ["ss_lowrc_cold", "ff_highrc_hot"]
CODES = list(range(16))
RESPONSE_CODES = [0, 8, 15]
COLOURS = {
    "tt": "tab:blue",
    "ss_cold": "tab:green",
    "ff_hot": "tab:red",
    "ss_lowrc_cold": "tab:cyan",
    "ff_highrc_hot": "tab:orange",
    0: "tab:blue",
    8: "tab:green",
    15: "tab:red",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RESPONSES_HEADER = ["code", "freq_hz", "transistor_db", "model_db"]
WAVE_HEADER = ["time", "idd", "v(vbp)", "v(vlp)", "v(xdut.ready)"]
FREQUENCY_TICKS_KHZ = [100, 150, 200, 250, 300, 400, 500, 700]
TIME_TICKS_US = [0.01, 0.1, 1, 3, 10, 40, 100]
WIDTH_INCH = 6
HEIGHT_INCH = 4
DPI = 100


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def require_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")


def read_figures(path, names):
    require_file(path)
    print(f"reading {path}")
    with open(path) as log:
        text = log.read()
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("error:"):
            raise PlotError(f"{path}:{count}: the bench printed '{line}'")
    try:
        return measure.read_figures(text, names)
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    require_file(path)
    print(f"reading {path}")
    values = {}
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for count, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{count}: expected {len(VALUES_HEADER)} fields, found {len(row)}")
        values[(row[0], row[1])] = number(row[2], f"{path}:{count}")
    return values


def row_value(values, row, corner, folder):
    if (row, corner) not in values:
        raise PlotError(f"{folder}: spec/values.csv has no row {row} at {corner}")
    return values[(row, corner)]


def bench_log(folder, bench, corner, name="run.log"):
    return os.path.join(folder, "spec", bench, corner, name)


def read_codes(folder, values, corner, trim_row):
    path = bench_log(folder, "ac", corner)
    names = ["best_code"] + [f"{kind}_code{code}_khz" for kind in ("f0", "bw") for code in CODES]
    figures = read_figures(path, names)
    best = figures["best_code"]
    if best not in CODES:
        raise PlotError(f"{path}: best_code {best} is not a code")
    return {
        "f0_khz": [figures[f"f0_code{code}_khz"] for code in CODES],
        "bw_khz": [figures[f"bw_code{code}_khz"] for code in CODES],
        "best": int(best),
        "trim_pct": row_value(values, trim_row, corner, folder),
    }


def read_model(folder, corner):
    # A command bench logs to command.log.
    path = bench_log(folder, "model", corner, "command.log")
    names = [f"{kind}_code{code}_khz" for kind in ("f0", "model_f0") for code in CODES]
    figures = read_figures(path, names)
    return {
        "transistor_khz": [figures[f"f0_code{code}_khz"] for code in CODES],
        "model_khz": [figures[f"model_f0_code{code}_khz"] for code in CODES],
    }


def read_responses(folder):
    path = os.path.join(folder, "spec", "model", "tt", "responses.csv")
    require_file(path)
    print(f"reading {path}")
    with open(path, newline="") as table:
        rows = list(csv.reader(table))
    if not rows or [field.strip() for field in rows[0]] != RESPONSES_HEADER:
        raise PlotError(f"{path}: the header is not {','.join(RESPONSES_HEADER)}")
    responses = {}
    for count, row in enumerate(rows[1:], 2):
        where = f"{path}:{count}"
        if len(row) != len(RESPONSES_HEADER):
            raise PlotError(f"{where}: expected {len(RESPONSES_HEADER)} fields, found {len(row)}")
        code = number(row[0], where)
        if code not in CODES:
            raise PlotError(f"{where}: {row[0]} is not a code")
        frequency, transistor, model = (number(field, where) for field in row[1:])
        curve = responses.setdefault(int(code), {"freq_hz": [], "transistor_db": [], "model_db": []})
        if frequency <= 0 or (curve["freq_hz"] and frequency <= curve["freq_hz"][-1]):
            raise PlotError(f"{where}: frequencies of code {int(code)} do not rise")
        curve["freq_hz"].append(frequency)
        curve["transistor_db"].append(transistor)
        curve["model_db"].append(model)
    for code in RESPONSE_CODES:
        if len(responses.get(code, {"freq_hz": []})["freq_hz"]) < 2:
            raise PlotError(f"{path}: fewer than two points at code {code}")
    return responses


def read_startup(folder):
    path = os.path.join(folder, "spec", "startup", "tt", "startup_wave.txt")
    require_file(path)
    print(f"reading {path}")
    with open(path) as wave:
        lines = wave.read().splitlines()
    if not lines or lines[0].split() != WAVE_HEADER:
        raise PlotError(f"{path}: the header is not {' '.join(WAVE_HEADER)}")
    columns = [[] for _ in WAVE_HEADER]
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(WAVE_HEADER):
            raise PlotError(f"{path}:{count}: expected {len(WAVE_HEADER)} columns, found {len(fields)}")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path}:{count}"))
    time = columns[0]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: time does not run forward")
    return dict(zip(["time_s", "idd_a", "vbp_v", "vlp_v", "ready_v"], columns))


def new_figure(rows=1, columns=1, sharex=False):
    return plt.subplots(rows, columns, figsize=(WIDTH_INCH, HEIGHT_INCH), dpi=DPI,
                        sharex=sharex, layout="constrained")


def save(fig, folder, name):
    path = os.path.join(folder, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    print(f"wrote {path}: {WIDTH_INCH * DPI} by {HEIGHT_INCH * DPI} pixels, {size // 1024} kB")


def plot_codes(codes, folder):
    fig, (f0_axis, bw_axis) = new_figure(1, 2)

    # f0 and bandwidth at every corner
    for corner, data in codes.items():
        colour = COLOURS[corner]
        label = f"{corner}: trimmed code {data['best']}, {data['trim_pct']:.2f}% from 250 kHz"
        f0_axis.plot(CODES, data["f0_khz"], "o-", color=colour, markersize=3, linewidth=1, label=label)
        f0_axis.plot(data["best"], data["f0_khz"][data["best"]], "o", color=colour, markersize=7,
                     fillstyle="none")
        bw_axis.plot(CODES, data["bw_khz"], "o-", color=colour, markersize=3, linewidth=1)

    # target and limits
    f0_axis.axhline(250, color="black", linestyle="--", linewidth=0.8)
    for limit in (17.5, 32.5):
        bw_axis.axhline(limit, color="black", linestyle=":", linewidth=0.8)
    bw_axis.axhline(25, color="black", linestyle="--", linewidth=0.8)

    f0_axis.set_xlabel("code")
    f0_axis.set_ylabel("f0 (kHz)")
    bw_axis.set_xlabel("code")
    bw_axis.set_ylabel("-3 dB bandwidth (kHz)")
    bw_axis.set_ylim(15, 35)
    for axis in (f0_axis, bw_axis):
        axis.set_xticks([0, 3, 6, 9, 12, 15])
        axis.grid(True, linewidth=0.3)
    fig.legend(loc="outside lower center", ncols=2, fontsize=7)
    save(fig, folder, "paltra_f0_bw.png")


def plot_responses(responses, folder):
    fig, axis = new_figure()
    for code in RESPONSE_CODES:
        curve = responses[code]
        frequency_khz = [frequency / 1e3 for frequency in curve["freq_hz"]]
        colour = COLOURS[code]
        axis.plot(frequency_khz, curve["transistor_db"], "-", color=colour, linewidth=1.2,
                  label=f"code {code}, transistors")
        axis.plot(frequency_khz, curve["model_db"], "--", color=colour, linewidth=1,
                  label=f"code {code}, model")
    axis.set_xscale("log")
    axis.set_xticks(FREQUENCY_TICKS_KHZ, [str(tick) for tick in FREQUENCY_TICKS_KHZ])
    axis.minorticks_off()
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("vbp / vin (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(fig, folder, "paltra_response.png")


def plot_model(model, folder):
    fig, (f0_axis, error_axis) = new_figure(1, 2)
    for corner, data in model.items():
        colour = COLOURS[corner]
        f0_axis.plot(CODES, data["transistor_khz"], "o", color=colour, markersize=3,
                     label=f"{corner}, transistors")
        f0_axis.plot(CODES, data["model_khz"], "-", color=colour, linewidth=1, label=f"{corner}, model")
        error = [100 * (modelled - measured) / measured
                 for modelled, measured in zip(data["model_khz"], data["transistor_khz"])]
        error_axis.plot(CODES, error, "o-", color=colour, markersize=3, linewidth=1)

    # limit on the model error
    for limit in (-3, 3):
        error_axis.axhline(limit, color="black", linestyle=":", linewidth=0.8)

    f0_axis.set_xlabel("code")
    f0_axis.set_ylabel("f0 (kHz)")
    error_axis.set_xlabel("code")
    error_axis.set_ylabel("model error on f0 (%)")
    for axis in (f0_axis, error_axis):
        axis.set_xticks([0, 3, 6, 9, 12, 15])
        axis.grid(True, linewidth=0.3)
    f0_axis.legend(fontsize=7)
    save(fig, folder, "paltra_model_f0.png")


def plot_startup(wave, folder):
    fig, (current_axis, voltage_axis) = new_figure(2, 1, sharex=True)

    # Drop t = 0, which a log time axis cannot show.
    points = [index for index, time in enumerate(wave["time_s"]) if time > 0]
    if len(points) < 2:
        raise PlotError("the start-up waveform has fewer than two points after t = 0")
    time_us = [wave["time_s"][index] * 1e6 for index in points]
    current_axis.plot(time_us, [wave["idd_a"][index] * 1e6 for index in points], color="black", linewidth=1)
    for name, label, colour in (("vbp_v", "vbp", "tab:blue"), ("vlp_v", "vlp", "tab:green"),
                                ("ready_v", "ready (internal)", "tab:red")):
        voltage_axis.plot(time_us, [wave[name][index] for index in points], color=colour, linewidth=1,
                          label=label)

    # 3 us and 40 us marks
    for axis in (current_axis, voltage_axis):
        for mark in (3, 40):
            axis.axvline(mark, color="grey", linestyle=":", linewidth=0.8)
        axis.grid(True, linewidth=0.3)

    voltage_axis.set_xscale("log")
    voltage_axis.set_xticks(TIME_TICKS_US, [f"{tick:g}" for tick in TIME_TICKS_US])
    voltage_axis.set_xlim(TIME_TICKS_US[0], time_us[-1])
    current_axis.set_ylabel("supply current (uA)")
    voltage_axis.set_ylabel("voltage (V)")
    voltage_axis.set_xlabel("time after enable (us)")
    voltage_axis.legend(fontsize=7, loc="upper left")
    save(fig, folder, "paltra_startup.png")


def main():
    parser = argparse.ArgumentParser(description="PALTRA datasheet plots")
    parser.add_argument("paltra", help="run folder of signoff/paltra.toml with ac, startup and model")
    parser.add_argument("crossings", nargs="?", help="run folder of signoff/crossings.toml with ac")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)),
                        help="folder for the PNG files (default: doc)")
    arguments = parser.parse_args()

    # read every input before drawing
    values = read_values(arguments.paltra)
    codes = {corner: read_codes(arguments.paltra, values, corner, "f0_trim") for corner in PALTRA_CORNERS}
    if arguments.crossings:
        crossing_values = read_values(arguments.crossings)
        for corner in CROSSING_CORNERS:
            codes[corner] = read_codes(arguments.crossings, crossing_values, corner, "crossing_f0_trim")
    wave = read_startup(arguments.paltra)
    model = {corner: read_model(arguments.paltra, corner) for corner in PALTRA_CORNERS}
    responses = read_responses(arguments.paltra)

    # draw
    os.makedirs(arguments.out, exist_ok=True)
    plot_codes(codes, arguments.out)
    plot_responses(responses, arguments.out)
    plot_model(model, arguments.out)
    plot_startup(wave, arguments.out)
    print("datasheet plots done")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"error: {error}")
