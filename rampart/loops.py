"""Phase margins of the feedback and common-mode loops."""

import sys
from pathlib import Path

import numpy as np

from rampart.batch import run_ngspice, signoff_paths
from rampart.loopgain import phase_margin, tian_loop_gain
from rampart.netlist import netlist_cells, read_subcircuits, split_net, write_subcircuit
from rampart.tables import MeasurementError, read_table

SETTINGS = range(5)
SWEEP = "dec 20 10 100g"
TOP = Path("spice/rampart_lna.spice")

# break points: (side, net to split, the net on whose side the moved elements lie)
BREAKS = {
    "p": ("g4p", "sp"),
    "n": ("g4n", "sn"),
    "c": ("ota", "g3p"),
}
CM_SECOND = ("ota", "g3n")

# loop modes: (test sources, sign of the n side, source resistance)
MODES = {
    "fb_dm": (("p", "n"), -1, "1meg"),
    "fb_cm": (("p", "n"), 1, "1meg"),
    "cm": (("c",), 1, "50"),
    "cm_open": (("c",), 1, "1meg"),
}


def probed_core(core_ports, core_body):
    """lna_core with its three break points brought out as ports.

    The feedback paths are broken at the g4 end of the C4 path, so the new
    node is driven from the stage output. The common-mode loop is broken
    at the OTA output, so the new node feeds both R3 paths.
    """
    body, moved = core_body, {}
    body, moved["p"] = split_net(body, "g4p", "sp", "loop_g4p")
    body, moved["n"] = split_net(body, "g4n", "sn", "loop_g4n")
    body, first = split_net(body, "ota", "g3p", "loop_ota")
    body, second = split_net(body, *CM_SECOND, "loop_ota")
    moved["c"] = first + second
    ports = core_ports + ["g4p", "loop_g4p", "g4n", "loop_g4n", "ota", "loop_ota"]
    return write_subcircuit("lna_core_probed", ports, body), moved


def probed_top(top_ports, top_body):
    """rampart_lna calling the probed core, with the break nets as extra pins."""
    body, calls = [], 0
    extra = ["g4p", "loop_g4p", "g4n", "loop_g4n", "ota", "loop_ota"]
    for line in top_body:
        fields = line.split()
        plain = [field for field in fields if "=" not in field]
        if fields[0].lower().startswith("x") and plain[-1].lower() == "lna_core":
            body.append(" ".join(plain[:-1] + extra + ["lna_core_probed"] + fields[len(plain):]))
            calls += 1
        else:
            body.append(line)
    if calls != 1:
        raise MeasurementError(f"rampart_lna calls lna_core {calls} times, not once")
    return write_subcircuit("rampart_lna_probed", top_ports + extra, body)


def deck(mode, header, netlist, probed):
    """An AC deck that runs both injections of one loop at every setting."""
    sides, sign, source_ohm = MODES[mode]
    phase = 0 if sign > 0 else 180
    # driver side x, load side y of each break
    nets = {"p": ("loop_g4p", "g4p"), "n": ("loop_g4n", "g4n"), "c": ("ota", "loop_ota")}
    lines = [
        f"* rampart-lna loop gain, {mode}",
        f".include {header}",
        f".include {netlist}",
        f".include {probed}",
        ".csparam vsup = {vdd}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref dc 100u",
        "vsel0 sel0 0 {vdd}",
        *[f"vsel{k} sel{k} 0 0" for k in range(1, 5)],
        "vinp srcp 0 dc 0",
        "vinn srcn 0 dc 0",
        f"rsp srcp blkp {source_ohm}",
        f"rsn srcn blkn {source_ohm}",
        "cbp blkp inp 100n",
        "cbn blkn inn 100n",
        "xdut vdd vss inp inn outp outn iref sel0 sel1 sel2 sel3 sel4 g4p loop_g4p g4n loop_g4n ota loop_ota rampart_lna_probed",
        "clp outp 0 300f",
        "cln outn 0 300f",
    ]
    for side, (driver, load) in nets.items():
        lines += [f"vt{side} {load} {driver} dc 0 ac 0", f"it{side} 0 {driver} dc 0 ac 0"]

    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
               "foreach k 0 1 2 3 4",
               *[f"  alter vsel{k} dc = 0" for k in range(5)],
               "  alter vsel$k dc = $&vsup"]
    for run in ("v", "i"):
        source = "vt" if run == "v" else "it"
        other = "it" if run == "v" else "vt"
        for side in sides:
            control += [f"  alter {other}{side} acmag = 0",
                        f"  alter {source}{side} acmag = 1",
                        f"  alter {source}{side} acphase = {phase if side == 'n' else 0}"]
        control.append(f"  ac {SWEEP}")
        vectors = []
        for side in sides:
            driver, load = nets[side]
            control += [f"  let x{side} = v({driver})", f"  let y{side} = v({load})", f"  let l{side} = -i(vt{side})"]
            vectors += [f"x{side}", f"y{side}", f"l{side}"]
        control.append(f"  wrdata {mode}_{run}_sel$k {' '.join(vectors)}")
    control += ["end", ".endc", ".end", ""]
    return "\n".join(lines + control)


