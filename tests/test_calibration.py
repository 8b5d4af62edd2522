import re
from pathlib import Path

import numpy as np
import pytest

from coutrim import calibration, circuit, design, simulate, unit_loop
from coutrim.sequencer import Sequencer

ROOT = Path(__file__).resolve().parents[1]
UNIT = 2.0 ** calibration.ERROR_FRAC
SHORT = 6


def run_model(model, counts, cal_en):
    """Feeds counts through a model whose sequence gives SEL and SWAP; returns them too."""
    sel, swap = model.sequence(np.asarray(cal_en, dtype=np.int8))
    model.update(counts, sel, swap, cal_en)
    return sel, swap


def busy_counts(cycles, seed=3):
    return np.random.default_rng(seed).integers(1, 7, cycles).astype(np.int8)


# ESTIMATE, SIGN AND SCALE
def test_known_errors_recovered_at_sign_and_scale():
    # Every Delta is at least 1.5%, so a doubled scale or a swapped sign misses by 1.5% or more, while
    # four 2^16-cycle estimates at 80 kHz average to a spread near 0.1%.
    errors = np.array([0.004, 0.024, -0.021, 0.019, -0.014, 0.034, -0.016, 0.026])
    loop = unit_loop.UnitLoop(errors, 7.0 * 10 ** (-3 / 20), 80e3 / design.CLOCK_HZ, 0.4)
    model = calibration.Calibrator(16)
    for _ in range(4 * 7):
        sel, swap = model.sequence(1, 1 << 16)
        counts = loop.run(sel, swap)
        model.update(counts, sel, swap, np.ones(len(counts), dtype=np.int8))
    assert list(model.valid) == [1] * 7 and list(model.frames) == [4] * 7
    assert model.errors_dac_units() == pytest.approx(errors[1:] - errors[0], abs=0.006)


def test_estimate_is_what_the_stored_error_misses():
    # With the true errors already stored, each set correlates the corrected word and measures
    # only what is left; with nothing stored it measures the whole error.
    errors = np.array([0.004, 0.024, -0.021, 0.019, -0.014, 0.034, -0.016, 0.026])
    true = errors[1:] - errors[0]
    found = {}
    for preload in (False, True):
        loop = unit_loop.UnitLoop(errors, 7.0 * 10 ** (-3 / 20), 80e3 / design.CLOCK_HZ, 0.4)
        model = calibration.Calibrator(18)
        if preload:
            for array in (model.store[0], model.correct_errors):
                array[1:] = np.round(true * UNIT)
            for array in (model.store[1], model.correct_valid):
                array[1:] = 1
            model.store[2][1:] = 1
        for _ in range(7):
            sel, swap = model.sequence(1, 1 << 18)
            model.update(loop.run(sel, swap), sel, swap, np.ones(1 << 18, dtype=np.int8))
        found[preload] = np.array([estimate for _, estimate in model.estimates]) / UNIT
    # a part common to all seven is a gain error, as in the correction
    assert found[False] - found[False].mean() == pytest.approx(true - true.mean(), abs=0.004)
    assert np.max(np.abs(found[True] - found[True].mean())) < 0.003


def typical_codes(errors, cycles, tone_bin, phase):
    """Code words of the model's loop with the OTAs at tt, -3 dBFS."""
    blocks = circuit.Blocks(ota1_gain=design.OTA1_GAIN, ota1_gbw_hz=design.OTA1_GBW_HZ,
                            ota2_gain=design.OTA2_GAIN, ota2_gbw_hz=design.OTA2_GBW_HZ).with_units(errors)
    loop = simulate.Loop(blocks)
    amplitude = 0.8 * 10 ** (-3 / 20)
    idle = np.zeros(cycles, dtype=np.int8)
    return loop.run(simulate.sine_stimulus(cycles, 0, amplitude, tone_bin / cycles, phase), idle, idle)


