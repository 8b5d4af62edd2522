"""cal_loss_2pct over several trajectories of one stored sample: the case of slow, mismatch sample 3.

The blocks and the unit draw stay those of the case; each trajectory is another noise realisation of
every modulator (runs.linearity's trajectory). Prints each trajectory's figure, the worst and how
many exceed the row's 2 dB; a failed run or a garbled case stops it with an error.
"""

import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from coutrim import circuit, runs  # noqa: E402
from model import REQUIRED  # noqa: E402

LIMIT_DB = 2.0
TRAJECTORIES = 6                              # about 12 s of CPU each
WORKERS = 2


def load(path):
    """Blocks and seed of a stored case; a missing or garbled figure stops."""
    case = json.loads(Path(path).read_text())
    if not isinstance(case, dict) or "blocks" not in case or "seed" not in case:
        raise ValueError(f"{path}: a case holds blocks and seed")
    return circuit.Blocks.from_figures(case["blocks"], required=REQUIRED), int(case["seed"])


def one(args):
    path, trajectory = args
    base, seed = load(path)
    result = runs.linearity(base, seed, trajectory=trajectory, mismatch=(0.02,))
    return trajectory, result.figures


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "tests" / "cases" / "cal_loss_slow3.json")
    count = int(sys.argv[2]) if len(sys.argv) > 2 else TRAJECTORIES
    load(path)
    losses = []
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for trajectory, figures in pool.map(one, [(path, t) for t in range(count)]):
            loss = figures["cal_loss_2pct_db"]
            losses.append(loss)
            print(f"trajectory {trajectory}: cal_loss_2pct_db {loss:.2f} sndr_free_db {figures['sndr_free_db']:.2f} "
                  f"sndr_cal_2pct_db {figures['sndr_cal_2pct_db']:.2f} residual_2pct_ppm "
                  f"{figures['residual_2pct_ppm']:.0f}", flush=True)
    worst = float(np.max(losses))
    print(f"worst_cal_loss_2pct_db = {worst:.2f}")
    print(f"over_limit_count = {sum(loss > LIMIT_DB for loss in losses)}")
    print(f"trajectories = {count}")


if __name__ == "__main__":
    main()
