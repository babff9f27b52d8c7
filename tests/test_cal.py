import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cal  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HEADER, NETLIST, STDCELLS = "/run/header.spice", "/run/cells.spice", "/kit/sg13g2_stdcell.spice"


def log_of(imod_at, ibias=1e-3, copy=-22.5e-6, corner=30):
    lines = []
    for celsius in cal.temperatures(corner):
        lines.append(f"point {celsius} 0 {ibias:.6e} {copy:.6e}")
        lines.append(f"point {celsius} 1 {ibias + imod_at(celsius):.6e} {copy:.6e}")
    return "\n".join(lines) + "\n"


# CODE FROM THE SEARCH
def test_code_is_the_last_printed():
    assert cal.found_code("code = 32\nx = 1\ncode = 24\n") == 24


@pytest.mark.parametrize("log", ["", "done_us = 1.9\n", "code = \n", "code = abc\n", "code = 64\n", "code = 2.5\n", "code = -1\n"])
def test_code_missing_or_garbled_fails(log):
    with pytest.raises(cal.BenchError):
        cal.found_code(log)


@pytest.mark.parametrize("done, ok", [("2.35", True), ("2.85", True), ("2.9", False), ("-0.1", False), ("", False)])
def test_done_must_leave_the_read_window_settled(done, ok):
    log = f"done_us = {done}\n" if done else "code = 3\n"
    if ok:
        assert cal.search_done(log) == pytest.approx(float(done))
    else:
        with pytest.raises(cal.BenchError):
            cal.search_done(log)


# DECKS
def test_search_deck_runs_the_logic_on_the_signoff_netlist():
    deck = cal.search_deck(ROOT, HEADER, NETLIST, STDCELLS)
    assert f".include {HEADER}" in deck and f".include {NETLIST}" in deck
    assert "d_cosim" in deck and 'sim_args=["./cal_sar.vvp"]' in deck
    assert ".param hold=0" in deck and "tran 1n 3.6u" in deck


def test_search_deck_loads_the_chain_with_the_reference_side_alone():
    deck = cal.search_deck(ROOT, HEADER, NETLIST, STDCELLS)
    assert ".subckt core" not in deck and "cal_output.spice" not in deck and "vcsel" not in deck
    assert "xmref imod_ref imod_ref 0 0 sg13_lv_nmos" in deck and "bias_sink" in deck


def test_held_deck_keeps_the_leaves_of_the_netlist_and_adds_the_output_stage_last():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 24, 30)
    assert ".subckt core" in deck and "input_buffer.spice" not in deck and "mod_sink.spice" not in deck
    assert deck.index("cal_circuit.spice") < deck.index("cal_output.spice")


def test_held_deck_holds_each_bit_in_place():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 24, 30)
    assert ".param hold=1 held0=0 held1=0 held2=0 held3=1 held4=1 held5=0" in deck
    assert "tran" not in deck and "foreach celsius 0 30 70" in deck


def test_held_deck_moves_the_supply_and_the_code_sources_together():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 5, 30, supplies=(1.08, 1.32))
    tail = deck[deck.index("\nend\n"):]
    assert "option temp=30" in tail and "alter vdd dc = 1.08" in tail and "alter vdd dc = 1.32" in tail
    assert "alter vheld0 dc = 1.32" in tail and "alter vheld1 dc = 0" in tail and "alter vheld2 dc = 1.08" in tail
    assert tail.index("alter vdd dc = 1.08") < tail.index('echo "supply 1.08 0')
    assert "supply" not in cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 5, 30)


def test_held_deck_runs_at_steady_supplies_without_the_logic():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 1, 0)
    assert "vdd vdd 0 {vdd}" in deck and "vddh vddh 0 {vdd33}" in deck
    assert "pwl" not in deck and "d_cosim" not in deck and "xlogic" not in deck
    assert "foreach celsius 0 70" in deck and "held0=1 held1=0" in deck


def test_both_decks_draw_the_bench_circuit_before_their_own_devices():
    for deck in (cal.search_deck(ROOT, HEADER, NETLIST, STDCELLS), cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 5, 30)):
        shared = deck.index("cal_circuit.spice")
        own = [index for index in (deck.find("\nx", shared), deck.find("\nr", shared)) if index >= 0]
        assert own and min(own) > shared


@pytest.mark.parametrize("text", ["", ".subckt other a b\n.ends other\n", ".subckt core a b\nx1 a b r\n"])
def test_core_without_a_whole_subcircuit_fails(text):
    with pytest.raises(cal.BenchError):
        cal.core_subcircuit(text)


