import numpy as np
import pytest

from coutrim import blocks
from coutrim.blocks import BlockError


# DECK TEXT AND LOGS
def test_render_fills_and_refuses_leftovers():
    assert blocks.render("a @X@ b @X@", {"X": 3}) == "a 3 b 3"
    with pytest.raises(BlockError):
        blocks.render("a @X@ @Y@", {"X": 3})


def test_log_figures_are_read():
    log = "Circuit: a title with error in it\nr_in = 30000\nr_in = 31000\nNote: fine\ndone = 1\n"
    figures = blocks.parse_log(log)
    assert blocks.number(figures, "r_in") == 30000.0
    assert blocks.number(figures, "r_in", index=1) == 31000.0


@pytest.mark.parametrize("log", [
    "r_in = 30000\n",                                       # never reached its end
    "Error: no such vector foo\nr_in = 1\ndone = 1\n",
    "doAnalyses: TRAN:  Timestep too small\ndone = 1\n",
    "rc: reference measurement failed\ndone = 1\n",
])
def test_failed_logs_are_refused(log):
    with pytest.raises(BlockError):
        blocks.parse_log(log)


def test_missing_or_garbled_numbers_are_refused():
    figures = blocks.parse_log("a = nan\nb = 1.2.3\nc = \ndone = 1\n")
    for key in ("a", "b", "c", "d"):
        with pytest.raises(BlockError):
            blocks.number(figures, key)


def test_tables_refuse_garbled_rows(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("1 2 3\n4 5 6\n")
    assert blocks.read_table(path, 3).shape == (2, 3)
    for text in ("1 2 3\n4 5\n", "1 2 3\n4 x 6\n", "1 2 nan\n", ""):
        path.write_text(text)
        with pytest.raises(BlockError):
            blocks.read_table(path, 3)
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "none.dat", 3)


