import json

import pytest

from figures import FigureError, main, route_violations, worst_slacks


def timing_log(slow_setup, fast_setup, slow_hold, fast_hold):
    return "\n".join([
        "[INFO RCX-0443] 258 nets finished",
        f"corner slow setup_slack_ns = {slow_setup}",
        f"corner slow hold_slack_ns = {slow_hold}",
        f"corner fast setup_slack_ns = {fast_setup}",
        f"corner fast hold_slack_ns = {fast_hold}",
    ])


# WORST SLACK
@pytest.mark.parametrize("slow, fast", [(0.381, 1.304), (1.304, 0.381)])
def test_setup_takes_the_smaller_corner(slow, fast):
    assert worst_slacks(timing_log(slow, fast, 0.5, 0.6))["setup"] == pytest.approx(0.381)


@pytest.mark.parametrize("slow, fast", [(0.280, 0.118), (0.118, 0.280)])
def test_hold_takes_the_smaller_corner(slow, fast):
    assert worst_slacks(timing_log(2.0, 2.5, slow, fast))["hold"] == pytest.approx(0.118)


def test_setup_and_hold_are_not_swapped():
    slacks = worst_slacks(timing_log(1.5, 1.7, 0.2, 0.3))
    assert slacks == {"setup": pytest.approx(1.5), "hold": pytest.approx(0.2)}


def test_negative_slack_keeps_its_sign():
    assert worst_slacks(timing_log(-0.25, 0.4, 0.1, 0.1))["setup"] == pytest.approx(-0.25)


def test_missing_corner_fails():
    text = "corner slow setup_slack_ns = 0.4\ncorner slow hold_slack_ns = 0.2\n"
    with pytest.raises(FigureError, match="fast"):
        worst_slacks(text)


def test_empty_log_fails():
    with pytest.raises(FigureError):
        worst_slacks("")


def test_garbled_number_fails():
    with pytest.raises(FigureError, match="unreadable"):
        worst_slacks(timing_log("0.3x", 1.0, 0.1, 0.1))


def test_untimed_design_fails():
    with pytest.raises(FigureError, match="no timed path"):
        worst_slacks(timing_log(1.0e30, 1.0, 0.1, 0.1))


def test_repeated_figure_fails():
    text = timing_log(0.4, 1.0, 0.1, 0.1) + "\ncorner slow setup_slack_ns = 0.9"
    with pytest.raises(FigureError, match="two setup"):
        worst_slacks(text)


# ROUTE VIOLATIONS
def test_violation_count_is_read():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 36,
                       "detailedroute__route__drc_errors": 3})
    assert route_violations(text) == 3


@pytest.mark.parametrize("text", [
    "{}",
    '{"detailedroute__route__drc_errors": "3"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 3',
    "",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(FigureError):
        route_violations(text)


# COMMAND
def test_prints_the_three_figures(tmp_path, capsys):
    log = tmp_path / "timing.log"
    log.write_text(timing_log(0.381, 1.304, 0.280, 0.118))
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    assert main([str(log), str(metrics)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.3810",
        "hold_slack_ns = 0.1180",
        "route_violations = 0",
    ]


def test_missing_file_fails(tmp_path, capsys):
    log = tmp_path / "timing.log"
    log.write_text(timing_log(0.381, 1.304, 0.280, 0.118))
    assert main([str(log), str(tmp_path / "absent.json")]) == 1
    assert capsys.readouterr().out == ""
