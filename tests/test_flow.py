import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_METRICS = {"detailedroute__route__drc_errors": 8, "detailedroute__antenna__violating__nets": 2}
CLEAN_METRICS = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL_METRICS = {"finish__design__die__area": 6127.04, "finish__design__instance__count__stdcell": 215}


def fixture(name):
    return (FIXTURES / name).read_text()


def case(name):
    return (CASES / name).read_text()


# route and antenna reports

def test_route_drc_after_one_iteration():
    assert flow.count_route_drc(fixture("flow_route_drc.rpt")) == 8


def test_antenna_report_counts_nets():
    assert flow.count_antenna_nets(case("flow_antenna_two.txt")) == 2


def test_violations_add_route_drc_and_antenna():
    violations = flow.route_violations(fixture("flow_route_drc.rpt"), case("flow_antenna_two.txt"), ROUTE_METRICS)
    assert violations == 10


def test_clean_route_has_empty_reports():
    assert flow.route_violations("", "", CLEAN_METRICS) == 0


@pytest.mark.parametrize("metrics", [
    CLEAN_METRICS,
    dict(ROUTE_METRICS, detailedroute__antenna__violating__nets=0),
    {"detailedroute__route__drc_errors": 8},
    dict(ROUTE_METRICS, detailedroute__route__drc_errors="8"),
])
def test_reports_must_match_router_counts(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(fixture("flow_route_drc.rpt"), case("flow_antenna_two.txt"), metrics)


def test_empty_reports_need_clean_router_counts():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "", ROUTE_METRICS)


@pytest.mark.parametrize("text", [
    "[INFO DRT-0199]   Number of violations = 8.\n",
    fixture("flow_route_drc.rpt").split("\n", 1)[1],
])
def test_garbled_route_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(text)


@pytest.mark.parametrize("old, new", [
    ("(Side area) (VIOLATED)", "(Side area) "),
    ("Net: net8", "Net:"),
    ("Net: net8", "net8"),
])
def test_garbled_antenna_report_fails(old, new):
    text = case("flow_antenna_two.txt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.count_antenna_nets(text.replace(old, new, 1))


# layout figures from a run folder

def write_run(folder):
    (folder / "reports").mkdir()
    (folder / "logs").mkdir()
    (folder / "reports" / "5_route_drc.rpt").write_text(fixture("flow_route_drc.rpt"))
    (folder / "reports" / "drt_antennas.log").write_text(case("flow_antenna_two.txt"))
    (folder / "logs" / "5_2_route.json").write_text(json.dumps(ROUTE_METRICS))
    (folder / "logs" / "6_report.json").write_text(json.dumps(FINAL_METRICS))


def test_layout_figures(tmp_path):
    write_run(tmp_path)
    figures = flow.layout_figures(tmp_path / "reports", tmp_path / "logs")
    assert figures == {"violations": 10, "area_um2": 6127.04, "cells": 215}


@pytest.mark.parametrize("missing", [
    "reports/5_route_drc.rpt", "reports/drt_antennas.log", "logs/5_2_route.json", "logs/6_report.json",
])
def test_missing_report_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.layout_figures(tmp_path / "reports", tmp_path / "logs")


@pytest.mark.parametrize("text", [
    '{"finish__design__die__area": 6127.04, ',
    '{"finish__design__die__area": "6127.04", "finish__design__instance__count__stdcell": 215}',
    '{"finish__design__die__area": 6127.04}',
])
def test_garbled_final_metrics_fail(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "logs" / "6_report.json").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.layout_figures(tmp_path / "reports", tmp_path / "logs")


# timing reports

def test_fast_corner_slacks():
    # the worst setup path is the second group's, the worst hold path the first group's
    setup, hold = flow.parse_sta(fixture("flow_sta_fast.log"))
    assert setup == pytest.approx(8.7271, abs=1e-4)
    assert hold == pytest.approx(0.0985, abs=1e-4)


def test_negative_slacks_stay_negative():
    setup, hold = flow.parse_sta(case("flow_sta_violated.txt"))
    assert setup == pytest.approx(-0.4321, abs=1e-4)
    assert hold == pytest.approx(-0.0227, abs=1e-4)


def test_no_paths_fails():
    with pytest.raises(flow.FlowError, match="no setup paths"):
        flow.parse_sta(case("flow_sta_no_paths.txt"))


@pytest.mark.parametrize("old, new", [
    ("8.7271   slack (MET)", "8.72.71   slack (MET)"),
    ("8.7271   slack (MET)", "INF   slack (MET)"),
    ("8.7271   slack (MET)", "8.7271   slack"),
    ("8.7271   slack (MET)", "-8.7271   slack (MET)"),
    ("0.0985   slack (MET)", "0.0985   slack (VIOLATED)"),
    ("Path Group: clk_xo\n", "Path Group: clk_x0\n"),
    ("section hold\n", ""),
    ("section end\n", ""),
    ("unannotated nets 0", "unannotated nets 3"),
    ("unannotated nets 0", "unannotated nets"),
    ("section annotation\n", "Warning: 6_final.spef line 40, net _084_ not found.\nsection annotation\n"),
])
def test_garbled_sta_log_fails(old, new):
    text = fixture("flow_sta_fast.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text.replace(old, new, 1))


@pytest.mark.parametrize("slacks", [
    {"slow": -0.2, "fast": 1.5},
    {"slow": 1.5, "fast": -0.2},
    {"fast": 1.5, "slow": -0.2},
])
def test_worst_of_both_corners(slacks):
    assert flow.worst(slacks) == -0.2


def test_worst_needs_both_corners():
    with pytest.raises(flow.FlowError):
        flow.worst({"slow": 1.5})


# configuration and command

def test_corner_liberty_views(tmp_path):
    variables = flow.flow_variables(tmp_path, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert Path(variables["SLOW_LIB_FILES"]).name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert Path(variables["FAST_LIB_FILES"]).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


@pytest.mark.parametrize("change", [{"SIGNOFF_DIR": None}, {"FLOW_HOME": "nokit"}])
def test_command_fails_without_flow(tmp_path, change):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    for name, value in change.items():
        environment.pop(name, None)
        if value:
            environment[name] = str(tmp_path / value)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_flow_environment_drops_the_callers_make(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -j3 --jobserver-auth=fifo:/tmp/x")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    environment = flow.flow_environment()
    assert "MAKEFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["FLOW_HOME"] == "/opt/orfs/flow"
    assert environment["NUM_CORES"] == str(flow.CORES)
