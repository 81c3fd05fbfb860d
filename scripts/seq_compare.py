#!/usr/bin/env python3
"""Compare the bits after DVALID in two conversion tables, one for each view of the sequencer.

Exits 0 when the bits agree, 1 when some differ and 2 when a table cannot be read."""

import argparse
import sys

import numpy as np

from measure import BITS, MeasureError, load, valid_bits

COLUMNS = ["time", "v(clk)", "v(dout)", "v(dvalid)"]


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
        first, start_first, _ = valid_bits(load(options.cosim, COLUMNS), options.bits)
        second, start_second, _ = valid_bits(load(options.gates, COLUMNS), options.bits)
    except MeasureError as error:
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
