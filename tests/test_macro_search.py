# Macro search bench tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "macro_search.py"
VDD = 1.8

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("macro_search", SCRIPT)
macro_search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro_search)

# VREF of OTRIM 0 to 15 from the extracted macro at tt
TT_SWEEP = [0.557661, 0.563531, 0.569401, 0.575261, 0.581120, 0.587001, 0.592871, 0.598741,
            0.604610, 0.610481, 0.616351, 0.622221, 0.628085, 0.633961, 0.639831, 0.645701]


def sweep_columns(vrefs=TT_SWEEP):
    columns = {"v-sweep": [], "v(vref)": [], "v(xdut.half)": []}
    columns.update({f"v(code{bit})": [] for bit in range(4)})
    for code, vref in enumerate(vrefs):
        columns["v-sweep"].append(float(code))
        columns["v(vref)"].append(vref)
        columns["v(xdut.half)"].append(VDD)
        for bit in range(4):
            columns[f"v(code{bit})"].append(VDD * ((code >> bit) & 1))
    return columns


def corner_times(text):
    """Return the times of a PWL value list as written in the deck."""
    fields = text.replace("PWL(", " ").replace(")", " ").replace("\n+", " ").split()
    return [float(word[:-1]) * 1e-6 for word in fields[0::2]]


# Read the sweep

def test_sweep():
    vrefs = macro_search.parse_sweep(sweep_columns(), VDD)
    assert vrefs == pytest.approx(TT_SWEEP)
    assert macro_search.pick_ideal_code(vrefs) == 7
    assert macro_search.lsb_of(vrefs) * 1e3 == pytest.approx(5.8693, abs=1e-4)


def test_sweep_rejects_code_not_following_otrim():
    columns = sweep_columns()
    columns["v(code2)"][3] = VDD
    with pytest.raises(macro_search.BenchError, match="OTRIM 3 reads"):
        macro_search.parse_sweep(columns, VDD)


def test_sweep_rejects_low_half():
    columns = sweep_columns()
    columns["v(xdut.half)"][9] = 0.0
    with pytest.raises(macro_search.BenchError, match="OTRIM 9 reads"):
        macro_search.parse_sweep(columns, VDD)


def test_short_sweep():
    with pytest.raises(macro_search.BenchError, match="12 operating points"):
        macro_search.parse_sweep(sweep_columns(TT_SWEEP[:12]), VDD)


# Rename the transient's vectors

def test_names_for_the_search_readers():
    waves = macro_search.as_search({"time": [0.0], "v(done)": [1.8], "v(xdut.cclk)": [0.0],
                                    "v(vref)": [0.6]})
    assert set(waves) == {"time", "v(done_o)", "v(strobe_o)", "v(vref)"}


# Write the pin waveforms

def test_edge_points():
    points = macro_search.edge_points(10e-6, 0.0, VDD)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert points[0] == (10e-6, 0.0)
    assert points[-1][1] == VDD
    assert times[-1] - times[0] == pytest.approx(macro_search.T_EDGE + macro_search.EDGE_SETTLE)
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(macro_search.EDGE_STEP)


def test_pin_waves_rise_in_time():
    for wave in macro_search.pin_waves(VDD, macro_search.T_STOP):
        times = corner_times(wave)
        assert all(b > a for a, b in zip(times, times[1:])), wave[:200]


def test_clock_covers_the_run():
    times = corner_times(macro_search.pin_waves(VDD, macro_search.T_STOP)[2])
    assert times[1] == pytest.approx(macro_search.T_CLK)
    assert times[-1] > macro_search.T_STOP


def test_deck(tmp_path):
    deck = tmp_path / "macro_search.sp"
    macro_search.write_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    text = deck.read_text()
    print(text[:400])
    assert text.startswith("* ")
    assert "XDUT vdd 0 clk te start vtest ot0 ot1 ot2 ot3 tc0 tc1 tc2 vref code0 code1 code2 code3 done" in text
    assert "keiro_vref_macro" in text
    assert f"dc vkcode 0 {macro_search.CODES - 1} 1" in text
    assert "v(xdut.xopamp_n1)" in text
    assert macro_search.END_MARK in text


# Check the order of the trials

def test_trials_of_a_search():
    trace = [(57e-6, 8, 0.6016, 1), (77e-6, 4, 0.5783, 0), (97e-6, 6, 0.5899, 0),
             (117e-6, 7, 0.5958, 0)]
    macro_search.check_trials(trace)


def test_trial_out_of_order():
    trace = [(57e-6, 8, 0.6016, 1), (77e-6, 12, 0.6249, 0), (97e-6, 14, 0.6366, 0),
             (117e-6, 15, 0.6425, 0)]
    with pytest.raises(macro_search.BenchError, match="strobe 2 at 77.00 us tried code 12, not 4"):
        macro_search.check_trials(trace)


def test_missing_strobe():
    trace = [(57e-6, 8, 0.6016, 0), (77e-6, 12, 0.6249, 0), (97e-6, 14, 0.6366, 0)]
    with pytest.raises(macro_search.BenchError, match="3 strobes"):
        macro_search.check_trials(trace)


def test_strobe_kicks():
    # VREF dips 1.2 mV just after the strobe and comes back within 0.05 mV by the next edge
    rise = 57e-6
    times = [rise - 1e-6, rise, rise + 25e-9, rise + 1e-6, rise + 4.9e-6, rise + 5.1e-6]
    vref = [0.5899, 0.5899, 0.5887, 0.58985, 0.58995, 0.5950]
    kicks = macro_search.strobe_kicks({"time": times, "v(vref)": vref}, [(rise, 8, 0.5899, 1)])
    peak, end = kicks[0]
    assert peak == pytest.approx(-1.2e-3)
    assert end == pytest.approx(0.05e-3)


def test_strobe_kicks_without_samples():
    rise = 57e-6
    with pytest.raises(macro_search.BenchError, match="no VREF sample"):
        macro_search.strobe_kicks({"time": [rise - 1e-6, rise, rise + 6e-6],
                                   "v(vref)": [0.59, 0.59, 0.59]}, [(rise, 8, 0.59, 1)])
