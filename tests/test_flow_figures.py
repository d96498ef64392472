import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_slack():
    # Hold is negative at fast only; a swap of setup and hold or a lost sign shows
    setup, hold = flow_figures.corner_slack(CASES / "flow_slack_known.rpt")
    assert setup == pytest.approx(2.5120)
    assert hold == pytest.approx(-0.0480)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_worst_slack_in_both_orders(tmp_path, order, worst):
    lines = []
    for corner in order:
        setup, hold = (1.25, 0.05) if corner == worst else (3.5, 0.4)
        lines += [f"{corner} setup {setup}", f"{corner} hold {hold}"]
    report = tmp_path / "slack.rpt"
    report.write_text("\n".join(lines) + "\n")
    assert flow_figures.corner_slack(report) == (pytest.approx(1.25), pytest.approx(0.05))


@pytest.mark.parametrize("name", ["flow_slack_no_fast.rpt", "flow_slack_garbled.rpt", "no_such.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slack(CASES / name)


def test_untimed_corner_fails(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("slow setup 1e+30\nslow hold 0.2\nfast setup 4.0\nfast hold 0.1\n")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_slack(report)


def test_route_violations():
    assert flow_figures.route_violations(CASES / "flow_route.json") == (2, 1)


def test_route_report_without_count_fails(tmp_path):
    report = tmp_path / "route.json"
    report.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(report)


def test_drc_markers_apart_from_density():
    assert flow_figures.drc_markers(CASES / "flow_drc.lyrdb") == (2, 1)


@pytest.mark.parametrize("name", ["flow_drc_garbled.lyrdb", "no_such.lyrdb"])
def test_bad_drc_report_fails(name):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.drc_markers(CASES / name)


def flow_folder(root):
    logs = root / "logs" / flow_figures.FLOW_PATH
    reports = root / "reports" / flow_figures.FLOW_PATH
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "flow_slack_known.rpt", reports / "6_corner_slack.rpt")
    return reports


def test_figures_of_a_whole_run(tmp_path, capsys):
    flow_folder(tmp_path)
    flow_figures.main(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["violations"] == "5"
    assert figures["density_rule_markers"] == "1"
    assert float(figures["setup_slack_ns"]) == pytest.approx(2.512)
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.048)
    assert figures["cell_count"] == "242"


def test_run_without_drc_report_fails(tmp_path):
    reports = flow_folder(tmp_path)
    (reports / "6_drc.lyrdb").unlink()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.main(tmp_path)



def test_figures_of_the_array(tmp_path, capsys):
    # The array's reports lie under its own design name
    flow_folder(tmp_path)
    for kind in ("logs", "reports"):
        (tmp_path / kind / flow_figures.PLATFORM / flow_figures.DESIGN).rename(
            tmp_path / kind / flow_figures.PLATFORM / "lipcom8_trim")
    flow_figures.main(tmp_path, "lipcom8_trim")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["cell_count"] == "242"
    with pytest.raises(flow_figures.ReportError):
        flow_figures.main(tmp_path)
