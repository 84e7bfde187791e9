"""Model bench: block fits and the model against the whole amplifier."""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from rampart import model
from rampart.batch import run_ngspice, signoff_paths
from rampart.tables import MeasurementError, read_point, read_table

TOP = Path("spice/rampart_lna.spice")
SWEEP = "dec 20 50meg 3g"
BAND = (75e6, 2.5e9)
SPOT = 1e9

# bench loads of the two-load fits
STAGE_LOAD_OHM = 200.0
STAGE_BLOCK_F = 1e-6
FOLLOWER_EXTRA_F = 300e-15

# ladder elements as drawn: name, kind, instance arguments
LADDER_PARTS = [
    ("unit", "r", "rppd w=4u l=3.58u"),
    ("couple", "c", "cap_cmim w=73u l=73u"),
    ("ca", "c", "cap_cmim w=2.0u l=2.0u"),
    ("cb", "c", "cap_cmim w=2.85u l=2.85u"),
    ("cc", "c", "cap_cmim w=4.05u l=4.05u"),
    ("cd", "c", "cap_cmim w=5.75u l=5.75u"),
    ("ce", "c", "cap_cmim w=5.75u l=5.75u"),
]
SWITCHES = [
    ("sw0", "sg13_lv_nmos w=4.65u l=0.13u ng=2", None),
    ("sw1", "sg13_lv_nmos w=6u l=0.13u ng=2", None),
    ("sw2", "sg13_lv_nmos w=3.5u l=0.13u ng=2", None),
    ("sw3", "sg13_lv_nmos w=3.5u l=0.13u ng=2", "rppd w=2u l=0.6u"),
    ("sw4", "sg13_lv_nmos w=3u l=0.13u ng=2", "rppd w=2u l=0.8u"),
]

# input-stage resistors as drawn
STAGE_RESISTORS = {"r2": "rppd w=2u l=0.6u", "rd": "rppd w=4u l=3.7u",
                   "rc": "rppd w=1u l=22.6u", "r5": "rppd w=1u l=1.4u"}

CONTROL = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]


def supplies():
    return ["vdd vdd 0 {vdd}",
            "vbias vddb 0 {vdd}",
            "iref vddb iref dc 100u",
            "xbias vddb 0 iref vb1 vb2 vb4 vb5 vbt vcm vbf vbs lna_bias"]


