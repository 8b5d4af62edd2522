"""Background calibration of the outer DAC, bit-true with coutrim_cal."""

import numba
import numpy as np
from scipy import signal

from . import circuit, design

# FIXED-POINT FORMATS
FILTER_FRAC = 10                              # band-pass input and states
COEF_SHIFT = 6                                # band-pass coefficients in 1/64
ERROR_BITS = 16
ERROR_FRAC = 17                               # stored errors, DAC units
MEAN_EXTRA = 4                                # fraction bits of the set mean kept below 1/N
MEAN_BITS = 24
MULT_BITS = 17                                # unsigned multiplier of the serial product
SCALE_SHIFT = 19
RECIP_SHIFT = 16
G_TAPS = 16
G_FRAC = 10
EPS_FRAC = 12                                 # eps rounded before the g taps
MEAN_RECIP = 9362                             # 2^16 / 7, for the mean of the seven errors
YCAL_FRAC = 12
YCAL_BITS = 16

DELAY = 2                                     # filtered s against filtered y
BAND_HZ = (600e3, 1.5e6)
MAX_FRAMES = 16
OVERLOAD_RUN = 4
LFSR_BITS = 23
LFSR_TAPS = (22, 17)                          # x^23 + x^18 + 1
LFSR_SEED = 0x5A5A5A
MIN_SET_BITS = 6

# Edges from the one that takes a set's last code to the one that writes its error
FINISH_LATENCY = 42


def outer_response(blocks=None, taps=64):
    """Impulse response g from the outer DAC to the code, of the loop with the OTAs at tt.

    The ideal loop's g (0, 0.49, 0.87, -0.13, ...) differs from the loop with OTA1 and OTA2 of
    their real bandwidth (0, 0.32, 0.97, 0.17, ...) by enough to leave about 5% of every error in
    the estimates and in the correction, so the constants come from the latter.
    """
    if blocks is None:
        blocks = circuit.Blocks(ota1_gain=design.OTA1_GAIN, ota1_gbw_hz=design.OTA1_GBW_HZ,
                                ota2_gain=design.OTA2_GAIN, ota2_gbw_hz=design.OTA2_GBW_HZ)
    return circuit.outer_response(blocks, taps)


def band_sections(band_hz=BAND_HZ, clock_hz=design.CLOCK_HZ):
    """(f, q) of two state-variable sections with the poles of a 2nd-order Butterworth band-pass."""
    _, poles, _ = signal.tf2zpk(*signal.butter(2, [2.0 * edge / clock_hz for edge in band_hz], "bandpass"))
    sections = []
    for pole in sorted(poles[poles.imag > 0], key=np.angle):
        f = abs(1.0 - pole)
        q = (1.0 - abs(pole) ** 2) / f
        sections.append((f, q))
    return sections


def section_polynomials(f, q):
    """Band-pass output of one state-variable section as numerator and denominator in z^-1."""
    return np.array([f, -f]), np.array([1.0, -(2.0 - f * q - f * f), 1.0 - f * q])


def band_response(coefficients, taps=256):
    """Impulse response of the two sections as built, the second fed from the first one cycle late."""
    impulse = np.zeros(taps)
    impulse[0] = 1.0
    response = impulse
    for f_int, q_int in coefficients:
        num, den = section_polynomials(f_int / 2 ** COEF_SHIFT, q_int / 2 ** COEF_SHIFT)
        response = signal.lfilter(num, den, response)
    return np.concatenate([[0.0], response[:-1]])


def constants(blocks=None):
    """Every constant typed into coutrim_cal, from the loop with the given blocks (the OTAs at tt by default).

    The band-pass coefficients round the Butterworth sections to 1/64. The estimate of a set is
    2 mean(yf(n) sf(n - DELAY)) / kappa, where kappa is the mean product per unit of Delta/2 for a
    white s through g and the band-pass, so SCALE turns the kept mean into ERROR_FRAC bits.
    """
    coefficients = [(int(round(f * 2 ** COEF_SHIFT)), int(round(q * 2 ** COEF_SHIFT))) for f, q in band_sections()]
    g = outer_response(blocks, 512)
    h = band_response(coefficients, 512)
    hg = np.convolve(h, g)[:512]
    kappa = float(np.dot(hg[DELAY:], h[:-DELAY]))
    scale = 2.0 ** (ERROR_FRAC + 1 + SCALE_SHIFT) / (kappa * 2.0 ** (2 * FILTER_FRAC + MEAN_EXTRA))
    taps = [int(round(value * 2 ** G_FRAC)) for value in g[:G_TAPS]]
    recip = [0, 0] + [int(round(2 ** RECIP_SHIFT / n)) for n in range(2, MAX_FRAMES + 1)]
    return {
        "band": coefficients,
        "delay": DELAY,
        "kappa": kappa,
        "scale": int(round(scale)),
        "g_taps": taps,
        "recip": recip,
    }


