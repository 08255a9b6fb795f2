# Search bench tests

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "search.py"
VDD = 1.8

spec = importlib.util.spec_from_file_location("search", SCRIPT)
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)

# VREF of the 16 codes in search_sweep.dat, from the tt run that wrote search_tt.log
TT_SWEEP = [0.55729454204, 0.56316077267, 0.56902702172, 0.57489321207, 0.58075781206,
            0.58662559329, 0.59249187152, 0.59835806204, 0.60422439707, 0.61009056292,
            0.61595677746, 0.62182294744, 0.62768893081, 0.63355534553, 0.63942153615,
            0.64528769148]

needs_stdbuf = pytest.mark.skipif(shutil.which("stdbuf") is None, reason="stdbuf not installed")


def sweep_case(name):
    return search.read_wrdata(CASES / name, scale="v-sweep")


# Read a real run

def test_clean_log():
    search.check_log((CASES / "search_tt.log").read_text(), "search_tt.log")


def test_sweep():
    vrefs = search.parse_sweep(sweep_case("search_sweep.dat"), VDD)
    print(f"sweep: {[round(v * 1e3, 3) for v in vrefs]} mV")
    assert vrefs == pytest.approx(TT_SWEEP, abs=1e-12)
    assert search.pick_ideal_code(vrefs) == 7
    assert search.lsb_of(vrefs) * 1e3 == pytest.approx(5.86621, abs=1e-5)


def test_sweep_rejects_wrong_pins():
    columns = sweep_case("search_sweep.dat")
    columns["v(code1)"][5], columns["v(code0)"][5] = VDD, 0.0
    with pytest.raises(search.BenchError, match="code 5 reads"):
        search.parse_sweep(columns, VDD)


def test_sweep_rejects_low_half():
    columns = sweep_case("search_sweep.dat")
    columns["v(half)"][12] = 0.0
    with pytest.raises(search.BenchError, match="code 12 reads"):
        search.parse_sweep(columns, VDD)


# Read a known transient

def test_known_waveforms():
    waves = search.read_wrdata(CASES / "search_known.dat")
    result = search.search_result(waves, VDD)
    print(f"known: {result}")

    # DONE pulses high from 20 us to 60 us, then rises for good at 180 us
    assert result["done_rise"] == pytest.approx(180e-6, abs=0.05e-6)
    assert result["vref"] == pytest.approx(0.59782, abs=1e-6)
    assert result["code"] == 7

    trace = search.search_trace(waves, VDD)
    print(f"known trace: {trace}")
    assert [row[1] for row in trace] == [8, 4, 6, 7]
    assert [row[0] * 1e6 for row in trace] == pytest.approx([110, 130, 150, 170], abs=0.05)
    assert [row[2] for row in trace] == pytest.approx([0.60076, 0.57731, 0.58903, 0.59489], abs=1e-6)
    assert [search.logic_level(row[3], VDD, "cmp") for row in trace] == [1, 0, 0, 0]


def test_edges_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 1.8, 0.0]
    assert search.edges(times, values, 0.9) == pytest.approx([0.5])
    assert search.edges(times, values, 0.45, rising=False) == pytest.approx([2.75])


# Pick the ideal code

@pytest.mark.parametrize("vrefs, ideal", [
    ([0.590, 0.598, 0.604, 0.610], 1),    # the code below the target is nearer
    ([0.590, 0.597, 0.601, 0.609], 2),    # the code above the target is nearer
    ([0.601, 0.607, 0.613, 0.619], 0),    # every code above the target
    ([0.571, 0.577, 0.583, 0.589], 3),    # every code below the target
    ([0.609, 0.603, 0.596, 0.590], 1),    # falling order, the code above is nearer
    ([0.609, 0.604, 0.598, 0.590], 2),    # falling order, the code below is nearer
])
def test_ideal_code(vrefs, ideal):
    print(f"ideal: {vrefs} -> {ideal}")
    assert search.pick_ideal_code(vrefs, target=0.6) == ideal


# Use values exact in binary, so that both distances of a tie are equal
@pytest.mark.parametrize("vrefs", [[0.25, 0.375, 0.625, 0.75], [0.75, 0.625, 0.375, 0.25]])
def test_ideal_code_on_a_tie(vrefs):
    print(f"tie: {vrefs}")
    assert search.pick_ideal_code(vrefs, target=0.5) == 1


# Check the arithmetic

