"""Block simulations that give the model its parameters at the run's corner, temperature and seed."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model_blocks"

PARTS = ("rc", "ota", "ota1_grid", "comparator", "dac", "dynamic", "noise")
ALL = PARTS
LOOP_PARTS = PARTS[:4]                        # enough for the benches that compare with the transistors

NOISE_TEMP = 105.0
UPDATE_STEP = 30.0                            # C between two updates of the trim code
BAND = (1e3, 320e3)
NOISE_STOP = 400e3                            # the decade sweep's last point must lie past the band
GBW_BAND = (20e6, 60e6)
QUANTIZER_STEP = 0.2                          # V between thresholds
THRESHOLDS = QUANTIZER_STEP * (np.arange(1, 8) - 4)      # V at OTA2's output
FIT_TERMS = ("v", "v2", "v3", "i", "i2", "i3", "vi")     # ota1_fit, after the constant ota1_offset_v

NOMINAL_RIN_HOT = 31.4e3                      # Ohm, Rin at 105 C, for the check that poly resistors make noise

# Time constants of the loop design at tt, 27 C, units with their switches
NOMINAL_RC = {
    ("r_in", "c_1"): 30e3 * 2.657e-12,
    ("r_u1", "c_1"): 157.45e3 * 2.657e-12,
    ("r_2", "c_2"): 34.79e3 * 1e-12,
    ("r_u2", "c_2"): 290.4e3 * 1e-12,
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*error|abort|timestep too small|singular|no convergence|failed|cannot|can't|not found|no such",
                     re.IGNORECASE)
INIT = "set num_threads=1\n"
CPU_SECONDS = {}                              # CPU time of each deck of the last measure()


class BlockError(RuntimeError):
    """A block simulation failed or gave an unusable result."""


# DECKS
def render(template, values):
    """Deck text with every @NAME@ replaced, refusing a placeholder left without a value."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"deck placeholders without a value: {sorted(set(left))}")
    return text


