"""Comparison of the merged extraction with Magic's own."""

import math

import pytest

from rampart.fingers import compare, configured_netlist, table
from rampart.tables import MeasurementError

LIMITS = {("ac", "gain_max_db"): 0.05, ("noise", "nf_max_db"): None}


def figures(gain, nf):
    return {("ac", "tt"): {"gain_max_db": gain}, ("noise", "tt"): {"nf_max_db": nf}}


def test_known_difference():
    rows = compare(figures(18.90, 3.20), figures(18.86, 3.10), ("tt",), LIMITS)
    gain, nf = rows
    assert gain[5] == pytest.approx(0.04) and gain[7]
    assert nf[5] == pytest.approx(0.10) and nf[6] is None and nf[7]
    print(table(rows))


@pytest.mark.parametrize("ours, theirs", [(18.92, 18.86), (18.86, 18.92)])
def test_difference_fails_in_both_orders(ours, theirs):
    (gain, _) = compare(figures(ours, 3.1), figures(theirs, 3.1), ("tt",), LIMITS)
    assert gain[5] == pytest.approx(ours - theirs)
    assert not gain[7]


def test_missing_figure_fails():
    magic = figures(18.86, 3.1)
    del magic[("noise", "tt")]["nf_max_db"]
    with pytest.raises(MeasurementError, match="Magic's netlist: no nf_max_db from noise at tt"):
        compare(figures(18.86, 3.1), magic, ("tt",), LIMITS)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="no gain_max_db from ac at ss_hot"):
        compare(figures(18.86, 3.1), figures(18.86, 3.1), ("tt", "ss_hot"), LIMITS)


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="is nan"):
        compare(figures(math.nan, 3.1), figures(18.86, 3.1), ("tt",), LIMITS)


def test_configured_netlist_is_read(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[[cell]]\nname = "lna_core"\nextracted = "build/a.spice"\n')
    assert str(configured_netlist(config)) == "build/a.spice"
    config.write_text('[[cell]]\nname = "lna_core"\nextracted = ""\n')
    with pytest.raises(MeasurementError, match="no single extracted"):
        configured_netlist(config)
