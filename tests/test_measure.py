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

def powerdown_table(periods=24, idda=-0.5e-6, iddl=-0.1e-6, idrv=-0.05e-6):
    points = np.arange(0, periods * PERIOD, 0.1e-9)
    return {"time": points, "v(clkin)": clock_wave(points), "i(vdda)": np.full_like(points, idda),
            "i(vddl)": np.full_like(points, iddl), "i(vdrv)": np.full_like(points, idrv)}


def test_powerdown_averages_whole_periods():
    table = powerdown_table(periods=20)
    # A spike on each rising edge: only whole periods give its true mean.
    table["i(vdda)"] = table["i(vdda)"] - 1e-3 * (np.mod(table["time"], PERIOD) < 1e-9)
    expected = 1e-3 * 1e-9 / PERIOD * 1e6 + 0.5
    result = measure.powerdown(table)
    assert result["vdda"] == pytest.approx(expected, rel=0.02)
    assert result["vddl"] == pytest.approx(0.1)
    assert result["driver"] == pytest.approx(0.05)


def test_powerdown_needs_ten_periods():
    with pytest.raises(measure.MeasureError, match="whole clock periods"):
        measure.powerdown(powerdown_table(periods=5))


def write_powerdown(folder, tstop=24 * PERIOD - 0.1e-9, undriven=None, driven=None):
    write_table(folder / "powerdown.dat", powerdown_table())
    write_table(folder / "powerdown_novddl.dat", undriven or powerdown_table(idda=-0.3e-6, iddl=0.0, idrv=0.0))
    write_table(folder / "powerdown_novddl_driven.dat", driven or powerdown_table(idda=-0.4e-6, iddl=-0.2e-6))
    (folder / "powerdown.stop").write_text(f"tstop = {tstop:.12e}\n")


def test_powerdown_figures(tmp_path):
    write_powerdown(tmp_path)
    result = measure.figures("powerdown", tmp_path)
    assert result["idd_vdda_ua"] == pytest.approx(0.5)
    assert result["idd_vddl_ua"] == pytest.approx(0.15)
    assert result["idd_ua"] == pytest.approx(0.65)
    assert result["idd_novddl_undriven_ua"] == pytest.approx(0.3)
    # The supply that stays up for the drivers is not the macro's, so it is left out.
    assert result["idd_novddl_driven_ua"] == pytest.approx(0.6)
    assert result["idd_novddl_ua"] == pytest.approx(0.6)


def test_powerdown_worse_case_is_held(tmp_path):
    write_powerdown(tmp_path, undriven=powerdown_table(idda=-1.5e-6, iddl=0.0, idrv=0.0))
    result = measure.figures("powerdown", tmp_path)
    assert result["idd_novddl_undriven_ua"] == pytest.approx(1.5)
    assert result["idd_novddl_ua"] == pytest.approx(1.5)


def test_truncated_second_run_fails(tmp_path):
    # An aborted run still writes its table: 12 periods of a run that asked for 24.
    write_powerdown(tmp_path, driven=powerdown_table(periods=12))
    with pytest.raises(measure.MeasureError, match="powerdown_novddl_driven.dat: table ends at"):
        measure.figures("powerdown", tmp_path)


# WAKE-UP

VCMI, VCMO, VCMC = measure.REFERENCES.values()


def edge_after(time_at, clocks, delay=1e-9):
    """The time of DVALID clocks CLK rising edges after time_at (CLK of clock_wave rises at whole periods)."""
    return (np.floor(time_at / PERIOD) + clocks) * PERIOD + delay


def wakeup_table(first=67, second=67, release=2e-6, assert_at=18e-6, again=19e-6, fall_delay=5e-9, stop=35e-6):
    points = np.arange(0, stop, 1e-9)
    # PD comes up with VDDL at 0.5 us, as the pin does in the deck.
    pd = (step_wave(points, 0.5e-6) - step_wave(points, release) + step_wave(points, assert_at)
          - step_wave(points, again))
    dvalid = (step_wave(points, edge_after(release, first)) - step_wave(points, assert_at + fall_delay)
              + step_wave(points, edge_after(again, second)))
    return {"time": points, "v(clk)": clock_wave(points), "v(pd)": pd, "v(dvalid)": dvalid,
            VCMI: np.full_like(points, 0.6), VCMO: np.full_like(points, 1.5), VCMC: np.full_like(points, 0.3)}