def test_correction_removes_the_mismatch_in_band():
    # The correction leaves the mean of the errors as a gain, so the in-band error is taken after
    # the best gain on the mismatch-free record is removed.
    errors = np.array([0.0, 0.02, -0.03, 0.025, -0.02, 0.015, -0.025, 0.03])
    cycles = 1 << 15
    ideal = 2.0 * simulate.popcount(typical_codes(np.zeros(8), cycles, 41, 0.2)) - 7.0
    codes = typical_codes(errors, cycles, 41, 0.2)
    idle = np.zeros(cycles, dtype=np.int8)

    model = calibration.Calibrator(SHORT)
    model.correct_errors[1:] = np.round((errors[1:] - errors[0]) * UNIT)
    model.correct_valid[1:] = 1
    model.update_code(codes, idle, idle, idle)
    corrected = model.correct_code_float(codes, idle, idle)

    def in_band(x):
        window = np.hanning(cycles)
        edge = int(320e3 / design.CLOCK_HZ * cycles)
        reference = np.fft.rfft(ideal * window)[1:edge]
        spectrum = np.fft.rfft(x * window)[1:edge]
        gain = np.vdot(reference, spectrum) / np.vdot(reference, reference)
        return np.sum(np.abs(spectrum - gain * reference) ** 2)

    plain, fixed = in_band(2.0 * simulate.popcount(codes) - 7.0), in_band(corrected)
    assert fixed < plain / 100.0                      # at least 20 dB


def stream(cycles, set_bits=SHORT):
    errors = np.array([0.01, 0.03, -0.02, 0.025, -0.03, 0.02, -0.015, 0.035])
    loop = unit_loop.UnitLoop(errors, 7.0 * 10 ** (-3 / 20), 80e3 / design.CLOCK_HZ, 0.9)
    enable = np.ones(cycles, dtype=np.int8)
    enable[700:760] = 0
    sel, swap = calibration.Calibrator(set_bits).sequence(enable)
    return loop.run(sel, swap), sel, swap, enable


def test_correction_of_a_later_chunk_matches_the_continuous_run():
    counts, sel, swap, enable = stream(3000)
    whole = calibration.Calibrator(SHORT)
    whole.update(counts, sel, swap, enable)
    expected = whole.correct(counts, sel, swap)
    assert len({value for value in expected[2000:] - (2 * counts[2000:].astype(int) - 7) * 4096}) > 20

    cuts = [0, 500, 537, 540, 1340, 2004, 2890, 3000]
    chunked = calibration.Calibrator(SHORT)
    for first, last in zip(cuts[:-1], cuts[1:]):
        part = slice(first, last)
        chunked.update(counts[part], sel[part], swap[part], enable[part])
        if first in (500, 540, 2890):
            assert np.array_equal(chunked.correct(counts[part], sel[part], swap[part]), expected[part]), first
    with pytest.raises(ValueError):
        chunked.correct(counts[2890:], sel[2890:], swap[2890:])


# STORE RULES
def finish_sequence(estimates_acc, set_bits=SHORT):
    error, valid, frames = np.zeros(8, np.int64), np.zeros(8, np.int64), np.zeros(8, np.int64)
    history, estimates = [], []
    for acc in estimates_acc:
        estimates.append(calibration._finish(3, np.int64(acc), error, valid, frames, set_bits))
        history.append((int(error[3]), int(valid[3]), int(frames[3])))
    return estimates, history


def to_acc(values):
    shift = SHORT - calibration.MEAN_EXTRA
    return [int(round(value * 2 ** shift / calibration.SCALE * 2 ** calibration.SCALE_SHIFT)) for value in values]


def test_first_estimate_loads_then_equal_weights_up_to_sixteen():
    # Each set measures what the stored error still misses, so the stored error is the mean of
    # the error before each set plus that set's residual.
    estimates, history = finish_sequence(to_acc((1000, 2000, 3000, 6000)))
    assert estimates == pytest.approx([1000, 2000, 3000, 6000], abs=1)
    assert history[0] == (estimates[0], 1, 1)
    assert [entry[2] for entry in history] == [1, 2, 3, 4]
    assert [entry[0] for entry in history] == pytest.approx([1000, 2000, 3000, 4500], abs=1)
    implied = [estimates[0]] + [history[k - 1][0] + estimates[k] for k in range(1, 4)]
    for count, entry in enumerate(history, 1):
        assert entry[0] == pytest.approx(np.mean(implied[:count]), abs=count)


