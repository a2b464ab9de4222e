# ---------------------------------------------------------------------------------------------------
# test_flow_parse.py : flow/parse_reports.py on typed report excerpts
# ---------------------------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import parse_reports  # noqa: E402
from parse_reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def sections(text):
    """The corner report cut at each 'corner' header."""
    blocks, block = [], []
    for line in text.splitlines(keepends=True):
        if line.startswith("corner ") and block:
            blocks.append(block)
            block = []
        block.append(line)
    blocks.append(block)
    return ["".join(block) for block in blocks]


# ===================================================================================================
# slack
# ===================================================================================================

def test_known_report_gives_its_slacks():
    slack = parse_reports.corner_slack(case("flow_corner_slack.rpt"))
    assert slack == {
        ("slow", "setup"): pytest.approx(13.349, abs=1e-9),
        ("slow", "hold"): pytest.approx(0.298, abs=1e-9),
        ("fast", "setup"): pytest.approx(14.530, abs=1e-9),
        ("fast", "hold"): pytest.approx(-0.092, abs=1e-9),
    }


def test_negative_slack_keeps_its_sign():
    slack = parse_reports.corner_slack(case("flow_corner_slack.rpt"))
    assert slack[("fast", "hold")] < 0


def test_worst_group_picked_in_both_orders():
    # slow setup has its worst group last (clk), slow hold first (asynchronous)
    text = case("flow_corner_slack.rpt")
    slack = parse_reports.corner_slack(text)
    assert slack[("slow", "setup")] == pytest.approx(13.349)
    assert slack[("slow", "hold")] == pytest.approx(0.298)

    swapped = text.replace("asynchronous                           14.170\nclk                                    13.349",
                           "clk                                    13.349\nasynchronous                           14.170")
    swapped = swapped.replace("asynchronous                            0.298\nclk                                     0.434",
                              "clk                                     0.434\nasynchronous                            0.298")
    assert swapped != text
    assert parse_reports.corner_slack(swapped) == slack


def test_slow_and_fast_follow_their_headers_not_their_order():
    text = case("flow_corner_slack.rpt")
    reordered = "".join(reversed(sections(text)))
    assert reordered != text
    slack = parse_reports.corner_slack(reordered)
    assert slack[("slow", "setup")] == pytest.approx(13.349)
    assert slack[("fast", "setup")] == pytest.approx(14.530)
    assert slack[("slow", "hold")] == pytest.approx(0.298)
    assert slack[("fast", "hold")] == pytest.approx(-0.092)


def test_missing_section_fails():
    with pytest.raises(ReportError, match="hold slack at the fast corner"):
        parse_reports.corner_slack(case("flow_corner_slack_missing.rpt"))


def test_section_without_groups_fails():
    text = case("flow_corner_slack_missing.rpt") + "corner fast hold\n"
    with pytest.raises(ReportError, match="hold slack at the fast corner"):
        parse_reports.corner_slack(text)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unparsed line"):
        parse_reports.corner_slack(case("flow_corner_slack_garbled.rpt"))


def test_unknown_corner_and_repeated_section_fail():
    text = case("flow_corner_slack.rpt")
    with pytest.raises(ReportError, match="unknown section"):
        parse_reports.corner_slack(text.replace("corner fast hold", "corner typ hold"))
    with pytest.raises(ReportError, match="twice"):
        parse_reports.corner_slack(text + sections(text)[0])


def test_empty_report_fails():
    with pytest.raises(ReportError):
        parse_reports.corner_slack("")


def test_corner_report_agrees_with_the_flows_worst():
    slack = parse_reports.corner_slack(case("flow_corner_slack.rpt"))
    worst = parse_reports.flow_worst_slack(case("flow_report.json"))
    assert worst == {"setup": pytest.approx(13.3493), "hold": pytest.approx(-0.0921)}
    parse_reports.check_agreement(slack, worst)


def test_corner_report_of_another_run_fails():
    slack = parse_reports.corner_slack(case("flow_corner_slack.rpt"))
    with pytest.raises(ReportError, match="hold"):
        parse_reports.check_agreement(slack, {"setup": 13.3493, "hold": 0.0921})
    with pytest.raises(ReportError, match="setup"):
        parse_reports.check_agreement(slack, {"setup": 14.530, "hold": -0.0921})


def test_garbled_metrics_fail():
    with pytest.raises(ReportError):
        parse_reports.flow_worst_slack(case("flow_report.json").replace("13.3493", "13.3.493"))
    with pytest.raises(ReportError):
        parse_reports.flow_worst_slack('{"finish__timing__setup__ws": 13.3493}')


