# ----------------------------------------------------------------------------
# test_flow.py: figures of the stock flow read from its metrics
# ----------------------------------------------------------------------------
import json
import re

import pytest

from tests import ROOT, load_script



run = load_script("flow/run.py", "flow_run")


def final_metrics(setup_slow, setup_fast, hold_slow, hold_fast):
    return {
        "finish__timing__setup__ws": min(setup_slow, setup_fast),
        "finish__timing__hold__ws": min(hold_slow, hold_fast),
        "finish__timing__setup__ws__corner:slow": setup_slow,
        "finish__timing__setup__ws__corner:fast": setup_fast,
        "finish__timing__hold__ws__corner:slow": hold_slow,
        "finish__timing__hold__ws__corner:fast": hold_fast,
        "finish__design__instance__count__stdcell": 398,
    }


ROUTE = {"detailedroute__route__drc_errors__iter:0": 183, "detailedroute__route__drc_errors": 4}


# ---- known answers ----
def test_figures_of_a_final_report():
    text = json.dumps(final_metrics(-0.125, 0.31, 0.22, 0.045))
    metrics = run.read_metrics(text, "6_report.json")
    assert run.figures(metrics, ROUTE) == [
        ("setup_slack_ns", -0.125),
        ("hold_slack_ns", 0.045),
        ("setup_slack_slow_ns", -0.125),
        ("setup_slack_fast_ns", 0.31),
        ("hold_slack_slow_ns", 0.22),
        ("hold_slack_fast_ns", 0.045),
        ("route_violations", 4),
    ]


def test_worst_corner_in_both_orders():
    slow_worst = dict(run.figures(final_metrics(0.02, 0.4, 0.03, 0.5), ROUTE))
    fast_worst = dict(run.figures(final_metrics(0.4, 0.02, 0.5, 0.03), ROUTE))
    assert slow_worst["setup_slack_ns"] == pytest.approx(0.02)
    assert fast_worst["setup_slack_ns"] == pytest.approx(0.02)
    assert slow_worst["hold_slack_ns"] == pytest.approx(0.03)
    assert fast_worst["hold_slack_ns"] == pytest.approx(0.03)
    assert slow_worst["setup_slack_fast_ns"] == pytest.approx(0.4)
    assert fast_worst["setup_slack_slow_ns"] == pytest.approx(0.4)


def test_setup_and_hold_kept_apart():
    figures = dict(run.figures(final_metrics(0.9, 0.8, -0.05, 0.1), ROUTE))
    assert figures["setup_slack_ns"] == pytest.approx(0.8)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)


def test_clean_route():
    assert run.route_violations({"detailedroute__route__drc_errors": 0}) == 0


def test_figure_lines():
    assert run.figure_line("route_violations", 0) == "route_violations = 0"
    assert run.figure_line("setup_slack_ns", -0.02049) == "setup_slack_ns = -0.0205"


# ---- missing or garbled ----
@pytest.mark.parametrize("name", [
    "finish__timing__setup__ws__corner:slow",
    "finish__timing__hold__ws__corner:fast",
    "finish__timing__setup__ws",
])
def test_missing_metric_fails(name):
    metrics = final_metrics(0.1, 0.2, 0.3, 0.4)
    del metrics[name]
    with pytest.raises(run.FlowError, match="no "):
        run.figures(metrics, ROUTE)


@pytest.mark.parametrize("value", ["0.1", None, True, float("nan"), [0.1]])
def test_garbled_slack_fails(value):
    metrics = final_metrics(0.1, 0.2, 0.3, 0.4)
    metrics["finish__timing__hold__ws__corner:slow"] = value
    with pytest.raises(run.FlowError):
        run.corner_slacks(metrics)


def test_untimed_corner_fails():
    # the timer's slack where no path is timed
    metrics = final_metrics(0.1, 0.2, 0.3, 0.4)
    metrics["finish__timing__setup__ws__corner:fast"] = 1e30
    with pytest.raises(run.FlowError, match="nothing timed"):
        run.corner_slacks(metrics)


def test_corners_that_disagree_with_the_flow_fail():
    metrics = final_metrics(0.1, 0.2, 0.3, 0.4)
    metrics["finish__timing__setup__ws"] = -0.1
    with pytest.raises(run.FlowError, match="not the flow's"):
        run.corner_slacks(metrics)


@pytest.mark.parametrize("text", ["", "{\"finish__timing__setup__ws\": ", "[1, 2]", "setup 0.1"])
def test_garbled_metrics_file_fails(text):
    with pytest.raises(run.FlowError):
        run.read_metrics(text, "6_report.json")


@pytest.mark.parametrize("route", [{}, {"detailedroute__route__drc_errors": -1},
                                   {"detailedroute__route__drc_errors": 2.5},
                                   {"detailedroute__route__drc_errors": "0"}])
def test_garbled_route_count_fails(route):
    with pytest.raises(run.FlowError):
        run.route_violations(route)


# ---- settings agree ----
def test_corners_agree_with_the_flow_settings():
    config = (ROOT / "flow" / "config.mk").read_text()
    corners = re.search(r"^export CORNERS\s*=\s*(.+)$", config, re.M).group(1).split()
    assert tuple(corners) == run.CORNERS
    assert "timing__setup__ws__corner:$corner" in run.CORNER_SLACK_TCL
    assert "timing__hold__ws__corner:$corner" in run.CORNER_SLACK_TCL


def test_run_time_files_are_the_ones_the_settings_name():
    config = (ROOT / "flow" / "config.mk").read_text()
    named = set(re.findall(r"\$\(WORK_HOME\)/(\S+)", config))
    assert named == set(run.RUN_TIME_FILES)


# ---- work folder ----
def test_work_folder_choice(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run.work_folder(None) == ROOT / "build" / "flow"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.work_folder(None) == tmp_path
    assert run.work_folder(str(tmp_path / "given")) == tmp_path / "given"
