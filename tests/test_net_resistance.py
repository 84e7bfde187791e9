"""Net resistance from an RC extraction."""

from pathlib import Path

import pytest

from rampart.net_resistance import net_resistance, read_netlist, spice_number
from rampart.tables import MeasurementError

CASE = Path(__file__).parent / "cases" / "rc_net.spice"


def test_ladder_has_known_resistance():
    result = net_resistance(read_netlist(CASE.read_text()), "a")
    print(result)

    # a__n1 sits at 0.6 of the label, so 1 A sees 0.2 S plus the 100 kohm path
    assert result.tied_ohm == pytest.approx(1 / (0.2 + 1e-5), rel=1e-9)
    assert result.worst_terminal == "X1 (sg13_lv_nmos) pin 1"
    assert result.worst_ohm == pytest.approx(12 + 1 / (0.5 + 1 / (1e5 + 4)), rel=1e-9)
    assert result.terminals == 2 and result.nodes == 4


def test_worst_follows_the_far_terminal():
    text = CASE.read_text().replace("Rw1 a__n1 a__n2 4", "Rw1 a__n1 a__n2 12").replace("Rw2 a__n1 a__n3 12", "Rw2 a__n1 a__n3 4")
    result = net_resistance(read_netlist(text), "a")
    assert result.worst_terminal == "X0 (sg13_lv_nmos) pin 1"
    assert result.worst_ohm == pytest.approx(1 / (1 / 14 + 1e-5), rel=1e-9)


def test_label_on_a_terminal_reads_zero():
    result = net_resistance(read_netlist(CASE.read_text()), "z")
    assert result.tied_ohm == 0.0
    assert result.worst_ohm == pytest.approx(0.5)


def test_net_without_path_fails():
    text = CASE.read_text().replace(".ends cell", "X2 a__n9 g z z sg13_lv_nmos w=2u l=0.13u\n.ends cell")
    with pytest.raises(MeasurementError, match="no path"):
        net_resistance(read_netlist(text), "a")


def test_net_without_terminal_fails():
    with pytest.raises(MeasurementError, match="no device terminal"):
        net_resistance(read_netlist(CASE.read_text()), "g2")


def test_resistor_between_nets_fails():
    text = CASE.read_text().replace(".ends cell", "Rw9 a__n2 z__n1 3\n.ends cell")
    with pytest.raises(MeasurementError, match="joins net a"):
        net_resistance(read_netlist(text), "a")


@pytest.mark.parametrize("line, message", [
    ("Rw9 a a__n1 two", "unreadable value"),
    ("Rw9 a a__n1", "3 fields"),
    ("Rw9 a a__n1 -3", "of -3 ohm"),
    ("L1 a a__n1 1n", "does not hold"),
])
def test_garbled_line_fails(line, message):
    text = CASE.read_text().replace(".ends cell", f"{line}\n.ends cell")
    with pytest.raises(MeasurementError, match=message):
        read_netlist(text)


def test_capacitance_only_netlist_fails():
    with pytest.raises(MeasurementError, match="no resistor"):
        read_netlist("X0 a g z z sg13_lv_nmos w=2u l=0.13u\nC0 a z 1f\n")


def test_spice_numbers():
    assert spice_number("100k") == 1e5
    assert spice_number("2meg") == 2e6
    assert spice_number("0.150866") == pytest.approx(0.150866)
