"""Figures from the tables that the benches write."""

import os
import sys
from pathlib import Path

import numpy as np

from rampart.linearity import compression_point, two_tone_iip3
from rampart.recovery import gain_db, gain_windows, recovery_time, tone_fit
from rampart.rf import determinant, differential_s, noise_figure_db, rollett_k, s11_db
from rampart.settling import settle_time
from rampart.tables import MeasurementError, band, read_table
from rampart.tones import available_power_dbm, last_window, tone_phasor

SETTINGS = range(5)
BAND = (75e6, 2.5e9)
NOISE_BAND = (0.3e9, 2.5e9)
SOURCE_OHM = 100.0

# short windows of the small tone
WINDOW = 5e-9
HOP = 1e-9
REFERENCE = 100e-9
REFERENCE_SPREAD_DB = 0.1

# blocker recovery and settled compression
RECOVERY_BAND_DB = 0.5
RECOVERY_TAIL = 1.5e-6
HOLD_WINDOW = 10e-9
DRIFT_SPAN = 1e-6


def tran(folder):
    table = read_table(folder / "tran_wave", ["time", "vin", "vout"])
    t, vin = last_window(table["time"], table["vin"], 10e-9)
    _, vout = last_window(table["time"], table["vout"], 10e-9)
    gain = abs(tone_phasor(t, vout, 1e9) / tone_phasor(t, vin, 1e9))
    return {"gain_db": 20 * np.log10(gain)}


def ac_curves(folder, setting):
    """Frequency, gain in dB and each side's S11 in dB of one setting's AC table."""
    table = read_table(folder / f"ac_sel{setting}", ["frequency", "gain", "zp", "zn"])
    return table["frequency"], 20 * np.log10(np.abs(table["gain"])), s11_db(table["zp"]), s11_db(table["zn"])


def ac(folder):
    figures, worst = {}, []
    for setting in SETTINGS:
        freq, gain_db, match_p, match_n = ac_curves(folder, setting)
        _, gain = band(freq, gain_db, *BAND)
        worst.append(max(band(freq, match_p, *BAND)[1].max(), band(freq, match_n, *BAND)[1].max()))
        if setting == 0:
            figures["gain_max_db"] = gain.min()
        figures[f"gain_1g_sel{setting}_db"] = np.interp(np.log(1e9), np.log(freq), gain_db)
    figures["s11_worst_db"] = max(worst)
    return figures


def step_error(gains):
    """Largest abs(G0 - Gk - 6 k) over the settings and frequencies, in dB."""
    if len(gains) < 2 or any(np.shape(g) != np.shape(gains[0]) for g in gains):
        raise MeasurementError("the settings' gains differ in length")
    return max(np.max(np.abs(gains[0] - gains[k] - 6 * k)) for k in range(1, len(gains)))


def steps(folder):
    gains, sweep = [], None
    for setting in SETTINGS:
        table = read_table(folder / f"steps_sel{setting}", ["frequency", "gain"])
        if sweep is not None and not np.array_equal(sweep, table["frequency"]):
            raise MeasurementError(f"steps_sel{setting} has another sweep than steps_sel0")
        sweep = table["frequency"]
        gains.append(band(sweep, 20 * np.log10(np.abs(table["gain"])), *BAND)[1])
    return {"step_error_db": step_error(gains)}


def interpolate(freq, sweep, values):
    """Complex values of a sweep at other frequencies inside it, linear in log f."""
    if freq.min() < sweep.min() * (1 - 1e-6) or freq.max() > sweep.max() * (1 + 1e-6):
        raise MeasurementError("the noise sweep reaches outside the AC sweep")
    logs, points = np.log(sweep), np.log(freq)
    return np.interp(points, logs, values.real) + 1j * np.interp(points, logs, values.imag)


def noise_curve(folder, setting):
    """Frequency and noise figure in dB of one setting's noise tables."""
    output = read_table(folder / f"noise_sel{setting}", ["frequency", "onoise"])
    gain_p = read_table(folder / f"gainp_sel{setting}", ["frequency", "gainp"])
    gain_n = read_table(folder / f"gainn_sel{setting}", ["frequency", "gainn"])

    # noise and AC place their points a little apart
    freq = output["frequency"]
    transfers = [interpolate(freq, table["frequency"], table[name]) for table, name in ((gain_p, "gainp"), (gain_n, "gainn"))]
    return freq, noise_figure_db(output["onoise"], *transfers)


def noise(folder):
    figures = {}
    for setting in SETTINGS:
        freq, figure = noise_curve(folder, setting)
        worst = band(freq, figure, *NOISE_BAND)[1].max()
        figures["nf_max_db" if setting == 0 else f"nf_max_sel{setting}_db"] = worst
        if setting == 0:
            figures["nf_band_max_db"] = band(freq, figure, *BAND)[1].max()
    return figures