def test_wakeup_designed_count_gives_its_time():
    # CLK rises 0.76 and 0.72 periods after the releases, then 66 more periods to DVALID.
    result = measure.wakeup(wakeup_table())
    assert result["time_first_us"] == pytest.approx((66.76 * PERIOD + 1e-9) * 1e6, abs=1e-3)
    assert result["time_second_us"] == pytest.approx((66.72 * PERIOD + 1e-9) * 1e6, abs=1e-3)
    assert result["time_us"] == pytest.approx(result["time_first_us"])
    assert result["dvalid_fall_ns"] == pytest.approx(5.25, abs=0.3)
    assert result["converted_clocks"] >= 10


@pytest.mark.parametrize("first, second, which, edges", [
    (68, 67, "first", 68),
    (66, 67, "first", 66),
    (67, 68, "second", 68),
    (67, 66, "second", 66),
])
def test_wakeup_off_by_a_period_fails(first, second, which, edges):
    with pytest.raises(measure.MeasureError, match=f"{which} wake-up: DVALID rises after {edges} CLK edges, 67"):
        measure.wakeup(wakeup_table(first=first, second=second))


def test_wakeup_dvalid_off_the_clock_edge_fails():
    table = wakeup_table()
    table["v(dvalid)"] = table["v(dvalid)"] - step_wave(table["time"], 2e-6) + step_wave(
        table["time"], edge_after(2e-6, 67, delay=120e-9))
    table["v(dvalid)"] = np.clip(table["v(dvalid)"], 0, VDDL)
    with pytest.raises(measure.MeasureError, match="more than half a period"):
        measure.wakeup(table)


def test_wakeup_dvalid_must_fall_within_a_period():
    with pytest.raises(measure.MeasureError, match="more than one clock period"):
        measure.wakeup(wakeup_table(fall_delay=300e-9))


def test_wakeup_dvalid_must_fall():
    table = wakeup_table()
    table["v(dvalid)"] = step_wave(table["time"], edge_after(2e-6, 67))
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.wakeup(table)


def test_wakeup_needs_converted_clocks():
    # PD asserted 1 us after DVALID is only 5 clocks of conversion.
    with pytest.raises(measure.MeasureError, match="clocks after DVALID"):
        measure.wakeup(wakeup_table(assert_at=16.1e-6, again=17e-6))


def test_wakeup_needs_both_releases():
    table = wakeup_table()
    table["v(pd)"] = step_wave(table["time"], 0.5e-6) - step_wave(table["time"], 2e-6)
    with pytest.raises(measure.MeasureError, match="PD falls 1 times"):
        measure.wakeup(table)


def test_wakeup_pd_asserted_twice_fails():
    table = wakeup_table()
    table["v(pd)"] = table["v(pd)"] + step_wave(table["time"], 33e-6) - step_wave(table["time"], 33.1e-6)
    with pytest.raises(measure.MeasureError, match="PD falls 3 times"):
        measure.wakeup(table)


def test_wakeup_without_second_dvalid_fails():
    table = wakeup_table(stop=31e-6)
    with pytest.raises(measure.MeasureError, match="second PD release"):
        measure.wakeup(table)


def test_wakeup_ignores_dvalid_before_release():
    # A DVALID pulse ahead of PD release must not count, and the falling PD edge is the start.
    table = wakeup_table()
    table["v(dvalid)"] = table["v(dvalid)"] + step_wave(table["time"], 0.2e-6) - step_wave(table["time"], 0.4e-6)
    assert measure.wakeup(table)["time_first_us"] == pytest.approx((66.76 * PERIOD + 1e-9) * 1e6, abs=1e-3)


# REFERENCES AT DVALID

def test_references_known_error():
    # VCMO sits 4 mV low for the period after the first DVALID and settles before the second.
    table = wakeup_table()
    first = edge_after(2e-6, 67)
    window = (table["time"] >= first) & (table["time"] < first + PERIOD)
    table[VCMO] = np.where(window, 1.496, 1.5)
    result = measure.wakeup(table)
    assert result["ref_err_mv"] == pytest.approx(4.0, rel=0.01)
    assert result["vcmo_err_mv"] == pytest.approx(4.0, rel=0.01)
    assert result["vcmi_err_mv"] == pytest.approx(0.0, abs=1e-9)


