# Logic bench script tests

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.sh"
PARAMS = CASES / "logic_params_garbled.txt"


def stub_vvp(tmp_path, body):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "vvp"
    stub.write_text("#!/usr/bin/env bash\n"
                    'part=""\n'
                    'for arg in "$@"; do [[ $arg == +part=* ]] && part=${arg#+part=}; done\n'
                    + body)
    stub.chmod(0o755)
    return bin_dir


def run_bench(tmp_path, *args, bin_dir=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    if bin_dir is not None:
        env["PATH"] = f"{bin_dir}:{env['PATH']}"
    result = subprocess.run(["bash", str(SCRIPT), *args], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    print(result.stderr)
    return result


# Add up both parts

def test_sums_failures(tmp_path):
    bin_dir = stub_vvp(tmp_path, 'case $part in steps) n=3;; decisions) n=40;; normal) n=500;; esac\n'
                                 'echo "logic_tb: $part: progress"\n'
                                 'echo "logic_tb result: $part: 9 searches, 50 checks, $n failed"\n')
    result = run_bench(tmp_path, "--params", str(PARAMS), bin_dir=bin_dir)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "failures = 543"


def test_sums_failures_other_order(tmp_path):
    bin_dir = stub_vvp(tmp_path, 'if [[ $part == steps ]]; then n=40; else n=0; fi\n'
                                 'echo "logic_tb result: $part: 9 searches, 50 checks, $n failed"\n')
    result = run_bench(tmp_path, "--params", str(PARAMS), bin_dir=bin_dir)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "failures = 40"


# Refuse a run that did not finish

def test_missing_result_line(tmp_path):
    bin_dir = stub_vvp(tmp_path, 'echo "logic_tb result: steps: 9 searches, 50 checks, 0 failed"\n'
                                 '[[ $part == steps ]] || echo "logic_tb: $part: progress"\n')
    result = run_bench(tmp_path, "--params", str(PARAMS), bin_dir=bin_dir)
    assert result.returncode == 2
    assert "part decisions ended without its result line" in result.stderr
    assert "failures =" not in result.stdout


def test_garbled_result_line(tmp_path):
    bin_dir = stub_vvp(tmp_path, 'echo "logic_tb result: $part: 9 searches, 50 checks, some failed"\n')
    result = run_bench(tmp_path, "--params", str(PARAMS), bin_dir=bin_dir)
    assert result.returncode == 2
    assert "failures =" not in result.stdout


def test_vvp_failure(tmp_path):
    bin_dir = stub_vvp(tmp_path, 'echo "logic_tb result: $part: 9 searches, 50 checks, 0 failed"\n'
                                 '[[ $part == steps ]] || exit 1\n')
    result = run_bench(tmp_path, "--params", str(PARAMS), bin_dir=bin_dir)
    assert result.returncode == 2
    assert "part decisions did not run to its end" in result.stderr


# Refuse bad input

def test_garbled_parameter_file(tmp_path):
    result = run_bench(tmp_path, "--params", str(PARAMS))
    assert result.returncode == 2
    assert "expected 'name value'" in result.stdout
    assert "failures =" not in result.stdout


def test_missing_parameter_file(tmp_path):
    result = run_bench(tmp_path, "--params", str(tmp_path / "absent.txt"))
    assert result.returncode == 2
    assert "absent.txt not found" in result.stderr


def test_unknown_option(tmp_path):
    result = run_bench(tmp_path, "--corner", "tt")
    assert result.returncode == 2
    assert "usage" in result.stderr
