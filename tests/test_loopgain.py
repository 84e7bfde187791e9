"""Double-injection loop gain and phase margin."""

import numpy as np
import pytest
from scipy.optimize import brentq

from rampart.loopgain import phase_margin, tian_loop_gain
from rampart.tables import MeasurementError

FREQ = np.logspace(3, 11, 801)


def injections(amplifier, source_ohm, load_ohm):
    """Both runs of a controlled source E = -A v(load) behind source_ohm into load_ohm."""
    # series test voltage of one volt, v_load = v_driver + 1
    v_load = 1 / (1 + amplifier + source_ohm / load_ohm)
    v_driver = v_load - 1
    # shunt test current of one ampere into the driver side
    node = 1 / (1 / load_ohm + (1 + amplifier) / source_ohm)
    return v_driver, v_load, node / load_ohm, np.ones_like(node)


def test_tian_gives_the_return_ratio_of_a_loaded_loop():
    amplifier = 40 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 1e8))
    gain = tian_loop_gain(*injections(amplifier, 300.0, 100.0))
    assert gain == pytest.approx(amplifier * 100 / 400, rel=1e-9)


def analytic_margin(function, low, high):
    crossing = brentq(lambda f: abs(function(f)) - 1, low, high)
    return 180 - abs(np.degrees(np.angle(function(crossing))))


def test_margin_of_a_two_pole_loop():
    def loop(f):
        return 100 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e7))
    margin, crossings = phase_margin(FREQ, loop(FREQ))
    assert len(crossings) == 1
    assert margin == pytest.approx(analytic_margin(loop, 1e5, 1e9), abs=0.2)


def test_least_margin_in_both_orders():
    def weak_low(f):
        return 10 * (1j * f / 1e5) ** 2 / (1 + 1j * f / 1e5) ** 2 / (1 + 1j * f / 1e9)

    def weak_high(f):
        return 10 * (1j * f / 1e5) / (1 + 1j * f / 1e5) / (1 + 1j * f / 1e9) ** 2

    low_margin = analytic_margin(weak_low, 1e3, 1e6)
    high_margin = analytic_margin(weak_high, 1e9, 1e11)
    margin, crossings = phase_margin(FREQ, weak_low(FREQ))
    assert len(crossings) == 2
    assert margin == pytest.approx(low_margin, abs=0.3)
    margin, crossings = phase_margin(FREQ, weak_high(FREQ))
    assert len(crossings) == 2
    assert margin == pytest.approx(high_margin, abs=0.3)


def test_lag_beyond_180_degrees_gives_a_negative_margin():
    # three poles at 1 MHz, unity gain where they lag 200 degrees
    crossing = np.tan(np.radians(200 / 3))
    scale = (1 + crossing ** 2) ** 1.5
    margin, _ = phase_margin(FREQ, scale / (1 + 1j * FREQ / 1e6) ** 3)
    assert margin == pytest.approx(-20, abs=0.5)


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        phase_margin(FREQ, -10 / (1 + 1j * FREQ / 1e6))


def test_loop_below_unity_reads_180_without_crossings():
    margin, crossings = phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e6))
    assert margin == 180 and crossings == []


def test_sweep_that_stops_above_unity_fails():
    with pytest.raises(MeasurementError, match="top of the sweep"):
        phase_margin(FREQ, 1e6 / (1 + 1j * FREQ / 1e6))


def test_broken_injection_fails():
    ones = np.ones(3, dtype=complex)
    with pytest.raises(MeasurementError, match="does not reach"):
        tian_loop_gain(ones, 0 * ones, ones, ones)
    with pytest.raises(MeasurementError, match="length"):
        tian_loop_gain(ones, ones, ones[:2], ones)
    with pytest.raises(MeasurementError, match="nan"):
        phase_margin(FREQ[:3], np.array([1, np.nan, 0.5]))
