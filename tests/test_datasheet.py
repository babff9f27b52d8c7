import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
IMOD_RISE = {"name": "imod_rise", "figure": "cal.imod_rise_ma", "min": 1.7, "max": 2.3, "unit": "mA",
             "about": "Imod rise from 0 to 70 C after calibration"}
IMOD_RISE_MISMATCH = dict(IMOD_RISE, name="imod_rise_mismatch", samples=20)
OFFSET = {"name": "comparator_offset", "figure": "compare.offset_mv", "max": 3, "unit": "mV", "samples": 20,
          "statistic": "sigma"}


# VALUES
def test_known_row_reads_each_corner():
    values = datasheet.read_values(CASES / "values.csv")
    corners, mismatch = datasheet.row_figures(IMOD_RISE, values)
    assert corners == {"typical": "2.016", "slow_cold": "1.827", "fast_hot": "2.057"}
    assert mismatch == ""


def test_known_row_in_the_table():
    values = datasheet.read_values(CASES / "values.csv")
    corners, mismatch = datasheet.row_figures(IMOD_RISE, values)
    row = {"spec": IMOD_RISE, "corners": corners, "mismatch": mismatch, "tag": "**extracted** core", "status": "met"}
    line = datasheet.markdown_table([row]).splitlines()[2]
    assert line == ("| Imod rise from 0 to 70 C after calibration (`imod_rise`) | 1.7 to 2.3 mA | 2.016 | 1.827 | 2.057 "
                    "|  | **extracted** core | met |")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_nearest_a_limit_in_either_order(order):
    values = datasheet.read_values(CASES / "values.csv")[::order]
    _corners, mismatch = datasheet.row_figures(IMOD_RISE_MISMATCH, values)
    # 2.27 is 0.03 under the top limit, 1.75 is 0.05 over the bottom one
    assert mismatch == "2.27 (worst of 3)"


@pytest.mark.parametrize("samples", [[1.0, 0.4], [0.4, 1.0]])
def test_a_value_outside_is_worse_than_any_inside(samples):
    spec = {"name": "row", "min": 0.5, "max": 1.2}
    assert datasheet.worst(samples, spec) == 0.4
    assert datasheet.margin(0.4, spec) == pytest.approx(-0.1)


@pytest.mark.parametrize("samples", [[3.0, -3.5], [-3.5, 3.0]])
def test_worst_of_a_signed_row(samples):
    assert datasheet.worst(samples, {"name": "row", "min": -3, "max": 3}) == -3.5


def test_statistic_row_gives_its_statistic():
    values = datasheet.read_values(CASES / "values.csv")
    corners, mismatch = datasheet.row_figures(OFFSET, values)
    assert corners == {} and mismatch == "1.477 (sigma of 20 samples)"


def test_two_values_at_one_corner_give_the_worse():
    values = datasheet.read_values(CASES / "values.csv")
    spec = {"name": "bias_ok_level", "min": 0.95, "max": 1.07, "unit": "V"}
    assert datasheet.row_figures(spec, values)[0] == {"typical": "1.043"}


def test_values_with_parameters_stay_at_their_corner():
    values = datasheet.read_values(CASES / "values.csv")
    spec = {"name": "eye_5g_low_supply", "min": 70, "unit": "%"}
    assert datasheet.row_figures(spec, values)[0] == {"fast_hot": "95.51"}
    assert datasheet.row_figures(dict(spec, name="eye_10g"), values)[0] == {"typical": "68.54"}


def test_value_in_another_unit_fails():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_figures(dict(IMOD_RISE, unit="uA"), values)


def test_value_at_a_corner_without_a_column_fails():
    values = [{"row": "imod_rise", "value": 2.0, "unit": "mA", **datasheet.parse_where("slow_hot")}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_figures(IMOD_RISE, values)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_old_header.csv", "values_short_line.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


def test_empty_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("where", ["", "typical sample x", "typical 1.08"])
def test_unreadable_place_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where)


def test_place_with_sample_and_parameters():
    assert datasheet.parse_where("slow_cold sample 9") == {"corner": "slow_cold", "sample": 9, "at": "", "statistic": ""}
    assert datasheet.parse_where("fast_hot vdd=1.08 vdd33=3.0")["at"] == "vdd=1.08 vdd33=3.0"


EYE_10G = {"name": "eye_10g", "figure": "eye.opening_pct", "min": 40, "unit": "%", "stretch": True,
           "about": "Vertical eye opening at 10 Gb/s PRBS7, as a share of Imod"}


