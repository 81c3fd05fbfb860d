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
PHASE_PAIRS = [("v(p1)", "v(p1b)"), ("v(p1d)", "v(p1db)"), ("v(p2)", "v(p2b)"), ("v(p2d)", "v(p2db)")]

# CLK rising edges from a PD release to the one that raises DVALID: two through the release
# synchroniser, 64 counts on the gated clock and one into the DVALID register. The clock gate opens in
# the low phase after the second edge, so it adds no edge. In the wakeup deck CLK rises 0.26 and 0.14
# periods after the two releases, so DVALID follows them by 66.26 and 66.14 periods (12.94, 12.92 us).
WAKEUP_CLOCKS = 67

# Reference levels at the analog part, as the wakeup deck names them
REFERENCES = {
    "vcmi": "v(xfix.xdut.xana.vcmi)",
    "vcmo": "v(xfix.xdut.xana.vcmo)",
    "vcmc": "v(xfix.xdut.xana.vcmc)",
}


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


def wakeup_clocks(clock_rise, release, valid, period, which):
    """DVALID must rise on exactly the designed CLK edge after a PD release."""
    edges = clock_rise[(clock_rise > release) & (clock_rise < valid)]
    if len(edges) != WAKEUP_CLOCKS:
        raise MeasureError(f"{which} wake-up: DVALID rises after {len(edges)} CLK edges, "
                           f"{WAKEUP_CLOCKS} designed")
    if valid - edges[-1] > period / 2:
        raise MeasureError(f"{which} wake-up: DVALID rises {(valid - edges[-1]) * 1e9:.4g} ns after "
                           f"CLK edge {WAKEUP_CLOCKS}, more than half a period")
    return valid - release


