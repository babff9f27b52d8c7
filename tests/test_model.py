import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import records  # noqa: E402

KNOWN = {"R_P_FIXED": 4700.0, "R_P_STEP": 30.0, "TC1": 2e-4, "TC2": 5e-7, "PTAT_LN_RATIO": 2.1, "PTAT_OFFSET": -2e-3,
         "R_A_RATIO": 6.5, "R_B_RATIO": 0.9, "GAIN_P": 8.0, "GAIN_P_TC": 1e-4, "GAIN_TF": 0.75, "GAIN_CAL": 1.0,
         "GAIN_MOD": 105.0, "BIAS_RATIO": 6.0}


def synthetic_point(code, celsius):
    """One operating point made from the model's own equations with the KNOWN parameters."""
    offset = celsius - 30
    resistance = (KNOWN["R_P_FIXED"] + KNOWN["R_P_STEP"] * code) * (1 + KNOWN["TC1"] * offset + KNOWN["TC2"] * offset ** 2)
    thermal = model.thermal_voltage(celsius)
    i_p = (thermal * KNOWN["PTAT_LN_RATIO"] + KNOWN["PTAT_OFFSET"]) / resistance
    v_be = 0.72 - 1.1e-3 * offset - thermal * math.log((KNOWN["R_P_FIXED"] + KNOWN["R_P_STEP"] * code) / (KNOWN["R_P_FIXED"] + 32 * KNOWN["R_P_STEP"]))
    i_tf = v_be / (KNOWN["R_A_RATIO"] * resistance) + thermal * math.log(16) / (KNOWN["R_B_RATIO"] * resistance)
    copy_p = KNOWN["GAIN_P"] * (1 + KNOWN["GAIN_P_TC"] * offset) * i_p
    copy_tf = KNOWN["GAIN_TF"] * i_tf
    difference = copy_p - copy_tf
    imod = KNOWN["GAIN_MOD"] * difference
    return {"i_p": i_p, "i_tf": i_tf, "copy_p": copy_p, "copy_tf": copy_tf, "difference": difference,
            "v_rp": i_p * resistance, "v_be": v_be, "v_cal": i_tf * 18e3 * 1.0027, "v_ref": 30e-6 * 18e3,
            "imod_ref": 2 * difference, "i_cal": KNOWN["GAIN_CAL"] * i_tf, "imod": imod, "ibias": imod / KNOWN["BIAS_RATIO"]}


def point_log(skip=None):
    lines = []
    for code in model.CODES:
        for celsius in model.CELSIUS:
            if (code, celsius) == skip:
                continue
            point = synthetic_point(code, celsius)
            lines.append(f"point {code} {celsius} " + " ".join(f"{point[name]:.12e}" for name in model.COLUMNS))
    return "\n".join(lines)


def test_fit_recovers_known_parameters():
    parameters = model.fit_parameters(model.read_points(point_log()))
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3, abs=1e-7), name
    assert parameters["LOAD_RATIO"] == pytest.approx(1.0027, rel=1e-6)
    assert parameters["COMPARE_LOAD"] == pytest.approx(18e3, rel=1e-6)


def test_missing_point_fails():
    with pytest.raises(model.BenchError, match="code 32 and 70 C"):
        model.read_points(point_log(skip=(32, 70)))


def test_garbled_point_fails():
    with pytest.raises(model.BenchError):
        model.read_points(point_log().replace("point 0 30", "point 0 30 nan", 1))
    with pytest.raises(model.BenchError):
        model.read_points(point_log().replace("point 63 0 ", "point 63 x ", 1))


def test_transistor_code_needs_one_line():
    assert model.transistor_code("transistor_code = 28\n") == 28
    with pytest.raises(model.BenchError):
        model.transistor_code("no code here\n")
    with pytest.raises(model.BenchError):
        model.transistor_code("transistor_code = 64\n")


def transistors(cold, middle, hot):
    return {0: (cold, 1e-3), 30: (middle, 1e-3), 70: (hot, 1e-3)}


def test_figures_known_answer_and_worst_in_both_orders():
    measured = transistors(5e-3, 6e-3, 7e-3)
    model_low_cold = transistors(4.9e-3, 6e-3, 7.07e-3)
    figures = model.figures(model_low_cold, measured)
    assert figures["imod_error_pct"] == pytest.approx(2.0)
    assert figures["imod_rise_ma"] == pytest.approx(2.17)
    model_high_hot = transistors(5.05e-3, 6e-3, 7.14e-3)
    assert model.figures(model_high_hot, measured)["imod_error_pct"] == pytest.approx(2.0)


