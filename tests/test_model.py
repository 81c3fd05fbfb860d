import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402
import sndr  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
CLOCKS = 2 ** 16
TONE_BIN = 37
DBFS = -6.0


@pytest.fixture(scope="module")
def binary():
    return model_run.build()


@pytest.fixture(scope="module")
def ideal():
    return model_run.read_parameters(CASES / "ideal.params")


def model_sndr(parameters, tmp_path, clocks=CLOCKS, tone_bin=TONE_BIN, **changes):
    parameters = dict(parameters, **changes)
    out = tmp_path / "bits.txt"
    model_run.run(parameters, DBFS, tone_bin, clocks, out)
    return sndr.sndr(sndr.read_samples(out))[0]


# IDEAL LOOP

def linear_peak_sqnr(order, bits, osr):
    """Peak SQNR of the linear model, for a full-scale sine and error power delta^2/12."""
    return (6.02 * bits + 1.76 - 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1))
            + (2 * order + 1) * 10 * math.log10(osr))


def test_ideal_loop_sqnr(binary, ideal, tmp_path):
    # The linear model gives 115.3 dB at 0 dBFS, so 109.3 dB at -6 dBFS. The one-bit quantizer's
    # error is about 0.55 rather than 1/3 of its step squared, and its gain is not one, so the loop
    # sits 6 to 12 dB below that (97.9 to 102.7 dB over the odd bins 5 to 125 at 2^16 clocks). The
    # window is set from that spread and not from the formula alone.
    expected = linear_peak_sqnr(2, 1, model_run.OSR) + DBFS
    figure = model_sndr(ideal, tmp_path)
    assert expected - 13.0 <= figure <= expected - 3.0, f"{figure:.2f} dB against {expected:.2f} dB"


def test_ideal_loop_matches_equations(binary, ideal, tmp_path):
    clocks = 2 ** 14
    out = tmp_path / "bits.txt"
    model_run.run(ideal, DBFS, 9, clocks, out, states=True)
    table = np.loadtxt(out)

    u = 10 ** (DBFS / 20) * np.sin(2 * np.pi * 9 * np.arange(clocks) / clocks)
    w1 = w2 = 0.0
    bits = np.empty(clocks)
    for n in range(clocks):
        v = 1.0 if u[n] + 16 * w1 + 16 * w2 >= 0 else -1.0
        bits[n] = v
        w1, w2 = w1 + (u[n] - v) / 8, w2 + w1 / 2
    assert np.array_equal(2 * table[:, 0] - 1, bits)
    assert np.max(np.abs(table[:, 1])) < 0.3


# NON-IDEAL LOOP

def test_lower_ota_gain_lowers_sndr(binary, ideal, tmp_path):
    # Halving the gain from 20 dB nearly doubles both leaks (0.011 to 0.020 and 0.043 to 0.077)
    high = model_sndr(ideal, tmp_path, ota1_gain_db=20.0, ota2_gain_db=20.0)
    low = model_sndr(ideal, tmp_path, ota1_gain_db=20.0 - 20 * math.log10(2), ota2_gain_db=20.0 - 20 * math.log10(2))
    assert low < high - 3.0, f"{high:.2f} dB then {low:.2f} dB"


def test_more_ota_noise_lowers_sndr(binary, ideal, tmp_path):
    single = model_sndr(ideal, tmp_path, ota1_noise=2e-4)
    double = model_sndr(ideal, tmp_path, ota1_noise=4e-4)
    assert double < single - 3.0, f"{single:.2f} dB then {double:.2f} dB"


def test_more_ktc_noise_lowers_sndr(binary, ideal, tmp_path):
    # A small C1 makes kT/C dominate, and twice the temperature doubles its power
    single = model_sndr(ideal, tmp_path, c1=1e-14, temp_k=300.0)
    double = model_sndr(ideal, tmp_path, c1=1e-14, temp_k=600.0)
    assert double < single - 1.5, f"{single:.2f} dB then {double:.2f} dB"


def test_same_seed_same_bits(binary, ideal, tmp_path):
    noisy = dict(ideal, temp_k=300.0, ota1_noise=1e-4)
    model_run.run(noisy, DBFS, 5, 2 ** 12, tmp_path / "a.txt")
    model_run.run(noisy, DBFS, 5, 2 ** 12, tmp_path / "b.txt")
    model_run.run(dict(noisy, seed=2), DBFS, 5, 2 ** 12, tmp_path / "c.txt")
    assert (tmp_path / "a.txt").read_text() == (tmp_path / "b.txt").read_text()
    assert (tmp_path / "a.txt").read_text() != (tmp_path / "c.txt").read_text()


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("missing.params", "missing ota1_noise"),
    ("garbled.params", "not a number"),
    ("unknown.params", "unknown parameter"),
    ("twice.params", "given twice"),
    ("no_equals.params", "expected 'name = value'"),
    ("absent.params", "no such parameter file"),
])
def test_bad_parameter_file(case, message):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_run.py"), str(CASES / case),
                             "--dbfs", "-6", "--bin", "37", "--clocks", "65536", "--out", "/dev/null"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("tone_bin, clocks", [(36, 65536), (129, 65536), (37, 65535)])
def test_bad_stimulus(ideal, tone_bin, clocks, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(ideal, DBFS, tone_bin, clocks, tmp_path / "bits.txt")


@pytest.mark.parametrize("drop, garble", [("c1", None), (None, "c1")])
def test_model_refuses_bad_plusargs(binary, drop, garble, tmp_path):
    arguments = {"ota1_gain_db": "70", "ota2_gain_db": "70", "int1_gain": "1", "int2_gain": "1", "slew1": "0",
                 "comp_offset": "0", "c1": "1e-12", "temp_k": "300", "ota1_noise": "0", "amplitude": "0.5",
                 "frequency": "1000", "dc": "0", "fs": "5.12e6", "clocks": "64", "seed": "1", "out": str(tmp_path / "b.txt")}
    if drop:
        del arguments[drop]
    if garble:
        arguments[garble] = "1e-12pF"
    result = subprocess.run([str(binary)] + [f"+{name}={value}" for name, value in arguments.items()],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "+c1" in result.stdout + result.stderr
    assert not (tmp_path / "b.txt").exists()


# SIMULATORS

def test_icarus_gives_the_same_bits(binary, ideal, tmp_path):
    noisy = dict(ideal, ota1_gain_db=70.0, temp_k=398.15, ota1_noise=2e-5, comp_offset=5e-3, slew1=1e-3)
    model_run.run(noisy, DBFS, 5, 2 ** 12, tmp_path / "verilator.txt", states=True)
    model_run.run(noisy, DBFS, 5, 2 ** 12, tmp_path / "icarus.txt", states=True, simulator="icarus")
    verilator = np.loadtxt(tmp_path / "verilator.txt")
    icarus = np.loadtxt(tmp_path / "icarus.txt")
    assert np.array_equal(verilator[:, 0], icarus[:, 0])
    # The two print the last of seven digits differently now and then
    assert np.allclose(verilator[:, 1:], icarus[:, 1:], rtol=1e-6, atol=1e-12)
