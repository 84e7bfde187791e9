"""Settling after start-up."""

import numpy as np
import pytest

from rampart.settling import settle_time
from rampart.tables import MeasurementError

T = np.linspace(0, 21e-6, 4201)


def test_exponential_settling():
    x = 0.6 - 0.3 * np.exp(-np.clip(T - 1e-6, 0, None) / 1e-6)
    assert settle_time(T, x, 1e-6, 20e-3, 2e-6) == pytest.approx(np.log(0.3 / 0.02) * 1e-6, rel=1e-3)


def test_settling_from_above_and_a_late_excursion():
    x = 0.6 + 0.3 * np.exp(-np.clip(T - 1e-6, 0, None) / 0.5e-6)
    assert settle_time(T, x, 1e-6, 20e-3, 2e-6) == pytest.approx(np.log(0.3 / 0.02) * 0.5e-6, rel=1e-3)
    x = x - 0.05 * ((T > 8e-6) & (T < 9e-6))
    assert settle_time(T, x, 1e-6, 20e-3, 2e-6) == pytest.approx(8e-6, abs=0.01e-6)


def test_already_settled_reads_zero():
    assert settle_time(T, np.full_like(T, 0.6), 1e-6, 20e-3, 2e-6) == 0


def test_unsettled_run_fails():
    with pytest.raises(MeasurementError, match="still moves"):
        settle_time(T, 0.6 - 0.3 * np.exp(-T / 20e-6), 1e-6, 20e-3, 2e-6)
    with pytest.raises(MeasurementError, match="nan"):
        settle_time(T, np.where(T > 5e-6, np.nan, 0.6), 1e-6, 20e-3, 2e-6)
    with pytest.raises(MeasurementError, match="steady stretch"):
        settle_time(T[:10], np.full(10, 0.6), 1e-6, 20e-3, 2e-6)
