"""Bench time tests."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "bench_times.py")


def make_run(root, bench, run, seconds, t0=1_000_000.0, files=("run.sp", "run.log")):
    d = root / "spec" / bench / run
    d.mkdir(parents=True)
    (d / files[0]).write_text("* deck\n")
    (d / files[1]).write_text("log\n")
    os.utime(d / files[0], (t0, t0))
    os.utime(d / files[1], (t0 + seconds, t0 + seconds))
    return d


def test_command_bench_runs_are_counted(tmp_path):
    make_run(tmp_path, "interstage", "tt", 12.0, files=("header.spice", "command.log"))
    make_run(tmp_path, "interstage", "fast_cold", 5.0, files=("header.spice", "command.log"))
    assert sorted(bench_times.bench_times(str(tmp_path))["interstage"]) == [5.0, 12.0]


def test_command_bench_without_its_log_fails(tmp_path):
    d = make_run(tmp_path, "interstage", "tt", 1.0, files=("header.spice", "command.log"))
    (d / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(str(tmp_path))


def test_known_times_sum_and_longest(tmp_path):
    make_run(tmp_path, "sparam", "tt", 4.0)
    make_run(tmp_path, "sparam", "slow_hot", 9.0)
    make_run(tmp_path, "wake", "tt", 50.0)
    t = bench_times.bench_times(str(tmp_path))
    assert sorted(t["sparam"]) == [4.0, 9.0]
    text = bench_times.report(t)
    row = [l for l in text.splitlines() if l.startswith("sparam")][0].split()
    assert row[1:] == ["2", "13.0", "9.0"]          # a factor of 2 or a swapped pair shows here
    assert text.splitlines()[-1].split()[1:] == ["3", "63.0"]


def test_longest_is_picked_in_either_order(tmp_path):
    make_run(tmp_path, "a", "r1", 2.0)
    make_run(tmp_path, "a", "r2", 7.0)
    make_run(tmp_path, "b", "r1", 7.0)
    make_run(tmp_path, "b", "r2", 2.0)
    text = bench_times.report(bench_times.bench_times(str(tmp_path)))
    rows = {l.split()[0]: l.split() for l in text.splitlines()[1:]}
    assert rows["a"][3] == rows["b"][3] == "7.0"


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "a", "r1", -3.0)
    with pytest.raises(ValueError):
        bench_times.bench_times(str(tmp_path))


def test_missing_log_fails(tmp_path):
    d = make_run(tmp_path, "a", "r1", 1.0)
    (d / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(str(tmp_path))


def test_missing_folder_exits_nonzero(tmp_path):
    r = subprocess.run([sys.executable, TOOL, str(tmp_path / "nothing")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "no such folder" in r.stderr


def test_no_runs_exits_nonzero(tmp_path):
    (tmp_path / "spec" / "a").mkdir(parents=True)
    r = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 1 and "no run folder" in r.stderr
