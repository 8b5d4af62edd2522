import numpy as np
import pytest

from coutrim import budget

ROWS = {"transition": 1600.0, "reference": 85.0, "swap": 2800.0}   # limits of the dac_dynamic rows, ppm


def test_inband_power_of_a_tone():
    n = np.arange(4096)
    inside = np.sin(2 * np.pi * 17 * n / 4096)
    outside = np.sin(2 * np.pi * 300 * n / 4096)
    assert budget.inband_power(inside, 64) == pytest.approx(0.5, rel=1e-6)
    assert budget.inband_power(outside, 64) < 1e-12
    assert budget.inband_power(2 * inside + outside, 64) == pytest.approx(2.0, rel=1e-6)


def test_limits_scale_with_the_share():
    wide = budget.limits(budget.SHARE_DBFS + 6.0, cycles=2 ** 14)
    narrow = budget.limits(budget.SHARE_DBFS, cycles=2 ** 14)
    for name in narrow:
        assert wide[name] / narrow[name] == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_rows_keep_within_the_budget():
    limits = budget.limits()
    for name, row in ROWS.items():
        assert row <= limits[name] < 1.1 * row