# ===================================================================================================
# violations
# ===================================================================================================

def test_router_count_is_its_last_iteration():
    assert parse_reports.router_violations(case("flow_route.log")) == (0, 0)


def test_router_count_and_antenna_nets_of_a_dirty_run():
    assert parse_reports.router_violations(case("flow_route_dirty.log")) == (3, 1)


def test_router_log_without_count_or_end_fails():
    text = case("flow_route.log")
    with pytest.raises(ReportError, match="no violation count"):
        parse_reports.router_violations(text.replace("DRT-0199", "DRT-0999"))
    with pytest.raises(ReportError, match="not complete"):
        parse_reports.router_violations(text.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(ReportError, match="antenna"):
        parse_reports.router_violations(text.replace("ANT-0002", "ANT-0999"))


def test_route_drc_entries():
    assert parse_reports.route_drc_entries(case("flow_route_drc_clean.rpt")) == 0
    assert parse_reports.route_drc_entries(case("flow_route_drc_dirty.rpt")) == 3


def test_garbled_route_drc_fails():
    text = case("flow_route_drc_dirty.rpt").replace("\tsrcs: net:clknet_0_clk", "\tsrsc: net:clknet_0_clk")
    with pytest.raises(ReportError, match="unparsed line"):
        parse_reports.route_drc_entries(text)


def test_klayout_markers_split_rules_from_density():
    assert parse_reports.klayout_markers(case("flow_drc.lyrdb")) == (2, 2)


def test_klayout_marker_of_an_unknown_rule_fails():
    text = case("flow_drc.lyrdb").replace("<category>'M1.b'</category>", "<category>'M1.x'</category>", 1)
    with pytest.raises(ReportError, match="unknown rule"):
        parse_reports.klayout_markers(text)


def test_garbled_klayout_report_fails():
    with pytest.raises(ReportError, match="unreadable"):
        parse_reports.klayout_markers(case("flow_drc_garbled.lyrdb"))


# ===================================================================================================
# whole script
# ===================================================================================================

FILES = {
    "logs/6_report.json": "flow_report.json",
    "logs/5_2_route.log": "flow_route.log",
    "reports/6_corner_slack.rpt": "flow_corner_slack.rpt",
    "reports/5_route_drc.rpt": "flow_route_drc_clean.rpt",
    "reports/6_drc.lyrdb": "flow_drc.lyrdb",
}


def flow_folder(tmp_path, **replaced):
    for target, source in {**FILES, **replaced}.items():
        path = tmp_path / target
        path.parent.mkdir(exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, path)
    return tmp_path


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "parse_reports.py"),
                           str(folder / "logs"), str(folder / "reports")],
                          capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    result = run(flow_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed == {
        "drc_violations": "2",
        "route_violations": "0",
        "antenna_violations": "0",
        "klayout_violations": "2",
        "density_markers": "2",
        "setup_slack_slow_ns": "13.349",
        "hold_slack_slow_ns": "0.298",
        "setup_slack_fast_ns": "14.530",
        "hold_slack_fast_ns": "-0.092",
    }


def test_script_adds_router_and_antenna_violations(tmp_path):
    result = run(flow_folder(tmp_path, **{"logs/5_2_route.log": "flow_route_dirty.log",
                                          "reports/5_route_drc.rpt": "flow_route_drc_dirty.rpt"}))
    assert result.returncode == 0, result.stderr
    assert "drc_violations = 6\n" in result.stdout


@pytest.mark.parametrize("missing", sorted(FILES))
def test_script_fails_on_a_missing_report(tmp_path, missing):
    result = run(flow_folder(tmp_path, **{missing: None}))
    assert result.returncode != 0
    assert "missing report" in result.stderr
    assert "slack" not in result.stdout


def test_script_fails_when_router_log_and_report_disagree(tmp_path):
    result = run(flow_folder(tmp_path, **{"reports/5_route_drc.rpt": "flow_route_drc_dirty.rpt"}))
    assert result.returncode != 0
    assert "0 violations in its log, 3 in its DRC report" in result.stderr


def test_script_fails_on_a_garbled_report(tmp_path):
    result = run(flow_folder(tmp_path, **{"reports/6_corner_slack.rpt": "flow_corner_slack_garbled.rpt"}))
    assert result.returncode != 0
    assert result.stdout == ""
