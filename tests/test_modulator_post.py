import numpy as np
import pytest

import modulator_post as post
from coutrim import design, modulator
from coutrim.sequencer import Sequencer

SUPPLY = 1.8
STEPS = 16                                    # samples per period


def synthetic_run(path, late_swap=False):
    """A run as the deck writes it, from the ideal loop and the sequencer model."""
    cycles = post.CYCLES + 1
    amplitude = design.UNITS * 10 ** (post.AMPLITUDE_DBFS / 20)
    ones = modulator.run(cycles, amplitude, post.TONE, 2 * np.pi * post.TONE * post.FIRST_EDGE)
    decisions = np.array([[int(k < count) for k in range(7)] for count in ones])
    model = Sequencer()
    states = [(0, 0)] * post.RESET_EDGES + [model.clock(True) for _ in range(cycles)]

    time = np.arange((cycles + 1) * STEPS) * design.PERIOD / STEPS
    phase = time / design.PERIOD - post.FIRST_EDGE          # rising edge n at phase n
    rise = np.floor(phase).astype(int)                       # last rising edge
    fall = np.floor(phase - 0.5).astype(int)                 # last falling edge
    table = {"time": time}
    for i in range(7):
        table[f"code{i}"] = np.where(fall >= 0, decisions[np.clip(fall, 0, None), i], 0)
    sel = np.array([states[max(n, 0)][0] for n in rise])
    swap = np.array([states[max(n, 0)][1] for n in rise])
    for i in range(3):
        table[f"sel{i}"] = (sel >> i) & 1
    table["swap"] = swap
    acting = np.clip(fall - (1 if late_swap else 0), 0, None)
    act_sel = np.array([states[n][0] for n in acting])
    act_swap = np.array([states[n][1] for n in acting])
    swapped = (act_sel > 0) & (act_swap == 1)
    table["park0"] = (~swapped).astype(int)
    for j in range(1, 8):
        table[f"park{j}"] = (swapped & (act_sel == j)).astype(int)
    spare_data = decisions[np.clip(fall, 0, None), np.clip(act_sel - 1, 0, None)]
    table["spare"] = np.where(act_sel > 0, spare_data, 0)
    columns = [table[name] if name == "time" else SUPPLY * np.asarray(table[name], dtype=float)
               for name in post.COLUMNS]
    np.savetxt(path, np.column_stack(columns))


def test_ideal_run_gives_reference_figure(tmp_path):
    synthetic_run(tmp_path / "modulator.dat")
    run = post.read_run(tmp_path / "modulator.dat")
    ones = post.codes(run, SUPPLY)
    assert post.measure.sndr_short(2 * ones - 7, post.TONE, post.WARMUP) > 75.0
    errors, checked, swaps = post.swap_errors(run, SUPPLY)
    assert errors == 0
    assert checked == post.CYCLES - post.RESET_EDGES
    assert 0.3 * checked < swaps < 0.7 * checked


def test_late_swap_is_caught(tmp_path):
    synthetic_run(tmp_path / "modulator.dat", late_swap=True)
    run = post.read_run(tmp_path / "modulator.dat")
    errors, checked, _ = post.swap_errors(run, SUPPLY)
    assert errors > checked // 4


def test_missing_and_garbled_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.read_run(tmp_path / "modulator.dat")
    (tmp_path / "modulator.dat").write_text("0 " * len(post.COLUMNS) + "\n1 2\n")
    with pytest.raises(ValueError):
        post.read_run(tmp_path / "modulator.dat")


def test_short_run_fails(tmp_path):
    synthetic_run(tmp_path / "modulator.dat")
    lines = (tmp_path / "modulator.dat").read_text().splitlines()
    (tmp_path / "modulator.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    run = post.read_run(tmp_path / "modulator.dat")
    with pytest.raises(ValueError):
        post.codes(run, SUPPLY)
