import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cal_points  # noqa: E402

DECK = """title
vdd vdd 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vdd33})
vdata data 0 1
.control
tran 1n 3u
.endc
.end
"""


def sweep(imod_at, ibias=1e-3, itf=30e-6):
    rows = []
    for temp in cal_points.TEMPERATURES:
        rows.append([0.0, ibias, 0.0, itf])
        rows.append([1.0, ibias + imod_at(temp), 1.0, itf])
    return rows


# CODE FROM THE SEARCH
def test_code_is_the_last_printed():
    assert cal_points.found_code("code = 32\nx = 1\ncode = 24\n") == 24


@pytest.mark.parametrize("log", ["", "done_us = 1.9\n", "code = \n", "code = abc\n", "code = 64\n", "code = 2.5\n"])
def test_code_missing_or_garbled_fails(log):
    with pytest.raises(cal_points.BenchError):
        cal_points.found_code(log)


# HELD DECK
def test_held_deck_holds_each_bit_in_place():
    deck = cal_points.held_deck(DECK, 24)
    assert ".param hold=1 held0=0 held1=0 held2=0 held3=1 held4=1 held5=0" in deck
    assert "tran" not in deck and "dc vdata 0 1 1 temp 0 70 10" in deck


def test_held_deck_runs_at_steady_supplies():
    deck = cal_points.held_deck(DECK, 1)
    assert "vdd vdd 0 {vdd}" in deck and "vddh vddh 0 {vdd33}" in deck
    assert "pwl" not in deck


@pytest.mark.parametrize("broken", [DECK.replace(".control\n", ""), DECK.replace(".end\n", ""), DECK.replace("vddh vddh 0 pwl(0 0 1u {vdd33})\n", "")])
def test_held_deck_refuses_a_deck_it_cannot_edit(broken):
    with pytest.raises(cal_points.BenchError):
        cal_points.held_deck(broken, 5)


# SWEEP FIGURES
def test_rise_of_a_known_law():
    figures = cal_points.sweep_figures(sweep(lambda temp: 5e-3 + 2e-3 * temp / 70), 30)
    assert figures["imod_rise_ma"] == pytest.approx(2.0, abs=1e-9)
    assert figures["imod_0c_ma"] == pytest.approx(5.0, abs=1e-9)
    assert figures["imod_70c_ma"] == pytest.approx(7.0, abs=1e-9)
    assert figures["itf_held_ua"] == pytest.approx(30.0)


def test_falling_law_gives_a_negative_rise():
    figures = cal_points.sweep_figures(sweep(lambda temp: 7e-3 - 2e-3 * temp / 70), 0)
    assert figures["imod_rise_ma"] == pytest.approx(-2.0, abs=1e-9)


def test_held_current_is_read_at_the_corner_temperature():
    rows = sweep(lambda temp: 6e-3)
    rows[2 * 7 + 1][3] = -31e-6
    assert cal_points.sweep_figures(rows, 70)["itf_held_ua"] == pytest.approx(31.0)
    assert cal_points.sweep_figures(rows, 0)["itf_held_ua"] == pytest.approx(30.0)


def test_swapped_data_order_fails():
    rows = sweep(lambda temp: 6e-3)
    rows[0], rows[1] = rows[1], rows[0]
    with pytest.raises(cal_points.BenchError):
        cal_points.sweep_figures(rows, 30)


@pytest.mark.parametrize("rows", [[], sweep(lambda temp: 6e-3)[:-2], [row[:2] for row in sweep(lambda temp: 6e-3)]])
def test_short_sweep_fails(rows):
    with pytest.raises(cal_points.BenchError):
        cal_points.sweep_figures(rows, 30)


def test_corner_temperature_outside_the_sweep_fails():
    with pytest.raises(cal_points.BenchError):
        cal_points.sweep_figures(sweep(lambda temp: 6e-3), 35)


def test_unreadable_sweep_line_fails():
    with pytest.raises(cal_points.BenchError):
        cal_points.read_rows("0 1e-3 0 3e-5\n1 nan? 1 3e-5\n")
