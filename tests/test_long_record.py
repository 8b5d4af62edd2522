import numpy as np
import pytest

from coutrim import design, loop, measure, modulator

CYCLES = 2 ** 16
BAND = CYCLES // (2 * design.OSR)
TONE_BIN = 257                                # 80.3 kHz, prime, so the record never repeats
AMPLITUDE = design.UNITS * 10 ** (-3 / 20)
TRIM_RESIDUAL = 0.0274                        # rc_trim, slow, -20 C
DRIFT_30C = 0.019                             # res_high_po from 75 C to 105 C at tt
SIDE_VOLTS = design.QUANTIZER_UNIT / 2        # per side, per quantizer unit


def rc_gains(scale):
    return loop.gains_from_components(c_1=design.C_1 * scale, c_2=design.C_2 * scale)


def long_sndr(gains, amplitude=AMPLITUDE):
    ones = modulator.run(CYCLES, amplitude, TONE_BIN / CYCLES, 0.0, gains=gains)
    return measure.sndr_long(2 * ones - design.UNITS, TONE_BIN, BAND)


def test_nominal_rc():
    assert long_sndr(rc_gains(1.0)) == pytest.approx(77.7, abs=0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_residual_and_drift(sign):
    scale = 1.0 + sign * (TRIM_RESIDUAL + DRIFT_30C)
    assert long_sndr(rc_gains(scale)) > 76.0


def test_retuned_poles_beat_poles_at_one_radian():
    before = loop.gains_from_components(r_2=48.16e3, r_z=31.04e3)
    assert long_sndr(rc_gains(1.0)) - long_sndr(before) > 3.0


def test_swings_at_minus_3_dbfs():
    states = modulator.trace(CYCLES, AMPLITUDE, TONE_BIN / CYCLES, 0.0)
    x1 = max(np.abs(states["x1_rise"]).max(), np.abs(states["x1_fall"]).max())
    assert SIDE_VOLTS * x1 < 0.3
    # no quantizer overload at the sampling edge
    assert np.abs(states["y_rise"]).max() < design.UNITS + 1
    assert np.abs(states["y_rise"] - (2 * states["ones"] - design.UNITS)).max() <= 1.0


def test_half_period_steps_match_discrete_equivalent():
    gains = loop.gains_from_components()
    phi, ga, gb, c, d = loop.discretise(*gains)
    states = modulator.trace(64, AMPLITUDE, 1 / 64, 0.4, gains=gains)
    ones = states["ones"]
    x = np.zeros(2)
    v_old = 1
    for n in range(63):
        assert c @ x + d * v_old == pytest.approx(states["y_rise"][n], abs=1e-9)
        v_new = 2 * ones[n] - design.UNITS
        plain, weighted = modulator.input_integrals(AMPLITUDE, 1 / 64, 0.4, 0.0, [n, n + 0.5], 0.5)
        u_plain = plain[0] + plain[1]
        u_weighted = weighted[0] + weighted[1] + 0.5 * plain[0]
        x = phi @ x + ga * v_old + gb * v_new + np.array([gains[0] * u_plain, gains[0] * gains[1] * u_weighted])
        v_old = v_new


def test_late_dac_edges():
    # the dynamic DAC bench puts the outer DAC's charge about 0.1 T after the falling edge
    ones = modulator.run(CYCLES, AMPLITUDE, TONE_BIN / CYCLES, 0.0, edge=0.6)
    assert measure.sndr_long(2 * ones - design.UNITS, TONE_BIN, BAND) > 77.0