def test_missed_stretch_row_is_written_with_its_figures():
    missed = {"spec": EYE_10G, "corners": {"typical": "28.21", "slow_cold": "22.5", "fast_hot": "30.1"},
              "mismatch": "", "tag": "", "status": "missed"}
    met = dict(missed, spec=dict(EYE_10G, name="other"), status="met")
    text = datasheet.missed_stretch([met, missed])
    assert text == ("Row `eye_10g` is missed: it reads 28.21% at typical, 22.5% at slow_cold and 30.1% at fast_hot, "
                    "against at least 40%. Its cause is under Misses below.")
    assert datasheet.missed_stretch([met]) == ""


# STATUS
def report(items=(), notes=()):
    return {"spec_items": {item["name"]: item for item in items}, "spec_notes": list(notes)}


def test_status_of_a_stretch_row_comes_from_its_note():
    notes = ["stretch row cal_time, missed on the schematic: 2.05063 us (at least 0.1, at most 2) at slow_cold"]
    assert datasheet.row_status({"name": "cal_time"}, report(notes=notes)) == ("missed", "")


def test_status_of_a_row_without_a_bench():
    item = {"name": "flow_routed", "status": "fail", "text": "there is no [[bench]] named flow yet"}
    assert datasheet.row_status({"name": "flow_routed"}, report([item]))[0] == "not run"


def test_row_the_report_does_not_name_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_status({"name": "eye_5g"}, report(notes=["stretch row eye_10g, met on the schematic"]))


def test_report_without_spec_check_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(tmp_path / "report.json")


# NETLIST TAGS
def test_tags_of_drawn_and_schematic_blocks():
    assert datasheet.netlist_tag({"input_buffer", "current_switch", "mod_sink", "ptat_loop", "tfcs_loop"}, datasheet.CORE) \
        == "**extracted** core, **schematic** loops"
    assert datasheet.netlist_tag({"mod_sink", "bias_chain", "comparator"}, datasheet.CORE) \
        == "**extracted** sink, **schematic** bias and comparator"
    assert datasheet.netlist_tag({"mod_sink", "bias_chain"}, set()) == "**schematic** bias and sink"


def test_deck_blocks_are_found_through_includes(tmp_path):
    circuits, benches = tmp_path / "circuits", tmp_path / "benches"
    circuits.mkdir()
    benches.mkdir()
    (circuits / "core.spice").write_text(".include mod_sink.spice\n.subckt core a b\nxsink a b mod_sink\n.ends core\n")
    (circuits / "mod_sink.spice").write_text(".subckt mod_sink a b\nxm1 a b b b sg13_lv_nmos w=1u l=1u\n.ends mod_sink\n")
    (circuits / "comparator.spice").write_text(".subckt comparator a b\n.ends comparator\n")
    (benches / "model.spice").write_text(".subckt vcsel a b\n.ends vcsel\n")
    (benches / "deck.sp").write_text("title\n.include ../circuits/core.spice\n.include ../circuits/comparator.spice\n"
                                     ".include model.spice\nxcore 1 0 core\nxload 1 0\n+ vcsel\n"
                                     ".control\nxnot 1 0 comparator\n.endc\n.end\n")
    assert datasheet.held_blocks(benches / "deck.sp", circuits) == {"core", "mod_sink"}


def test_bench_with_no_deck_and_no_cell_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_tags({"bench": [{"name": "odd", "command": "true"}]})


# PLOTS
def test_missing_run_folder_is_stated(tmp_path):
    (tmp_path / "startup" / "typical").mkdir(parents=True)
    with pytest.raises(datasheet.PlotMissing, match="no folder of the cal bench"):
        datasheet.plot_search(None, tmp_path, tmp_path / "search.png")
    with pytest.raises(datasheet.PlotMissing, match="typical holds no startup_currents.txt"):
        datasheet.plot_startup(None, tmp_path, tmp_path / "startup.png")


def test_missing_corner_is_listed(tmp_path):
    for corner in ("typical", "fast_hot"):
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "model_law.txt").write_text((CASES / "model_law.txt").read_text())
    found, missing = datasheet.per_corner(tmp_path, "model", lambda folder: folder.name)
    assert sorted(found) == ["fast_hot", "typical"]
    assert missing == ["the model bench has no run folder at slow_cold"]


def test_plots_not_made_are_written_down(tmp_path):
    made = datasheet.make_plots(tmp_path, tmp_path, None)
    assert set(made) == {"eye", "law", "law_mismatch", "startup", "search", "buffer"}
    text = "\n".join(datasheet.plot_section(made, {"watdrive": "commit 0000000"}, {}))
    assert text.count("This plot was not made: matplotlib is not installed.") == 6


