#!/usr/bin/env python3
"""Figures of the whole-macro benches, read from the waveform tables that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_V = 1.2
BITS = 256
PERIODS = 10


class MeasureError(Exception):
    pass


# TABLES

def load(path, columns):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty table")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, names.index(columns[0])]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in columns}


# EDGES AND AVERAGES

def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mid_level(value):
    low, high = float(np.min(value)), float(np.max(value))
    if high - low <= 0:
        raise MeasureError("a logic signal never switches")
    return 0.5 * (low + high)


def average(time, value, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"average window {start:.4g} to {stop:.4g} s lies outside the run")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.interp(points, time, value)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (stop - start)


def supply_ua(table, start, stop):
    """Current drawn from VDDA and VDDL together; ngspice gives a source's current into its plus node."""
    return -1e6 * (average(table["time"], table["i(vdda)"], start, stop)
                   + average(table["time"], table["i(vddl)"], start, stop))


# CONVERSION

def bit_mean(table, bits=BITS):
    """Mean of the first bits DOUT samples (as +1/-1) taken at CLK falling edges once DVALID is high."""
    time, clock = table["time"], table["v(clk)"]
    level = mid_level(clock)
    falling = crossings(time, clock, level, rising=False)
    valid = np.interp(falling, time, table["v(dvalid)"]) > level
    if not np.any(valid):
        raise MeasureError("DVALID never rises")
    first = int(np.argmax(valid))
    window = falling[first:first + bits + 1]
    if len(window) < bits + 1:
        raise MeasureError(f"only {len(window) - 1} clock periods after DVALID, {bits} needed")
    samples = np.interp(window[:bits], time, table["v(dout)"]) > level
    return float(np.mean(np.where(samples, 1.0, -1.0))), window[0], window[-1]


def conversion(table, bits=BITS):
    mean, start, stop = bit_mean(table, bits)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    dcin = float(np.mean(table["v(srcp)"][inside] - table["v(srcn)"][inside]))
    return {
        "bit_mean": mean,
        "dcin_v": dcin,
        "err_pct": abs(mean * FULL_SCALE_V - dcin) / FULL_SCALE_V * 100,
        "idd_ua": supply_ua(table, start, stop),
        "points_per_clock": points_per_clock(table),
    }


def points_per_clock(table):
    """Time points the simulator kept, over the whole clock periods of the run."""
    rising = crossings(table["time"], table["v(clk)"], mid_level(table["v(clk)"]), rising=True)
    if len(rising) < 2:
        raise MeasureError("fewer than two rising clock edges")
    periods = len(rising) - 1
    inside = (table["time"] >= rising[0]) & (table["time"] < rising[-1])
    return float(np.count_nonzero(inside)) / periods


# POWER-DOWN AND WAKE-UP

def last_periods(table, periods=PERIODS, clock="v(clk)"):
    """The last whole clock periods of a run, from rising edge to rising edge."""
    rising = crossings(table["time"], table[clock], mid_level(table[clock]), rising=True)
    if len(rising) < periods + 1:
        raise MeasureError(f"only {max(len(rising) - 1, 0)} whole clock periods, {periods} needed")
    return rising[-periods - 1], rising[-1]


def powerdown(table, periods=PERIODS):
    """Supply current over whole periods of the clock source, which still runs when VDDL is absent."""
    start, stop = last_periods(table, periods, clock="v(clkin)")
    return supply_ua(table, start, stop)


def wakeup(table):
    """Time from the PD falling edge to the DVALID rising edge that follows it, in us."""
    time = table["time"]
    level = mid_level(table["v(pd)"])
    release = crossings(time, table["v(pd)"], level, rising=False)
    if len(release) != 1:
        raise MeasureError(f"PD falls {len(release)} times, once expected")
    valid = crossings(time, table["v(dvalid)"], level, rising=True)
    valid = valid[valid > release[0]]
    if len(valid) == 0:
        raise MeasureError("DVALID never rises after PD release")
    return (valid[0] - release[0]) * 1e6


# COMMAND LINE

COLUMNS = {
    "conversion": ["time", "v(clk)", "v(dout)", "v(dvalid)", "v(srcp)", "v(srcn)", "i(vdda)", "i(vddl)"],
    "powerdown": ["time", "v(clkin)", "i(vdda)", "i(vddl)"],
    "wakeup": ["time", "v(pd)", "v(dvalid)"],
}


def figures(bench, folder):
    folder = Path(folder)
    if bench == "conversion":
        return conversion(load(folder / "conversion.dat", COLUMNS[bench]))
    if bench == "powerdown":
        return {
            "idd_ua": powerdown(load(folder / "powerdown.dat", COLUMNS[bench])),
            "idd_novddl_ua": powerdown(load(folder / "powerdown_novddl.dat", COLUMNS[bench])),
        }
    if bench == "wakeup":
        return {"time_us": wakeup(load(folder / "wakeup.dat", COLUMNS[bench]))}
    raise MeasureError(f"unknown bench {bench!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(COLUMNS))
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        values = figures(options.bench, folder)
    except MeasureError as error:
        print(f"measure: {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
