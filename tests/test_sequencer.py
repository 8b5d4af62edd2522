import shutil
import subprocess

import pytest

from coutrim.sequencer import Sequencer

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def simulate_rtl(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/coutrim_cal.sv"),
                    str(ROOT / "tb/coutrim_cal_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line[:1].isdigit()]
    return [tuple(int(field) for field in row) for row in rows]


def test_rtl_matches_model(tmp_path):
    rows = simulate_rtl(tmp_path)
    assert len(rows) == 400
    model = Sequencer(set_bits=4)
    for cycle, cal_en, sel, swap in rows:
        assert (sel, swap) == model.clock(cal_en), f"cycle {cycle}"


def test_model_sequence_rules():
    model = Sequencer(set_bits=4)
    seen = []
    for cycle in range(16 * 7 + 4):
        seen.append(model.clock(cycle > 0))
    sels = [sel for sel, _ in seen]
    assert sels[0] == 0 and sels[1] == 1
    assert sels[1:17] == [1] * 16 and sels[17] == 2
    assert sels[1 + 16 * 7] == 1                      # back to unit 1 after unit 7
    assert all(swap == 0 for sel, swap in seen if sel == 0)
    ones = sum(swap for _, swap in seen)
    assert 0.3 * len(seen) < ones < 0.7 * len(seen)


def test_swap_held_low_without_enable():
    model = Sequencer(set_bits=4)
    assert all(model.clock(False) == (0, 0) for _ in range(50))