def filter_bounds(coefficients):
    """Largest magnitude of each section's lp, bp and hp per unit input, from the L1 norms."""
    bounds = []
    gain = 1.0
    for f_int, q_int in coefficients:
        f, q = f_int / 2 ** COEF_SHIFT, q_int / 2 ** COEF_SHIFT
        _, den = section_polynomials(f, q)
        impulse = np.zeros(4096)
        impulse[0] = 1.0
        bp = signal.lfilter([f, -f], den, impulse)
        lp = signal.lfilter([0.0, f * f], den, impulse)
        hp = signal.lfilter([1.0, -2.0, 1.0], den, impulse)
        bounds.append({"lp": gain * np.abs(lp).sum(), "bp": gain * np.abs(bp).sum(), "hp": gain * np.abs(hp).sum()})
        gain *= np.abs(bp).sum()
    return bounds


CONSTANTS = constants()
(F1, Q1), (F2, Q2) = CONSTANTS["band"]
SCALE = CONSTANTS["scale"]
G = np.array(CONSTANTS["g_taps"], dtype=np.int64)
RECIP = np.array(CONSTANTS["recip"], dtype=np.int64)


POPCOUNT = np.array([bin(word).count("1") for word in range(128)], dtype=np.int64)


# INPUT CHECK
@numba.njit(cache=False)
def _first_bad(counts, sels, swaps, cal_en):
    # One pass without early exit, which vectorises; the index is looked for only on failure
    bad = False
    for n in range(counts.shape[0]):
        count, sel, swap, enable = counts[n], sels[n], swaps[n], cal_en[n]
        bad |= ((count < 0) | (count > 127) | (sel < 0) | (sel > 7) | (swap < 0) | (swap > 1) | (enable < 0)
                | (enable > 1) | ((enable == 0) & (sel != 0)) | ((sel == 0) & (swap != 0)))
    if not bad:
        return -1
    for n in range(counts.shape[0]):
        count, sel, swap, enable = counts[n], sels[n], swaps[n], cal_en[n]
        if (count < 0 or count > 127 or sel < 0 or sel > 7 or swap < 0 or swap > 1 or enable < 0 or enable > 1
                or (enable == 0 and sel != 0) or (sel == 0 and swap != 0)):
            return n
    return -1


# SEQUENCER
@numba.njit(cache=False)
def _sequence(cal_en, sel_out, swap_out, state, set_bits):
    lfsr, sel, count = state[0], state[1], state[2]
    full = (1 << set_bits) - 1
    for n in range(cal_en.shape[0]):
        feedback = ((lfsr >> LFSR_TAPS[0]) ^ (lfsr >> LFSR_TAPS[1])) & 1
        lfsr = ((lfsr << 1) | feedback) & ((1 << LFSR_BITS) - 1)
        if cal_en[n] == 0:
            sel_next = 0
        elif sel == 0:
            sel_next = 1
        elif count == full:
            sel_next = 1 if sel == 7 else sel + 1
        else:
            sel_next = sel
        count = 0 if sel_next != sel else (count + 1) & full
        sel = sel_next
        sel_out[n] = sel
        swap_out[n] = feedback if sel != 0 else 0
    state[0], state[1], state[2] = lfsr, sel, count


# ESTIMATOR AND ERROR STORE
@numba.njit(cache=False)
def _clamp(value, bits):
    high = (1 << (bits - 1)) - 1
    return min(max(value, -high - 1), high)


@numba.njit(cache=False)
def _finish(unit, acc, error, valid, frames, set_bits):
    # The set runs on the corrected code, so its estimate is what the stored error still misses.
    mean = _clamp(acc >> (set_bits - MEAN_EXTRA), MEAN_BITS)
    estimate = _clamp((mean * SCALE + (1 << (SCALE_SHIFT - 1))) >> SCALE_SHIFT, ERROR_BITS)
    if valid[unit] == 0:
        error[unit] = estimate
        valid[unit] = 1
        frames[unit] = 1
    else:
        frames[unit] = min(frames[unit] + 1, MAX_FRAMES)
        step = estimate * RECIP[frames[unit]]
        error[unit] = _clamp(error[unit] + ((step + (1 << (RECIP_SHIFT - 1))) >> RECIP_SHIFT), ERROR_BITS)
    return estimate


