"""Tests of the bench wall and CPU report in benches/times.py."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import times  # noqa: E402

CONFIG = """\
[[bench]]
name = "hold"
command = "python3 benches/hold.py"
minutes = 20

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
minutes = 110
"""


def bench_run(root, bench, run, start, stop, log="cpu_s = 12.5\n"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/x.py\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (stop, stop))
    return folder


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "weymark.toml"
    path.write_text(CONFIG)
    return path


def test_wall_and_cpu_of_one_run(tmp_path):
    folder = bench_run(tmp_path, "hold", "tt", 1000.0, 1420.0)
    assert times.run_times(folder) == (420.0, 12.5)


def test_loop_total_is_its_cpu(tmp_path):
    folder = bench_run(tmp_path, "loop", "tt", 0.0, 60.0, log="cpu_s = 3\ncpu_total_s = 3135\n")
    assert times.run_times(folder)[1] == 3135.0


@pytest.mark.parametrize("walls", [(300.0, 700.0), (700.0, 300.0)])
def test_longest_run_against_its_timeout(tmp_path, config, walls):
    bench_run(tmp_path, "hold", "ff_cold", 0.0, walls[0])
    bench_run(tmp_path, "hold", "tt", 0.0, walls[1])
    lines = times.report(tmp_path, config)
    assert lines[-1] == "hold: longest run 11.7 min of wall against a time-out of 20 min, UNDER twice the wall"


def test_timeout_twice_the_wall(tmp_path, config):
    bench_run(tmp_path, "hold", "tt", 0.0, 600.0)
    assert times.report(tmp_path, config)[-1].endswith("at least twice the wall")


def test_missing_log_fails(tmp_path):
    folder = bench_run(tmp_path, "hold", "tt", 0.0, 1.0)
    (folder / "command.log").unlink()
    with pytest.raises(ValueError, match="no command log"):
        times.run_times(folder)


def test_garbled_cpu_fails(tmp_path):
    folder = bench_run(tmp_path, "hold", "tt", 0.0, 1.0, log="cpu_s = lots\n")
    with pytest.raises(ValueError, match="not a number"):
        times.run_times(folder)


def test_bench_without_timeout_fails(tmp_path, config):
    bench_run(tmp_path, "spur", "tt", 0.0, 1.0)
    with pytest.raises(ValueError, match="spur has no time-out"):
        times.report(tmp_path, config)


def test_empty_run_fails(tmp_path, config):
    with pytest.raises(ValueError, match="no bench runs"):
        times.report(tmp_path, config)
