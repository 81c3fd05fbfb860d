#!/usr/bin/env python3
"""Datasheet plots of the vg_step, ota1_loop and wakeup benches, from the tables that their decks write."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SIZE = (6.4, 4.2)
DPI = 90
STEP_CLOCKS = (9, 12)  # the class-2 step at clock 10 holds the tt peak


class PlotError(Exception):
    pass


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    size = Path(out).stat().st_size
    print(f"{out}: {size // 1024} KiB")


# VG_STEP

def vg_step(folder, run, out):
    figures = measure.figures("vg_step", folder)
    values = measure.read_values(folder / "vg_step.values", ["start"])
    table = measure.load(folder / "vg_step.dat", measure.COLUMNS["vg_step"])
    time = table["time"]
    begin = values["start"] + STEP_CLOCKS[0] * measure.CLOCK_PERIOD
    end = values["start"] + STEP_CLOCKS[1] * measure.CLOCK_PERIOD
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise PlotError(f"{folder}: too few points between {begin:.4g} and {end:.4g} s")
    t_us = 1e6 * time[inside]
    vcmi = float(np.mean(table["v(vcmi)"][inside]))

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(t_us, 1e3 * (table["v(vgp)"][inside] - vcmi), label="VGP")
    top.plot(t_us, 1e3 * (table["v(vgn)"][inside] - vcmi), label="VGN")
    top.set_ylabel("mV from VCMI")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"vg_step at tt, extracted int1, {run}\npeak_mv {figures['peak_mv']:.1f} mV, "
                  f"charge_pct {figures['charge_pct']:.1f} %", fontsize=9)
    middle.plot(t_us, table["v(outp)"][inside] - table["v(outn)"][inside], color="tab:green")
    middle.set_ylabel("OUTP-OUTN (V)")
    bottom.plot(t_us, table["v(p1)"][inside], label="P1", color="tab:gray")
    bottom.plot(t_us, table["v(p2)"][inside], label="P2", color="tab:red")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncol=2)
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.4)
    save(figure, out)


# OTA1_LOOP

def read_loop(path):
    """ota1_loop.dat: frequency, loop gain in dB, frequency, loop phase in degrees."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4:
            raise PlotError(f"{path}:{number}: 4 columns expected, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise PlotError(f"{path}: fewer than 10 frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], data[:, 2]):
        raise PlotError(f"{path}: frequencies differ between the gain and phase columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1], data[:, 3]


def unity_crossing(frequency, gain_db, phase_deg):
    below = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(below) == 0:
        raise PlotError("the loop gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180 + phase


def ota1_loop(folder, run, out):
    frequency, gain_db, phase_deg = read_loop(folder / "ota1_loop.dat")
    crossing, margin = unity_crossing(frequency, gain_db, phase_deg)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="black", linewidth=0.6)
    top.axvline(crossing, color="tab:red", linewidth=0.6, linestyle="--")
    top.set_ylabel("|T| (dB)")
    top.set_title(f"OTA1 differential loop gain at tt, extracted int1, {run}\n"
                  f"|T| at {frequency[0]:g} Hz {gain_db[0]:.1f} dB, unity at {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} deg",
                  fontsize=9)
    bottom.semilogx(frequency, phase_deg, color="tab:orange")
    bottom.axhline(-180, color="black", linewidth=0.6)
    bottom.axvline(crossing, color="tab:red", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out)


# WAKEUP

def wakeup(folder, run, out):
    figures = measure.figures("wakeup", folder)
    table = measure.load(folder / "wakeup.dat", measure.COLUMNS["wakeup"])
    t_us = 1e6 * table["time"]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1, 2]})
    top.plot(t_us, table["v(pd)"], label="PD")
    top.plot(t_us, table["v(dvalid)"], label="DVALID")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.set_title(f"wake-up at tt, extracted int1, sequencer co-simulated, {run}\n"
                  f"PD release to DVALID {figures['time_first_us']:.2f} and {figures['time_second_us']:.2f} us, "
                  f"ref_err_mv {figures['ref_err_mv']:.2f} mV", fontsize=9)
    for name, column in measure.REFERENCES.items():
        bottom.plot(t_us, table[column], label=name.upper())
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.4)
    save(figure, out)


PLOTS = {"vg_step": vg_step, "ota1_loop": ota1_loop, "wakeup": wakeup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", help="the bench's run folder at tt (spec/BENCH/tt)")
    parser.add_argument("--run", required=True, help="the run, as the title names it")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if not folder.is_dir():
        parser.error(f"{folder}: no such run folder")
    if not args.run.strip():
        parser.error("--run is empty")
    try:
        PLOTS[args.plot](folder, args.run, args.out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