# FIGURES FROM THE OPERATING POINTS
def test_rise_of_a_known_law():
    result = cal.figures(cal.read_points(log_of(lambda celsius: 5e-3 + 2e-3 * celsius / 70)), 30, 22.5)
    assert result["imod_rise_ma"] == pytest.approx(2.0, abs=1e-6)
    assert result["imod_0c_ma"] == pytest.approx(5.0, abs=1e-6)
    assert result["imod_70c_ma"] == pytest.approx(7.0, abs=1e-6)
    assert result["itf_held_ua"] == pytest.approx(22.5)
    assert result["tf_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_tfcs_error_sign_follows_the_searched_current():
    high = cal.figures(cal.read_points(log_of(lambda celsius: 6e-3, copy=-22.95e-6)), 30, 22.95)
    low = cal.figures(cal.read_points(log_of(lambda celsius: 6e-3, copy=-22.05e-6)), 30, 22.05)
    assert high["tf_error_pct"] == pytest.approx(2.0) and low["tf_error_pct"] == pytest.approx(-2.0)


def test_falling_law_gives_a_negative_rise():
    result = cal.figures(cal.read_points(log_of(lambda celsius: 7e-3 - 2e-3 * celsius / 70, corner=0)), 0, 22.5)
    assert result["imod_rise_ma"] == pytest.approx(-2.0, abs=1e-6)


def test_held_copy_is_read_at_the_corner_temperature():
    log = log_of(lambda celsius: 6e-3, corner=70).replace("point 70 1 7.000000e-03 -2.250000e-05", "point 70 1 7.000000e-03 -2.252000e-05")
    assert cal.figures(cal.read_points(log), 70, 22.52)["itf_held_ua"] == pytest.approx(22.52)
    assert cal.figures(cal.read_points(log), 0, 22.5)["itf_held_ua"] == pytest.approx(22.5)


@pytest.mark.parametrize("searched", [22.6, 22.4])
def test_held_deck_with_another_draw_fails(searched):
    with pytest.raises(cal.BenchError):
        cal.figures(cal.read_points(log_of(lambda celsius: 6e-3)), 30, searched)


def test_swapped_data_levels_flip_the_sign():
    log = log_of(lambda celsius: 6e-3).replace(" 0 1.0", " X").replace(" 1 7.0", " 0 7.0").replace(" X", " 1 1.0")
    result = cal.figures(cal.read_points(log), 30, 22.5)
    assert result["imod_0c_ma"] == pytest.approx(-6.0, abs=1e-6)


@pytest.mark.parametrize("log", ["", log_of(lambda celsius: 6e-3).rsplit("point", 1)[0]])
def test_missing_point_fails(log):
    with pytest.raises(cal.BenchError):
        cal.figures(cal.read_points(log), 30, 22.5)


@pytest.mark.parametrize("line", ["point 30 1 7e-3\n", "point 30 1 abc 3e-5\n", "point thirty 1 7e-3 3e-5\n"])
def test_garbled_point_fails(line):
    with pytest.raises(cal.BenchError):
        cal.read_points(line)


def test_law_error_of_a_known_offset():
    # 10% above the law at 0 C and 5% below it at 70 C: the larger in size is taken, with its sign
    law = {0: cal.law_ma(0) * 1.10e-3, 30: 6e-3, 70: cal.law_ma(70) * 0.95e-3}
    assert cal.figures(cal.read_points(log_of(lambda celsius: law[celsius])), 30, 22.5)["law_error_pct"] == pytest.approx(10.0)
    law = {0: cal.law_ma(0) * 0.95e-3, 30: 6e-3, 70: cal.law_ma(70) * 1.10e-3}
    assert cal.figures(cal.read_points(log_of(lambda celsius: law[celsius])), 30, 22.5)["law_error_pct"] == pytest.approx(10.0)
    law = {0: cal.law_ma(0) * 0.88e-3, 30: 6e-3, 70: cal.law_ma(70) * 1.02e-3}
    assert cal.figures(cal.read_points(log_of(lambda celsius: law[celsius])), 30, 22.5)["law_error_pct"] == pytest.approx(-12.0)


def test_law_of_the_specification():
    assert cal.law_ma(30) == pytest.approx(6.0, abs=0.001)
    assert cal.law_ma(70) - cal.law_ma(0) == pytest.approx(8.7 * 70 / 303.15)


def test_node_p_is_read_at_70c_with_data_high():
    log = log_of(lambda celsius: 6e-3).replace("point 70 1 7.000000e-03 -2.250000e-05", "point 70 1 7.000000e-03 -2.250000e-05 0.21")
    assert cal.figures(cal.read_points(log), 30, 22.5)["p_70c_v"] == pytest.approx(0.21)
    log = log_of(lambda celsius: 6e-3).replace("point 70 0 1.000000e-03 -2.250000e-05", "point 70 0 1.000000e-03 -2.250000e-05 0.21")
    assert "p_70c_v" not in cal.figures(cal.read_points(log), 30, 22.5)


def supply_log(low_ma, high_ma):
    return (f"supply 1.08 0 1e-3 -2.25e-05 0.3\nsupply 1.08 1 {1e-3 + low_ma * 1e-3:.6e} -2.25e-05 0.3\n"
            f"supply 1.32 0 1e-3 -2.25e-05 0.3\nsupply 1.32 1 {1e-3 + high_ma * 1e-3:.6e} -2.25e-05 0.3\n")


def test_supply_ratios_of_a_known_line():
    points = cal.read_points(log_of(lambda celsius: 6e-3))
    ratios = cal.supply_figures(cal.read_points(supply_log(5.7, 6.3), "supply"), points, 30)
    assert ratios == [(1.08, pytest.approx(0.95)), (1.32, pytest.approx(1.05))]
    ratios = cal.supply_figures(cal.read_points(supply_log(6.3, 5.7), "supply"), points, 30)
    assert ratios == [(1.08, pytest.approx(1.05)), (1.32, pytest.approx(0.95))]


def test_supply_point_missing_or_garbled_fails():
    points = cal.read_points(log_of(lambda celsius: 6e-3))
    with pytest.raises(cal.BenchError):
        cal.supply_figures(cal.read_points(supply_log(6, 6).rsplit("supply", 1)[0], "supply"), points, 30)
    with pytest.raises(cal.BenchError):
        cal.read_points("supply 1.08 1 abc -2.25e-05\n", "supply")
    with pytest.raises(cal.BenchError):
        cal.read_points("point 30 1 7e-3 -2.25e-05 0.3 0.4\n")


def test_every_held_point_is_found_afresh_at_its_own_temperature():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 5, 70, supplies=(1.08,))
    body = deck[deck.index(".control"):]
    blocks = body.split("\ndc vdata 0 1 ")[:-1]
    assert len(blocks) == 2  # one in the temperature loop, one at the supply
    for block in blocks:
        tail = block[block.rindex("reset"):]
        assert tail.startswith("reset\noption temp=") and "\nop\n" not in tail
    assert "option temp=70\nalter vdd dc = 1.08" in body


