"""Tests of the deck log check."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import oplog  # noqa: E402


def run(*args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "oplog.py"), *args],
                          capture_output=True, text=True, env=env)


def test_clean_log_passes():
    assert oplog.check((CASES / "oplog_clean.log").read_text()) == []
    assert run(str(CASES / "oplog_clean.log")).returncode == 0


def test_transient_fallback_fails():
    bad = oplog.check((CASES / "oplog_fallback.log").read_text())
    assert any("Transient op started" in line for line in bad)
    done = run(str(CASES / "oplog_fallback.log"))
    assert done.returncode != 0
    assert "not a DC solution" in done.stderr


def test_log_without_analysis_fails():
    assert oplog.check((CASES / "oplog_empty.log").read_text()) == ["the log holds no analysis"]
    assert run(str(CASES / "oplog_empty.log")).returncode != 0


def test_missing_log_fails(tmp_path):
    done = run(str(tmp_path / "run.log"))
    assert done.returncode != 0
    assert "no log" in done.stderr


def test_run_folder_from_environment(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "oplog_fallback.log").read_text())
    done = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Error: Transient op failed, timestep too small"])
def test_each_failure_line_is_caught(line):
    text = "Doing analysis at TEMP = 27.0\n" + line + "\n"
    assert oplog.check(text) == [line]
