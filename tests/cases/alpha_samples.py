"""Alpha samples for the model tests."""
import math
import os

import numpy as np

LOG = os.path.join(os.path.dirname(os.path.abspath(__file__)), "alpha_samples.log")
HEADER = "* written by tests/cases/alpha_samples.py, not by a simulation"

# three OTRAs of one Z and pin admittance, p gain 0.98, 1.00 and 1.02 with 1.2 ns of lag
FREQUENCY = 250e3
TRANSRESISTANCE = 1e9 / (1 + 1j * FREQUENCY / 80) / (1 + 1j * FREQUENCY / 6e6)
PINS = np.array([[1 / 6100 + 2e-6j, -2.2e-5], [1.5e-5 + 1e-6j, 1 / 6400 - 3e-6j]])
VOLTAGES = [(20 + 20j, 1100 + 130j), (5600 - 280j, 4600 - 430j)]
MAGNITUDES = (0.98, 1.0, 1.02)
LAG = 1.2e-9


def probe_lines(position, frequency, z, alpha, pins, voltages):
    """Probe lines of two injections for an OTRA of known Z, alpha and pin admittances."""
    lines = []
    for pin, (vp, vn) in zip(("n", "p"), voltages):
        ip, in_ = pins @ np.array([vp, vn])
        out = z * (alpha * ip - in_)
        for name, value in (("out", out), ("vp", vp), ("vn", vn), ("ip", ip), ("in", in_)):
            lines.append(f"{position} {pin} {frequency:g} {name} = {value.real:.12g} {value.imag:.12g}")
    return "\n".join(lines)


def text():
    """The whole log, samples apart by a blank line."""
    turn = np.exp(-1j * 2 * math.pi * FREQUENCY * LAG)
    samples = [probe_lines("bp", FREQUENCY, TRANSRESISTANCE, magnitude * turn, PINS, VOLTAGES)
               for magnitude in MAGNITUDES]
    return HEADER + "\n" + "\n\n".join(samples) + "\n"


if __name__ == "__main__":
    with open(LOG, "w") as handle:
        handle.write(text())
    print(f"wrote {LOG}")
