"""Tone phasors and available power."""

import numpy as np
import pytest

from rampart.tables import MeasurementError
from rampart.tones import available_power_dbm, last_window, tone_phasor


def grid(duration, step):
    return np.arange(int(round(duration / step)) + 1) * step


def test_phasor_of_a_tone_among_offset_drift_and_neighbours():
    t = grid(100e-9, 10e-12)
    x = (0.3 + 2e3 * t
         + 0.05 * np.cos(2 * np.pi * 0.99e9 * t + 0.4)
         + 0.02 * np.cos(2 * np.pi * 1.01e9 * t)
         + 1e-4 * np.cos(2 * np.pi * 0.97e9 * t - 1.0))
    t, x = last_window(t, x, 100e-9)
    assert abs(tone_phasor(t, x, 0.99e9)) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(tone_phasor(t, x, 0.99e9)) == pytest.approx(0.4, abs=1e-3)
    assert abs(tone_phasor(t, x, 0.97e9)) == pytest.approx(1e-4, rel=2e-2)
    assert np.angle(tone_phasor(t, x, 0.97e9)) == pytest.approx(-1.0, abs=2e-2)


def test_window_without_whole_cycles_fails():
    t = grid(10.5e-9, 10e-12)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_phasor(t[:-1], np.sin(2 * np.pi * 1e9 * t[:-1]), 1e9)


def test_uneven_sampling_fails():
    t = np.array([0, 1, 2, 4, 5, 6, 7, 8], dtype=float) * 1e-9
    with pytest.raises(MeasurementError, match="uniformly"):
        last_window(t, np.zeros_like(t), 4e-9)


def test_window_longer_than_the_run_fails():
    t = grid(5e-9, 10e-12)
    with pytest.raises(MeasurementError, match="does not fit"):
        last_window(t, np.zeros_like(t), 10e-9)


def test_available_power():
    # 1 V peak open circuit behind 100 ohm delivers 1.25 mW into a match
    assert available_power_dbm(1.0, 100.0) == pytest.approx(10 * np.log10(1.25), abs=1e-9)
    assert available_power_dbm(2.0, 100.0) - available_power_dbm(1.0, 100.0) == pytest.approx(6.0206, abs=1e-4)
