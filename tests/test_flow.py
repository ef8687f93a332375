import shutil
from pathlib import Path

import pytest

from peripherytrim import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_paths(text, section):
    """The same report with the two paths of one section in the other order."""
    head, rest = text.split(f"==== {section}\n", 1)
    body, tail = rest, ""
    if "\n==== " in rest:
        body, tail = rest.split("\n==== ", 1)
        tail = "\n==== " + tail
    stated, paths = body.split("\n", 1)
    first, second = paths.split("\nStartpoint:", 1)
    return f"{head}==== {section}\n{stated}\nStartpoint:{second.rstrip()}\n\n\n{first}\n{tail}"


def work_folder(root, **replace):
    """A WORK_HOME holding the case files under the flow's names."""
    names = {
        ("reports", "6_finish.rpt"): "flow_finish.txt",
        ("logs", "5_2_route.log"): "flow_route.txt",
        ("reports", "6_corner_slow.rpt"): "flow_corner_slow.txt",
        ("reports", "6_corner_fast.rpt"): "flow_corner_fast.txt",
    }
    for (kind, name), source in names.items():
        folder = root / kind / flow.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        source = replace.get(name, source)
        if source is not None:
            shutil.copy(CASES / source, folder / name)
    return root


# known excerpts

def test_finish_counts():
    assert flow.finish_violations(case("flow_finish.txt")) == {"max_slew": 3, "max_cap": 1, "max_fanout": 0}


def test_route_counts_take_the_last_pass():
    assert flow.route_violations(case("flow_route.txt")) == {"drc": 2, "antenna": 1}


def test_slow_corner():
    slacks = flow.corner_slacks(case("flow_corner_slow.txt"), "slow")
    assert slacks == {"setup": pytest.approx(2.2803), "hold": pytest.approx(0.2274)}


def test_fast_corner_keeps_negative_hold():
    slacks = flow.corner_slacks(case("flow_corner_fast.txt"), "fast")
    assert slacks == {"setup": pytest.approx(3.2833), "hold": pytest.approx(-0.0312)}


# worst of unequal path groups, in both orders

@pytest.mark.parametrize("name, corner", [("flow_corner_slow.txt", "slow"), ("flow_corner_fast.txt", "fast")])
def test_worst_path_in_either_order(name, corner):
    text = case(name)
    expected = flow.corner_slacks(text, corner)
    swapped = swap_paths(swap_paths(text, "setup"), "hold")
    assert swapped != text
    assert flow.corner_slacks(swapped, corner) == expected


def test_command_prints_figures(tmp_path, capsys):
    assert flow.main(["--no-run", "--work", str(work_folder(tmp_path))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines == {
        "violations": "7",
        "setup_slack_slow_ns": "2.2803",
        "hold_slack_slow_ns": "0.2274",
        "setup_slack_fast_ns": "3.2833",
        "hold_slack_fast_ns": "-0.0312",
    }


# reports that must not give a figure

def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.corner_slacks(case("flow_corner_garbled.txt"), "slow")


def test_worst_slack_disagreeing_with_paths_fails():
    text = case("flow_corner_slow.txt").replace("worst slack min 0.2274", "worst slack min 0.3553")
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.corner_slacks(text, "slow")


def test_missing_hold_section_fails():
    text = case("flow_corner_slow.txt").split("==== hold")[0]
    with pytest.raises(flow.FlowError, match="no hold section"):
        flow.corner_slacks(text, "slow")


def test_report_of_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner fast"):
        flow.corner_slacks(case("flow_corner_slow.txt"), "fast")


def test_untimed_corner_fails():
    text = "corner slow\n\n==== setup\nworst slack max INF\nNo paths found.\n\n==== hold\nworst slack min INF\n"
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.corner_slacks(text, "slow")


def test_missing_count_fails():
    text = case("flow_finish.txt").replace("max cap violation count 1", "")
    with pytest.raises(flow.FlowError, match="max cap violation count"):
        flow.finish_violations(text)


def test_garbled_count_fails():
    text = case("flow_route.txt").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(flow.FlowError, match="can't read"):
        flow.route_violations(text)


def test_route_log_without_antenna_check_fails():
    text = "\n".join(line for line in case("flow_route.txt").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="net violations"):
        flow.route_violations(text)


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_2_route.log", "6_corner_fast.rpt"])
def test_command_fails_on_missing_report(tmp_path, capsys, name):
    assert flow.main(["--no-run", "--work", str(work_folder(tmp_path, **{name: None}))]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert name in output.err


def test_command_fails_on_garbled_report(tmp_path, capsys):
    work = work_folder(tmp_path, **{"6_corner_slow.rpt": "flow_corner_garbled.txt"})
    assert flow.main(["--no-run", "--work", str(work)]) != 0
    assert capsys.readouterr().out == ""