def test_references_factor_of_two_is_caught():
    # Half the window at 8 mV is a 4 mV average, not 8 mV and not 2 mV.
    table = wakeup_table()
    first = edge_after(2e-6, 67)
    window = (table["time"] >= first) & (table["time"] < first + PERIOD / 2)
    table[VCMI] = np.where(window, 0.608, 0.6)
    assert measure.wakeup(table)["ref_err_mv"] == pytest.approx(4.0, rel=0.02)


@pytest.mark.parametrize("vcmi_mv, vcmc_mv", [(3.0, -7.0), (-7.0, 3.0)])
def test_references_worst_is_picked(vcmi_mv, vcmc_mv):
    table = wakeup_table()
    second = edge_after(19e-6, 67)
    window = (table["time"] >= second) & (table["time"] < second + PERIOD)
    table[VCMI] = np.where(window, 0.6 + vcmi_mv * 1e-3, 0.6)
    table[VCMC] = np.where(window, 0.3 + vcmc_mv * 1e-3, 0.3)
    result = measure.wakeup(table)
    assert result["ref_err_mv"] == pytest.approx(7.0, rel=0.01)
    assert result["vcmi_err_mv"] == pytest.approx(abs(vcmi_mv), rel=0.01)
    assert result["vcmc_err_mv"] == pytest.approx(abs(vcmc_mv), rel=0.01)


def test_references_against_the_last_periods():
    # A level still drifting at the end of the run is judged against where it ends.
    table = wakeup_table()
    table[VCMC] = np.where(table["time"] > 32.5e-6, 0.305, 0.3)
    assert measure.wakeup(table)["vcmc_err_mv"] == pytest.approx(5.0, rel=0.01)


def test_references_settled_window_after_dvalid():
    # Ending 10 periods after the second DVALID would average the judged period into its own reference.
    with pytest.raises(measure.MeasureError, match="inside the period that is judged"):
        measure.wakeup(wakeup_table(stop=34e-6))


def test_references_missing_column_fails():
    table = wakeup_table()
    del table[VCMO]
    with pytest.raises(measure.MeasureError, match="no column v\\(xfix.xdut.xana.vcmo\\)"):
        measure.wakeup(table)


# SEQUENCER COUNT AT TRANSISTOR LEVEL

def count_table(clocks=67, release=2e-6, stop=16.2e-6, counting=-3e-6, idle=-0.5e-6):
    points = np.arange(0, stop, 1e-9)
    valid = edge_after(release, clocks)
    first_gated = edge_after(release, 3, delay=0)
    iseq = np.where((points > first_gated) & (points < valid - 1e-9), counting, idle)
    return {"time": points, "v(clk)": clock_wave(points),
            "v(pd)": step_wave(points, 0.5e-6) - step_wave(points, release),
            "v(dvalid)": step_wave(points, valid), "i(vseq)": iseq}


def test_count_current_over_the_gated_clocks():
    result = measure.seq_count(count_table())
    assert result["idd_logic_ua"] == pytest.approx(3.0, rel=0.01)
    assert result["time_us"] == pytest.approx((66.76 * PERIOD + 1e-9) * 1e6, abs=1e-3)


@pytest.mark.parametrize("clocks", [66, 68])
def test_count_off_by_a_period_fails(clocks):
    with pytest.raises(measure.MeasureError, match=f"DVALID rises after {clocks} CLK edges"):
        measure.seq_count(count_table(clocks=clocks))


# COMPARATOR TO DAC

def pulses(points, rises, falls, ramp):
    """High from each rise to the matching fall, with linear edges whose midpoints are ramp/2 later."""
    wave = np.zeros_like(points)
    for rise, fall in zip(rises, falls):
        wave += np.clip((points - rise) / ramp, 0, 1) - np.clip((points - fall) / ramp, 0, 1)
    return wave


