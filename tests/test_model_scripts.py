# Model bench and script tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import BenchError  # noqa: E402


def load(path):
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("benches/model.py")
model_map = load("benches/model_map.py")
tester = load("scripts/tester.py")
trim_map = load("scripts/trim_map.py")


# Figures of the benches

def test_compare_at_one_code():
    reference = [0.5990] * 27
    curve = [0.5990] * 27
    curve[20] = 0.5978
    figures = model.compare(curve, reference, 8, 7)
    assert figures["err_mv"] == pytest.approx(1.2)
    assert figures["worst_temp_c"] == 70
    assert figures["code_diff"] == 1
    assert model.compare(reference, curve, 6, 7)["err_mv"] == pytest.approx(1.2)
    assert model.compare(reference, curve, 6, 7)["code_diff"] == 1


def test_window_margin_both_ends():
    assert model_map.window_figures(0.557, 0.645)["window_margin_mv"] == pytest.approx(43.0)
    assert model_map.window_figures(0.575, 0.662)["window_margin_mv"] == pytest.approx(25.0)
    assert model_map.window_figures(0.540, 0.622)["window_margin_mv"] == pytest.approx(22.0)
    assert model_map.window_figures(0.616, 0.713)["window_margin_mv"] == pytest.approx(-16.0)


def test_window_upside_down():
    with pytest.raises(BenchError, match="not above code 0"):
        model_map.window_figures(0.645, 0.557)


# Tester

def test_trim_flag():
    assert tester.trim_failed(0.5573, 0.540, 0.00587)
    assert tester.trim_failed(0.6453, 0.670, 0.00587)
    assert not tester.trim_failed(0.5991, 0.600, 0.00587)
    assert not tester.trim_failed(0.6029, 0.600, 0.00587)


def test_mirror_sigma():
    sigma = tester.mirror_sigma(5.0, 0.600)
    share = 5.0 * tester.OPAMP_SIGMA_V / 0.600
    assert sigma ** 2 + share ** 2 == pytest.approx(tester.UNTRIMMED_SIGMA ** 2)
    with pytest.raises(BenchError, match="exceeds"):
        tester.mirror_sigma(8.0, 0.600)


def test_population_file(tmp_path):
    path = tmp_path / "population.txt"
    tester.draw(path, parts=20)
    population = tester.read_population(path)
    assert sorted(population) == sorted(tester.CORNERS)
    assert all(len(parts) == 20 for parts in population.values())
    vos = [part[0] for part in population["tt"]]
    assert max(abs(v) for v in vos) < 5 * tester.OPAMP_SIGMA_V
    # Fixed seeds draw the same parts again
    again = tmp_path / "again.txt"
    tester.draw(again, parts=20)
    assert again.read_text() == path.read_text()


def test_population_garbled(tmp_path):
    path = tmp_path / "population.txt"
    tester.draw(path, parts=2)
    path.write_text(path.read_text().replace("tt 1 ", "tt 1 x", 1))
    with pytest.raises(BenchError, match="not a part line|not a number"):
        tester.read_population(path)
    path.write_text("# nothing\n")
    with pytest.raises(BenchError, match="no parts"):
        tester.read_population(path)


# Trim map

def test_trim_map_split():
    count = 16 * 8 + 27 * 8
    table, curves = trim_map.split_map([float(k) for k in range(count)])
    assert table[0][15] == 15.0 and table[7][0] == 112.0
    assert curves[0][0] == 128.0 and curves[7][26] == count - 1
    with pytest.raises(BenchError, match="values"):
        trim_map.split_map([0.6] * (count - 1))