def run_deck(workdir, name, text):
    """Write and run one deck in batch mode and return its printed figures as name -> list of text."""
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(INIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {workdir / (name + '.log')}")
    return parse_log(log, name)


def parse_log(log, name="deck"):
    """Figures of a deck's log, refusing any error line and a log that never reached its end."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
        elif FAILURE.search(line) and not line.startswith("Circuit:"):
            raise BlockError(f"{name}: {line.strip()}")
    if figures.get("done") != ["1"]:
        raise BlockError(f"{name}: the deck did not run to its end")
    return figures


def number(figures, key, name="deck", index=0):
    """One finite number printed under key."""
    try:
        text = figures[key][index]
    except (KeyError, IndexError):
        raise BlockError(f"{name}: no value of {key}") from None
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{name}: {key} = {text} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name}: {key} = {text}")
    return value


def read_table(path, columns):
    """Rows of a wrdata file with exactly columns numbers each, all finite."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    with handle:
        for count, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise BlockError(f"{path}:{count}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BlockError(f"{path}:{count}: unreadable line") from None
    table = np.array(rows)
    if not rows or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: no data or non-finite values")
    return table


def header_value(header, pattern, what):
    """The one number that pattern finds in the run's header."""
    found = re.findall(pattern, Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{header}: expected one {what}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{header}: {what} {found[0]} is not a number") from None


def header_temp(header):
    return header_value(header, r"^\s*\.temp\s+(\S+)\s*$", ".temp line")


def header_supply(header):
    return header_value(header, r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", "vdd parameter")


# RC TRIM
def choose_temps(temp):
    """Temperatures at which the held code may have been chosen, by the 30 C update rule."""
    if temp > 27.0 + UPDATE_STEP:
        return [temp - UPDATE_STEP]
    if temp < 27.0 - UPDATE_STEP:
        return [temp + UPDATE_STEP]
    if temp == 27.0:
        return [27.0 + UPDATE_STEP, 27.0 - UPDATE_STEP]
    return [27.0]


def rc_residual_pct(values):
    """Worst error of the loop's time constants against their design values, in percent."""
    return max(100.0 * abs(values[r] * values[c] / nominal - 1.0) for (r, c), nominal in NOMINAL_RC.items())


def rc_candidates(figures, count, name="rc"):
    """Part values with the code of each candidate temperature, and the residual of each."""
    resistors = {key: number(figures, key, name) for key in ("r_in", "r_u1", "r_2", "r_u2")}
    candidates = []
    for index in range(count):
        values = dict(resistors)
        values.update({key: number(figures, key, name, index) for key in ("trim_code", "r_z", "c_1", "c_2")})
        if not all(values[key] > 0 for key in values if key != "trim_code"):
            raise BlockError(f"{name}: non-positive part value in candidate {index}")
        values["rc_residual_pct"] = rc_residual_pct(values)
        candidates.append(values)
    return candidates


def worst_candidate(candidates):
    """The candidate with the larger residual, the first of equals."""
    if not candidates:
        raise BlockError("no trim candidates")
    return max(candidates, key=lambda values: values["rc_residual_pct"])


def measure_rc(workdir, common, temp):
    temps = choose_temps(temp) + [NOISE_TEMP - UPDATE_STEP]
    block = (DECKS / "rc_candidate.inc").read_text()
    text = "".join(render(block, {"CHOOSE_TEMP": f"{t:g}", "INDEX": index, "RUN_TEMP": f"{temp:g}"})
                   for index, t in enumerate(temps))
    deck = render((DECKS / "rc.sp").read_text().replace("@CANDIDATES@", text), dict(common, RUN_TEMP=f"{temp:g}"))
    candidates = rc_candidates(run_deck(workdir, "rc", deck), len(temps))
    result = dict(worst_candidate(candidates[:-1]))
    result["trim_code"] = int(round(result["trim_code"]))
    result["noise_trim_code"] = int(round(candidates[-1]["trim_code"]))
    return result


# OTA GAIN
def one_pole(frequency, gain, band=GBW_BAND):
    """DC gain, gain-bandwidth of the one-pole fit over band, unity-gain frequency and the phase there.

    gain is complex, frequency ascending, and the first point stands for DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    dc = magnitude[0]
    if not np.all(np.isfinite(magnitude)) or dc <= 1.0:
        raise BlockError("open-loop gain is not above 1 at DC")
    if abs(magnitude[1] / dc - 1.0) > 1e-3:
        raise BlockError("open-loop gain is not flat at its lowest frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise BlockError("too few points in the gain-bandwidth band")
    ratio = dc / magnitude[inside]
    if np.any(ratio <= 1.0):
        raise BlockError("gain in the gain-bandwidth band is not below its DC value")
    poles = frequency[inside] / np.sqrt(ratio ** 2 - 1.0)
    gbw = dc * float(np.exp(np.mean(np.log(poles))))

    below = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if below.size == 0:
        raise BlockError("open-loop gain never falls through 1")
    k = below[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    unity = float(frequency[k] * (frequency[k + 1] / frequency[k]) ** share)
    phase = np.unwrap(np.angle(gain))
    phase_deg = float(np.degrees(phase[k] + share * (phase[k + 1] - phase[k])))
    return float(dc), gbw, unity, phase_deg


def ota_figures(table):
    result = {}
    for name, column in (("ota1", 1), ("ota2", 3)):
        gain = table[:, column] + 1j * table[:, column + 1]
        dc, gbw, unity, phase = one_pole(table[:, 0], gain)
        result[f"{name}_gain"] = dc
        result[f"{name}_gbw_hz"] = gbw
        result[f"{name}_unity_hz"] = unity
        result[f"{name}_phase_deg"] = phase
    return result


# OTA1 STATIC ERROR
GRID_SWING = (-0.6, 0.6, 0.2)                 # V differential at OTA1's output
GRID_CURRENT = (-24e-6, 24e-6, 12e-6)         # A, OTA1's differential pin current


def fit_basis(swing, current):
    v = np.asarray(swing, dtype=float)
    i = np.asarray(current, dtype=float)
    return np.column_stack([np.ones_like(v), v, v ** 2, v ** 3, i, i ** 2, i ** 3, v * i])


def fit_error(grid):
    """Least-squares constant and coefficients of FIT_TERMS, and the rms residual, for rows of swing,
    current and error.

    The current is scaled to 10 uA while fitting, so the problem stays well conditioned.
    """
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 2 or grid.shape[1] != 3 or len(grid) < 2 * (len(FIT_TERMS) + 1):
        raise BlockError("OTA1 grid must have three columns and enough rows to fit")
    if not np.all(np.isfinite(grid)):
        raise BlockError("OTA1 grid holds non-finite values")
    scale = 10e-6
    basis = fit_basis(grid[:, 0], grid[:, 1] / scale)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, grid[:, 2], rcond=None)
    if rank < basis.shape[1]:
        raise BlockError("OTA1 grid does not fix every fitted term")
    residual = grid[:, 2] - basis @ coefficients
    powers = np.array([0, 0, 0, 0, 1, 2, 3, 1])
    coefficients = coefficients / scale ** powers
    return float(coefficients[0]), coefficients[1:], float(np.sqrt(np.mean(residual ** 2)))


def grid_counts():
    swings = round((GRID_SWING[1] - GRID_SWING[0]) / GRID_SWING[2]) + 1
    currents = round((GRID_CURRENT[1] - GRID_CURRENT[0]) / GRID_CURRENT[2]) + 1
    return swings, currents


def read_grid(path):
    """Grid rows (swing, current, error) of the DC sweep, checked against the currents it was asked for."""
    table = read_table(path, 5)
    swing, current, error, asked = table[:, 1], table[:, 2], table[:, 3], table[:, 4]
    if np.max(np.abs(current - asked)) > 1e-3 * GRID_CURRENT[1]:
        raise BlockError(f"{path}: OTA1 current misses its set value")
    swings, currents = grid_counts()
    if len(table) != swings * currents:
        raise BlockError(f"{path}: {len(table)} grid points, expected {swings * currents}")
    return np.column_stack([swing, current, error])


def grid_values():
    swings, currents = grid_counts()
    return {"SWING_START": GRID_SWING[0], "SWING_STEP": GRID_SWING[2], "CURRENT_COUNT": currents,
            "CURRENT_START": GRID_CURRENT[0], "CURRENT_STEP": GRID_CURRENT[2], "GRID_LAST": swings * currents - 1}


# NOISE
def read_noise(path):
    """Frequency, input-referred density and input-referred density of each device, from wrdata with names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BlockError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for count, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BlockError(f"{path}:{count}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BlockError(f"{path}:{count}: unreadable line") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: non-finite noise")
    columns = dict(zip(names, table.T))
    for key in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if key not in columns:
            raise BlockError(f"{path}: no {key} column")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    devices = {name[len("onoise_"):]: (values / gain) ** 2 for name, values in columns.items()
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    return columns["frequency"], columns["inoise_spectrum"] ** 2, devices


def band_average(frequency, density, band=BAND):
    """Mean of a density over band, by trapezoids on a linear frequency axis; the band's ends are
    interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1]:
        raise BlockError("noise sweep does not cover the band")
    inside = (frequency > band[0]) & (frequency < band[1])
    ends = np.array(band, dtype=float)
    ends_density = np.exp(np.interp(np.log(ends), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    f = np.concatenate([[ends[0]], frequency[inside], [ends[1]]])
    d = np.concatenate([[ends_density[0]], density[inside], [ends_density[1]]])
    return float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(f)) / (f[-1] - f[0]))


NOISE_GROUPS = {                              # input-referred share, by device name
    "rin": ("xnet1.xrin",),
    "outer_dac": ("xouter.",),
    "ota1": ("xota1.",),
    "bank1": ("xnet1.xc1",),
    "second_integrator": ("xint2.", "xinner."),
    "references": ("xbias.",),
}


def device_totals(devices):
    """Only each device's total, without the named parts (thermal, flicker and so on) printed beside it."""
    names = set(devices)
    totals = {}
    for name in names:
        stems = [name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]]
        if not any(stem != name and stem in names for stem in stems):
            totals[name] = devices[name]
    return totals


def noise_groups(frequency, devices):
    """Band-averaged input-referred density of each group; a device in no group goes to 'other'."""
    totals = {name: 0.0 for name in list(NOISE_GROUPS) + ["other"]}
    for device, density in device_totals(devices).items():
        group = next((name for name, keys in NOISE_GROUPS.items() if any(key in device for key in keys)), "other")
        totals[group] += band_average(frequency, density)
    return totals


def thermal_v2_hz(resistance, temp_c):
    """Differential input density of a resistor of this value on each side."""
    return 2.0 * 4.0 * 1.380649e-23 * (temp_c + 273.15) * resistance


# CHAIN DECK
def trim_levels(code, supply):
    return {f"NOISE_BIT{bit}": f"{supply * ((code >> bit) & 1):g}" for bit in range(4)}


def measure_chain(workdir, common, parts, trim_code, noise_trim_code, supply):
    """OTA gains, OTA1's static error grid and the front-end noise from one deck, as parts asks."""
    controls = [name for name in ("ota", "ota1_grid", "noise") if name in parts]
    if not controls:
        return {}
    values = dict(common, TRIM_CODE=trim_code, NOISE_TEMP=f"{NOISE_TEMP:g}", NOISE_POINTS=10,
                  BAND_START=f"{BAND[0]:g}", BAND_STOP=f"{NOISE_STOP:g}", **grid_values(),
                  **trim_levels(noise_trim_code, supply))
    control = "".join((DECKS / f"{name}.ctl").read_text() for name in controls)
    run_deck(workdir, "chain", render((DECKS / "chain.sp").read_text().replace("@CONTROL@", control), values))
    out = Path(workdir)
    result = {}
    if "ota" in parts:
        result.update(ota_figures(read_table(out / "ota_ac.dat", 5)))
    if "ota1_grid" in parts:
        grid = read_grid(out / "ota1_grid.dat")
        offset, coefficients, rms = fit_error(grid)
        result["ota1_grid"] = grid
        result["ota1_offset_v"] = offset
        result["ota1_fit"] = coefficients
        result["ota1_fit_rms_v"] = rms
    if "noise" in parts:
        frequency, density, devices = read_noise(out / "noise.dat")
        groups = noise_groups(frequency, devices)
        result["noise_v2_hz"] = band_average(frequency, density)
        for name, value in groups.items():
            result[f"noise_{name}_v2_hz"] = value
        expected = thermal_v2_hz(NOMINAL_RIN_HOT, NOISE_TEMP)
        if not 0.7 < groups["rin"] / expected < 1.4:
            raise BlockError(f"Rin gives {groups['rin']:.3g} V^2/Hz of noise against {expected:.3g} expected")
    return result


# QUANTIZER
SEARCH_START = 0.256                          # V, first step; reaches a comparator wired 0.4 V off
SEARCH_STEPS = 9                              # down to 1 mV
# V about the value found, one level a clock edge. A comparator can trip up to about 2 mV away from
# its last search decision once the large steps of the search have settled inside it, so the
# staircase reaches 4.5 mV either way.
STAIR_UP = np.arange(-4.5, 4.6, 1.0) * 1e-3
STAIR_DOWN = np.arange(3.5, -4.6, -1.0) * 1e-3
CLOCK_PERIOD = 48.828125e-9
SET_DELAY = 20e-9                             # a level changes this long after the edge before its own
DECIDED = 15e-9                               # decisions are read this long after their edge


def staircase():
    """Staircase levels per clock edge, starting with the first edge after the search."""
    return np.concatenate([STAIR_UP, STAIR_DOWN])


def edge_time(edge):
    """Nominal rising edge of the clock source, edges counted from 1."""
    return (np.asarray(edge) - 0.5) * CLOCK_PERIOD


def staircase_pwl():
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(staircase()):
        edge = SEARCH_STEPS + 1 + index
        start = float(edge_time(edge - 1)) + SET_DELAY
        points += [(start, previous), (start + 1e-9, level)]
        previous = level
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def stop_time():
    return float(edge_time(SEARCH_STEPS + len(staircase()))) + DECIDED + 5e-9


def trip_points(inputs, decisions):
    """Rising and falling trip points from the staircase's inputs and decisions, one comparator.

    inputs and decisions hold one value per staircase edge: the rising run first, then the falling one.
    Each run must start on one side of the trip point and end on the other. A comparator whose
    decisions go back and forth near its trip point is taken where its lows and highs balance: the
    rising trip point lies after as many levels as the run has lows, the falling one after as many as
    it has highs, which is the edge where a single step would be.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    up = len(STAIR_UP)
    rising, falling = decisions[:up], decisions[up - 1:]
    if rising[0] != 0 or rising[-1] != 1:
        raise BlockError(f"rising staircase does not trip: decisions {rising.tolist()}")
    if falling[0] != 1 or falling[-1] != 0:
        raise BlockError(f"falling staircase does not trip: decisions {falling.tolist()}")
    first_high = int(np.sum(rising == 0))
    rise = 0.5 * (inputs[first_high - 1] + inputs[first_high])
    first_low = up - 1 + int(np.sum(falling == 1))
    fall = 0.5 * (inputs[first_low - 1] + inputs[first_low])
    return rise, fall


def quantizer_figures(table, supply):
    """Offsets and hysteresis of the seven comparators from the transient's table."""
    time = table[:, 0]
    edges = SEARCH_STEPS + 1 + np.arange(len(staircase()))
    before = edge_time(edges) - 1e-9
    after = edge_time(edges) + DECIDED
    if before[0] < time[0] or after[-1] > time[-1]:
        raise BlockError("quantizer transient does not reach its last decision")
    offsets, hysteresis = [], []
    for index in range(7):
        levels = np.interp(after, time, table[:, 1 + index])
        unsure = (levels > supply / 3) & (levels < 2 * supply / 3)
        if unsure.any():
            raise BlockError(f"comparator {index + 1} has no clear decision at {int(unsure.sum())} edges")
        inputs = np.interp(before, time, table[:, 8 + index])
        try:
            rise, fall = trip_points(inputs, (levels > supply / 2).astype(int))
        except BlockError as error:
            raise BlockError(f"comparator {index + 1}: {error}") from None
        offsets.append(0.5 * (rise + fall) - THRESHOLDS[index])
        hysteresis.append(rise - fall)
    return np.array(offsets), np.array(hysteresis)


def quantizer_wiring(path=ROOT / "spice/quantizer.sp"):
    """Ladder and comparator lines for the quantizer deck, with the quantizer's own wiring.

    Each comparator k gets its own inputs (inpk, innk) and output dk; its threshold inputs and the
    ladder's taps are those of the quantizer subcircuit.
    """
    text = Path(path).read_text()
    body = re.search(r"^\.subckt quantizer .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BlockError(f"{path}: no quantizer subcircuit")
    ladder = re.findall(r"^Xladder\s+(.*)\s+ladder\s*$", body.group(0), re.M | re.I)
    comparators = dict(re.findall(r"^X([1-7])\s+INP\s+INN\s+(\S+\s+\S+)\s+CK\s+D\1\s+QB\1\s+IB\1\s+VDDA\s+VSSA"
                                  r"\s+comparator\s*$", body.group(0), re.M | re.I))
    if len(ladder) != 1 or sorted(comparators) != [str(k) for k in range(1, 8)]:
        raise BlockError(f"{path}: expected one ladder and comparators 1 to 7, found {len(ladder)} and "
                         f"{sorted(comparators)}")

    def net(name):
        return "0" if name.upper() == "VSSA" else name.lower()

    lines = [f"xladder {' '.join(net(name) for name in ladder[0].split())} ladder"]
    comparator_lines = [f"x{k} inp{k} inn{k} {' '.join(net(n) for n in comparators[str(k)].split())} ck d{k} qb{k} "
                        f"ib{k} vdda 0 comparator" for k in range(1, 8)]
    return lines[0], "\n".join(comparator_lines)


def measure_quantizer(workdir, common, supply):
    ladder, comparators = quantizer_wiring()
    values = dict(common, SEARCH_STEPS=SEARCH_STEPS, SEARCH_START=f"{SEARCH_START:g}",
                  STAIRCASE=staircase_pwl(), STOP=f"{stop_time():.6e}", LADDER=ladder, COMPARATORS=comparators)
    figures = run_deck(workdir, "quantizer", render((DECKS / "quantizer.sp").read_text(), values))
    taps = np.array([number(figures, "tap", "quantizer", index) for index in range(7)])
    if np.any(np.abs(taps - THRESHOLDS) > 0.25 * QUANTIZER_STEP):
        raise BlockError(f"quantizer: ladder taps {taps} are far from their thresholds")
    offsets, hysteresis = quantizer_figures(read_table(Path(workdir) / "quantizer.dat", 15), supply)
    return {"comparator_offset_v": offsets, "comparator_offset_tap_v": offsets + THRESHOLDS - taps,
            "comparator_hysteresis_v": hysteresis, "ladder_threshold_v": taps}


# DAC UNITS
def unit_errors(table):
    """Outer and inner unit errors against their own means, and the reference span at step 0.

    Rows are the 24 steps of the DC sweep: outer unit k low and high at steps 2k and 2k + 1, then the
    inner units turned high one by one from step 16.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (24, 4) or not np.allclose(table[:, 0], np.arange(24)):
        raise BlockError("DAC sweep must hold steps 0 to 23 with three values each")
    outer = (table[1:16:2, 1] - table[0:16:2, 1]) / 4.0
    inner = np.diff(table[16:24, 2]) / 4.0
    for name, units in (("outer", outer), ("inner", inner)):
        if np.any(units <= 0.1 * np.abs(units).max()) or units.mean() < 1e-7:
            raise BlockError(f"{name} unit currents are not all positive: {units}")
    return outer / outer.mean() - 1.0, inner / inner.mean() - 1.0, outer, inner, float(table[0, 3])


def measure_dac(workdir, common):
    run_deck(workdir, "dac", render((DECKS / "dac.sp").read_text(), common))
    outer_error, inner_error, outer, inner, span = unit_errors(read_table(Path(workdir) / "dac.dat", 4))
    return {"outer_unit_error": outer_error, "inner_unit_error": inner_error,
            "outer_unit_a": float(outer.mean()), "inner_unit_a": float(inner.mean()), "ref_gain": span / 0.6}


# DYNAMIC OUTER DAC
D_DELAY = 1e-9                                # comparator outputs change this long after the rising edge
D_EDGE = 200e-12


def dynamic_post():
    """The dac_dynamic testbench's own schedule and measurement."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("dac_dynamic_post", ROOT / "benches" / "dac_dynamic_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def driven_levels(times, levels, edge):
    points = [(0.0, levels[0])]
    previous = levels[0]
    for time, level in zip(times[1:], levels[1:]):
        if level != previous:
            points += [(time, previous), (time + edge, level)]
            previous = level
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def dynamic_pattern(post):
    code, level, swap, _ = post.schedule()
    period = CLOCK_PERIOD
    cycles = np.arange(len(code))
    decided = (cycles + 0.5) * period + D_DELAY
    sources = []
    for unit in range(1, 8):
        levels = ["{vdd}" if value >= unit else "0" for value in code]
        sources.append(post.pwl_source(f"vd{unit}", f"d{unit}_src", driven_levels(decided, levels, D_EDGE)))
    per_unit = post.INPUT_PER_UNIT / 2
    inputs = [f"{post.SOURCE_LEVEL + sign * value * per_unit:.6g}" for sign in (1, -1) for value in level]
    half = len(level)
    sources.append(post.pwl_source("vinp", "inp_src", driven_levels((cycles + 1) * period, inputs[:half], 1e-9)))
    sources.append(post.pwl_source("vinn", "inn_src", driven_levels((cycles + 1) * period, inputs[half:], 1e-9)))
    bits = ["{vddd}" if bit else "0" for bit in swap]
    sources.append(post.pwl_source("vswap", "swap_src", driven_levels((cycles + 0.5) * period + 0.3e-9, bits, 1e-9)))
    # The last code is never measured, and the last window ends a quarter period before the end of the
    # schedule, so the run stops at that end.
    return "\n".join(sources), len(code) * period


def measure_dynamic(workdir, common, trim_code, supply):
    post = dynamic_post()
    pattern, stop = dynamic_pattern(post)
    values = dict(common, TRIM_CODE=trim_code, PATTERN=pattern, STOP=f"{stop:.6e}")
    run_deck(workdir, "dynamic", render((DECKS / "dynamic.sp").read_text(), values))
    try:
        run = post.read_run(Path(workdir) / "dynamic.dat")
        code, level, swap, name = post.schedule()
        post.check_codes(run, supply, code, swap)
        step, start = post.windows(run, len(code) - 1)
        code, level, swap, name = code[:-1], level[:-1], swap[:-1], name[:-1]
        residual, rises, falls, events = post.unit_charges(step, start, code, level, swap, name)
        _, activity_ppm, held, _ = post.reference_figures(run, name, rises, falls)
        transition = post.transition_charge(residual, rises, falls, name)
        park, back, _ = post.swap_charge(residual, swap, events, name)
    except ValueError as error:
        raise BlockError(f"dynamic: {error}") from None
    return {"transition_ppm": 1e6 * transition, "ref_activity_ppm": float(activity_ppm),
            "swap_ppm": 1e6 * max(abs(park), abs(back)), "swap_park_ppm": 1e6 * park,
            "swap_return_ppm": 1e6 * back}


# ALL BLOCKS
def measure(workdir, header, netlist, parts=ALL):
    """Figures of the blocks that parts names, simulated through the run's header and netlist.

    Decks and their outputs are written in workdir. Any failed simulation or unusable value raises
    BlockError.
    """
    parts = tuple(parts)
    unknown = sorted(set(parts) - set(PARTS))
    if unknown or not parts:
        raise BlockError(f"unknown or no parts: {unknown}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path}: no such file")
    common = {"HEADER": Path(header).resolve(), "NETLIST": Path(netlist).resolve(), "ROOT": ROOT}
    temp, supply = header_temp(header), header_supply(header)
    CPU_SECONDS.clear()

    result, rc = {}, {}
    if set(parts) & {"rc", "ota", "ota1_grid", "noise", "dynamic"}:
        rc = measure_rc(workdir, common, temp)
        if "rc" in parts:
            result.update(rc)
    if set(parts) & {"ota", "ota1_grid", "noise"}:
        result.update(measure_chain(workdir, common, parts, rc["trim_code"], rc["noise_trim_code"], supply))
    if "comparator" in parts:
        result.update(measure_quantizer(workdir, common, supply))
    if "dac" in parts:
        result.update(measure_dac(workdir, common))
    if "dynamic" in parts:
        result.update(measure_dynamic(workdir, common, rc["trim_code"], supply))

    for key, value in result.items():
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise BlockError(f"{key} is not finite: {value}")
    return result


def format_figures(figures):
    """Lines of name = value, one per array element as name_k."""
    lines = []
    for key, value in figures.items():
        array = np.asarray(value, dtype=float)
        if array.ndim == 0:
            lines.append(f"{key} = {float(array):.6g}")
        elif key == "ota1_grid":
            continue
        else:
            lines += [f"{key}_{index} = {element:.6g}" for index, element in enumerate(array.ravel())]
    return lines


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(description="block figures of the model at the run's corner")
    parser.add_argument("--parts", default=",".join(ALL))
    options = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"blocks: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder / "blocks", header, netlist, options.parts.split(","))
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for line in format_figures(figures):
        print(line)
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
