# Wire-load comparison tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wire_loads.py"

spec = importlib.util.spec_from_file_location("wire_loads", SCRIPT)
wire_loads = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wire_loads)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          cwd=ROOT)


# Sum every capacitor on a net

def test_net_capacitance(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nCw0 a VSS 1e-15\nCw1 a b\n+ 2e-15\nX0 a b c nfet\n.ends\n")
    totals = wire_loads.net_capacitance(path)
    assert totals["a"] == pytest.approx(3e-15)
    assert totals["b"] == pytest.approx(2e-15)
    assert totals["VSS"] == pytest.approx(1e-15)


def test_unreadable_value(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("Cw0 a VSS big\n")
    with pytest.raises(wire_loads.WireLoadError, match="unreadable capacitor value"):
        wire_loads.net_capacitance(path)


def test_no_capacitors(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("X0 a b c nfet\n")
    with pytest.raises(wire_loads.WireLoadError, match="no capacitors"):
        wire_loads.net_capacitance(path)


# Read the estimates of the analog top

def test_estimates_of_the_top():
    estimates, blocks = wire_loads.top_connections()
    assert estimates["va"] > 0
    cells = {cell for cell, _ in blocks}
    assert cells == {"ibias", "opamp", "bgr_core", "bgr_startup", "comparator"}
    opamp = dict(blocks)["opamp"]
    assert opamp["inn"] == "va"


# Refuse a missing extraction

def test_missing_macro(tmp_path):
    result = run("--macro", str(tmp_path / "none.spice"), "--blocks", str(tmp_path))
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert "net" not in result.stdout
