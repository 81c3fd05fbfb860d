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
CLOCK_PERIOD = 195.3125e-9
RESET_CLOCKS = 64
CONVERTED_CLOCKS = 10
SETTLED_DECISIONS = 3
MAX_INPUT_V = 1e-3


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


def stop_time(path):
    """The stop time that a deck asked for, written by its control block as 'tstop = number'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no stop time written by the deck")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][:2] != ["tstop", "="]:
        raise MeasureError(f"{path}: one line 'tstop = number' expected")
    try:
        value = float(lines[0][2])
    except ValueError:
        raise MeasureError(f"{path}: not a number in {lines[0][2]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: stop time {value} is not a positive time")
    return value


def require_end(table, stop, name):
    """A run that aborted still writes its table, so every table must reach the stop time."""
    # wrdata keeps nine digits, so the last point can read a little short of the stop time.
    end = float(table["time"][-1])
    if end < stop * (1 - 1e-8) - 1e-12:
        raise MeasureError(f"{name}: table ends at {end:.6g} s, before the stop time {stop:.6g} s")
    return table


def load_run(folder, name, columns, stop):
    return require_end(load(Path(folder) / name, columns), stop, Path(folder) / name)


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

def valid_bits(table, bits=BITS):
    """The first bits DOUT samples taken at CLK falling edges once DVALID is high, with the window's ends."""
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
    return np.interp(window[:bits], time, table["v(dout)"]) > level, window[0], window[-1]


def bit_mean(table, bits=BITS):
    """Mean of the valid bits as +1/-1, with the window's ends."""
    samples, start, stop = valid_bits(table, bits)
    return float(np.mean(np.where(samples, 1.0, -1.0))), start, stop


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
    """Supply currents over whole periods of the clock source, which still runs when VDDL is absent."""
    start, stop = last_periods(table, periods, clock="v(clkin)")
    time = table["time"]
    vdda = -1e6 * average(time, table["i(vdda)"], start, stop)
    vddl = -1e6 * average(time, table["i(vddl)"], start, stop)
    driver = -1e6 * average(time, table["i(vdrv)"], start, stop)
    return {"vdda": vdda, "vddl": vddl, "driver": driver}


def single_edges(time, value, level, rising, count, what):
    edges = crossings(time, value, level, rising)
    if len(edges) != count:
        raise MeasureError(f"{what} {len(edges)} times, {count} expected")
    return edges


def wakeup(table, period=CLOCK_PERIOD):
    """Two wake-ups with PD asserted in mid-conversion between them, and the VDDL current while counting."""
    time = table["time"]
    level = mid_level(table["v(pd)"])
    pd_fall = single_edges(time, table["v(pd)"], level, False, 2, "PD falls")

    # PD also rises with VDDL at power-up, ahead of the first release.
    pd_rise = crossings(time, table["v(pd)"], level, rising=True)
    pd_rise = pd_rise[pd_rise > pd_fall[0]]
    if len(pd_rise) != 1 or not pd_rise[0] < pd_fall[1]:
        raise MeasureError("PD is not released, asserted and released again in that order")
    pd_rise = pd_rise[0]

    valid_rise = crossings(time, table["v(dvalid)"], level, rising=True)
    valid_fall = crossings(time, table["v(dvalid)"], level, rising=False)
    first = valid_rise[(valid_rise > pd_fall[0]) & (valid_rise < pd_rise)]
    if len(first) == 0:
        raise MeasureError("DVALID never rises after the first PD release")

    # The integrators must hold charge when PD is asserted, so the macro converts for a while first.
    clock_rise = crossings(time, table["v(clk)"], mid_level(table["v(clk)"]), rising=True)
    converted = np.count_nonzero((clock_rise > first[0]) & (clock_rise < pd_rise))
    if converted < CONVERTED_CLOCKS:
        raise MeasureError(f"PD asserted {converted} clocks after DVALID, {CONVERTED_CLOCKS} needed")

    fall = valid_fall[(valid_fall > pd_rise) & (valid_fall < pd_fall[1])]
    if len(fall) == 0:
        raise MeasureError("DVALID does not fall while PD is asserted")
    if fall[0] - pd_rise > period:
        raise MeasureError(f"DVALID falls {(fall[0] - pd_rise) * 1e9:.4g} ns after PD, more than one clock period")
    if np.count_nonzero((valid_rise > pd_rise) & (valid_rise < pd_fall[1])):
        raise MeasureError("DVALID rises again while PD is asserted")
    second = valid_rise[valid_rise > pd_fall[1]]
    if len(second) == 0:
        raise MeasureError("DVALID never rises after the second PD release")

    # The reset clocks are the 64 whole periods of CLK that end at the first DVALID rise.
    before = clock_rise[clock_rise < first[0]]
    if len(before) < RESET_CLOCKS + 1:
        raise MeasureError(f"only {max(len(before) - 1, 0)} clock periods before DVALID, {RESET_CLOCKS} needed")
    logic = -1e6 * average(time, table["i(vddl)"], before[-RESET_CLOCKS - 1], before[-1])

    first_us = (first[0] - pd_fall[0]) * 1e6
    second_us = (second[0] - pd_fall[1]) * 1e6
    return {
        "time_us": max(first_us, second_us),
        "time_first_us": first_us,
        "time_second_us": second_us,
        "dvalid_fall_ns": (fall[0] - pd_rise) * 1e9,
        "converted_clocks": float(converted),
        "idd_logic_ua": logic,
    }


# COMPARATOR TO DAC

def last_crossing(time, value, level, rising, start, stop):
    edges = crossings(time, value, level, rising)
    edges = edges[(edges > start) & (edges < stop)]
    return edges[-1] if len(edges) else None


