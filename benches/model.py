"""PALTRA model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# The script folder holds this model.py, which would shadow the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)

from model import measure  # noqa: E402
from model.paltra_model import Filter, Otra, String, band_pass, input_noise, with_mismatch  # noqa: E402

DECKS = ROOT / "benches" / "model"
CODES = range(16)
TARGET = 250e3
TRIM_LIMIT_PCT = 3
DRAWS = 200
DRAW_SEED = 7
BLOCK_SAMPLES = 30
NOISE_CODE = 8
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"

# resistor units (width, length) and the strings made of them
UNITS = {"069": (0.69, 12.15), "141a": (1.41, 21.72), "141b": (1.41, 22.24), "141q": (1.41, 96.38)}
STRINGS = {"rin": ("069", 16), "r2": ("069", 8), "ra": ("141a", 24), "rq": ("141q", 25),
           "rb": ("141b", 13), "rc": ("141b", 13), "rx1": ("141b", 23), "rx2": ("141b", 13)}
# head split: a second length of each width
HEAD_PAIRS = {"069": ("069", "069long", 12.15, 24.3), "141": ("141a", "141q", 21.72, 96.38)}

# MIM units (side in um) in each capacitor
CAPACITORS = {"c1": {"25": 8}, "c2": {"25": 8}, "ca": {"81": 1}, "cx1": {"25": 6, "781": 1},
              "cx2": {"25": 4, "213": 1}, "crc": {"268": 1}, "clead1": {"985": 3}, "clead2": {"985": 11}}
MIM_SIDES = {"25": 25, "222": 22.2, "213": 21.3, "121": 12.1, "81": 8.1, "781": 7.81, "268": 2.68, "985": 9.85}

# kit mismatch coefficients
KIT_COEFFICIENTS = {"body": "sw_mm_sky130_fd_pr__res_high_po", "head": "sw_mm_sky130_fd_pr__res_generic_po_head",
                    "mim": "sw_mm_cmim"}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit("error: not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def run_deck(template, name, folder, header, netlist, seed=None):
    """Write a deck from its template and run it; any ngspice error fails the bench."""
    text = (DECKS / template).read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    errors = [line for line in output.splitlines() if re.match(r"^\s*(error|Error)\b", line)]
    if status != 0 or errors:
        sys.exit(f"error: {deck.name} failed (exit {status}): " + "; ".join(errors[:3]))
    return output


def mismatch_header(header, folder, seed):
    """The corner's header with mismatch on and its own seed."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        sys.exit("error: the header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def kit_coefficients(header):
    """Pelgrom coefficients from the kit's models_global.spice that the header includes."""
    paths = re.findall(r"^\.include\s+(\S*models_global\.spice)", Path(header).read_text(), re.M)
    if len(paths) != 1:
        sys.exit("error: the header does not include one models_global.spice")
    text = Path(paths[0]).read_text()
    coefficients = {}
    for key, name in KIT_COEFFICIENTS.items():
        match = re.search(rf"\b{name}\s*=\s*({measure.NUMBER})", text)
        if not match:
            sys.exit(f"error: {name} not found in {paths[0]}")
        coefficients[key] = float(match.group(1))
    return coefficients


def passives(folder, header, netlist):
    print("model: unit resistors and capacitors", flush=True)
    names = [f"r{unit}_ohm" for unit in ("069", "069long", "141a", "141b", "141q")]
    names += [f"body{unit}_f" for unit in UNITS]
    names += [f"mim{side}_f" for side in MIM_SIDES]
    return measure.read_figures(run_deck("passives.sp", "passives", folder, header, netlist), names)


def bank(folder, header, netlist, name):
    output = run_deck("bank.sp", name, folder, header, netlist)
    names = [f"y_{kind}_code{code}_{part}" for kind in ("ba", "bb") for code in CODES for part in ("re", "im")]
    figures = measure.read_figures(output, names)
    transfer = tuple((figures[f"y_ba_code{code}_re"], figures[f"y_ba_code{code}_im"]) for code in CODES)
    self_admittance = tuple((figures[f"y_bb_code{code}_re"], figures[f"y_bb_code{code}_im"]) for code in CODES)
    return transfer, self_admittance


def otra_position(probes, position, rm0):
    """One OTRA from the probes of its position at 250 kHz."""
    omega = 2 * math.pi * 250e3
    alpha, transresistance = measure.otra_gains(probes, position, 250e3)
    pins = measure.pin_admittances(probes, position, 250e3)
    pole1, pole2 = measure.two_poles(rm0, transresistance, 250e3)
    return dict(rm0=rm0, pole1=pole1, pole2=pole2, alpha=abs(alpha), alpha_lag=-alpha.imag / (alpha.real * omega),
                pin_conductance=pins.real, pin_susceptance=pins.imag)


