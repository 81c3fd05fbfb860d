import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_agreement  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_agreement"


# BIT MEANS

def test_equal_streams_agree():
    bits = np.array([1, 1, 0, 1] * 64)
    difference, mean, leading = model_agreement.agreement(bits, bits.copy())
    assert difference == 0
    assert mean == pytest.approx(0.5)
    assert leading == 256


@pytest.mark.parametrize("swap", [False, True])
def test_one_more_one_is_one_lsb_of_the_mean(swap):
    # A single flipped bit in 256 moves the +1/-1 mean by 2/256, so 0.78125 % of full scale
    transistor = np.array([1, 0] * 128)
    model = transistor.copy()
    model[11] = 1
    first, second = (model, transistor) if swap else (transistor, model)
    difference, _, leading = model_agreement.agreement(first, second)
    assert difference == pytest.approx(100 * 2 / 256)
    assert leading == 11


def test_unequal_lengths_fail():
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.agreement(np.ones(256, dtype=int), np.ones(255, dtype=int))


# INPUTS

def test_garbled_bit_file_fails():
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.read_bits(CASES / "garbled_bits.txt", 4)


def test_short_bit_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.read_bits(path, 4)


def test_header_is_the_part_ahead_of_the_cells(tmp_path):
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    header = model_agreement.run_header(tmp_path).read_text().splitlines()
    assert header[1].startswith(".lib ")
    assert ".param dcin=0.6" in header
    assert not any("cells.spice" in line or ".subckt" in line for line in header)


def test_deck_without_cells_line_fails(tmp_path):
    shutil.copy(CASES / "no_cells.sp", tmp_path / "run.sp")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.run_header(tmp_path)


def test_missing_environment_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_agreement.py")], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "SIGNOFF_NETLIST" in result.stderr
