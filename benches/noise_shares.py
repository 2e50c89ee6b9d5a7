"""Noise shares of the PALTRA noise bench."""
import math
import os
import re
import sys

LINE = re.compile(r"^onoise_total(?:[._](?P<name>\S+))? = (?P<value>\S+)$")
PART_SUFFIXES = ("_thermal", "_1overf", "_flicker")

# device groups inside an OTRA, by function, by name without its trailing digits
# xrsrcp and xrsrcn are the source degeneration of signoff/records/noise_budget_3.patch.
GROUPS = {
    "xnmirror": "mirror", "xnmirrorc": "mirror", "xrmirror": "mirror",
    "xnsink": "mirror", "xnsinkc": "mirror", "xrsink": "mirror",
    "xpsourcep": "sources", "xpsourcen": "sources", "xrsourcep": "sources", "xrsourcen": "sources",
    "xrsrcp": "sources", "xrsrcn": "sources",
    "xnsinkp": "sinks", "xnsinkn": "sinks", "xrsinkp": "sinks", "xrsinkn": "sinks",
    "xpfoldp": "fold", "xpfoldn": "fold",
    "xnp": "inputs", "xnn": "inputs",
    "xnout": "output", "xpout": "output",
}
NAMED = ("mirror", "sources", "sinks", "fold", "inputs", "output")
CLASSES = ("otra", *NAMED, "bias", "filter_resistors", "other", "bench")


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

        # A MOSFET's own line ends in its model instance; the lines below it are its parts.
        if name.startswith("m."):
            if name.split(".")[-1].startswith("msky130"):
                totals[name] = value
        elif name.startswith("r."):
            totals[name] = value
        elif "." not in name and name.startswith("r"):
            totals[name] = value
        else:
            raise ValueError(f"unknown noise source: {name!r}")
    if not totals:
        raise ValueError("no device noise found")
    return totals


def otra_device(name):
    """The OTRA instance and the device inside it, or None outside every OTRA."""
    path = name.split(".")
    for k, part in enumerate(path[:-1]):
        if part.startswith("xotra"):
            return ".".join(path[1:k + 1]), path[k + 1]
    return None


def share(name):
    """Class of a device: an OTRA group, filter resistors, other or bench."""
    path = name.split(".")
    if len(path) < 2 or path[1] != "xdut":
        return "bench"
    inside = otra_device(name)
    if inside is not None:
        return GROUPS.get(inside[1].rstrip("0123456789"), "bias")
    if name.startswith("r.") and path[2] != "xbias":
        return "filter_resistors"
    return "other"


def schematic_names(totals):
    """Whether the OTRAs carry the schematic's device names.

    An extracted OTRA has renumbered devices and none of the groups' names; that gives False. An OTRA
    that holds some groups' names but not all of them fails, because the group rule no longer fits it.
    """
    found = {}
    for name in totals:
        inside = otra_device(name)
        if inside is not None:
            found.setdefault(inside[0], set()).add(share(name))
    if not found:
        raise ValueError("no OTRA device found")
    if all(not (groups & set(NAMED)) for groups in found.values()):
        return False
    for otra, groups in sorted(found.items()):
        absent = [group for group in NAMED if group not in groups]
        if absent:
            raise ValueError(f"{otra} has no device of the group {', '.join(absent)}")
    return True


def shares(totals):
    """Root-sum-square output noise of each class; otra is the sum of its groups."""
    power = dict.fromkeys(CLASSES, 0.0)
    for name, value in totals.items():
        group = share(name)
        power[group] += value * value
        if group in (*NAMED, "bias"):
            power["otra"] += value * value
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
    named = schematic_names(totals)
    for key, value in shares(totals).items():
        if named or key not in (*NAMED, "bias"):
            print(f"vn_{key}_uvrms = {1e6 * value / gain:.4g}")
    if not named:
        print("note: the OTRA devices carry no schematic names (an extracted netlist), "
              "so the group shares are printed only by a run with --schematic")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