# CORRECTION TABLE
@numba.njit(cache=False)
def _eps_table(error, valid, table):
    # eps at table[128 parked + code], parked being the unit swapped out (0 for none), less the
    # mean of the seven errors times y
    total = 0
    for unit in range(1, 8):
        if valid[unit] == 1:
            total += error[unit]
    mean = (total * MEAN_RECIP + (1 << 15)) >> 16
    shift = ERROR_FRAC - EPS_FRAC
    for parked in range(8):
        for word in range(128):
            eps = -mean * (2 * POPCOUNT[word] - 7)
            for unit in range(1, 8):
                if valid[unit] == 1 and unit != parked:
                    eps += error[unit] if (word >> (unit - 1)) & 1 else -error[unit]
            table[128 * parked + word] = (eps + (1 << (shift - 1))) >> shift


# ONE PASS: CORRECTION, THEN THE ESTIMATOR ON THE CORRECTED WORD
# state: 0-3 y band-pass (lp1, bp1, lp2, bp2), 4-7 s band-pass, 8-9 sf(n-1), sf(n-2), 10 sum,
# 11 set overloaded, 12-13 runs at 7 and at 0, 14 position in the set, 15 previous SEL, 16 samples so far
# eps_history: eps(n-1) to eps(n-15). written: the correction's copy of each error and valid bit,
# which takes a finished set's error FINISH_LATENCY edges after its last code. queue: (edge, unit,
# error) of the writes not yet made, queue_at: first pending and end.
@numba.njit(cache=False)
def _update(counts, sels, swaps, state, error, valid, frames, events, set_bits, eps_history, written_error,
            written_valid, queue, queue_at, out):
    full = (1 << set_bits) - 1
    found = 0
    start = state[16]
    table = np.empty(1024, dtype=np.int64)
    _eps_table(written_error, written_valid, table)
    shift = EPS_FRAC + G_FRAC - YCAL_FRAC
    high = (1 << (YCAL_BITS - 1)) - 1
    (g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, g12, g13, g14, g15) = (
        G[1], G[2], G[3], G[4], G[5], G[6], G[7], G[8], G[9], G[10], G[11], G[12], G[13], G[14], G[15])
    (e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15) = (
        eps_history[0], eps_history[1], eps_history[2], eps_history[3], eps_history[4], eps_history[5],
        eps_history[6], eps_history[7], eps_history[8], eps_history[9], eps_history[10], eps_history[11],
        eps_history[12], eps_history[13], eps_history[14])
    ylp1, ybp1, ylp2, ybp2 = state[0], state[1], state[2], state[3]
    slp1, sbp1, slp2, sbp2 = state[4], state[5], state[6], state[7]
    sf1, sf2, total, overloaded = state[8], state[9], state[10], state[11]
    run_high, run_low, position, previous = state[12], state[13], state[14], state[15]
    for n in range(counts.shape[0]):
        # WRITES OF FINISHED SETS THAT REACH THE CORRECTION AT THIS EDGE
        while queue_at[0] < queue_at[1] and queue[queue_at[0], 0] <= start + n:
            written_error[queue[queue_at[0], 1]] = queue[queue_at[0], 2]
            written_valid[queue[queue_at[0], 1]] = 1
            queue_at[0] += 1
            _eps_table(written_error, written_valid, table)
        word, sel, swap = np.int64(counts[n]), np.int64(sels[n]), np.int64(swaps[n])
        count = POPCOUNT[word]

        # CORRECTED WORD, Y_CAL
        # Taps in registers; a history array in memory runs several times slower.
        eps = table[128 * sel * swap + word]
        fir = (g1 * e1 + g2 * e2 + g3 * e3 + g4 * e4 + g5 * e5 + g6 * e6 + g7 * e7 + g8 * e8
               + g9 * e9 + g10 * e10 + g11 * e11 + g12 * e12 + g13 * e13 + g14 * e14 + g15 * e15)
        value = ((2 * count - 7) << YCAL_FRAC) + ((fir + (1 << (shift - 1))) >> shift)
        value = min(max(value, -high - 1), high)
        out[n] = value
        (e15, e14, e13, e12, e11, e10, e9, e8, e7, e6, e5, e4, e3, e2, e1) = (
            e14, e13, e12, e11, e10, e9, e8, e7, e6, e5, e4, e3, e2, e1, eps)

        # SET POSITION AND OVERLOAD RUNS
        position = 0 if sel != previous else (position + 1) & full
        previous = sel
        run_high = min(run_high + 1, OVERLOAD_RUN) if word == 127 else 0
        run_low = min(run_low + 1, OVERLOAD_RUN) if word == 0 else 0
        overload = run_high == OVERLOAD_RUN or run_low == OVERLOAD_RUN

        # BAND-PASS
        # y is the corrected word at the filter's precision; s is formed by arithmetic rather than a
        # branch, because SWAP is random and a branch mispredicts.
        y = value >> (YCAL_FRAC - FILTER_FRAC)
        s = ((2 * swap - 1) * (2 * ((word >> max(sel - 1, 0)) & 1) - 1) * np.int64(sel != 0)) << FILTER_FRAC
        lp = ylp2 + ((F2 * ybp2) >> COEF_SHIFT)
        hp = ybp1 - lp - ((Q2 * ybp2) >> COEF_SHIFT)
        ylp2, ybp2 = lp, ybp2 + ((F2 * hp) >> COEF_SHIFT)
        lp = ylp1 + ((F1 * ybp1) >> COEF_SHIFT)
        hp = y - lp - ((Q1 * ybp1) >> COEF_SHIFT)
        ylp1, ybp1 = lp, ybp1 + ((F1 * hp) >> COEF_SHIFT)
        lp = slp2 + ((F2 * sbp2) >> COEF_SHIFT)
        hp = sbp1 - lp - ((Q2 * sbp2) >> COEF_SHIFT)
        slp2, sbp2 = lp, sbp2 + ((F2 * hp) >> COEF_SHIFT)
        lp = slp1 + ((F1 * sbp1) >> COEF_SHIFT)
        hp = s - lp - ((Q1 * sbp1) >> COEF_SHIFT)
        slp1, sbp1 = lp, sbp1 + ((F1 * hp) >> COEF_SHIFT)

        # CORRELATION
        product = ybp2 * sf2
        sf2, sf1 = sf1, sbp2
        if sel != 0:
            if position == 0:
                total, overloaded = product, overload
            else:
                total += product
                overloaded = overloaded or overload
            if position == full and not overloaded:
                events[found, 3] = _finish(sel, total, error, valid, frames, set_bits)
                events[found, 0] = start + n + FINISH_LATENCY
                events[found, 1] = sel
                events[found, 2] = error[sel]
                queue[queue_at[1], 0] = events[found, 0]
                queue[queue_at[1], 1] = sel
                queue[queue_at[1], 2] = error[sel]
                queue_at[1] += 1
                found += 1
    state[0], state[1], state[2], state[3] = ylp1, ybp1, ylp2, ybp2
    state[4], state[5], state[6], state[7] = slp1, sbp1, slp2, sbp2
    state[8], state[9], state[10], state[11] = sf1, sf2, total, overloaded
    state[12], state[13], state[14], state[15] = run_high, run_low, position, previous
    state[16] += counts.shape[0]
    (eps_history[0], eps_history[1], eps_history[2], eps_history[3], eps_history[4], eps_history[5],
        eps_history[6], eps_history[7], eps_history[8], eps_history[9], eps_history[10], eps_history[11],
        eps_history[12], eps_history[13], eps_history[14]) = (
        e1, e2, e3, e4, e5, e6, e7, e8, e9, e10, e11, e12, e13, e14, e15)
    return found


