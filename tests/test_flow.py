# =============================================================================
# test_flow.py   Figures of the routed logic
# =============================================================================

import pytest

from mash import flow


def corner(path, name, setup, hold, antenna=0, unrouted=0):
    path.write_text(f"[INFO ORD-0030] Using 1 thread(s).\n"
                    f"{name} setup_slack_ns {setup}\n"
                    f"{name} hold_slack_ns {hold}\n"
                    f"{name} antenna_nets {antenna}\n"
                    f"{name} unrouted_nets {unrouted}\n")
    return path


def route_log(path, *counts):
    path.write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
    return path


@pytest.fixture
def log(tmp_path):
    return route_log(tmp_path / "route.log", 181, 58, 0)


def test_worst_corner_in_either_order(tmp_path, log):
    slow = corner(tmp_path / "slow.txt", "slow", 776.215, 0.52)
    fast = corner(tmp_path / "fast.txt", "fast", 776.36, -0.15)
    for order in ([slow, fast], [fast, slow]):
        result = flow.figures(order, log)
        assert result["setup_slack_ns"] == pytest.approx(776.215)
        assert result["hold_slack_ns"] == pytest.approx(-0.15)
        assert result["violations"] == 0


def test_violations_add_up(tmp_path):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0, antenna=2, unrouted=1)
    fast = corner(tmp_path / "fast.txt", "fast", 1.0, 1.0, antenna=2, unrouted=0)
    log = route_log(tmp_path / "route.log", 40, 7)
    assert flow.figures([slow, fast], log)["violations"] == 7 + 2 + 1


def test_main_prints_the_figures(tmp_path, log, capsys):
    slow = corner(tmp_path / "slow.txt", "slow", 12.5, 0.25)
    fast = corner(tmp_path / "fast.txt", "fast", 14.0, 0.125)
    assert flow.main(["--route-log", str(log), str(slow), str(fast)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.500", "hold_slack_ns = 0.125", "violations = 0"]


def test_missing_corner_file_fails(tmp_path, log, capsys):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0)
    assert flow.main(["--route-log", str(log), str(slow), str(tmp_path / "fast.txt")]) == 1
    assert "fast.txt is missing" in capsys.readouterr().err


def test_one_corner_is_not_enough(tmp_path, log):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0)
    with pytest.raises(flow.FlowError):
        flow.figures([slow], log)


def test_missing_or_garbled_figure_fails(tmp_path, log):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0)
    fast = corner(tmp_path / "fast.txt", "fast", 1.0, 1.0)
    fast.write_text(fast.read_text().replace("fast hold_slack_ns 1.0", "fast hold_slack_ns INF"))
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.figures([slow, fast], log)


def test_repeated_figure_fails(tmp_path, log):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0)
    slow.write_text(slow.read_text() + "slow setup_slack_ns 2.0\n")
    fast = corner(tmp_path / "fast.txt", "fast", 1.0, 1.0)
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures([slow, fast], log)


def test_route_log_without_count_fails(tmp_path):
    slow = corner(tmp_path / "slow.txt", "slow", 1.0, 1.0)
    fast = corner(tmp_path / "fast.txt", "fast", 1.0, 1.0)
    empty = tmp_path / "route.log"
    empty.write_text("[INFO DRT-0165] Start pin access.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.figures([slow, fast], empty)
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures([slow, fast], tmp_path / "absent.log")
