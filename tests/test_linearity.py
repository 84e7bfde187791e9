"""Compression point and third-order intercept."""

import numpy as np
import pytest

from rampart.linearity import compression_point, intercept_dbm, two_tone_iip3
from rampart.tables import MeasurementError


def test_compression_of_a_cubic_stage():
    # y = x - c x^3 loses 1 dB of fundamental at A^2 = (1 - 10^(-1/20)) 4 / (3 c)
    c = 2.0
    amplitude = np.logspace(-3, np.log10(0.5), 121)
    gain_db = 20 * np.log10(1 - 0.75 * c * amplitude ** 2)
    level_dbm = 10 * np.log10(amplitude ** 2 / 2 / 50 / 1e-3)
    expected = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * c))
    assert compression_point(level_dbm, gain_db) == pytest.approx(10 * np.log10(expected ** 2 / 2 / 50 / 1e-3), abs=0.02)


def test_compression_interpolates_between_levels():
    power = [-40, -30, -25, -24, -23, -22, -21]
    gain = [20.0, 20.0, 20.0, 19.8, 19.5, 18.8, 18.0]
    assert compression_point(power, gain) == pytest.approx(-23 + 0.5 / 0.7)


def test_compression_takes_the_first_fall():
    power = [-40, -30, -20, -10, 0]
    assert compression_point(power, [20, 18.5, 20, 19, 18]) == pytest.approx(-40 + 10 / 1.5)
    assert compression_point(power, [20, 20, 20, 19, 18.5]) == pytest.approx(-10)


def test_compression_rejects_bad_input():
    with pytest.raises(MeasurementError, match="fell only"):
        compression_point([-40, -30, -20], [20, 19.8, 19.5])
    with pytest.raises(MeasurementError, match="do not rise"):
        compression_point([-40, -20, -30], [20, 19, 18])
    with pytest.raises(MeasurementError, match="nan"):
        compression_point([-40, -30, -20], [20, np.nan, 18])
    with pytest.raises(MeasurementError, match="three or more"):
        compression_point([-40, -30], [20, 18])


def test_intercept_of_a_cubic_stage():
    # two tones of amplitude A through y = x - c x^3: products 3/4 c A^3 per side
    c, amplitude = 2.0, 1e-3
    tone = amplitude * (1 - 9 / 4 * c * amplitude ** 2)
    product = 0.75 * c * amplitude ** 3
    level = 10 * np.log10(amplitude ** 2 / 2 / 50 / 1e-3)
    expected = 10 * np.log10(4 / (3 * c) / 2 / 50 / 1e-3)
    assert intercept_dbm(level, tone, product) == pytest.approx(expected, abs=0.01)


def test_two_tone_takes_the_lower_intercept_in_both_orders():
    low = two_tone_iip3([-40, -40], [1.0, 1.0], [1e-3, 2e-3])
    high = two_tone_iip3([-40, -40], [1.0, 1.0], [2e-3, 1e-3])
    assert low == pytest.approx(-40 + 20 * np.log10(500) / 2)
    assert high == pytest.approx(low)
    assert two_tone_iip3([-40, -40], [1.0, 1.0], [1e-3, 1e-3]) == pytest.approx(-10)


def test_intercept_rejects_bad_input():
    with pytest.raises(MeasurementError, match="not below the tone"):
        intercept_dbm(-40, 1e-3, 2e-3)
    with pytest.raises(MeasurementError, match="zero amplitude"):
        intercept_dbm(-40, 1.0, 0.0)
    with pytest.raises(MeasurementError, match="two levels"):
        two_tone_iip3([-40], [1.0, 1.0], [1e-3, 1e-3])
