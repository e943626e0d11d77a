import json

import pytest

from sopulse import flow
from sopulse.measure import MeasurementError

REPORT = "worst slack max 3.2541\nworst slack min 0.1268\n"


def test_violations_add_routing_and_antenna_counts():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert flow.violations(metrics) == 5


def test_violations_need_both_counts():
    with pytest.raises(MeasurementError):
        flow.violations({"detailedroute__route__drc_errors": 0})


@pytest.mark.parametrize("value", [None, "0", 1.5, -1, True])
def test_violations_reject_what_is_not_a_count(value):
    with pytest.raises(MeasurementError):
        flow.violations({"detailedroute__route__drc_errors": value, "detailedroute__antenna__violating__nets": 0})


def test_worst_slack_takes_the_line_of_its_kind_in_either_order():
    swapped = "worst slack min -0.0500\nworst slack max 7.5\n"
    assert flow.worst_slack(REPORT, "max") == pytest.approx(3.2541)
    assert flow.worst_slack(REPORT, "min") == pytest.approx(0.1268)
    assert flow.worst_slack(swapped, "max") == pytest.approx(7.5)
    assert flow.worst_slack(swapped, "min") == pytest.approx(-0.05)


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max abc\n", "worst slack max 1e30\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_worst_slack_fails_on_a_missing_garbled_or_repeated_line(text):
    with pytest.raises(MeasurementError):
        flow.worst_slack(text, "max")


def flow_folder(tmp_path, drc=0, slow=REPORT, fast="worst slack max 9.0\nworst slack min 0.2\n"):
    metrics = tmp_path / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                   "detailedroute__antenna__violating__nets": 0}))
    (tmp_path / "timing_slow.rpt").write_text(slow)
    (tmp_path / "timing_fast.rpt").write_text(fast)
    return tmp_path


def test_figures_take_setup_at_slow_and_hold_at_fast(tmp_path):
    found = flow.figures(flow_folder(tmp_path, drc=4))
    assert found == {"violations": 4, "setup_slack_ns": pytest.approx(3.2541), "hold_slack_ns": pytest.approx(0.2)}


@pytest.mark.parametrize("missing", ["timing_slow.rpt", "timing_fast.rpt", str(flow.ROUTE_METRICS)])
def test_figures_fail_without_a_report(tmp_path, missing):
    folder = flow_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasurementError):
        flow.figures(folder)


def test_figures_fail_on_garbled_metrics(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / flow.ROUTE_METRICS).write_text("{ not json")
    with pytest.raises(MeasurementError):
        flow.figures(folder)


def test_main_prints_the_figures_and_fails_without_them(tmp_path, capsys):
    assert flow.main([str(flow_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["violations = 0", "setup_slack_ns = 3.2541", "hold_slack_ns = 0.2000"]
    assert flow.main([str(tmp_path / "absent")]) == 1