def test_model_law_reads_the_example():
    data = datasheet.read_model_law(CASES / "model_law.txt")
    assert data.shape == (15, 5)
    assert data[6, 1] == pytest.approx(6.0) and data[6, 3] == pytest.approx(6.03)


@pytest.mark.parametrize("name", ["model_law_extra_point.txt", "values.csv"])
def test_model_law_garbled_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_law(CASES / name)


def test_model_law_missing_is_stated(tmp_path):
    with pytest.raises(datasheet.PlotMissing):
        datasheet.read_model_law(tmp_path / "model_law.txt")


def test_code_follows_the_bit_order():
    time = np.arange(4) * 1e-7
    bits = np.zeros((4, 7))
    bits[1, 0] = 1.2               # t0 alone
    bits[2, 5] = 1.2               # t5 alone
    bits[3, [3, 4, 6]] = 1.2       # t3, t4 and done
    code, done = datasheet.code_against_time(time, bits)
    assert list(code) == [0, 1, 32, 24]
    assert done == pytest.approx(3e-7)


def test_wrdata_with_too_few_columns_fails(tmp_path):
    np.savetxt(tmp_path / "search_code.txt", np.ones((20, 12)))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(tmp_path / "search_code.txt", 7, "code and done")


# COMPARATOR NOISE
def compare_runs(folder, lines):
    for sample, line in enumerate(lines, start=1):
        run = folder / "compare" / f"typical_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"offset_mv = 1.2\n{line}\n")


def test_noise_estimate_is_quoted_beside_the_offset(tmp_path):
    compare_runs(tmp_path, ["noise_uv = 162.9", "noise_uv = 162.6"])
    noise = datasheet.noise_estimate(tmp_path)
    assert sorted(noise) == [162.6, 162.9]
    offset = [{"value": 1.477, "statistic": "sigma of 20 samples"}]
    text = datasheet.comparator_lines(offset, noise, {"watdrive": "commit 0000000"})[0]
    assert "162.6 to 162.9 uV rms" in text and "1.477 mV one sigma" in text and "estimate" in text


def test_noise_estimate_absent_is_stated(tmp_path):
    compare_runs(tmp_path, ["trip_pct = 0.1"])
    offset = [{"value": 1.477, "statistic": "sigma of 20 samples"}]
    text = datasheet.comparator_lines(offset, datasheet.noise_estimate(tmp_path), {"watdrive": "commit 0000000"})[0]
    assert "print no noise_uv" in text and "1.477 mV" in text


def test_garbled_noise_estimate_fails(tmp_path):
    compare_runs(tmp_path, ["noise_uv = nan%"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_estimate(tmp_path)


# README
def test_readme_table_goes_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\n\nrest\n")
    datasheet.write_readme(readme, "new table")
    assert readme.read_text() == f"# x\n\n{datasheet.README_BEGIN}\nnew table\n{datasheet.README_END}\n\nrest\n"


def test_readme_without_markers_fails(tmp_path):
    (tmp_path / "README.md").write_text("# x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_readme(tmp_path / "README.md", "table")


def test_run_without_logged_command_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_root(tmp_path)


# LAW IN MISMATCH
def write_cal_sample(spec, name, low, high):
    folder = spec / "cal" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"code = 12\nimod_0c_ma = {low}\nimod_70c_ma = {high}\n")


def test_mismatch_law_reads_the_samples_of_its_corner_only(tmp_path):
    write_cal_sample(tmp_path, "slow_cold_sample_1", 5.0, 7.1)
    write_cal_sample(tmp_path, "slow_cold_sample_2", 5.3, 6.9)
    write_cal_sample(tmp_path, "fast_hot_sample_1", 9.0, 9.0)
    write_cal_sample(tmp_path, "slow_cold", 8.0, 8.0)
    assert sorted(datasheet.mismatch_law(tmp_path)) == [(5.0, 7.1), (5.3, 6.9)]


def test_mismatch_law_without_samples_or_with_a_garbled_one_fails(tmp_path):
    write_cal_sample(tmp_path, "slow_cold", 5.0, 7.0)
    with pytest.raises(datasheet.PlotMissing):
        datasheet.mismatch_law(tmp_path)
    (tmp_path / "cal" / "slow_cold_sample_1").mkdir()
    (tmp_path / "cal" / "slow_cold_sample_1" / "command.log").write_text("imod_0c_ma = 5.0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_law(tmp_path)


def test_law_of_the_datasheet():
    assert datasheet.law_ma(30) == pytest.approx(6.0, abs=0.001)
    assert datasheet.law_ma(70) - datasheet.law_ma(0) == pytest.approx(2.009, abs=0.001)
