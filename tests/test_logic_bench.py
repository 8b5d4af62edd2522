import numpy as np
import pytest

import logic


def expected_case():
    return {
        "sel": np.array([1, 1, 2]),
        "swap": np.array([0, 1, 1]),
        "y_cal": np.array([4096, -8192, 12288]),
        "store": [(unit, 0, 0, 0) for unit in range(1, 8)],
    }


def trace_text(rows, store=None, end=True):
    lines = [f"{edge} {sel} {swap} {y_cal}" for edge, sel, swap, y_cal in rows]
    lines += [f"store {unit} {error} {valid} {frames}" for unit, error, valid, frames in
              (store or [(unit, 0, 0, 0) for unit in range(1, 8)])]
    return "\n".join(lines + (["end"] if end else [])) + "\n"


GOOD = [(0, 1, 0, 99), (1, 1, 1, 4096), (2, 2, 1, -8192), (3, 5, 0, 12288)]


def differences(rows, store=None):
    parsed, parsed_store = logic.parse_trace(trace_text(rows, store), 3)
    return logic.count_differences(expected_case(), parsed, parsed_store)


def test_a_matching_trace_has_no_differences():
    # Y_CAL after edge 0 and SEL after the last edge belong to no modelled cycle
    assert differences(GOOD) == 0


def test_each_differing_cycle_counts_once():
    assert differences([GOOD[0], (1, 1, 1, 4097), GOOD[2], GOOD[3]]) == 1
    assert differences([GOOD[0], (1, 2, 0, 4097), GOOD[2], GOOD[3]]) == 1
    assert differences([(0, 1, 1, 99), GOOD[1], (2, 2, 0, -8192), GOOD[3]]) == 2


def test_a_missing_cycle_counts():
    assert differences(GOOD[:2] + GOOD[3:]) == 1


def test_store_entries_count():
    store = [(unit, 0, 0, 0) for unit in range(1, 8)]
    store[2] = (3, 5, 1, 1)
    assert differences(GOOD, store) == 1
    short = [(unit, 0, 0, 0) for unit in range(1, 7)]
    assert differences(GOOD, short) == 1


@pytest.mark.parametrize("text", [
    "0 1 0\nend\n",
    "0 1 0 x\nend\n",
    "store 1 0 0\nend\n",
    "failures = 0\nend\n",
])
def test_garbled_trace_is_an_error(text):
    with pytest.raises(logic.BenchError):
        logic.parse_trace(text, 1)


def test_trace_without_end_is_an_error():
    with pytest.raises(logic.BenchError):
        logic.parse_trace(trace_text(GOOD, end=False), 3)


def test_unknown_count_is_read_once():
    assert logic.parse_unknown("samples = 10\nunknown_outputs = 3\n") == 3
    for text in ("samples = 10\n", "unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs = x\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_unknown(text)


def test_stimulus_packs_enable_over_thermometer(tmp_path):
    path = tmp_path / "stimulus.hex"
    logic.write_stimulus(path, [1, 0, 1, 0], [7, 0, 2, 5])
    assert path.read_text().split() == ["ff", "00", "83", "1f"]
