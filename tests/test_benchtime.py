"""Bench run time tests"""

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import benchtime  # noqa: E402


def run(root, relative, seconds):
    folder = root / relative
    folder.mkdir(parents=True)
    command, log = folder / "command.log.cmd", folder / "command.log"
    command.write_text("python3 benches/bench.py loop\n")
    log.write_text("bench_s = 1\n")
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_runs_add_up_by_bench_and_group(tmp_path):
    print("two loop corners, one fault run and a patch log")
    run(tmp_path, "spec/loop/tt", 600)
    run(tmp_path, "spec/loop/ss", 300)
    run(tmp_path, "faults/sampler/run/spec/model/tt", 120)
    (tmp_path / "faults/sampler/patch.log.cmd").write_text("git apply\n")
    (tmp_path / "faults/sampler/patch.log").write_text("")
    times = benchtime.run_times(tmp_path)
    assert times == {("spec", "loop"): pytest.approx(900.0),
                     ("faults/sampler", "model"): pytest.approx(120.0)}


def test_missing_log_or_empty_tree_fails(tmp_path):
    with pytest.raises(ValueError):
        benchtime.run_times(tmp_path)
    folder = tmp_path / "spec/pulse/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(ValueError):
        benchtime.run_times(tmp_path)


def test_slowest_run_of_each_bench(tmp_path):
    print("slowest corner of each bench, unequal times in both orders")
    run(tmp_path, "spec/loop/tt", 300)
    run(tmp_path, "spec/loop/ss", 900)
    run(tmp_path, "spec/mux/tt", 700)
    run(tmp_path, "spec/mux/ss", 200)
    slowest = benchtime.slowest_runs(tmp_path)
    assert slowest == {("spec", "loop"): pytest.approx(900.0),
                       ("spec", "mux"): pytest.approx(700.0)}


def test_reference_multiples_are_printed(tmp_path, capsys):
    print("a 600 s run against a 30 s reference reads 20")
    run(tmp_path, "spec/loop/tt", 600)
    assert benchtime.main([str(tmp_path), "--reference", "30"]) == 0
    assert "| spec | loop | 10.0 | 10.0 | 20 |" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        benchtime.main([str(tmp_path), "--reference", "0"])