def stage_deck(header, netlist):
    """lna_core with its top-level wire stubs, open and with a bench load."""
    lines = ["* rampart-lna model fit, input stage", f".include {header}", f".include {netlist}",
             *supplies(),
             "vsp srcp 0 dc 0 ac 0.5",
             "vsn srcn 0 dc 0 ac 0.5 180",
             "rsp srcp ap 50",
             "rsn srcn an 50",
             "cbp ap inp 1u",
             "cbn an inn 1u",
             "xdut vdd 0 inp inn sp sn vb1 vb2 vb4 vb5 vbt vcm lna_core",
             "xwsp sp 0 cparasitic c=15f",
             "xwsn sn 0 cparasitic c=15f",
             f"cop sp lp {STAGE_BLOCK_F:g}",
             "rlp lp 0 1g",
             f"con sn ln {STAGE_BLOCK_F:g}",
             "rln ln 0 1g",
             # RD copy that reads M2's current from the stage's own nets
             "erd rdtop 0 vdd sp 1",
             "vrd rdtop rdmeas 0",
             "xrdcopy rdmeas 0 0 rppd w=4u l=3.7u",
             # M2 copy on the stage's nets for its saturation voltage
             "eg2 g2copy 0 vb2 0 1",
             "ed2 d2copy 0 sp 0 1",
             "es2 s2copy 0 xdut.xp 0 1",
             "xm2copy d2copy g2copy s2copy 0 sg13_lv_nmos w=150u l=0.13u ng=75"]
    for name, device in STAGE_RESISTORS.items():
        lines += [f"vpart{name} part{name} 0 dc 0.1", f"xpart{name} part{name} 0 0 {device}"]
    lines += ["vpartc2 partc2 0 dc 0 ac 1", "xpartc2 partc2 0 cap_cmim w=30u l=30u"]
    control = CONTROL + [
        "save all @n.xm2copy.nsg13_lv_nmos[vdss]",
        "op",
        "let i2 = i(vrd)",
        "let spare = v(sp) - v(xdut.xp) - @n.xm2copy.nsg13_lv_nmos[vdss]",
        *[f"let {name} = -0.1 / i(vpart{name})" for name in STAGE_RESISTORS],
        f"wrdata stage_dc i2 spare {' '.join(STAGE_RESISTORS)}",
        "ac lin 1 1g 1g",
        "let c2 = -i(vpartc2)",
        "wrdata stage_c2 c2",
    ]
    for name, load in (("stage_open", "1g"), ("stage_load", f"{STAGE_LOAD_OHM:g}")):
        control += [f"alter rlp = {load}", f"alter rln = {load}", f"ac {SWEEP}",
                    "let vin = v(inp) - v(inn)", "let vout = v(sp) - v(sn)", "let zp = v(inp) / (-i(vsp))",
                    f"wrdata {name} vin vout zp"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def ladder_deck(header, netlist):
    """Copies of the ladder's resistor unit, capacitors and switches."""
    lines = ["* rampart-lna model fit, ladder parts", f".include {header}", f".include {netlist}",
             "vdd gon 0 {vdd}"]
    vectors = []
    for name, kind, device in LADDER_PARTS:
        if kind == "r":
            lines += [f"v{name} {name} 0 dc 0.1", f"x{name} {name} 0 0 {device}"]
        else:
            lines += [f"v{name} {name} 0 dc 0 ac 1", f"x{name} {name} 0 {device}"]
        vectors.append(name)
    for name, device, series in SWITCHES:
        for state, gate in (("on", "gon"), ("off", "0")):
            node = f"{name}{state}"
            lines.append(f"v{node} {node} 0 dc 0.01 ac 1")
            if series:
                lines += [f"xr{node} {node} u{node} 0 {series}", f"xm{node} u{node} {gate} 0 0 {device}"]
            else:
                lines.append(f"xm{node} {node} {gate} 0 0 {device}")
            vectors.append(node)
    control = CONTROL + ["op"]
    control += [f"let {name}_dc = -0.1 / i(v{name})" for name, kind, _ in LADDER_PARTS if kind == "r"]
    control += [f"let {name}on_dc = -0.01 / i(v{name}on)" for name, _, _ in SWITCHES]
    dc = [f"{name}_dc" for name, kind, _ in LADDER_PARTS if kind == "r"] + [f"{name}on_dc" for name, _, _ in SWITCHES]
    control += [f"wrdata ladder_dc {' '.join(dc)}", "ac lin 1 1g 1g"]
    control += [f"let {name} = -i(v{name})" for name in vectors]
    control += [f"wrdata ladder_ac {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines + control)


def follower_deck(header, netlist):
    """The follower pair wired push-pull, in both modes and with two loads."""
    lines = ["* rampart-lna model fit, output followers", f".include {header}", f".include {netlist}",
             *supplies(),
             "vtp srcp 0 dc 0 ac 0.5",
             "vtn srcn 0 dc 0 ac 0.5 180",
             "rtp srcp inp 100",
             "rtn srcn inn 100",
             "xwtapp inp 0 cparasitic c=10f",
             "xwtapn inn 0 cparasitic c=10f",
             "xfollowerp vdd 0 inp outp vbf vbs gatep gaten lna_follower",
             "xfollowern vdd 0 inn outn vbf vbs gaten gatep lna_follower",
             "xwgatep gatep 0 cparasitic c=10f",
             "xwgaten gaten 0 cparasitic c=10f",
             "xwoutp outp 0 cparasitic c=10f",
             "xwoutn outn 0 cparasitic c=10f",
             "clp outp 0 300f",
             "cln outn 0 300f"]
    control = CONTROL + ["op"]
    for mode, phase in (("dm", 180), ("cm", 0)):
        control.append(f"alter vtn acphase = {phase}")
        for load, cap in (("a", 300e-15), ("b", 300e-15 + FOLLOWER_EXTRA_F)):
            control += [f"alter clp = {cap:g}", f"alter cln = {cap:g}", f"ac {SWEEP}",
                        "let vin = v(inp)", "let vout = v(outp)", "let yin = (v(srcp) - v(inp)) / (100 * v(inp))",
                        f"wrdata follower_{mode}_{load} vin vout yin"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def whole_deck(header, netlist):
    """The whole amplifier at maximum gain, as the ac bench drives it."""
    lines = ["* rampart-lna model fit, whole amplifier", f".include {header}", f".include {netlist}",
             f".include {TOP.resolve()}",
             "vdd vdd 0 {vdd}",
             "iref vdd iref dc 100u",
             "vsel0 sel0 0 {vdd}",
             *[f"vsel{k} sel{k} 0 0" for k in range(1, 5)],
             "vinp srcp 0 dc 0 ac 0.5",
             "vinn srcn 0 dc 0 ac 0.5 180",
             "rsp srcp blkp 50",
             "rsn srcn blkn 50",
             "cbp blkp inp 100n",
             "cbn blkn inn 100n",
             "xdut vdd 0 inp inn outp outn iref sel0 sel1 sel2 sel3 sel4 rampart_lna",
             "clp outp 0 300f",
             "cln outn 0 300f"]
    control = CONTROL + ["op", f"ac {SWEEP}",
                         "let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))",
                         "let zp = v(inp) / (-i(vinp))",
                         "wrdata whole gain zp", ".endc", ".end", ""]
    return "\n".join(lines + control)


def in_band(table):
    """Rows of a table inside the band, as a mask."""
    freq = table["frequency"].real
    if freq[0] > BAND[0] or freq[-1] < BAND[1]:
        raise MeasurementError("the fit sweep does not cover the band")
    return (freq >= BAND[0]) & (freq <= BAND[1])


def slope(x, y):
    """Least-squares slope of y against x through the origin."""
    return float(np.dot(x, y) / np.dot(x, x))


def norton(gain_a, gain_b, y_a, y_b):
    """Transconductance and output admittance from gains into two loads.

    Each gain is G / (Y + y_load), with G taken positive for a follower
    and the sign kept for the inverting stage.
    """
    transconductance = (y_a - y_b) / (1 / gain_a - 1 / gain_b)
    return transconductance, transconductance / gain_a - y_a


def fit_stage(folder):
    dc = read_point(folder / "stage_dc", ["i2", "spare", *STAGE_RESISTORS])
    runs = [read_table(folder / name, ["frequency", "vin", "vout", "zp"]) for name in ("stage_open", "stage_load")]
    if not np.array_equal(runs[0]["frequency"], runs[1]["frequency"]):
        raise MeasurementError("the two stage runs have different sweeps")
    inside = in_band(runs[0])
    freq = runs[0]["frequency"].real[inside]
    w = 2 * np.pi * freq
    gains = [run["vout"][inside] / run["vin"][inside] for run in runs]
    loads = [np.zeros_like(w, dtype=complex), 1 / (STAGE_LOAD_OHM + 1 / (1j * w * STAGE_BLOCK_F))]

    # Norton at sp, with the inverting sign taken into gm
    transconductance, admittance = norton(gains[0], gains[1], *loads)
    transconductance = -transconductance
    inverse = 1 / transconductance
    gm = 1 / float(np.mean(inverse.real))
    f_split = 1 / (gm * slope(freq, inverse.imag))
    g_out = float(np.mean(admittance.real))
    c_out = slope(w, admittance.imag)

    # gm4, M4's gain and the pin capacitance from Yin = (1 - beta Av) / (1/gm4 + R2 || C2) + j w Cin
    c2 = float(np.imag(read_point(folder / "stage_c2", ["c2"])["c2"]) / (2 * np.pi * 1e9))
    y_in = np.concatenate([1 / run["zp"][inside] for run in runs])
    gain = np.concatenate(gains)
    omega = np.concatenate([w, w])
    z2 = dc["r2"] / (1 + 1j * omega * dc["r2"] * c2)

    def residual(values):
        gm4, c_in, beta = values[0] * 1e-3, values[1] * 1e-12, values[2]
        error = y_in - ((1 - beta * gain) / (1 / gm4 + z2) + 1j * omega * c_in)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [3.0, 0.5, 1.0], bounds=([0.01, 0.0, 0.1], [1e3, 10.0, 2.0]))
    if not solution.success:
        raise MeasurementError(f"the feedback fit did not converge ({solution.message})")
    gm4, c_in, beta = solution.x[0] * 1e-3, solution.x[1] * 1e-12, solution.x[2]

    if min(gm, f_split, g_out, c_out, c2, dc["i2"]) <= 0:
        raise MeasurementError("the stage fit gave a parameter that is not positive")
    r_load = 1 / (1 / dc["rd"] + 1 / dc["rc"])
    stage = model.Stage(gm=gm, f_split=f_split, g_out=g_out, c_out=c_out, gm4=gm4, beta=beta, c_in=c_in,
                        r2=dc["r2"], c2=c2, r_load=r_load, r5=dc["r5"], i2=dc["i2"], spare=dc["spare"])
    return stage


def fit_ladder(folder):
    parts = [name for name, _, _ in LADDER_PARTS]
    switches = [name for name, _, _ in SWITCHES]
    dc = read_point(folder / "ladder_dc", ["unit_dc"] + [f"{name}on_dc" for name in switches])
    ac = read_point(folder / "ladder_ac", ["frequency"] + parts[1:] + [f"{name}{state}" for name in switches for state in ("on", "off")])
    w = 2 * np.pi * ac["frequency"]

    def capacitance(name):
        value = np.imag(ac[name]) / w
        if value <= 0:
            raise MeasurementError(f"ladder part {name} has no capacitance")
        return float(value)

    return model.Ladder(r_unit=dc["unit_dc"], c_couple=capacitance("couple"),
                        c_sections=tuple(capacitance(name) for name in ("ca", "cb", "cc", "cd", "ce")),
                        r_switch=tuple(dc[f"{name}on_dc"] for name in switches),
                        c_on=tuple(capacitance(f"{name}on") for name in switches),
                        c_off=tuple(capacitance(f"{name}off") for name in switches))


def fit_follower(folder):
    runs = {name: read_table(folder / f"follower_{name}", ["frequency", "vin", "vout", "yin"])
            for name in ("dm_a", "dm_b", "cm_a", "cm_b")}
    inside = in_band(runs["dm_a"])
    w = 2 * np.pi * runs["dm_a"]["frequency"].real[inside]
    loads = [1j * w * 300e-15, 1j * w * (300e-15 + FOLLOWER_EXTRA_F)]
    fits = {}
    for mode in ("dm", "cm"):
        a, b = runs[f"{mode}_a"], runs[f"{mode}_b"]
        if not np.array_equal(a["frequency"], b["frequency"]):
            raise MeasurementError(f"the follower's {mode} runs have different sweeps")
        fits[mode] = norton(a["vout"][inside] / a["vin"][inside], b["vout"][inside] / b["vin"][inside], *loads)
    push = float(np.mean(fits["dm"][0].real))
    common = float(np.mean(fits["cm"][0].real))
    admittance = fits["dm"][1]
    y_in = runs["dm_a"]["yin"][inside]
    follower = model.Follower(gm6=(push + common) / 2, gm7x=(push - common) / 2,
                              g_out=float(np.mean(admittance.real)), c_out=slope(w, admittance.imag),
                              c_in=slope(w, y_in.imag), k_in=slope(w ** 2, -y_in.real))
    if min(follower.gm6, follower.g_out, follower.c_in) <= 0:
        raise MeasurementError("the follower fit gave a parameter that is not positive")
    return follower


def transistor_gain_db(folder, freq):
    table = read_table(folder / "whole", ["frequency", "gain", "zp"])
    magnitude = 20 * np.log10(np.abs(table["gain"]))
    return float(np.interp(np.log(freq), np.log(table["frequency"].real), magnitude))


def worst(curves, pick=max):
    """The worst value over several curves, max for reflection and min for gain."""
    if not curves:
        raise MeasurementError("no curve to pick a worst from")
    return pick(pick(np.asarray(curve)) for curve in curves)


def model_figures(stage, ladder, follower, temp_c):
    """The model's own figures, and its gain and noise over the band per setting."""
    sweep = np.unique(np.concatenate([np.geomspace(*BAND, 61), [SPOT]]))
    spot = int(np.searchsorted(sweep, SPOT))
    figures, record, worst_s11 = {}, [], []
    for setting in model.SETTINGS:
        av, gain, r_tap = model.chain(stage, ladder, follower, sweep, setting)
        zin = model.pin_impedance(stage, sweep, av)
        s11 = 20 * np.log10(np.abs((zin - model.SOURCE_OHM) / (zin + model.SOURCE_OHM)))
        post_gain = gain / model.follower_gain(follower, sweep)
        r_post = r_tap.real + model.GAMMA / model.follower_transconductance(follower)
        nf = model.noise_figure(stage, sweep, av, r_post, post_gain, temp_c=temp_c)
        gain_db = 20 * np.log10(np.abs(gain))
        figures[f"model_gain_1g_sel{setting}_db"] = gain_db[spot]
        worst_s11.append(s11)
        if setting == 0:
            figures["model_gain_min_db"] = gain_db.min()
            figures["model_nf_1g_db"] = nf[spot]
            figures["model_av_1g_db"] = 20 * np.log10(abs(av[spot]))
            figures["model_zin_1g_ohm"] = abs(zin[spot])
            figures["model_p1db_dbm"] = model.input_p1db_dbm(stage, av[spot], zin[spot])
        record += [(setting, f, g, n, r) for f, g, n, r in zip(sweep, gain_db, nf, s11)]
    figures["model_s11_worst_db"] = worst(worst_s11, max)
    taps, rm = model.ladder_taps(ladder.r_unit)
    figures["model_ladder_rm_ohm"] = rm
    figures["model_ladder_tap4_db"] = 20 * np.log10(taps[4])
    return figures, record


def parameters(stage, ladder, follower):
    """Fitted parameters in readable units."""
    return {"model_stage_gm_ms": stage.gm * 1e3, "model_stage_split_ghz": stage.f_split / 1e9,
            "model_stage_rout_ohm": 1 / stage.g_out, "model_stage_cout_ff": stage.c_out * 1e15,
            "model_r2_ohm": stage.r2, "model_c2_ff": stage.c2 * 1e15, "model_gm4_ms": stage.gm4 * 1e3, "model_m4_gain": stage.beta,
            "model_cin_ff": stage.c_in * 1e15, "model_i2_ma": stage.i2 * 1e3, "model_sp_spare_v": stage.spare,
            "model_ladder_unit_ohm": ladder.r_unit, "model_follower_gm6_ms": follower.gm6 * 1e3,
            "model_follower_gm7x_ms": follower.gm7x * 1e3, "model_follower_rout_ohm": 1 / follower.g_out,
            "model_follower_cin_ff": follower.c_in * 1e15}



DECKS = {"stage": stage_deck, "ladder": ladder_deck, "follower": follower_deck, "whole": whole_deck}


def simulate(header, netlist, folder):
    for name, build in DECKS.items():
        path = folder / f"fit_{name}.sp"
        path.write_text(build(header, netlist))
        print(f"model: simulating {name}", flush=True)
        run_ngspice(path, folder)


def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        temp_c = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        print("model: SIGNOFF_TEMP is not a number", file=sys.stderr)
        return 2

    try:
        simulate(header, netlist, folder)
        stage, ladder, follower = fit_stage(folder), fit_ladder(folder), fit_follower(folder)
        figures, record = model_figures(stage, ladder, follower, temp_c)
        transistors = transistor_gain_db(folder, SPOT)
    except (MeasurementError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # keep the fitted blocks for the records
    (folder / "model_parameters.json").write_text(json.dumps(
        {"stage": asdict(stage), "ladder": asdict(ladder), "follower": asdict(follower), "temp_c": temp_c}, indent=1))

    # write the model's record over settings and frequencies
    with open(folder / "model_record.csv", "w") as table:
        table.write("setting,frequency_hz,gain_db,nf_db,s11_db\n")
        for row in record:
            table.write("{},{:.6g},{:.4f},{:.4f},{:.4f}\n".format(*row))

    for name, value in {**parameters(stage, ladder, follower), **figures}.items():
        print(f"{name} = {value:.5g}")
    print(f"gain_1g_db = {transistors:.4f}")
    print(f"error_db = {abs(figures['model_gain_1g_sel0_db'] - transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
