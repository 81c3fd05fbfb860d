#!/usr/bin/env python3
"""SNDR in the signal band of a modulator bitstream, or of a file of sample values."""

import argparse
import sys
from pathlib import Path

import numpy as np

OSR = 256

# 4-term Blackman-Harris, periodic, so a coherent tone lies exactly in its bin and three on each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_HALF_WIDTH = 3
# Bins 0 to 3 hold the window's copy of the DC level
DC_BINS = 4


class SndrError(Exception):
    pass


def read_samples(path, values=False):
    """First column of a bit file (0 or 1, read as -1 or +1), or of a file of sample values."""
    path = Path(path)
    if not path.is_file():
        raise SndrError(f"{path}: no such file")
    samples = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise SndrError(f"{path}:{number}: empty line")
        field = fields[0]
        if values:
            try:
                sample = float(field)
            except ValueError:
                raise SndrError(f"{path}:{number}: not a number: {field!r}") from None
            if not np.isfinite(sample):
                raise SndrError(f"{path}:{number}: not a finite number: {field!r}")
        elif field in ("0", "1"):
            sample = 2.0 * int(field) - 1.0
        else:
            raise SndrError(f"{path}:{number}: not a bit: {field!r}")
        samples.append(sample)
    if not samples:
        raise SndrError(f"{path}: empty file")
    return np.array(samples)


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    a0, a1, a2, a3 = WINDOW_TERMS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def sndr(samples, osr=OSR, tone_bin=None):
    """SNDR in dB with the tone bin, the band edge and the bins counted as noise."""
    count = len(samples)
    band_edge = count // (2 * osr)
    if band_edge < DC_BINS + 2 * SIGNAL_HALF_WIDTH + 2:
        raise SndrError(f"{count} samples give only {band_edge} bins up to fs/(2 OSR) at OSR {osr}")

    power = np.abs(np.fft.rfft(samples * window(count))) ** 2

    # TONE
    lowest = DC_BINS + SIGNAL_HALF_WIDTH
    if tone_bin is None:
        tone_bin = lowest + int(np.argmax(power[lowest:band_edge + 1]))
    if not lowest <= tone_bin <= band_edge - SIGNAL_HALF_WIDTH:
        raise SndrError(f"tone bin {tone_bin} is not inside bins {lowest} to {band_edge - SIGNAL_HALF_WIDTH}")
    signal_bins = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)

    # NOISE AND DISTORTION
    noise_bins = np.setdiff1d(np.arange(DC_BINS, band_edge + 1), signal_bins)
    signal = power[signal_bins].sum()
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise SndrError("no noise in the band, so the SNDR is unbounded")
    return 10 * np.log10(signal / noise), tone_bin, band_edge, len(noise_bins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="bit file (first column 0 or 1), one sample a line")
    parser.add_argument("--osr", type=int, default=OSR, help=f"oversampling ratio (the macro's is {OSR})")
    parser.add_argument("--bin", type=int, help="tone bin (the largest bin in the band if not given)")
    parser.add_argument("--values", action="store_true", help="first column holds sample values, not bits")
    args = parser.parse_args(argv)
    if args.osr < 1:
        parser.error("--osr must be positive")

    try:
        samples = read_samples(args.file, values=args.values)
        figure, tone_bin, band_edge, noise_count = sndr(samples, osr=args.osr, tone_bin=args.bin)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"samples = {len(samples)}")
    print(f"tone_bin = {tone_bin}")
    print(f"band_edge_bin = {band_edge}")
    print(f"noise_bins = {noise_count}")
    print(f"sndr_db = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
