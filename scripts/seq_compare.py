#!/usr/bin/env python3
"""Compare the bits after DVALID in two conversion tables, one for each view of the sequencer.

Exits 0 when the bits agree, 1 when some differ and 2 when a table cannot be read."""

import argparse
import sys
from pathlib import Path

import numpy as np

BITS = 256
COLUMNS = ["time", "v(clk)", "v(dout)", "v(dvalid)"]


class CompareError(Exception):
    pass


# TABLE

def load(path):
    """The needed columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: cannot read the table ({error.strerror})") from None
    if not lines:
        raise CompareError(f"{path}: empty table")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise CompareError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise CompareError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CompareError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise CompareError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CompareError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise CompareError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in COLUMNS}


# BITS

def falling_edges(time, value, level):
    above = value > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def valid_bits(table, path, bits=BITS):
    """DOUT at the CLK falling edges from the first one with DVALID high, as the conversion bench reads it."""
    time, clock = table["time"], table["v(clk)"]
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low <= 0:
        raise CompareError(f"{path}: CLK never switches")
    level = 0.5 * (low + high)

    edges = falling_edges(time, clock, level)
    valid = np.interp(edges, time, table["v(dvalid)"]) > level
    if not np.any(valid):
        raise CompareError(f"{path}: DVALID never rises")
    first = int(np.argmax(valid))
    window = edges[first:first + bits]
    if len(window) < bits:
        raise CompareError(f"{path}: only {len(window)} clock periods after DVALID, {bits} needed")
    return np.interp(window, time, table["v(dout)"]) > level, window[0]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cosim", help="conversion.dat of the co-simulated sequencer")
    parser.add_argument("gates", help="conversion.dat of the sequencer as kit transistors")
    parser.add_argument("--bits", type=int, default=BITS, help=f"bits to compare (default {BITS})")
    options = parser.parse_args(argv)
    if options.bits < 1:
        parser.error("--bits must be at least 1")

    try:
        first, start_first = valid_bits(load(options.cosim), options.cosim, options.bits)
        second, start_second = valid_bits(load(options.gates), options.gates, options.bits)
    except CompareError as error:
        print(f"seq_compare: {error}", file=sys.stderr)
        return 2

    differ = np.nonzero(first != second)[0]
    print(f"first_bit_cosim_us = {start_first * 1e6:.6g}")
    print(f"first_bit_gates_us = {start_second * 1e6:.6g}")
    print(f"ones_cosim = {int(np.count_nonzero(first))}")
    print(f"ones_gates = {int(np.count_nonzero(second))}")
    print(f"bits_differ = {len(differ)}")
    if len(differ):
        print("differing bits (0 is the first after DVALID): " + " ".join(str(index) for index in differ))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
