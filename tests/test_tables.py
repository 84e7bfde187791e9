"""ngspice tables and band edges."""

import numpy as np
import pytest

from rampart.tables import MeasurementError, band, read_table


def write(path, text):
    path.write_text(text)
    return path


def test_complex_columns_are_paired(tmp_path):
    path = write(tmp_path / "t", " frequency gain gain zp\n 1e9 3 4 50\n 2e9 1 -1 60\n")
    table = read_table(path, ["frequency", "gain", "zp"])
    assert table["gain"][0] == 3 + 4j
    assert table["gain"][1] == 1 - 1j
    assert np.array_equal(table["zp"], [50, 60])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent")


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "t", " time v\n 0 1\n 1e-9 1.0.2\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "t", " time v w\n 0 1 2\n 1e-9 1\n")
    with pytest.raises(MeasurementError, match="rows do not match"):
        read_table(path)


def test_nan_fails(tmp_path):
    path = write(tmp_path / "t", " time v\n 0 1\n 1e-9 nan\n")
    with pytest.raises(MeasurementError, match="nan"):
        read_table(path)


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "t", " time v\n 0 1\n 1e-9 2\n")
    with pytest.raises(MeasurementError, match="no column vout"):
        read_table(path, ["time", "vout"])


def test_band_interpolates_edges_in_log_frequency():
    freq = np.array([10.0, 100.0, 1000.0])
    values = np.array([0.0, 1.0, 2.0])
    x, y = band(freq, values, 20.0, 500.0)
    assert x[0] == 20.0 and x[-1] == 500.0
    assert y[0] == pytest.approx(np.log10(2))
    assert y[-1] == pytest.approx(1 + np.log10(5))
    assert list(y[1:-1]) == [1.0]


def test_band_outside_the_sweep_fails():
    with pytest.raises(MeasurementError, match="does not cover"):
        band(np.array([100.0, 1000.0]), np.array([1.0, 2.0]), 50.0, 500.0)