def test_weight_stays_at_one_sixteenth_after_sixteen_frames():
    estimates, history = finish_sequence(to_acc([1600] + [0] * 15 + [16000, -8000]))
    assert history[15][2] == 16 and history[16][2] == 16 and history[17][2] == 16
    assert history[15][0] == pytest.approx(1600, abs=1)
    assert history[16][0] - history[15][0] == pytest.approx(estimates[16] / 16, abs=1)
    assert history[17][0] - history[16][0] == pytest.approx(estimates[17] / 16, abs=1)


def test_store_saturates_instead_of_wrapping():
    top = 2 ** 15 - 1
    _, history = finish_sequence(to_acc([30000, 30000, 30000]))
    assert [entry[0] for entry in history] == [30000, top, top]
    _, history = finish_sequence(to_acc([-30000, -30000]))
    assert history[-1][0] == -(2 ** 15)


def test_estimate_saturates_instead_of_wrapping():
    big = 1 << 40
    estimates, _ = finish_sequence([big, -big])
    assert estimates == [2 ** 15 - 1, -(2 ** 15)]


@pytest.mark.parametrize("level", [7, 0])
def test_full_scale_for_four_cycles_discards_the_set(level):
    set_length = 1 << SHORT
    for run, kept in ((3, 1), (4, 0)):
        counts = busy_counts(set_length + 10)
        counts[20:20 + run] = level
        model = calibration.Calibrator(SHORT)
        run_model(model, counts, np.ones(len(counts), dtype=np.int8))
        assert model.valid[0] == kept and model.frames[0] == kept, f"run of {run}"


def test_pause_drops_the_partial_set_and_resumes_averaging():
    set_length = 1 << SHORT
    model = calibration.Calibrator(SHORT)
    enable = np.concatenate([np.ones(2 * set_length + 10), np.zeros(30), np.ones(set_length + 5)]).astype(np.int8)
    run_model(model, busy_counts(len(enable)), enable)
    assert list(model.valid) == [1, 1, 0, 0, 0, 0, 0]
    assert list(model.frames) == [2, 1, 0, 0, 0, 0, 0]


def test_no_estimate_and_no_swap_while_disabled():
    model = calibration.Calibrator(SHORT)
    enable = np.zeros(5 * (1 << SHORT), dtype=np.int8)
    sel, swap = run_model(model, busy_counts(len(enable)), enable)
    assert not sel.any() and not swap.any()
    assert not model.valid.any() and not model.estimates


def test_reset_clears_valid_bits_and_frames():
    model = calibration.Calibrator(SHORT)
    run_model(model, busy_counts(1 << (SHORT + 1)), np.ones(1 << (SHORT + 1), dtype=np.int8))
    assert model.valid[0] == 1
    fresh = calibration.Calibrator(SHORT)
    assert not fresh.valid.any() and not fresh.frames.any() and not fresh.errors.any()


# SEQUENCE
def test_sequence_matches_the_sequencer_twin():
    rng = np.random.default_rng(5)
    enable = (rng.random(3000) > 0.02).astype(np.int8)
    model = calibration.Calibrator(SHORT)
    sel, swap = model.sequence(enable[:1000])
    sel2, swap2 = model.sequence(enable[1000:])
    twin = Sequencer(set_bits=SHORT)
    expected = [twin.clock(bool(value)) for value in enable]
    assert list(zip(np.concatenate([sel, sel2]).tolist(), np.concatenate([swap, swap2]).tolist())) == expected


# INPUT CHECKS
@pytest.mark.parametrize("count, sel, swap, cal_en", [
    ([8], [1], [0], [1]),
    ([-1], [1], [0], [1]),
    ([3, 3], [1], [0], [1]),
    ([3], [1], [0], [0]),
    ([3], [0], [1], [1]),
    ([3], [9], [0], [1]),
])
def test_update_refuses_bad_input(count, sel, swap, cal_en):
    model = calibration.Calibrator(SHORT)
    with pytest.raises(ValueError):
        model.update(np.array(count), np.array(sel), np.array(swap), np.array(cal_en))


