"""Figures of the whole-modulator run: short-record SNDR and the swap path check.

Reads modulator.dat, written by the deck with one time column and then
CODE0..6, SEL0..2, SWAP, the spare's latched data and the eight park latches.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from coutrim import design, measure, modulator  # noqa: E402
from coutrim.sequencer import Sequencer  # noqa: E402

WARMUP = 96
RECORD = 256
CYCLES = WARMUP + RECORD
TONE = 1.0 / 256                              # cycles per clock
AMPLITUDE_DBFS = -3.0
FIRST_EDGE = 0.5                              # periods to the first rising edge
RESET_EDGES = 1                               # rising edges with RST_N low
COLUMNS = ["time"] + [f"code{i}" for i in range(7)] + ["sel0", "sel1", "sel2", "swap", "spare"] + \
          [f"park{j}" for j in range(8)]


def edges(count, offset=0.0):
    """Instants of rising edges 0 .. count-1, shifted by a fraction of a period."""
    return (FIRST_EDGE + offset + np.arange(count)) * design.PERIOD


def read_run(path):
    table = measure.read_columns(path, len(COLUMNS))
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def logic_at(run, supply, name, instants):
    return measure.bits(measure.sample_at(run["time"], run[name], instants), supply)


def codes(run, supply):
    """Thermometer counts of decisions 0 .. CYCLES-1, each read at the next rising edge."""
    instants = edges(CYCLES + 1)[1:]
    ones = sum(logic_at(run, supply, f"code{i}", instants) for i in range(7))
    return ones


def swap_errors(run, supply):
    """Cycles whose select, swap, park or spare data differ from the sequencer model.

    SWAP launched at rising edge n must act at falling edge n, together with the
    decision of edge n, which the logic reads as CODE at edge n + 1.
    """
    after_rise = edges(CYCLES, 0.25)
    after_fall = edges(CYCLES, 0.75)
    sel = sum(logic_at(run, supply, f"sel{i}", after_rise) << i for i in range(3))
    swap = logic_at(run, supply, "swap", after_rise)
    park = np.array([logic_at(run, supply, f"park{j}", after_fall) for j in range(8)])
    spare = logic_at(run, supply, "spare", after_fall)
    data = np.array([logic_at(run, supply, f"code{i}", after_fall) for i in range(7)])

    model = Sequencer()
    expected = [model.clock(True) for _ in range(CYCLES)]
    errors = 0
    for n in range(RESET_EDGES, CYCLES):
        want_sel, want_swap = expected[n - RESET_EDGES]
        want_park = np.zeros(8, dtype=int)
        if want_sel and want_swap:
            want_park[want_sel] = 1
        else:
            want_park[0] = 1
        wrong = sel[n] != want_sel or swap[n] != want_swap or np.any(park[:, n] != want_park)
        if want_sel and want_swap:
            wrong = wrong or spare[n] != data[want_sel - 1, n]
        errors += int(wrong)
    swaps = sum(swap for _, swap in expected[: CYCLES - RESET_EDGES])
    return errors, CYCLES - RESET_EDGES, swaps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    run = read_run(folder / "modulator.dat")
    ones = codes(run, supply)
    sndr = measure.sndr_short(2 * ones - design.UNITS, TONE, WARMUP)
    amplitude = design.UNITS * 10 ** (AMPLITUDE_DBFS / 20)
    ideal = modulator.run(CYCLES, amplitude, TONE, 2 * np.pi * TONE * FIRST_EDGE)
    errors, checked, swaps = swap_errors(run, supply)
    print(f"sndr_short_db = {sndr:.2f}")
    print(f"sndr_ideal_db = {measure.sndr_short(2 * ideal - design.UNITS, TONE, WARMUP):.2f}")
    print(f"swap_errors = {errors}")
    print(f"swap_cycles = {checked}")
    print(f"swap_ones = {swaps}")


if __name__ == "__main__":
    main()
