"""Tones in transient waveforms."""

import numpy as np

from rampart.tables import MeasurementError


def last_window(t, x, duration):
    """The samples of the last `duration` of a uniformly sampled waveform."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasurementError("time and waveform differ in length")
    if t.size < 4:
        raise MeasurementError("the waveform has fewer than four samples")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("the waveform is not uniformly sampled (linearize it first)")
    count = int(round(duration / step.mean()))
    if count < 4 or count > t.size:
        raise MeasurementError(f"a window of {duration:.4g} s does not fit a run of {t[-1] - t[0]:.4g} s")
    return t[-count:], x[-count:]


def tone_phasor(t, x, freq):
    """Peak phasor of the tone at `freq`, from a Hann-windowed DFT.

    The window must hold a whole number of cycles of `freq`; then a DC
    offset, a slow drift and tones two or more bins away leave no trace.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    count = t.size
    step = (t[-1] - t[0]) / (count - 1)
    cycles = freq * step * count
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 2:
        raise MeasurementError(f"the window holds {cycles:.4f} cycles of {freq:.6g} Hz, not a whole number of two or more")

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return 2 * np.sum(window * x * np.exp(-2j * np.pi * freq * t)) / np.sum(window)


def available_power_dbm(open_voltage_peak, source_ohm):
    """Available power of a source of open-circuit peak voltage and resistance."""
    power = np.abs(open_voltage_peak) ** 2 / (8 * source_ohm)
    return 10 * np.log10(power / 1e-3)
