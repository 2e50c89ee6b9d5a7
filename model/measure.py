"""PALTRA measurements"""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
PROBE_LINE = re.compile(rf"^(\w+) ([np]) ({NUMBER}) (\w+) = ({NUMBER}) ({NUMBER})\s*$")
PROBES = ("out", "vp", "vn", "ip", "in")


class MeasureError(ValueError):
    pass


def read_figures(text, names):
    """Pick "name = number" lines for the names asked; a name printed again must repeat its value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if found.get(match.group(1), value) != value:
                raise MeasureError(f"{match.group(1)} is printed twice with different values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return found


def read_probes(text):
    """Complex probes of the OTRA decks, keyed by position, pin, frequency and probe."""
    probes = {}
    for line in text.splitlines():
        if not line.startswith(("bp ", "lp ", "sum ")) or " = " not in line:
            continue
        match = PROBE_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed probe line: {line!r}")
        position, pin, frequency, probe, real, imaginary = match.groups()
        if probe not in PROBES:
            raise MeasureError(f"unknown probe {probe!r}")
        probes[(position, pin, float(frequency), probe)] = complex(float(real), float(imaginary))
    return probes


def otra_gains(probes, position, frequency):
    """Transresistance Z and p-path gain alpha from out = Z (alpha ip - in), two injections."""
    try:
        n = {probe: probes[(position, "n", frequency, probe)] for probe in PROBES}
        p = {probe: probes[(position, "p", frequency, probe)] for probe in PROBES}
    except KeyError as missing:
        raise MeasureError(f"probe {missing} not printed") from None
    ratio = n["out"] / p["out"]
    denominator = n["ip"] - ratio * p["ip"]
    if abs(denominator) < 1e-12 * (abs(n["ip"]) + abs(p["ip"])):
        raise MeasureError(f"{position}: the two injections do not separate the p gain")
    alpha = (n["in"] - ratio * p["in"]) / denominator
    transresistance = n["out"] / (alpha * n["ip"] - n["in"])
    return alpha, transresistance


def pin_admittances(probes, position, frequency):
    """Admittance matrix of the two pins, I = Y V, from the injections into each pin."""
    try:
        runs = [{probe: probes[(position, pin, frequency, probe)] for probe in PROBES} for pin in ("n", "p")]
    except KeyError as missing:
        raise MeasureError(f"probe {missing} not printed") from None
    voltages = np.array([[run["vp"] for run in runs], [run["vn"] for run in runs]])
    currents = np.array([[run["ip"] for run in runs], [run["in"] for run in runs]])
    if abs(np.linalg.det(voltages)) < 1e-15 * np.abs(voltages).max() ** 2:
        raise MeasureError(f"{position}: the two injections give the same pin voltages")
    return currents @ np.linalg.inv(voltages)


def two_poles(rm0, transresistance, frequency):
    """Poles of rm0 / ((1 + s/w1)(1 + s/w2)) that give the measured Z at one frequency."""
    omega = 2 * math.pi * frequency
    ratio = rm0 / transresistance
    if ratio.real >= 1 or ratio.imag <= 0:
        raise MeasureError(f"Z = {transresistance:.4g} at {frequency:.4g} Hz is not a two-pole lag of {rm0:.4g}")
    product = omega**2 / (1 - ratio.real)
    reciprocal_sum = ratio.imag / omega
    total = reciprocal_sum * product
    discriminant = total**2 - 4 * product
    if discriminant < 0:
        raise MeasureError("the poles are complex")
    first = (total - math.sqrt(discriminant)) / 2
    second = (total + math.sqrt(discriminant)) / 2
    return first / (2 * math.pi), second / (2 * math.pi)


def crossing(x, y, level, rising):
    """First rising or last falling crossing of level, linear between points."""
    above = y >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
        if len(steps) == 0:
            return None
        k = steps[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
        if len(steps) == 0:
            return None
        k = steps[-1]
    return x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def centre_and_bandwidth(frequency, gain):
    """f0 as the geometric mean of the -3 dB edges, the bandwidth and the peak gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain))
    if frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasureError("a response needs matching frequency and gain vectors")
    if not (np.all(np.isfinite(gain)) and np.all(np.diff(frequency) > 0)):
        raise MeasureError("a response needs finite gains at rising frequencies")
    peak = gain.max()
    edge = peak / math.sqrt(2)
    low = crossing(frequency, gain, edge, rising=True)
    high = crossing(frequency, gain, edge, rising=False)
    if low is None or high is None or high <= low:
        raise MeasureError("the response has no -3 dB edges in its sweep")
    return math.sqrt(low * high), high - low, peak


def best_code(centres, target):
    """Code whose f0 lies nearest the target, lowest code on a tie."""
    errors = [abs(centre - target) for centre in centres]
    return errors.index(min(errors))


def trim_error_pct(centres, target):
    code = best_code(centres, target)
    return 100 * abs(centres[code] - target) / target


def worst_error_pct(model, reference):
    """Largest relative error of model against reference, over all codes."""
    if len(model) != len(reference) or not reference:
        raise MeasureError("model and reference need the same codes")
    return max(100 * abs(m - r) / r for m, r in zip(model, reference))


def spread_pct(values):
    """Sample standard deviation in percent of the mean."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs at least two finite values")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("a spread in percent needs a positive mean")
    return 100 * values.std(ddof=1) / mean


def read_columns(text, columns):
    """Rows of a wrdata file, each with the number of columns asked."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"expected {columns} columns: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"unparsed data line: {line!r}") from None
    if not rows:
        raise MeasureError("no data rows")
    return np.array(rows)
