import numpy as np
import pytest

from coutrim import measure, modulator

FREQ = 1.0 / 256
WARMUP = 96
CYCLES = WARMUP + 256


def sinc3_gain(freq):
    n = measure.SINC_LENGTH
    return abs(np.sin(np.pi * freq * n) / (n * np.sin(np.pi * freq))) ** 3


def two_tones(amplitude, spur):
    n = np.arange(CYCLES)
    return amplitude * np.sin(2 * np.pi * FREQ * n + 0.2) + spur * np.sin(2 * np.pi * 3 * FREQ * n + 0.7)


def test_known_sndr():
    expected = 20 * np.log10(4.0 * sinc3_gain(FREQ) / (0.01 * sinc3_gain(3 * FREQ)))
    assert measure.sndr_short(two_tones(4.0, 0.01), FREQ, WARMUP) == pytest.approx(expected, abs=0.05)


def test_amplitude_doubled_gains_six_db():
    single = measure.sndr_short(two_tones(2.0, 0.01), FREQ, WARMUP)
    double = measure.sndr_short(two_tones(4.0, 0.01), FREQ, WARMUP)
    assert double - single == pytest.approx(20 * np.log10(2.0), abs=0.05)


def test_fitted_amplitude_includes_filter_droop():
    filtered = measure.sinc3(two_tones(4.0, 0.0))
    index = np.arange(WARMUP, CYCLES)
    amplitude, _ = measure.fit_sine(filtered[WARMUP:], index, FREQ)
    assert amplitude == pytest.approx(4.0 * sinc3_gain(FREQ), rel=1e-3)


def test_ideal_loop_record():
    ones = modulator.run(CYCLES, 7 * 10 ** (-3 / 20), FREQ, 0.0)
    figure = measure.sndr_short(2 * ones - 7, FREQ, WARMUP)
    assert 75.0 < figure < 85.0


def test_window_before_record_is_refused():
    ones = modulator.run(CYCLES, 7 * 10 ** (-3 / 20), FREQ, 0.0)
    with pytest.raises(ValueError):
        measure.sndr_short(2 * ones - 7, FREQ, 32)


def test_short_or_broken_records_fail():
    with pytest.raises(ValueError):
        measure.sndr_short(np.ones(100), FREQ, WARMUP)
    broken = two_tones(4.0, 0.01)
    broken[200] = np.nan
    with pytest.raises(ValueError):
        measure.sndr_short(broken, FREQ, WARMUP)


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_columns(tmp_path / "absent.dat", 3)


def test_garbled_table(tmp_path):
    table = tmp_path / "garbled.dat"
    table.write_text("0 1 2\n1e-9 1 x\n")
    with pytest.raises(ValueError):
        measure.read_columns(table, 3)
    table.write_text("0 1 2\n1e-9 1\n")
    with pytest.raises(ValueError):
        measure.read_columns(table, 3)
    table.write_text("\n")
    with pytest.raises(ValueError):
        measure.read_columns(table, 3)


def test_bits_refuse_middle_levels():
    assert list(measure.bits([0.01, 1.79, 0.2], 1.8)) == [0, 1, 0]
    with pytest.raises(ValueError):
        measure.bits([0.01, 0.9], 1.8)


def test_sample_at_outside_record():
    with pytest.raises(ValueError):
        measure.sample_at([0.0, 1.0], [0.0, 1.0], [1.5])


# LONG RECORD
LONG = 4096
BAND = LONG // 64
BIN = 17


def long_tones(amplitude, spur, spur_bin):
    n = np.arange(LONG)
    return amplitude * np.sin(2 * np.pi * BIN * n / LONG + 0.3) + spur * np.sin(2 * np.pi * spur_bin * n / LONG + 1.1)


def test_long_known_sndr():
    figure = measure.sndr_long(long_tones(4.0, 0.004, 3 * BIN), BIN, BAND)
    assert figure == pytest.approx(60.0, abs=0.01)


def test_long_amplitude_doubled_gains_six_db():
    single = measure.sndr_long(long_tones(2.0, 0.004, 3 * BIN), BIN, BAND)
    double = measure.sndr_long(long_tones(4.0, 0.004, 3 * BIN), BIN, BAND)
    assert double - single == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_long_spur_outside_band_is_ignored():
    inside = measure.sndr_long(long_tones(4.0, 0.004, BAND - 3), BIN, BAND)
    outside = measure.sndr_long(long_tones(4.0, 0.4, BAND + 9) + long_tones(0.0, 0.004, BAND - 3), BIN, BAND)
    assert inside == pytest.approx(60.0, abs=0.01)
    assert outside == pytest.approx(60.0, abs=0.1)


def test_long_offset_is_ignored():
    assert measure.sndr_long(long_tones(4.0, 0.004, 3 * BIN) + 0.5, BIN, BAND) == pytest.approx(60.0, abs=0.01)


def test_long_tone_must_be_in_band():
    record = long_tones(4.0, 0.004, 3 * BIN)
    with pytest.raises(ValueError):
        measure.sndr_long(record, BAND, BAND)
    with pytest.raises(ValueError):
        measure.sndr_long(record, 1, BAND)
    with pytest.raises(ValueError):
        measure.sndr_long(record, BIN, LONG // 2)


def test_long_broken_or_clean_record_fails():
    broken = long_tones(4.0, 0.004, 3 * BIN)
    broken[100] = np.inf
    with pytest.raises(ValueError):
        measure.sndr_long(broken, BIN, BAND)
    with pytest.raises(ValueError):
        measure.sndr_long(long_tones(4.0, 0.0, 3 * BIN), BIN, BAND)