def test_short_sets_are_refused():
    with pytest.raises(ValueError):
        calibration.Calibrator(calibration.MIN_SET_BITS - 1)


# CONSTANTS OF THE RTL
def rtl_parameters():
    text = (ROOT / "rtl/coutrim_cal.sv").read_text()
    values = {}
    for name, value in re.findall(r"\b([A-Z][A-Z0-9_]*)\s*=\s*(-?\d+)\b", text):
        values.setdefault(name, []).append(int(value))
    single = {name: found[0] for name, found in values.items() if len(set(found)) == 1}
    recip = {int(frame): int(value) for frame, value in re.findall(r"5'd(\d+):\s*return 17'd(\d+);", text)}
    default = re.search(r"default:\s*return 17'd(\d+);", text)
    return single, recip, int(default.group(1)) if default else None


def test_rtl_constants_equal_the_computed_ones():
    computed = calibration.constants()
    rtl, recip, default = rtl_parameters()
    (f1, q1), (f2, q2) = computed["band"]
    assert (rtl["F1"], rtl["Q1"], rtl["F2"], rtl["Q2"]) == (f1, q1, f2, q2)
    assert rtl["SCALE"] == computed["scale"]
    assert [rtl[f"G{m}"] for m in range(1, calibration.G_TAPS)] == computed["g_taps"][1:]
    assert computed["g_taps"][0] == 0
    for name in ("FILTER_FRAC", "COEF_SHIFT", "MEAN_EXTRA", "MEAN_BITS", "MULT_BITS", "SCALE_SHIFT",
                 "RECIP_SHIFT", "ERROR_BITS", "MAX_FRAMES", "MEAN_RECIP"):
        assert rtl[name] == getattr(calibration, name), name
    assert rtl["OVERLOAD_RUN"] == calibration.OVERLOAD_RUN
    assert rtl["EPS_SHIFT"] == calibration.ERROR_FRAC - calibration.EPS_FRAC
    assert rtl["FIR_SHIFT"] == calibration.G_FRAC + calibration.EPS_FRAC - calibration.YCAL_FRAC
    assert recip == {frame: computed["recip"][frame] for frame in range(2, calibration.MAX_FRAMES)}
    assert default == computed["recip"][calibration.MAX_FRAMES]


def test_constants_follow_the_loop():
    # kappa from the loop with the OTAs at tt, and the scale that turns it into stored units
    computed = calibration.constants()
    assert computed["kappa"] == pytest.approx(0.163, abs=0.002)
    g = calibration.outer_response()
    assert sum(computed["g_taps"]) == pytest.approx(2 ** calibration.G_FRAC * g[:calibration.G_TAPS].sum(), abs=5)
    assert g[:calibration.G_TAPS].sum() == pytest.approx(1.0, abs=0.015)    # the taps left out
    assert g[0] == pytest.approx(0.0, abs=1e-12)
    assert g.sum() == pytest.approx(1.0, abs=1e-2)
    assert g[2] == max(g)


def test_register_widths_cover_the_filter_bounds():
    rtl, _, _ = rtl_parameters()
    bounds = calibration.filter_bounds(calibration.constants()["band"])
    largest = max(max(section.values()) for section in bounds)
    y_peak = 8 * 2 ** calibration.FILTER_FRAC * largest      # Y_CAL saturates at 8 units
    s_peak = 2 ** calibration.FILTER_FRAC * largest
    assert y_peak * 2 < 2 ** (rtl["Y_BITS"] - 1)
    assert s_peak * 2 < 2 ** (rtl["S_BITS"] - 1)
    band_peak = bounds[-1]["bp"]
    product = (8 * 2 ** calibration.FILTER_FRAC * band_peak) * (2 ** calibration.FILTER_FRAC * band_peak)
    assert product * 2 < 2.0 ** (30 - 1)              # SUM_BITS is 30 + SET_BITS
