"""Curves of the datasheet, from a model run at tt and the loop's own equations.

usage: plots.py MODEL_RUN_FOLDER OUTPUT_FOLDER [PSR_RUN_FOLDER]
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from coutrim import circuit, design, loop, measure, runs, simulate  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def spectrum_db(values):
    """Hann-windowed spectrum in dB of full scale (a full-scale sine reads 0 dB)."""
    values = np.asarray(values, dtype=float)
    window = measure.hann(len(values))
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    full = (design.UNITS * np.sum(window) / 2.0) ** 2
    return 10.0 * np.log10(np.maximum(power / full, 1e-30))


def plot_spectra(records, figures, path):
    fig, axes = figure()
    freq = np.arange(runs.RECORD // 2 + 1) * design.CLOCK_HZ / runs.RECORD
    for key, label in (("uncal_1pct", "before calibration"), ("cal_1pct", "after calibration")):
        axes.semilogx(freq[1:], spectrum_db(records[key])[1:], lw=0.6, label=label)
    axes.axvline(design.CLOCK_HZ / (2 * design.OSR), color="k", lw=0.8, ls="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"1% unit mismatch, -3 dBFS: {figures['sndr_uncal_1pct_db']:.1f} and "
                   f"{figures['sndr_cal_1pct_db']:.1f} dB", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, path)


def plot_convergence(figures, path):
    fig, axes = figure()
    for tag in ("1pct", "2pct"):
        frames = sorted(int(k.split("frame")[1].split("_")[0]) for k in figures if k.startswith(f"residual_{tag}_frame"))
        values = [figures[f"residual_{tag}_frame{frame}_ppm"] for frame in frames]
        axes.semilogy(frames, values, "o-", label=f"{tag[0]}% mismatch")
    axes.set_xlabel("Frame (7 x 2^20 cycles)")
    axes.set_ylabel("Largest miss of a stored error (ppm)")
    axes.legend(fontsize=8)
    save(fig, path)


def plot_ntf(blocks, path):
    fig, axes = figure()
    freq = np.logspace(3, np.log10(design.CLOCK_HZ / 2), 400)
    ideal = loop.ntf_response(*loop.gains_from_components(), freq / design.CLOCK_HZ)
    corner = loop.ntf_response(*loop.gains_from_components(blocks.r_u1, blocks.c_1, blocks.r_2, blocks.c_2,
                                                            blocks.r_z, blocks.r_u2), freq / design.CLOCK_HZ)
    axes.semilogx(freq, 20 * np.log10(ideal), label="design values")
    axes.semilogx(freq, 20 * np.log10(corner), ls="--", label="tt, trimmed")
    axes.axvline(design.CLOCK_HZ / (2 * design.OSR), color="k", lw=0.8, ls="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.legend(fontsize=8)
    save(fig, path)


def plot_amplitude(blocks, seed, path, levels=(-60, -40, -20, -10, -6, -3, -2, -1, 0)):
    """SNDR against input level with 1% mismatch, errors calibrated at -3 dBFS and then held."""
    errors = np.asarray(blocks.outer_unit_error) + 0.01 * np.random.default_rng(seed).standard_normal(8)
    run = runs.Run(blocks.with_units(errors), seed=seed)
    run.calibrate(runs.FRAMES)
    held = run.logic
    values = []
    for level in levels:
        sweep = runs.Run(blocks.with_units(errors), seed=seed + 100)
        sweep.logic = held
        sweep.amplitude = runs.FULL_SCALE * 10 ** (level / 20)
        sweep.chunk(runs.WARMUP, False)
        _, corrected = sweep.record(runs.RECORD, False)
        try:
            values.append(runs.sndr(corrected))
        except ValueError:
            values.append(np.nan)
    fig, axes = figure()
    axes.plot(levels, values, "o-")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    save(fig, path)
    return dict(zip(levels, values))


def plot_psr(folder, path):
    table = np.loadtxt(folder / "psr_sweep.dat")
    fig, axes = figure()
    axes.semilogx(table[:, 0], table[:, 1])
    axes.axhline(50, color="k", lw=0.8, ls="--")
    axes.set_xlabel("Supply frequency (Hz)")
    axes.set_ylabel("Input-referred rejection (dB)")
    save(fig, path)


def main():
    model_folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    saved = json.loads((model_folder / "model_figures.json").read_text())
    records = np.load(model_folder / "model_records.npz")
    blocks = circuit.Blocks.from_figures(saved["blocks"])

    plot_spectra(records, saved["model"], output / "spectrum.png")
    plot_convergence(saved["model"], output / "convergence.png")
    plot_ntf(blocks, output / "ntf.png")
    sweep = plot_amplitude(blocks, 1, output / "sndr_amplitude.png")
    for level, value in sweep.items():
        print(f"sndr_at_{level}_dbfs = {value:.2f}")
    if len(sys.argv) > 3:
        plot_psr(Path(sys.argv[3]), output / "psr.png")


if __name__ == "__main__":
    main()
