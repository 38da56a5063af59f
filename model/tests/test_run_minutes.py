"""Run minutes per bench, read from the file times of a sign-off run folder."""

import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "run_minutes.py"


def make_run(folder, start, seconds, log="run.log"):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), (log + ".cmd", start), (log, start + seconds)):
        path = folder / name
        path.write_text("*\n")
        os.utime(path, (stamp, stamp))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                          text=True)


def test_sums_runs_per_bench(tmp_path):
    make_run(tmp_path / "spec" / "channel" / "tt_level_1.0", 1000.0, 600.0)
    make_run(tmp_path / "spec" / "channel" / "tt_level_2.0", 1000.0, 900.0)
    make_run(tmp_path / "spec" / "dac_static" / "tt", 1000.0, 60.0)
    make_run(tmp_path / "spec" / "conversion" / "tt_level_1", 1000.0, 120.0, log="command.log")
    completed = run(tmp_path)
    assert completed.returncode == 0, completed.stderr
    rows = {line.split()[0]: line.split()[1:] for line in completed.stdout.splitlines()[1:]}
    assert rows["channel"] == ["25.0", "15.0", "2"]
    assert rows["dac_static"] == ["1.0", "1.0", "1"]
    assert rows["conversion"] == ["2.0", "2.0", "1"]
    assert rows["all"] == ["28.0", "15.0", "4"]
    # the costliest bench comes first
    assert completed.stdout.splitlines()[1].startswith("channel")


def test_a_file_copied_in_with_an_older_time_does_not_count(tmp_path):
    folder = tmp_path / "spec" / "channel" / "tt_level_1"
    make_run(folder, 1000.0, 180.0)
    copied = folder / "cosim1234"
    copied.write_text("compiled netlist\n")
    os.utime(copied, (300.0, 300.0))
    completed = run(tmp_path)
    assert completed.returncode == 0, completed.stderr
    rows = {line.split()[0]: line.split()[1:] for line in completed.stdout.splitlines()[1:]}
    assert rows["channel"] == ["3.0", "3.0", "1"]


def test_a_folder_without_runs_fails(tmp_path):
    completed = run(tmp_path)
    assert completed.returncode != 0
    assert "no runs" in completed.stderr


def test_a_missing_folder_fails(tmp_path):
    completed = run(tmp_path / "absent")
    assert completed.returncode != 0
    assert "no folder" in completed.stderr
