"""Time of each bench in a finished sign-off run, read from its run folders.

Every run folder under build/signoff/NAME/spec/BENCH/POINT (and under each
planted fault's copy) holds one single-threaded simulation or command, so the
span from its first file to its last is that run's time on one core. The
table sums the spans bench by bench; the whole run's CPU time comes from
`time` around .ci/run and is not read here.

    python3 -m peripherytrim.cputime build/signoff
"""

import sys
from collections import defaultdict
from pathlib import Path


def span(folder):
    """Seconds from the first file written in a run folder to the last."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def bench_times(root):
    """Seconds and run count per (configuration, bench) under a signoff build folder."""
    totals = defaultdict(lambda: [0.0, 0])
    for spec in sorted(Path(root).glob("**/spec")):
        if not spec.is_dir():
            continue
        parts = spec.relative_to(root).parts
        label = parts[0] + ("" if len(parts) == 2 else " fault " + parts[2])
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                entry = totals[(label, bench.name)]
                entry[0] += span(point)
                entry[1] += 1
    if not totals:
        raise ValueError(f"no bench run folders under {root}")
    return totals


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m peripherytrim.cputime build/signoff")
    totals = bench_times(argv[0])
    print("| configuration | bench | runs | CPU minutes |")
    print("|---|---|---|---|")
    for (label, bench), (seconds, runs) in sorted(totals.items(), key=lambda item: -item[1][0]):
        print(f"| {label} | {bench} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | all benches | {sum(runs for _, runs in totals.values())} | {sum(seconds for seconds, _ in totals.values()) / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
