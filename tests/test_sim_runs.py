"""Configuration copies and run figures of signoff sim."""

import tomllib
from pathlib import Path

import pytest

from rampart.sim_runs import read_figures, set_key
from rampart.tables import MeasurementError

CASES = Path(__file__).parent / "cases" / "sim_run"
CONFIG = """include = "signoff/x.limits.toml"

[library]
cells = ["lna_core", "lna_bias"]
parasitics = "c"

[[cell]]
name = "lna_bias"
extracted = "build/bias.spice"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
extracted = "build/extracted/lna_core_merged.spice"
"""


def test_cell_key_is_set_alone():
    text = set_key(CONFIG, "[[cell]]", "extracted", "build/extracted/lna_core.spice", name="lna_core")
    cells = tomllib.loads(text)["cell"]
    assert cells[0]["extracted"] == "build/bias.spice"
    assert cells[1]["extracted"] == "build/extracted/lna_core.spice"


def test_library_key_is_set():
    text = set_key(CONFIG, "[library]", "parasitics", "rc")
    assert tomllib.loads(text)["library"]["parasitics"] == "rc"


def test_absent_key_fails():
    with pytest.raises(MeasurementError, match="found 0 lines"):
        set_key(CONFIG, "[[cell]]", "extracted", "x", name="nocell")


def test_run_figures_are_read():
    figures = read_figures(CASES / "good", "ac", "tt", ("gain_max_db", "s11_worst_db"))
    assert figures == {"gain_max_db": 18.8587, "s11_worst_db": -14.4292}


def test_missing_run_figure_fails():
    with pytest.raises(MeasurementError, match="no nf_band_max_db"):
        read_figures(CASES / "good", "ac", "tt", ("gain_max_db", "nf_band_max_db"))


def test_garbled_run_figure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures(CASES / "garbled", "ac", "tt", ("gain_max_db", "s11_worst_db"))


def test_missing_run_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        read_figures(CASES / "good", "noise", "tt", ("nf_max_db",))