def segments(level, tolerance=1e-6):
    """Index ranges over which a stepped level holds still."""
    level = np.asarray(level, dtype=float)
    edges = np.nonzero(np.abs(np.diff(level)) > tolerance)[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [level.size]))
    return list(zip(starts, stops))


def p1db(folder):
    table = read_table(folder / "p1db_wave", ["time", "level", "vsource", "vin", "vout"])
    window = 10e-9
    powers, gains = [], []
    for start, stop in segments(table["level"]):
        t = table["time"][start:stop]
        if t.size < 2 or t[-1] - t[0] < window:
            continue
        t, vsource = last_window(t, table["vsource"][start:stop], window)
        _, vin = last_window(table["time"][start:stop], table["vin"][start:stop], window)
        _, vout = last_window(table["time"][start:stop], table["vout"][start:stop], window)
        powers.append(available_power_dbm(tone_phasor(t, vsource, 1e9), SOURCE_OHM))
        gains.append(20 * np.log10(abs(tone_phasor(t, vout, 1e9) / tone_phasor(t, vin, 1e9))))
    if len(powers) < 3:
        raise MeasurementError(f"p1db_wave holds {len(powers)} usable levels, not three or more")
    return {"p1db_dbm": compression_point(powers, gains), "gain_small_db": gains[0]}


def louder_run(level, tolerance=1e-3):
    """Start and stop index of the one run of samples louder than the first.

    A sample on a level's ramp counts as part of the run.
    """
    level = np.asarray(level, dtype=float)
    louder = level > level[0] + tolerance
    if np.any(level < level[0] - tolerance):
        raise MeasurementError("the level falls below where it starts")
    edges = np.diff(louder.astype(int))
    rises, falls = np.nonzero(edges == 1)[0] + 1, np.nonzero(edges == -1)[0] + 1
    if rises.size != 1 or falls.size > 1 or (falls.size == 1 and falls[0] < rises[0]):
        raise MeasurementError(f"the level rises {rises.size} times and falls {falls.size} times, "
                               "where one louder stretch is expected")
    return int(rises[0]), int(falls[0]) if falls.size else level.size


def reference_gain(t, vin, vout, stop):
    """Mean gain in dB of the short windows over the last REFERENCE before sample stop."""
    if t[stop - 1] - t[0] < REFERENCE:
        raise MeasurementError(f"the quiet stretch lasts {(t[stop - 1] - t[0]) * 1e9:.1f} ns, "
                               f"short of the {REFERENCE * 1e9:.0f} ns reference")
    first = int(np.searchsorted(t, t[stop - 1] - REFERENCE))
    _, gains = gain_windows(t, vin, vout, 1e9, first, stop, WINDOW, HOP)
    if np.ptp(gains) > REFERENCE_SPREAD_DB:
        raise MeasurementError(f"the reference gain spreads {np.ptp(gains):.3f} dB over its last "
                               f"{REFERENCE * 1e9:.0f} ns, more than {REFERENCE_SPREAD_DB} dB")
    return gains.mean()


def ending_window(t, stop, duration):
    """Slice of the samples of the window of `duration` that ends at sample stop."""
    count = int(round(duration / (t[1] - t[0])))
    if count > stop:
        raise MeasurementError(f"a window of {duration:.4g} s does not fit before {t[stop - 1]:.4g} s")
    return slice(stop - count, stop)


def window_gain(t, vin, vout, stop, duration):
    """Gain in dB of the window of `duration` that ends at sample stop."""
    span = ending_window(t, stop, duration)
    return gain_db(t[span], vin[span], vout[span], 1e9)


def window_power_dbm(t, vsource, stop, duration):
    """Available power of the source tone over the window of `duration` that ends at sample stop."""
    span = ending_window(t, stop, duration)
    return available_power_dbm(tone_fit(t[span], vsource[span], 1e9), SOURCE_OHM)


