"""Model records from model runs."""

import pytest

from rampart import model_record
from rampart.tables import MeasurementError


def test_spot_interpolates_in_log_frequency():
    print("record at a spot frequency")
    rows = {(0, 1e8): (20.0, 3.0, -10.0), (0, 1e10): (10.0, 5.0, -8.0), (1, 1e8): (14.0, 3.5, -10.0)}
    assert model_record.at_spot(rows, 0, 1e9, 0) == pytest.approx(15.0)
    assert model_record.at_spot(rows, 0, 1e9, 1) == pytest.approx(4.0)
    with pytest.raises(MeasurementError, match="does not reach"):
        model_record.at_spot(rows, 1, 1e9, 0)


def test_missing_and_garbled_runs_fail(tmp_path):
    print("missing and garbled model runs")
    with pytest.raises(MeasurementError, match="no such file"):
        model_record.read_record(tmp_path)
    (tmp_path / "model_record.csv").write_text("setting,frequency_hz,gain_db,nf_db,s11_db\n0,1e9,x,3,-10\n")
    with pytest.raises(MeasurementError, match="unreadable row"):
        model_record.read_record(tmp_path)
    (tmp_path / "command.log").write_text("error_db = 0.1\n")
    with pytest.raises(MeasurementError, match="no model_gain_min_db"):
        model_record.read_figures(tmp_path)
    (tmp_path / "model_parameters.json").write_text("{\"stage\": {}}")
    with pytest.raises(MeasurementError, match="unreadable parameters"):
        model_record.read_blocks(tmp_path)
