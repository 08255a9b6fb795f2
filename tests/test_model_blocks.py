# Model block-run tests

import math
import os
import shutil
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from model_blocks import BenchError  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog not installed")

# Parameters of a tt run, rounded
TT = {"t0_c": 27.0, "ru_ohm": 2005.19, "ru_a1_per_c": 4.515e-4, "ru_a2_per_c2": 1.087e-6,
      "is0_a": 5.433e-18, "xti": 5.559, "eg_v": 1.0953, "ideality": 1.01297, "ratio_eff": 7.9985,
      "vos0_v": -2.492e-4, "vos_tc_v_per_c": 6.92e-7, "mirror_e2": -1.47e-6, "mirror_e3": 1.99e-5,
      "mirror_g_per_v": -8.2e-6, "mirror_vdd_v": 1.8, "ratio_tc_per_c": 4.2e-5}


def pnp_data(p, temps=blocks.PNP_TEMPS, currents=blocks.PNP_CURRENTS):
    rows = [(t, i, blocks.vbe(p, i, t, 1.0)) for t in temps for i in currents]
    return [list(column) for column in zip(*rows)]


# Fits on data with known parameters

@pytest.mark.parametrize("a1", [4.5e-4, -3.0e-4])
def test_resistor_fit(a1):
    temps = list(range(-30, 101, 5))
    ohms = [2000.0 * (1 + a1 * (t - 27) + 1.1e-6 * (t - 27) ** 2) for t in temps]
    fit = blocks.fit_resistor(temps, ohms)
    print(f"resistor fit: {fit}")
    assert fit["ru_ohm"] == pytest.approx(2000.0, rel=1e-9)
    assert fit["ru_a1_per_c"] == pytest.approx(a1, rel=1e-6)
    assert fit["ru_a2_per_c2"] == pytest.approx(1.1e-6, rel=1e-6)


def test_resistor_fit_needs_three_temperatures():
    with pytest.raises(BenchError, match="three temperatures"):
        blocks.fit_resistor([27, 100], [2000, 2100])


@pytest.mark.parametrize("xti, eg, ideality", [(5.5, 1.10, 1.013), (3.0, 1.20, 1.05)])
def test_pnp_fit(xti, eg, ideality):
    known = {**TT, "is0_a": 4e-18, "xti": xti, "eg_v": eg, "ideality": ideality}
    fit = blocks.fit_pnp(*pnp_data(known))
    print(f"pnp fit: {fit}")
    assert fit["is0_a"] == pytest.approx(4e-18, rel=1e-6)
    assert fit["xti"] == pytest.approx(xti, rel=1e-6)
    assert fit["eg_v"] == pytest.approx(eg, rel=1e-6)
    assert fit["ideality"] == pytest.approx(ideality, rel=1e-6)


def test_pnp_fit_needs_three_temperatures():
    temps, currents, vbes = pnp_data(TT, temps=(27.0, 100.0))
    with pytest.raises(BenchError, match="three temperatures"):
        blocks.fit_pnp(temps, currents, vbes)


def test_area_ratio():
    temps, currents, vbe1 = pnp_data(TT)
    vbe2 = [blocks.vbe(TT, i, t, 7.9) for t, i in zip(temps, currents)]
    ratios = blocks.ratio_from(vbe1, vbe2, temps, TT["ideality"])
    assert blocks.fit_ratio(ratios) == pytest.approx(7.9, rel=1e-9)
    # Swapped devices give a ratio below 1
    with pytest.raises(BenchError, match="not above 1"):
        blocks.fit_ratio(blocks.ratio_from(vbe2, vbe1, temps, TT["ideality"]))


def test_area_ratio_line():
    fit = blocks.fit_ratio_line([-30.0, 27.0, 100.0], [7.98 * (1 - 57 * 4e-5), 7.98, 7.98 * (1 + 73 * 4e-5)])
    assert fit["ratio_eff"] == pytest.approx(7.98, rel=1e-9)
    assert fit["ratio_tc_per_c"] == pytest.approx(4e-5, rel=1e-6)
    # A ratio that falls with temperature gives a negative slope
    fit = blocks.fit_ratio_line([100.0, -30.0], [7.98 * (1 - 73 * 4e-5), 7.98 * (1 + 57 * 4e-5)])
    assert fit["ratio_tc_per_c"] == pytest.approx(-4e-5, rel=1e-6)
    with pytest.raises(BenchError, match="two temperatures"):
        blocks.fit_ratio_line([27.0, 27.0], [7.9, 8.0])
    with pytest.raises(BenchError, match="not above 1"):
        blocks.fit_ratio_line([-30.0, 100.0], [0.125, 0.126])


def test_area_ratio_not_constant():
    with pytest.raises(BenchError, match="not constant"):
        blocks.fit_ratio([7.9, 8.0, 8.1])


def test_vos_fit():
    fit = blocks.fit_vos([-30.0, 100.0], [-0.30e-3, -0.17e-3])
    assert fit["vos_tc_v_per_c"] == pytest.approx(1e-6, rel=1e-9)
    assert fit["vos0_v"] == pytest.approx(-0.30e-3 + 57e-6, rel=1e-9)


