"""Logic bench of coutrim_cal: Icarus against the bit-true model on the cases of tests/cases, and the reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/logic_cases.json"
SET_BITS = 10
TAIL_CYCLES = 64                              # CAL_EN low at the end of a case, so every finish has written

sys.path.insert(0, str(ROOT / "model"))


class BenchError(Exception):
    pass


def thermometer(count):
    return (1 << int(count)) - 1


def build_case(case, set_bits=SET_BITS):
    """CAL_EN and counts of a case, and what the model expects: SEL, SWAP, Y_CAL and the store."""
    import numpy as np

    from coutrim import calibration, unit_loop

    amplitude = 7.0 * 10.0 ** (case["amplitude_dbfs"] / 20.0) if "amplitude_dbfs" in case else 0.0
    freq = case.get("freq_hz", 0.0) / calibration.design.CLOCK_HZ
    loop = unit_loop.UnitLoop(case["unit_errors"], amplitude, freq, case.get("phase", 0.0))
    model = calibration.Calibrator(set_bits)

    segments = list(case["segments"]) + [{"cycles": TAIL_CYCLES, "cal_en": 0}]
    cal_en, counts, sels, swaps = [], [], [], []
    for segment in segments:
        enable = np.full(segment["cycles"], segment["cal_en"], dtype=np.int8)
        sel, swap = model.sequence(enable)
        loop.offset = segment.get("offset", 0.0)
        counts.append(loop.run(sel, swap))
        cal_en.append(enable)
        sels.append(sel)
        swaps.append(swap)
    cal_en, counts = np.concatenate(cal_en), np.concatenate(counts)
    sel, swap = np.concatenate(sels), np.concatenate(swaps)

    model.update(counts, sel, swap, cal_en)
    y_cal = model.correct(counts, sel, swap)
    store = [(unit, int(model.errors[unit - 1]), int(model.valid[unit - 1]), int(model.frames[unit - 1]))
             for unit in range(1, 8)]
    return {"cal_en": cal_en, "counts": counts, "sel": sel, "swap": swap, "y_cal": y_cal, "store": store}


def write_stimulus(path, cal_en, counts):
    with open(path, "w") as handle:
        for enable, count in zip(cal_en, counts):
            handle.write(f"{(int(enable) << 7) | thermometer(count):02x}\n")


def parse_trace(text, cycles):
    """Rows (sel, swap, y_cal) after edges 0..cycles and the store; any other line is an error."""
    rows, store, ended = {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields == ["end"]:
            ended = True
        elif len(fields) == 5 and fields[0] == "store" and all(re.fullmatch(r"-?\d+", f) for f in fields[1:]):
            unit, error, valid, frames = (int(f) for f in fields[1:])
            store[unit] = (unit, error, valid, frames)
        elif len(fields) == 4 and all(re.fullmatch(r"-?\d+", f) for f in fields):
            edge, sel, swap, y_cal = (int(f) for f in fields)
            rows[edge] = (sel, swap, y_cal)
        else:
            raise BenchError(f"trace line {number} not understood: {line!r}")
    if not ended:
        raise BenchError("trace has no end line")
    return rows, store


def count_differences(expected, rows, store):
    """Cycles whose SEL, SWAP or Y_CAL differ from the model, missing cycles included, plus store entries."""
    cycles = len(expected["sel"])
    failures = 0
    for edge in range(cycles + 1):
        # Y_CAL after edge n + 1 belongs to the code of cycle n; edge 0 carries no modelled Y_CAL
        want_sel = int(expected["sel"][edge]) if edge < cycles else None
        want_swap = int(expected["swap"][edge]) if edge < cycles else None
        want_y = int(expected["y_cal"][edge - 1]) if edge > 0 else None
        if edge not in rows:
            failures += 1
            continue
        sel, swap, y_cal = rows[edge]
        if (want_sel is not None and (sel, swap) != (want_sel, want_swap)) or (want_y is not None and y_cal != want_y):
            failures += 1
    for entry in expected["store"]:
        if store.get(entry[0]) != entry:
            failures += 1
    return failures


def parse_unknown(text):
    """The reset test's count; a missing or repeated line is an error."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("reset test printed no single unknown_outputs line")
    return int(found[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_tb(workdir, top_file, output, defines=()):
    command = [tool("iverilog"), "-g2012", *defines, "-o", str(output), str(ROOT / "rtl/coutrim_cal.sv"), str(top_file)]
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")


def run_cases(workdir, cases):
    binary = workdir / "trace.vvp"
    compile_tb(workdir, ROOT / "tb/coutrim_cal_trace_tb.sv", binary, [f"-Pcoutrim_cal_trace_tb.SET_BITS={SET_BITS}"])
    total = 0
    for case in cases:
        expected = build_case(case)
        cycles = len(expected["counts"])
        stimulus, trace = workdir / f"{case['name']}.hex", workdir / f"{case['name']}.trace"
        write_stimulus(stimulus, expected["cal_en"], expected["counts"])
        run = subprocess.run([tool("vvp"), "-n", str(binary), f"+stimulus={stimulus}", f"+trace={trace}",
                              f"+cycles={cycles}"], cwd=workdir, capture_output=True, text=True)
        if run.returncode != 0 or not trace.exists():
            raise BenchError(f"vvp failed on {case['name']}:\n{run.stdout}{run.stderr}")
        rows, store = parse_trace(trace.read_text(), cycles)
        failures = count_differences(expected, rows, store)
        errors = " ".join(f"{entry[1]}" for entry in expected["store"])
        print(f"case {case['name']}: {cycles} cycles, {failures} differences, stored errors {errors}")
        total += failures
    return total


def run_reset(workdir):
    binary = workdir / "reset.vvp"
    compile_tb(workdir, ROOT / "tb/coutrim_cal_reset_tb.sv", binary)
    run = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the reset test:\n{run.stdout}{run.stderr}")
    return parse_unknown(run.stdout)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    workdir.mkdir(parents=True, exist_ok=True)
    # Numba's compiled kernels go to the run's own folder.
    os.environ["NUMBA_CACHE_DIR"] = str(workdir / "numba")
    try:
        cases = json.loads(CASES.read_text())["cases"]
        if not cases:
            raise BenchError("no cases")
        failures = run_cases(workdir, cases)
        unknown = run_reset(workdir)
    except (BenchError, OSError, KeyError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
