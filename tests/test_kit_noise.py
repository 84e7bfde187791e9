"""Thermal noise of the kit's devices in .noise."""

import os
import re
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit cannot be found"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (path / "models" / "cornerMOSlv.lib").is_file(), f"no SG13G2 models under {path}"
    return path


def simulate(folder, name, body, analysis):
    """Run one .noise in the kit and return the printed transfer and density."""
    path = kit()
    osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {path / 'osdi' / file}\n" for file in osdi))
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".lib {path / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".lib {path / 'models' / 'cornerRES.lib'} res_typ",
        ".temp 27",
        *body,
        ".control",
        analysis,
        "setplot noise1",
        "let transfer = onoise_spectrum / inoise_spectrum",
        "let density = onoise_spectrum",
        "print transfer density",
        ".endc",
        ".end",
        ""]))
    environment = dict(os.environ, HOME=str(folder), SPICE_USERINIT_DIR=str(folder))
    print(f"running ngspice on {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output
    values = dict(re.findall(r"^(transfer|density) = (\S+)", output, re.M))
    assert set(values) == {"transfer", "density"}, output
    return float(values["transfer"]), float(values["density"])


def test_rppd_makes_4ktr(tmp_path):
    # a unit current into the resistor reads back its resistance as the transfer
    resistance, density = simulate(tmp_path, "rppd", [
        "iin 0 a dc 0 ac 1",
        "xr a 0 0 rppd w=2u l=10u m=1 b=0",
    ], "noise v(a) iin lin 1 100meg 100meg")
    print(f"rppd of {resistance:.1f} ohm")
    assert resistance > 100
    assert density ** 2 / (4 * BOLTZMANN * KELVIN * resistance) == pytest.approx(1, rel=0.05)


def test_silenced_resistor_is_quiet(tmp_path):
    # only the 1 kohm resistor should be heard, through the 50 ohm one
    resistance, density = simulate(tmp_path, "silent", [
        "iin 0 a dc 0 ac 1",
        "r1 a 0 50 noisy=0",
        "r2 a 0 1k",
    ], "noise v(a) iin lin 1 100meg 100meg")
    assert resistance == pytest.approx(1000 * 50 / 1050)
    assert density ** 2 == pytest.approx(4 * BOLTZMANN * KELVIN / 1000 * resistance ** 2, rel=1e-3)


def test_nmos_drain_noise_is_near_two_thirds_of_gm(tmp_path):
    # the drain sits on a fixed source, and a CCVS of one ohm turns its current into the output
    circuit = [
        "vg g 0 dc 0.75 ac 1",
        "vb b 0 dc 0 ac 1",
        "vd d 0 dc 0.9",
        "xm d g 0 b sg13_lv_nmos w=10u l=2u ng=1 m=1",
        "hout out 0 vd 1",
    ]
    gm, density = simulate(tmp_path, "gate", circuit, "noise v(out) vg lin 1 100meg 100meg")
    gmb, _ = simulate(tmp_path, "body", circuit, "noise v(out) vb lin 1 100meg 100meg")
    textbook = 4 * BOLTZMANN * KELVIN * 2 / 3 * (gm + gmb)
    print(f"gm {gm * 1e3:.3f} mS, gmb {gmb * 1e3:.3f} mS, noise at {density ** 2 / textbook:.3f} of the textbook")
    assert gm > 1e-4
    assert 0.8 < density ** 2 / textbook < 1.4
