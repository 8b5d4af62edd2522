"""Figures of the long whole-modulator run: SNDR by windowed FFT in the band, and the integrator swings.

Reads long_record.par (cycles, warm-up, tone bin) and long_record.dat (time, CODE0..6, X1P, X1N,
X2P, X2N, S2P, S2N), both written by the deck.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from coutrim import design, measure, modulator  # noqa: E402

FIRST_EDGE = 0.5                              # periods to the first rising edge
AMPLITUDE_DBFS = -3.0
COLUMNS = ["time"] + [f"code{i}" for i in range(7)] + ["x1p", "x1n", "x2p", "x2n", "s2p", "s2n"]


def read_parameters(path):
    """Record length, warm-up and tone bin as the deck used them."""
    fields = Path(path).read_text().split()
    if len(fields) != 3:
        raise ValueError(f"{path}: {len(fields)} fields, expected cycles, warm-up and tone bin")
    values = [float(field) for field in fields]
    if any(value != round(value) or value < 0 for value in values):
        raise ValueError(f"{path}: parameters must be whole numbers")
    cycles, warmup, tone_bin = (int(value) for value in values)
    if cycles % (2 * design.OSR):
        raise ValueError(f"record of {cycles} cycles is not a whole number of band bins")
    return cycles, warmup, tone_bin


def read_run(path):
    table = measure.read_columns(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def codes(run, supply, count):
    """Thermometer counts of decisions 0 .. count-1, each read at the next rising edge."""
    instants = (FIRST_EDGE + 1 + np.arange(count)) * design.PERIOD
    levels = [measure.sample_at(run["time"], run[f"code{i}"], instants) for i in range(7)]
    return sum(measure.bits(level, supply) for level in levels)


def swings(run, start):
    """Peak swing per side of both OTA outputs, their extreme levels and the peak drop across R2."""
    after = run["time"] >= start
    if after.sum() < 2:
        raise ValueError("no samples after the warm-up")
    part = {name: values[after] for name, values in run.items()}
    figures = {}
    for stage in ("x1", "x2"):
        high, low = part[f"{stage}p"], part[f"{stage}n"]
        figures[f"{stage}_side_v"] = np.abs(high - low).max() / 2.0
        figures[f"{stage}_max_v"] = max(high.max(), low.max())
        figures[f"{stage}_min_v"] = min(high.min(), low.min())
    figures["r2_drop_v"] = max(np.abs(part["x1p"] - part["s2p"]).max(), np.abs(part["x1n"] - part["s2n"]).max())
    return figures


def ideal_sndr(cycles, warmup, tone_bin):
    """The model's figure for the same stimulus and record."""
    amplitude = design.UNITS * 10 ** (AMPLITUDE_DBFS / 20)
    freq = tone_bin / cycles
    ones = modulator.run(warmup + cycles, amplitude, freq, 2 * np.pi * freq * FIRST_EDGE)
    return measure.sndr_long(2 * ones[warmup:] - design.UNITS, tone_bin, cycles // (2 * design.OSR))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles, warmup, tone_bin = read_parameters(folder / "long_record.par")
    run = read_run(folder / "long_record.dat")
    ones = codes(run, supply, warmup + cycles)
    sndr = measure.sndr_long(2 * ones[warmup:] - design.UNITS, tone_bin, cycles // (2 * design.OSR))
    figures = swings(run, warmup * design.PERIOD)
    print(f"record_cycles = {cycles}")
    print(f"sndr_long_db = {sndr:.2f}")
    print(f"sndr_long_ideal_db = {ideal_sndr(cycles, warmup, tone_bin):.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
