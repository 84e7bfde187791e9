"""Records of signoff sim runs."""

import pytest

from rampart.record import read_runs, table
from rampart.tables import MeasurementError

LOG = """core ss_bcs_hot: core_gain_1g_db=19.5, core_vs4_v=0.41
core tt_high_hot: core_gain_1g_db=21.25, core_vs4_v=0.52
row dr1_m2_current, met: 2.1 at tt_high_hot
Not a sign-off. Configured netlists; runs in build/signoff/x
"""


def test_figures_by_bench_and_corner():
    figures = read_runs(LOG, ["core"], ["ss_bcs_hot", "tt_high_hot"])
    assert figures[("core", "ss_bcs_hot")]["core_gain_1g_db"] == 19.5
    assert figures[("core", "tt_high_hot")]["core_vs4_v"] == 0.52


def test_table_keeps_the_corners_apart():
    figures = read_runs(LOG, ["core"], ["tt_high_hot", "ss_bcs_hot"])
    text = table(figures, "core", ["tt_high_hot", "ss_bcs_hot"])
    assert "| core_gain_1g_db | 21.25 | 19.5 |" in text
    assert "| core_vs4_v | 0.52 | 0.41 |" in text


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="core at ff_bcs_hot"):
        read_runs(LOG, ["core"], ["ss_bcs_hot", "ff_bcs_hot"])


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_runs("core tt: core_gain_1g_db=19.5dB\n", ["core"], ["tt"])


def test_range_of_a_figure_printed_twice():
    figures = read_runs("ladder tt: g1g=-26.5..-2.55, rin=900\n", ["ladder"], ["tt"])
    assert figures[("ladder", "tt")]["g1g"] == (-26.5, -2.55)
    assert "| g1g | -26.5 to -2.55 |" in table(figures, "ladder", ["tt"])


def test_garbled_range_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_runs("ladder tt: g1g=-26.5..x\n", ["ladder"], ["tt"])
