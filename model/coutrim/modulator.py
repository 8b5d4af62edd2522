"""Ideal modulator: the continuous-time loop stepped exactly between DAC edges, with a sine or DC input.

Input and feedback are in DAC units (full scale +-7), states in quantizer units (0.1 V differential).
Between DAC edges the loop is

    dx1/dt = k1 (u - v)
    dx2/dt = k2 x1 - kd v
    y      = x2 + tz (k2 x1 - kd v)       (OTA2 output, Rz drop included)

with time in clock periods. The quantizer samples y at the rising edge and both DACs take the new
code a fraction `edge` of a period later (half a period by design).
"""

import math

import numpy as np

from . import design, loop

HALF = 0.5


def quantize(y):
    """Number of comparators above their thresholds 0, +-2, +-4, +-6."""
    return min(design.UNITS, max(0, math.ceil(y / 2.0) + 3))


def input_integrals(amplitude, freq, phase, offset, starts, width):
    """Integrals of u over [start, start + width]: plain, and weighted by the time left in the interval.

    u(t) = amplitude sin(2 pi freq t + phase) + offset, t in periods.
    """
    starts = np.asarray(starts, dtype=float)
    w = 2.0 * np.pi * freq
    if w == 0.0:
        level = amplitude * np.sin(phase) + offset
        return np.full(starts.shape, level * width), np.full(starts.shape, level * width ** 2 / 2.0)
    theta = w * starts + phase
    plain = amplitude * (np.cos(theta) - np.cos(theta + w * width)) / w + offset * width
    weighted = (amplitude * (width * np.cos(theta) / w - (np.sin(theta + w * width) - np.sin(theta)) / w ** 2)
                + offset * width ** 2 / 2.0)
    return plain, weighted


def trace(cycles, amplitude=0.0, freq=0.0, phase=0.0, offset=0.0, gains=None, first_ones=4, edge=HALF):
    """Codes and loop states of an ideal run from reset integrators.

    Returns thermometer counts (0 to 7), x1 and y at each rising edge, and x1 and y on both
    sides of each DAC edge. The DACs hold first_ones units high until the first DAC edge.
    """
    k1, k2, kd, tz = gains if gains is not None else loop.gains_from_components()
    before, after = edge, 1.0 - edge
    cycle = np.arange(cycles)
    plain_old, weighted_old = (part.tolist() for part in input_integrals(amplitude, freq, phase, offset, cycle, before))
    plain_new, weighted_new = (part.tolist() for part in
                               input_integrals(amplitude, freq, phase, offset, cycle + before, after))

    ones = np.zeros(cycles, dtype=int)
    x1_rise, y_rise = np.zeros(cycles), np.zeros(cycles)
    x1_fall, y_before, y_after = np.zeros(cycles), np.zeros(cycles), np.zeros(cycles)

    x1 = x2 = 0.0
    v_old = 2 * first_ones - design.UNITS
    for n in range(cycles):
        # SAMPLE AT THE RISING EDGE
        y = x2 + tz * (k2 * x1 - kd * v_old)
        count = quantize(y)
        v_new = 2 * count - design.UNITS
        ones[n], x1_rise[n], y_rise[n] = count, x1, y

        # OLD CODE UP TO THE DAC EDGE
        x2 += k2 * x1 * before + k1 * k2 * (weighted_old[n] - v_old * before ** 2 / 2.0) - kd * v_old * before
        x1 += k1 * (plain_old[n] - v_old * before)
        x1_fall[n] = x1
        y_before[n] = x2 + tz * (k2 * x1 - kd * v_old)
        y_after[n] = x2 + tz * (k2 * x1 - kd * v_new)

        # NEW CODE AFTER IT
        x2 += k2 * x1 * after + k1 * k2 * (weighted_new[n] - v_new * after ** 2 / 2.0) - kd * v_new * after
        x1 += k1 * (plain_new[n] - v_new * after)
        v_old = v_new

    return {"ones": ones, "x1_rise": x1_rise, "y_rise": y_rise,
            "x1_fall": x1_fall, "y_before": y_before, "y_after": y_after}


def run(cycles, amplitude=0.0, freq=0.0, phase=0.0, offset=0.0, gains=None, first_ones=4, edge=HALF):
    """Thermometer counts (0 to 7) of an ideal run from reset integrators."""
    return trace(cycles, amplitude, freq, phase, offset, gains, first_ones, edge)["ones"]
