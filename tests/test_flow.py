import json
import shutil

import pytest

from benches import flow

CASES = "tests/cases"


def corner_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup {slow_setup} a/D\nslow hold {slow_hold} b/D\n"
            f"fast setup {fast_setup} c/D\nfast hold {fast_hold} d/D\n")


# CORNER REPORT
def test_corner_report_known_answer():
    slacks = flow.corner_slacks(open(f"{CASES}/flow_corner_slack.rpt").read())
    assert slacks[("slow", "setup")] == pytest.approx(0.215)
    assert slacks[("fast", "hold")] == pytest.approx(0.061)
    assert flow.worst(slacks, "setup") == (pytest.approx(0.215), "slow")
    assert flow.worst(slacks, "hold") == (pytest.approx(0.061), "fast")


def test_worse_corner_in_both_orders():
    first = flow.corner_slacks(corner_text(0.40, 0.10, 0.90, 0.20))
    second = flow.corner_slacks(corner_text(0.90, 0.20, 0.40, 0.10))
    assert flow.worst(first, "setup") == (pytest.approx(0.40), "slow")
    assert flow.worst(first, "hold") == (pytest.approx(0.10), "slow")
    assert flow.worst(second, "setup") == (pytest.approx(0.40), "fast")
    assert flow.worst(second, "hold") == (pytest.approx(0.10), "fast")


def test_negative_slack_keeps_its_sign():
    slacks = flow.corner_slacks(corner_text(-0.0420, 0.10, 0.30, -0.0050))
    assert flow.worst(slacks, "setup") == (pytest.approx(-0.042), "slow")
    assert flow.worst(slacks, "hold") == (pytest.approx(-0.005), "fast")


@pytest.mark.parametrize("text", [
    "",
    corner_text(0.1, 0.1, 0.1, 0.1).replace("fast hold 0.1 d/D\n", ""),
    corner_text(0.1, 0.1, 0.1, "none"),
    corner_text(0.1, 0.1, "0.1O", 0.1),
    corner_text(0.1, 0.1, 0.1, "nan"),
    corner_text(0.1, 0.1, 0.1, 0.1) + "slow setup 0.3 e/D\n",
    corner_text(0.1, 0.1, 0.1, 0.1) + "typical setup 0.3 e/D\n",
    corner_text(0.1, 0.1, 0.1, 0.1) + "worst slack max 0.3\n",
])
def test_corner_report_garbled(text):
    with pytest.raises(ValueError):
        flow.corner_slacks(text)


# METRICS
def test_metrics_known_answer():
    assert flow.route_violations(flow.read_metrics(f"{CASES}/flow_route.json")) == 3
    cells, area = flow.design_figures(flow.read_metrics(f"{CASES}/flow_final.json"))
    assert cells == 10716
    assert area == pytest.approx(327125)


def test_antenna_known_answer():
    assert flow.antenna_figures(flow.read_metrics(f"{CASES}/flow_route.json")) == (2, 1)
    skipped = {"detailedroute__antenna__violating__nets": 0, "detailedroute__antenna_diodes_count": -1}
    assert flow.antenna_figures(skipped) == (0, -1)


@pytest.mark.parametrize("nets, diodes", [(-1, 0), (0, -2), (0, 1.5), (None, 0), (0, "1")])
def test_antenna_figures_garbled(nets, diodes):
    with pytest.raises(ValueError):
        flow.antenna_figures({"detailedroute__antenna__violating__nets": nets,
                              "detailedroute__antenna_diodes_count": diodes})


def test_antenna_figures_missing():
    with pytest.raises(ValueError):
        flow.antenna_figures({"detailedroute__antenna_diodes_count": 0})


@pytest.mark.parametrize("value", [-1, 2.5, "0", None, True])
def test_violation_count_garbled(value):
    with pytest.raises(ValueError):
        flow.route_violations({"detailedroute__route__drc_errors": value})


def test_metrics_missing_key():
    with pytest.raises(ValueError):
        flow.route_violations({"detailedroute__route__wirelength": 1})
    with pytest.raises(ValueError):
        flow.design_figures({"finish__design__core__area": 1.0})


def test_metrics_file_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        flow.read_metrics(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError):
        flow.read_metrics(broken)
    listed = tmp_path / "listed.json"
    listed.write_text(json.dumps([1, 2]))
    with pytest.raises(ValueError):
        flow.read_metrics(listed)


# WHOLE RUN FOLDER
def run_folder(root):
    reports = root / "reports" / flow.STAGES
    logs = root / "logs" / flow.STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(f"{CASES}/flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(f"{CASES}/flow_route.json", logs / "5_2_route.json")
    shutil.copy(f"{CASES}/flow_final.json", logs / "6_report.json")
    return reports, logs


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    result = flow.figures(tmp_path)
    assert result["route_violations"] == 3
    assert (result["antenna_nets"], result["late_diodes"]) == (2, 1)
    assert result["cells"] == 10716
    assert flow.worst(result["slacks"], "setup") == (pytest.approx(0.215), "slow")


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_2_route.json", "6_report.json"])
def test_figures_fail_without_a_report(tmp_path, name):
    reports, logs = run_folder(tmp_path)
    for folder in (reports, logs):
        if (folder / name).exists():
            (folder / name).unlink()
    with pytest.raises(ValueError):
        flow.figures(tmp_path)
