#!/usr/bin/env python3
"""Trimmed VREF over temperature."""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402
from search import BenchError  # noqa: E402

SEARCH_TEMP = 27.0
TEMP_START = -30.0
TEMP_STOP = 100.0
TEMP_STEP = 5.0
LEG_START = 25.0
CURVE = "trim_temp.csv"
CURVE_COLUMNS = ["temp_c", "code", "vref_mv"]

TEMP_SAVED = ["v(vref)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(half)"]
TEMP_END_MARK = "temperature deck finished"
COLD_LEG = "temperature_cold.dat"
HOT_LEG = "temperature_hot.dat"

ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


def sweep_temperatures():
    count = round((TEMP_STOP - TEMP_START) / TEMP_STEP) + 1
    return [TEMP_START + TEMP_STEP * index for index in range(count)]


def write_search_header(path, header):
    # A later .temp line wins in ngspice, so this one overrides the corner's temperature
    Path(path).write_text(f"* Corner header with the search at {SEARCH_TEMP:g} C\n"
                          f".include {header}\n.temp {SEARCH_TEMP:g}\n")


def check_search_temperature(text):
    temps = [search.number(value, "analysis temperature") for value in ANALYSIS_TEMP.findall(text)]
    if not temps or any(abs(temp - SEARCH_TEMP) > 1e-6 for temp in temps):
        raise BenchError(f"search.log: analyses ran at {temps} C, not {SEARCH_TEMP:g} C alone")


def write_temperature_deck(path, header, netlist, vdd, code, guesses):
    lines = search.deck_netlist("* Trimmed VREF over temperature at one corner", header, netlist,
                                vdd, SEARCH_TEMP, guesses=guesses)
    lines += f"""
* Tighten reltol to 1e-5, as in the tempco deck, so that the curve has no steps
.option itl1=500 itl2=500 reltol=1e-5

.control
* hold the found code in normal mode
alter vhold dc = {vdd}
alter vforce dc = {vdd}
alter vkcode dc = {code}
set wr_singlescale
set wr_vecnames
save {' '.join(TEMP_SAVED)}

* Sweep out from 25 C in two legs. A sweep that began at -30 C needed source
* stepping at tt, and its first point failed after another analysis.
dc temp {LEG_START:g} {TEMP_START:g} {-TEMP_STEP:g}
wrdata {COLD_LEG} {' '.join(TEMP_SAVED)}
dc temp {LEG_START:g} {TEMP_STOP:g} {TEMP_STEP:g}
wrdata {HOT_LEG} {' '.join(TEMP_SAVED)}
echo "{TEMP_END_MARK}"
.endc
.end
""".splitlines()
    Path(path).write_text("\n".join(lines) + "\n")


def join_legs(cold, hot):
    """Return the columns of both legs in rising temperature."""
    scale = "temp-sweep"
    if set(cold) != set(hot) or cold[scale][0] != hot[scale][0]:
        raise BenchError("the cold and hot legs do not start at the same point with the same columns")
    return {name: cold[name][::-1] + hot[name][1:] for name in cold}


def parse_temperature_sweep(columns, code, vdd):
    """Return VREF at each temperature of the grid, checking the code on the pins."""
    temps = columns["temp-sweep"]
    expected = sweep_temperatures()
    if len(temps) != len(expected):
        raise BenchError(f"temperature sweep: {len(temps)} points, not {len(expected)}")
    levels = search.bits_of(code) + [1]
    names = [f"v(code{bit})" for bit in range(4)] + ["v(half)"]
    for index, (temp, wanted) in enumerate(zip(temps, expected)):
        if abs(temp - wanted) > 1e-6:
            raise BenchError(f"temperature sweep: point {index} is at {temp:g} C, not {wanted:g} C")
        pins = [columns[name][index] for name in names]
        if any(abs(pin - level * vdd) > 0.05 * vdd for level, pin in zip(levels, pins)):
            raise BenchError(f"temperature sweep: at {temp:g} C code0 to code3 and half read "
                             f"{pins}, not code {code}")
    return list(columns["v(vref)"])


