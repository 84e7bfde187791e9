"""Figures from bench tables."""

from pathlib import Path

import numpy as np
import pytest

from rampart import post
from rampart.tables import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_step_error_of_a_case():
    assert post.steps(CASES / "steps")["step_error_db"] == pytest.approx(0.7, abs=1e-6)


def test_step_error_in_both_orders():
    flat = np.zeros(3)
    first = [flat + 20, flat + 14.5, flat + 8, flat + 2, flat - 4]
    last = [flat + 20, flat + 14, flat + 8, flat + 2, flat - 3.2]
    assert post.step_error(first) == pytest.approx(0.5)
    assert post.step_error(last) == pytest.approx(0.8)
    assert post.step_error([flat + 20, flat + 14.9, flat + 8, flat + 2, flat - 4]) == pytest.approx(0.9)
    with pytest.raises(MeasurementError, match="differ"):
        post.step_error([flat, flat[:2]])


def test_tran_gain(tmp_path):
    t = np.arange(2001) * 10e-12
    vin = 5e-3 * np.sin(2 * np.pi * 1e9 * t)
    vout = 0.6 + 50e-3 * np.sin(2 * np.pi * 1e9 * t + 2.0) + 1e-3 * np.sin(2 * np.pi * 3e9 * t)
    write_table(tmp_path / "tran_wave", ["time", "vin", "vout"], [t, vin, vout])
    assert post.tran(tmp_path)["gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_p1db_of_a_cubic_stage(tmp_path):
    c, step, hold = 20.0, 20e-12, 20e-9
    levels = np.arange(-40, -4, 1.0)
    count = int(round(hold / step))
    t = np.arange(count * levels.size + 1) * step
    level = np.repeat(levels, count)
    level = np.append(level, level[-1])
    source = np.sqrt(200e-3 * 10 ** (level / 10)) * 2 * np.sin(2 * np.pi * 1e9 * t)
    vin = source / 2
    vout = 10 * (vin - c * vin ** 3)
    write_table(tmp_path / "p1db_wave", ["time", "level", "vsource", "vin", "vout"], [t, level, source, vin, vout])
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * c))
    expected = 10 * np.log10((2 * amplitude) ** 2 / 800 / 1e-3)
    figures = post.p1db(tmp_path)
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(20, abs=0.01)


def test_segments():
    assert post.segments(np.array([1, 1, 1, 2, 2, 3])) == [(0, 3), (3, 5), (5, 6)]


def test_missing_and_garbled_tables_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 1
    assert "no such file" in capsys.readouterr().err
    write_table(tmp_path / "ac_sel0", ["frequency", "gain", "gain"], [[1e9, 2e9], [1, 1], [0, 0]])
    with pytest.raises(MeasurementError, match="no column zp"):
        post.ac(tmp_path)
    assert post.main(["post", "nothing"]) == 2


def write_ac(folder, gain, zp, zn):
    """Flat AC tables for the five settings, 6 dB apart."""
    freq = np.geomspace(50e6, 4e9, 41)
    for setting in range(5):
        columns = [freq]
        for value in (gain * 10 ** (-6 * setting / 20), zp[setting], zn[setting]):
            columns += [np.full(freq.size, value.real), np.full(freq.size, value.imag)]
        write_table(folder / f"ac_sel{setting}", ["frequency", "gain", "gain", "zp", "zp", "zn", "zn"], columns)


