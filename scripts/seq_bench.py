#!/usr/bin/env python3
"""Synthesise the sequencer of a project tree and run its testbenches: seq_tb on the RTL in Verilator,
and the reset test on the RTL and on the gate-level netlist in Icarus.

The last line is the sum of the failures of all three. Exits 0 once every bench has run, whatever
it found, and 2 when a tool is missing or a bench cannot be built or run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TOOLS = ["yosys", "verilator", "iverilog", "vvp"]
KIT_MODELS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
FAILURES = re.compile(r"^failures = (\d+)$")
SEED = 7  # Verilator seed for the random initial state

# Kit models draw SPECIFYIGN, and delays that come from task arguments draw ZERODLY.
VERILATOR_FLAGS = [
    "--binary", "--timing", "-Wno-SPECIFYIGN", "-Wno-ZERODLY",
    "--timescale", "1ns/1ps", "--x-initial", "unique", "--x-assign", "unique",
    "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", "-j", "1",
]


class BenchError(Exception):
    pass


# TOOLS AND FILES

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit cell models cannot be found")
    folder = Path(root) / KIT_MODELS
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no kit cell model {model}")
    return models


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not found on PATH")


def check_root(root):
    for name in ["scripts/synth_seq.ys", "rtl/nelka_seq.sv", "tests/seq/seq_tb.sv", "tests/seq/reset_tb.sv"]:
        if not (root / name).is_file():
            raise BenchError(f"{root} is not a nelka-sigma tree ({name} missing)")


# STEPS

def run_logged(command, log, what, cwd=None):
    """Runs a command with its output in log."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=cwd)
    except OSError as error:
        raise BenchError(f"{what}: cannot start {command[0]} ({error.strerror})")
    log.write_text(result.stdout)
    return result


def step(command, log, what, cwd=None):
    """Runs a build step with its output in log, and fails with the log's end when it does not finish."""
    result = run_logged(command, log, what, cwd)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{what} failed (status {result.returncode}, log {log}):\n{tail}")


def simulate(command, log, what):
    """Runs a bench and returns its failure count and its own lines. A bench that stops early fails."""
    result = run_logged(command, log, what)
    lines = [line for line in result.stdout.splitlines()
             if not line.startswith("- ") and "$finish called" not in line]
    counts = [int(match.group(1)) for match in map(FAILURES.match, lines) if match]
    if result.returncode != 0 or not counts or not FAILURES.match(lines[-1]):
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise BenchError(f"{what} did not finish (status {result.returncode}, log {log}):\n{tail}")
    return counts[-1], lines


def netlist(root, build):
    """Runs the project's synthesis script on a copy of the RTL, so that nothing is written in the tree."""
    folder = build / "synth"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(root / "rtl", folder / "rtl")
    step(["yosys", "-q", "-l", str(folder / "synth.log"), "-s", str(root / "scripts/synth_seq.ys")],
         build / "synth_run.log", "synthesis", cwd=folder)
    path = folder / "build/seq/nelka_seq_gl.v"
    if not path.is_file():
        raise BenchError(f"synthesis did not write {path}")
    return path


def verilator_bench(root, build, models):
    folder = build / "verilator"
    command = ["verilator", *VERILATOR_FLAGS, "--Mdir", str(folder), "-o", "seq_tb", "--top-module", "seq_tb",
               str(root / "tests/seq/seq_tb.sv"), str(root / "rtl/nelka_seq.sv"), *map(str, models)]
    step(command, build / "verilator_build.log", "Verilator build of seq_tb")
    run = [str(folder / "seq_tb"), f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"]
    return simulate(run, build / "seq_tb.log", "seq_tb")


def icarus_bench(root, build, models, design, name, defines):
    image = build / f"{name}.vvp"
    command = ["iverilog", "-g2012", *defines, "-s", "seq_reset_tb", "-o", str(image),
               str(root / "tests/seq/reset_tb.sv"), str(design), *map(str, models)]
    step(command, build / f"{name}_build.log", f"Icarus build of {name}")
    return simulate(["vvp", "-n", str(image)], build / f"{name}.log", name)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(Path(__file__).resolve().parents[1]),
                        help="project tree to test (default this script's own)")
    parser.add_argument("--build", help="folder for builds and logs (default $SIGNOFF_DIR, else ROOT/build/seq-bench)")
    options = parser.parse_args(argv)

    root = Path(options.root).resolve()
    build = options.build or os.environ.get("SIGNOFF_DIR") or root / "build/seq-bench"
    build = Path(build).resolve()
    total = 0
    try:
        check_tools()
        check_root(root)
        models = kit_models()
        build.mkdir(parents=True, exist_ok=True)
        gates = netlist(root, build)
        benches = [
            ("seq_tb", "RTL, Verilator", lambda: verilator_bench(root, build, models)),
            ("reset_rtl", "RTL, Icarus", lambda: icarus_bench(root, build, models, root / "rtl/nelka_seq.sv",
                                                              "reset_rtl", [])),
            ("reset_gates", "gate level, Icarus", lambda: icarus_bench(root, build, models, gates,
                                                                       "reset_gates", ["-DGATE_LEVEL"])),
        ]
        for name, title, bench in benches:
            count, lines = bench()
            print(f"== {name}, {title} ==")
            # Each bench's own total is printed under its name, since signoff judges every line
            # that reads failures = N.
            for line in lines:
                if not FAILURES.match(line):
                    print(f"  {line}")
            print(f"{name}_failures = {count}")
            total += count
            sys.stdout.flush()
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 2

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
