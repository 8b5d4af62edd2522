"""Spread of single estimates of the calibration model on the ideal loop with unit errors.

python3 benches/calibration_spread.py [frames] [tone_hz] [set_bits] [seed]
"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from coutrim import calibration, design, unit_loop  # noqa: E402


def measure(frames=4, tone_hz=80e3, set_bits=20, seed=1, sigma=0.01, dbfs=-3.0):
    rng = np.random.default_rng(seed)
    errors = rng.normal(0.0, sigma, 8)
    loop = unit_loop.UnitLoop(errors, 7.0 * 10.0 ** (dbfs / 20.0), tone_hz / design.CLOCK_HZ, rng.uniform(0, 2 * np.pi))
    model = calibration.Calibrator(set_bits)
    chunk = 1 << set_bits
    loop_time = model_time = 0.0
    for _ in range(7 * frames + 1):
        sel, swap = model.sequence(1, chunk)
        start = time.process_time()
        count = loop.run(sel, swap)
        loop_time += time.process_time() - start
        start = time.process_time()
        model.update(count, sel, swap, np.ones(chunk, dtype=np.int8))
        model.correct(count, sel, swap)
        model_time += time.process_time() - start
    truth = errors[1:] - errors[0]
    misses = np.array([estimate / 2.0 ** calibration.ERROR_FRAC - truth[unit - 1] for unit, estimate in model.estimates])
    cycles = (7 * frames + 1) * chunk
    return misses, loop_time / cycles, model_time / cycles


def main():
    frames = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    tone_hz = float(sys.argv[2]) if len(sys.argv) > 2 else 80e3
    set_bits = int(sys.argv[3]) if len(sys.argv) > 3 else 20
    seed = int(sys.argv[4]) if len(sys.argv) > 4 else 1
    misses, loop_cost, model_cost = measure(frames, tone_hz, set_bits, seed)
    print(f"estimates {len(misses)}, mean {100 * misses.mean():+.4f} %, spread {100 * misses.std(ddof=1):.4f} % "
          f"(of a unit), loop {1e9 * loop_cost:.0f} ns and calibration {1e9 * model_cost:.1f} ns a cycle")


if __name__ == "__main__":
    main()