def test_ac_takes_the_worse_side_and_setting_in_both_orders(tmp_path):
    matched = [55 + 0j] * 5
    mismatched = [55 + 0j] * 3 + [150 + 0j] + [55 + 0j]
    for zp, zn in ((matched, mismatched), (mismatched, matched)):
        print(f"checking the mismatched pin {'n' if zn is mismatched else 'p'}")
        write_ac(tmp_path, 10 + 0j, zp, zn)
        figures = post.ac(tmp_path)
        assert figures["s11_worst_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
        assert figures["gain_max_db"] == pytest.approx(20.0, abs=1e-6)
        assert figures["gain_1g_sel3_db"] == pytest.approx(2.0, abs=1e-6)


def write_noise(folder, figures, start=70.459573e6):
    """Noise and transfer tables whose noise figure at sel0 follows `figures`, a dict of frequency to dB."""
    freq = start * 10 ** (np.arange(66) / 40)
    freq = freq[freq <= 3e9]
    gain = 10.0
    source = 4 * 1.380649e-23 * 290 * 50 * 2 * gain ** 2
    for setting in range(5):
        nf = np.full(freq.size, 3.0 + setting)
        if setting == 0:
            for point, value in figures.items():
                nf[np.argmin(np.abs(freq - point))] = value
        onoise = np.sqrt(source * (10 ** (nf / 10) - 1))
        write_table(folder / f"noise_sel{setting}", ["frequency", "onoise"], [freq, onoise])
        for side, sign in (("gainp", 1), ("gainn", -1)):
            zero = np.zeros(freq.size)
            write_table(folder / f"{side}_sel{setting}", ["frequency", side, side], [freq, zero + sign * gain, zero])
    return freq


def test_noise_figures_over_both_bands_in_both_orders(tmp_path):
    freq = write_noise(tmp_path, {})
    low, mid = freq[np.argmin(np.abs(freq - 100e6))], freq[np.argmin(np.abs(freq - 1e9))]
    outside = {freq[0]: 12.0, freq[-1]: 12.0}
    for low_nf, mid_nf in ((4.5, 4.0), (3.5, 4.0)):
        print(f"checking {low_nf} dB at 100 MHz against {mid_nf} dB at 1 GHz")
        write_noise(tmp_path, {**outside, low: low_nf, mid: mid_nf})
        figures = post.noise(tmp_path)
        assert figures["nf_max_db"] == pytest.approx(mid_nf, abs=1e-9)
        assert figures["nf_band_max_db"] == pytest.approx(max(low_nf, mid_nf), abs=1e-9)
        assert figures["nf_max_sel1_db"] == pytest.approx(4.0, abs=1e-9)


def test_noise_sweep_that_misses_the_band_fails(tmp_path):
    write_noise(tmp_path, {}, start=250e6)
    with pytest.raises(MeasurementError, match="does not cover"):
        post.noise(tmp_path)


STEP = 40e-12


def write_blocker(folder, drop_db=3.0, tau=100e-9, stop=1.9e-6, before=None, excursion=None, dip=0.0):
    """A tone whose gain from the pins falls by drop_db at the burst's end and recovers with tau.

    The pins' own level dips by the share dip and recovers with 300 ns, which
    the gain from the source shows and the gain from the pins does not.
    """
    t = np.arange(int(round(stop / STEP)) + 1) * STEP
    start, end = 200e-9, 300e-9
    level = np.where((t > start) & (t <= end), 0.0, -40.0)
    peak = np.sqrt(200e-3 * 10 ** (level / 10))
    source = 2 * peak * np.sin(2 * np.pi * 1e9 * t)
    since = np.clip(t - end, 0, None)
    pins = peak * (1 - dip * np.exp(-since / 300e-9) * (t > end))
    vin = pins * np.sin(2 * np.pi * 1e9 * t)
    error = np.where(t > end, -drop_db * np.exp(-since / tau), 0.0)
    if before is not None:
        error += before * (t < start) * t / start
    if excursion is not None:
        error += excursion * ((t > end + 1.0e-6) & (t < end + 1.1e-6))
    gain = 10 ** ((20 + error) / 20)
    vout = gain * pins * np.sin(2 * np.pi * 1e9 * t - 0.6) + 0.01 * np.exp(-since / 50e-9) * (t > end)
    write_table(folder / "blocker_wave", ["time", "level", "vsource", "vin", "vout"], [t, level, source, vin, vout])


def test_blocker_recovery_from_a_drop_and_a_rise(tmp_path):
    for drop in (3.0, -3.0):
        for tau in (100e-9, 200e-9):
            print(f"checking a {drop:+.0f} dB step recovering with {tau * 1e9:.0f} ns")
            write_blocker(tmp_path, drop, tau)
            figures = post.blocker(tmp_path)
            assert figures["blocker_recovery_us"] == pytest.approx(tau * np.log(3 / 0.5) * 1e6, rel=5e-3)
            assert figures["blocker_error_30ns_db"] == pytest.approx(-drop * np.exp(-30e-9 / tau), abs=0.01)
            assert figures["blocker_error_worst_db"] == pytest.approx(-drop * np.exp(-2.5e-9 / tau), abs=0.02)
            assert figures["blocker_gain_reference_db"] == pytest.approx(20, abs=1e-3)
            assert figures["blocker_tone_dbm"] == pytest.approx(-40, abs=1e-3)
            assert figures["blocker_dbm"] == pytest.approx(0, abs=1e-3)
            assert figures["blocker_pin_recovery_us"] == pytest.approx(figures["blocker_recovery_us"], rel=1e-6)


def test_blocker_judges_the_gain_from_the_source(tmp_path):
    write_blocker(tmp_path, drop_db=0.0, dip=0.2)
    figures = post.blocker(tmp_path)
    # 20 log(1 - 0.2 exp(-t / 300 ns)) = -0.5 dB at t = 300 ns ln(0.2 / (1 - 10^-0.025))
    assert figures["blocker_recovery_us"] == pytest.approx(0.3 * np.log(0.2 / (1 - 10 ** -0.025)), rel=5e-3)
    assert figures["blocker_error_30ns_db"] == pytest.approx(20 * np.log10(1 - 0.2 * np.exp(-0.1)), abs=0.01)
    assert figures["blocker_pin_error_30ns_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["blocker_pin_recovery_us"] < 0.01


def test_blocker_waits_for_a_late_excursion_and_takes_the_worse_error(tmp_path):
    write_blocker(tmp_path, excursion=-0.8)
    assert post.blocker(tmp_path)["blocker_recovery_us"] == pytest.approx(1.1, abs=0.005)
    for drop, worst in ((1.0, 1.5), (2.0, -2.0 * np.exp(-2.5e-9 / 100e-9))):
        print(f"checking a {drop} dB drop against a late rise of 1.5 dB")
        write_blocker(tmp_path, drop, excursion=1.5)
        assert post.blocker(tmp_path)["blocker_error_worst_db"] == pytest.approx(worst, abs=0.02)


def test_blocker_that_has_not_recovered_by_the_end_fails(tmp_path):
    write_blocker(tmp_path, tau=1e-6)
    with pytest.raises(MeasurementError, match="end of the run"):
        post.blocker(tmp_path)
    write_blocker(tmp_path, stop=1.7e-6)
    with pytest.raises(MeasurementError, match="short of 1.5 us"):
        post.blocker(tmp_path)
    write_blocker(tmp_path, before=0.3)
    with pytest.raises(MeasurementError, match="reference gain spreads"):
        post.blocker(tmp_path)


def write_compression(folder, drop_db=0.6, tail_db=0.5, tau=0.8e-6, hold=3e-6):
    """A tone that steps to -24 dBm at 200 ns, where its gain falls and then settles."""
    t = np.arange(int(round((200e-9 + hold) / STEP)) + 1) * STEP
    level = np.where(t > 200e-9, -24.0, -40.0)
    source = 2 * np.sqrt(200e-3 * 10 ** (level / 10)) * np.sin(2 * np.pi * 1e9 * t)
    vin = source / 2
    since = np.clip(t - 200e-9, 0, None)
    error = np.where(t > 200e-9, -drop_db - tail_db * np.exp(-since / tau), 0.0)
    vout = 10 ** ((20 + error) / 20) * vin + 0.05 * vin ** 2 / np.abs(vin).max()
    write_table(folder / "compression_wave", ["time", "level", "vsource", "vin", "vout"], [t, level, source, vin, vout])
    return t[-1] - 200e-9 - 5e-9


def test_settled_compression_and_its_drift_in_both_directions(tmp_path):
    for drop, tail in ((0.6, 0.5), (0.6, -0.5), (-0.3, 0.2)):
        print(f"checking a settled drop of {drop} dB with a tail of {tail} dB")
        since = write_compression(tmp_path, drop, tail)
        figures = post.compression(tmp_path)
        expected = drop + tail * np.exp(-since / 0.8e-6)
        earlier = drop + tail * np.exp(-(since - 1e-6) / 0.8e-6)
        assert figures["settled_compression_db"] == pytest.approx(expected, abs=1e-3)
        assert figures["compression_drift_db"] == pytest.approx(expected - earlier, abs=1e-3)
        assert figures["compression_level_dbm"] == pytest.approx(-24, abs=1e-3)
        assert figures["compression_gain_reference_db"] == pytest.approx(20, abs=1e-3)


def test_short_hold_fails(tmp_path):
    write_compression(tmp_path, hold=0.8e-6)
    with pytest.raises(MeasurementError, match="hold lasts"):
        post.compression(tmp_path)


def test_louder_run():
    assert post.louder_run(np.array([-40, -40, -20, 0, 0, -40, -40.0])) == (2, 5)
    assert post.louder_run(np.array([-40, -40, -24, -24.0])) == (2, 4)
    with pytest.raises(MeasurementError, match="rises 2 times"):
        post.louder_run(np.array([-40, 0, -40, 0, -40.0]))
    with pytest.raises(MeasurementError, match="rises 0 times"):
        post.louder_run(np.full(5, -40.0))
    with pytest.raises(MeasurementError, match="falls below"):
        post.louder_run(np.array([-40, -50, -40.0]))


@pytest.mark.parametrize("bench", ["blocker", "compression"])
def test_missing_and_garbled_waves_fail(tmp_path, capsys, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", bench]) == 1
    assert "no such file" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "garbled_waves"))
    assert post.main(["post", bench]) == 1
    assert "unreadable number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "waves_without_vout"))
    assert post.main(["post", bench]) == 1
    assert "no column vout" in capsys.readouterr().err