def test_data_high_is_the_last_point_of_the_data_sweep():
    deck = cal.held_deck(ROOT, HEADER, NETLIST, STDCELLS, 5, 70)
    steps = round(1 / cal.DATA_STEP)
    assert cal.DATA_POINTS == steps + 1
    assert "let out_level = out_current[0]" in deck and f"let out_level = out_current[{steps}]" in deck
    assert deck.index("out_current[0]") < deck.index(f"out_current[{steps}]")


# IMOD OVER IBIAS
def test_bias_ratio_is_imod_over_the_data_low_current_at_the_corner():
    log = log_of(lambda celsius: 6e-3 + 1e-3 * (celsius - 30) / 40, ibias=1e-3)
    assert cal.figures(cal.read_points(log), 30, 22.5)["bias_ratio"] == pytest.approx(6.0)
    log = log_of(lambda celsius: 6e-3, ibias=2e-3)
    assert cal.figures(cal.read_points(log), 30, 22.5)["bias_ratio"] == pytest.approx(3.0)
    log = log_of(lambda celsius: 6e-3 + 1e-3 * (celsius - 30) / 40, ibias=1e-3, corner=70)
    assert cal.figures(cal.read_points(log), 70, 22.5)["bias_ratio"] == pytest.approx(7.0)


@pytest.mark.parametrize("ibias", [0.0, -1e-3])
def test_bias_ratio_without_a_positive_ibias_fails(ibias):
    with pytest.raises(cal.BenchError):
        cal.figures(cal.read_points(log_of(lambda celsius: 6e-3, ibias=ibias)), 30, 22.5)


def test_bias_ratio_of_swapped_data_levels_is_negative():
    log = log_of(lambda celsius: 6e-3).replace(" 0 1.0", " X").replace(" 1 7.0", " 0 7.0").replace(" X", " 1 1.0")
    assert cal.figures(cal.read_points(log), 30, 22.5)["bias_ratio"] == pytest.approx(-6.0 / 7.0)
