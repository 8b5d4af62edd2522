"""Model against the whole transistor modulator: mean output codes over 128 cycles.

Command bench. `agree.py dc` takes the differential input from SIGNOFF_VIN, `agree.py sine` runs
-3 dBFS at fs/256 and compares four 32-cycle block means. Both print code_diff_lsb.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from coutrim import blocks, circuit, design, measure, simulate  # noqa: E402
from coutrim.sequencer import Sequencer  # noqa: E402

WARMUP = 24
RECORD = 128
BLOCK = 32
CYCLES = WARMUP + RECORD
TONE = 1.0 / 256                              # cycles a period
AMPLITUDE = 0.8 * 10 ** (-3 / 20)             # V differential
FIRST_EDGE = 0.5                              # periods to the first rising edge
RESET_EDGES = 1
SOURCE_OHMS = 50.0                            # the bench's input driver, each side
PARTS = ("rc", "ota", "comparator", "dac")
SAVED = [f"code{i}" for i in range(7)]


def deck(header, netlist, amplitude, offset):
    stop = (FIRST_EDGE + CYCLES + 0.5) * design.PERIOD
    return f"""* Coutrim whole modulator for the model comparison
.include {header}
.include {netlist}
.include {ROOT}/spice/coutrim.sp

.param period = {design.PERIOD!r}
.param tone = {{1 / (256 * period)}}
.param amplitude = {0.5 * amplitude!r}
.param offset = {offset!r}
.param edge = 150p

.include {ROOT}/benches/modulator_bench.inc
.model cal_cosim d_cosim simulation = "{ROOT}/build/rtl/coutrim_cal_cosim.so"

.control
set num_threads=1
set xtrtol=7
save i(vdda) {' '.join(SAVED)}
tran 3.0517578125n {stop!r}
.include {ROOT}/benches/modulator_start.inc
linearize {' '.join(SAVED)}
set wr_singlescale
wrdata agree.dat {' '.join(SAVED)}
quit 0
.endc
.end
"""


def transistor_counts(folder, header, netlist, supply, amplitude, offset):
    """Thermometer counts of decisions 0 .. CYCLES-1 of the transistor modulator."""
    path = folder / "agree.sp"
    path.write_text(deck(header, netlist, amplitude, offset))
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
                                       f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    with open(folder / "agree.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}), see {folder / 'agree.log'}")
    table = measure.read_columns(folder / "agree.dat", 1 + len(SAVED))
    time = table[:, 0]
    instants = (FIRST_EDGE + np.arange(1, CYCLES + 1)) * design.PERIOD
    return sum(measure.bits(measure.sample_at(time, table[:, 1 + i], instants), supply) for i in range(7))


def model_counts(model_blocks, amplitude, offset):
    """The same run in the model: reset DACs at code 0, the sequencer out of reset after one edge."""
    sequencer = Sequencer()
    pairs = [(0, 0)] * RESET_EDGES + [sequencer.clock(True) for _ in range(CYCLES - RESET_EDGES)]
    sel = np.array([p[0] for p in pairs], dtype=np.int8)
    swap = np.array([p[1] for p in pairs], dtype=np.int8)

    loop = simulate.Loop(model_blocks)
    loop.reset(first_ones=0)
    lead = simulate.sine_stimulus(1, -1, amplitude, TONE, 2 * np.pi * TONE * FIRST_EDGE)
    loop.prelude(lead[0, 2] + 0.5 * offset, lead[0, 3] + 2.0 * offset)
    stimulus = simulate.sine_stimulus(CYCLES, 0, amplitude, TONE, 2 * np.pi * TONE * FIRST_EDGE, offset)
    return simulate.popcount(loop.run(stimulus, sel, swap))


def difference(transistor, model, mode):
    """Largest difference of record means, in LSB of the 3-bit code."""
    transistor = np.asarray(transistor, dtype=float)[WARMUP:]
    model = np.asarray(model, dtype=float)[WARMUP:]
    if len(transistor) != RECORD or len(model) != RECORD:
        raise ValueError("record length")
    size = RECORD if mode == "dc" else BLOCK
    means = [transistor.reshape(-1, size).mean(axis=1), model.reshape(-1, size).mean(axis=1)]
    return float(np.max(np.abs(means[0] - means[1]))), means


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("dc", "sine"):
        raise SystemExit("usage: agree.py dc|sine")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    offset = float(os.environ["SIGNOFF_VIN"]) if mode == "dc" else 0.0
    amplitude = 0.0 if mode == "dc" else AMPLITUDE

    figures = blocks.measure(folder / "blocks", header, netlist, parts=PARTS)
    model_blocks = circuit.Blocks.from_figures(figures)
    model_blocks.r_in += SOURCE_OHMS
    model = model_counts(model_blocks, amplitude, offset)
    transistor = transistor_counts(folder, header, netlist, supply, amplitude, offset)

    diff, means = difference(transistor, model, mode)
    for name, values in zip(("transistor", "model"), means):
        for index, value in enumerate(values):
            print(f"{name}_mean{index} = {value:.4f}")
    print(f"code_diff_lsb = {diff:.4f}")


if __name__ == "__main__":
    main()
