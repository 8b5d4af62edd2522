"""Ideal loop with outer-DAC unit errors and the calibration's unit swap, compiled for long code streams."""

import numba
import numpy as np

from . import design, loop, modulator


@numba.njit(cache=False)
def _step(counts, sel, swap, plain_old, weighted_old, plain_new, weighted_new, unit_gain,
          k1, k2, kd, tz, before, after, state):
    x1, x2, v_old, outer_old = state[0], state[1], state[2], state[3]
    for n in range(counts.shape[0]):
        # SAMPLE AT THE RISING EDGE
        y = x2 + tz * (k2 * x1 - kd * v_old)
        count = int(np.ceil(y / 2.0)) + 3
        count = min(7, max(0, count))
        counts[n] = count
        v_new = 2.0 * count - 7.0

        # OUTER DAC AFTER THE FALLING EDGE
        outer_new = 0.0
        for unit in range(1, 8):
            level = 1.0 if unit <= count else -1.0
            if unit == sel[n] and swap[n] == 1:
                outer_new += unit_gain[0] * level
            else:
                outer_new += unit_gain[unit] * level

        # OLD CODE UP TO THE DAC EDGE
        x2 += (k2 * x1 * before + k1 * k2 * (weighted_old[n] - outer_old * before * before / 2.0)
               - kd * v_old * before)
        x1 += k1 * (plain_old[n] - outer_old * before)

        # NEW CODE AFTER IT
        x2 += (k2 * x1 * after + k1 * k2 * (weighted_new[n] - outer_new * after * after / 2.0)
               - kd * v_new * after)
        x1 += k1 * (plain_new[n] - outer_new * after)
        v_old, outer_old = v_new, outer_new
    state[0], state[1], state[2], state[3] = x1, x2, v_old, outer_old


class UnitLoop:
    """Counts 0..7 of the loop of modulator.trace, run in chunks from reset integrators.

    unit_errors holds e_0 (spare) to e_7; unit j carries (1 + e_j) DAC units.
    """

    def __init__(self, unit_errors, amplitude=0.0, freq=0.0, phase=0.0, offset=0.0, gains=None,
                 first_ones=4, edge=modulator.HALF):
        self.unit_gain = 1.0 + np.asarray(unit_errors, dtype=float)
        if self.unit_gain.shape != (8,):
            raise ValueError("unit_errors needs eight values, spare first")
        self.gains = tuple(float(g) for g in (gains if gains is not None else loop.gains_from_components()))
        self.amplitude, self.freq, self.phase, self.offset = amplitude, freq, phase, offset
        self.edge = edge
        start = 2.0 * first_ones - design.UNITS
        self.state = np.array([0.0, 0.0, start, start])
        self.cycle = 0

    def run(self, sel, swap):
        """Counts for the next len(sel) cycles with the given SEL and SWAP registers."""
        sel = np.ascontiguousarray(sel, dtype=np.int8)
        swap = np.ascontiguousarray(swap, dtype=np.int8)
        cycles = sel.shape[0]
        before, after = self.edge, 1.0 - self.edge
        cycle = np.arange(self.cycle, self.cycle + cycles, dtype=float)
        plain_old, weighted_old = modulator.input_integrals(self.amplitude, self.freq, self.phase,
                                                            self.offset, cycle, before)
        plain_new, weighted_new = modulator.input_integrals(self.amplitude, self.freq, self.phase,
                                                            self.offset, cycle + before, after)
        counts = np.zeros(cycles, dtype=np.int8)
        _step(counts, sel, swap, plain_old, weighted_old, plain_new, weighted_new, self.unit_gain,
              *self.gains, before, after, self.state)
        self.cycle += cycles
        return counts
