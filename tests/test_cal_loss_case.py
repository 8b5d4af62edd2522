"""Trajectories of runs.linearity and the stored case of the cal_loss_case bench."""
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from coutrim import circuit, runs

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal_loss_case  # noqa: E402

SHORT = dict(frames=1, set_bits=8, record=2 ** 12, tone_bin=17)


def noisy_blocks():
    return replace(circuit.Blocks(c_sum1=0.0), noise_v2_hz=1e-14)


def test_trajectory_zero_is_the_model_run_and_others_move():
    base = noisy_blocks()
    whole = runs.linearity(base, 2, **SHORT)
    only = runs.linearity(base, 2, mismatch=(0.02,), **SHORT)
    other = runs.linearity(base, 2, trajectory=1, mismatch=(0.02,), **SHORT)
    # picking the 2% runs alone keeps their seeds, so the row's figure is the model bench's
    assert only.figures["cal_loss_2pct_db"] == whole.figures["cal_loss_2pct_db"]
    np.testing.assert_array_equal(only.records["cal_2pct"], whole.records["cal_2pct"])
    assert "sndr_cal_db" not in only.figures and "sndr_cal_db" in whole.figures
    # another trajectory is another noise realisation of the same unit draw
    assert not np.array_equal(other.records["free"], whole.records["free"])
    assert abs(other.figures["sndr_uncal_2pct_db"] - whole.figures["sndr_uncal_2pct_db"]) < 3.0


def test_stored_case_loads():
    base, seed = cal_loss_case.load(ROOT / "tests" / "cases" / "cal_loss_slow3.json")
    assert seed == 3
    assert base.ota1_offset_v == pytest.approx(-9.45e-5, rel=1e-3)
    assert len(base.outer_unit_error) == 8


@pytest.mark.parametrize("mangle", ["no_blocks", "no_seed", "missing_figure", "not_finite"])
def test_garbled_case_stops(tmp_path, mangle):
    case = json.loads((ROOT / "tests" / "cases" / "cal_loss_slow3.json").read_text())
    if mangle == "no_blocks":
        del case["blocks"]
    elif mangle == "no_seed":
        del case["seed"]
    elif mangle == "missing_figure":
        del case["blocks"]["ota1_offset_v"]
    else:
        case["blocks"]["noise_v2_hz"] = float("nan")
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(ValueError):
        cal_loss_case.load(path)