def test_header_values(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 105\n.param vdd=1.98\n.param vddd=1.8\n")
    assert blocks.header_temp(header) == 105.0
    assert blocks.header_supply(header) == 1.98
    header.write_text(".param vdd=1.98\n")
    with pytest.raises(BlockError):
        blocks.header_temp(header)


# RC TRIM
def test_update_rule_temperatures():
    assert blocks.choose_temps(105.0) == [75.0]
    assert blocks.choose_temps(-20.0) == [10.0]
    assert blocks.choose_temps(27.0) == [57.0, -3.0]
    assert blocks.choose_temps(40.0) == [27.0]


def test_residual_is_the_worst_time_constant():
    values = {"r_in": 30e3, "r_u1": 157.45e3, "r_2": 34.79e3, "r_u2": 290.4e3, "c_1": 2.657e-12, "c_2": 1e-12}
    assert blocks.rc_residual_pct(values) == pytest.approx(0.0, abs=1e-9)
    values["c_2"] = 1.03e-12
    values["r_in"] = 30e3 * 0.98
    assert blocks.rc_residual_pct(values) == pytest.approx(3.0)


def test_worst_candidate_in_both_orders():
    low = {"trim_code": 6, "rc_residual_pct": 1.0}
    high = {"trim_code": 7, "rc_residual_pct": 2.5}
    assert blocks.worst_candidate([low, high])["trim_code"] == 7
    assert blocks.worst_candidate([high, low])["trim_code"] == 7
    with pytest.raises(BlockError):
        blocks.worst_candidate([])


# OTA GAIN
def two_pole(frequency, dc=1000.0, gbw=60e6, second=300e6):
    s = 1j * frequency
    return dc / ((1 + s * dc / gbw) * (1 + s / second))


def test_one_pole_fit_known_answer():
    frequency = np.logspace(1, 9.3, 84)
    dc, gbw, unity, phase = blocks.one_pole(frequency, two_pole(frequency))
    assert dc == pytest.approx(1000.0, rel=1e-4)
    assert gbw == pytest.approx(60e6, rel=0.02)
    assert 40e6 < unity < 60e6
    assert -180.0 < phase < -90.0


def test_one_pole_fit_refuses_bad_curves():
    frequency = np.logspace(1, 9.3, 84)
    with pytest.raises(BlockError):
        blocks.one_pole(frequency, two_pole(frequency, gbw=1e12, second=1e15))    # never falls through 1
    droop = two_pole(frequency) * np.where(frequency < 11, 1.0, 0.5)
    with pytest.raises(BlockError):
        blocks.one_pole(frequency, droop)
    with pytest.raises(BlockError):
        blocks.one_pole(frequency, 0.5 * np.ones_like(frequency))


# OTA1 GRID
def test_error_fit_recovers_known_terms():
    v, i = np.meshgrid(np.linspace(-0.6, 0.6, 7), np.linspace(-24e-6, 24e-6, 5))
    v, i = v.ravel(), i.ravel()
    terms = np.array([4e-4, 2e-6, 1.5e-5, 26.0, 3e3, 4.6e8, 2e-2])
    error = 1e-4 + blocks.fit_basis(v, i)[:, 1:] @ terms
    offset, coefficients, rms = blocks.fit_error(np.column_stack([v, i, error]))
    assert offset == pytest.approx(1e-4, rel=1e-6)
    assert coefficients == pytest.approx(terms, rel=1e-6)
    assert rms < 1e-12

    # swing and current swapped must not give the same terms
    _, swapped, _ = blocks.fit_error(np.column_stack([i * 2.5e4, v / 2.5e4, error]))
    assert not np.allclose(swapped, terms, rtol=0.1)


def test_error_fit_refuses_bad_grids():
    grid = np.column_stack([np.linspace(-0.6, 0.6, 35), np.zeros(35), np.zeros(35)])
    with pytest.raises(BlockError):
        blocks.fit_error(grid)                                # current never moves
    grid[:, 1] = np.linspace(-1e-5, 1e-5, 35)
    grid[3, 2] = np.nan
    with pytest.raises(BlockError):
        blocks.fit_error(grid)
    with pytest.raises(BlockError):
        blocks.fit_error(grid[:5])


def test_grid_file_is_checked(tmp_path):
    swings, currents = blocks.grid_counts()
    count = swings * currents
    asked = np.repeat(np.linspace(-24e-6, 24e-6, currents), swings)
    table = np.column_stack([np.arange(count), np.zeros(count), asked, np.zeros(count), asked])
    path = tmp_path / "grid.dat"
    np.savetxt(path, table)
    assert blocks.read_grid(path).shape == (count, 3)
    table[4, 2] += 1e-6
    np.savetxt(path, table)
    with pytest.raises(BlockError):
        blocks.read_grid(path)
    np.savetxt(path, table[:-1])
    with pytest.raises(BlockError):
        blocks.read_grid(path)


# QUANTIZER
def staircase_run(offsets, hysteresis, supply=1.8, found=None):
    """A table as the quantizer deck writes it, for comparators with the given trip points; found is
    where the search left each input, 0.2 mV above the centre unless given."""
    found = np.full(7, 0.2e-3) if found is None else found
    levels = blocks.staircase()
    edges = blocks.SEARCH_STEPS + 1 + np.arange(len(levels))
    time = np.sort(np.concatenate([blocks.edge_time(edges) - 1e-9, blocks.edge_time(edges) + blocks.DECIDED,
                                   [0.0, blocks.stop_time()]]))
    table = np.zeros((len(time), 15))
    table[:, 0] = time
    up = len(blocks.STAIR_UP)
    for k in range(7):
        centre = blocks.THRESHOLDS[k] + offsets[k]
        inputs = centre + found[k] + levels
        rise, fall = centre + hysteresis[k] / 2, centre - hysteresis[k] / 2
        decisions = np.concatenate([inputs[:up] > rise, inputs[up:] > fall])
        table[:, 8 + k] = np.interp(time, blocks.edge_time(edges) - 1e-9, inputs)
        table[:, 1 + k] = supply * np.interp(time, blocks.edge_time(edges) + blocks.DECIDED, decisions.astype(float))
    return table


def test_trip_points_known_answer():
    offsets = np.array([3e-3, -2e-3, 0.0, 1e-3, -1e-3, 5e-3, -4e-3])
    hysteresis = np.array([0.0, 2e-3, 0.0, -2e-3, 0.0, 0.0, 0.0])
    found, width = blocks.quantizer_figures(staircase_run(offsets, hysteresis), 1.8)
    assert found == pytest.approx(offsets, abs=0.6e-3)
    assert width == pytest.approx(hysteresis, abs=1.1e-3)
    assert width[1] > 0 > width[3]


def test_trip_points_of_a_wavering_comparator():
    # 1 mV levels; the rising run has three lows and one stray high, so its trip point is after the
    # third level whatever the order, and the falling run the same with its highs.
    up = len(blocks.STAIR_UP)
    rising_in = np.arange(up) * 1e-3
    falling_in = rising_in[-2::-1]
    inputs = np.concatenate([rising_in, falling_in])
    steady = np.concatenate([rising_in > 2.5e-3, falling_in > 1.5e-3]).astype(int)
    wavering = steady.copy()
    wavering[1], wavering[3] = 1, 0                         # a high before the trip point, a low after
    wavering[up + 3], wavering[up + 7] = 0, 1
    for decisions in (steady, wavering):
        rise, fall = blocks.trip_points(inputs, decisions)
        assert rise == pytest.approx(2.5e-3) and fall == pytest.approx(1.5e-3)
    never = steady.copy()
    never[up - 1] = 0                                       # the rising run ends low
    with pytest.raises(BlockError, match="rising"):
        blocks.trip_points(inputs, never)
    early = steady.copy()
    early[-1] = 1                                           # the falling run ends high
    with pytest.raises(BlockError, match="falling"):
        blocks.trip_points(inputs, early)


def test_trip_points_refuse_a_missed_search():
    found = np.zeros(7)
    found[2] = 10e-3                                        # the staircase misses the trip point
    with pytest.raises(BlockError, match="comparator 3"):
        blocks.quantizer_figures(staircase_run(np.zeros(7), np.zeros(7), found=found), 1.8)
    table = staircase_run(np.zeros(7), np.zeros(7))
    table[:, 5] = 0.9                                       # comparator 5 undecided
    with pytest.raises(BlockError, match="comparator 5"):
        blocks.quantizer_figures(table, 1.8)
    with pytest.raises(BlockError):
        blocks.quantizer_figures(table[: len(table) // 2], 1.8)


def test_inverted_decisions_are_refused():
    with pytest.raises(BlockError):
        blocks.trip_points(np.arange(11) * 1e-3, [1, 1, 1, 0, 0, 0, 0, 0, 1, 1, 1])


# DAC UNITS
def dac_table(outer, inner, span=0.598):
    table = np.zeros((24, 4))
    table[:, 0] = np.arange(24)
    for k, unit in enumerate(outer):
        table[2 * k, 1], table[2 * k + 1, 1] = -2 * unit, 2 * unit
    table[16:, 2] = -2 * np.sum(inner) + 4 * np.concatenate([[0.0], np.cumsum(inner)])
    table[:, 3] = span
    return table


def test_unit_errors_known_answer():
    outer = 1.9e-6 * (1 + np.array([0.01, -0.01, 0.0, 0.0, 0.02, -0.02, 0.0, 0.0]))
    inner = 1.03e-6 * (1 + np.array([0.0, 0.005, -0.005, 0.0, 0.0, 0.0, 0.0]))
    outer_error, inner_error, _, _, span = blocks.unit_errors(dac_table(outer, inner))
    assert outer_error == pytest.approx(outer / outer.mean() - 1, abs=1e-12)
    assert inner_error == pytest.approx(inner / inner.mean() - 1, abs=1e-12)
    assert span == pytest.approx(0.598)


def test_unit_errors_refuse_bad_sweeps():
    table = dac_table(np.full(8, 1.9e-6), np.full(7, 1.03e-6))
    with pytest.raises(BlockError):
        blocks.unit_errors(table[:-1])
    flipped = table.copy()
    flipped[:16, 1] *= -1                                   # data sense reversed
    with pytest.raises(BlockError):
        blocks.unit_errors(flipped)


# NOISE
def test_band_average_known_answers():
    frequency = np.logspace(3, np.log10(4e5), 27)
    assert blocks.band_average(frequency, np.full(27, 4e-15)) == pytest.approx(4e-15, rel=1e-9)
    flicker = 1e-12 / frequency
    expected = 1e-12 * np.log(320.0) / 319e3
    assert blocks.band_average(frequency, flicker) == pytest.approx(expected, rel=0.02)
    with pytest.raises(BlockError):
        blocks.band_average(frequency[:-3], np.full(24, 1.0))


def test_noise_file_and_groups(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5, 4e5])
    gain = 1e3
    names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xota1.m1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xota1.m1.msky130_fd_pr__nfet_01v8_lvt.id", "onoise_r.xnet1.xrinp.rbody",
             "onoise_r.xnet1.xrinp.rbody_thermal", "onoise_spectrum"]
    ota = np.full(4, 2e-8) * gain
    rin = np.full(4, 3e-8) * gain
    total = np.sqrt(ota ** 2 + rin ** 2)
    rows = np.column_stack([frequency, frequency, total / gain, ota, ota, rin, rin, total])
    path = tmp_path / "noise.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.8e}" for x in row) for row in rows) + "\n")
    f, density, devices = blocks.read_noise(path)
    groups = blocks.noise_groups(f, devices)
    assert groups["ota1"] == pytest.approx(4e-16)
    assert groups["rin"] == pytest.approx(9e-16)
    assert blocks.band_average(f, density) == pytest.approx(13e-16)

    path.write_text(" ".join(names) + "\n1 2 3\n")
    with pytest.raises(BlockError):
        blocks.read_noise(path)


def test_thermal_reference():
    assert blocks.thermal_v2_hz(30e3, 27.0) == pytest.approx(2 * 4 * 1.380649e-23 * 300.15 * 30e3)


# WHOLE RUN
def test_measure_refuses_unknown_parts_and_files(tmp_path):
    with pytest.raises(BlockError):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", parts=["opamp"])
    with pytest.raises(BlockError):
        blocks.measure(tmp_path, tmp_path / "h", tmp_path / "n", parts=["rc"])
