"""Loop gain by double injection and its phase margin."""

import numpy as np

from rampart.tables import MeasurementError


def tian_loop_gain(v_driver, v_load, i_load, i_injected):
    """Return ratio of a loop from two AC runs at one break point.

    The voltage run puts a test source in series at the break, so that
    v_load = v_driver + vt; v_driver and v_load are the voltages on its two
    sides. The current run injects i_injected into the driver side with the
    series source at zero, and i_load is the current that then flows on
    into the load side. The result T is positive for negative feedback, and
    the closed loop goes as 1 / (1 + T).
    """
    v_driver, v_load, i_load, i_injected = (np.asarray(a, dtype=complex) for a in (v_driver, v_load, i_load, i_injected))
    if not (v_driver.shape == v_load.shape == i_load.shape == i_injected.shape):
        raise MeasurementError("the injection runs differ in length")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasurementError("the test signal does not reach the load side of the break")

    voltage_ratio = -v_driver / v_load
    current_ratio = -(i_load - i_injected) / i_load
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_crossings(freq, gain):
    """Frequencies and phases in degrees where |gain| passes through one.

    The phase is unwrapped and taken as near zero where |gain| peaks, so a
    lag beyond 180 degrees stays visible.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError("frequency and loop gain differ in length or are too short")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("the sweep does not rise")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("the loop gain holds zero, nan or inf")
    if abs(gain[-1]) >= 1:
        raise MeasurementError(f"the loop gain is still {abs(gain[-1]):.3g} at the top of the sweep, {freq[-1]:.3g} Hz")

    phase = np.unwrap(np.angle(gain))
    peak = np.argmax(np.abs(gain))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    level = np.log(np.abs(gain))
    logf = np.log(freq)

    crossings = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        crossings.append((np.exp(logf[k] + share * (logf[k + 1] - logf[k])),
                          np.degrees(phase[k] + share * (phase[k + 1] - phase[k]))))
    return crossings


def phase_margin(freq, gain):
    """Least phase margin in degrees over every unity crossing, and the crossings.

    A loop that never reaches unity gain has 180 degrees and no crossings.
    A loop that reaches it with a negative gain where it peaks fails.
    """
    crossings = unity_crossings(freq, gain)
    if not crossings:
        return 180.0, crossings
    peak = np.asarray(gain)[np.argmax(np.abs(gain))]
    if peak.real < 0:
        raise MeasurementError(f"the loop gain lies at {np.degrees(np.angle(peak)):.0f} degrees where it peaks, "
                               "so the loop is positive feedback or its break is reversed")
    return min(180.0 - abs(phase) for _, phase in crossings), crossings
