"""Figures from the tables that the benches write."""

import os
import sys
from pathlib import Path

import numpy as np

from rampart.linearity import compression_point, two_tone_iip3
from rampart.rf import determinant, differential_s, noise_figure_db, rollett_k, s11_db
from rampart.settling import settle_time
from rampart.tables import MeasurementError, band, read_table
from rampart.tones import available_power_dbm, last_window, tone_phasor

SETTINGS = range(5)
BAND = (75e6, 2.5e9)
NOISE_BAND = (0.3e9, 2.5e9)
SOURCE_OHM = 100.0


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
           "iip3": iip3, "startup": startup, "sparam": sparam}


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
