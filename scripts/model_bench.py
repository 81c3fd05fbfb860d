#!/usr/bin/env python3
"""Model parameters from block runs at one corner, then the model's SNDR, as the signoff bench model."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import sndr  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
K1, K2 = 0.125, 0.5
FULL_SCALE_V = 1.2
CLOCKS = 2 ** 16
TONE_BIN = 37
DBFS = -6.0
BAND_HZ = model_run.FS / (2 * model_run.OSR)
LOWEST_HZ = 10.0
OUTPUT_WIRE_F = 20e-15
STEP_CLOCKS = range(4, 10)     # clocks of int1_step whose transfer is a full-scale step after the first two
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                         r"no such vector|is not a valid .* line|^Undefined parameter|Unable to open", re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Nets of each capacitor group in the first definition of each cell, P side and N side
CAPACITORS = {
    "c1": ("int1", ("c1tp", "botp"), ("c1tn", "botn")),
    "c2": ("int1", ("vgp", "outn"), ("vgn", "outp")),
    "c3": ("int1", ("c3tp", "botp"), ("c3tn", "botn")),
    "csense": ("int1", ("cms", "outp"), ("cms", "outn")),
    "c4": ("int2", ("c4tp", "botp"), ("c4tn", "botn")),
    "c5": ("int2", ("vgp", "outn"), ("vgn", "outp")),
}


class BenchError(Exception):
    pass


# ENVIRONMENT

def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def corner():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    try:
        temp = float(setting("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}") from None
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is not a whole number: {seed!r}")
    return folder, header, netlist, temp, int(seed or 0)


# SPICE

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def write_deck(name, folder, header, netlist, **fields):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", f'"{header}"').replace("$SIGNOFF_NETLIST", f'"{netlist}"')
    for key, value in fields.items():
        text = text.replace(f"${key}", value)
    if "$" in re.sub(r"\$&\w+", "", text):
        raise BenchError(f"{name}.sp: a placeholder is left unfilled")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(name, folder, header, netlist, transient_op_ok=False, **fields):
    deck = write_deck(name, folder, header, netlist, **fields)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if (found := SPICE_ERROR.search(text)):
        raise BenchError(f"{name}: ngspice says {found.group(0).strip()!r}, see {log}")
    if not transient_op_ok and "Transient op" in text:
        raise BenchError(f"{name}: the operating point came only from the transient fallback, see {log}")
    return log


def read_values(path, names):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                values[fields[0].lower()] = float(fields[2])
            except ValueError:
                raise BenchError(f"{path}: not a number in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    if len(names) != columns:
        raise BenchError(f"{path}: {len(names)} columns, expected {columns}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != columns for row in rows):
        raise BenchError(f"{path}: a short row")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value that is not finite")
    return table


# CAPACITORS

def capacitor_instances(netlist):
    """Every cap_cmim of the first definition of each cell, as (cell, net, net, w, l)."""
    found, cell, seen = [], None, set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower() if words[1].lower() not in seen else None
            seen.add(words[1].lower())
        elif keyword == ".ends":
            cell = None
        elif cell and keyword.startswith("x") and len(words) >= 4 and words[3].lower() == "cap_cmim":
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes or any(word.lower().startswith("m=") for word in words[4:]):
                raise BenchError(f"cap_cmim without w and l, or with m: {line.strip()}")
            found.append((cell, words[1].lower(), words[2].lower(), sizes["w"], sizes["l"]))
    return found


def capacitances(folder, header, netlist):
    instances = capacitor_instances(netlist)
    sizes = sorted({(w, l) for _, _, _, w, l in instances})
    if not sizes:
        raise BenchError(f"{netlist}: no cap_cmim")
    lines = [f"xcap{index} 0 0 cap_cmim w={w} l={l}" for index, (w, l) in enumerate(sizes)]
    prints = [f"let cap{index} = @c.xcap{index}.c1[capacitance]" for index in range(len(sizes))]
    prints.append("print " + " ".join(f"cap{index}" for index in range(len(sizes))) + " > caps.values")
    simulate("caps", folder, header, netlist, CAPACITORS="\n".join(lines), PRINT="\n".join(prints))
    values = read_values(folder / "caps.values", [f"cap{index}" for index in range(len(sizes))])
    unit = {size: values[f"cap{index}"] for index, size in enumerate(sizes)}

    groups = {}
    for name, (cell, positive, negative) in CAPACITORS.items():
        sides = []
        for nets in (positive, negative):
            total = sum(unit[(w, l)] for owner, a, b, w, l in instances if owner == cell and {a, b} == set(nets))
            if total <= 0:
                raise BenchError(f"no cap_cmim between {nets[0]} and {nets[1]} in {cell}")
            sides.append(total)
        groups[name] = 0.5 * sum(sides)
    return groups


# OTA RUNS

def operating_point(path, current, limit_na):
    values = read_values(path, [current, "servo_na", "outcm_err"])
    if values[current] < 2:
        raise BenchError(f"{path}: bias current of {values[current]:.3g} uA, the bias cell did not start")
    if values["servo_na"] > limit_na:
        raise BenchError(f"{path}: servo current of {values['servo_na']:.3g} nA, no true operating point")
    if values["outcm_err"] > 0.03:
        raise BenchError(f"{path}: output common mode {values['outcm_err']:.3g} V off VCMO")


def loop_figures(path):
    """DC gain at 10 Hz, and the frequency and phase margin where the loop gain falls through 0 dB."""
    table = read_table(path, 4)
    frequency, gain_db, loop_db, phase = table.T
    if abs(frequency[0] - 10.0) > 0.01:
        raise BenchError(f"{path}: first point at {frequency[0]:.4g} Hz, not 10 Hz")
    falls = np.nonzero((loop_db[:-1] > 0) & (loop_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise BenchError(f"{path}: the loop gain never falls through 0 dB")
    index = falls[0]
    share = loop_db[index] / (loop_db[index] - loop_db[index + 1])
    crossing = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
    margin = 180 + ((phase[index] + share * (phase[index + 1] - phase[index]) + 180) % 360 - 180)
    if gain_db[0] < 20:
        raise BenchError(f"{path}: DC gain of {gain_db[0]:.3g} dB, the OTA is not amplifying")
    return float(gain_db[0]), float(crossing), float(margin)


def settling_error(crossing_hz, window_s):
    return math.exp(-2 * math.pi * crossing_hz * window_s)


# NOISE

def noise_per_sample(path):
    """Variance per clock of white noise with the same in-band power as the OTA noise at the summing node.

    Below the band edge inoise is taken as it is, so flicker counts at its in-band level. Above it, the
    summing-node noise is sampled at the end of P2 and folds evenly over the Nyquist range.
    """
    table = read_table(path, 3)
    frequency, referred, node = table.T
    if np.any(referred <= 0) or np.any(node <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: a noise density that is not positive, or frequencies out of order")
    if frequency[0] > LOWEST_HZ * 1.01 or frequency[-1] < 1e8:
        raise BenchError(f"{path}: the noise run spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    inside = frequency <= BAND_HZ
    outside = frequency >= BAND_HZ
    band = np.trapezoid(referred[inside] ** 2, frequency[inside])
    wide = np.trapezoid(node[outside] ** 2, frequency[outside])
    return model_run.OSR * band + wide, band, wide


# STEP RUN

def step_figures(path, values, c1, c2, c3, csense):
    table = read_table(path, 11)
    time, vgp, vgn, outp, outn, cms, c3tp, c3tn, botp, botn, bias = table.T
    period, p2_rise, width = values["tper"], values["tp2"], values["twidth"]
    if time[-1] < 10 * period * 0.999:
        raise BenchError(f"{path}: the run stops at {time[-1]:.4g} s")
    if -1e6 * np.mean(bias) < 2:
        raise BenchError(f"{path}: the bias cell did not start")
    vg = vgp - vgn
    w1 = outn - outp
    bottom = botp - botn
    charge_n = c2 * (outn - vgp) + csense * (outn - cms) + OUTPUT_WIRE_F * outn + c3 * (c3tn - botn)
    charge_p = c2 * (outp - vgn) + csense * (outp - cms) + OUTPUT_WIRE_F * outp + c3 * (c3tp - botp)
    charge = 0.5 * (charge_n - charge_p)

    def at(vector, moment):
        return float(np.interp(moment, time, vector))

    lost, share, kick, steps = [], [], [], []
    for clock in STEP_CLOCKS:
        before = clock * period + p2_rise - 1e-9
        end = clock * period + p2_rise + width
        step = at(bottom, end) - at(bottom, before)
        if abs(abs(step) - FULL_SCALE_V) > 0.1:
            raise BenchError(f"{path}: DAC step of {step:.4g} V in clock {clock}, not a full-scale step")
        inside = (time > before) & (time < end)
        lost.append((at(vg, end) - at(vg, before)) / step)
        share.append(abs(at(charge, end) - at(charge, before)) / (c1 * abs(step) / 2))
        kick.append(float(np.max(np.abs(vg[inside] - at(vg, before)))))
        steps.append((at(w1, (clock + 1) * period) - at(w1, clock * period)) / -step)
    ratio = float(np.mean(steps)) / (c1 / c2)
    if not 0.8 < ratio < 1.2:
        raise BenchError(f"{path}: w1 steps by {ratio:.3g} times C1/C2 of the DAC step, int1 does not integrate")
    return float(np.mean(lost)), float(np.mean(share)), float(np.max(kick))


# PARAMETERS

def characterise(folder, header, netlist, temp_c):
    caps = capacitances(folder, header, netlist)

    simulate("int1_ac", folder, header, netlist)
    operating_point(folder / "int1_ac_op.values", "ib1_ua", 0.1)
    ota1_gain_db, crossing1, margin1 = loop_figures(folder / "int1_ac.dat")

    simulate("int2_ac", folder, header, netlist)
    operating_point(folder / "int2_ac_op.values", "ib2_ua", 0.1)
    ota2_gain_db, crossing2, margin2 = loop_figures(folder / "int2_ac.dat")

    simulate("int1_noise", folder, header, netlist)
    operating_point(folder / "int1_noise_op.values", "ib1_ua", 0.1)
    variance, band, wide = noise_per_sample(folder / "int1_noise.dat")

    simulate("int1_step", folder, header, netlist, transient_op_ok=True)
    timing = read_values(folder / "int1_step.values", ["tper", "tp2", "twidth"])
    lost, share, kick = step_figures(folder / "int1_step.dat", timing, caps["c1"], caps["c2"], caps["c3"],
                                     caps["csense"])

    simulate("comp_offset", folder, header, netlist)
    offset = read_values(folder / "comp_offset.values", ["offset_v", "width_v", "unresolved"])
    if not -0.0300 < offset["offset_v"] < 0.0298:
        raise BenchError(f"comparator offset {offset['offset_v']:.4g} V lies at the end of the search range")

    # The OTA settles only the residue that C3 leaves, share of the step, so its linear settling error is
    # share times exp(-2 pi f t). What the step run loses beyond that is the slewing residue.
    window = timing["twidth"]
    linear1 = share * settling_error(crossing1, window)
    linear2 = settling_error(crossing2, window)
    parameters = {
        "ota1_gain_db": ota1_gain_db,
        "ota2_gain_db": ota2_gain_db,
        "int1_gain": caps["c1"] / caps["c2"] / K1 * (1 - linear1),
        "int2_gain": caps["c4"] / caps["c5"] / K2 * (1 - linear2),
        "slew1": lost - linear1,
        "comp_offset": offset["offset_v"],
        "c1": caps["c1"],
        "temp_k": temp_c + 273.15,
        "ota1_noise": math.sqrt(variance),
    }
    extras = {
        "c1_over_c2": caps["c1"] / caps["c2"],
        "c4_over_c5": caps["c4"] / caps["c5"],
        "ota1_crossing_mhz": crossing1 / 1e6,
        "ota1_pm_deg": margin1,
        "ota2_crossing_mhz": crossing2 / 1e6,
        "ota2_pm_deg": margin2,
        "int1_charge_pct": 100 * share,
        "int1_lost_ppm": 1e6 * lost,
        "int1_kick_mv": 1e3 * kick,
        "ota1_noise_band_v2": band,
        "ota1_noise_wide_v2": wide,
        "comp_offset_step_v": offset["width_v"],
    }
    return parameters, extras


NOTES = {
    "ota1_gain_db": "dB, int1_ac at 10 Hz",
    "ota2_gain_db": "dB, int2_ac at 10 Hz",
    "int1_gain": "C1/C2 over k1, less the linear settling error of the residue",
    "int2_gain": "C4/C5 over k2, less the linear settling error",
    "slew1": "int1_step loss beyond linear settling",
    "comp_offset": "V, comp_offset bisection",
    "c1": "F per side, at the corner",
    "temp_k": "K, the corner's temperature",
    "ota1_noise": "V rms per clock, differential, an estimate from .noise",
    "seed": "fixed",
}


def write_parameters(path, parameters):
    lines = [f"{name} = {value!r}  # {NOTES[name]}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder, header, netlist, temp_c, sample = corner()
        parameters, extras = characterise(folder, header, netlist, temp_c)
        parameters["seed"] = 1 + sample
        write_parameters(folder / "model.params", parameters)
        parameters = model_run.read_parameters(folder / "model.params")

        bits = folder / "model_bits.txt"
        model_run.run(parameters, DBFS, TONE_BIN, CLOCKS, bits, build_dir=folder / "model_build",
                      simulator="icarus")
        figure, tone_bin, _, _ = sndr.sndr(sndr.read_samples(bits), osr=model_run.OSR, tone_bin=TONE_BIN)
    except (BenchError, model_run.ModelError, sndr.SndrError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        if name == "ota1_noise":
            print(f"{name} = {value:.6g}  (estimate from .noise, V rms per clock)")
        else:
            print(f"{name} = {value:.6g}")
    for name, value in extras.items():
        if name.startswith("ota1_noise"):
            print(f"{name} = {value:.6g}  (estimate from .noise)")
        else:
            print(f"{name} = {value:.6g}")
    print(f"sndr_db = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
