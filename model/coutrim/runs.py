"""Runs of the modulator model: background calibration over whole frames, then a coherent record."""

from dataclasses import dataclass, field

import numpy as np

from . import calibration, measure, simulate
from .design import OSR, UNITS

FRAMES = 8
SET_BITS = 20
RECORD = 2 ** 16
TONE_BIN = 257                                # 80.3 kHz at 20.48 MHz
AMPLITUDE_DBFS = -3.0
FULL_SCALE = 0.8                              # V differential, peak
MISMATCH = (0.01, 0.02)
WARMUP = 1024                                 # cycles ahead of a record that follows reset
BLOCK = 2 ** 16                               # cycles simulated at once while calibrating
TRAJECTORY_STRIDE = 1000                      # seed step between noise realisations of one sample


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    records: dict = field(default_factory=dict)


class Run:
    """One modulator with its calibration logic, driven by a continuous coherent tone."""

    def __init__(self, blocks, seed, amplitude_dbfs=AMPLITUDE_DBFS, tone_bin=TONE_BIN, record=RECORD,
                 set_bits=SET_BITS):
        self.loop = simulate.Loop(blocks, seed=seed)
        self.loop.reset()
        self.logic = calibration.Calibrator(set_bits=set_bits)
        self.amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
        self.freq = tone_bin / record
        self.cycle = 0
        self.set_cycles = 1 << set_bits

    def chunk(self, cycles, cal_en):
        stimulus = simulate.sine_stimulus(cycles, self.cycle, self.amplitude, self.freq)
        self.cycle += cycles
        enable = np.full(cycles, 1 if cal_en else 0, dtype=np.int8)
        sel, swap = self.logic.sequence(enable, cycles)
        codes = self.loop.run(stimulus, sel, swap)
        return codes, sel, swap, enable

    def calibrate(self, frames, true_errors=None):
        """Whole frames of seven sets; returns, a frame, the largest miss of a stored error.

        The misses are taken less their mean, because the correction uses the errors less their
        mean and a common miss is a gain error.
        """
        # A set runs in blocks that stay in the cache, which gives the same codes as one chunk.
        block = min(self.set_cycles, BLOCK)
        residuals = []
        for _ in range(frames):
            for _ in range(UNITS * self.set_cycles // block):
                codes, sel, swap, enable = self.chunk(block, True)
                self.logic.update_code(codes, sel, swap, enable)
            if true_errors is not None:
                miss = self.logic.errors_dac_units() - true_errors
                residuals.append(float(np.max(np.abs(miss - miss.mean()))))
        return residuals

    def record(self, cycles, cal_en):
        """Raw codes and corrected words, in DAC units, of a record that follows at once."""
        codes, sel, swap, enable = self.chunk(cycles, cal_en)
        self.logic.update_code(codes, sel, swap, enable)
        corrected = self.logic.correct_code_float(codes, sel, swap)
        raw = 2.0 * simulate.popcount(codes) - UNITS
        return raw, corrected


def sndr(values, tone_bin=TONE_BIN):
    return measure.sndr_long(values, tone_bin, len(values) // (2 * OSR))


def linearity(base, seed, frames=FRAMES, set_bits=SET_BITS, record=RECORD, tone_bin=TONE_BIN, trajectory=0,
              mismatch=MISMATCH):
    """Mismatch-free, uncalibrated and calibrated SNDR at -3 dBFS, unit errors drawn from seed.

    trajectory picks another noise realisation for every modulator, with the same blocks and the
    same unit draw; 0 is the run of the model bench.
    """
    result = Result()
    draw = np.random.default_rng(seed).standard_normal(len(base.outer_unit_error))
    systematic = np.asarray(base.outer_unit_error, dtype=float)
    stream = 4 * seed + TRAJECTORY_STRIDE * trajectory

    # MISMATCH-FREE
    free = Run(base.with_units(np.zeros_like(systematic)), seed=stream, tone_bin=tone_bin, record=record,
               set_bits=set_bits)
    free.chunk(WARMUP, False)
    raw, _ = free.record(record, False)
    result.figures["sndr_free_db"] = sndr(raw, tone_bin)
    result.records["free"] = raw

    for index, sigma in enumerate(MISMATCH):
        if sigma not in mismatch:
            continue
        errors = systematic + sigma * draw
        true = errors[1:] - errors[0]
        tag = f"{round(sigma * 100)}pct"

        # UNCALIBRATED
        plain = Run(base.with_units(errors), seed=stream + 1 + 2 * index, tone_bin=tone_bin, record=record,
                    set_bits=set_bits)
        plain.chunk(WARMUP, False)
        raw, _ = plain.record(record, False)
        result.figures[f"sndr_uncal_{tag}_db"] = sndr(raw, tone_bin)
        result.records[f"uncal_{tag}"] = raw

        # CALIBRATED IN THE BACKGROUND
        run = Run(base.with_units(errors), seed=stream + 2 + 2 * index, tone_bin=tone_bin, record=record,
                  set_bits=set_bits)
        residuals = run.calibrate(frames, true)
        raw, corrected = run.record(record, True)
        result.figures[f"sndr_cal_{tag}_db"] = sndr(corrected, tone_bin)
        result.figures[f"residual_{tag}_ppm"] = 1e6 * residuals[-1] if residuals else float("nan")
        for frame, value in enumerate(residuals, 1):
            result.figures[f"residual_{tag}_frame{frame}_ppm"] = 1e6 * value
        result.records[f"cal_{tag}"] = corrected
        result.records[f"cal_{tag}_raw"] = raw

    if "sndr_cal_1pct_db" in result.figures:
        result.figures["sndr_cal_db"] = result.figures["sndr_cal_1pct_db"]
    if "sndr_cal_2pct_db" in result.figures:
        result.figures["cal_loss_2pct_db"] = result.figures["sndr_free_db"] - result.figures["sndr_cal_2pct_db"]
    return result
