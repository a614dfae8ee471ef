import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum

ROOT = Path(__file__).resolve().parent.parent
RATE = 2.048e6
BAND = 8e3


def sine(bin_, length, peak, extra=0, phase=0.0):
    # `extra` samples run on past the coherent record, for a settling lead-in to be skipped
    return peak * np.sin(2 * np.pi * bin_ * np.arange(length + extra) / length + phase)


def second_order_loop(x):
    # Boser-Wooley with the design's ratios: Cs1/Ci1 = 1/4, Cs2/Ci2 = 1/2, Cd2/Ci2 = 1/4
    v = np.empty(x.size)
    first = second = 0.0
    for n, u in enumerate(x):
        q = 1.0 if second >= 0 else -1.0
        v[n] = q
        second += 0.5 * first - 0.25 * q
        first += 0.25 * (u - q)
    return v


def white_case(peak=0.5, sigma=1e-3, length=2 ** 14, bin_=1001):
    # a wide band of 4096 bins keeps the scatter of the noise sum near 0.1 dB
    band = RATE / 4
    noise = np.random.default_rng(7).standard_normal(length)
    record = sine(bin_, length, peak, phase=0.3) + sigma * noise
    band_bins = int(band * length / RATE)
    # bins 4 to the band edge, less the 7 bins of the signal lobe
    noise_bins = band_bins - 3 - 7
    expected = 10 * math.log10((peak ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / length))
    return record, band, bin_, expected


def test_sine_in_white_noise():
    record, band, bin_, expected = white_case()
    result = spectrum.analyse(record, RATE, band, bin_)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert result["band_bins"] == 4096 and result["noise_bins"] == 4086


def test_twice_the_noise_and_half_the_signal():
    record, band, bin_, expected = white_case()
    louder, _, _, expected_louder = white_case(sigma=1e-3 * math.sqrt(2))
    smaller, _, _, expected_smaller = white_case(peak=0.25)
    base = spectrum.sndr_db(record, RATE, band, bin_)
    assert expected - expected_louder == pytest.approx(3.01, abs=0.01)
    assert spectrum.sndr_db(louder, RATE, band, bin_) == pytest.approx(expected_louder, abs=0.2)
    assert base - spectrum.sndr_db(louder, RATE, band, bin_) == pytest.approx(3.01, abs=0.05)
    assert base - spectrum.sndr_db(smaller, RATE, band, bin_) == pytest.approx(6.02, abs=0.05)


def test_ideal_second_order_loop():
    # 2^15 points at -3 dBFS near 1 kHz (bin 15), starting at zero phase. Other bins and phases
    # of so short a record scatter from 82 to 87 dB.
    length = 2 ** 15
    bin_ = spectrum.coherent_bin(1e3, length, RATE)
    levels = second_order_loop(sine(bin_, length, spectrum.amplitude(-3, 1.0)))
    result = spectrum.analyse(levels, RATE, BAND, bin_)
    assert bin_ == 15 and result["band_bins"] == 128
    assert 80 < result["sndr_db"] < 86
    assert result["signal_dbfs"] == pytest.approx(-3, abs=0.05)


