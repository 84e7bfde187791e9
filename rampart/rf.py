"""Reflection, noise figure and stability of the two-port."""

import numpy as np
import skrf

from rampart.tables import MeasurementError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def s11_db(impedance, reference_ohm=50.0):
    """Reflection of an impedance against a real reference, in dB."""
    impedance = np.asarray(impedance, dtype=complex)
    return 20 * np.log10(np.abs((impedance - reference_ohm) / (impedance + reference_ohm)))


def noise_figure_db(amplifier_noise, gain_p, gain_n, source_ohm=50.0):
    """Noise figure of a differential stage driven by two source resistors.

    amplifier_noise is the output noise density in V/sqrt(Hz) with the
    source resistors silent, and gain_p and gain_n are the transfers from
    each source's open-circuit voltage to the output. The source resistors
    count at 290 K, whatever temperature the circuit was simulated at.
    """
    amplifier_noise = np.asarray(amplifier_noise, dtype=float)
    gain_p = np.asarray(gain_p, dtype=complex)
    gain_n = np.asarray(gain_n, dtype=complex)
    if not (amplifier_noise.shape == gain_p.shape == gain_n.shape):
        raise MeasurementError("noise and transfers differ in length")
    if np.any(amplifier_noise < 0):
        raise MeasurementError("the output noise is negative")
    source = 4 * BOLTZMANN * T0 * source_ohm * (np.abs(gain_p) ** 2 + np.abs(gain_n) ** 2)
    if np.any(source <= 0):
        raise MeasurementError("the source does not reach the output")
    return 10 * np.log10(1 + amplifier_noise ** 2 / source)


def differential_s(freq, s, z0=50.0):
    """Differential-mode two-port of a four-port measured on single-ended ports.

    Ports are ordered inp, inn, outp, outn. Returns an array (n, 2, 2)
    referred to 2 z0.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or s.shape[0] != len(freq):
        raise MeasurementError("a four-port needs an array of shape (frequencies, 4, 4)")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    return network.s[:, :2, :2]


def rollett_k(s):
    """Rollett stability factor of two-ports given as an array (n, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError("a two-port needs an array of shape (frequencies, 2, 2)")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    feedback = 2 * np.abs(s12 * s21)
    if np.any(feedback == 0):
        raise MeasurementError("S12 S21 is zero, so K is undefined")
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / feedback


def determinant(s):
    """|S11 S22 - S12 S21| of two-ports given as an array (n, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
