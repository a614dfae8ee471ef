"""Signal to noise and distortion ratio of a coherent sine record of the modulator."""

import argparse
import math
import sys

import numpy as np

RATE = 2.048e6
BAND = 8e3
FULL_SCALE = 0.8

# 4-term Blackman-Harris, -92 dB side lobes
TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
HALF_WIDTH = len(TERMS) - 1
MIN_BAND_BINS = 16


def window(length):
    """Periodic 4-term Blackman-Harris window, so a coherent tone fills exactly its bin ± 3."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(TERMS))


def coherent_bin(frequency, length, rate=RATE):
    """Bin nearest to `frequency` whose cycle count is prime to the record length."""
    if length < 2 or not 0 < frequency < rate / 2:
        raise ValueError("need a record of two or more samples and a frequency between 0 and half the rate")
    nearest = max(1, round(frequency * length / rate))
    for step in range(length):
        for k in (nearest - step, nearest + step):
            if 0 < k < length / 2 and math.gcd(k, length) == 1:
                return k
    raise ValueError(f"no bin below half the rate is prime to {length}")


def amplitude(level_dbfs, full_scale=FULL_SCALE):
    """Peak amplitude of a sine at `level_dbfs` relative to a full-scale peak of `full_scale`."""
    return full_scale * 10 ** (level_dbfs / 20)


def bits_to_levels(bits):
    """Bits 0 and 1 as the DAC levels -1 and +1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return 2.0 * bits - 1.0


def read_bits(path):
    """Bits of a file holding one line of 0 and 1 characters."""
    with open(path) as handle:
        text = handle.read().strip()
    if not text:
        raise ValueError(f"{path}: no bits")
    garbled = set(text) - {"0", "1"}
    if garbled:
        raise ValueError(f"{path}: characters other than 0 and 1: {''.join(sorted(garbled))!r}")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def analyse(record, rate, band, signal_bin, full_scale=1.0, require_tone=True):
    """SNDR and signal level of a coherent sine record, as a dict.

    The signal is the power in signal_bin ± 3, the main lobe of the window. Noise and
    distortion are summed over every other bin from just above the DC lobe to the band
    edge. Powers are scaled by the window's energy, so both are true mean squares, and
    signal_dbfs is relative to a sine of peak `full_scale`.

    With require_tone=False the record is not searched for its tone: the signal bin need not be
    the largest in the band, and the lobe is not checked for coherence. This is for records whose
    tone is known from a coherent stimulus but may lie below the noise, as in a level sweep.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise ValueError("the record must be a non-empty 1-D sequence")
    if not np.isfinite(record).all():
        raise ValueError("the record holds a value that is not finite")
    if rate <= 0 or not 0 < band < rate / 2 or full_scale <= 0:
        raise ValueError("rate, band and full scale must be positive, with the band below half the rate")
    length = record.size
    band_bins = int(np.floor(band * length / rate))
    if band_bins < MIN_BAND_BINS:
        raise ValueError(f"{length} samples hold {band_bins} bins in the band, fewer than {MIN_BAND_BINS}")
    if signal_bin != int(signal_bin) or not 2 * HALF_WIDTH < signal_bin <= band_bins:
        raise ValueError(f"signal bin {signal_bin} is not an integer from {2 * HALF_WIDTH + 1} to the band edge, bin {band_bins}")
    signal_bin = int(signal_bin)
    if math.gcd(signal_bin, length) != 1:
        raise ValueError(f"signal bin {signal_bin} is not prime to the record length {length}")

    taper = window(length)
    power = np.abs(np.fft.rfft(record * taper)) ** 2 * 2 / (length * np.sum(taper ** 2))

    lobe = np.arange(signal_bin - HALF_WIDTH, signal_bin + HALF_WIDTH + 1)
    band_range = np.arange(HALF_WIDTH + 1, band_bins + 1)
    if require_tone:
        peak = band_range[np.argmax(power[band_range])]
        if peak != signal_bin:
            raise ValueError(f"the largest bin in the band is {peak}, not the signal bin {signal_bin}: no tone there")

        # A tone that is not coherent spills past bin ± 3 and moves the lobe's centre. At 0.05 bins
        # off the spill is about 95 dB below the tone, so a larger offset fails.
        centre = np.sum((lobe - signal_bin) * power[lobe]) / np.sum(power[lobe])
        if abs(centre) > 0.05:
            raise ValueError(f"the tone lies {centre:+.2f} bins from bin {signal_bin}, so it is not coherent")

    noise_range = band_range[np.abs(band_range - signal_bin) > HALF_WIDTH]
    signal = np.sum(power[lobe])
    noise = np.sum(power[noise_range])
    if noise == 0:
        raise ValueError("the band holds no noise, so the SNDR is not finite")
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "signal_dbfs": 10 * np.log10(signal / (full_scale ** 2 / 2)),
        "band_bins": band_bins,
        "noise_bins": noise_range.size,
    }


def sndr_db(record, rate, band, signal_bin):
    """SNDR in dB of a coherent sine record, see analyse."""
    return analyse(record, rate, band, signal_bin)["sndr_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum", description=__doc__)
    parser.add_argument("file", help="bit stream as one line of 0 and 1 characters (as measure.density writes with --bits), "
                                     "read as the DAC levels -1 and +1")
    parser.add_argument("--rate", type=float, default=RATE, help="sample rate, Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge, Hz")
    parser.add_argument("--bin", type=int, required=True,
                        help="cycles of the sine in the record after the skipped bits, prime to its length")
    parser.add_argument("--skip", type=int, default=0, help="bits dropped from the start while the loop settles")
    args = parser.parse_args(argv)

    bits = read_bits(args.file)
    if not 0 <= args.skip < bits.size:
        raise ValueError(f"cannot skip {args.skip} of {bits.size} bits")
    result = analyse(bits_to_levels(bits[args.skip:]), args.rate, args.band, args.bin)
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    print(f"band_bins = {result['band_bins']}")
    print(f"noise_bins = {result['noise_bins']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
