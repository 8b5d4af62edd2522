"""Ideal modulator: the discrete-time equivalent of the loop with a sine or DC input.

Input and feedback are in DAC units (full scale +-7), states in quantizer units.
"""

import numpy as np

from . import design, loop


def quantize(y):
    """Number of comparators above their thresholds 0, +-2, +-4, +-6."""
    thresholds = 2.0 * (np.arange(1, design.UNITS + 1) - 4)
    return int(np.sum(y > thresholds))


def input_integrals(amplitude, freq, phase, offset, n):
    """Integrals of u over period n: plain, and weighted by the time left in it.

    u(t) = amplitude sin(2 pi freq t + phase) + offset, t in periods.
    """
    w = 2.0 * np.pi * freq
    theta = w * n + phase
    if w == 0.0:
        plain = amplitude * np.sin(theta) + offset
        return plain, plain / 2.0
    plain = amplitude * (np.cos(theta) - np.cos(theta + w)) / w + offset
    weighted = amplitude * (np.cos(theta) / w - (np.sin(theta + w) - np.sin(theta)) / w ** 2) + offset / 2.0
    return plain, weighted


def run(cycles, amplitude=0.0, freq=0.0, phase=0.0, offset=0.0, gains=None, first_ones=4):
    """Thermometer counts (0 to 7) of an ideal run from reset integrators.

    The DACs hold first_ones units high until the first falling edge.
    """
    k1, k2, kd, tz = gains if gains is not None else loop.gains_from_components()
    phi, ga, gb, c, d = loop.discretise(k1, k2, kd, tz)
    x = np.zeros(2)
    v_prev = 2 * first_ones - design.UNITS
    ones = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        y = c @ x + d * v_prev
        ones[n] = quantize(y)
        v = 2 * ones[n] - design.UNITS
        plain, weighted = input_integrals(amplitude, freq, phase, offset, n)
        x = phi @ x + ga * v_prev + gb * v + np.array([k1 * plain, k1 * k2 * weighted])
        v_prev = v
    return ones
