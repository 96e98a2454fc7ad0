"""Tests of the slack and violation figures of the sequencer's flow."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def timing(lines):
    return "\n".join(lines) + "\n"


def test_known_slack():
    print("reading the worst slack of a known report")
    worst, slacks = figures.worst_slack((CASES / "seq_timing_known.txt").read_text())
    assert worst == pytest.approx(0.1722)
    assert slacks[("slow", "setup")] == pytest.approx(0.4751)
    assert figures.antenna_count((CASES / "seq_timing_known.txt").read_text()) == 0


def test_worst_in_both_orders():
    print("checking that the lowest slack wins wherever it stands")
    base = {"slow setup": 1.0, "slow hold": 2.0, "fast setup": 3.0, "fast hold": 4.0}
    for key in base:
        values = dict(base, **{key: -0.25})
        text = timing([f"slack {name} {value}" for name, value in values.items()])
        reversed_text = timing([f"slack {name} {value}" for name, value in reversed(list(values.items()))])
        assert figures.worst_slack(text)[0] == pytest.approx(-0.25)
        assert figures.worst_slack(reversed_text)[0] == pytest.approx(-0.25)


def test_garbled_or_missing_slack_fails():
    print("checking that an unreadable or missing slack fails")
    with pytest.raises(figures.FigureError):
        figures.worst_slack((CASES / "seq_timing_garbled.txt").read_text())
    with pytest.raises(figures.FigureError):
        figures.worst_slack((CASES / "seq_timing_no_fast.txt").read_text())
    with pytest.raises(figures.FigureError):
        figures.worst_slack(timing(["slack slow setup 1", "slack slow setup 2", "slack slow hold 1",
                                    "slack fast setup 1", "slack fast hold 1"]))


def test_route_violations_agree():
    print("reading the router's last count and its report")
    log = (CASES / "seq_route_known.log").read_text()
    report = (CASES / "seq_route_known.rpt").read_text()
    assert figures.route_violations(log, report) == 2
    assert figures.route_violations(log.replace("= 2.", "= 0."), "") == 0


def test_route_disagreement_or_missing_count_fails():
    print("checking that a missing count, a disagreement or a garbled report fails")
    report = (CASES / "seq_route_known.rpt").read_text()
    with pytest.raises(figures.FigureError):
        figures.route_violations((CASES / "seq_route_no_count.log").read_text(), "")
    with pytest.raises(figures.FigureError):
        figures.route_violations((CASES / "seq_route_known.log").read_text(), "")
    with pytest.raises(figures.FigureError):
        figures.route_violations("[INFO DRT-0199]   Number of violations = 0.", "something else\n")
    with pytest.raises(figures.FigureError):
        figures.route_violations("[INFO DRT-0199]   Number of violations = 0.", report)


def test_magic_count():
    print("reading Magic's DRC count, and refusing an empty layout")
    assert figures.magic_violations((CASES / "seq_magic_known.log").read_text()) == 3
    with pytest.raises(figures.FigureError):
        figures.magic_violations((CASES / "seq_magic_empty.log").read_text())
    with pytest.raises(figures.FigureError):
        figures.magic_violations("magic instances = 10\n")


def test_main_prints_figures(tmp_path, capsys):
    print("running the script on known reports")
    status = figures.main(["--timing", str(CASES / "seq_timing_known.txt"),
                           "--route-log", str(CASES / "seq_route_known.log"),
                           "--route-report", str(CASES / "seq_route_known.rpt"),
                           "--magic", str(CASES / "seq_magic_known.log")])
    output = capsys.readouterr().out
    assert status == 0
    assert "slack_ns = 0.1722" in output
    assert "violations = 5" in output
    missing = figures.main(["--timing", str(tmp_path / "none.txt"),
                            "--route-log", str(CASES / "seq_route_known.log"),
                            "--route-report", str(CASES / "seq_route_known.rpt"),
                            "--magic", str(CASES / "seq_magic_known.log")])
    assert missing != 0
