# PALTRA supply plot
import argparse
import os
import sys
import tomllib

from plots import COLOURS, PALTRA_CORNERS, PlotError, new_figure, number, require_file, save

SWEEP_NAME = "supply_sweep.txt"
FIRST_HZ = 10e3
LAST_HZ = 10e6
SPAN_TOLERANCE = 1e-3
CARRIER_KHZ = 250
LIMIT_ROW = "supply_rejection"
LIMIT_SPAN_KHZ = (150, 400)
FREQUENCY_TICKS_KHZ = [10, 30, 100, 250, 1000, 3000, 10000]
PLOT_NAME = "paltra_supply.png"


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_sweep(path):
    require_file(path)
    print(f"reading {path}")
    with open(path) as sweep:
        lines = sweep.read().splitlines()
    frequency_hz, gain_db = [], []
    for count, line in enumerate(lines, 1):
        where = f"{path}:{count}"
        fields = line.split()

        # ngspice's wrdata names the columns on the first line
        if count == 1 and len(fields) == 2 and not any(is_number(field) for field in fields):
            continue

        if len(fields) != 2:
            raise PlotError(f"{where}: expected 2 columns, found {len(fields)}")
        frequency, gain = (number(field, where) for field in fields)
        if frequency <= 0 or (frequency_hz and frequency <= frequency_hz[-1]):
            raise PlotError(f"{where}: the frequencies do not rise")
        frequency_hz.append(frequency)
        gain_db.append(gain)
    if len(frequency_hz) < 2:
        raise PlotError(f"{path}: fewer than two points")
    if frequency_hz[0] > FIRST_HZ * (1 + SPAN_TOLERANCE) or frequency_hz[-1] < LAST_HZ * (1 - SPAN_TOLERANCE):
        raise PlotError(f"{path}: the sweep runs from {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz, "
                        f"not from {FIRST_HZ:g} to {LAST_HZ:g} Hz")
    return frequency_hz, gain_db


def read_limit(path):
    require_file(path)
    print(f"reading {path}")
    with open(path, "rb") as configuration:
        try:
            rows = tomllib.load(configuration).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
    for row in rows:
        if row.get("name") == LIMIT_ROW:
            limit = row.get("max")
            if not isinstance(limit, (int, float)):
                raise PlotError(f"{path}: the row {LIMIT_ROW} has no max")
            return float(limit)
    raise PlotError(f"{path}: there is no row {LIMIT_ROW}")


def plot_supply(sweeps, limit_db, folder):
    fig, axis = new_figure()
    for corner, (frequency_hz, gain_db) in sweeps.items():
        axis.plot([frequency / 1e3 for frequency in frequency_hz], gain_db, color=COLOURS[corner], linewidth=1.2,
                  label=corner)

    # limit and carrier
    # The row holds at the trimmed f0 alone, so its limit is drawn only around the carrier.
    axis.hlines(limit_db, *LIMIT_SPAN_KHZ, color="black", linestyle="--", linewidth=0.8,
                label=f"row {LIMIT_ROW}, at most {limit_db:g} dB at the trimmed f0")
    axis.axvline(CARRIER_KHZ, color="grey", linestyle=":", linewidth=0.8)

    axis.set_xscale("log")
    axis.set_xticks(FREQUENCY_TICKS_KHZ, [str(tick) for tick in FREQUENCY_TICKS_KHZ])
    axis.minorticks_off()
    axis.set_xlim(FIRST_HZ / 1e3, LAST_HZ / 1e3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("|vbp / vdd| (dB)")
    axis.grid(True, linewidth=0.3)
    fig.legend(loc="outside lower center", ncols=4, fontsize=7)
    save(fig, folder, PLOT_NAME)


def main():
    parser = argparse.ArgumentParser(description="PALTRA supply-to-output plot")
    parser.add_argument("runs", help="run folder of the supply bench of signoff/paltra.toml at tt, ss_cold and ff_hot")
    parser.add_argument("--config", default="signoff/paltra.toml",
                        help=f"configuration that holds the row {LIMIT_ROW} (default: signoff/paltra.toml)")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)),
                        help="folder for the PNG file (default: doc)")
    arguments = parser.parse_args()

    # read every input before drawing
    limit_db = read_limit(arguments.config)
    sweeps = {}
    for corner in PALTRA_CORNERS:
        frequency_hz, gain_db = read_sweep(os.path.join(arguments.runs, "spec", "supply", corner, SWEEP_NAME))
        highest = max(range(len(gain_db)), key=gain_db.__getitem__)
        print(f"{corner}: highest sweep point {gain_db[highest]:.2f} dB at {frequency_hz[highest] / 1e3:.4g} kHz")
        sweeps[corner] = frequency_hz, gain_db

    # draw
    os.makedirs(arguments.out, exist_ok=True)
    plot_supply(sweeps, limit_db, arguments.out)
    print("supply plot done")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"error: {error}")
