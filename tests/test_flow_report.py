import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return CASES / name


def run_folder(tmp_path, drc="route_drc_clean.rpt", metrics="route_clean.json", sdc="final.sdc",
               slow="timing_slow.rpt", fast="timing_fast.rpt"):
    # lays the cases out as the flow does in its run folder
    stage = pathlib.Path("ihp-sg13g2") / "cal_sar" / "base"
    places = [
        (drc, tmp_path / "reports" / stage / "5_route_drc.rpt"),
        (metrics, tmp_path / "logs" / stage / "5_2_route.json"),
        (sdc, tmp_path / "results" / stage / "6_final.sdc"),
        (slow, tmp_path / "reports" / stage / "7_timing_slow.rpt"),
        (fast, tmp_path / "reports" / stage / "7_timing_fast.rpt"),
    ]
    for name, place in places:
        if name is None:
            continue
        place.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(case(name), place)
    return tmp_path


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# ROUTING
def test_clean_route():
    assert report.route_violations(case("route_drc_clean.rpt"), case("route_clean.json")) == 0


def test_three_violations():
    assert report.route_violations(case("route_drc_three.rpt"), case("route_three.json")) == 3


def test_report_and_metrics_disagree():
    with pytest.raises(report.ReportError, match="route_drc_three.rpt lists 3"):
        report.route_violations(case("route_drc_three.rpt"), case("route_clean.json"))


def test_garbled_drc_report():
    with pytest.raises(report.ReportError, match="route_drc_garbled.rpt:3"):
        report.route_violations(case("route_drc_garbled.rpt"), case("route_three.json"))


def test_truncated_metrics():
    with pytest.raises(report.ReportError, match="route_truncated.json: not JSON"):
        report.route_violations(case("route_drc_clean.rpt"), case("route_truncated.json"))


# DERATE
def test_derate_from_flow_sdc():
    assert report.derate_pct(case("final.sdc")) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_early_short.sdc", "derate_late_short.sdc"])
def test_derate_takes_the_narrower_side(name):
    assert report.derate_pct(case(name)) == pytest.approx(3.0, abs=1e-9)


def test_derate_on_cells_alone_leaves_nets_bare():
    assert report.derate_pct(case("derate_cells_only.sdc")) == 0


def test_no_derate():
    with pytest.raises(report.ReportError, match="no set_timing_derate"):
        report.derate_pct(case("derate_none.sdc"))


def test_garbled_derate():
    with pytest.raises(report.ReportError, match="derate_garbled.sdc:2"):
        report.derate_pct(case("derate_garbled.sdc"))


# SLACK
def test_slow_corner():
    slacks = report.corner_slack(case("timing_slow.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(8.8528, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.3774, abs=1e-6)


def test_fast_corner():
    slacks = report.corner_slack(case("timing_fast.rpt"), "fast")
    assert slacks["setup"] == pytest.approx(9.4034, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.1303, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert report.corner_slack(case("timing_negative_hold.rpt"), "slow")["hold"] == pytest.approx(-0.0123, abs=1e-6)


def test_picoseconds():
    slacks = report.corner_slack(case("timing_picoseconds.rpt"), "slow")
    assert slacks["setup"] == pytest.approx(8.8528, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.3774, abs=1e-6)


@pytest.mark.parametrize("name", ["timing_two_worst_first.rpt", "timing_two_worst_last.rpt"])
def test_worst_of_two(name):
    slacks = report.corner_slack(case(name), "slow")
    assert slacks["setup"] == pytest.approx(1.5, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.2, abs=1e-6)


def test_corner_swapped():
    with pytest.raises(report.ReportError, match="expected slow"):
        report.corner_slack(case("timing_fast.rpt"), "slow")
    with pytest.raises(report.ReportError, match="expected fast"):
        report.corner_slack(case("timing_slow.rpt"), "fast")


def test_fast_liberty_under_slow_name():
    with pytest.raises(report.ReportError, match="not the slow corner's"):
        report.corner_slack(case("timing_fast_liberty_named_slow.rpt"), "slow")


def test_garbled_slack():
    with pytest.raises(report.ReportError, match="8.85.28"):
        report.corner_slack(case("timing_garbled.rpt"), "slow")


def test_unclean_constraints():
    with pytest.raises(report.ReportError, match="check_setup clean"):
        report.corner_slack(case("timing_unchecked.rpt"), "slow")


def test_missing_hold_line():
    with pytest.raises(report.ReportError, match="worst slack min"):
        report.corner_slack(case("timing_no_hold.rpt"), "slow")


# WHOLE RUN FOLDER
def test_prints_the_six_figures(tmp_path):
    result = run_script(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "derate_pct = 5",
        "slow_setup_slack_ns = 8.8528",
        "slow_hold_slack_ns = 0.3774",
        "fast_setup_slack_ns = 9.4034",
        "fast_hold_slack_ns = 0.1303",
    ]


def test_corner_files_swapped(tmp_path):
    result = run_script(run_folder(tmp_path, slow="timing_fast.rpt", fast="timing_slow.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("left_out, named", [
    ("drc", "5_route_drc.rpt"),
    ("metrics", "5_2_route.json"),
    ("sdc", "6_final.sdc"),
    ("fast", "7_timing_fast.rpt"),
])
def test_missing_report(tmp_path, left_out, named):
    result = run_script(run_folder(tmp_path, **{left_out: None}))
    assert result.returncode != 0
    assert named in result.stderr
    assert result.stdout == ""