def reference_errors_mv(table, valid_rises, period=CLOCK_PERIOD, periods=PERIODS):
    """Worst error of each reference over one period from each DVALID rise, against its last periods."""
    missing = [name for name in REFERENCES.values() if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    time = table["time"]
    start, stop = last_periods(table, periods)
    if start < max(valid_rises) + period:
        raise MeasureError(f"the last {periods} clock periods begin {(start - max(valid_rises)) * 1e9:.4g} ns "
                           f"after the last DVALID rise, inside the period that is judged")
    errors = {}
    for level, name in REFERENCES.items():
        settled = average(time, table[name], start, stop)
        errors[level] = 1e3 * max(abs(average(time, table[name], at, at + period) - settled)
                                  for at in valid_rises)
    return errors


def wakeup(table, period=CLOCK_PERIOD):
    """Two wake-ups with PD asserted in mid-conversion between them, and the references at DVALID."""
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

    first_s = wakeup_clocks(clock_rise, pd_fall[0], first[0], period, "first")
    second_s = wakeup_clocks(clock_rise, pd_fall[1], second[0], period, "second")
    errors = reference_errors_mv(table, [first[0], second[0]], period)
    return {
        "time_us": 1e6 * max(first_s, second_s),
        "time_first_us": 1e6 * first_s,
        "time_second_us": 1e6 * second_s,
        "dvalid_fall_ns": (fall[0] - pd_rise) * 1e9,
        "converted_clocks": float(converted),
        "ref_err_mv": max(errors.values()),
        "vcmi_err_mv": errors["vcmi"],
        "vcmo_err_mv": errors["vcmo"],
        "vcmc_err_mv": errors["vcmc"],
    }


def seq_count(table, period=CLOCK_PERIOD):
    """The sequencer alone from PD release to DVALID, and its own VDDL current while it counts."""
    time = table["time"]
    level = mid_level(table["v(pd)"])
    release = single_edges(time, table["v(pd)"], level, False, 1, "PD falls")[0]
    valid = crossings(time, table["v(dvalid)"], level, rising=True)
    valid = valid[valid > release]
    if len(valid) != 1:
        raise MeasureError(f"DVALID rises {len(valid)} times after PD release, once expected")
    clock_rise = crossings(time, table["v(clk)"], mid_level(table["v(clk)"]), rising=True)
    wake = wakeup_clocks(clock_rise, release, valid[0], period, "transistor-level")

    # The reset clocks are the 64 periods of the gated clock, from its first edge to the one that
    # raises DVALID.
    edges = clock_rise[(clock_rise > release) & (clock_rise < valid[0])]
    logic = -1e6 * average(time, table["i(vseq)"], edges[-RESET_CLOCKS - 1], edges[-1])
    return {"time_us": 1e6 * wake, "idd_logic_ua": logic}


# COMPARATOR TO DAC

def last_crossing(time, value, level, rising, start, stop):
    edges = crossings(time, value, level, rising)
    edges = edges[(edges > start) & (edges < stop)]
    return edges[-1] if len(edges) else None


def nearest_edges(time, value, level, rising, edges, what):
    """For each of edges, the nearest crossing of value in the given direction."""
    others = crossings(time, value, level, rising)
    result = []
    for edge in edges:
        if len(others) == 0 or np.min(np.abs(others - edge)) > CLOCK_PERIOD / 4:
            raise MeasureError(f"no {'rising' if rising else 'falling'} edge of {what} within a quarter "
                               f"period of {edge:.6g} s")
        result.append(others[np.argmin(np.abs(others - edge))])
    return np.array(result)


def phase_skew(table, level, start, stop):
    """Worst time between a phase and its complement at level, over their edges from start to stop.

    Each edge of either line is paired with the nearest opposite edge of the other line.
    """
    time = table["time"]
    worst = 0.0
    for phase, complement in PHASE_PAIRS:
        for first, second in ((phase, complement), (complement, phase)):
            for rising in (True, False):
                edges = crossings(time, table[first], level, rising)
                edges = edges[(edges >= start) & (edges < stop)]
                if len(edges) == 0:
                    raise MeasureError(f"{first} never {'rises' if rising else 'falls'} in the measured decisions")
                other = nearest_edges(time, table[second], level, not rising, edges, second)
                worst = max(worst, float(np.max(np.abs(other - edges))))
    return worst


def dac_timing(table, skip=SETTLED_DECISIONS, max_input=MAX_INPUT_V):
    """Margin from D and DB settling to the start of the P2D rise, over every decision after skip.

    Times are taken from ACLK falling at clkgen's input. D and DB are settled at 90% of their swing,
    and the DAC gating starts to follow them when P2D leaves 10% of VDDA. The phase skew covers the
    measured decisions up to the next ACLK fall, or to the end of the run.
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
    following = aclk_fall[aclk_fall > start[-1]]
    end = following[0] if len(following) else time[-1]
    skew = phase_skew(table, 0.5 * vdda, start[0], end)
    return {
        "dac_margin_ns": float(np.min(p2d - settle)) * 1e9,
        "aclk_buffer_ns": float(np.max(buffer)) * 1e9,
        "latch_rise_ns": float(np.max(latch - start)) * 1e9,
        "d_settle_ns": float(np.max(settle - start)) * 1e9,
        "p2d_rise_ns": float(np.min(p2d - start)) * 1e9,
        "input_min_mv": float(np.min(np.abs(difference))) * 1e3,
        "input_max_mv": float(np.max(np.abs(difference))) * 1e3,
        "decisions": float(len(rows)),
        "skew_ps": skew * 1e12,
    }


# FIRST INTEGRATOR STEPS

# Windows of vg_step's step sequence, by the clock that holds them, and the DAC step of each class
# in volts per side: 1 for the zero-input steps, 2 for the steps from walked w1, 3 for the 0.9 V steps.
STEP_WINDOWS = {3: 1, 4: 1, 5: 1, 6: 1, 7: 1, 8: 1, 10: 2, 13: 2, 15: 3, 16: 2, 17: 3}
STEP_VOLTS = {1: 0.6, 2: 0.9, 3: 0.9}
PHASE_LEVEL_V = 1.5
C1_UNITS, C2_UNITS, C3_UNITS = 5, 40, 6
OUTPUT_WIRE_F = 20e-15
INT2_INPUT_F = 0.5e-12
BIAS_CLOCK = 3
BIAS_SPAN = 3490e-9


def read_values(path, names):
    """Values a deck printed as 'name = number', one a line, each name once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path}:{number}: 'name = number' expected")
        if fields[0] in values:
            raise MeasureError(f"{path}:{number}: {fields[0]} given twice")
        try:
            values[fields[0]] = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {fields[2]!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def first_crossing(time, value, level, rising, after, what):
    edges = crossings(time, value, level, rising)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{what} after {after:.6g} s")
    return float(edges[0])


def excursion(time, value, start, stop):
    """Largest move of value away from its level at start, either way, within start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.max(np.abs(values - values[0])))


def vg_step(table, unit_f, sense_f, start, period=CLOCK_PERIOD):
    """Summing-node peaks, OTA charge, phase 1 errors and common-mode kicks over vg_step's windows.

    Peaks are taken from the level midway between P1D falling and P2 rising, over phase 2. The charge
    is the differential charge on each output net with the C3 top plate that joins it in phase 2,
    as a share of C1 times the DAC step. Clock n of the step sequence starts at start + n periods.
    The common-mode kick at P2 runs from that level until P2D starts to rise, and the one at P2D
    from that instant over the rest of phase 2.
    """
    if not (1e-13 <= unit_f <= 4e-13):
        raise MeasureError(f"unit capacitor of {unit_f:.4g} F is not a cap_cmim unit")
    if not (1e-14 <= sense_f <= 4e-13):
        raise MeasureError(f"sense capacitor of {sense_f:.4g} F is out of range")
    time = table["time"]
    vgp, vgn = table["v(vgp)"], table["v(vgn)"]
    outp, outn, cms = table["v(outp)"], table["v(outn)"], table["v(cms)"]
    c1, c2, c3 = C1_UNITS * unit_f, C2_UNITS * unit_f, C3_UNITS * unit_f
    charge_n = c2 * (outn - vgp) + sense_f * (outn - cms) + OUTPUT_WIRE_F * outn \
        + c3 * (table["v(xdut.c3tn)"] - table["v(xdut.botn)"])
    charge_p = c2 * (outp - vgn) + sense_f * (outp - cms) + OUTPUT_WIRE_F * outp \
        + c3 * (table["v(xdut.c3tp)"] - table["v(xdut.botp)"])
    charge = 0.5 * (charge_n - charge_p)
    common = 0.5 * (vgp + vgn)
    if not time[0] < start < time[-1]:
        raise MeasureError(f"step sequence start {start:.6g} s lies outside the run")
    # The run begins with VDDA ramping from zero, so its level is read where the sequence starts.
    high = 0.98 * float(np.interp(start, time, table["v(vdda)"]))

    peak = {cls: 0.0 for cls in STEP_VOLTS}
    share = {cls: 0.0 for cls in STEP_VOLTS}
    phase1 = out1 = input_error = kick_p2 = kick_p2d = 0.0
    for clock, cls in STEP_WINDOWS.items():
        begin = start + clock * period
        p1_rise = first_crossing(time, table["v(p1)"], PHASE_LEVEL_V, True, begin - 20e-9, "no P1 rise")
        p1_fall = first_crossing(time, table["v(p1)"], PHASE_LEVEL_V, False, p1_rise, "no P1 fall")
        p1d_fall = first_crossing(time, table["v(p1d)"], PHASE_LEVEL_V, False, p1_rise, "no P1D fall")
        p1_open = first_crossing(time, table["v(p1)"], high, False, p1_rise, "P1 does not leave its high level")
        p2_rise = first_crossing(time, table["v(p2)"], PHASE_LEVEL_V, True, begin + 50e-9, "no P2 rise")
        p2_fall = first_crossing(time, table["v(p2)"], PHASE_LEVEL_V, False, p2_rise, "no P2 fall")
        p2d_start = first_crossing(time, table["v(p2d)"], 0.1 * high, True, p2_rise - 5e-9, "no P2D rise")
        if p1d_fall > p2_rise:
            raise MeasureError(f"P1D still high when P2 rises at {p2_rise:.6g} s")
        if not p2_rise - 5e-9 < p2d_start < p2_fall:
            raise MeasureError(f"P2D does not rise within phase 2 at {p2_rise:.6g} s")
        gap = 0.5 * (p1d_fall + p2_rise)

        # phase 2
        worst = max(excursion(time, vgp, gap, p2_fall), excursion(time, vgn, gap, p2_fall))
        peak[cls] = max(peak[cls], 1e3 * worst)
        moved = abs(np.interp(p2_fall - 1e-9, time, charge) - np.interp(gap, time, charge))
        share[cls] = max(share[cls], 100 * moved / (c1 * STEP_VOLTS[cls]))
        kick_p2 = max(kick_p2, 1e3 * excursion(time, common, gap, p2d_start))
        kick_p2d = max(kick_p2d, 1e3 * excursion(time, common, p2d_start, p2_fall))

        # phase 1
        # C2 holds its charge in phase 1, so OUT1 still moves by the summing-node error times (C2 + Cp)/C2.
        error = abs(np.interp(p1_fall, time, vgp - vgn)) * (1 + INT2_INPUT_F / c2)
        out1 = max(out1, 1e3 * error)
        phase1 = max(phase1, 1e3 * excursion(time, vgp, p1_rise, p1_fall), 1e3 * excursion(time, vgn, p1_rise, p1_fall))
        sample = p1_open - 0.2e-9
        for node, source in (("v(inp)", "v(srcp)"), ("v(inn)", "v(srcn)")):
            input_error = max(input_error, 1e6 * abs(np.interp(sample, time, table[node] - table[source])))

    # A class whose peak or charge is exactly zero was not measured.
    if min(peak.values()) <= 0 or share[1] <= 0 or share[2] <= 0:
        raise MeasureError("a window class has no figure")

    bias_start = start + BIAS_CLOCK * period
    bias_end = start + BIAS_SPAN
    bias = -1e6 * average(time, table["i(vib1)"], bias_start, bias_end)
    if bias < 2:
        raise MeasureError(f"IB1 of {bias:.4g} uA: the bias cell did not start")
    vcmo = table["v(vcmo)"]
    return {
        "peak_mv": max(peak.values()),
        "peak_nom_mv": peak[1],
        "peak_w1_mv": peak[2],
        "peak_6db_mv": peak[3],
        "charge_pct": share[1],
        "charge_6db_pct": max(share[2], share[3]),
        "cm_kick_p2_mv": kick_p2,
        "cm_kick_p2d_mv": kick_p2d,
        "phi1_peak_mv": phase1,
        "out1_err_mv": out1,
        "inp_err_uv": input_error,
        "ib1_ua": bias,
        "vcmi_v": average(time, table["v(vcmi)"], bias_start, bias_end),
        "vcmo_v": average(time, vcmo, bias_start, bias_end),
        "vcmo_drift_mv": 1e3 * float(np.interp(bias_end, time, vcmo) - np.interp(bias_start, time, vcmo)),
    }


# COMMAND LINE

COLUMNS = {
    "conversion": ["time", "v(clk)", "v(dout)", "v(dvalid)", "v(srcp)", "v(srcn)", "i(vdda)", "i(vddl)"],
    "powerdown": ["time", "v(clkin)", "i(vdda)", "i(vddl)", "i(vdrv)"],
    "wakeup": ["time", "v(clk)", "v(pd)", "v(dvalid)", *REFERENCES.values()],
    "seq_count": ["time", "v(clk)", "v(pd)", "v(dvalid)", "i(vseq)"],
    "vg_step": ["time", "v(p1)", "v(p1d)", "v(p2)", "v(p2d)", "v(vgp)", "v(vgn)", "v(outp)", "v(outn)", "v(cms)",
                "v(inp)", "v(inn)", "v(srcp)", "v(srcn)", "v(xdut.c3tp)", "v(xdut.c3tn)", "v(xdut.botp)",
                "v(xdut.botn)", "i(vib1)", "v(vcmi)", "v(vcmo)", "v(vdda)"],
    "dac_timing": ["time", "v(aclkin)", "v(aclk)", "v(latch)", "v(d)", "v(db)", "v(sp)", "v(sn)", "v(vdda)", "v(vddl)",
                   *[line for pair in PHASE_PAIRS for line in pair]],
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
    if bench == "vg_step":
        values = read_values(folder / "vg_step.values", ["cunit", "csense", "start"])
        table = load_run(folder, "vg_step.dat", columns, stop)
        return vg_step(table, values["cunit"], values["csense"], values["start"])
    if bench == "dac_timing":
        return dac_timing(load_run(folder, "dac_timing.dat", columns, stop))
    if bench == "seq_count":
        return seq_count(load_run(folder, "seq_count.dat", columns, stop))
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
