import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
from test_measure import CASES, PERIOD, write_table  # noqa: E402

VDDA = 3.3
UNIT = 0.2e-12
SENSE = 0.1e-12
STEP = 0.2e-9
START = 1e-6


# SYNTHETIC RUN

def phases(time):
    """P1 in the first half of each clock, P2 in the second, 3 ns apart, delayed copies 1.5 ns later."""
    offset = np.mod(time - START, PERIOD)

    def level(rise, fall):
        up = np.clip((offset - rise) / STEP, 0, 1)
        down = np.clip((offset - fall) / STEP, 0, 1)
        return VDDA * (up - down)

    half = PERIOD / 2
    return {
        "v(p1)": level(1e-9, half + 1e-9),
        "v(p1d)": level(2.5e-9, half + 2.5e-9),
        "v(p2)": level(half + 4e-9, PERIOD - 2e-9),
        "v(p2d)": level(half + 5.5e-9, PERIOD - 0.5e-9),
    }


def p2_rise(clock):
    return START + clock * PERIOD + PERIOD / 2 + 4e-9


def p1_rise(clock):
    return START + clock * PERIOD + 1e-9


def bump(time, start, length, height):
    return height * ((time > start) & (time < start + length))


def step_table(swap=False):
    """Known excursions: peaks of 10, 50, 40 and 30 mV, a 20 mV kick after P2D, 15 mV in P1."""
    time = np.arange(0, START + 3550e-9, 0.05e-9)
    vgp = np.full_like(time, 0.6)
    vgn = np.full_like(time, 0.6)

    # phase 2 peaks, before P2D starts to rise, so each also kicks the common mode by half
    for clock in (3, 5, 6, 7, 8):
        vgp += bump(time, p2_rise(clock) + 0.2e-9, 0.6e-9, 10e-3)
    vgp += bump(time, p2_rise(10) + 0.2e-9, 0.6e-9, 50e-3)
    vgn -= bump(time, p2_rise(13) + 0.2e-9, 0.6e-9, 40e-3)
    vgn -= bump(time, p2_rise(15) + 0.2e-9, 0.6e-9, 30e-3)

    # common mode after P2D
    for node in (vgp, vgn):
        node += bump(time, p2_rise(4) + 6e-9, 5e-9, 20e-3)

    # phase 1: 15 mV on VGP, and 2 mV differential held across the P1 fall of clock 7
    vgp += bump(time, p1_rise(6) + 10e-9, 3e-9, 15e-3)
    vgp += bump(time, p1_rise(7) + 5e-9, PERIOD - 10e-9, 2e-3)

    # C3 top plates: the charge moves by 10 % of C1 x 0.6 V in clock 3 and 20 % of C1 x 0.9 V in clock 10
    c3tn = np.full_like(time, 1.5)
    c3tn += 0.1 * (time > p2_rise(3) + 20e-9)
    c3tn += 0.3 * (time > p2_rise(10) + 20e-9)

    srcp = np.full_like(time, 0.9)
    inp = srcp + 100e-6 + bump(time, p1_rise(8) + 80e-9, 20e-9, 200e-6)
    table = {"time": time, **phases(time)}
    table.update({
        "v(vgp)": vgn if swap else vgp,
        "v(vgn)": vgp if swap else vgn,
        "v(outp)": np.full_like(time, 1.5),
        "v(outn)": np.full_like(time, 1.5),
        "v(cms)": np.full_like(time, 0.9),
        "v(inp)": inp,
        "v(inn)": np.full_like(time, 0.3),
        "v(srcp)": srcp,
        "v(srcn)": np.full_like(time, 0.3),
        "v(xdut.c3tp)": np.full_like(time, 1.5),
        "v(xdut.c3tn)": c3tn,
        "v(xdut.botp)": np.full_like(time, 0.6),
        "v(xdut.botn)": np.full_like(time, 0.6),
        "i(vib1)": np.full_like(time, -10e-6),
        "v(vcmi)": np.full_like(time, 0.6),
        "v(vcmo)": 1.5 + 5e-3 * np.clip((time - START - 3 * PERIOD) / (3490e-9 - 3 * PERIOD), 0, 1),
        "v(vdda)": np.full_like(time, VDDA),
    })
    return table


# FIGURES

