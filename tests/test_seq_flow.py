import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import seq_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "seq_flow"


def good_text():
    return (CASES / "good.rpt").read_text()


def parse_case(name):
    return seq_flow.parse_finish_report((CASES / name).read_text())


# WHOLE CASES

def test_good_report():
    figures = parse_case("good.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(48.90)
    assert figures["hold_slack_ns"] == pytest.approx(0.13)
    assert figures["timing_violations"] == 0
    assert figures["electrical_violations"] == 0
    assert list(figures["counts"]) == ["setup", "hold", "max slew", "max cap", "max fanout"]


def test_missing_section():
    with pytest.raises(seq_flow.FlowError, match="'finish hold_violation_count' is missing"):
        parse_case("missing_section.rpt")


def test_garbled_slack():
    with pytest.raises(seq_flow.FlowError, match="'4B.90' is not a number"):
        parse_case("garbled.rpt")


# VARIANTS OF THE GOOD CASE

def test_timing_and_electrical_apart():
    text = good_text().replace("0.13   slack (MET)", "-0.02   slack (VIOLATED)")
    text = text.replace("hold violation count 0", "hold violation count 1")
    text = text.replace("max fanout violation count 0", "max fanout violation count 2")
    figures = seq_flow.parse_finish_report(text)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)
    assert figures["counts"]["hold"] == 1
    assert figures["counts"]["max fanout"] == 2
    assert figures["timing_violations"] == 1
    assert figures["electrical_violations"] == 2
    assert "violations" not in figures


def test_slack_against_its_verdict():
    text = good_text().replace("0.13   slack (MET)", "-0.13   slack (MET)")
    with pytest.raises(seq_flow.FlowError, match="marked MET"):
        seq_flow.parse_finish_report(text)


def test_path_without_slack_line():
    text = good_text().replace("  48.90   slack (MET)", "  48.90   slak (MET)")
    with pytest.raises(seq_flow.FlowError, match="3 paths but 2 slack lines"):
        seq_flow.parse_finish_report(text)


def test_no_paths():
    start = good_text().index("Startpoint: count[0]")
    end = good_text().index("\n=====", start)
    text = good_text()[:start] + "No paths found.\n" + good_text()[end:]
    with pytest.raises(seq_flow.FlowError, match="no constrained path"):
        seq_flow.parse_finish_report(text)


def test_garbled_count():
    text = good_text().replace("setup violation count 0", "setup violation count none")
    with pytest.raises(seq_flow.FlowError, match="does not read 'setup violation count N'"):
        seq_flow.parse_finish_report(text)


def test_one_corner_only():
    start = good_text().index("Corner: fast\nGroup")
    text = good_text()[:start]
    with pytest.raises(seq_flow.FlowError, match="corners slow, not slow, fast"):
        seq_flow.parse_finish_report(text)


def test_section_twice():
    repeat = "=" * 74 + "\nfinish setup_violation_count\n" + "-" * 74 + "\nsetup violation count 0\n"
    with pytest.raises(seq_flow.FlowError, match="appears twice"):
        seq_flow.parse_finish_report(good_text() + repeat)


def test_not_a_finish_report():
    with pytest.raises(seq_flow.FlowError, match="not a finish report"):
        seq_flow.parse_finish_report("")


# ROUTING DRC REPORT

def test_drc_clean():
    assert seq_flow.parse_drc_report("") == 0


def test_drc_two():
    assert seq_flow.parse_drc_report((CASES / "drc_two.rpt").read_text()) == 2


def test_drc_garbled():
    with pytest.raises(seq_flow.FlowError, match="no 'violation type:' entry"):
        seq_flow.parse_drc_report("Short between net12 and net15\n")


# ROUTER METRIC

def metric(count):
    return '{"detailedroute__route__drc_errors__iter:0": 16, "detailedroute__route__drc_errors": %d}' % count


def test_route_clean():
    assert seq_flow.route_violations("", metric(0)) == 0


def test_route_two():
    assert seq_flow.route_violations((CASES / "drc_two.rpt").read_text(), metric(2)) == 2


def test_empty_report_against_metric():
    with pytest.raises(seq_flow.FlowError, match="lists 0 violations and the router counted 3"):
        seq_flow.route_violations("", metric(3))


def test_metric_missing():
    with pytest.raises(seq_flow.FlowError, match="no count detailedroute__route__drc_errors"):
        seq_flow.route_violations("", '{"detailedroute__route__drc_errors__iter:0": 16}')


def test_metric_not_json():
    with pytest.raises(seq_flow.FlowError, match="not JSON"):
        seq_flow.route_violations("", "drc_errors 0")


# COMMAND BENCH

def test_work_folder_under_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_flow.default_out() == tmp_path / "flow"


def test_work_folder_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_flow.default_out() == seq_flow.DEFAULT_OUT


def test_no_flow_home(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seq_flow.main(["--out", str(tmp_path / "flow")]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME is not set" in captured.err
    assert "violations =" not in captured.out


def test_missing_route_metrics(tmp_path, capsys):
    reports = seq_flow.report_folder(tmp_path)
    reports.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(good_text())
    (reports / "5_route_drc.rpt").write_text("")
    assert seq_flow.main(["--out", str(tmp_path), "--parse-only"]) == 1
    assert "5_2_route.json is missing" in capsys.readouterr().err