def dac_timing(table, skip=SETTLED_DECISIONS, max_input=MAX_INPUT_V):
    """Margin from D and DB settling to the start of the P2D rise, over every decision after skip.

    Times are taken from ACLK falling at clkgen's input. D and DB are settled at 90% of their swing,
    and the DAC gating starts to follow them when P2D leaves 10% of VDDA.
    """
    time = table["time"]
    vdda = float(np.median(table["v(vdda)"]))
    aclk_level = 0.5 * float(np.median(table["v(vddl)"]))
    aclk_fall = crossings(time, table["v(aclk)"], aclk_level, rising=False)
    aclk_rise = crossings(time, table["v(aclk)"], aclk_level, rising=True)
    source_fall = crossings(time, table["v(aclkin)"], aclk_level, rising=False)

    rows = []
    for start in aclk_fall[skip:]:
        later = aclk_rise[aclk_rise > start]
        if len(later) == 0:
            break
        stop = later[0]
        latch = last_crossing(time, table["v(latch)"], 0.5 * vdda, True, start, stop)
        p2d = last_crossing(time, table["v(p2d)"], 0.1 * vdda, True, start, stop)
        if latch is None or p2d is None:
            raise MeasureError(f"no LATCH or P2D rise after ACLK falls at {start:.6g} s")
        before = np.interp(start, time, table["v(d)"]) > 0.5 * vdda
        after = np.interp(stop - 1e-9, time, table["v(d)"]) > 0.5 * vdda
        if before == after:
            raise MeasureError(f"D does not change after ACLK falls at {start:.6g} s")
        d_settle = last_crossing(time, table["v(d)"], (0.9 if after else 0.1) * vdda, after, start, stop)
        db_settle = last_crossing(time, table["v(db)"], (0.1 if after else 0.9) * vdda, not after, start, stop)
        if d_settle is None or db_settle is None:
            raise MeasureError(f"D or DB does not settle after ACLK falls at {start:.6g} s")
        settle = max(d_settle, db_settle)
        difference = float(np.interp(latch, time, table["v(sp)"] - table["v(sn)"]))
        source = source_fall[source_fall <= start]
        if len(source) == 0:
            raise MeasureError(f"no ACLK source edge ahead of {start:.6g} s")
        rows.append((start, latch, settle, p2d, difference, after, start - source[-1]))
    if len(rows) < 4:
        raise MeasureError(f"only {len(rows)} decisions measured, 4 needed")

    start, latch, settle, p2d, difference, high, buffer = (np.array(column) for column in zip(*rows))
    if np.any(np.abs(difference) > max_input):
        raise MeasureError(f"comparator input up to {np.max(np.abs(difference)) * 1e3:.4g} mV, at most "
                           f"{max_input * 1e3:.4g} mV wanted")
    if not (np.all(high == (difference > 0)) or np.all(high == (difference < 0))):
        raise MeasureError("D does not follow the sign of the comparator input")
    return {
        "dac_margin_ns": float(np.min(p2d - settle)) * 1e9,
        "aclk_buffer_ns": float(np.max(buffer)) * 1e9,
        "latch_rise_ns": float(np.max(latch - start)) * 1e9,
        "d_settle_ns": float(np.max(settle - start)) * 1e9,
        "p2d_rise_ns": float(np.min(p2d - start)) * 1e9,
        "input_min_mv": float(np.min(np.abs(difference))) * 1e3,
        "input_max_mv": float(np.max(np.abs(difference))) * 1e3,
        "decisions": float(len(rows)),
    }


# COMMAND LINE

COLUMNS = {
    "conversion": ["time", "v(clk)", "v(dout)", "v(dvalid)", "v(srcp)", "v(srcn)", "i(vdda)", "i(vddl)"],
    "powerdown": ["time", "v(clkin)", "i(vdda)", "i(vddl)", "i(vdrv)"],
    "wakeup": ["time", "v(clk)", "v(pd)", "v(dvalid)", "i(vddl)"],
    "dac_timing": ["time", "v(aclkin)", "v(aclk)", "v(latch)", "v(d)", "v(db)", "v(p2d)", "v(sp)", "v(sn)", "v(vdda)", "v(vddl)"],
}


def figures(bench, folder):
    folder = Path(folder)
    if bench not in COLUMNS:
        raise MeasureError(f"unknown bench {bench!r}")
    stop = stop_time(folder / f"{bench}.stop")
    columns = COLUMNS[bench]
    if bench == "conversion":
        return conversion(load_run(folder, "conversion.dat", columns, stop))
    if bench == "powerdown":
        # PD high with both supplies up. Its driver supply equals VDDL, so it counts as VDDL.
        normal = powerdown(load_run(folder, "powerdown.dat", columns, stop))
        # VDDL absent, first with the CLK and PD drivers unpowered as well, then with them on a supply that stays up.
        undriven = powerdown(load_run(folder, "powerdown_novddl.dat", columns, stop))
        driven = powerdown(load_run(folder, "powerdown_novddl_driven.dat", columns, stop))
        undriven_ua = undriven["vdda"] + undriven["vddl"]
        driven_ua = driven["vdda"] + driven["vddl"]
        return {
            "idd_ua": normal["vdda"] + normal["vddl"] + normal["driver"],
            "idd_vdda_ua": normal["vdda"],
            "idd_vddl_ua": normal["vddl"] + normal["driver"],
            "idd_driver_ua": normal["driver"],
            "idd_novddl_undriven_ua": undriven_ua,
            "idd_novddl_driven_ua": driven_ua,
            "idd_novddl_ua": max(undriven_ua, driven_ua),
        }
    if bench == "dac_timing":
        return dac_timing(load_run(folder, "dac_timing.dat", columns, stop))
    return wakeup(load_run(folder, "wakeup.dat", columns, stop))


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
