"""Seconds of each testbench"""

import os

import pytest

from dualgain import timing


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    first = folder / "cells.spice"
    last = folder / "run.log"
    first.write_text("*")
    last.write_text("*")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_bench_seconds_sum_over_runs(tmp_path):
    spec = tmp_path / "dualgain" / "spec"
    make_run(spec / "chain" / "tt", 1000, 1200)
    make_run(spec / "chain" / "ss", 1000, 1300)
    make_run(spec / "sink" / "tt", 1000, 1004)
    table = timing.bench_seconds(spec)
    assert table["chain"] == (2, pytest.approx(500))
    assert table["sink"] == (1, pytest.approx(4))


def test_links_are_left_out(tmp_path):
    run = tmp_path / "spec" / "chain" / "tt"
    make_run(run, 1000, 1200)
    target = tmp_path / "old.vvp"
    target.write_text("*")
    os.utime(target, (10, 10))
    (run / "cosim").symlink_to(target)
    assert timing.run_seconds(run) == pytest.approx(200)


def test_empty_bench_fails(tmp_path):
    spec = tmp_path / "spec"
    (spec / "chain").mkdir(parents=True)
    with pytest.raises(ValueError):
        timing.bench_seconds(spec)


def test_no_runs_fails(tmp_path):
    assert timing.main(["timing", str(tmp_path)]) == 1