def test_known_peaks():
    result = measure.vg_step(step_table(), UNIT, SENSE, START)
    assert result["peak_nom_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["peak_w1_mv"] == pytest.approx(50.0, abs=0.1)
    assert result["peak_6db_mv"] == pytest.approx(30.0, abs=0.1)
    assert result["peak_mv"] == pytest.approx(50.0, abs=0.1)


def test_known_kicks():
    result = measure.vg_step(step_table(), UNIT, SENSE, START)
    assert result["cm_kick_p2_mv"] == pytest.approx(25.0, abs=0.1)
    assert result["cm_kick_p2d_mv"] == pytest.approx(20.0, abs=0.1)


def test_known_charge():
    result = measure.vg_step(step_table(), UNIT, SENSE, START)
    assert result["charge_pct"] == pytest.approx(10.0, rel=1e-3)
    assert result["charge_6db_pct"] == pytest.approx(20.0, rel=1e-3)


def test_charge_scales_with_the_unit():
    # The same plate voltages on twice the capacitance are twice the charge, but so is C1 x Vin.
    result = measure.vg_step(step_table(), 2 * UNIT, SENSE, START)
    assert result["charge_pct"] == pytest.approx(10.0, rel=1e-3)


def test_known_phase1_figures():
    result = measure.vg_step(step_table(), UNIT, SENSE, START)
    assert result["phi1_peak_mv"] == pytest.approx(15.0, abs=0.1)
    assert result["out1_err_mv"] == pytest.approx(2.0 * (1 + 0.5e-12 / (40 * UNIT)), rel=1e-3)
    assert result["inp_err_uv"] == pytest.approx(300.0, abs=1)


def test_known_bias():
    result = measure.vg_step(step_table(), UNIT, SENSE, START)
    assert result["ib1_ua"] == pytest.approx(10.0)
    assert result["vcmi_v"] == pytest.approx(0.6)
    assert result["vcmo_drift_mv"] == pytest.approx(5.0, abs=0.01)


def test_supply_ramp_gives_the_same_figures():
    # The deck takes no operating point, so VDDA starts at zero and reaches its level before START.
    # The phases rest 1 mV above ground, as a driver in a run does, so no level is read at zero.
    steady_table = step_table()
    for line in ("v(p1)", "v(p1d)", "v(p2)", "v(p2d)"):
        steady_table[line] = steady_table[line] + 1e-3
    table = dict(steady_table)
    table["v(vdda)"] = VDDA * np.clip(table["time"] / (0.5 * START), 0, 1)
    ramped = measure.vg_step(table, UNIT, SENSE, START)
    steady = measure.vg_step(steady_table, UNIT, SENSE, START)
    for name, value in steady.items():
        assert ramped[name] == pytest.approx(value, rel=1e-9), name


def test_sides_swapped_give_the_same_figures():
    # VGN carries the larger peaks here, and VGP the smaller, so the worst is taken over both sides.
    straight = measure.vg_step(step_table(), UNIT, SENSE, START)
    swapped = measure.vg_step(step_table(swap=True), UNIT, SENSE, START)
    for name in ("peak_mv", "peak_w1_mv", "peak_6db_mv", "cm_kick_p2_mv", "phi1_peak_mv", "out1_err_mv"):
        assert swapped[name] == pytest.approx(straight[name], rel=1e-6)


def test_worst_window_in_either_order():
    # 50 mV at clock 10 ahead of 40 mV at clock 13, then the 50 mV peak moved behind it to clock 16.
    table = step_table()
    first = measure.vg_step(table, UNIT, SENSE, START)["peak_w1_mv"]
    assert first == pytest.approx(50.0, abs=0.1)
    time = table["time"]
    table["v(vgp)"] = table["v(vgp)"] - bump(time, p2_rise(10) + 0.2e-9, 0.6e-9, 50e-3) \
        + bump(time, p2_rise(16) + 0.2e-9, 0.6e-9, 50e-3)
    assert measure.vg_step(table, UNIT, SENSE, START)["peak_w1_mv"] == pytest.approx(first, rel=1e-6)
    table["v(vgp)"] = table["v(vgp)"] - bump(time, p2_rise(16) + 0.2e-9, 0.6e-9, 50e-3)
    assert measure.vg_step(table, UNIT, SENSE, START)["peak_w1_mv"] == pytest.approx(40.0, abs=0.1)


# BAD INPUT

def test_missing_p2d_edge_fails():
    table = step_table()
    table["v(p2d)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="no P2D rise"):
        measure.vg_step(table, UNIT, SENSE, START)


def test_overlapping_phases_fail():
    table = step_table()
    table["v(p1d)"] = np.full_like(table["time"], VDDA)
    with pytest.raises(measure.MeasureError, match="no P1D fall"):
        measure.vg_step(table, UNIT, SENSE, START)


def test_unit_capacitor_out_of_range_fails():
    with pytest.raises(measure.MeasureError, match="not a cap_cmim unit"):
        measure.vg_step(step_table(), 2e-15, SENSE, START)


def test_unmeasured_class_fails():
    table = step_table()
    table["v(xdut.c3tn)"] = np.full_like(table["time"], 1.5)
    with pytest.raises(measure.MeasureError, match="has no figure"):
        measure.vg_step(table, UNIT, SENSE, START)


def test_dead_bias_fails():
    table = step_table()
    table["i(vib1)"] = np.full_like(table["time"], -1e-9)
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.vg_step(table, UNIT, SENSE, START)


def write_run(folder, table, values=f"cunit = 2.0e-13\ncsense = 1.0e-13\nstart = {START:.6e}\n"):
    write_table(folder / "vg_step.dat", table)
    (folder / "vg_step.stop").write_text(f"tstop = {table['time'][-1]:.12e}\n")
    if values is not None:
        (folder / "vg_step.values").write_text(values)


def test_round_trip(tmp_path):
    write_run(tmp_path, step_table())
    assert measure.figures("vg_step", tmp_path)["peak_mv"] == pytest.approx(50.0, abs=0.1)


def test_missing_column_fails(tmp_path):
    table = step_table()
    del table["v(p2d)"]
    write_run(tmp_path, table)
    with pytest.raises(measure.MeasureError, match="no column v\\(p2d\\)"):
        measure.figures("vg_step", tmp_path)


def test_missing_values_file_fails(tmp_path):
    write_run(tmp_path, step_table(), values=None)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.figures("vg_step", tmp_path)


def test_start_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.vg_step(step_table(), UNIT, SENSE, 10e-6)


def test_sequence_read_a_clock_early_fails():
    # Read one clock early, the charge step of clock 10 lands in clock 11, which is no window.
    with pytest.raises(measure.MeasureError, match="has no figure"):
        measure.vg_step(step_table(), UNIT, SENSE, START - PERIOD)


@pytest.mark.parametrize("case, message", [
    ("values_missing.values", "no value for start"),
    ("values_garbled.values", "not a number"),
    ("values_twice.values", "given twice"),
])
def test_bad_values_files_fail(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_values(CASES / case, ["cunit", "csense", "start"])