def test_lsb_and_target_error():
    vrefs = [0.555 + 0.006 * code for code in range(16)]
    lsb = search.lsb_of(vrefs)
    print(f"lsb: {lsb * 1e3:.3f} mV")
    assert lsb == pytest.approx(6e-3)
    assert search.target_error_lsb(0.597, lsb) == pytest.approx(0.5)
    assert search.target_error_lsb(0.603, lsb) == pytest.approx(0.5)
    assert search.target_error_lsb(0.612, lsb) == pytest.approx(2.0)


def test_lsb_must_be_positive():
    with pytest.raises(search.BenchError, match="not positive"):
        search.lsb_of([0.6] * 16)
    with pytest.raises(search.BenchError, match="not positive"):
        search.lsb_of([0.64 - 0.003 * code for code in range(16)])


# Reject broken outputs

def test_missing_output_file(tmp_path):
    with pytest.raises(search.BenchError, match="missing file"):
        search.read_wrdata(tmp_path / "tran.dat")


def test_truncated_log():
    with pytest.raises(search.BenchError, match="ends before the deck"):
        search.check_log((CASES / "search_truncated.log").read_text(), "search_truncated.log")


def test_log_without_analysis():
    with pytest.raises(search.BenchError, match="no analysis"):
        search.check_log("Note: Compatibility modes selected: hs a\n", "empty.log")


def test_transient_op_in_log():
    with pytest.raises(search.BenchError, match="source stepping failed|Transient op"):
        search.check_log((CASES / "search_tranop.log").read_text(), "search_tranop.log")


def test_error_line_in_log():
    text = (CASES / "search_tt.log").read_text() + "Error: no such vector v(vref)\n"
    with pytest.raises(search.BenchError, match="no such vector"):
        search.check_log(text, "search_tt.log")


def test_garbled_number_in_sweep():
    with pytest.raises(search.BenchError, match="not a number"):
        sweep_case("search_sweep_garbled.dat")


def test_short_sweep():
    with pytest.raises(search.BenchError, match="9 operating points"):
        search.parse_sweep(sweep_case("search_sweep_short.dat"), VDD)


def test_garbled_number_in_transient():
    with pytest.raises(search.BenchError, match="not a number"):
        search.read_wrdata(CASES / "search_known_garbled.dat")


def test_transient_cut_inside_a_line(tmp_path):
    text = (CASES / "search_known.dat").read_text()
    cut = tmp_path / "tran.dat"
    cut.write_text(text[:len(text) // 2 + 7])
    with pytest.raises(search.BenchError, match="fields"):
        search.read_wrdata(cut)


def test_wrong_scale():
    with pytest.raises(search.BenchError, match="no column names"):
        search.read_wrdata(CASES / "search_sweep.dat")


def test_missing_column():
    search.read_wrdata(CASES / "search_known.dat", "time", search.TRAN_SAVED)
    with pytest.raises(search.BenchError, match=r"no column for v\(xdut.vt\)"):
        search.read_wrdata(CASES / "search_known.dat", "time", search.TRAN_SAVED + ["v(xdut.vt)"])


def test_transient_stopped_early():
    waves = search.read_wrdata(CASES / "search_known_truncated.dat")
    with pytest.raises(search.BenchError, match="transient stopped"):
        search.search_result(waves, VDD)


def test_done_never_rose():
    waves = search.read_wrdata(CASES / "search_known.dat")
    waves["v(done_o)"] = [0.0] * len(waves["time"])
    with pytest.raises(search.BenchError, match="DONE never rose"):
        search.search_result(waves, VDD)


def test_done_fell_again():
    waves = search.read_wrdata(CASES / "search_known.dat")
    waves["v(done_o)"][-1] = 0.0
    with pytest.raises(search.BenchError, match="fell again"):
        search.search_result(waves, VDD)


def test_code_between_levels():
    waves = search.read_wrdata(CASES / "search_known.dat")
    waves["v(code2_o)"][-1] = 0.9
    with pytest.raises(search.BenchError, match="between logic levels"):
        search.search_result(waves, VDD)


# Run the whole script against a stand-in for ngspice

FAKE_NGSPICE = """#!/bin/sh
case "$2" in
    *start.sp)
        cat "$FAKE_START_LOG"
        if [ -n "$FAKE_START" ]; then cp "$FAKE_START" start.dat; fi
        exit 0 ;;
esac
cat "$FAKE_LOG"
if [ -n "$FAKE_SWEEP" ]; then cp "$FAKE_SWEEP" sweep.dat; fi
if [ -n "$FAKE_TRAN" ]; then cp "$FAKE_TRAN" tran.dat; fi
exit "$FAKE_STATUS"
"""


def run_script(tmp_path, log="search_tt.log", sweep="search_sweep.dat", tran="search_known.dat",
               status=0, cosim=True, start_log="search_start.log", start="search_start.dat"):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "keiro_vref.spice").write_text("* macro top stand-in\n")
    if cosim:
        (root / "build" / "cosim").mkdir(parents=True)
        (root / "build" / "cosim" / "trim_ctrl_cosim.so").write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()

    env = dict(os.environ)
    env.update({
        "PATH": f"{tools}:{env['PATH']}",
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(run),
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_CORNER": "tt",
        "FAKE_LOG": str(CASES / log),
        "FAKE_SWEEP": str(CASES / sweep) if sweep else "",
        "FAKE_TRAN": str(CASES / tran) if tran else "",
        "FAKE_STATUS": str(status),
        "FAKE_START_LOG": str(CASES / start_log),
        "FAKE_START": str(CASES / start) if start else "",
    })
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=root, env=env,
                            capture_output=True, text=True)
    print(f"script: exit {result.returncode}, stderr: {result.stderr.strip()}")
    return result


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