def otras(folder, header, netlist):
    print("model: OTRA in its three positions", flush=True)
    probes = measure.read_probes(run_deck("otra.sp", "otra", folder, header, netlist))
    amplifiers = {}
    for position in ("bp", "lp", "sum"):
        low = measure.otra_gains(probes, position, 0.01)[1]
        noise = measure.read_columns((folder / f"noise_{position}.txt").read_text(), 2)
        parameters = otra_position(probes, position, abs(low))
        amplifiers[position] = Otra(**parameters, noise_frequency=noise[:, 0], noise_current=noise[:, 1])
    return amplifiers


def build_filter(units, bank_nominal, amplifiers, temperature):
    strings = {name: String(count, units[f"r{unit}_ohm"], units[f"body{unit}_f"])
               for name, (unit, count) in STRINGS.items()}
    capacitors = {name: sum(count * units[f"mim{side}_f"] for side, count in parts.items())
                  for name, parts in CAPACITORS.items()}
    return Filter(**strings, **capacitors, bank_transfer=bank_nominal[0], bank_self=bank_nominal[1],
                  otra1=amplifiers["bp"], otra2=amplifiers["lp"], otra3=amplifiers["sum"], temperature=temperature)


def transistor_responses(folder, header, netlist):
    print("model: filter ac at 16 codes on transistors", flush=True)
    output = run_deck("filter.sp", "filter", folder, header, netlist)
    help_codes = measure.read_figures(output, ["op_help_codes"])["op_help_codes"]
    print(f"op_help_codes = {help_codes:.6g}")
    responses = []
    for code in CODES:
        path = folder / f"response_code{code}.txt"
        if not path.is_file():
            sys.exit(f"error: the code sweep wrote no {path.name}")
        data = measure.read_columns(path.read_text(), 2)
        responses.append((data[:, 0], data[:, 1]))
    return responses


def unit_sigmas(units, coefficients):
    """Relative sigma of each unit resistor and MIM unit from the kit's Pelgrom coefficients."""
    heads = {}
    for width, (short, long_, short_length, long_length) in HEAD_PAIRS.items():
        slope = (units[f"r{long_}_ohm"] - units[f"r{short}_ohm"]) / (long_length - short_length)
        heads[width] = units[f"r{short}_ohm"] - slope * short_length
    sigmas = {}
    for unit, (width, length) in UNITS.items():
        resistance = units[f"r{unit}_ohm"]
        head = heads["069" if width < 1 else "141"]
        body_sigma = coefficients["body"] / math.sqrt(width * length)
        head_sigma = coefficients["head"] / math.sqrt(width)
        sigmas[unit] = math.hypot(body_sigma * (resistance - head) / resistance, head_sigma * head / resistance)
    for side, length in MIM_SIDES.items():
        sigmas[f"mim{side}"] = coefficients["mim"] / length
    return sigmas


