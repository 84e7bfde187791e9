"""Settling after start-up."""

import numpy as np

from rampart.tables import MeasurementError


def settle_time(t, x, start, band, steady):
    """Time after `start` until x stays within `band` of its final value.

    The final value is the mean of the last `steady` seconds, and x must
    stay within a tenth of the band over that stretch; otherwise the run
    was too short to tell.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 3:
        raise MeasurementError("time and waveform differ in length or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise")
    if t[-1] - steady <= start:
        raise MeasurementError("the run ends before its steady stretch begins")

    tail = t >= t[-1] - steady
    final = x[tail].mean()
    if np.max(np.abs(x[tail] - final)) > band / 10:
        raise MeasurementError(f"the waveform still moves {np.ptp(x[tail]) * 1e3:.2f} mV over the last {steady * 1e6:.3g} us")

    outside = np.nonzero((t >= start) & (np.abs(x - final) > band))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # interpolate the last entry into the band
    error_out, error_in = abs(x[k] - final), abs(x[k + 1] - final)
    share = (error_out - band) / (error_out - error_in)
    return t[k] + share * (t[k + 1] - t[k]) - start