@needs_stdbuf
def test_script_prints_figures(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0
    printed = figures(result.stdout)
    assert printed["code"] == 7
    assert printed["ideal_code"] == 7
    assert printed["code_err"] == 0
    assert printed["done"] == 1
    assert printed["vref_mv"] == pytest.approx(597.82, abs=1e-3)
    assert printed["lsb_mv"] == pytest.approx(5.86621, abs=1e-4)
    assert printed["target_err_lsb"] == pytest.approx(2.18 / 5.86621, abs=1e-4)
    assert printed["vref_code0_mv"] == pytest.approx(557.295, abs=1e-3)
    assert printed["vref_code15_mv"] == pytest.approx(645.288, abs=1e-3)
    assert not any(line.startswith("Error") for line in result.stdout.splitlines())


@needs_stdbuf
@pytest.mark.parametrize("case, message", [
    ({"log": "search_tranop.log"}, "simulation failed"),
    ({"log": "search_truncated.log"}, "ends before the deck"),
    ({"status": 1}, "exited with status 1"),
    ({"sweep": None}, "missing file"),
    ({"sweep": "search_sweep_garbled.dat"}, "not a number"),
    ({"sweep": "search_sweep_short.dat"}, "9 operating points"),
    ({"tran": None}, "missing file"),
    ({"tran": "search_known_truncated.dat"}, "transient stopped"),
    ({"tran": "search_known_garbled.dat"}, "not a number"),
    ({"start": None}, "missing file"),
    ({"start": "search_sweep.dat"}, "no column names starting with time"),
    ({"start_log": "search_tranop.log"}, "simulation failed"),
    ({"start_log": "search_tt.log"}, "ends before the deck"),
])
def test_script_fails(tmp_path, case, message):
    result = run_script(tmp_path, **case)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_script_needs_the_logic_library(tmp_path):
    result = run_script(tmp_path, cosim=False)
    assert result.returncode != 0
    assert "make cosim" in result.stderr


# Starting guesses of the code sweep

def test_start_guesses_reach_the_nodeset():
    waves = search.read_wrdata(CASES / "search_start.dat", "time", search.START_SAVED)
    guesses = {node: waves[node][-1] for node in search.START_SAVED}
    text = "\n".join(search.nodeset_lines(1.6, guesses))
    assert "v(xdut.va)=0.803174" in text
    assert "v(xdut.vg)=0.255055" in text
    assert "v(xdut.run)=1.6" in text
    assert "v(xdut.xstart.hold)=0" in text


def test_start_guesses_need_every_node():
    waves = search.read_wrdata(CASES / "search_start.dat", "time", search.START_SAVED)
    guesses = {node: waves[node][-1] for node in search.START_SAVED[1:]}
    with pytest.raises(search.BenchError, match="lack v\\(xdut.vg\\)"):
        search.nodeset_lines(1.6, guesses)


def test_test_pin_level(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VTEST", raising=False)
    assert search.test_pin_level() == search.VTEST
    monkeypatch.setenv("SIGNOFF_VTEST", "0.575")
    assert search.test_pin_level() == pytest.approx(0.575)
    monkeypatch.setenv("SIGNOFF_VTEST", "575")
    with pytest.raises(search.BenchError, match="outside"):
        search.test_pin_level()
    monkeypatch.setenv("SIGNOFF_VTEST", "0.6x")
    with pytest.raises(search.BenchError, match="not a number"):
        search.test_pin_level()
