import numpy as np
import pytest

from coutrim import design, loop


def test_target_coefficients():
    c0, c1, c2 = loop.target_coefficients()
    assert c0 == pytest.approx(0.743, abs=1e-3)
    assert c1 == pytest.approx(1.733, abs=1e-3)
    assert c2 == pytest.approx(0.983, abs=1e-3)


def test_components_rebuild_the_target_ntf():
    gains = loop.gains_from_components()
    poles = loop.ntf_poles(*gains)
    main = poles[np.abs(poles) > 0.01]
    assert len(main) == 2
    assert np.abs(main) == pytest.approx([design.NTF_POLE_RADIUS] * 2, abs=0.005)
    assert sorted(np.abs(np.angle(main))) == pytest.approx([design.NTF_POLE_ANGLE] * 2, abs=0.01)
    assert loop.ntf_response(*gains, 0.5) == pytest.approx(2.64, abs=0.05)


def test_ntf_has_double_zero_at_dc():
    gains = loop.gains_from_components()
    assert loop.ntf_response(*gains, 1e-6) < 1e-9
    band_edge = 0.5 / design.OSR
    assert loop.ntf_response(*gains, band_edge) < 0.05


def test_unit_drive_factor_is_needed():
    # Sized without the factor 6 between a DAC unit and a quantizer unit, the DAC gains come out
    # six times too large and the loop has a pole near z = -8.79.
    k1, k2, kd, tz = loop.gains_from_components()
    poles = loop.ntf_poles(6.0 * k1, k2, 6.0 * kd, tz)
    assert np.max(np.abs(poles)) == pytest.approx(8.79, abs=0.05)


def test_coefficients_follow_rc():
    # c1 and c2 scale with 1/RC and 1/RC^2, c0 is a resistor ratio
    base = loop.coefficients_from_gains(*loop.gains_from_components())
    slow = loop.coefficients_from_gains(*loop.gains_from_components(c_1=design.C_1 * 1.1, c_2=design.C_2 * 1.1))
    assert slow[0] == pytest.approx(base[0], rel=1e-9)
    assert slow[2] == pytest.approx(base[2] / 1.21, rel=1e-9)


def test_gains_for_design_match_components():
    assert loop.gains_from_components() == pytest.approx(loop.gains_for_design(0.70), rel=2e-3)
