import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 195.3125e-9
EDGE = 0.5e-9
VDDL = 1.2


# SYNTHETIC RUNS

def clock_wave(time, start=0.0):
    phase = np.mod(time - start, PERIOD)
    high = np.clip(phase / EDGE, 0, 1) * (phase < PERIOD / 2)
    fall = np.clip(1 - (phase - PERIOD / 2) / EDGE, 0, 1) * (phase >= PERIOD / 2)
    return VDDL * np.maximum(high, fall)


def step_wave(time, at, rising=True):
    ramp = np.clip((time - at) / EDGE, 0, 1)
    return VDDL * (ramp if rising else 1 - ramp)


def bit_stream(mean, count):
    """A first-order stream of count bits whose mean is mean (+1/-1 bits)."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state + mean >= 0 else -1
        state += mean - bit
        bits.append(bit)
    return np.array(bits)


def conversion_table(mean=0.5, dcin=0.6, valid_period=70, periods=340, idda=-200e-6, iddl=-10e-6, polarity=1):
    """DOUT changes at each rising CLK edge (register on CLK), so falling edges see settled bits."""
    points = np.arange(0, periods * PERIOD, 0.25e-9)
    bits = bit_stream(mean, periods) * polarity
    index = np.clip(np.floor((points - 1e-9) / PERIOD).astype(int) - valid_period, 0, periods - 1)
    dout = np.where(bits[index] > 0, VDDL, 0.0)
    dout[points < (valid_period + 0.5) * PERIOD] = 0.0
    return {
        "time": points,
        "v(clk)": clock_wave(points),
        "v(dout)": dout,
        "v(dvalid)": step_wave(points, valid_period * PERIOD + 0.3e-9),
        "v(srcp)": np.full_like(points, 0.6 + dcin / 2),
        "v(srcn)": np.full_like(points, 0.6 - dcin / 2),
        "i(vdda)": np.full_like(points, idda),
        "i(vddl)": np.full_like(points, iddl),
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


# CONVERSION

def test_known_mean_and_error():
    result = measure.conversion(conversion_table(mean=0.5, dcin=0.6))
    assert result["bit_mean"] == pytest.approx(0.5, abs=1 / 256)
    assert result["err_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["dcin_v"] == pytest.approx(0.6)


def test_points_per_clock():
    # The synthetic table has a point every 0.25 ns.
    table = conversion_table()
    assert measure.points_per_clock(table) == pytest.approx(PERIOD / 0.25e-9, rel=0.01)
    table["time"] = table["time"][::2].copy()
    for name in list(table):
        if name != "time":
            table[name] = table[name][::2].copy()
    assert measure.points_per_clock(table) == pytest.approx(PERIOD / 0.5e-9, rel=0.01)


def test_negative_input():
    result = measure.conversion(conversion_table(mean=-0.5, dcin=-0.6))
    assert result["bit_mean"] == pytest.approx(-0.5, abs=1 / 256)
    assert result["err_pct"] < 0.5


def test_swapped_output_sign_is_a_full_error():
    result = measure.conversion(conversion_table(mean=0.5, dcin=0.6, polarity=-1))
    assert result["err_pct"] == pytest.approx(100.0, abs=0.5)


def test_error_is_of_full_scale_not_span():
    # Bits at a mean of 0.25 against a 0.6 V input: 0.3 V short of 1.2 V is 25 %, not 12.5 %.
    result = measure.conversion(conversion_table(mean=0.25, dcin=0.6))
    assert result["err_pct"] == pytest.approx(25.0, abs=0.5)


def test_supply_current_is_both_supplies_in_ua():
    result = measure.conversion(conversion_table(idda=-200e-6, iddl=-10e-6))
    assert result["idd_ua"] == pytest.approx(210.0)
    doubled = measure.conversion(conversion_table(idda=-400e-6, iddl=-20e-6))
    assert doubled["idd_ua"] == pytest.approx(420.0)


def test_bits_start_at_dvalid():
    # Bits before DVALID are all low; counting them would pull the mean down.
    table = conversion_table(mean=0.5, valid_period=70)
    mean, start, stop = measure.bit_mean(table)
    assert start > 70 * PERIOD
    assert stop - start == pytest.approx(256 * PERIOD, rel=1e-6)
    assert mean == pytest.approx(0.5, abs=1 / 256)


def test_short_run_fails():
    with pytest.raises(measure.MeasureError, match="clock periods after DVALID"):
        measure.conversion(conversion_table(periods=300))


def test_dvalid_never_high_fails():
    table = conversion_table()
    table["v(dvalid)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="DVALID never rises"):
        measure.conversion(table)


# POWER-DOWN

def test_powerdown_averages_whole_periods():
    points = np.arange(0, 20 * PERIOD, 0.1e-9)
    clock = clock_wave(points)
    # A spike on each rising edge: only whole periods give its true mean.
    spike = -1e-3 * ((np.mod(points, PERIOD) < 1e-9))
    table = {"time": points, "v(clkin)": clock, "i(vdda)": spike - 0.5e-6, "i(vddl)": np.full_like(points, -0.1e-6)}
    expected = 1e-3 * 1e-9 / PERIOD * 1e6 + 0.6
    assert measure.powerdown(table) == pytest.approx(expected, rel=0.02)


def test_powerdown_needs_ten_periods():
    points = np.arange(0, 5 * PERIOD, 0.1e-9)
    table = {"time": points, "v(clkin)": clock_wave(points), "i(vdda)": np.zeros_like(points),
             "i(vddl)": np.zeros_like(points)}
    with pytest.raises(measure.MeasureError, match="whole clock periods"):
        measure.powerdown(table)


# WAKE-UP

def test_wakeup_counts_from_pd_fall():
    points = np.arange(0, 20e-6, 1e-9)
    table = {"time": points, "v(pd)": step_wave(points, 1e-6, rising=False),
             "v(dvalid)": step_wave(points, 14.1e-6)}
    assert measure.wakeup(table) == pytest.approx(13.1, abs=0.01)


def test_wakeup_ignores_dvalid_before_release():
    # A DVALID pulse ahead of PD release must not count, and the falling PD edge is the start.
    points = np.arange(0, 20e-6, 1e-9)
    dvalid = step_wave(points, 0.2e-6) - step_wave(points, 0.4e-6) + step_wave(points, 15e-6)
    table = {"time": points, "v(pd)": step_wave(points, 2e-6, rising=False), "v(dvalid)": dvalid}
    assert measure.wakeup(table) == pytest.approx(13.0, abs=0.01)


def test_wakeup_without_dvalid_fails():
    points = np.arange(0, 20e-6, 1e-9)
    table = {"time": points, "v(pd)": step_wave(points, 1e-6, rising=False), "v(dvalid)": np.zeros_like(points)}
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.wakeup(table)


# TABLES

def test_table_round_trip(tmp_path):
    table = conversion_table()
    write_table(tmp_path / "conversion.dat", table)
    result = measure.figures("conversion", tmp_path)
    assert result["err_pct"] < 0.5


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.figures("conversion", tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "not a number"),
    ("short_row.dat", "fields where the header has"),
    ("missing_column.dat", "no column"),
    ("empty.dat", "empty table"),
    ("time_backwards.dat", "time does not increase"),
])
def test_garbled_tables_fail(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.load(CASES / case, measure.COLUMNS["wakeup"])


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert measure.main(["wakeup", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err