def write_curve(path, code, vrefs):
    lines = [",".join(CURVE_COLUMNS)]
    lines += [f"{temp:g},{code},{vref * 1e3:.4f}" for temp, vref in zip(sweep_temperatures(), vrefs)]
    Path(path).write_text("\n".join(lines) + "\n")


def trimmed_curve(folder, header, netlist, vdd, label="trim_temp"):
    """Search at 27 C, hold the code and sweep temperature; return the code and the curve."""
    folder = Path(folder)

    # Search at 27 C
    search_header = folder / "header_search.spice"
    write_search_header(search_header, header)
    print(f"{label}: normal-mode start-up at {SEARCH_TEMP:g} C for the first DC point", flush=True)
    guesses = search.start_guesses(folder, search_header, netlist, vdd, SEARCH_TEMP)
    deck = folder / "search.sp"
    search.write_deck(deck, search_header, netlist, vdd, SEARCH_TEMP, guesses=guesses)
    check_search_temperature(search.run_ngspice(deck, folder / "search.log", folder))
    vrefs = search.parse_sweep(search.read_wrdata(folder / "sweep.dat", "v-sweep", search.SWEEP_SAVED),
                               vdd)
    result = search.search_result(search.read_wrdata(folder / "tran.dat", "time", search.TRAN_SAVED),
                                  vdd)
    code = result["code"]
    ideal = search.pick_ideal_code(vrefs)
    print(f"{label}: DONE rose at {result['done_rise'] * 1e6:.2f} us on code {code} "
          f"(ideal {ideal}), VREF {result['vref'] * 1e3:.3f} mV", flush=True)

    # Sweep temperature with the code held
    deck = folder / "temperature.sp"
    write_temperature_deck(deck, search_header, netlist, vdd, code, guesses)
    print(f"{label}: sweeping {TEMP_START:g} C to {TEMP_STOP:g} C on code {code}", flush=True)
    search.run_ngspice(deck, folder / "temperature.log", folder, TEMP_END_MARK)
    legs = [search.read_wrdata(folder / name, "temp-sweep", TEMP_SAVED) for name in (COLD_LEG, HOT_LEG)]
    curve = parse_temperature_sweep(join_legs(*legs), code, vdd)
    return {"code": code, "ideal": ideal, "vref_search": result["vref"], "sweep": vrefs,
            "curve": curve}


def main():
    started = time.monotonic()
    env = search.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = search.number(env["SIGNOFF_VDD"], "SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    if not search.COSIM.is_file():
        raise BenchError(f"no logic library {search.COSIM}: run make cosim")

    print(f"trim_temp: {corner} at {vdd} V, mismatch seed {seed}, searching at {SEARCH_TEMP:g} C",
          flush=True)
    trimmed = trimmed_curve(folder, Path(env["SIGNOFF_HEADER"]).resolve(),
                            Path(env["SIGNOFF_NETLIST"]).resolve(), vdd)
    code, ideal, curve = trimmed["code"], trimmed["ideal"], trimmed["curve"]
    write_curve(folder / CURVE, code, curve)
    for temp, vref in zip(sweep_temperatures(), curve):
        print(f"trim_temp: {temp:6g} C  {vref * 1e3:.3f} mV")

    # Print the figures
    print(f"code = {code}")
    print(f"code_err = {abs(code - ideal)}")
    print(f"vref_search_mv = {trimmed['vref_search'] * 1e3:.6g}")
    for vref in curve:
        print(f"vref_mv = {vref * 1e3:.6g}")
    print(f"err_mv = {max(abs(vref - search.VTEST) for vref in curve) * 1e3:.6g}")
    print(f"trim_temp: finished in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_temp: {error}", file=sys.stderr)
        sys.exit(1)
