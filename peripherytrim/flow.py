"""Stock OpenROAD flow run of trim_search, read from the flow's own reports."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "trim_search" / "base"
CORNERS = ("slow", "fast")

# a slack this large stands for a check that no path reaches
UNTIMED = 1e29

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def count_lines(text, label, pattern, source, last=False):
    """The count on the lines that hold label, of which there must be one unless last is set."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if label not in line:
            continue
        match = re.fullmatch(pattern, line)
        if not match:
            raise FlowError(f"{source}: can't read {line!r}")
        values.append(int(match.group(1)))
    if not values:
        raise FlowError(f"{source}: no line with {label!r}")
    if len(values) > 1 and not last:
        raise FlowError(f"{source}: {len(values)} lines with {label!r}, expected one")
    return values[-1]


def finish_violations(text, source="6_finish.rpt"):
    """Electrical violations of the routed design from the final report, both corners loaded."""
    return {
        "max_slew": count_lines(text, "max slew violation count", r"max slew violation count (\d+)", source),
        "max_cap": count_lines(text, "max cap violation count", r"max cap violation count (\d+)", source),
        "max_fanout": count_lines(text, "max fanout violation count", r"max fanout violation count (\d+)", source),
    }


def route_violations(text, source="5_2_route.log"):
    """Routing DRC and antenna violations left after the last pass of the detailed router."""
    return {
        "drc": count_lines(text, "Number of violations", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                           source, last=True),
        "antenna": count_lines(text, "net violations", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                               source, last=True),
    }


def sections(text):
    """Report sections by the name after their '==== ' line."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("==== "):
            name = line[5:].strip()
            if name in found:
                raise FlowError(f"section {name!r} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def worst_slack(body, side, source):
    """The worst slack of a section, taken over the paths reported for each path group.

    OpenSTA's own worst slack must agree with it, so a report cut short or
    from another side fails here.
    """
    stated = re.findall(rf"^worst slack {side} (\S+)$", body, re.MULTILINE)
    if len(stated) != 1:
        raise FlowError(f"{source}: expected one 'worst slack {side}' line, found {len(stated)}")
    try:
        stated = float(stated[0])
    except ValueError:
        raise FlowError(f"{source}: can't read worst slack {stated[0]!r}") from None

    paths = []
    for line in body.splitlines():
        if "slack (" not in line:
            continue
        match = re.fullmatch(NUMBER + r"\s+slack \((?:MET|VIOLATED)\)", line.strip())
        if not match:
            raise FlowError(f"{source}: can't read {line.strip()!r}")
        paths.append(float(match.group(1)))
    if not paths:
        raise FlowError(f"{source}: no timed path")

    worst = min(paths)
    if not math.isfinite(worst) or abs(worst) >= UNTIMED:
        raise FlowError(f"{source}: slack {worst} means no path was timed")
    if abs(worst - stated) > 1e-3:
        raise FlowError(f"{source}: worst path slack {worst} disagrees with worst slack {side} {stated}")
    return worst


def corner_slacks(text, corner, source=None):
    """Setup and hold slack in ns from one corner's report."""
    source = source or f"6_corner_{corner}.rpt"
    header = re.findall(r"^corner (\S+)$", text, re.MULTILINE)
    if header != [corner]:
        raise FlowError(f"{source}: expected the header 'corner {corner}', found {header}")
    found = sections(text)
    for name in ("setup", "hold"):
        if name not in found:
            raise FlowError(f"{source}: no {name} section")
    return {
        "setup": worst_slack(found["setup"], "max", f"{source} setup"),
        "hold": worst_slack(found["hold"], "min", f"{source} hold"),
    }


def figures(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN

    # The sum counts routing DRC, antenna nets, max slew, max cap and max fanout. The final report's
    # setup and hold counts are left out, because the slack figures judge timing corner by corner.
    counts = finish_violations(read(reports / "6_finish.rpt"))
    counts.update(route_violations(read(logs / "5_2_route.log")))
    result = {"violations": sum(counts.values())}

    for corner in CORNERS:
        slacks = corner_slacks(read(reports / f"6_corner_{corner}.rpt"), corner)
        result[f"setup_slack_{corner}_ns"] = slacks["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return result, counts


def run_time(work):
    """Wall and CPU seconds of the flow from the /usr/bin/time -v log."""
    text = read(Path(work) / "time.log")
    user = re.search(r"User time \(seconds\): " + NUMBER, text)
    system = re.search(r"System time \(seconds\): " + NUMBER, text)
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)", text)
    if not (user and system and wall):
        raise FlowError(f"{work}/time.log: no user, system or wall time")
    seconds = 0.0
    for part in wall.group(1).split(":"):
        seconds = seconds * 60 + float(part)
    return seconds, float(user.group(1)) + float(system.group(1))


def run_flow():
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise FlowError(f"flow/run.sh exited with {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m peripherytrim.flow")
    parser.add_argument("--no-run", action="store_true", help="read the reports of the last run")
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's WORK_HOME")
    options = parser.parse_args(argv)

    try:
        if not options.no_run:
            run_flow()
        result, counts = figures(options.work)
        if not options.no_run:
            wall, cpu = run_time(options.work)
            print(f"flow: {wall / 60:.2f} minutes wall, {cpu / 60:.2f} CPU-minutes", file=sys.stderr)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print("flow: violations by kind: " + ", ".join(f"{kind} {count}" for kind, count in counts.items()),
          file=sys.stderr)
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        for side in ("setup", "hold"):
            print(f"{side}_slack_{corner}_ns = {result[f'{side}_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
