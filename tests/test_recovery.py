"""Gain of a small tone in short windows."""

import numpy as np
import pytest

from rampart.recovery import gain_windows, recovery_time, tone_fit
from rampart.tables import MeasurementError

STEP = 20e-12


def grid(duration):
    return np.arange(int(round(duration / STEP))) * STEP


def test_fit_of_a_tone_on_a_drift_with_a_harmonic():
    t = 7e-9 + grid(5e-9)
    x = 0.6 - 3e6 * t + 0.02 * np.cos(2 * np.pi * 1e9 * t + 0.7) + 0.005 * np.sin(2 * np.pi * 2e9 * t)
    phasor = tone_fit(t, x, 1e9)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-6)


def test_fit_needs_whole_cycles():
    t = grid(5.5e-9)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_fit(t, np.sin(2 * np.pi * 1e9 * t), 1e9)
    with pytest.raises(MeasurementError, match="uniformly"):
        tone_fit(t[[0, 1, 2, 4, 5]], np.zeros(5), 1e9)


def test_windows_follow_a_gain_step():
    t = grid(40e-9)
    vin = 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    gain = np.where(t < 20e-9, 10.0, 5.0)
    vout = gain * vin + 0.3
    centres, gains = gain_windows(t, vin, vout, 1e9, 0, t.size, 5e-9, 5e-9)
    assert centres == pytest.approx(2.49e-9 + 5e-9 * np.arange(8), abs=1e-15)
    assert gains[:4] == pytest.approx(20.0, abs=1e-9)
    assert gains[4:] == pytest.approx(20 * np.log10(5), abs=1e-9)


def test_windows_that_do_not_fit_fail():
    t = grid(4e-9)
    with pytest.raises(MeasurementError, match="no window"):
        gain_windows(t, np.sin(2 * np.pi * 1e9 * t), np.sin(2 * np.pi * 1e9 * t), 1e9, 0, t.size, 5e-9, 1e-9)
    with pytest.raises(MeasurementError, match="differ"):
        gain_windows(t, t[:-1], t, 1e9, 0, t.size, 2e-9, 1e-9)


def test_recovery_of_an_exponential_from_below_and_above():
    times = np.linspace(0, 1.5e-6, 1501)
    for sign in (-1, 1):
        for tau in (100e-9, 200e-9):
            print(f"checking a {'drop' if sign < 0 else 'rise'} of 3 dB with {tau * 1e9:.0f} ns")
            error = sign * 3 * np.exp(-times / tau)
            assert recovery_time(times, error, 0.5) == pytest.approx(tau * np.log(3 / 0.5), rel=1e-4)


def test_recovery_waits_for_a_late_excursion():
    times = np.linspace(0, 1.5e-6, 1501)
    error = -3 * np.exp(-times / 100e-9) + 0.8 * ((times > 0.9e-6) & (times < 1.0e-6))
    assert recovery_time(times, error, 0.5) == pytest.approx(1.0e-6, abs=2e-9)
    assert recovery_time(times, 0.1 * np.ones_like(times), 0.5) == pytest.approx(0)
    assert recovery_time(times + 5e-9, 0.1 * np.ones_like(times), 0.5) == pytest.approx(5e-9)


def test_a_gain_still_off_at_the_end_fails():
    times = np.linspace(0, 1.5e-6, 1501)
    with pytest.raises(MeasurementError, match="end of the run"):
        recovery_time(times, -3 * np.exp(-times / 1e-6), 0.5)
    with pytest.raises(MeasurementError, match="nan"):
        recovery_time(times, np.where(times > 1e-6, np.nan, 0), 0.5)
    with pytest.raises(MeasurementError, match="rise"):
        recovery_time(times[::-1], np.zeros_like(times), 0.5)
