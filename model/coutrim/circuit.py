"""Loop filter of the modulator with the errors of its blocks, as a linear state-space system.

Differential volts and seconds throughout. The first integrator is inverting with OTA1 of one pole,
and the second takes OTA1's output crossed over, so that the quantizer input Y = -X2 has the sign of
the ideal loop's y. States z = (E1, X1, VC, X2): the first summing node, OTA1's output, the voltage
on C2 and OTA2's output. The second summing node has no capacitance of its own and is solved at
each instant. Inputs w = (U, v_outer, v_inner, e_nl): the differential input, both DAC values in
units of one unit (+-1 each, errors included), and OTA1's nonlinear summing-node error.
"""

from dataclasses import dataclass, field, fields, replace

import numpy as np
from scipy.linalg import expm

from . import design

STATES = 4
INPUTS = 4
REFERENCE_SWING = design.VREFP - design.VREFN        # V differential per unit at its reference end
THRESHOLDS = np.array([-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6])
QUANTIZER_UNIT = design.QUANTIZER_UNIT


@dataclass
class Blocks:
    """Figures of the blocks at one corner; the defaults are the ideal design."""

    r_in: float = design.R_IN
    r_u1: float = design.R_U1
    r_2: float = design.R_2
    r_z: float = design.R_Z
    r_u2: float = design.R_U2
    c_1: float = design.C_1
    c_2: float = design.C_2
    c_sum1: float = 30e-15                            # summing-node wire
    ota1_gain: float = 1e7
    ota1_gbw_hz: float = 1e12
    ota2_gain: float = 1e7
    ota2_gbw_hz: float = 1e12
    ota1_fit: np.ndarray = field(default_factory=lambda: np.zeros(7))
    ota1_offset_v: float = 0.0
    ref_gain: float = 1.0
    comparator_offset_v: np.ndarray = field(default_factory=lambda: np.zeros(7))
    comparator_hysteresis_v: np.ndarray = field(default_factory=lambda: np.zeros(7))
    outer_unit_error: np.ndarray = field(default_factory=lambda: np.zeros(8))
    inner_unit_error: np.ndarray = field(default_factory=lambda: np.zeros(7))
    transition_ppm: float = 0.0
    ref_activity_ppm: float = 0.0
    swap_park_ppm: float = 0.0
    swap_return_ppm: float = 0.0
    noise_v2_hz: float = 0.0
    period: float = design.PERIOD

    @classmethod
    def from_figures(cls, figures, required=()):
        """Blocks from the figures of the block simulations; a missing or non-finite figure stops."""
        names = {f.name for f in fields(cls)}
        missing = [name for name in required if name not in figures]
        if missing:
            raise ValueError(f"block figures missing: {', '.join(missing)}")
        figures = dict(figures)
        # The trip points are taken against the ladder's own taps, which already follow VREFP - VREFN.
        if "comparator_offset_tap_v" in figures:
            figures["comparator_offset_v"] = figures.pop("comparator_offset_tap_v")
        values = {}
        for name, value in figures.items():
            if name not in names:
                continue
            array = np.asarray(value, dtype=float)
            if not np.all(np.isfinite(array)):
                raise ValueError(f"block figure {name} is not finite: {value}")
            default = getattr(cls(), name)
            if np.ndim(default) != array.ndim or (array.ndim and len(array) > len(default)):
                raise ValueError(f"block figure {name} has the wrong shape: {value}")
            values[name] = array if array.ndim else float(array)
        return cls(**values)

    def with_units(self, outer_unit_error):
        return replace(self, outer_unit_error=np.asarray(outer_unit_error, dtype=float))

    def unit_input(self):
        """Differential input voltage of one DAC unit of full scale."""
        return self.ref_gain * REFERENCE_SWING * self.r_in / self.r_u1