def draws(filter_, units, sigmas, bank_samples, otra_samples, count, seed):
    """Mismatch draws: strings and capacitors by Pelgrom, bank and OTRAs from their own samples."""
    rng = np.random.default_rng(seed)
    for _ in range(count):
        strings = {name: rng.normal(0, sigmas[unit] / math.sqrt(units))
                   for name, (unit, units) in STRINGS.items()}
        capacitors = {}
        for name, parts in CAPACITORS.items():
            total = sum(number * units[f"mim{side}_f"] for side, number in parts.items())
            moved = sum(rng.normal(0, sigmas[f"mim{side}"] * math.sqrt(number)) * units[f"mim{side}_f"]
                        for side, number in parts.items())
            capacitors[name] = moved / total
        transfer, self_admittance = bank_samples[rng.integers(len(bank_samples))]
        blocks = {"bank_transfer": transfer, "bank_self": self_admittance}
        for slot, position in (("otra1", "bp"), ("otra2", "lp"), ("otra3", "sum")):
            sample = otra_samples[rng.integers(len(otra_samples))][position]
            blocks[slot] = Otra(**{**vars(getattr(filter_, slot)), **sample})
        yield with_mismatch(filter_, {"strings": strings, "capacitors": capacitors, "blocks": blocks})


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    temperature = float(env["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    # block simulations
    units = passives(folder, header, netlist)
    print("model: trim bank at 16 codes", flush=True)
    bank_nominal = bank(folder, header, netlist, "bank")
    amplifiers = otras(folder, header, netlist)
    filter_ = build_filter(units, bank_nominal, amplifiers, temperature)
    for position, amplifier in amplifiers.items():
        print(f"otra_{position}_rm0_mohm = {amplifier.rm0 / 1e6:.6g}")
        print(f"otra_{position}_pole1_hz = {amplifier.pole1:.6g}")
        print(f"otra_{position}_pole2_mhz = {amplifier.pole2 / 1e6:.6g}")
        impedances = np.linalg.inv(amplifier.pin_conductance + 1j * amplifier.pin_susceptance)
        print(f"otra_{position}_rin_p_ohm = {impedances[0, 0].real:.6g}")
        print(f"otra_{position}_rin_n_ohm = {impedances[1, 1].real:.6g}")

    # transistors against the model
    responses = transistor_responses(folder, header, netlist)
    transistor_f0, model_f0, rows = [], [], []
    for code, (frequency, gain) in zip(CODES, responses):
        f0, bandwidth, peak = measure.centre_and_bandwidth(frequency, gain)
        model_gain = band_pass(filter_, code, frequency)
        mf0, mbandwidth, mpeak = measure.centre_and_bandwidth(frequency, model_gain)
        transistor_f0.append(f0)
        model_f0.append(mf0)
        print(f"f0_code{code}_khz = {f0 / 1e3:.6g}")
        print(f"model_f0_code{code}_khz = {mf0 / 1e3:.6g}")
        print(f"bw_code{code}_khz = {bandwidth / 1e3:.6g}")
        print(f"model_bw_code{code}_khz = {mbandwidth / 1e3:.6g}")
        print(f"model_gain_code{code}_db = {20 * math.log10(mpeak):.6g}")
        for point, value, model_value in zip(frequency, gain, model_gain):
            rows.append(f"{code},{point:.6g},{20 * math.log10(abs(value)):.6g},{20 * math.log10(abs(model_value)):.6g}")
    (folder / "responses.csv").write_text("code,freq_hz,transistor_db,model_db\n" + "\n".join(rows) + "\n")
    print(f"f0_err_max_pct = {measure.worst_error_pct(model_f0, transistor_f0):.6g}")

    # noise estimate at code 8
    print("model: noise estimate from resistor thermal noise and each OTRA's input current noise", flush=True)
    band = np.geomspace(150e3, 400e3, 400)
    sweep = np.geomspace(100e3, 700e3, 4000)
    centre_gain = np.abs(band_pass(filter_, NOISE_CODE, sweep)).max()
    noise, shares = input_noise(filter_, NOISE_CODE, band, centre_gain)
    print(f"model_noise_in_uvrms = {noise * 1e6:.6g}")
    total = sum(shares.values())
    for name, share in shares.items():
        print(f"model_noise_share_{name}_pct = {100 * share / total:.4g}")

    # mismatch samples of the bank and the OTRAs
    print(f"model: {BLOCK_SAMPLES} mismatch samples of the bank and the OTRAs", flush=True)
    bank_samples, otra_samples, offsets = [], [], []
    for seed in range(1, BLOCK_SAMPLES + 1):
        seeded = mismatch_header(header, folder, seed)
        bank_samples.append(bank(folder, seeded, netlist, f"bank_seed{seed}"))
        output = run_deck("otra_mismatch.sp", f"otra_seed{seed}", folder, seeded, netlist)
        probes = measure.read_probes(output)
        offsets.append(measure.read_figures(output, [f"offset_{position}_mv" for position in amplifiers]))
        sample = {}
        for position, amplifier in amplifiers.items():
            sample[position] = otra_position(probes, position, amplifier.rm0)
        otra_samples.append(sample)

    for position in amplifiers:
        spread = np.std([offset[f"offset_{position}_mv"] for offset in offsets], ddof=1)
        print(f"otra_{position}_offset_sigma_mv = {spread:.4g}")

    # p-path gain matching
    spreads = {position: measure.spread_pct([sample[position]["alpha"] for sample in otra_samples])
               for position in amplifiers}
    for position, spread in spreads.items():
        print(f"alpha_sigma_{position}_pct = {spread:.4g}")
    print(f"alpha_sigma_pct = {max(spreads.values()):.4g}")

    # trim yield over the draws
    sigmas = unit_sigmas(units, kit_coefficients(header))
    for unit in UNITS:
        print(f"unit_{unit}_sigma_pct = {100 * sigmas[unit]:.4g}")
    print(f"model: {DRAWS} mismatch draws", flush=True)
    frequency = np.geomspace(100e3, 700e3, 1690)
    trimmed, worst = 0, 0
    for drawn in draws(filter_, units, sigmas, bank_samples, otra_samples, DRAWS, DRAW_SEED):
        centres = [measure.centre_and_bandwidth(frequency, band_pass(drawn, code, frequency))[0] for code in CODES]
        error = measure.trim_error_pct(centres, TARGET)
        worst = max(worst, error)
        trimmed += error <= TRIM_LIMIT_PCT
    print(f"model_trim_err_worst_pct = {worst:.6g}")
    print(f"trim_yield_pct = {100 * trimmed / DRAWS:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
