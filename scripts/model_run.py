#!/usr/bin/env python3
"""Build the nelka-sigma model with Verilator and run it on a coherent sine."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "nelka_model.sv"
BUILD = ROOT / "build" / "model"
FS = 5.12e6
OSR = 256

# Every one must be in the parameter file, with its unit
PARAMETERS = {
    "ota1_gain_db": "dB",
    "ota2_gain_db": "dB",
    "int1_gain": "",
    "int2_gain": "",
    "slew1": "",
    "comp_offset": "V",
    "c1": "F",
    "temp_k": "K",
    "ota1_noise": "V",
    "seed": "",
}


class ModelError(Exception):
    pass


# PARAMETER FILE

def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value:
            raise ModelError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        if name not in PARAMETERS:
            raise ModelError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} is given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {name} is not finite: {value!r}")
        if name == "seed" and (number_value != int(number_value) or not 0 <= number_value < 2 ** 31):
            raise ModelError(f"{path}:{number}: seed is not an integer from 0 to 2^31 - 1: {value!r}")
        values[name] = number_value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return values


# BUILD

def build(build_dir=BUILD, simulator="verilator"):
    """Compile the model unless its executable is newer than its source."""
    build_dir = Path(build_dir)
    if simulator == "verilator":
        executable = build_dir / "obj" / "nelka_model"
        command = ["verilator", "--binary", "--top-module", "nelka_model", "-Mdir", str(build_dir / "obj"),
                   "-o", "nelka_model", str(SOURCE)]
    elif simulator == "icarus":
        executable = build_dir / "icarus" / "nelka_model.vvp"
        command = ["iverilog", "-g2012", "-s", "nelka_model", "-o", str(executable), str(SOURCE)]
    else:
        raise ModelError(f"unknown simulator {simulator!r}, use verilator or icarus")
    if executable.is_file() and executable.stat().st_mtime >= SOURCE.stat().st_mtime:
        return executable

    executable.parent.mkdir(parents=True, exist_ok=True)
    log = build_dir / f"{simulator}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["nice", "-n", "19"] + command, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, MAKEFLAGS="-j1"))
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"{simulator} failed, see {log}")
    return executable


# RUN

def stimulus(amplitude_dbfs, tone_bin, clocks):
    if clocks < 2 * OSR or clocks & (clocks - 1):
        raise ModelError(f"clocks must be a power of two of at least {2 * OSR}, got {clocks}")
    if tone_bin % 2 == 0 or tone_bin <= 0:
        raise ModelError(f"the tone bin must be odd and positive for a coherent tone, got {tone_bin}")
    if tone_bin > clocks // (2 * OSR):
        raise ModelError(f"bin {tone_bin} lies above the band edge, bin {clocks // (2 * OSR)}")
    if amplitude_dbfs > 0:
        raise ModelError(f"amplitude {amplitude_dbfs} dBFS is above full scale")
    return 10 ** (amplitude_dbfs / 20), tone_bin * FS / clocks


def execute(parameters, stimulus_arguments, clocks, out, states, build_dir, simulator):
    executable = build(build_dir, simulator)
    arguments = {name: repr(int(value)) if name == "seed" else repr(value) for name, value in parameters.items()}
    arguments.update(stimulus_arguments, fs=repr(FS), clocks=str(clocks), out=str(out))
    command = ["nice", "-n", "19"] + (["vvp", "-n"] if simulator == "icarus" else []) + [str(executable)]
    command += [f"+{name}={value}" for name, value in arguments.items()]
    if states:
        command.append("+states")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def run(parameters, amplitude_dbfs, tone_bin, clocks, out, states=False, build_dir=BUILD, simulator="verilator"):
    amplitude, frequency = stimulus(amplitude_dbfs, tone_bin, clocks)
    log = execute(parameters, {"amplitude": repr(amplitude), "frequency": repr(frequency), "dc": "0.0"}, clocks, out,
                  states, build_dir, simulator)
    return amplitude, frequency, log


def run_dc(parameters, dc, clocks, out, states=False, build_dir=BUILD, simulator="verilator"):
    """The model on a DC input, dc as a fraction of full scale, from both integrators at zero."""
    if not -1.0 < dc < 1.0:
        raise ModelError(f"DC input {dc} lies outside full scale")
    if clocks <= 0:
        raise ModelError(f"clocks must be positive, got {clocks}")
    return execute(parameters, {"amplitude": "0.0", "frequency": "0.0", "dc": repr(float(dc))}, clocks, out, states,
                   build_dir, simulator)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="parameter file of 'name = value' lines")
    parser.add_argument("--dbfs", type=float, help="sine amplitude in dBFS")
    parser.add_argument("--bin", type=int, help="tone bin, odd, inside the band")
    parser.add_argument("--clocks", type=int, help="clocks to run, a power of two")
    parser.add_argument("--out", help="bit file to write")
    parser.add_argument("--states", action="store_true", help="write w1 and w2 (volts) beside each bit")
    parser.add_argument("--build-dir", default=str(BUILD), help="where the model is built")
    parser.add_argument("--simulator", choices=("verilator", "icarus"), default="verilator")
    parser.add_argument("--build-only", action="store_true", help="build the model and stop")
    args = parser.parse_args(argv)

    if args.build_only:
        try:
            print(f"model = {build(args.build_dir, args.simulator)}")
        except ModelError as error:
            print(f"model_run: {error}", file=sys.stderr)
            return 1
        return 0
    missing = [name for name in ("params", "dbfs", "bin", "clocks", "out") if getattr(args, name) is None]
    if missing:
        parser.error(f"missing {', '.join(missing)}")

    try:
        parameters = read_parameters(args.params)
        amplitude, frequency, log = run(parameters, args.dbfs, args.bin, args.clocks, args.out,
                                        states=args.states, build_dir=args.build_dir, simulator=args.simulator)
    except ModelError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    for name, unit in PARAMETERS.items():
        print(f"{name} = {parameters[name]:.6g}{' ' + unit if unit else ''}")
    print(f"amplitude = {args.dbfs:g} dBFS ({amplitude:.6f} of full scale)")
    print(f"frequency = {frequency:.4f} Hz (bin {args.bin} of {args.clocks})")
    print(log.strip())
    print(f"bits = {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
