import pytest

from nelvet import route_report
from tests.paths import CASES

TWO = CASES / "route_drc_two_violations.rpt"


def test_empty_report_passes(tmp_path, capsys):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_report.main([str(report)]) == 0
    assert "0 violations" in capsys.readouterr().out


def test_each_violation_is_counted_and_fails(capsys):
    assert route_report.main([str(TWO)]) == 1
    out = capsys.readouterr().out
    assert "2 violations" in out
    assert "Short, srcs: inst:u_done1 net:q1_f" in out
    assert "Metal Spacing, srcs: inst:u_done0 net:q0_f" in out


def test_one_violation_is_enough_to_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("\n".join(TWO.read_text().splitlines()[:3]) + "\n")
    assert route_report.violations(report.read_text(), "r") == [
        "Short, srcs: inst:u_done1 net:q1_f, bbox = (26.7500, 13.3600) - (27.0700, 13.5000) on Layer met1"]
    assert route_report.main([str(report)]) == 1


@pytest.mark.parametrize("text", [
    "Number of violations = 0\n",
    "\tsrcs: inst:u_done1 net:q1_f\n",
    "violation type: Short\n\tsomething else\n",
])
def test_garbled_report_fails(tmp_path, capsys, text):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(text)
    assert route_report.main([str(report)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    assert route_report.main([str(tmp_path / "none.rpt")]) == 1
    assert "cannot read" in capsys.readouterr().err
