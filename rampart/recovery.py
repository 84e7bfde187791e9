"""Gain of a small tone in short windows."""

import numpy as np

from rampart.tables import MeasurementError


def uniform_step(t):
    """Sample step of a uniformly sampled time vector."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 4:
        raise MeasurementError("the waveform has fewer than four samples")
    step = np.diff(t)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("the waveform is not uniformly sampled (linearize it first)")
    return step.mean()


def tone_fit(t, x, freq):
    """Peak phasor of the tone at freq, by a least-squares fit.

    The fit holds an offset, a straight drift and the second and third
    harmonics beside the tone, so a tail that leaks into the window does not
    bias it. The window must hold a whole number of cycles.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasurementError("time and waveform differ in length")
    count = t.size
    step = uniform_step(t)
    cycles = freq * step * count
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 2:
        raise MeasurementError(f"the window holds {cycles:.4f} cycles of {freq:.6g} Hz, not a whole number of two or more")

    phase = 2 * np.pi * freq * t
    drift = (t - t.mean()) / (t[-1] - t[0])
    basis = np.column_stack([np.ones(count), drift]
                            + [f(order * phase) for order in (1, 2, 3) for f in (np.cos, np.sin)])
    coefficients = np.linalg.lstsq(basis, x, rcond=None)[0]
    return coefficients[2] - 1j * coefficients[3]


def gain_db(t, vin, vout, freq):
    """Gain in dB of the tone at freq from vin to vout over one window."""
    tone_in, tone_out = tone_fit(t, vin, freq), tone_fit(t, vout, freq)
    if tone_in == 0 or tone_out == 0:
        raise MeasurementError(f"no tone at {freq:.6g} Hz in the window at {t[0]:.4g} s")
    return 20 * np.log10(abs(tone_out / tone_in))


def gain_windows(t, vin, vout, freq, first, stop, duration, hop):
    """Centre times and gains in dB of windows over samples first to stop - 1.

    Each window is `duration` long and starts `hop` after the one before.
    Only windows that lie wholly inside the range are taken.
    """
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if t.shape != vin.shape or t.shape != vout.shape:
        raise MeasurementError("time and waveforms differ in length")
    step = uniform_step(t)
    count = int(round(duration / step))
    shift = int(round(hop / step))
    if count < 4 or shift < 1:
        raise MeasurementError(f"windows of {duration:.4g} s every {hop:.4g} s are too short for a step of {step:.4g} s")

    centres, gains = [], []
    for start in range(first, stop - count + 1, shift):
        span = slice(start, start + count)
        centres.append(0.5 * (t[start] + t[start + count - 1]))
        gains.append(gain_db(t[span], vin[span], vout[span], freq))
    if not centres:
        raise MeasurementError(f"no window of {duration:.4g} s fits between {t[first]:.4g} s and {t[stop - 1]:.4g} s")
    return np.array(centres), np.array(gains)


def recovery_time(times, error_db, band_db):
    """First time after which abs(error_db) stays within band_db to the last sample.

    A run whose first window is already inside gives that window's time,
    the earliest that can be told. A run that ends outside fails.
    """
    times = np.asarray(times, dtype=float)
    error_db = np.asarray(error_db, dtype=float)
    if times.ndim != 1 or times.shape != error_db.shape or times.size < 2:
        raise MeasurementError("the gain error needs two or more windows, each with a time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(error_db))):
        raise MeasurementError("a gain error is nan or inf")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the windows' times do not rise")

    size = np.abs(error_db)
    outside = np.nonzero(size > band_db)[0]
    if outside.size == 0:
        return times[0]
    k = outside[-1]
    if k == times.size - 1:
        raise MeasurementError(f"the gain is still {error_db[-1]:+.3f} dB off at the end of the run, outside {band_db:g} dB")

    # interpolate the last entry into the band
    share = (size[k] - band_db) / (size[k] - size[k + 1])
    return times[k] + share * (times[k + 1] - times[k])