def test_mirror_fit():
    fit = blocks.fit_mirror({1.8: (1.002, 0.997), 2.0: (1.0021, 0.997 * 1.0006)}, 1.8, 2.0)
    assert fit["mirror_e2"] == pytest.approx(0.002, rel=1e-9)
    assert fit["mirror_e3"] == pytest.approx(-0.003, rel=1e-9)
    assert fit["mirror_g_per_v"] == pytest.approx(0.003, rel=1e-6)
    assert fit["mirror_vdd_v"] == 1.8


def test_crossing_and_interpolation():
    gates = [0.1 * k for k in range(11)]
    currents = [1e-5 * (1 - g) for g in gates]
    assert blocks.crossing(gates, currents, 4.5e-6) == pytest.approx(0.55)
    assert blocks.interpolate(gates, currents, 0.55) == pytest.approx(4.5e-6)
    with pytest.raises(BenchError, match="no crossing"):
        blocks.crossing(gates, currents, 2e-5)


# Model equations

def test_solver_working_point():
    state = blocks.solve_core(TT, 27.0, 1.8, code=7)
    print(f"working point: {state}")
    assert state["error"] == pytest.approx(0, abs=1e-15)
    assert state["va"] - state["vt"] == pytest.approx(TT["vos0_v"], abs=1e-12)
    assert 0.590 < state["vref"] < 0.605
    assert state["vref"] == pytest.approx(state["i3"] * 51.0 * TT["ru_ohm"], rel=1e-9)


def test_solver_tap_order():
    vrefs = [blocks.solve_core(TT, 27.0, 1.8, code=code)["vref"] for code in (0, 15)]
    assert vrefs[0] < 0.58 < 0.62 < vrefs[1]


# Curve comparison

def test_worst_difference_both_orders():
    reference = [0.600, 0.601, 0.602, 0.603]
    model = [0.6003, 0.601, 0.602, 0.6021]
    assert blocks.worst_difference(model, reference) == pytest.approx((0.0009, 3))
    assert blocks.worst_difference(reference, model) == pytest.approx((0.0009, 3))
    model = [0.5985, 0.601, 0.602, 0.6029]
    assert blocks.worst_difference(model, reference) == pytest.approx((0.0015, 0))
    assert blocks.worst_difference(reference, model) == pytest.approx((0.0015, 0))


def test_worst_difference_unequal_curves():
    with pytest.raises(BenchError, match="curves of 2 and 3"):
        blocks.worst_difference([0.6, 0.6], [0.6, 0.6, 0.6])


def test_box_drift():
    curve = [0.600] * 26 + [0.601]
    assert blocks.box_ppm(curve) == pytest.approx(1e-3 / (sum(curve) / 27) / 130 * 1e6)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_params(path, TT, ["Generated by a test"])
    text = path.read_text()
    assert text.startswith("# Generated by a test\n")
    assert blocks.read_params(path) == pytest.approx(TT, rel=1e-11)


def test_parameter_writer_needs_every_key(tmp_path):
    with pytest.raises(BenchError, match="no value for ratio_eff"):
        blocks.write_params(tmp_path / "p.txt", {k: v for k, v in TT.items() if k != "ratio_eff"}, [])
    with pytest.raises(BenchError, match="xti is nan"):
        blocks.write_params(tmp_path / "p.txt", {**TT, "xti": math.nan}, [])


def test_parameter_file_without_a_key(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_params(path, TT, [])
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("mirror_e3")))
    with pytest.raises(BenchError, match="lacks mirror_e3"):
        blocks.read_params(path)