def phase_lines(points, falls, vdda, p2d_start, skew=None, missing=None):
    """The eight phase lines, each complement late by skew[phase] = (after the rise, after the fall).

    missing names a phase whose complement skips its edges in the middle decision.
    """
    skew = skew or {}
    edges = {  # rise and fall after each ACLK fall, and the edge time
        "p1": (PERIOD / 2 + 3e-9, PERIOD + 1e-9, 0.5e-9),
        "p1d": (PERIOD / 2 + 4.5e-9, PERIOD + 2.5e-9, 0.5e-9),
        "p2": (4e-9, PERIOD / 2 - 6e-9, 0.5e-9),
        "p2d": (p2d_start, PERIOD / 2 - 5e-9, 1e-9),
    }
    lines = {}
    for phase, (rise, fall, ramp) in edges.items():
        late_rise, late_fall = skew.get(phase, (0.0, 0.0))
        lines[f"v({phase})"] = vdda * pulses(points, falls + rise, falls + fall, ramp)
        kept = np.arange(len(falls)) != (len(falls) // 2 if phase == missing else -1)
        lines[f"v({phase}b)"] = vdda * (1 - pulses(points, (falls + rise + late_rise)[kept],
                                                   (falls + fall + late_fall)[kept], ramp))
    return lines


def dac_table(decisions=8, settle=4e-9, p2d_start=7e-9, input_v=0.85e-3, follow=True, skew=None, missing=None):
    """ACLK falls at (k + 1/2) periods; D toggles every decision and reaches the rail settle later."""
    vdda = 3.3
    points = np.arange(0, (decisions + 1) * PERIOD, 0.05e-9)
    aclk = clock_wave(points)
    falls = (np.arange(decisions) + 0.5) * PERIOD + EDGE / 2
    latch = np.zeros_like(points)
    d = np.full_like(points, vdda)
    sign = np.zeros_like(points)
    for index, fall in enumerate(falls):
        high = (index % 2 == 0) == follow
        latch += vdda * (np.clip((points - fall - 1e-9) / 0.2e-9, 0, 1) - np.clip((points - fall - PERIOD / 2) / 0.2e-9, 0, 1))
        level = vdda * np.clip((points - fall - settle + 0.5e-9) / 0.5e-9, 0, 1)
        window = (points >= fall - PERIOD / 4) & (points < fall + 3 * PERIOD / 4)
        d[points >= fall] = level[points >= fall] if high else vdda - level[points >= fall]
        sign[window] = 1.0 if index % 2 == 0 else -1.0
    return {
        "time": points, "v(aclkin)": np.roll(aclk, 3), "v(aclk)": aclk, "v(latch)": latch, "v(d)": d,
        "v(db)": vdda - d, "v(sp)": 1.5 + sign * input_v / 2, "v(sn)": 1.5 - sign * input_v / 2,
        "v(vdda)": np.full_like(points, vdda), "v(vddl)": np.full_like(points, VDDL),
        **phase_lines(points, falls, vdda, p2d_start, skew, missing),
    }


def test_dac_margin_from_settled_bit_to_p2d():
    # D reaches 90% 4 ns - 0.05 ns after ACLK, and P2D leaves 10% at 7.1 ns.
    result = measure.dac_timing(dac_table(settle=4e-9, p2d_start=7e-9))
    assert result["d_settle_ns"] == pytest.approx(3.95, abs=0.06)
    assert result["p2d_rise_ns"] == pytest.approx(7.1, abs=0.06)
    assert result["dac_margin_ns"] == pytest.approx(3.15, abs=0.1)
    assert result["input_max_mv"] == pytest.approx(0.85, abs=0.01)


def test_dac_late_bit_gives_negative_margin():
    result = measure.dac_timing(dac_table(settle=9e-9, p2d_start=7e-9))
    assert result["dac_margin_ns"] < -1.5


def test_dac_input_above_1_mv_fails():
    with pytest.raises(measure.MeasureError, match="comparator input up to"):
        measure.dac_timing(dac_table(input_v=1.5e-3))


def test_dac_stuck_bit_fails():
    table = dac_table()
    table["v(d)"] = np.full_like(table["time"], 3.3)
    with pytest.raises(measure.MeasureError, match="D does not change"):
        measure.dac_timing(table)


def test_phase_skew_known():
    result = measure.dac_timing(dac_table(skew={"p2": (30e-12, 30e-12)}))
    assert result["skew_ps"] == pytest.approx(30, abs=0.5)


def test_phase_skew_of_a_leading_complement():
    # P1B rises 40 ps ahead of P1's fall, and falls with P1's rise.
    result = measure.dac_timing(dac_table(skew={"p1": (0.0, -40e-12)}))
    assert result["skew_ps"] == pytest.approx(40, abs=0.5)


def test_phase_skew_aligned():
    assert measure.dac_timing(dac_table())["skew_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("skew", [
    {"p1": (20e-12, -10e-12), "p2d": (-5e-12, 45e-12)},
    {"p1": (45e-12, -10e-12), "p2d": (-5e-12, 20e-12)},
    {"p1d": (10e-12, -45e-12), "p2": (20e-12, 20e-12)},
    {"p1d": (10e-12, 20e-12), "p2": (20e-12, -45e-12)},
])
def test_phase_skew_takes_the_worst_edge(skew):
    assert measure.dac_timing(dac_table(skew=skew))["skew_ps"] == pytest.approx(45, abs=0.5)


