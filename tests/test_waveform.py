"""Tests of wrdata reading and sample timing."""

import numpy as np
import pytest

from measure import MeasurementError
from waveform import falling_crossings, held_samples, read_table, read_transient, rising_crossings, value_at


def tone(times, groups):
    return 0.1 * np.cos(2 * np.pi * 1e6 * times) + 2e-3


@pytest.fixture(name="record")
def record_fixture(helpers):
    return helpers.record(tone, duration=1.2e-6)


def test_reads_header_and_rows(tmp_path, record):
    names, data = read_table(record.write(tmp_path / "tone.dat"), 3)
    assert names == ["time", "v(outd)", "v(xdut.adc_sample)"]
    assert data.shape == (record.time.size, 3)
    assert np.allclose(data[:, 2], record.gate, atol=1e-8)


def test_reads_complex_ac_columns(tmp_path, helpers):
    path = helpers.wrdata(tmp_path / "loop.dat", ["frequency", "tloop", "tloop"],
                          [[1e3, 1e4, 1e5], [0.99996, 0.9, 0.5], [-6.28e-3, -0.1, -0.5]])
    names, data = read_table(path, 3)
    assert names == ["frequency", "tloop", "tloop"]
    assert data[1, 2] == pytest.approx(-0.1)


def test_falling_crossings_at_mid_edge(record):
    crossings = falling_crossings(record.time, record.gate)
    assert crossings.size == record.falls.size
    assert np.allclose(crossings, record.falls + 50e-12, rtol=0, atol=1e-13)


def test_rising_crossings_at_mid_edge(record):
    crossings = rising_crossings(record.time, record.gate)
    assert crossings.size == record.rises.size
    assert np.allclose(crossings, record.rises + 50e-12, rtol=0, atol=1e-13)


def test_given_threshold_moves_the_crossing(record):
    crossings = falling_crossings(record.time, record.gate, threshold=0.45)
    assert np.allclose(crossings, record.falls + 75e-12, rtol=0, atol=1e-13)


def test_held_samples_read_after_the_fall(record):
    times, values = held_samples(record.time, record.output, record.gate, delay=5e-9, start=0.3e-6)
    expected_times, expected_values = record.after(0.3e-6)
    assert np.allclose(times, expected_times, rtol=0, atol=1e-13)
    assert np.allclose(values, expected_values, rtol=0, atol=1e-8)


def test_read_past_the_record_is_dropped(record):
    times, _ = held_samples(record.time, record.output, record.gate, delay=5e-9)
    last = record.crossings[-1]
    assert times[-1] == pytest.approx(last if last + 5e-9 <= record.time[-1] else record.crossings[-2])


def test_value_outside_record_fails(record):
    with pytest.raises(MeasurementError):
        value_at(record.time, record.output, [record.time[-1] + 1e-9])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.dat", 3)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(tmp_path / "empty.dat", 3)


@pytest.mark.parametrize("text, reason", [
    ("1.2e-07  0.0x3  1.8", "not numeric"),
    ("1.2e-07  0.03", "fields"),
    ("1.2e-07  nan  1.8", "not finite"),
])
def test_bad_line_fails(tmp_path, record, helpers, text, reason):
    path = record.write(tmp_path / "tone.dat")
    helpers.garble(path, text=text)
    with pytest.raises(MeasurementError, match=reason):
        read_table(path, 3)


def test_missing_column_fails(tmp_path, helpers):
    path = helpers.wrdata(tmp_path / "two.dat", ["time", "v(outd)"], [[0, 1e-9, 2e-9], [0, 1, 2]])
    with pytest.raises(MeasurementError, match="columns"):
        read_table(path, 3)


def test_time_running_backwards_fails(tmp_path, helpers):
    path = helpers.wrdata(tmp_path / "back.dat", ["time", "v(outd)"], [[0, 2e-9, 1e-9], [0, 1, 2]])
    with pytest.raises(MeasurementError, match="increase"):
        read_transient(path, 2)
