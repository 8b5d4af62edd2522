"""In-band error budget of the outer DAC's dynamic errors at -3 dBFS.

Each error is a charge per cycle in units of I_unit T, which is one step of the DAC value v, so it
adds to v directly. Its limit is the size that puts the error's in-band power at SHARE_DBFS.
"""

import numpy as np

from . import design, measure, modulator
from .sequencer import Sequencer

CYCLES = 2 ** 16
TONE_BIN = 257
SHARE_DBFS = -86.0                            # each of the three dynamic errors
FULL_SCALE_POWER = design.UNITS ** 2 / 2.0


def inband_power(sequence, band_bins):
    """Mean-square of the part of a sequence that lies in bins 2 to band_bins, by Hann window."""
    sequence = np.asarray(sequence, dtype=float)
    window = measure.hann(len(sequence))
    spectrum = np.abs(np.fft.rfft((sequence - sequence.mean()) * window)) ** 2
    return 2.0 * spectrum[2: band_bins + 1].sum() / (len(sequence) * np.sum(window ** 2))


def error_shapes(cycles=CYCLES):
    """Unit-size sequences of the three errors in an ideal run at -3 dBFS."""
    amplitude = design.UNITS * 10 ** (-3 / 20)
    ones = modulator.run(cycles, amplitude, TONE_BIN / cycles, 0.0)
    v = 2 * ones - design.UNITS

    transitions = np.abs(np.diff(ones, prepend=ones[0]))           # units switching at each edge
    reference = v * transitions                                    # VREFP - VREFN off by one part a transition
    sequencer = Sequencer()
    swap = np.array([sequencer.clock(True)[1] for _ in range(cycles)])
    swap_events = np.abs(np.diff(swap, prepend=swap[0]))           # one charge each, either direction
    return {"transition": transitions, "reference": reference, "swap": swap_events}


def limits(share_dbfs=SHARE_DBFS, cycles=CYCLES):
    """Largest charge per transition, reference change per unit transition in the cycle and charge
    per swap event, in ppm."""
    allowed = FULL_SCALE_POWER * 10 ** (share_dbfs / 10)
    band_bins = cycles // (2 * design.OSR)
    return {name: 1e6 * np.sqrt(allowed / inband_power(shape, band_bins))
            for name, shape in error_shapes(cycles).items()}