def test_parameter_file_garbled(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write_params(path, TT, [])
    path.write_text(path.read_text().replace("ideality 1.01297", "ideality 1.01x97"))
    with pytest.raises(BenchError, match="not a number"):
        blocks.read_params(path)


# Netlist sizes

def test_sizes_from_the_core():
    assert blocks.unit_resistor() == ("sky130_fd_pr__res_high_po", "w=1.41 l=7.5")
    lines = blocks.mirror_devices()
    assert [line.split()[0] for line in lines] == ["XM1", "XM1C", "XM2", "XM2C", "XM3", "XM3C"]
    assert lines[1].split()[1:5] == ["da", "vg", "s1", "vdd"]
    assert lines[5].split()[1:5] == ["dtop", "vg", "s3", "vdd"]
    assert all("ad=" in line and "ps=" in line for line in lines)


def test_core_without_a_cascode(tmp_path):
    core = tmp_path / "bgr_core.spice"
    core.write_text("".join(line + "\n" for line in blocks.CORE.read_text().splitlines()
                            if not line.startswith("XM3C")))
    with pytest.raises(BenchError, match="lacks mirror devices XM3C"):
        blocks.mirror_devices(core)


# Block-run outputs

def test_passive_sweep():
    params, info = blocks.parse_passives(CASES / "model_passives_tt.dat")
    print(f"passives: {params}, residual {info['pnp_residual_v'] * 1e6:.1f} uV")
    assert params["ru_ohm"] == pytest.approx(2005.19, abs=0.01)
    assert params["ratio_eff"] == pytest.approx(8.00099, abs=1e-5)
    assert params["ratio_tc_per_c"] == pytest.approx(4.14e-5, abs=0.01e-5)
    assert params["ideality"] == pytest.approx(1.01297, abs=1e-5)
    assert info["pnp_residual_v"] < 100e-6


@pytest.mark.parametrize("name, message", [("model_passives_truncated.dat", "fields"),
                                           ("model_passives_garbled.dat", "not a number")])
def test_passive_sweep_bad(name, message):
    with pytest.raises(BenchError, match=message):
        blocks.parse_passives(CASES / name)


def test_opamp_log():
    cases = [{"temp": -30.0}, {"temp": 100.0}]
    text = (CASES / "model_opamp_tt.log").read_text()
    blocks.check_block_log(text, "model_opamp_tt.log")
    assert blocks.parse_opamp(text, cases, 1.8) == pytest.approx([-0.000288672, -0.000198687])


def test_opamp_log_fallback():
    with pytest.raises(BenchError, match="Transient op started"):
        blocks.check_block_log((CASES / "model_opamp_fallback.log").read_text(), "model_opamp_fallback.log")


def test_opamp_log_missing_value():
    text = "".join(line + "\n" for line in (CASES / "model_opamp_tt.log").read_text().splitlines()
                   if not line.startswith("model_value vos_1"))
    with pytest.raises(BenchError, match="no value printed for vos_1"):
        blocks.parse_opamp(text, [{"temp": -30.0}, {"temp": 100.0}], 1.8)


def test_deck_run_with_fallback(tmp_path, monkeypatch):
    # A stand-in ngspice that exits cleanly after a transient fallback
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Doing analysis at TEMP = 27'\necho 'Warning: Transient op started'\n"
                    f"echo '{blocks.END_MARK}'\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(BenchError, match="simulation failed"):
        blocks.run_deck(tmp_path, "fake", ["* fake deck", ".end"])


# Model in Icarus

@needs_icarus
def test_icarus_matches_the_equations(tmp_path):
    params = tmp_path / "params.txt"
    blocks.write_params(params, TT, ["test parameters"])
    points = [(-30.0, 1.8, 7, 1, 4), (27.0, 1.6, 0, 0, 0), (100.0, 2.0, 15, 1, 7)]
    blocks.write_points(tmp_path / "points.txt", points)
    vrefs = blocks.read_points(blocks.run_model(tmp_path, params, [f"+points={tmp_path / 'points.txt'}"]), 3)
    expected = [blocks.solve_core(TT, t, v, tc=tc, code=c, half=h)["vref"] for t, v, c, h, tc in points]
    print(f"Icarus {vrefs}, equations {expected}")
    assert vrefs == pytest.approx(expected, abs=1e-6)


@needs_icarus
def test_icarus_search(tmp_path):
    params = tmp_path / "params.txt"
    blocks.write_params(params, TT, ["test parameters"])
    taps = [blocks.solve_core(TT, 27.0, 1.8, code=c, half=0)["vref"] for c in range(16)]
    # Targets just above and below the tap half a step under code 9
    parts = [(0, 0, 0, taps[9] + 0.2e-3, 27.0, 1.8, 4), (0, 0, 0, taps[9] - 0.2e-3, 27.0, 1.8, 4),
             (0, 0, 0, 0.540, 27.0, 1.8, 4), (0, 0, 0, 0.670, 27.0, 1.8, 4)]
    blocks.write_parts(tmp_path / "parts.txt", parts)
    (tmp_path / "grid.txt").write_text("27 1.8\n")
    lines = blocks.run_model(tmp_path, params, [f"+parts={tmp_path / 'parts.txt'}",
                                                f"+grid={tmp_path / 'grid.txt'}"])
    found = blocks.read_parts(lines, 4, 1)
    assert [part["code"] for part in found] == [9, 8, 0, 15]
    assert all(part["done"] for part in found)


@needs_icarus
def test_icarus_without_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="no parameter file"):
        blocks.run_model(tmp_path, "", [])


@needs_icarus
def test_icarus_parameter_file_without_a_key(tmp_path):
    params = tmp_path / "params.txt"
    blocks.write_params(params, TT, [])
    params.write_text(params.read_text().replace("eg_v", "# eg_v"))
    with pytest.raises(BenchError, match="lacks parameter eg_v"):
        blocks.run_model(tmp_path, params, [])


def test_testbench_output_short():
    with pytest.raises(BenchError, match="printed 1 points, not 2"):
        blocks.read_points(["point 0 6.0e-01", "keiro_vref_tb finished"], 2)
    with pytest.raises(BenchError, match="printed 0 parts"):
        blocks.read_parts(["part 0 code x done 1 vref 0.6"], 1)