def blocker(folder):
    table = read_table(folder / "blocker_wave", ["time", "level", "vsource", "vin", "vout"])
    t, level, vin, vout = table["time"], table["level"], table["vin"], table["vout"]
    start, stop = louder_run(level)
    if stop == level.size:
        raise MeasurementError("blocker_wave ends inside the burst")

    # reference before the burst
    reference = reference_gain(t, vin, vout, start)
    end = 0.5 * (t[stop - 1] + t[stop])
    if t[-1] - end < RECOVERY_TAIL:
        raise MeasurementError(f"the run ends {(t[-1] - end) * 1e6:.3f} us after the burst, "
                               f"short of {RECOVERY_TAIL * 1e6:g} us")

    # small tone after the burst, from the source and from the pins
    # The gain from the source is judged, because the pins hide the input
    # match's own recovery, which the receiver sees as gain.
    source = table["vsource"]
    centres, pin_gains = gain_windows(t, vin, vout, 1e9, stop, t.size, WINDOW, HOP)
    _, source_gains = gain_windows(t, source, vout, 1e9, stop, t.size, WINDOW, HOP)
    after = centres - end
    if after[0] > 30e-9:
        raise MeasurementError("no window falls 30 ns after the burst")
    error = source_gains - reference_gain(t, source, vout, start)
    pin_error = pin_gains - reference
    return {"blocker_recovery_us": recovery_time(after, error, RECOVERY_BAND_DB) * 1e6,
            "blocker_error_30ns_db": np.interp(30e-9, after, error),
            "blocker_error_worst_db": error[np.argmax(np.abs(error))],
            "blocker_pin_recovery_us": recovery_time(after, pin_error, RECOVERY_BAND_DB) * 1e6,
            "blocker_pin_error_30ns_db": np.interp(30e-9, after, pin_error),
            "blocker_gain_reference_db": reference,
            "blocker_tone_dbm": window_power_dbm(t, source, start, REFERENCE),
            "blocker_dbm": window_power_dbm(t, source, stop, HOLD_WINDOW)}


def compression(folder):
    table = read_table(folder / "compression_wave", ["time", "level", "vsource", "vin", "vout"])
    t, level, vin, vout = table["time"], table["level"], table["vin"], table["vout"]
    start, stop = louder_run(level)
    if stop != level.size:
        raise MeasurementError("compression_wave steps back down before its end")

    # reference, and the drop at the end of the hold and a microsecond before it
    reference = reference_gain(t, vin, vout, start)
    if t[-1] - t[start] < DRIFT_SPAN + HOLD_WINDOW:
        raise MeasurementError(f"the hold lasts {(t[-1] - t[start]) * 1e6:.3f} us, "
                               f"short of {(DRIFT_SPAN + HOLD_WINDOW) * 1e6:g} us")
    earlier = int(np.searchsorted(t, t[-1] - DRIFT_SPAN))
    drop = reference - window_gain(t, vin, vout, t.size, HOLD_WINDOW)
    drop_earlier = reference - window_gain(t, vin, vout, earlier, HOLD_WINDOW)
    return {"settled_compression_db": drop,
            "compression_drift_db": drop - drop_earlier,
            "compression_gain_reference_db": reference,
            "compression_level_dbm": window_power_dbm(t, table["vsource"], t.size, HOLD_WINDOW)}


def iip3(folder):
    table = read_table(folder / "iip3_wave", ["time", "vsource", "vout"])
    t, vsource = last_window(table["time"], table["vsource"], 100e-9)
    _, vout = last_window(table["time"], table["vout"], 100e-9)
    low, high = 0.99e9, 1.01e9
    inputs = [available_power_dbm(tone_phasor(t, vsource, f), SOURCE_OHM) for f in (low, high)]
    tones = [tone_phasor(t, vout, f) for f in (low, high)]
    products = [tone_phasor(t, vout, f) for f in (2 * low - high, 2 * high - low)]
    im3 = max(20 * np.log10(abs(products[side] / tones[side])) for side in (0, 1))
    return {"iip3_dbm": two_tone_iip3(inputs, tones, products), "im3_dbc": im3, "tone_dbm": min(inputs)}


def startup(folder):
    table = read_table(folder / "startup_wave", ["time", "output_cm", "stage_cm"])
    times = {name: settle_time(table["time"], table[name], start=1e-6, band=20e-3, steady=2e-6) * 1e6
             for name in ("output_cm", "stage_cm")}
    return {"settle_output_us": times["output_cm"], "settle_stage_us": times["stage_cm"],
            "settle_us": max(times.values())}


def sparam(folder):
    figures, k_least, delta_most = {}, [], []
    names = [f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    for setting in SETTINGS:
        table = read_table(folder / f"sparam_sel{setting}", ["frequency", *names])
        freq = np.real(table["frequency"])
        s = np.stack([table[name] for name in names], axis=-1).reshape(-1, 4, 4)
        differential = differential_s(freq, s)
        k = band(freq, rollett_k(differential), 10e6, 10e9)[1]
        k_least.append(k.min())
        delta_most.append(determinant(differential).max())
        figures[f"k_min_sel{setting}"] = k.min()
    figures["k_min"] = min(k_least)
    figures["delta_max"] = max(delta_most)
    return figures


BENCHES = {"tran": tran, "ac": ac, "steps": steps, "noise": noise, "p1db": p1db,
           "iip3": iip3, "startup": startup, "sparam": sparam, "blocker": blocker,
           "compression": compression}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m rampart.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except MeasurementError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
