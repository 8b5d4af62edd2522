import numpy as np
import pytest

import long_record_post as post
from coutrim import design, modulator

SUPPLY = 1.8
STEPS = 16                                    # samples per period
CYCLES, WARMUP, TONE_BIN = 512, 96, 3


def synthetic_run(folder, x1_peaks=(0.25, 0.2), drops=(0.21, 0.18)):
    """A run as the deck writes it, from the ideal loop, with sine swings of known size."""
    (folder / "long_record.par").write_text(f"{CYCLES} {WARMUP} {TONE_BIN}\n")
    total = WARMUP + CYCLES + 1
    freq = TONE_BIN / CYCLES
    ones = modulator.run(total, design.UNITS * 10 ** (post.AMPLITUDE_DBFS / 20), freq,
                         2 * np.pi * freq * post.FIRST_EDGE)
    time = np.arange((total + 1) * STEPS) * design.PERIOD / STEPS
    fall = np.floor(time / design.PERIOD - 1.0).astype(int)               # last falling edge
    count = np.where(fall >= 0, ones[np.clip(fall, 0, None)], 0)
    wave = np.sin(2 * np.pi * time / (7 * design.PERIOD))
    columns = {"time": time}
    for i in range(7):
        columns[f"code{i}"] = SUPPLY * (count > i)
    columns["x1p"] = 0.9 + x1_peaks[0] * wave
    columns["x1n"] = 0.9 - x1_peaks[1] * wave
    columns["x2p"] = 0.9 + 0.45 * wave
    columns["x2n"] = 0.9 - 0.45 * wave
    columns["s2p"] = columns["x1p"] - drops[0] * wave
    columns["s2n"] = columns["x1n"] + drops[1] * wave
    np.savetxt(folder / "long_record.dat", np.column_stack([columns[name] for name in post.COLUMNS]))
    return ones


def test_ideal_run_gives_the_model_figure(tmp_path):
    ones = synthetic_run(tmp_path)
    cycles, warmup, tone_bin = post.read_parameters(tmp_path / "long_record.par")
    run = post.read_run(tmp_path / "long_record.dat")
    read = post.codes(run, SUPPLY, warmup + cycles)
    assert np.array_equal(read, ones[: warmup + cycles])
    figure = post.measure.sndr_long(2 * read[warmup:] - 7, tone_bin, cycles // 64)
    assert figure == pytest.approx(post.ideal_sndr(cycles, warmup, tone_bin), abs=1e-9)


def test_known_swings_in_both_orders(tmp_path):
    synthetic_run(tmp_path)
    figures = post.swings(post.read_run(tmp_path / "long_record.dat"), WARMUP * design.PERIOD)
    assert figures["x1_side_v"] == pytest.approx(0.225, abs=2e-3)
    assert figures["x1_max_v"] == pytest.approx(1.15, abs=2e-3)
    assert figures["x1_min_v"] == pytest.approx(0.65, abs=2e-3)
    assert figures["x2_side_v"] == pytest.approx(0.45, abs=2e-3)
    assert figures["r2_drop_v"] == pytest.approx(0.21, abs=2e-3)

    synthetic_run(tmp_path, x1_peaks=(0.2, 0.25), drops=(0.18, 0.21))
    figures = post.swings(post.read_run(tmp_path / "long_record.dat"), WARMUP * design.PERIOD)
    assert figures["x1_max_v"] == pytest.approx(1.15, abs=2e-3)
    assert figures["r2_drop_v"] == pytest.approx(0.21, abs=2e-3)


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.read_parameters(tmp_path / "long_record.par")
    (tmp_path / "long_record.par").write_text("512 96\n")
    with pytest.raises(ValueError):
        post.read_parameters(tmp_path / "long_record.par")
    (tmp_path / "long_record.par").write_text("500 96 3\n")
    with pytest.raises(ValueError):
        post.read_parameters(tmp_path / "long_record.par")
    (tmp_path / "long_record.par").write_text("512 96 x\n")
    with pytest.raises(ValueError):
        post.read_parameters(tmp_path / "long_record.par")
    with pytest.raises(FileNotFoundError):
        post.read_run(tmp_path / "long_record.dat")


def test_short_run_fails(tmp_path):
    synthetic_run(tmp_path)
    lines = (tmp_path / "long_record.dat").read_text().splitlines()
    (tmp_path / "long_record.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    run = post.read_run(tmp_path / "long_record.dat")
    with pytest.raises(ValueError):
        post.codes(run, SUPPLY, WARMUP + CYCLES)
