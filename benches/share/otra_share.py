"""OTRA share of f0 and bandwidth."""
import math
import os
import re
import sys

FIGURE = re.compile(r"^(?P<kind>f0|bw)_code(?P<code>\d+)_khz = (?P<value>\S+)$")
CODES = 16


def read_codes(lines):
    """f0 and bandwidth at each code from an ac run log."""
    figures = {"f0": {}, "bw": {}}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        value = float(match.group("value"))
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"bad figure: {line.strip()!r}")
        figures[match.group("kind")][int(match.group("code"))] = value
    for kind, values in figures.items():
        missing = [code for code in range(CODES) if code not in values]
        if missing:
            raise ValueError(f"{kind} missing at codes {missing}")
    return figures


def ratios(transistor, ideal):
    """Transistor figure over ideal figure, code by code."""
    return {
        kind: [transistor[kind][code] / ideal[kind][code] for code in range(CODES)]
        for kind in ("f0", "bw")
    }


def worst_shift(share, reference):
    """Largest departure of a corner's share from the reference corner's, in percent."""
    worst = {}
    for kind in ("f0", "bw"):
        shifts = [100 * (value / base - 1) for value, base in zip(share[kind], reference[kind])]
        worst[kind] = max(shifts, key=abs)
    return worst


def flatness(values):
    """Largest departure from the mean over the codes, in percent."""
    mean = sum(values) / len(values)
    return max(100 * abs(value / mean - 1) for value in values)


def run_log(folder, corner):
    path = os.path.join(folder, "spec", "ac", corner, "run.log")
    with open(path) as handle:
        return handle.readlines()


def main(arguments):
    if len(arguments) < 4:
        raise ValueError("usage: otra_share.py TRANSISTOR_RUN IDEAL_RUN REFERENCE CORNER...")
    transistor_folder, ideal_folder, reference = arguments[:3]
    corners = arguments[3:]
    shares = {}
    ideal_bandwidth = {}
    for corner in [reference] + corners:
        print(f"reading ac at {corner}")
        transistor = read_codes(run_log(transistor_folder, corner))
        ideal = read_codes(run_log(ideal_folder, corner))
        shares[corner] = ratios(transistor, ideal)
        ideal_bandwidth[corner] = [ideal["bw"][code] for code in range(CODES)]
    for corner, share in shares.items():
        f0 = share["f0"]
        bw = share["bw"]
        print(f"{corner}: f0 share {f0[0]:.4f} {f0[8]:.4f} {f0[15]:.4f}, "
              f"bw share {bw[0]:.4f} {bw[8]:.4f} {bw[15]:.4f} (codes 0, 8, 15)")
    for corner in corners:
        worst = worst_shift(shares[corner], shares[reference])
        print(f"share_shift_f0_{corner}_pct = {worst['f0']:.3f}")
        print(f"share_shift_bw_{corner}_pct = {worst['bw']:.3f}")

    # passive code slope
    for corner, bandwidth in ideal_bandwidth.items():
        print(f"ideal_bw_flat_{corner}_pct = {flatness(bandwidth):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
