"""Finger merging of the extracted core."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge, value  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    """Merged device lines by their nets and width, with parameters as numbers."""
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            params = dict(item.split("=", 1) for item in fields[6:])
            key = (" ".join(fields[1:5]), params["w"], params.get("pre_layout"))
            assert key not in found
            found[key] = params
    return found


def test_parallel_fingers_become_one_device():
    text, count = merge(CASE.read_text())
    assert count == 4
    merged = devices(text)[("d g s b", "2u", "0")]
    assert merged["m"] == "3" and merged["l"] == "0.13u" and "ng" not in merged

    # the flipped finger's source side counts on d, its drain side on s
    assert value(merged["ad"]) == pytest.approx(1.12e-12 / 3, rel=1e-5)
    assert value(merged["as"]) == pytest.approx(0.98e-12 / 3, rel=1e-5)
    assert value(merged["pd"]) == pytest.approx(7.0e-6 / 3, rel=1e-5)
    assert value(merged["ps"]) == pytest.approx(6.38e-6 / 3, rel=1e-5)


def test_unequal_widths_and_pre_layout_stay_apart():
    merged = devices(merge(CASE.read_text())[0])
    wide = merged[("d g s b", "3u", "0")]
    assert wide["m"] == "1" and value(wide["ad"]) == pytest.approx(0.57e-12)
    assert merged[("d g s b", "2u", "1")]["m"] == "1"


def test_other_lines_stay():
    text, _ = merge(CASE.read_text())
    assert "C0 d s 1.5f" in text
    assert ".ends pair" in text
    lone = devices(text)[("n1 g s b", "1u", "0")]
    assert lone["l"] == "0.5u" and lone["m"] == "1"


def test_unequal_lengths_stay_apart():
    text = ("X0 d g s b sg13_lv_nmos w=2u l=0.13u\n"
            "X1 d g s b sg13_lv_nmos w=2u l=0.5u\n")
    _, count = merge(text)
    assert count == 2


def test_swapped_nets_keep_the_first_order():
    text = ("X0 s g d b sg13_lv_pmos w=3u l=0.13u ad=0.5p as=0.1p pd=3u ps=1u\n"
            "X1 d g s b sg13_lv_pmos w=3u l=0.13u ad=0.5p as=0.1p pd=3u ps=1u\n")
    merged = devices(merge(text)[0])[("s g d b", "3u", None)]
    assert value(merged["ad"]) == pytest.approx(0.3e-12)
    assert value(merged["ps"]) == pytest.approx(2e-6)


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        merge("X0 d g s b sg13_lv_nmos w=2uu l=0.13u\n")


def test_missing_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        merge("X0 d g s b sg13_lv_nmos l=0.13u\n")


def test_multiplied_finger_fails():
    with pytest.raises(NetlistError, match="m is not 1"):
        merge("X0 d g s b sg13_lv_nmos w=2u l=0.13u m=2\n")
    with pytest.raises(NetlistError, match="ng is not 1"):
        merge("X0 d g s b sg13_lv_nmos w=4u l=0.13u ng=2\n")
