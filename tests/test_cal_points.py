import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cal_points  # noqa: E402

DECK = """title
vdd vdd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vdd33})
vdata data 0 1
asar [clk_d rst_d] [done_d c0_d] cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["./cosim1"] delay=100p
.control
tran 1n 3u
.endc
.end
"""


def log_of(imod_at, ibias=1e-3, copy=-30e-6, corner=30):
    lines = []
    for celsius in cal_points.temperatures(corner):
        lines.append(f"point {celsius} 0 {ibias:.6e} {copy:.6e}")
        lines.append(f"point {celsius} 1 {ibias + imod_at(celsius):.6e} {copy:.6e}")
    return "\n".join(lines) + "\n"


# CODE FROM THE SEARCH
def test_code_is_the_last_printed():
    assert cal_points.found_code("code = 32\nx = 1\ncode = 24\n") == 24


@pytest.mark.parametrize("log", ["", "done_us = 1.9\n", "code = \n", "code = abc\n", "code = 64\n", "code = 2.5\n"])
def test_code_missing_or_garbled_fails(log):
    with pytest.raises(cal_points.BenchError):
        cal_points.found_code(log)


# HELD DECK
def test_held_deck_holds_each_bit_in_place():
    deck = cal_points.held_deck(DECK, 24, 30)
    assert ".param hold=1 held0=0 held1=0 held2=0 held3=1 held4=1 held5=0" in deck
    assert "tran" not in deck and "foreach celsius 0 30 70" in deck


def test_held_deck_runs_at_steady_supplies_without_the_cosimulation():
    deck = cal_points.held_deck(DECK, 1, 0)
    assert "vdd vdd 0 {vdd}" in deck and "vddh vddh 0 {vdd33}" in deck
    assert "pwl" not in deck and "d_cosim" not in deck and "asar" not in deck
    assert "aheld_done_d done_d held_low" in deck and "aheld_c0_d c0_d held_low" in deck
    assert "foreach celsius 0 70" in deck


@pytest.mark.parametrize("broken", [
    DECK.replace(".control\n", ""),
    DECK.replace(".end\n", ""),
    DECK.replace("vddh vddh 0 pwl(0 0 1u {vdd33})\n", ""),
    DECK.replace("asar [clk_d rst_d] [done_d c0_d] cal_sar\n", ""),
    DECK.replace(' d_cosim ', ' d_buffer '),
])
def test_held_deck_refuses_a_deck_it_cannot_edit(broken):
    with pytest.raises(cal_points.BenchError):
        cal_points.held_deck(broken, 5, 30)


# FIGURES FROM THE OPERATING POINTS
def test_rise_of_a_known_law():
    result = cal_points.figures(cal_points.read_points(log_of(lambda celsius: 5e-3 + 2e-3 * celsius / 70)), 30)
    assert result["imod_rise_ma"] == pytest.approx(2.0, abs=1e-6)
    assert result["imod_0c_ma"] == pytest.approx(5.0, abs=1e-6)
    assert result["imod_70c_ma"] == pytest.approx(7.0, abs=1e-6)
    assert result["itf_held_ua"] == pytest.approx(30.0)


def test_falling_law_gives_a_negative_rise():
    result = cal_points.figures(cal_points.read_points(log_of(lambda celsius: 7e-3 - 2e-3 * celsius / 70, corner=0)), 0)
    assert result["imod_rise_ma"] == pytest.approx(-2.0, abs=1e-6)


def test_held_copy_is_read_at_the_corner_temperature():
    log = log_of(lambda celsius: 6e-3, corner=70).replace("point 70 1 7.000000e-03 -3.000000e-05", "point 70 1 7.000000e-03 -3.100000e-05")
    assert cal_points.figures(cal_points.read_points(log), 70)["itf_held_ua"] == pytest.approx(31.0)
    assert cal_points.figures(cal_points.read_points(log), 0)["itf_held_ua"] == pytest.approx(30.0)


def test_swapped_data_levels_flip_the_sign():
    log = log_of(lambda celsius: 6e-3).replace(" 0 1.0", " X").replace(" 1 7.0", " 0 7.0").replace(" X", " 1 1.0")
    result = cal_points.figures(cal_points.read_points(log), 30)
    assert result["imod_0c_ma"] == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("log", ["", log_of(lambda celsius: 6e-3).rsplit("point", 1)[0]])
def test_missing_point_fails(log):
    with pytest.raises(cal_points.BenchError):
        cal_points.figures(cal_points.read_points(log), 30)


@pytest.mark.parametrize("line", ["point 30 1 7e-3\n", "point 30 1 abc 3e-5\n", "point thirty 1 7e-3 3e-5\n"])
def test_garbled_point_fails(line):
    with pytest.raises(cal_points.BenchError):
        cal_points.read_points(line)
