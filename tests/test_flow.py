import shutil
from pathlib import Path

import pytest

from lifecap.flow import (DESIGN, FlowError, collect, count_drc_report, parse_corner_slack, read_derate,
                          read_metrics)

CASES = Path(__file__).parent / "cases"
SLOW_LIBERTY = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIBERTY = "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def flow_tree(root, route="flow_route.json", drc="flow_route_drc.rpt", report="flow_report.json"):
    logs = root / "logs" / DESIGN
    reports = root / "reports" / DESIGN
    results = root / "results" / DESIGN
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "flow_fillcell.json", logs / "5_3_fillcell.json")
    shutil.copy(CASES / report, logs / "6_report.json")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_final.sdc", results / "6_final.sdc")
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        (results / name).write_text("placeholder\n")
    return root


def test_known_corner_slack():
    slacks = parse_corner_slack((CASES / "flow_corner_slack.rpt").read_text())
    assert slacks["slow"][:2] == pytest.approx((47.2852, 0.5921))
    assert slacks["fast"][:2] == pytest.approx((49.0033, 0.1059))
    assert slacks["slow"][2] == SLOW_LIBERTY
    assert slacks["fast"][2] == FAST_LIBERTY


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners_in_both_orders(tmp_path, order):
    lines = {
        "slow": f"slow setup_slack_ns 1.5 hold_slack_ns 0.8 liberty {SLOW_LIBERTY}",
        "fast": f"fast setup_slack_ns 3.0 hold_slack_ns -0.2 liberty {FAST_LIBERTY}",
    }
    root = flow_tree(tmp_path)
    (root / "reports" / DESIGN / "6_corner_slack.rpt").write_text("\n".join(lines[corner] for corner in order))
    figures, _ = collect(root)
    assert figures["setup_slack_ns"] == pytest.approx(1.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize(
    "text, words",
    [
        (f"slow setup_slack_ns 1.0 hold_slack_ns 0.1 liberty {SLOW_LIBERTY}\n", "no slack for corner fast"),
        (f"slow setup_slack_ns 1.0 hold_slack_ns 0.1 liberty {SLOW_LIBERTY}\n"
         f"slow setup_slack_ns 2.0 hold_slack_ns 0.2 liberty {SLOW_LIBERTY}\n", "twice"),
        (f"slow setup_slack_ns 1.0 hold_slack_ns nan liberty {SLOW_LIBERTY}\n"
         f"fast setup_slack_ns 2.0 hold_slack_ns 0.2 liberty {FAST_LIBERTY}\n", "not finite"),
        (f"slow setup_slack_ns 1.0 hold_slack_ns 0.1 liberty {SLOW_LIBERTY}\n"
         f"fast setup_slack_ns 1e+30 hold_slack_ns 0.2\n", "unread line"),
        (f"slow setup_slack_ns 1.0 hold_slack_ns 0.1 liberty {SLOW_LIBERTY}\n"
         f"fast setup_slack_ns 1.O hold_slack_ns 0.2 liberty {FAST_LIBERTY}\n", "not a number"),
        (f"slow setup_slack_ns 1.0 hold_slack_ns 0.1 liberty {SLOW_LIBERTY}\n"
         f"fast setup_slack_ns 2.0 hold_slack_ns 0.2 liberty {FAST_LIBERTY}\n"
         f"typical setup_slack_ns 2.0 hold_slack_ns 0.2 liberty {FAST_LIBERTY}\n", "unknown corner"),
        ("", "no slack for corner slow, fast"),
    ],
)
def test_bad_corner_slack_fails(text, words):
    with pytest.raises(FlowError, match=words):
        parse_corner_slack(text)


def test_drc_report_counts_violations():
    assert count_drc_report(CASES / "flow_route_drc.rpt") == 2


def test_empty_drc_report_has_none(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert count_drc_report(report) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="unread line"):
        count_drc_report(CASES / "flow_route_drc_garbled.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        count_drc_report(tmp_path / "5_route_drc.rpt")


def test_missing_metric_fails():
    with pytest.raises(FlowError, match="finish__timing__drv__max_fanout"):
        read_metrics(CASES / "flow_report_missing.json", {"fanout": "finish__timing__drv__max_fanout"})


@pytest.mark.parametrize("value", ['"0"', "null", "true", "NaN"])
def test_metric_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": %s}' % value)
    with pytest.raises(FlowError, match="not a number"):
        read_metrics(path, {"drc": "detailedroute__route__drc_errors"})


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError, match="not JSON"):
        read_metrics(path, {"drc": "detailedroute__route__drc_errors"})


def test_violations_add_up(tmp_path):
    figures, conditions = collect(flow_tree(tmp_path))
    assert figures["route_drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["max_slew_violations"] == 3
    assert figures["violations"] == 6
    assert figures["core_area_um2"] == pytest.approx(6681.41)
    assert figures["cell_count"] == 330
    assert conditions["derate"] == (pytest.approx(0.95), pytest.approx(1.05))
    assert conditions["libraries"] == {"slow": SLOW_LIBERTY, "fast": FAST_LIBERTY}


def test_drc_report_against_metric_fails(tmp_path):
    root = flow_tree(tmp_path)
    (root / "reports" / DESIGN / "5_route_drc.rpt").write_text("")
    with pytest.raises(FlowError, match="lists 0 violations and its metric counts 2"):
        collect(root)


@pytest.mark.parametrize(
    "path",
    [
        "logs/{design}/5_2_route.json",
        "logs/{design}/5_3_fillcell.json",
        "logs/{design}/6_report.json",
        "reports/{design}/5_route_drc.rpt",
        "reports/{design}/6_corner_slack.rpt",
        "results/{design}/6_final.sdc",
        "results/{design}/6_final.odb",
        "results/{design}/6_final.spef",
    ],
)
def test_missing_file_fails(tmp_path, path):
    root = flow_tree(tmp_path)
    (root / path.format(design=DESIGN)).unlink()
    with pytest.raises(FlowError, match="missing"):
        collect(root)


def test_sdc_without_late_derate_fails(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(FlowError, match="no late derate"):
        read_derate(path)


def test_sdc_with_partial_derate_fails(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(FlowError, match="not on every cell and net delay"):
        read_derate(path)