def thermometer(count):
    """CODE words of counts of ones, a count outside 0..7 giving an invalid word."""
    count = np.asarray(count)
    if count.size and (count.min() < 0 or count.max() > 7):
        return np.full(count.shape, -1, dtype=np.int8)
    return ((1 << count.astype(np.int64)) - 1).astype(np.int8)


class Calibrator:
    """coutrim_cal from reset: sequence, correction, the estimator on the corrected word and the error store."""

    def __init__(self, set_bits=20):
        if set_bits < MIN_SET_BITS:
            raise ValueError(f"set_bits must be at least {MIN_SET_BITS}, so that a set outlasts its finish")
        self.set_bits = set_bits
        self.sequence_state = np.array([LFSR_SEED, 0, 0], dtype=np.int64)
        self.update_state = np.zeros(17, dtype=np.int64)
        self.store = np.zeros((3, 8), dtype=np.int64)          # error, valid, frames; unit 0 unused
        self.estimates = []                                   # (unit, estimate) of every set kept
        self.eps_history = np.zeros(G_TAPS - 1, dtype=np.int64)
        self.correct_errors = np.zeros(8, dtype=np.int64)     # the correction's copy, written late
        self.correct_valid = np.zeros(8, dtype=np.int64)
        self.queue = np.zeros((0, 3), dtype=np.int64)        # edge, unit, error of writes to come
        self.last = None                                      # the last chunk and its Y_CAL

    def sequence(self, cal_en, cycles=None):
        """SEL and SWAP after each of the next rising edges, for CAL_EN taken at those edges."""
        cal_en = np.asarray(cal_en, dtype=np.int8)
        if cal_en.ndim == 0:
            cal_en = np.full(cycles, cal_en, dtype=np.int8)
        sel = np.zeros(cal_en.shape[0], dtype=np.int8)
        swap = np.zeros(cal_en.shape[0], dtype=np.int8)
        _sequence(cal_en, sel, swap, self.sequence_state, self.set_bits)
        return sel, swap

    @staticmethod
    def _chunk(count, sel, swap, cal_en=None):
        count = np.ascontiguousarray(count, dtype=np.int8)
        sel = np.ascontiguousarray(sel, dtype=np.int8)
        swap = np.ascontiguousarray(swap, dtype=np.int8)
        enable = np.ones_like(count) if cal_en is None else np.ascontiguousarray(cal_en, dtype=np.int8)
        if not (count.shape == sel.shape == swap.shape == enable.shape) or count.ndim != 1:
            raise ValueError("count, sel, swap and cal_en must be one-dimensional and of equal length")
        bad = _first_bad(count, sel, swap, enable)
        if bad >= 0:
            raise ValueError(f"cycle {bad}: CODE must lie in 0..127, SEL in 0..7 and SWAP in 0..1, "
                             "SEL must be 0 while CAL_EN is low, and SWAP 0 while SEL is 0")
        return count, sel, swap

    def update(self, count, sel, swap, cal_en):
        """update_code() for thermometer codes given as counts of ones."""
        self.update_code(thermometer(count), sel, swap, cal_en)

    def correct(self, count, sel, swap):
        """correct_code() for thermometer codes given as counts of ones."""
        return self.correct_code(thermometer(count), sel, swap)

    def update_code(self, count, sel, swap, cal_en):
        """Run the correction, the estimator and the error store over a chunk of CODE words and their SEL, SWAP and CAL_EN."""
        count, sel, swap = self._chunk(count, sel, swap, cal_en)
        room = (count.shape[0] >> MIN_SET_BITS) + 2
        events = np.zeros((room, 4), dtype=np.int64)
        queue = np.concatenate([self.queue, np.zeros((room, 3), dtype=np.int64)])
        queue_at = np.array([0, self.queue.shape[0]], dtype=np.int64)
        out = np.zeros(count.shape[0], dtype=np.int64)
        found = _update(count, sel, swap, self.update_state, self.store[0], self.store[1], self.store[2], events,
                        self.set_bits, self.eps_history, self.correct_errors, self.correct_valid, queue, queue_at,
                        out)
        self.queue = queue[queue_at[0]:queue_at[1]].copy()
        self.estimates.extend((int(unit), int(estimate)) for _, unit, _, estimate in events[:found])
        self.last = (count.copy(), sel.copy(), swap.copy(), out)

    def correct_code(self, count, sel, swap):
        """Y_CAL, after the edge that takes each code, for the chunk last given to update().

        Integers with YCAL_FRAC fraction bits. The logic corrects every code, so update() computes
        Y_CAL as it goes and this returns it, once.
        """
        count, sel, swap = self._chunk(count, sel, swap)
        if self.last is None or not all(np.array_equal(a, b) for a, b in zip((count, sel, swap), self.last[:3])):
            raise ValueError("correct() takes the chunk last given to update(), once")
        out, self.last = self.last[3], None
        return out

    def correct_float(self, count, sel, swap):
        """Y_CAL in DAC units."""
        return self.correct(count, sel, swap) / 2.0 ** YCAL_FRAC

    def correct_code_float(self, code, sel, swap):
        """Y_CAL in DAC units, for CODE words."""
        return self.correct_code(code, sel, swap) / 2.0 ** YCAL_FRAC

    @property
    def errors(self):
        """Stored errors of units 1..7, ERROR_FRAC fraction bits of a DAC unit."""
        return self.store[0, 1:].copy()

    @property
    def valid(self):
        return self.store[1, 1:].copy()

    @property
    def frames(self):
        return self.store[2, 1:].copy()

    def errors_dac_units(self):
        """Stored errors of units 1..7 relative to the spare, in DAC units (0 where not valid)."""
        return self.errors * self.valid / 2.0 ** ERROR_FRAC
