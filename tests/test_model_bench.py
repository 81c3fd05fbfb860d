import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_bench"
SCRIPT = ROOT / "scripts" / "model_bench.py"


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# LOOP FIGURES

def test_first_order_loop(tmp_path):
    # T = 1000 / (1 + j f / 10 kHz) crosses 0 dB near 10 MHz with 90 degrees of margin
    frequency = np.logspace(1, 9, 161)
    loop = 1000 / (1 + 1j * frequency / 1e4)
    path = write_table(tmp_path / "loop.dat", ["frequency", "adb", "tdb", "tph"],
                       [frequency, np.full_like(frequency, 80.0), 20 * np.log10(np.abs(loop)),
                        np.degrees(np.angle(loop))])
    gain, crossing, margin = model_bench.loop_figures(path)
    assert gain == pytest.approx(80.0)
    assert crossing == pytest.approx(1e4 * math.sqrt(1000 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("case, message", [
    ("short_row.dat", "short row"),
    ("nan.dat", "not finite"),
    ("no_crossing.dat", "never falls through 0 dB"),
    ("absent.dat", "no such file"),
])
def test_bad_loop_table(case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.loop_figures(CASES / case)


def test_settling_error():
    assert model_bench.settling_error(1e7, 100e-9) == pytest.approx(math.exp(-2 * math.pi))


# NOISE

def test_white_noise_per_sample(tmp_path):
    # A flat 10 nV/rtHz at the gates and at the summing node: the band counts OSR times, the rest once
    frequency = np.logspace(1, 9, 161)
    density = np.full_like(frequency, 1e-8)
    path = write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                       [frequency, density, density])
    variance, band, wide = model_bench.noise_per_sample(path)
    band_hz = model_bench.BAND_HZ
    assert band == pytest.approx(1e-16 * (band_hz - 10), rel=0.01)
    assert wide == pytest.approx(1e-16 * (1e9 - band_hz), rel=0.01)
    assert variance == pytest.approx(model_run.OSR * band + wide)


def test_twice_the_noise_power(tmp_path):
    frequency = np.logspace(1, 9, 161)
    density = 1e-8 * np.sqrt(1 + 1e3 / frequency)
    single = write_table(tmp_path / "single.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                         [frequency, density, density])
    double = write_table(tmp_path / "double.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                         [frequency, math.sqrt(2) * density, math.sqrt(2) * density])
    assert model_bench.noise_per_sample(double)[0] == pytest.approx(2 * model_bench.noise_per_sample(single)[0])


def test_noise_that_is_not_positive(tmp_path):
    frequency = np.logspace(1, 9, 161)
    density = np.full_like(frequency, 1e-8)
    density[40] = 0.0
    path = write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                       [frequency, density, density])
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.noise_per_sample(path)


# CAPACITORS

def test_capacitors_of_the_first_definition():
    instances = model_bench.capacitor_instances(CASES / "cells.spice")
    int1 = [one for one in instances if one[0] == "int1"]
    assert len(int1) == 13
    assert ("int1", "c1tp", "botp", "10u", "10u") in int1
    assert not any(w == "20u" for _, _, _, w, _ in instances)
    assert sum(one[0] == "int2" for one in instances) == 6


def test_capacitor_without_size():
    with pytest.raises(model_bench.BenchError, match="without w and l"):
        model_bench.capacitor_instances(CASES / "no_size.spice")


def test_spice_numbers():
    assert model_bench.spice_number("11.5u") == pytest.approx(11.5e-6)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("11.5 um")


# PARAMETER FILE

def test_parameter_file_reads_back(tmp_path):
    parameters = {"ota1_gain_db": 78.6, "ota2_gain_db": 79.5, "int1_gain": 0.9995, "int2_gain": 0.9994,
                  "slew1": -7e-4, "comp_offset": -5.7e-5, "c1": 1.0e-12, "temp_k": 300.15, "ota1_noise": 1.07e-4,
                  "seed": 1}
    path = tmp_path / "model.params"
    model_bench.write_parameters(path, parameters)
    assert "estimate from .noise" in next(line for line in path.read_text().splitlines()
                                          if line.startswith("ota1_noise"))
    assert model_run.read_parameters(path) == pytest.approx(parameters)


# ENVIRONMENT

def test_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert "sndr_db" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "cells.spice does not exist" in result.stderr


def test_garbled_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(header), SIGNOFF_TEMP="27 C", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP is not a number" in result.stderr
