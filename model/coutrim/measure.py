"""Short-record SNDR of the modulator: a sinc3 of 32 and a three-parameter sine fit."""

import numpy as np

SINC_LENGTH = 32
WINDOW = 3 * (SINC_LENGTH - 1) + 1            # input samples behind one output


def sinc3(codes, length=SINC_LENGTH):
    """Causal sinc3 at the input rate, unity gain at DC."""
    box = np.ones(length) / length
    taps = np.convolve(np.convolve(box, box), box)
    return np.convolve(np.asarray(codes, dtype=float), taps)[: len(codes)]


def fit_sine(samples, index, freq):
    """Least-squares a cos + b sin + c at a known frequency; returns (amplitude, residual)."""
    t = 2.0 * np.pi * freq * np.asarray(index, dtype=float)
    basis = np.column_stack([np.cos(t), np.sin(t), np.ones_like(t)])
    coef, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coef
    return float(np.hypot(coef[0], coef[1])), residual


def sndr_short(codes, freq, warmup):
    """SNDR in dB of the filtered record from cycle warmup on.

    Every fitted output must have its whole window inside the record.
    """
    codes = np.asarray(codes, dtype=float)
    if warmup < WINDOW - 1:
        raise ValueError(f"warm-up of {warmup} cycles is shorter than the filter window")
    if len(codes) - warmup < 8:
        raise ValueError(f"record of {len(codes)} cycles leaves too little to fit")
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds non-finite codes")
    filtered = sinc3(codes)
    index = np.arange(warmup, len(codes))
    amplitude, residual = fit_sine(filtered[warmup:], index, freq)
    noise = np.mean(residual ** 2)
    if noise == 0.0:
        raise ValueError("residual is exactly zero")
    return 10.0 * np.log10(amplitude ** 2 / 2.0 / noise)


def read_columns(path, count):
    """Rows of a whitespace table with exactly count numeric columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {count}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def sample_at(time, values, instants):
    """Values of a waveform at the given instants, by linear interpolation."""
    time = np.asarray(time)
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instant outside the record")
    return np.interp(instants, time, values)


def bits(levels, supply):
    """Logic levels to 0/1, refusing anything between a third and two thirds of the supply."""
    levels = np.asarray(levels)
    unsure = (levels > supply / 3.0) & (levels < 2.0 * supply / 3.0)
    if unsure.any():
        raise ValueError(f"{int(unsure.sum())} samples are neither low nor high")
    return (levels > supply / 2.0).astype(int)


def hann(length):
    """Periodic Hann window, so that a coherent tone fills exactly three bins."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)


def sndr_long(codes, tone_bin, band_bins):
    """SNDR in dB of a coherent record by Hann-windowed FFT over bins 1 to band_bins.

    The tone takes bins tone_bin - 1 to tone_bin + 1 and everything else in the band is noise
    and distortion. Bins 0 and 1 hold the window's spread of the mean and are left out.
    """
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds non-finite codes")
    if band_bins >= len(codes) // 2:
        raise ValueError(f"band of {band_bins} bins does not fit a record of {len(codes)}")
    if not 3 <= tone_bin <= band_bins - 2:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) * hann(len(codes)))) ** 2
    tone = slice(tone_bin - 1, tone_bin + 2)
    signal = spectrum[tone].sum()
    noise = spectrum[2: band_bins + 1].sum() - signal
    # Rounding leaves about 1e-30 of the tone in an exact record, so such a record is refused.
    if noise <= 1e-15 * signal:
        raise ValueError("no noise in the band")
    return 10.0 * np.log10(signal / noise)
