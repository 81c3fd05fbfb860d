import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sndr  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
SCRIPT = ROOT / "scripts" / "sndr.py"
COUNT = 2 ** 18
OSR = 256
TONE_BIN = 101
AMPLITUDE = 0.5


def sine(count=COUNT, tone_bin=TONE_BIN, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def noise_bins(count=COUNT):
    return count // (2 * OSR) + 1 - sndr.DC_BINS - (2 * sndr.SIGNAL_HALF_WIDTH + 1)


# KNOWN SIGNALS

def test_sine_in_white_noise():
    # The noise is counted over 502 bins, about 250 independent ones under the window, so the
    # estimate scatters by about 0.27 dB (0.24 dB over seeds 0 to 7). 0.8 dB is three times that.
    sigma = 1e-2
    samples = sine() + np.random.default_rng(7).normal(0.0, sigma, COUNT)
    expected = 10 * np.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * noise_bins() / (COUNT / 2)))
    figure, tone_bin, _, counted = sndr.sndr(samples, osr=OSR)
    assert tone_bin == TONE_BIN
    assert counted == noise_bins()
    assert abs(figure - expected) < 0.8, f"{figure:.2f} dB against {expected:.2f} dB"


def test_harmonic_counts_as_distortion():
    samples = sine() + 1e-4 * np.sin(2 * np.pi * 3 * TONE_BIN * np.arange(COUNT) / COUNT)
    figure = sndr.sndr(samples, osr=OSR)[0]
    assert abs(figure - 20 * np.log10(AMPLITUDE / 1e-4)) < 0.01


def test_dc_is_not_noise():
    noise = np.random.default_rng(3).normal(0.0, 1e-3, COUNT)
    plain = sndr.sndr(sine() + noise, osr=OSR)[0]
    shifted = sndr.sndr(sine() + noise + 0.1, osr=OSR)[0]
    assert abs(plain - shifted) < 0.05


def test_tone_outside_band_is_refused():
    with pytest.raises(sndr.SndrError, match="not inside"):
        sndr.sndr(sine(), osr=OSR, tone_bin=COUNT // (2 * OSR))


# FILES

def run_script(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def test_bit_file(tmp_path):
    count = 2 ** 14
    bits = np.where(sine(count, 9) + np.random.default_rng(1).uniform(-1, 1, count) >= 0, 1, 0)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{bit}\n" for bit in bits))
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    assert "tone_bin = 9" in result.stdout
    assert float(result.stdout.split("sndr_db = ")[1]) < 60


@pytest.mark.parametrize("case, options, message", [
    ("absent.txt", [], "no such file"),
    ("empty.txt", [], "empty file"),
    ("garbled_bits.txt", [], "not a bit"),
    ("blank_line.txt", [], "empty line"),
    ("garbled_values.txt", ["--values"], "not a number"),
    ("short_bits.txt", [], "bins up to"),
])
def test_bad_file(case, options, message):
    result = run_script(CASES / case, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert "sndr_db" not in result.stdout
