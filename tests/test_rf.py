"""Reflection, noise figure, mixed-mode conversion and Rollett K."""

import numpy as np
import pytest

from rampart.rf import BOLTZMANN, T0, differential_s, noise_figure_db, rollett_k, s11_db
from rampart.tables import MeasurementError


def test_s11_of_known_loads():
    assert s11_db(100.0) == pytest.approx(20 * np.log10(1 / 3))
    assert s11_db(25.0) == pytest.approx(20 * np.log10(1 / 3))
    assert s11_db(150.0) == pytest.approx(20 * np.log10(0.5))
    assert s11_db(50 + 50j) == pytest.approx(20 * np.log10(abs(50j / (100 + 50j))))


def test_noise_figure_counts_both_sources_at_290_k():
    gain = np.array([2.0, 5.0])
    source = np.sqrt(4 * BOLTZMANN * T0 * 50 * 2 * gain ** 2)
    # an amplifier that adds as much noise as the two sources reads 3 dB
    assert noise_figure_db(source, gain, -gain) == pytest.approx([3.0103, 3.0103], abs=1e-4)
    assert noise_figure_db(np.zeros(2), gain, gain) == pytest.approx([0, 0])
    # one source reaching the output alone doubles the amplifier's share
    single = noise_figure_db(source, gain, 0 * gain)
    assert single == pytest.approx([10 * np.log10(3)] * 2, abs=1e-4)


def test_noise_figure_rejects_bad_input():
    with pytest.raises(MeasurementError, match="negative"):
        noise_figure_db(np.array([-1e-9]), np.array([1.0]), np.array([1.0]))
    with pytest.raises(MeasurementError, match="length"):
        noise_figure_db(np.array([1e-9, 1e-9]), np.array([1.0]), np.array([1.0]))
    with pytest.raises(MeasurementError, match="does not reach"):
        noise_figure_db(np.array([1e-9]), np.array([0.0]), np.array([0.0]))


def test_rollett_k_of_known_two_ports():
    attenuator = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert rollett_k(attenuator)[0] == pytest.approx((1 + 0.5 ** 4) / (2 * 0.25))
    amplifier = np.array([[[0.5, 0.1], [2.0, 0.3]]], dtype=complex)
    assert rollett_k(amplifier)[0] == pytest.approx(0.6625 / 0.4)
    reflective = np.array([[[0.9, 0.1], [2.0, 0.9]]], dtype=complex)
    assert rollett_k(reflective)[0] < 1


def test_rollett_k_rejects_bad_input():
    with pytest.raises(MeasurementError, match="undefined"):
        rollett_k(np.array([[[0.1, 0], [2.0, 0.1]]], dtype=complex))
    with pytest.raises(MeasurementError, match="shape"):
        rollett_k(np.zeros((3, 4, 4), dtype=complex))


def four_port(through, cross, reflection):
    """Ports inp, inn, outp, outn; through joins inp-outp and inn-outn."""
    s = np.zeros((2, 4, 4), dtype=complex)
    for k in range(4):
        s[:, k, k] = reflection
    for a, b in ((0, 2), (1, 3)):
        s[:, a, b] = s[:, b, a] = through
    for a, b in ((0, 3), (1, 2)):
        s[:, a, b] = s[:, b, a] = cross
    return s


def test_differential_mode_of_straight_and_crossed_pairs():
    freq = [1e9, 2e9]
    straight = differential_s(freq, four_port(0.5j, 0, 0.2))
    assert straight[:, 1, 0] == pytest.approx([0.5j, 0.5j])
    assert straight[:, 0, 0] == pytest.approx([0.2, 0.2])
    crossed = differential_s(freq, four_port(0, 0.5j, 0.2))
    assert crossed[:, 1, 0] == pytest.approx([-0.5j, -0.5j])


def test_differential_mode_rejects_a_two_port():
    with pytest.raises(MeasurementError, match="four-port"):
        differential_s([1e9], np.zeros((1, 2, 2)))
