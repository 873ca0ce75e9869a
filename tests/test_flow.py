import pathlib

import pytest

from measure import flow

CASES = pathlib.Path(__file__).parent / "cases"


def arguments(**names):
    files = {
        "route_drc": "flow_route_drc.rpt",
        "route_metrics": "flow_route_metrics.json",
        "final_drc": "flow_final_drc.rpt",
        "slow": "flow_slack_slow.rpt",
        "fast": "flow_slack_fast.rpt",
    }
    files.update(names)
    result = []
    for key, name in files.items():
        result += ["--" + key.replace("_", "-"), str(CASES / name)]
    return result


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_figures(capsys):
    assert flow.main(arguments()) == 0
    values = figures(capsys.readouterr().out)
    assert values == {
        "violations": 2 + 1 + 4,
        "setup_slack_slow_ns": 9.3745,
        "hold_slack_slow_ns": 0.6996,
        "setup_slack_fast_ns": 9.8053,
        "hold_slack_fast_ns": -0.2141,
    }


def test_clean_route_counts_zero(capsys):
    assert flow.main(arguments(route_drc="flow_route_drc_clean.rpt",
                               route_metrics="flow_route_metrics_clean.json")) == 0
    assert figures(capsys.readouterr().out)["violations"] == 4


def test_route_counts():
    assert flow.route_drc_count(CASES / "flow_route_drc.rpt") == 2
    assert flow.route_drc_count(CASES / "flow_route_drc_clean.rpt") == 0
    assert flow.route_metrics(CASES / "flow_route_metrics.json") == (2, 1)


def test_swapped_corners_fail(capsys):
    assert flow.main(arguments(slow="flow_slack_fast.rpt", fast="flow_slack_slow.rpt")) == 1
    assert "slack" not in capsys.readouterr().out


def test_report_and_metrics_must_agree(capsys):
    assert flow.main(arguments(route_metrics="flow_route_metrics_clean.json")) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("names", [
    {"slow": "flow_slack_wrong_library.rpt"},
    {"slow": "flow_slack_untimed.rpt"},
    {"slow": "flow_slack_garbled.rpt"},
    {"slow": "flow_slack_no_hold.rpt"},
    {"fast": "no_such_file.rpt"},
    {"route_drc": "flow_route_drc_garbled.rpt"},
    {"route_drc": "no_such_file.rpt"},
    {"route_metrics": "flow_route_metrics_garbled.json"},
    {"route_metrics": "no_such_file.json"},
    {"final_drc": "flow_final_drc_empty.rpt"},
    {"final_drc": "no_such_file.rpt"},
])
def test_bad_reports_fail(names, capsys):
    assert flow.main(arguments(**names)) == 1
    assert capsys.readouterr().out == ""