def test_command_line_reads_bits(tmp_path, capsys):
    length, skip = 2 ** 15, 1000
    bin_ = spectrum.coherent_bin(2e3, length, RATE)
    levels = second_order_loop(sine(bin_, length, spectrum.amplitude(-3, 1.0), extra=skip))
    bits = (levels > 0).astype(int)
    (tmp_path / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    spectrum.main([str(tmp_path / "bits.txt"), "--rate", "2.048e6", "--band", "8e3", "--bin", str(bin_), "--skip", str(skip)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["sndr_db"]) == pytest.approx(spectrum.sndr_db(levels[skip:], RATE, BAND, bin_), abs=1e-3)
    assert float(lines["signal_dbfs"]) == pytest.approx(-3, abs=0.05)
    assert int(lines["band_bins"]) == 128


def test_coherent_bin_and_amplitude():
    assert spectrum.coherent_bin(1e3, 2 ** 15, RATE) == 15
    found = spectrum.coherent_bin(3e3, 3000, 3e4)
    assert abs(found - 300) == 1 and math.gcd(found, 3000) == 1
    assert spectrum.amplitude(0) == pytest.approx(0.8)
    assert spectrum.amplitude(-3) == pytest.approx(0.8 * 10 ** (-3 / 20))
    assert spectrum.amplitude(-6.0206, 1.0) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("offset", [-1, 1, 20, -6])
def test_swapped_bin_fails(offset):
    record, band, bin_, _ = white_case()
    with pytest.raises(ValueError):
        spectrum.analyse(record, RATE, band, bin_ + offset)


def test_bin_of_smaller_tone_fails():
    # a coherent tone at the named bin, but a larger one elsewhere in the band
    record, band, bin_, _ = white_case()
    record = record + sine(2003, 2 ** 14, 0.1)
    assert spectrum.sndr_db(record, RATE, band, bin_) < 20
    with pytest.raises(ValueError):
        spectrum.analyse(record, RATE, band, 2003)


def test_bin_outside_band_or_not_prime_fails():
    length = 2 ** 15
    record = second_order_loop(sine(15, length, 0.7))
    for bin_ in (129, 3, 16, 15.5):
        with pytest.raises(ValueError):
            spectrum.analyse(record, RATE, BAND, bin_)


def test_no_tone_fails():
    length = 2 ** 15
    with pytest.raises(ValueError):
        spectrum.analyse(second_order_loop(np.zeros(length)), RATE, BAND, 15)


def test_tone_below_shaped_noise():
    # White noise through (1 - z^-1)^2, as a second-order loop shapes it, in a band of 2048 bins.
    # The band edge holds the largest bins, so the tone at bin 301, about 25 dB below the
    # noise in total, is not the largest bin but its lobe stays clear of the noise.
    length, band, bin_, peak, sigma = 2 ** 15, RATE / 16, 301, 2e-4, 0.1
    white = sigma * np.random.default_rng(7).standard_normal(length)
    shaped = white - 2 * np.roll(white, 1) + np.roll(white, 2)
    record = sine(bin_, length, peak, phase=0.3) + shaped
    bins = np.arange(4, int(band * length / RATE) + 1)
    bins = bins[np.abs(bins - bin_) > 3]
    noise = np.sum(sigma ** 2 * 2 / length * 16 * np.sin(np.pi * bins / length) ** 4)
    expected = 10 * math.log10((peak ** 2 / 2) / noise)
    assert -26 < expected < -24
    with pytest.raises(ValueError):
        spectrum.analyse(record, RATE, band, bin_)
    result = spectrum.analyse(record, RATE, band, bin_, require_tone=False)
    assert result["sndr_db"] == pytest.approx(expected, abs=1.0)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(peak), abs=0.1)


def test_tone_not_coherent_fails():
    length = 2 ** 15
    record = 0.7 * np.sin(2 * np.pi * 15.3 * np.arange(length) / length)
    with pytest.raises(ValueError):
        spectrum.analyse(record, RATE, BAND, 15)


def test_garbled_record_fails():
    record, band, bin_, _ = white_case()
    for value in (np.nan, np.inf):
        bad = record.copy()
        bad[100] = value
        with pytest.raises(ValueError):
            spectrum.analyse(bad, RATE, band, bin_)
    with pytest.raises(ValueError):
        spectrum.analyse([], RATE, BAND, 15)
    # 1000 samples hold 3 bins below 8 kHz
    with pytest.raises(ValueError):
        spectrum.analyse(sine(1, 1000, 0.5), RATE, BAND, 1)
    with pytest.raises(ValueError):
        spectrum.bits_to_levels([0, 1, 2])


@pytest.mark.parametrize("text", ["0110201\n", "", " \n", "0110\n1001\n", "01 10\n", "0.1.1\n"])
def test_garbled_bit_file_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_bits(path)


def test_command_line_exits_nonzero(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("01" * 20000 + "x\n")
    short = tmp_path / "short.txt"
    short.write_text("01" * 500 + "\n")
    for path, skip in ((garbled, 0), (short, 0), (tmp_path / "absent.txt", 0), (short, 1000)):
        result = subprocess.run([sys.executable, "-m", "measure.spectrum", str(path), "--bin", "15", "--skip", str(skip)],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode != 0
        assert "sndr_db" not in result.stdout
