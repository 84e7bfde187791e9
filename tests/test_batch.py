"""ngspice runs of command benches."""

import pytest

from rampart.batch import run_ngspice, signoff_paths
from rampart.tables import MeasurementError


def test_paths_need_the_signoff_environment(monkeypatch, tmp_path):
    print("signoff environment")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="SIGNOFF_NETLIST"):
        signoff_paths()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert signoff_paths()[2] == tmp_path


def test_a_deck_with_an_error_fails(tmp_path):
    print("deck that ngspice rejects")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nr1 a 0\n.end\n")
    with pytest.raises(MeasurementError, match="ngspice failed"):
        run_ngspice(deck, tmp_path)


def test_a_good_deck_runs(tmp_path):
    print("divider deck")
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    run_ngspice(deck, tmp_path)
    assert "5.000000e-01" in (tmp_path / "divider.log").read_text()