def combine(table, prefix, sides, sign):
    """Differential (p - n) or common (p + n) value of a probed quantity."""
    if len(sides) == 1:
        return table[prefix + sides[0]]
    return table[prefix + "p"] + sign * table[prefix + "n"]


def loop_gain(folder, mode, setting):
    """Loop gain of one mode and setting from the two tables of its deck."""
    sides, sign, _ = MODES[mode]
    names = [prefix + side for side in sides for prefix in "xyl"]
    voltage = read_table(Path(folder) / f"{mode}_v_sel{setting}", ["frequency", *names])
    current = read_table(Path(folder) / f"{mode}_i_sel{setting}", ["frequency", *names])
    freq = voltage["frequency"].real
    if freq.shape != current["frequency"].shape or np.any(freq != current["frequency"].real):
        raise MeasurementError(f"{mode}, sel{setting}: the two runs have different sweeps")
    # each side injects one unit, the n side with the mode's sign
    injected = np.full(freq.shape, float(len(sides)), dtype=complex)
    gain = tian_loop_gain(combine(voltage, "x", sides, sign), combine(voltage, "y", sides, sign),
                          combine(current, "l", sides, sign), injected)
    return freq, gain


def summary(folder, mode):
    """Least margin, crossings, gains and highest unity-gain frequency over the settings."""
    margins, counts, low, peak, unity = [], [], [], [], []
    for setting in SETTINGS:
        freq, gain = loop_gain(folder, mode, setting)
        margin, crossings = phase_margin(freq, gain)
        margins.append(margin)
        counts.append(len(crossings))
        low.append(20 * np.log10(abs(gain[0])))
        peak.append(20 * np.log10(np.max(np.abs(gain))))
        unity += [frequency for frequency, _ in crossings]
    return {"pm_deg": min(margins), "crossings": max(counts), "lf_gain_db": max(low),
            "peak_gain_db": max(peak), "ugf_mhz": max(unity) / 1e6 if unity else None}



def main():
    try:
        header, netlist, folder = signoff_paths()
    except MeasurementError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 2

    try:
        # build the probed copies
        cells = netlist_cells(netlist)
        if "lna_core" not in cells:
            raise MeasurementError(f"no lna_core among the cells of {netlist}")
        core, moved = probed_core(*cells["lna_core"])
        tops = read_subcircuits([TOP])
        if "rampart_lna" not in tops:
            raise MeasurementError(f"{TOP} holds no rampart_lna")
        top = probed_top(*tops["rampart_lna"])
        probed = folder / "probed.spice"
        probed.write_text(core + "\n" + top)
        for side, names in moved.items():
            print(f"loops: break {side} moves {' '.join(names)}")

        # simulate each mode
        for mode in MODES:
            path = folder / f"loop_{mode}.sp"
            path.write_text(deck(mode, header, netlist, probed))
            print(f"loops: simulating {mode}", flush=True)
            run_ngspice(path, folder)

        # measure
        results = {mode: summary(folder, mode) for mode in MODES}
    except (MeasurementError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    for mode, result in results.items():
        for name, value in result.items():
            if value is not None:
                print(f"{mode}_{name} = {value:.4g}" if name != "crossings" else f"{mode}_{name} = {value}")
    print(f"pm_feedback_deg = {min(results['fb_dm']['pm_deg'], results['fb_cm']['pm_deg']):.2f}")
    print(f"pm_cm_deg = {min(results['cm']['pm_deg'], results['cm_open']['pm_deg']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
