"""Compression and intercept."""

import numpy as np

from rampart.tables import MeasurementError


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its small-signal value.

    The small-signal gain is the gain at the lowest level. The first fall
    through the limit is interpolated linearly between its two levels.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != gain_db.shape or input_dbm.size < 3:
        raise MeasurementError("compression needs three or more levels, each with a gain")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("a level or a gain is nan or inf")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("the input levels do not rise")

    limit = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= limit)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain fell only {gain_db[0] - gain_db.min():.2f} dB up to {input_dbm[-1]:.1f} dBm")
    k = below[0]
    share = (gain_db[k - 1] - limit) / (gain_db[k - 1] - gain_db[k])
    return input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1])


def intercept_dbm(input_dbm, fundamental, product, order=3):
    """Input intercept of a product of the given order, in dBm.

    fundamental and product are output amplitudes in any one unit;
    input_dbm is the input level of the tone, per tone.
    """
    fundamental = np.abs(np.asarray(fundamental, dtype=complex))
    product = np.abs(np.asarray(product, dtype=complex))
    if np.any(fundamental <= 0) or np.any(product <= 0):
        raise MeasurementError("a tone or product of zero amplitude")
    if np.any(product >= fundamental):
        raise MeasurementError("the product is not below the tone, so the level is not below compression")
    return input_dbm + 20 * np.log10(fundamental / product) / (order - 1)


def two_tone_iip3(input_dbm, tones, products):
    """Least input intercept of a two-tone test.

    input_dbm holds each tone's input level, tones the output amplitudes at
    f1 and f2, and products those at 2 f1 - f2 and 2 f2 - f1. The lower
    product is referred to f1 and the upper one to f2.
    """
    if len(input_dbm) != 2 or len(tones) != 2 or len(products) != 2:
        raise MeasurementError("a two-tone test needs two levels, two tones and two products")
    return min(intercept_dbm(input_dbm[side], tones[side], products[side]) for side in (0, 1))
