# Run time tests

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "run_times.py")


def make_run(folder, name, start, seconds, log=True):
    path = folder / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* deck\n")
    os.utime(path / "run.sp", (start, start))
    if log:
        (path / "run.log").write_text("log\n")
        os.utime(path / "run.log", (start + seconds, start + seconds))


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)],
                          capture_output=True, text=True)


# Read two runs of known length, the longer one first
def test_known_times(tmp_path):
    make_run(tmp_path, "spec/channel/tt", 1000, 80)
    make_run(tmp_path, "spec/decide/tt_wide_0", 1000, 20)
    result = run(tmp_path)
    assert result.returncode == 0
    lines = {line.split()[0]: line.split()[1] for line in result.stdout.splitlines()[1:-1]}
    assert float(lines["spec/channel/tt"]) == 80.0
    assert float(lines["spec/decide/tt_wide_0"]) == 20.0
    assert result.stdout.splitlines()[-1].startswith("2 runs, 100 s")


# Fail when a run left no log
def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "spec/channel/tt", 1000, 80)
    make_run(tmp_path, "spec/channel/slow", 1000, 80, log=False)
    assert run(tmp_path).returncode != 0


# Fail when there is no run at all
def test_empty_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


# Fail when a log is older than its deck
def test_swapped_times_fail(tmp_path):
    make_run(tmp_path, "spec/channel/tt", 1000, -5)
    assert run(tmp_path).returncode != 0
