from pathlib import Path

import numpy as np
import pytest

import dac_dynamic_post as post
from coutrim import design

SUPPLY = 1.8
T = design.PERIOD
STEPS = 32                                    # samples per period
GAIN = 0.07                                   # V of X1 per I_unit T
ROOT = Path(__file__).resolve().parents[1]


def ramp(time, start):
    return np.clip(time - start, 0.0, None)


def synthetic_run(path, rise_delay=1.0e-9, fall_delay=0.8e-9, swap_on=0.01, swap_off=-0.004,
                  code_step=300e-6, kick=0.004, spare=0.002):
    """X1 of an ideal integrator fed by units with edge delays, swap charges and a code-dependent reference."""
    code, level, swap, name = post.schedule()
    time = np.arange((len(code) + 1) * STEPS + 1) * T / STEPS
    v_time = np.zeros_like(time)

    # units, each switching half a period after its decision
    for unit in range(1, design.UNITS + 1):
        high = (code >= unit).astype(int)
        state = high[0]
        v_time += (2 * state - 1) * time
        for n in range(1, len(code)):
            if high[n] != state:
                delay = rise_delay if high[n] else fall_delay
                v_time += 2 * (high[n] - state) * ramp(time, (n + 1) * T + delay)
                state = high[n]

    u_time = level[0] * time
    for n in range(1, len(code)):
        u_time += (level[n] - level[n - 1]) * ramp(time, (n + 1) * T)

    x1 = GAIN / T * (u_time - v_time)
    for n in range(1, len(code)):
        if swap[n] != swap[n - 1]:
            x1 += GAIN * (swap_on if swap[n] else swap_off) * (time >= (n + 1) * T)
            x1 += GAIN / T * spare * (1 if swap[n] else -1) * ramp(time, (n + 1) * T)

    index = np.clip(np.floor(time / T - 1.0).astype(int), 0, len(code) - 1)      # code after falling edge n
    reference = 0.6 * (1 + code_step * (code[index] - 4.5))
    vrefp = 0.9 + reference / 2
    vrefn = 0.9 - reference / 2
    spikes = (name[index] == "toggle5") & (np.arange(len(time)) % STEPS == STEPS // 2 + 1)
    vrefp = vrefp + kick * spikes
    vrefn = vrefn - 0.5 * kick * spikes

    columns = {"time": time, "x1p": 0.9 + x1 / 2, "x1n": 0.9 - x1 / 2, "vrefp": vrefp, "vrefn": vrefn,
               "pk0": SUPPLY * (1 - swap[index]), "pk1": SUPPLY * swap[index]}
    for unit in range(1, 8):
        columns[f"q{unit}"] = SUPPLY * (code[index] >= unit)
    np.savetxt(path, np.column_stack([columns[name] for name in post.COLUMNS]))


def figures(path):
    run = post.read_run(path)
    code, level, swap, name = post.schedule()
    post.check_codes(run, SUPPLY, code, swap)
    step, start = post.windows(run, len(code) - 1)
    code, level, swap, name = code[:-1], level[:-1], swap[:-1], name[:-1]
    residual, rises, falls, events = post.unit_charges(step, start, code, level, swap, name)
    transition_ppm, activity_ppm, held, kicks = post.reference_figures(run, name, rises, falls)
    return {"reference_per_transition": transition_ppm, "activity": activity_ppm, "edges": post.edge_charges(residual, rises, falls, name),
            "transition": post.transition_charge(residual, rises, falls, name),
            "swap": post.swap_charge(residual, swap, events, name), "held": held, "kicks": kicks}


def worst(swap):
    return max(abs(swap[0]), abs(swap[1])) * 1e6


def test_pattern_file_is_current():
    assert (ROOT / "benches" / "dac_dynamic_pattern.inc").read_text() == post.pattern_text()


def test_known_delays_and_charges(tmp_path):
    synthetic_run(tmp_path / "dac_dynamic.dat")
    result = figures(tmp_path / "dac_dynamic.dat")
    rise, fall = result["edges"]["toggle1"]
    assert rise / 2 * T == pytest.approx(1.0e-9, rel=1e-3)
    assert -fall / 2 * T == pytest.approx(0.8e-9, rel=1e-3)
    for up, down in result["edges"].values():
        assert (up + down) / 2 * 1e6 == pytest.approx(4096.0, rel=1e-3)
    assert result["transition"] * 1e6 == pytest.approx(4096.0, rel=1e-3)
    park, back, spare = result["swap"]
    assert park * 1e6 == pytest.approx(10000.0, rel=1e-3)
    assert back * 1e6 == pytest.approx(-4000.0, rel=1e-3)
    assert spare * 1e6 == pytest.approx(2000.0, rel=1e-3)
    assert worst(result["swap"]) == pytest.approx(10000.0, rel=1e-3)
    assert result["held"] == pytest.approx(0.6 * (1 - 0.5 * 300e-6), abs=1e-6)
    assert result["kicks"]["vrefp"] == pytest.approx(4.0, abs=0.2)
    assert result["kicks"]["vrefn"] == pytest.approx(2.0, abs=0.2)


def test_reference_against_transitions(tmp_path):
    synthetic_run(tmp_path / "dac_dynamic.dat", code_step=0.0, kick=0.0)
    result = figures(tmp_path / "dac_dynamic.dat")
    assert result["reference_per_transition"] == pytest.approx(0.0, abs=0.1)
    assert result["activity"] == pytest.approx(0.0, abs=0.1)
    # one sample of +6 mV a period in toggle5 raises its mean by 6 mV / 32, against 0.5, 1 and 5
    # transitions a window in pairs, toggle1 and toggle5
    synthetic_run(tmp_path / "dac_dynamic.dat", code_step=0.0, kick=0.004)
    result = figures(tmp_path / "dac_dynamic.dat")
    assert result["reference_per_transition"] == pytest.approx(72.8, abs=0.3)
    assert result["activity"] == pytest.approx(62.5, abs=0.3)


def test_swapped_edges_and_swap_order(tmp_path):
    synthetic_run(tmp_path / "dac_dynamic.dat", rise_delay=0.8e-9, fall_delay=1.0e-9, swap_on=-0.004, swap_off=0.01,
                  code_step=-300e-6)
    result = figures(tmp_path / "dac_dynamic.dat")
    rise, fall = result["edges"]["toggle1"]
    assert rise / 2 * T == pytest.approx(0.8e-9, rel=1e-3)
    assert (rise + fall) / 2 * 1e6 == pytest.approx(-4096.0, rel=1e-3)
    assert result["transition"] * 1e6 == pytest.approx(-4096.0, rel=1e-3)
    assert result["swap"][0] * 1e6 == pytest.approx(-4000.0, rel=1e-3)
    assert worst(result["swap"]) == pytest.approx(10000.0, rel=1e-3)
    assert result["held"] == pytest.approx(0.6 * (1 + 0.5 * 300e-6), abs=1e-6)


def test_schedule_supports_every_figure():
    code, level, swap, name = post.schedule()
    code, level, swap, name = code[:-1], level[:-1], swap[:-1], name[:-1]
    rises = np.clip(code - np.roll(code, 1), 0, None)
    falls = np.clip(np.roll(code, 1) - code, 0, None)
    settled = post.settled(name)
    for segment in post.TOGGLES:
        inside = settled & (name == segment)
        assert rises[inside].sum() == falls[inside].sum() > 0

    events = swap != np.roll(swap, 1)
    quiet = settled & (rises == 0) & (falls == 0) & ~events & (swap == 0)
    weighted_v = 0.25 * np.roll(2 * code - 7, 1) + 0.75 * (2 * code - 7)
    weighted_u = 0.25 * np.roll(level, 1) + 0.75 * level
    assert np.linalg.matrix_rank(np.column_stack([weighted_u, weighted_v, np.ones_like(level)])[quiet]) == 3
    inside = settled & (name == "swap")
    for state in (0, 1):
        assert (inside & events & (swap == state)).any()
        assert (inside & ~events & (swap == state)).any()


def test_fit_without_enough_quiet_windows_is_refused():
    code, level, swap, name = post.schedule()
    step, start = np.linspace(0.0, 0.1, len(code)), np.linspace(0.0, 0.2, len(code))
    with pytest.raises(ValueError):
        post.unit_charges(step, np.zeros_like(start), code, level, swap, name)
    with pytest.raises(ValueError):
        post.unit_charges(step, start, code, level, np.ones_like(swap), name)


def test_wrong_code_is_refused(tmp_path):
    synthetic_run(tmp_path / "dac_dynamic.dat")
    table = np.loadtxt(tmp_path / "dac_dynamic.dat")
    code, _, swap, _ = post.schedule()
    cycle = int(np.flatnonzero(code == 1)[0])
    table[(cycle + 1) * STEPS: (cycle + 2) * STEPS, post.COLUMNS.index("q7")] = SUPPLY
    np.savetxt(tmp_path / "dac_dynamic.dat", table)
    run = post.read_run(tmp_path / "dac_dynamic.dat")
    with pytest.raises(ValueError):
        post.check_codes(run, SUPPLY, code, swap)


def test_missing_short_and_garbled_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.read_run(tmp_path / "dac_dynamic.dat")
    (tmp_path / "dac_dynamic.dat").write_text("0 1 2\n")
    with pytest.raises(ValueError):
        post.read_run(tmp_path / "dac_dynamic.dat")
    synthetic_run(tmp_path / "dac_dynamic.dat")
    lines = (tmp_path / "dac_dynamic.dat").read_text().splitlines()
    (tmp_path / "dac_dynamic.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    run = post.read_run(tmp_path / "dac_dynamic.dat")
    code, _, swap, _ = post.schedule()
    with pytest.raises(ValueError):
        post.check_codes(run, SUPPLY, code, swap)
