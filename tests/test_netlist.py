"""Breaking the loops of lna_core."""

from pathlib import Path

import pytest

from rampart.loops import deck, probed_core, probed_top
from rampart.netlist import element_nodes, netlist_cells, read_subcircuits, split_net
from rampart.tables import MeasurementError

CASES = Path(__file__).parent / "cases"


def body_of(path):
    return read_subcircuits([path])["lna_core"]


def test_element_nodes():
    assert element_nodes("XC4P sp g4p cap_cmim w=31u l=31u m=1")[1] == [1, 2]
    assert element_nodes("XR1 a b vss rhigh w = 0.5u l = 2u")[1] == [1, 2, 3]
    assert element_nodes("M1 d g s b nmos w=1u")[1] == [1, 2, 3, 4]
    with pytest.raises(MeasurementError, match="unknown kind"):
        element_nodes("Y1 a b foo")


def test_every_piece_of_a_split_capacitor_moves():
    ports, body = body_of(CASES / "lna_core_extracted.spice")
    text, moved = probed_core(ports, body)
    assert moved == {"p": ["X0", "X1", "C0"], "n": ["X2", "C2"], "c": ["X5", "X6"]}
    lines = text.splitlines()
    assert "X1 SP loop_g4p cap_cmim w=9.6u l=31.6u" in lines
    assert "C2 loop_g4n sn 0.4f" in lines
    assert "X6 g3n loop_ota vss rhigh w=0.5u l=1.4u" in lines
    # the gate, its bias resistor and the OTA's own capacitors stay
    assert "X3 vdd g4p s4p vss sg13_lv_nmos w=60u l=0.5u ng=30" in lines
    assert "X8 vb4 g4p vss rhigh w=0.5u l=240u" in lines
    assert "X7 ota vdd cap_cmim w=73u l=73u" in lines
    assert "C3 ota vss 3f" in lines
    assert len(lines) == len(body) + 2


def test_missing_net_fails():
    ports, body = body_of(CASES / "lna_core_extracted.spice")
    body = [line for line in body if "g4n" not in line.lower()]
    with pytest.raises(MeasurementError, match="no element joins nets g4n and sn"):
        probed_core(ports, body)
    with pytest.raises(MeasurementError, match="no element joins"):
        split_net(body, "ota", "nowhere", "loop")


def test_top_calls_the_probed_core_once():
    root = Path(__file__).parent.parent
    ports, body = read_subcircuits([root / "spice" / "rampart_lna.spice"])["rampart_lna"]
    text = probed_top(ports, body)
    calls = [line for line in text.splitlines() if line.endswith("lna_core_probed")]
    assert len(calls) == 1
    assert calls[0].split()[13:19] == ["g4p", "loop_g4p", "g4n", "loop_g4n", "ota", "loop_ota"]
    with pytest.raises(MeasurementError, match="0 times"):
        probed_top(ports, [line for line in body if "lna_core" not in line])


def test_deck_injects_in_antiphase_for_differential_mode():
    text = deck("fb_dm", "header.spice", "cells.spice", "probed.spice")
    assert "rsp srcp blkp 1meg" in text
    assert "vtp g4p loop_g4p dc 0 ac 0" in text and "itp 0 loop_g4p dc 0 ac 0" in text
    assert "  alter vtn acphase = 180" in text and "  alter itn acphase = 180" in text
    assert "  alter vtp acphase = 0" in text
    common = deck("fb_cm", "header.spice", "cells.spice", "probed.spice")
    assert "  alter vtn acphase = 0" in common
    loop = deck("cm", "header.spice", "cells.spice", "probed.spice")
    assert "rsp srcp blkp 50" in loop and "vtc loop_ota ota dc 0 ac 0" in loop


def test_cells_written_inline_and_included_are_both_read(tmp_path):
    (tmp_path / "ladder.spice").write_text(".subckt lna_ladder vss in out\nR1 in out 1k\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text('.include "ladder.spice"\n.subckt lna_core vdd vss\nC1 vdd vss 1p\n.ends lna_core\n')
    cells = netlist_cells(netlist)
    assert sorted(cells) == ["lna_core", "lna_ladder"]
    assert cells["lna_core"][0] == ["vdd", "vss"]


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text('.include "absent.spice"\n')
    with pytest.raises(OSError):
        netlist_cells(netlist)