def test_phase_skew_missing_complement_edge_fails():
    with pytest.raises(measure.MeasureError, match="no falling edge of v\\(p1db\\)"):
        measure.dac_timing(dac_table(missing="p1d"))


def test_phase_skew_from_table(tmp_path):
    table = dac_table(skew={"p2d": (25e-12, 0.0)})
    write_table(tmp_path / "dac_timing.dat", table)
    (tmp_path / "dac_timing.stop").write_text(f"tstop = {table['time'][-1]:.12e}\n")
    assert measure.figures("dac_timing", tmp_path)["skew_ps"] == pytest.approx(25, abs=0.5)

    del table["v(p1db)"]
    write_table(tmp_path / "dac_timing.dat", table)
    with pytest.raises(measure.MeasureError, match="no column v\\(p1db\\)"):
        measure.figures("dac_timing", tmp_path)


# TABLES AND STOP TIMES

def test_table_round_trip(tmp_path):
    table = conversion_table()
    write_table(tmp_path / "conversion.dat", table)
    (tmp_path / "conversion.stop").write_text(f"tstop = {table['time'][-1]:.12e}\n")
    result = measure.figures("conversion", tmp_path)
    assert result["err_pct"] < 0.5


def test_wakeup_round_trip(tmp_path):
    write_table(tmp_path / "wakeup.dat", wakeup_table(stop=35e-6))
    (tmp_path / "wakeup.stop").write_text("tstop = 3.499900000000e-05\n")
    assert measure.figures("wakeup", tmp_path)["time_us"] == pytest.approx(13.04, abs=0.01)


def test_wakeup_table_without_references_fails(tmp_path):
    table = wakeup_table(stop=35e-6)
    del table[VCMC]
    write_table(tmp_path / "wakeup.dat", table)
    (tmp_path / "wakeup.stop").write_text("tstop = 3.499900000000e-05\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(xfix.xdut.xana.vcmc\\)"):
        measure.figures("wakeup", tmp_path)


def test_missing_table_fails(tmp_path):
    (tmp_path / "conversion.stop").write_text("tstop = 1e-6\n")
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.figures("conversion", tmp_path)


def test_missing_stop_time_fails(tmp_path):
    write_table(tmp_path / "conversion.dat", conversion_table())
    with pytest.raises(measure.MeasureError, match="no stop time"):
        measure.figures("conversion", tmp_path)


def test_conversion_short_of_stop_fails(tmp_path):
    # 256 bits are there, but the run stopped before the end that the deck asked for.
    table = conversion_table()
    write_table(tmp_path / "conversion.dat", table)
    (tmp_path / "conversion.stop").write_text(f"tstop = {table['time'][-1] + 2e-9:.12e}\n")
    with pytest.raises(measure.MeasureError, match="before the stop time"):
        measure.figures("conversion", tmp_path)


def test_truncated_case_fails():
    table = measure.load(CASES / "truncated.dat", ["time", "v(pd)", "v(dvalid)"])
    stop = measure.stop_time(CASES / "truncated.stop")
    with pytest.raises(measure.MeasureError, match="table ends at 1.5e-05 s, before the stop time 2.15313e-05 s"):
        measure.require_end(table, stop, "truncated.dat")


def test_table_at_stop_passes():
    table = measure.load(CASES / "truncated.dat", ["time", "v(pd)", "v(dvalid)"])
    assert measure.require_end(table, 1.5e-5 + 1e-13, "truncated.dat") is table


@pytest.mark.parametrize("case, message", [
    ("stop_two_lines.stop", "one line"),
    ("stop_garbled.stop", "not a number"),
    ("stop_unnamed.stop", "one line"),
    ("stop_negative.stop", "not a positive time"),
])
def test_bad_stop_files_fail(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.stop_time(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("garbled.dat", "not a number"),
    ("short_row.dat", "fields where the header has"),
    ("missing_column.dat", "no column"),
    ("empty.dat", "empty table"),
    ("time_backwards.dat", "time does not increase"),
])
def test_garbled_tables_fail(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.load(CASES / case, ["time", "v(pd)", "v(dvalid)"])


def test_command_line_fails_on_missing_folder(tmp_path, capsys):
    assert measure.main(["wakeup", str(tmp_path)]) == 1
    assert "no stop time" in capsys.readouterr().err
