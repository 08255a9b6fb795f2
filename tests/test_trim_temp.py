# Trimmed VREF over temperature bench tests

import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
VDD = 1.8
CODE = 7

sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("trim_temp", BENCHES / "trim_temp.py")
trim_temp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_temp)
BenchError = trim_temp.BenchError


def legs():
    return [trim_temp.search.read_wrdata(CASES / name, "temp-sweep", trim_temp.TEMP_SAVED)
            for name in ("trim_temp_cold.dat", "trim_temp_hot.dat")]


# Read a real run

def test_legs_join_in_rising_temperature():
    columns = trim_temp.join_legs(*legs())
    vrefs = trim_temp.parse_temperature_sweep(columns, CODE, VDD)
    print(f"curve: {[round(v * 1e3, 3) for v in vrefs]} mV")
    assert columns["temp-sweep"] == pytest.approx(trim_temp.sweep_temperatures())
    assert len(vrefs) == 27
    assert vrefs[0] * 1e3 == pytest.approx(597.360, abs=1e-3)
    assert vrefs[11] * 1e3 == pytest.approx(598.351, abs=1e-3)
    assert vrefs[-1] * 1e3 == pytest.approx(596.671, abs=1e-3)


def test_curve_file(tmp_path):
    vrefs = trim_temp.parse_temperature_sweep(trim_temp.join_legs(*legs()), CODE, VDD)
    path = tmp_path / trim_temp.CURVE
    trim_temp.write_curve(path, CODE, vrefs)
    with open(path, newline="") as curve:
        rows = list(csv.DictReader(curve))
    assert list(rows[0]) == ["temp_c", "code", "vref_mv"]
    assert [float(row["temp_c"]) for row in rows] == trim_temp.sweep_temperatures()
    assert {row["code"] for row in rows} == {str(CODE)}
    assert [float(row["vref_mv"]) for row in rows] == pytest.approx([v * 1e3 for v in vrefs], abs=1e-4)


# Bad inputs

def test_wrong_code_on_the_pins():
    with pytest.raises(BenchError, match="not code 6"):
        trim_temp.parse_temperature_sweep(trim_temp.join_legs(*legs()), 6, VDD)


def test_half_low():
    columns = trim_temp.join_legs(*legs())
    columns["v(half)"][4] = 0.0
    with pytest.raises(BenchError, match="at -10 C"):
        trim_temp.parse_temperature_sweep(columns, CODE, VDD)


def test_short_leg():
    cold, hot = legs()
    hot = {name: values[:-2] for name, values in hot.items()}
    with pytest.raises(BenchError, match="25 points, not 27"):
        trim_temp.parse_temperature_sweep(trim_temp.join_legs(cold, hot), CODE, VDD)


def test_legs_from_different_points():
    cold, hot = legs()
    hot = {name: values[1:] for name, values in hot.items()}
    with pytest.raises(BenchError, match="do not start at the same point"):
        trim_temp.join_legs(cold, hot)


def test_off_grid_point():
    columns = trim_temp.join_legs(*legs())
    columns["temp-sweep"][3] += 1
    with pytest.raises(BenchError, match="point 3 is at -14 C"):
        trim_temp.parse_temperature_sweep(columns, CODE, VDD)


def test_garbled_leg(tmp_path):
    text = (CASES / "trim_temp_hot.dat").read_text().replace("5.9", "5.x9", 1)
    path = tmp_path / "hot.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match="not a number"):
        trim_temp.search.read_wrdata(path, "temp-sweep", trim_temp.TEMP_SAVED)


@pytest.mark.parametrize("text", [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
])
def test_search_at_27_c(text):
    trim_temp.check_search_temperature(text)


@pytest.mark.parametrize("text", [
    "",
    "Doing analysis at TEMP = -30.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n",
])
def test_search_at_another_temperature(text):
    with pytest.raises(BenchError, match="not 27 C alone"):
        trim_temp.check_search_temperature(text)
