"""Block fits of the model bench."""

import numpy as np
import pytest

from rampart import fit
from rampart.tables import MeasurementError, read_point

CASES = "tests/cases/model"


def test_norton_from_two_loads():
    print("Norton of a known two-port")
    transconductance, admittance = 0.03, 0.002 + 0.001j
    loads = np.array([0.0, 0.005 + 0.002j])
    gains = transconductance / (admittance + loads)
    found, output = fit.norton(gains[0], gains[1], loads[0], loads[1])
    assert found == pytest.approx(transconductance)
    assert output == pytest.approx(admittance)


def test_worst_in_both_orders():
    print("worst over curves")
    low, high = [-12.0, -9.5, -10.0], [-14.0, -8.0, -20.0]
    assert fit.worst([low, high], max) == -8.0
    assert fit.worst([high, low], max) == -8.0
    assert fit.worst([low, high], min) == -20.0
    assert fit.worst([high, low], min) == -20.0
    with pytest.raises(MeasurementError):
        fit.worst([], max)


def test_stage_fit_of_a_known_stage(tmp_path):
    print("stage fit on tables of a known stage")
    freq = np.geomspace(50e6, 3e9, 40)
    w = 2 * np.pi * freq
    gm, f_split, g_out, c_out = 0.06, 10e9, 4e-3, 250e-15
    gm4, beta, c_in, r2, c2 = 5e-3, 0.6, 1e-12, 110.0, 1.3e-12
    z2 = r2 / (1 + 1j * w * r2 * c2)
    for name, load in (("stage_open", 0.0), ("stage_load", 1 / (fit.STAGE_LOAD_OHM + 1 / (1j * w * fit.STAGE_BLOCK_F)))):
        av = -gm / (1 + 1j * freq / f_split) / (g_out + 1j * w * c_out + load)
        zin = 1 / ((1 - beta * av) / (1 / gm4 + z2) + 1j * w * c_in)
        rows = [f"{f:.10e} 1 0 {a.real:.10e} {a.imag:.10e} {z.real:.10e} {z.imag:.10e}" for f, a, z in zip(freq, av, zin)]
        (tmp_path / name).write_text("frequency vin vin vout vout zp zp\n" + "\n".join(rows) + "\n")
    (tmp_path / "stage_dc").write_text(f"vdd i2 spare r2 rd rc r5\n1.2 2e-3 0.15 {r2} 250 6000 430\n")
    (tmp_path / "stage_c2").write_text(f"frequency c2 c2\n1e9 0 {2 * np.pi * 1e9 * c2:.10e}\n")
    stage = fit.fit_stage(tmp_path)
    assert stage.gm == pytest.approx(gm, rel=1e-3)
    assert stage.f_split == pytest.approx(f_split, rel=1e-2)
    assert stage.g_out == pytest.approx(g_out, rel=1e-3)
    assert stage.c_out == pytest.approx(c_out, rel=1e-3)
    assert stage.gm4 == pytest.approx(gm4, rel=1e-3)
    assert stage.beta == pytest.approx(beta, rel=1e-3)
    assert stage.c_in == pytest.approx(c_in, rel=1e-3)
    assert stage.r_load == pytest.approx(1 / (1 / 250 + 1 / 6000))


def test_missing_and_garbled_tables_fail(tmp_path):
    print("missing and garbled fit tables")
    with pytest.raises(MeasurementError, match="no such file"):
        fit.fit_stage(tmp_path)
    (tmp_path / "stage_dc").write_text("vdd i2 spare r2 rd rc r5\n1.2 2e-3 x 110 250 6000 430\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        fit.fit_stage(tmp_path)
    with pytest.raises(MeasurementError, match="no such file"):
        fit.fit_ladder(tmp_path)
    with pytest.raises(MeasurementError, match="no such file"):
        fit.fit_follower(tmp_path)


def test_main_needs_the_signoff_environment(monkeypatch, capsys):
    print("model bench outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() == 2
    assert "is not set" in capsys.readouterr().err


def test_ladder_parts_of_the_case():
    print("ladder fit from recorded part tables")
    ladder = fit.fit_ladder(__import__("pathlib").Path(CASES))
    assert ladder.r_unit == pytest.approx(249.50, abs=0.01)
    assert ladder.c_couple == pytest.approx(8.005e-12, rel=1e-3)
    assert ladder.r_switch[0] == pytest.approx(141.59, abs=0.01)
    assert ladder.c_sections[0] < ladder.c_sections[1] < ladder.c_sections[2] < ladder.c_sections[3]


def test_read_point():
    print("one-row tables")
    point = read_point(f"{CASES}/ladder_dc", ["unit_dc"])
    assert point["unit_dc"] == pytest.approx(249.504, abs=1e-3)
    with pytest.raises(MeasurementError, match="no column"):
        read_point(f"{CASES}/ladder_dc", ["absent"])
    with pytest.raises(MeasurementError, match="rows where one"):
        read_point(f"{CASES}/two_rows")
