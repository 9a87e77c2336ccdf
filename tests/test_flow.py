import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
# Loaded by path, since the project's flow/ folder would otherwise stand in for the script.
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases" / "flow"
PLACES = {"finish.rpt": ("reports", "6_finish.rpt"), "finish.json": ("logs", "6_report.json"),
          "route_drc.rpt": ("reports", "5_route_drc.rpt"), "route.json": ("logs", "5_2_route.json")}


def typed_run(tmp_path, edits=None, leave_out=()):
    """Lays the typed case out as a flow run, with (old, new) replacements per file."""
    edits = edits or {}
    for name, (kind, target) in PLACES.items():
        if name in leave_out:
            continue
        folder = tmp_path / kind / flow.PLATFORM / flow.DESIGN / "base"
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASES / name).read_text()
        for old, new in edits.get(name, []):
            assert old in text
            text = text.replace(old, new)
        (folder / target).write_text(text)
    return tmp_path


# KNOWN ANSWER
def test_typed_run_gives_its_figures(tmp_path):
    result = flow.figures(typed_run(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.4213)
    assert result["hold_slack_ns"] == pytest.approx(0.0694)
    assert result["route_violations"] == 2
    assert result["setup_corner"] == "slow"
    assert result["hold_corner"] == "fast"


def test_clean_route_report_is_empty(tmp_path):
    run = typed_run(tmp_path, {"route.json": [('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')]})
    (run / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "5_route_drc.rpt").write_text("")
    assert flow.figures(run)["route_violations"] == 0


# WORST IN BOTH ORDERS
RULE = "=" * 74 + "\n"
DASH = "-" * 74 + "\n"


def report(worst_max, setup_paths, hold_paths):
    def paths(entries):
        return "".join(f"Path Type: x\nCorner: {corner}\n\n{slack:10.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n"
                       for corner, slack in entries)
    return (RULE + "finish report_worst_slack\n" + DASH + f"worst slack max {worst_max:.2f}\n\n"
            + RULE + "finish report_checks -path_delay min\n" + DASH + paths(hold_paths)
            + RULE + "finish report_checks -path_delay max\n" + DASH + paths(setup_paths))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_in_either_order(order):
    hold = [("fast", 0.07), ("slow", 0.21)][::order]
    assert flow.finish_slacks(report(0.42, [("slow", 0.42)], hold))["hold"] == (pytest.approx(0.07), "fast")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_in_either_order(order):
    setup = [("slow", 0.42), ("fast", 1.10)][::order]
    assert flow.finish_slacks(report(0.42, setup, [("fast", 0.07)]))["setup"] == (pytest.approx(0.42), "slow")


def test_worst_line_below_every_path_wins():
    result = flow.finish_slacks(report(0.00, [("slow", 0.46)], [("fast", 0.15)]))
    assert result["setup"] == (0.0, None)


# SIGN AND UNIT SLIPS
def test_negative_slack_marked_met_fails(tmp_path):
    run = typed_run(tmp_path, {"finish.rpt": [("0.07   slack (MET)", "-0.07   slack (MET)")]})
    with pytest.raises(flow.ReportError, match="marked MET"):
        flow.figures(run)


def test_lost_minus_sign_fails(tmp_path):
    run = typed_run(tmp_path, {"finish.rpt": [("0.07   slack (MET)", "-0.07   slack (VIOLATED)")]})
    with pytest.raises(flow.ReportError, match="hold slack"):
        flow.figures(run)


def test_metrics_in_picoseconds_fail(tmp_path):
    run = typed_run(tmp_path, {"finish.json": [("0.0694", "69.4")]})
    with pytest.raises(flow.ReportError, match="hold slack"):
        flow.figures(run)


def test_violated_hold_is_reported_negative(tmp_path):
    run = typed_run(tmp_path, {"finish.rpt": [("0.07   slack (MET)", "-0.13   slack (VIOLATED)")],
                               "finish.json": [("0.0694", "-0.1312")]})
    result = flow.figures(run)
    assert result["hold_slack_ns"] == pytest.approx(-0.1312)
    assert result["hold_corner"] == "fast"


def test_miss_rounded_to_zero_stays_a_miss(tmp_path):
    run = typed_run(tmp_path, {"finish.rpt": [("0.07   slack (MET)", "-0.00   slack (VIOLATED)")],
                               "finish.json": [("0.0694", "-0.0031")]})
    assert flow.figures(run)["hold_slack_ns"] == pytest.approx(-0.0031)


def test_single_default_corner_fails(tmp_path):
    run = typed_run(tmp_path, {"finish.rpt": [("Corner: fast", "Corner: default")]})
    with pytest.raises(flow.ReportError, match="not slow or fast"):
        flow.figures(run)


# MISSING OR GARBLED
@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(typed_run(tmp_path, leave_out=(name,)))


def test_truncated_report_fails(tmp_path):
    run = typed_run(tmp_path)
    path = run / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "6_finish.rpt"
    path.write_text(path.read_text()[:400])
    with pytest.raises(flow.ReportError, match="no section"):
        flow.figures(run)


def test_garbled_metrics_fail(tmp_path):
    run = typed_run(tmp_path, {"finish.json": [('"finish__timing__hold__ws": 0.0694', '"finish__timing__hold__ws": 0.0694,,')]})
    with pytest.raises(flow.ReportError, match="unreadable"):
        flow.figures(run)


def test_metric_that_is_not_a_number_fails(tmp_path):
    run = typed_run(tmp_path, {"finish.json": [("0.4213", '"N/A"')]})
    with pytest.raises(flow.ReportError, match="setup__ws"):
        flow.figures(run)


def test_route_counts_that_disagree_fail(tmp_path):
    run = typed_run(tmp_path, {"route.json": [('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')]})
    with pytest.raises(flow.ReportError, match="router counted"):
        flow.figures(run)


def test_stray_text_in_drc_report_fails(tmp_path):
    run = typed_run(tmp_path, {"route_drc.rpt": [("violation type: Short", "Error: report cut short")]})
    with pytest.raises(flow.ReportError, match="unexpected line"):
        flow.figures(run)


def test_command_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--work", str(tmp_path), "--reports-only"])
    assert flow.main() == 1
    assert "missing" in capsys.readouterr().out