def continuous(blocks):
    """dz/dt = A z + B w for the loop filter between DAC edges."""
    b = blocks
    tau1 = b.ota1_gain / (2.0 * np.pi * b.ota1_gbw_hz)
    tau2 = b.ota2_gain / (2.0 * np.pi * b.ota2_gbw_hz)
    g1 = 1.0 / b.r_in + design.UNITS / b.r_u1
    dac1 = -b.ref_gain * REFERENCE_SWING / b.r_u1
    dac2 = -b.ref_gain * REFERENCE_SWING / b.r_u2

    # SECOND SUMMING NODE
    # E2 = k_w (-X1) + k_dac v_inner + k_z (X2 + VC)
    g2 = 1.0 / b.r_2 + design.UNITS / b.r_u2 + 1.0 / b.r_z
    k_w, k_dac, k_z = 1.0 / (b.r_2 * g2), dac2 / g2, 1.0 / (b.r_z * g2)

    mass = np.zeros((STATES, STATES))
    a = np.zeros((STATES, STATES))
    bw = np.zeros((STATES, INPUTS))

    # FIRST SUMMING NODE
    mass[0, 0], mass[0, 1] = b.c_1 + b.c_sum1, -b.c_1
    a[0, 0] = -g1
    bw[0, 0], bw[0, 1] = 1.0 / b.r_in, dac1

    # OTA1, the nonlinear error moving its input
    mass[1, 1] = tau1
    a[1, 0], a[1, 1] = -b.ota1_gain, -1.0
    bw[1, 3] = b.ota1_gain

    # C2 THROUGH RZ
    mass[2, 2] = b.c_2
    e2 = np.array([0.0, -k_w, k_z, k_z])
    a[2] = (e2 - np.array([0.0, 0.0, 1.0, 1.0])) / b.r_z
    bw[2, 2] = k_dac / b.r_z

    # OTA2
    mass[3, 3] = tau2
    a[3] = -b.ota2_gain * e2
    a[3, 3] -= 1.0
    bw[3, 2] = -b.ota2_gain * k_dac

    inverse = np.linalg.inv(mass)
    return inverse @ a, inverse @ bw


def discrete(blocks, width):
    """z(t + width) = P z(t) + G w + R s for inputs held over width (fraction of a period).

    s is the slope of U in V a period about its mean over the interval, so that a sine input is
    followed to first order inside each half period.
    """
    a, b = continuous(blocks)
    h = width * blocks.period
    size = STATES + INPUTS
    block = np.zeros((size, size))
    block[:STATES, :STATES] = a * h
    block[:STATES, STATES:] = b * h
    full = expm(block)

    # RAMP ON THE INPUT
    ramp = np.zeros((STATES + 2, STATES + 2))
    ramp[:STATES, :STATES] = a * h
    ramp[:STATES, STATES] = b[:, 0] * h
    ramp[STATES, STATES + 1] = h
    through = expm(ramp)
    slope = (through[:STATES, STATES] * (-0.5 * h) + through[:STATES, STATES + 1]) / blocks.period
    return full[:STATES, :STATES], full[:STATES, STATES:], slope


def outer_response(blocks, taps=64):
    """Code's response, in DAC units, to one outer-DAC unit of excess held over one DAC period.

    The quantizer is taken as its own linear gain (one DAC unit of code for each 0.1 V at its
    input), so this is the loop's g with the OTAs of the blocks given.
    """
    first, drive_first, _ = discrete(blocks, 0.5)
    second, drive_second, _ = discrete(blocks, 0.5)
    z = np.zeros(STATES)
    held = np.zeros(2)
    code = np.zeros(taps)
    for n in range(taps):
        code[n] = -z[3] / QUANTIZER_UNIT
        z = first @ z + drive_first @ np.array([0.0, held[0], held[1], 0.0])
        held = np.array([code[n] + (1.0 if n == 0 else 0.0), code[n]])
        z = second @ z + drive_second @ np.array([0.0, held[0], held[1], 0.0])
    return -code


def second_node(blocks):
    """Row vector and inner-DAC weight that give E2 from the states."""
    b = blocks
    dac2 = -b.ref_gain * REFERENCE_SWING / b.r_u2
    g2 = 1.0 / b.r_2 + design.UNITS / b.r_u2 + 1.0 / b.r_z
    return np.array([0.0, -1.0 / (b.r_2 * g2), 1.0 / (b.r_z * g2), 1.0 / (b.r_z * g2)]), dac2 / g2


def trip_points(blocks):
    """Rising and falling trip points of the seven comparators at the quantizer input (V)."""
    centre = blocks.ref_gain * THRESHOLDS + blocks.comparator_offset_v
    half = 0.5 * blocks.comparator_hysteresis_v
    return centre + half, centre - half
