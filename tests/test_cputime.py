import os

import pytest

from peripherytrim import cputime


def run_folder(root, *parts, start, stop):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / "run.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_spans_add_up_by_bench_and_fault(tmp_path):
    run_folder(tmp_path, "macro_top", "spec", "macro", "tt", start=1000, stop=1600)
    run_folder(tmp_path, "macro_top", "spec", "macro", "ss", start=1000, stop=1120)
    run_folder(tmp_path, "macro_top", "spec", "cp", "tt", start=50, stop=80)
    run_folder(tmp_path, "macro_top", "faults", "swap", "run", "spec", "address", "tt", start=0, stop=240)
    totals = cputime.bench_times(tmp_path)
    assert totals[("macro_top", "macro")] == [720.0, 2]
    assert totals[("macro_top", "cp")] == [30.0, 1]
    assert totals[("macro_top fault swap", "address")] == [240.0, 1]


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "top" / "spec" / "macro" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError):
        cputime.bench_times(tmp_path)


def test_no_run_folders_fails(tmp_path):
    with pytest.raises(ValueError):
        cputime.bench_times(tmp_path)
