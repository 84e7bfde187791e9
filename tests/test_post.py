"""Figures from bench tables."""

from pathlib import Path

import numpy as np
import pytest

from rampart import post
from rampart.tables import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_step_error_of_a_case():
    assert post.steps(CASES / "steps")["step_error_db"] == pytest.approx(0.7, abs=1e-6)


def test_step_error_in_both_orders():
    flat = np.zeros(3)
    first = [flat + 20, flat + 14.5, flat + 8, flat + 2, flat - 4]
    last = [flat + 20, flat + 14, flat + 8, flat + 2, flat - 3.2]
    assert post.step_error(first) == pytest.approx(0.5)
    assert post.step_error(last) == pytest.approx(0.8)
    assert post.step_error([flat + 20, flat + 14.9, flat + 8, flat + 2, flat - 4]) == pytest.approx(0.9)
    with pytest.raises(MeasurementError, match="differ"):
        post.step_error([flat, flat[:2]])


def test_tran_gain(tmp_path):
    t = np.arange(2001) * 10e-12
    vin = 5e-3 * np.sin(2 * np.pi * 1e9 * t)
    vout = 0.6 + 50e-3 * np.sin(2 * np.pi * 1e9 * t + 2.0) + 1e-3 * np.sin(2 * np.pi * 3e9 * t)
    write_table(tmp_path / "tran_wave", ["time", "vin", "vout"], [t, vin, vout])
    assert post.tran(tmp_path)["gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_p1db_of_a_cubic_stage(tmp_path):
    c, step, hold = 20.0, 20e-12, 20e-9
    levels = np.arange(-40, -4, 1.0)
    count = int(round(hold / step))
    t = np.arange(count * levels.size + 1) * step
    level = np.repeat(levels, count)
    level = np.append(level, level[-1])
    source = np.sqrt(200e-3 * 10 ** (level / 10)) * 2 * np.sin(2 * np.pi * 1e9 * t)
    vin = source / 2
    vout = 10 * (vin - c * vin ** 3)
    write_table(tmp_path / "p1db_wave", ["time", "level", "vsource", "vin", "vout"], [t, level, source, vin, vout])
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * c))
    expected = 10 * np.log10((2 * amplitude) ** 2 / 800 / 1e-3)
    figures = post.p1db(tmp_path)
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20, abs=0.01)


def test_segments():
    assert post.segments(np.array([1, 1, 1, 2, 2, 3])) == [(0, 3), (3, 5), (5, 6)]


def test_missing_and_garbled_tables_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1
    assert "no such file" in capsys.readouterr().err
    write_table(tmp_path / "ac_sel0", ["frequency", "gain", "gain"], [[1e9, 2e9], [1, 1], [0, 0]])
    with pytest.raises(MeasurementError, match="no column zp"):
        post.ac(tmp_path)
    assert post.main(["post", "nothing"]) == 2


def write_ac(folder, gain, zp, zn):
    """Flat AC tables for the five settings, 6 dB apart."""
    freq = np.geomspace(50e6, 4e9, 41)
    for setting in range(5):
        columns = [freq]
        for value in (gain * 10 ** (-6 * setting / 20), zp[setting], zn[setting]):
            columns += [np.full(freq.size, value.real), np.full(freq.size, value.imag)]
        write_table(folder / f"ac_sel{setting}", ["frequency", "gain", "gain", "zp", "zp", "zn", "zn"], columns)


def test_ac_takes_the_worse_side_and_setting_in_both_orders(tmp_path):
    matched = [55 + 0j] * 5
    mismatched = [55 + 0j] * 3 + [150 + 0j] + [55 + 0j]
    for zp, zn in ((matched, mismatched), (mismatched, matched)):
        print(f"checking the mismatched pin {'n' if zn is mismatched else 'p'}")
        write_ac(tmp_path, 10 + 0j, zp, zn)
        figures = post.ac(tmp_path)
        assert figures["s11_worst_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
        assert figures["gain_max_db"] == pytest.approx(20.0, abs=1e-6)
        assert figures["gain_1g_sel3_db"] == pytest.approx(2.0, abs=1e-6)
