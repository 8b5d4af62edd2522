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
