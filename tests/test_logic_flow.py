import json

import pytest

from pewmod import logic_flow


def timing_report(path, setup, hold):
    path.write_text(f"corner x\nliberty x.lib\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\nStartpoint: a\n")
    return path


def test_timing_known_answer(tmp_path):
    values = logic_flow.read_timing(timing_report(tmp_path / "slow.rpt", "6249.1719", "-0.0312"))
    assert values == {"setup_slack_ns": 6249.1719, "hold_slack_ns": -0.0312}


@pytest.mark.parametrize("setup, hold", [("6249.1", "bad"), ("inf", "0.1"), ("1e30", "0.1"), ("6249.1", "")])
def test_garbled_timing_fails(tmp_path, setup, hold):
    with pytest.raises(ValueError):
        logic_flow.read_timing(timing_report(tmp_path / "slow.rpt", setup, hold))


def test_missing_timing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_flow.read_timing(tmp_path / "none.rpt")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    figures = {"slow": {"setup_slack_ns": 5.0, "hold_slack_ns": 0.3}, "fast": {"setup_slack_ns": 7.0, "hold_slack_ns": -0.1}}
    corners = {name: figures[name] for name in order}
    assert logic_flow.worst_slacks(corners) == {"setup_slack_ns": 5.0, "hold_slack_ns": -0.1}


DRC = """violation type: Short
\tsrcs: net:a net:b
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2
violation type: Metal2.Spacing
\tsrcs: net:a
\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer Metal2
"""


def test_route_drc_known_answer(tmp_path):
    (tmp_path / "drc.rpt").write_text(DRC)
    (tmp_path / "route.log").write_text("Number of violations = 14.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert logic_flow.read_route_drc(tmp_path / "drc.rpt", tmp_path / "route.log") == 2


def test_empty_drc_report_is_zero(tmp_path):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert logic_flow.read_route_drc(tmp_path / "drc.rpt", tmp_path / "route.log") == 0


def test_route_drc_disagreeing_or_missing_fails(tmp_path):
    (tmp_path / "drc.rpt").write_text(DRC)
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ValueError):
        logic_flow.read_route_drc(tmp_path / "drc.rpt", tmp_path / "route.log")
    (tmp_path / "route.log").write_text("routing done\n")
    with pytest.raises(ValueError):
        logic_flow.read_route_drc(tmp_path / "drc.rpt", tmp_path / "route.log")
    with pytest.raises(FileNotFoundError):
        logic_flow.read_route_drc(tmp_path / "none.rpt", tmp_path / "route.log")


def markers(count):
    violation = {"shape": [], "sources": []}
    return {"DPL": {"category": {"Overlap_failures": {"violations": [violation] * count},
                                 "Padding_failures": {"violations": [violation]}}}}


def test_checks_known_answer(tmp_path):
    (tmp_path / "checks.rpt").write_text("antenna_nets 3\nplacement_check failed\n")
    (tmp_path / "markers.json").write_text(json.dumps(markers(2)))
    assert logic_flow.read_checks(tmp_path / "checks.rpt", tmp_path / "markers.json") == (3, 3)
    (tmp_path / "checks.rpt").write_text("antenna_nets 0\nplacement_check passed\n")
    assert logic_flow.read_checks(tmp_path / "checks.rpt", tmp_path / "none.json") == (0, 0)


@pytest.mark.parametrize("text", ["antenna_nets 0\n", "placement_check passed\n", "antenna_nets x\nplacement_check passed\n",
                                  "antenna_nets 0\nplacement_check maybe\n"])
def test_garbled_checks_fail(tmp_path, text):
    (tmp_path / "checks.rpt").write_text(text)
    with pytest.raises(ValueError):
        logic_flow.read_checks(tmp_path / "checks.rpt", tmp_path / "none.json")


def test_failed_placement_without_markers_fails(tmp_path):
    (tmp_path / "checks.rpt").write_text("antenna_nets 0\nplacement_check failed\n")
    with pytest.raises(FileNotFoundError):
        logic_flow.read_checks(tmp_path / "checks.rpt", tmp_path / "none.json")
