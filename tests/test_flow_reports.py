import subprocess
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(text("corners.rpt"))
    assert slacks == {("setup", "slow"): pytest.approx(-0.5235), ("hold", "slow"): pytest.approx(0.1074),
                      ("setup", "fast"): pytest.approx(0.6856), ("hold", "fast"): pytest.approx(-0.0986)}


def test_negative_slack_keeps_its_sign():
    report = text("corners.rpt").replace("-0.5235   slack (VIOLATED)", "-1.5000   slack (VIOLATED)")
    assert flow.corner_slacks(report)[("setup", "slow")] == pytest.approx(-1.5)


def test_worst_path_is_taken_in_either_order():
    report = text("corners.rpt")
    swapped = report.replace("0.1654   slack (MET)", "@").replace("-0.5235   slack (VIOLATED)", "0.1654   slack (MET)")
    swapped = swapped.replace("@", "-0.5235   slack (VIOLATED)")
    assert swapped != report
    assert flow.corner_slacks(swapped)[("setup", "slow")] == pytest.approx(-0.5235)
    assert flow.corner_slacks(report)[("setup", "slow")] == pytest.approx(-0.5235)


def test_slow_and_fast_are_not_swapped():
    report = text("corners.rpt").replace("=== setup slow", "=== setup tmp").replace("=== setup fast", "=== setup slow")
    report = report.replace("=== setup tmp", "=== setup fast")
    with pytest.raises(flow.ReportError, match="reports corners"):
        flow.corner_slacks(report)


def test_setup_and_hold_are_not_swapped():
    report = text("corners.rpt").replace("=== setup slow", "=== tmp").replace("=== hold slow", "=== setup slow")
    report = report.replace("=== tmp", "=== hold slow")
    with pytest.raises(flow.ReportError, match="path types"):
        flow.corner_slacks(report)


def test_missing_section_fails():
    report = text("corners.rpt").split("=== hold fast")[0]
    with pytest.raises(flow.ReportError, match="hold fast' is missing"):
        flow.corner_slacks(report)


def test_section_without_paths_fails():
    report = text("corners.rpt").replace("=== hold fast", "=== hold fast\nNo paths found.\n=== unused fast")
    with pytest.raises(flow.ReportError, match="unknown section"):
        flow.corner_slacks(report)
    head, _ = text("corners.rpt").split("=== hold fast")
    with pytest.raises(flow.ReportError, match="no path"):
        flow.corner_slacks(head + "=== hold fast\nNo paths found.\n")


def test_garbled_slack_fails():
    report = text("corners.rpt").replace("-0.5235   slack", "-0.52x5   slack")
    with pytest.raises(flow.ReportError, match="not understood"):
        flow.corner_slacks(report)


def test_route_violations_known_answer():
    assert flow.route_violations(text("route.log")) == (0, 0)
    assert flow.route_violations(text("route_dirty.log")) == (3, 2)


def test_route_log_without_the_end_of_routing_fails():
    log = text("route.log").replace("Complete detail routing.", "")
    with pytest.raises(flow.ReportError, match="end of detailed routing"):
        flow.route_violations(log)


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in text("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.ReportError, match="antenna"):
        flow.route_violations(log)


def test_garbled_violation_count_fails():
    log = text("route.log").replace("Number of violations = 0.", "Number of violations = 1o.")
    with pytest.raises(flow.ReportError, match="not a whole number"):
        flow.route_violations(log)


def test_derate_known_answer():
    assert flow.derate_pct(text("final.sdc")) == pytest.approx(5.0)


def test_derate_takes_the_smallest_and_skips_named_objects():
    assert flow.derate_pct(text("split.sdc")) == pytest.approx(3.0)
    lines = text("split.sdc").replace("1.0300", "1.0600").replace("0.9600", "0.9800")
    assert flow.derate_pct(lines) == pytest.approx(2.0)


def test_missing_derate_fails():
    sdc = text("final.sdc").replace("set_timing_derate -late 1.0500", "")
    with pytest.raises(flow.ReportError, match="no late derate"):
        flow.derate_pct(sdc)
    sdc = "\n".join(line for line in text("split.sdc").splitlines() if "-net_delay -data" not in line)
    with pytest.raises(flow.ReportError, match="net_delay of rise data"):
        flow.derate_pct(sdc)


def test_garbled_derate_fails():
    with pytest.raises(flow.ReportError, match="not understood"):
        flow.derate_pct(text("final.sdc").replace("1.0500", "1.O5"))


def test_block_size_known_answer():
    assert flow.block_size(text("final.json")) == (5679, pytest.approx(99920.8))


def test_block_size_missing_or_garbled_fails():
    with pytest.raises(flow.ReportError, match="area__stdcell"):
        flow.block_size(text("final.json").replace("area__stdcell", "area__macros"))
    with pytest.raises(flow.ReportError, match="not JSON"):
        flow.block_size(text("final.json")[:-10])
    with pytest.raises(flow.ReportError, match="is '5679'"):
        flow.block_size(text("final.json").replace("5679", '"5679"'))


def test_bench_fails_without_reports(tmp_path, monkeypatch):
    import benches.flow as bench

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    with pytest.raises(flow.ReportError, match="6_corners.rpt is missing"):
        bench.main()
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 2))
    with pytest.raises(RuntimeError, match="exited with 2"):
        bench.main()
