"""Noise shares of the PALTRA noise bench."""
import math
import os
import re
import sys

LINE = re.compile(r"^onoise_total(?:[._](?P<name>\S+))? = (?P<value>\S+)$")
PART_SUFFIXES = ("_thermal", "_1overf", "_flicker")


def device_totals(lines):
    """Map each device to its integrated output noise in V rms."""
    totals = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        match = LINE.match(line)
        if match is None:
            raise ValueError(f"unparsed noise line: {line!r}")
        name = match.group("name")
        value = float(match.group("value"))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"bad noise value: {line!r}")
        if name is None or name.endswith(PART_SUFFIXES):
            continue
        if name.startswith("m.") and not name.split(".")[-1].startswith("msky130"):
            continue
        if name.startswith(("m.", "r.")):
            totals[name] = value
    if not totals:
        raise ValueError("no device noise found")
    return totals


def share(name):
    """Class of a device: otra, resistor, other or bench."""
    path = name.split(".")
    if len(path) < 2 or path[1] != "xdut":
        return "bench"
    if any(part.startswith("xotra") for part in path):
        return "otra"
    if name.startswith("r."):
        return "resistor"
    return "other"


def shares(totals):
    """Root-sum-square output noise of each class."""
    power = {"otra": 0.0, "resistor": 0.0, "other": 0.0, "bench": 0.0}
    for name, value in totals.items():
        power[share(name)] += value * value
    return {key: math.sqrt(value) for key, value in power.items()}


def centre_gain(lines):
    """Centre gain that the deck wrote."""
    for line in lines:
        match = re.match(r"^centre = (\S+)$", line.strip())
        if match:
            gain = float(match.group(1))
            if gain > 0 and math.isfinite(gain):
                return gain
    raise ValueError("no centre gain found")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "noise_contributions.txt")) as handle:
        totals = device_totals(handle.readlines())
    with open(os.path.join(folder, "centre_gain.txt")) as handle:
        gain = centre_gain(handle.readlines())
    for key, value in shares(totals).items():
        print(f"vn_{key}_uvrms = {1e6 * value / gain:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
