"""Known answers of the model's equations."""

import numpy as np
import pytest

from rampart import model
from rampart.tables import MeasurementError


def stage(**changes):
    values = dict(gm=0.1, f_split=1e30, g_out=1 / 250, c_out=0.0, gm4=0.01, beta=1.0, c_in=0.0,
                  r2=400.0, c2=0.0, r_load=1e30, r5=1e30, i2=2e-3, spare=0.1)
    values.update(changes)
    return model.Stage(**values)


def test_input_impedance_hand_case():
    print("Zin of gm4 6 mS, R2 480 ohm, Av -12")
    assert model.input_impedance(6e-3, 480.0, -12.0) == pytest.approx(49.74, abs=0.01)
    assert model.input_impedance(6e-3, 480.0, -12.0 + 0j) == pytest.approx(49.74, abs=0.01)
    assert model.input_impedance(6e-3, 480.0, -24.0) == pytest.approx(25.87, abs=0.01)
    assert model.input_impedance(6e-3, 480.0, -12.0, beta=0.5) == pytest.approx(3.88 / (6e-3 * 7), rel=1e-6)


def test_ladder_taps_and_input_resistance():
    print("taps and Rm of the drawn ladder")
    taps, rm = model.ladder_taps(250.0)
    assert np.allclose(taps, [1, 0.5, 0.25, 0.125, 0.0625])
    assert rm == pytest.approx(1000.0)
    assert model.ladder_taps(500.0)[1] == pytest.approx(2000.0)


def test_chain_at_low_frequency():
    print("stage, ladder and follower at 1 kHz")
    ladder = model.Ladder(r_unit=250.0, c_couple=1e-3, c_sections=(0.0,) * 5, r_switch=(1e-3,) * 5,
                          c_on=(0.0,) * 5, c_off=(0.0,) * 5)
    follower = model.Follower(gm6=0.015, gm7x=0.005, g_out=0.02, c_out=0.0, c_in=0.0, k_in=0.0)
    for setting in model.SETTINGS:
        av, gain, _ = model.chain(stage(gm=0.06), ladder, follower, [1e3], setting)
        assert av[0] == pytest.approx(-12.0, rel=1e-3)
        assert gain[0] == pytest.approx(-12.0 / 2 ** setting, rel=1e-3)
    with pytest.raises(MeasurementError):
        model.chain(stage(), ladder, follower, [1e3], 5)


def test_follower_push_pull():
    print("follower transconductance, push-pull and from the same side")
    follower = model.Follower(gm6=0.015, gm7x=0.007, g_out=0.02, c_out=100e-15, c_in=80e-15, k_in=1.6e-24)
    assert model.follower_transconductance(follower) == pytest.approx(0.022)
    assert model.follower_transconductance(follower, cross=1) == pytest.approx(0.008)
    assert abs(model.follower_gain(follower, 0.0)) == pytest.approx(1.1)
    w = 2 * np.pi * 1e9
    assert model.follower_input(follower, 1e9) == pytest.approx(1j * w * 80e-15 - w ** 2 * 1.6e-24)
    assert model.follower_input(follower, 1e9).real < 0


def test_noise_figure_hand_case():
    print("noise figure of gm 100 mS, Rf 500 ohm, 290 K")
    room = 290.0 - 273.15
    # F = 1 + (1 + Rs/Rf)^2 / (gm Rs) + (Rs/Rf)^2 Rf / Rs = 1 + 0.242 + 0.1
    assert model.noise_figure(stage(), 1e9, -10.0, temp_c=room) == pytest.approx(10 * np.log10(1.342), abs=1e-4)
    assert model.noise_figure(stage(gm=0.05), 1e9, -10.0, temp_c=room) == pytest.approx(10 * np.log10(1.584), abs=1e-4)
    # a 1 pF pin adds (w Cin Rs)^2 to the stage's factor
    factor = 1.21 + (2 * np.pi * 1e9 * 1e-12 * 50) ** 2
    assert model.noise_figure(stage(c_in=1e-12), 1e9, -10.0, temp_c=room) == pytest.approx(
        10 * np.log10(1 + 0.2 * factor + 0.1), abs=1e-4)


def test_compression_of_the_trough():
    print("limiter at the trough of sp")
    limited = stage(i2=1.0, g_out=1e-3)
    assert model.compressed_gain(limited, 0.05) == pytest.approx(1.0)
    # a limiter whose slope halves beyond s loses 1 dB at 1.497 s
    assert 20 * np.log10(model.compressed_gain(limited, 0.1497)) == pytest.approx(-1.0, abs=0.02)
    assert model.input_p1db_dbm(limited, -10.0, 50.0) == pytest.approx(-23.48, abs=0.05)
    with pytest.raises(MeasurementError):
        model.input_p1db_dbm(stage(spare=-0.01), -10.0, 50.0)


def test_iip3_of_the_cubic_sits_above_p1db():
    print("IIP3 of a flat chain against its P1dB")
    ladder = model.Ladder(r_unit=250.0, c_couple=1e-3, c_sections=(0.0,) * 5, r_switch=(1e-3,) * 5,
                          c_on=(0.0,) * 5, c_off=(0.0,) * 5)
    follower = model.Follower(gm6=0.015, gm7x=0.005, g_out=0.02, c_out=0.0, c_in=0.0, k_in=0.0)
    flat = stage(gm=0.06, i2=1.0)
    av, _, _ = model.chain(flat, ladder, follower, [1e3], 0)
    p1db = model.input_p1db_dbm(flat, av[0], model.pin_impedance(flat, 1e3, av[0]))
    # a cubic's intercept is 10 log10((4/3) / 0.145) above its 1 dB point
    assert model.iip3_dbm(flat, ladder, follower, 1e3, 10.0) - p1db == pytest.approx(9.64, abs=0.02)
