# ----------------------------------------------------------------------
# test_flow_bench.py   Report parsing of the OpenROAD flow bench
# ----------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402

# Excerpt, and where the flow writes it
EXCERPTS = {
    "flow_route.json":       ("logs", "5_2_route.json"),
    "flow_report.json":      ("logs", "6_report.json"),
    "flow_drc.lyrdb":        ("reports", "6_drc.lyrdb"),
    "flow_corner_slack.rpt": ("reports", "6_corner_slack.rpt"),
    "flow_finish.rpt":       ("reports", "6_finish.rpt"),
}


@pytest.fixture
def work(tmp_path):
    """A flow folder that holds the excerpts where ORFS puts the reports."""
    places = flow_bench.folders(tmp_path)
    for excerpt, (kind, name) in EXCERPTS.items():
        places[kind].mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / excerpt, places[kind] / name)
    return tmp_path


def report(work, excerpt):
    kind, name = EXCERPTS[excerpt]
    return flow_bench.folders(work)[kind] / name


# ----------------------------------------------------------------------
# Known figures
# ----------------------------------------------------------------------
def test_known_figures(work):
    values = flow_bench.figures(work)
    assert values["violations"] == 2 + 1 + 2
    assert values["route_violations"] == 2 and values["antenna_violations"] == 1
    assert values["drc_violations"] == 2
    assert values["density_violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(0.1314)
    assert values["hold_slack_ns"] == pytest.approx(0.1008)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.5468)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2478)
    assert values["core_area_um2"] == 119375
    assert values["power_slow_mw"] == pytest.approx(5.70)
    assert values["power_fast_mw"] == pytest.approx(8.78)
    assert values["power_mw"] == pytest.approx(8.78)


def test_printed_lines(work, capsys):
    flow_bench.print_figures(flow_bench.figures(work))
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 5" in lines
    assert "setup_slack_ns = 0.1314" in lines
    assert "hold_slack_ns = 0.1008" in lines
    assert "core_area_um2 = 119375" in lines
    assert "power_mw = 8.7800" in lines


def test_negative_slack_is_read(work):
    path = report(work, "flow_corner_slack.rpt")
    path.write_text(path.read_text().replace("slow   setup 0.1314", "slow   setup -1.5634"))
    assert flow_bench.figures(work)["setup_slack_ns"] == pytest.approx(-1.5634)


# ----------------------------------------------------------------------
# Missing or unreadable reports
# ----------------------------------------------------------------------
@pytest.mark.parametrize("excerpt", sorted(EXCERPTS))
def test_missing_report_fails(work, excerpt):
    report(work, excerpt).unlink()
    with pytest.raises(flow_bench.FlowError, match="missing report"):
        flow_bench.figures(work)


def test_unreadable_slack_line_fails(work):
    path = report(work, "flow_corner_slack.rpt")
    path.write_text(path.read_text().replace("fast   hold  0.1008", "fast   hold  INF"))
    with pytest.raises(flow_bench.FlowError, match="can't read"):
        flow_bench.figures(work)


def test_missing_corner_fails(work):
    path = report(work, "flow_corner_slack.rpt")
    path.write_text(path.read_text().replace("fast   hold  0.1008\n", ""))
    with pytest.raises(flow_bench.FlowError, match="no slack for fast hold"):
        flow_bench.figures(work)


def test_drc_without_deck_fails(work):
    report(work, "flow_drc.lyrdb").write_text("DRC not supported on this platform\n")
    with pytest.raises(flow_bench.FlowError, match="not a KLayout report database"):
        flow_bench.figures(work)


def test_empty_drc_report_fails(work):
    report(work, "flow_drc.lyrdb").write_text("")
    with pytest.raises(flow_bench.FlowError, match="not a KLayout report database"):
        flow_bench.figures(work)


def test_drc_result_of_unknown_rule_fails(work):
    path = report(work, "flow_drc.lyrdb")
    path.write_text(path.read_text().replace("<category>'M1.b'</category>", "<category>'M9.z'</category>", 1))
    with pytest.raises(flow_bench.FlowError, match="unknown rule 'M9.z'"):
        flow_bench.figures(work)


def test_missing_metric_fails(work):
    path = report(work, "flow_route.json")
    path.write_text(path.read_text().replace('"detailedroute__antenna__violating__nets": 1,', ""))
    with pytest.raises(flow_bench.FlowError, match="antenna__violating__nets"):
        flow_bench.figures(work)


def test_metrics_not_json_fails(work):
    report(work, "flow_report.json").write_text("finish__design__core__area 116267\n")
    with pytest.raises(flow_bench.FlowError, match="not JSON"):
        flow_bench.figures(work)


def test_unreadable_power_total_fails(work):
    path = report(work, "flow_finish.rpt")
    path.write_text(path.read_text().replace("7.11e-03   1.66e-03", "7.11e-03   -nan"))
    with pytest.raises(flow_bench.FlowError, match="power total of fast"):
        flow_bench.figures(work)


def test_missing_power_corner_fails(work):
    path = report(work, "flow_finish.rpt")
    path.write_text(path.read_text().split("Corner: fast")[0])
    with pytest.raises(flow_bench.FlowError, match="no power total for fast"):
        flow_bench.figures(work)


def test_script_exits_nonzero_and_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"),
                             "--no-run", "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing report" in result.stderr
