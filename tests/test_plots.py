import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_plots  # noqa: E402
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_plots"


def write_loop(path, frequency, gain_db, phase_deg):
    lines = [f" {f:.10e} {g:.10e} {f:.10e} {p:.10e}" for f, g, p in zip(frequency, gain_db, phase_deg)]
    path.write_text("\n".join(lines) + "\n")


# OTA1 LOOP TABLE

def test_two_pole_loop_crossing(tmp_path):
    # 80 dB, poles at 1 kHz and 100 MHz: unity near 10 MHz with 84.3 degrees of margin
    frequency = np.logspace(1, 9, 161)
    loop = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e8))
    write_loop(tmp_path / "loop.dat", frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop))))
    crossing, margin = plots.unity_crossing(*plots.read_loop(tmp_path / "loop.dat"))
    assert crossing == pytest.approx(9.95e6, rel=0.02)
    assert margin == pytest.approx(84.3, abs=0.3)


def test_loop_without_crossing_fails(tmp_path):
    frequency = np.logspace(1, 3, 20)
    write_loop(tmp_path / "loop.dat", frequency, np.full(20, 40.0), np.full(20, -90.0))
    with pytest.raises(plots.PlotError, match="never falls through 0 dB"):
        plots.unity_crossing(*plots.read_loop(tmp_path / "loop.dat"))


def test_garbled_loop_table_fails(tmp_path):
    (tmp_path / "loop.dat").write_text(" 1.0e1 7.7e1 1.0e1\n")
    with pytest.raises(plots.PlotError, match="4 columns expected"):
        plots.read_loop(tmp_path / "loop.dat")


# MODEL PLOTS

def test_model_plots_from_parameter_files(tmp_path, capsys):
    code = model_plots.main([str(CASES / "good"), "--run", "case", "--out-dir", str(tmp_path),
                             "--clocks", "16384", "--bin", "11", "--lowest", "-20", "--step", "10"])
    assert code == 0
    printed = capsys.readouterr().out
    assert "ss_cold: sndr_6db" in printed and "tt: sndr_6db" in printed
    for name in ("model_spectrum.png", "model_sndr_level.png"):
        assert 0 < (tmp_path / name).stat().st_size < 60000


def test_garbled_parameter_file_fails(tmp_path, capsys):
    code = model_plots.main([str(CASES / "garbled"), "--run", "case", "--out-dir", str(tmp_path)])
    assert code == 1
    assert "ota2_gain_db is not a number" in capsys.readouterr().err


def test_folder_without_parameter_files_fails(tmp_path):
    with pytest.raises(model_plots.PlotError, match="no subfolder holds a model.params"):
        model_plots.corner_files(tmp_path)
