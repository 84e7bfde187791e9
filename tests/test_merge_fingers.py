"""Finger merging of the extracted core."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"



def test_parallel_fingers_become_one_device():
    text, count = merge(CASE.read_text())
    assert count == 2
    merged = [line for line in text.splitlines() if line.startswith("XM") and " d g s b " in line][0]
    assert "w=6u" in merged and "ng=3" in merged and "pre_layout=1" in merged
    # the flipped finger's source area belongs to d, its drain area to s
    assert "ad=1.06e-12" in merged and "as=9.8e-13" in merged


def test_other_lines_stay():
    text, _ = merge(CASE.read_text())
    assert "C0 d s 1.5f" in text
    assert ".ends pair" in text
    lone = [line for line in text.splitlines() if line.startswith("XM") and " n1 g s b " in line][0]
    assert "w=1u" in lone and "l=0.5u" in lone and "ng=1" in lone


def test_unequal_lengths_stay_apart(tmp_path):
    text = ("X0 d g s b sg13_lv_nmos w=2u l=0.13u\n"
            "X1 d g s b sg13_lv_nmos w=2u l=0.5u\n")
    _, count = merge(text)
    assert count == 2


def test_garbled_value_fails():
    with pytest.raises(NetlistError, match="unreadable"):
        merge("X0 d g s b sg13_lv_nmos w=2uu l=0.13u\n")


def test_missing_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        merge("X0 d g s b sg13_lv_nmos l=0.13u\n")
