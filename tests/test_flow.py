import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)


def case_figures(name):
    folder = CASES / f"flow_{name}"
    return flow_run.figures(folder / "6_finish_corners.rpt", folder / "5_2_route.json")


def test_known_report_gives_its_figures():
    # slow holds the worst setup path and fast the worst hold path, neither first in its section
    assert case_figures("known") == {"setup_slack_ns": pytest.approx(77.6107, abs=1e-6),
                                     "hold_slack_ns": pytest.approx(0.1296, abs=1e-6),
                                     "route_violations": 3}


def test_worst_corner_in_the_other_order():
    assert case_figures("fast_setup_slow_hold") == {
        "setup_slack_ns": pytest.approx(76.54, abs=1e-6),
        "hold_slack_ns": pytest.approx(0.087, abs=1e-6),
        "route_violations": 0}


def test_violated_slack_keeps_its_sign():
    assert case_figures("violated") == {"setup_slack_ns": pytest.approx(-1.25, abs=1e-6),
                                        "hold_slack_ns": pytest.approx(-0.0512, abs=1e-6),
                                        "route_violations": 0}


@pytest.mark.parametrize("name", [
    "missing_corner", "no_paths", "wrong_mark", "swapped_sign", "wrong_corner",
    "missing_report", "missing_route", "route_not_json", "route_no_count", "route_fraction"])
def test_missing_or_garbled_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        case_figures(name)


def test_garbled_slack_fails():
    text = (CASES / "flow_known" / "6_finish_corners.rpt").read_text()
    garbled = text.replace("77.6107   slack (MET)", "INF   slack (MET)")
    assert garbled != text
    with pytest.raises(flow_run.FlowError):
        flow_run.corner_slacks(garbled)


def test_failed_flow_prints_no_figure(tmp_path, capsys):
    with pytest.raises(flow_run.FlowError):
        flow_run.run_flow(tmp_path, ["false"])
    with pytest.raises(flow_run.FlowError):
        flow_run.run_flow(tmp_path, ["sleep", "5"], limit_s=0.2)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    assert flow_run.main([str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out