def test_rise_keeps_its_sign():
    measured = transistors(7e-3, 6e-3, 5e-3)
    assert model.figures(measured, measured)["imod_rise_ma"] == pytest.approx(-2.0)


def test_transistor_law_from_held_points():
    log = "\n".join(f"point {celsius} {level} {current} 2e-5" for celsius, base in ((0, 5e-3), (30, 6e-3), (70, 7e-3))
                    for level, current in ((0, 1e-3), (1, 1e-3 + base)))
    law = model.transistor_law(log, model.CELSIUS)
    assert law[70][0] == pytest.approx(7e-3)
    assert law[30][0] == pytest.approx(6e-3)
    assert law[0][1] == pytest.approx(1e-3)
    swapped = log.replace("point 30 0", "point 30 X").replace("point 30 1", "point 30 0").replace("point 30 X", "point 30 1")
    with pytest.raises(model.BenchError, match="not positive"):
        model.transistor_law(swapped, model.CELSIUS)
    with pytest.raises(model.BenchError, match="70 C"):
        model.transistor_law("\n".join(line for line in log.splitlines() if not line.startswith("point 70 1")), model.CELSIUS)
    with pytest.raises(Exception):
        model.transistor_law(log.replace("point 0 1 ", "point 0 1 oops "), model.CELSIUS)


def test_model_law_needs_every_step():
    lines = [f"law {celsius} {5e-3 + celsius * 3e-5:.6e} {1e-3:.6e}" for celsius in range(0, 71, 5)]
    law, code = model.model_law("\n".join(lines + ["code = 28"]))
    assert code == 28 and law[70][0] == pytest.approx(7.1e-3)
    with pytest.raises(model.BenchError):
        model.model_law("\n".join(lines[:-1] + ["code = 28"]))
    with pytest.raises(model.BenchError):
        model.model_law("\n".join(lines))


def test_records_known_summary_and_garbled_line():
    text = "\n".join(f"record {draw} {celsius} 1.0 0 0 0 30 {error} {rise}"
                     for draw, (error, rise) in enumerate(((0.5, 2.0), (-3.5, 1.6), (1.0, 2.4)))
                     for celsius in (0, 30, 70))
    rows = records.read_records(text)
    assert len(rows) == 9
    table = records.distribution_table(rows)
    assert "| 30 C | 3 | -0.667," in table
    assert table.count("| -3.500 to 1.000 | 1 |") == 3
    assert table.count("| 1.6000 to 2.4000 | 2 |") == 3
    with pytest.raises(records.RecordError):
        records.read_records(text + "\nrecord 9 0 1.0 0 0 0 30 oops 2.0")
    with pytest.raises(records.RecordError):
        records.read_records("nothing")


def held_log(order):
    return "\n".join(f"point {celsius} {level} {1e-3 + level * (5e-3 + celsius * 3e-5)} 2e-5"
                     for celsius in order for level in (0, 1))


def test_held_law_runs_the_other_order_once(tmp_path, monkeypatch):
    orders = []

    def make_deck(order):
        orders.append(order)
        return order

    def failing_first(folder, name, order):
        if len(orders) == 1:
            raise model.cal.BenchError("first operating point failed")
        return held_log(order)

    monkeypatch.setattr(model.cal, "simulate", failing_first)
    law, decks = model.held_law(tmp_path, make_deck, (), model.CELSIUS)
    assert decks == 2 and orders == [(0, 30, 70), (70, 30, 0)]
    assert law[70][0] == pytest.approx(7.1e-3)

    orders.clear()
    monkeypatch.setattr(model.cal, "simulate", lambda folder, name, order: held_log(order))
    assert model.held_law(tmp_path, make_deck, (), model.CELSIUS)[1] == 1 and orders == [(0, 30, 70)]


def test_held_law_fails_when_both_orders_fail(tmp_path, monkeypatch):
    def failing(folder, name, order):
        raise model.cal.BenchError("no operating point")

    monkeypatch.setattr(model.cal, "simulate", failing)
    with pytest.raises(model.cal.BenchError):
        model.held_law(tmp_path, lambda order: order, (), model.CELSIUS)
