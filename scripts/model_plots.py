#!/usr/bin/env python3
"""Output spectrum at each corner and SNDR against input level, from the model run with each corner's parameters."""

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import sndr  # noqa: E402

PARAMETER_FILE = "model.params"
SPECTRUM_DBFS = -6.0
SIZE = (6.4, 4.2)
DPI = 90


class PlotError(Exception):
    pass


def corner_files(folder):
    """{corner: parameter file} for each subfolder of the model run that holds a model.params."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such model run folder")
    files = {path.parent.name: path for path in sorted(folder.glob(f"*/{PARAMETER_FILE}"))}
    if not files:
        raise PlotError(f"{folder}: no subfolder holds a {PARAMETER_FILE}")
    return files


def levels(lowest, step):
    if step <= 0 or lowest >= 0:
        raise PlotError(f"levels from {lowest} dBFS in steps of {step} dB do not reach 0 dBFS")
    return [float(level) for level in np.arange(0.0, lowest - step / 2, -step)[::-1]]


# MODEL RUNS

def bits(parameters, dbfs, tone_bin, clocks, work):
    out = Path(work) / "bits.txt"
    model_run.run(parameters, dbfs, tone_bin, clocks, out)
    return sndr.read_samples(out)


def spectrum_dbfs(samples):
    """Windowed spectrum scaled so that a full-scale sine reads 0 dB in its bin."""
    weights = sndr.window(len(samples))
    magnitude = np.abs(np.fft.rfft(samples * weights)) / (weights.sum() / 2)
    return 20 * np.log10(np.maximum(magnitude, 1e-12))


def sweep(files, tone_bin, clocks, amplitudes):
    results = {}
    with tempfile.TemporaryDirectory() as work:
        for corner, path in files.items():
            parameters = model_run.read_parameters(path)
            samples = bits(parameters, SPECTRUM_DBFS, tone_bin, clocks, work)
            figures = [sndr.sndr(bits(parameters, level, tone_bin, clocks, work), tone_bin=tone_bin)[0]
                       for level in amplitudes]
            results[corner] = {
                "spectrum": spectrum_dbfs(samples),
                "sndr_6db": sndr.sndr(samples, tone_bin=tone_bin)[0],
                "sndr": np.array(figures),
            }
    return results


# FIGURES

def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"{out}: {Path(out).stat().st_size // 1024} KiB")


def plot_spectra(results, clocks, run, out):
    frequency = np.arange(clocks // 2 + 1) * model_run.FS / clocks
    band = model_run.FS / (2 * model_run.OSR)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, result in results.items():
        axis.semilogx(frequency[1:], result["spectrum"][1:], linewidth=0.5,
                      label=f"{corner}: SNDR {result['sndr_6db']:.1f} dB")
    axis.axvline(band, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-180, 10)
    axis.set_title(f"model output at {SPECTRUM_DBFS:g} dBFS, {clocks} clocks, Blackman-Harris\n{run}", fontsize=9)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(True, which="major", linewidth=0.4)
    save(figure, out)


def plot_sndr(results, amplitudes, run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, result in results.items():
        peak = int(np.argmax(result["sndr"]))
        axis.plot(amplitudes, result["sndr"], marker=".",
                  label=f"{corner}: peak {result['sndr'][peak]:.1f} dB at {amplitudes[peak]:g} dBFS")
    axis.axhline(84, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.set_title(f"model SNDR against input level\n{run}", fontsize=9)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, linewidth=0.4)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="model run folder, one subfolder a corner, each with a model.params")
    parser.add_argument("--run", required=True, help="the run, as the titles name it")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--clocks", type=int, default=2 ** 16)
    parser.add_argument("--bin", type=int, default=37, help="tone bin, odd, inside the band")
    parser.add_argument("--lowest", type=float, default=-110.0, help="lowest input level in dBFS")
    parser.add_argument("--step", type=float, default=5.0, help="level step in dB")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run is empty")
    out_dir = Path(args.out_dir)
    if not out_dir.is_dir():
        parser.error(f"{out_dir}: no such folder")

    try:
        files = corner_files(args.folder)
        amplitudes = levels(args.lowest, args.step)
        results = sweep(files, args.bin, args.clocks, amplitudes)
    except (PlotError, model_run.ModelError, sndr.SndrError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1

    for corner, result in results.items():
        peak = int(np.argmax(result["sndr"]))
        print(f"{corner}: sndr_6db = {result['sndr_6db']:.2f} dB, "
              f"peak = {result['sndr'][peak]:.2f} dB at {amplitudes[peak]:g} dBFS")
    plot_spectra(results, args.clocks, args.run, out_dir / "model_spectrum.png")
    plot_sndr(results, amplitudes, args.run, out_dir / "model_sndr_level.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
