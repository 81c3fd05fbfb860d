#!/usr/bin/env python3
"""The model on a conversion run's DC input, against that run's 256-bit mean (post step of conversion)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import measure
import model_bench
import model_run

TABLE = "conversion.dat"
NETLIST_LINE = ".include cells.spice"


class AgreementError(Exception):
    pass


def run_header(folder):
    """The models, corner, options and parameters that signoff put ahead of the cells in the run's deck.

    A post step gets no header file of its own, and the characterisation decks must see exactly the
    corner and mismatch setting of the run."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise AgreementError(f"{deck}: no deck in the run folder")
    lines = deck.read_text().splitlines()
    if NETLIST_LINE not in lines:
        raise AgreementError(f"{deck}: no line '{NETLIST_LINE}' after the header")
    header = lines[1:lines.index(NETLIST_LINE)]
    if not any(line.startswith(".lib ") for line in header):
        raise AgreementError(f"{deck}: no model library ahead of the cells")
    path = folder / "agreement_header.spice"
    path.write_text("* models and corner of the conversion run\n" + "\n".join(header) + "\n")
    return path


def environment():
    folder = Path(model_bench.setting("SIGNOFF_DIR"))
    netlist = Path(model_bench.setting("SIGNOFF_NETLIST"))
    for path in (folder, netlist):
        if not path.exists():
            raise AgreementError(f"{path} does not exist")
    try:
        temp = float(model_bench.setting("SIGNOFF_TEMP"))
    except ValueError:
        raise AgreementError("SIGNOFF_TEMP is not a number") from None
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise AgreementError(f"SIGNOFF_SEED is not a whole number: {seed!r}")
    return folder, netlist, temp, int(seed or 0)


def transistor_run(folder):
    """Valid bits of the transistor run and its differential input over their window."""
    table = measure.load_run(folder, TABLE, measure.COLUMNS["conversion"],
                             measure.stop_time(folder / "conversion.stop"))
    bits, start, stop = measure.valid_bits(table)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    dcin = float(np.mean(table["v(srcp)"][inside] - table["v(srcn)"][inside]))
    return bits.astype(int), dcin


def read_bits(path, count):
    try:
        bits = np.loadtxt(path, dtype=int, ndmin=1)
    except ValueError as error:
        raise AgreementError(f"{path}: {error}") from None
    if bits.shape != (count,) or not np.all((bits == 0) | (bits == 1)):
        raise AgreementError(f"{path}: expected {count} bits of 0 or 1")
    return bits


def agreement(transistor_bits, model_bits):
    """Difference of the two bit means in % of full scale, and how many leading bits are equal."""
    if len(transistor_bits) != len(model_bits) or len(model_bits) == 0:
        raise AgreementError(f"{len(transistor_bits)} transistor bits against {len(model_bits)} model bits")
    transistor_mean = np.mean(2 * transistor_bits - 1)
    model_mean = np.mean(2 * model_bits - 1)
    differs = np.flatnonzero(transistor_bits != model_bits)
    leading = int(differs[0]) if len(differs) else len(model_bits)
    return 100 * abs(model_mean - transistor_mean), float(model_mean), leading


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        folder, netlist, temp_c, sample = environment()
        transistor_bits, dcin = transistor_run(folder)

        # Parameters from this run's netlist and corner. Under mismatch the decks draw for their own
        # devices, so a sample's model carries offsets of the same spread, not the same draw.
        header = run_header(folder)
        parameters, _ = model_bench.characterise(folder, header, netlist, temp_c)
        parameters["seed"] = 1 + sample
        model_bench.write_parameters(folder / "agreement.params", parameters)
        parameters = model_run.read_parameters(folder / "agreement.params")

        # Both integrators start at zero, as at the reset release, and bit 0 is the first valid bit
        bits_path = folder / "agreement_bits.txt"
        model_run.run_dc(parameters, dcin / measure.FULL_SCALE_V, len(transistor_bits), bits_path,
                         build_dir=folder / "model_build", simulator="icarus")
        model_bits = read_bits(bits_path, len(transistor_bits))
        difference, model_mean, leading = agreement(transistor_bits, model_bits)
    except (AgreementError, measure.MeasureError, model_bench.BenchError, model_run.ModelError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    print(f"model_bit_mean = {model_mean:.6g}")
    print(f"model_leading_equal_bits = {leading}")
    print(f"model_comp_offset_v = {parameters['comp_offset']:.6g}")
    print(f"model_diff_pct = {difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
