#!/usr/bin/env python3
"""Trim search on the extracted macro."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from search import (BenchError, CODES, VTEST, bits_of, environment, lsb_of, logic_level,  # noqa: E402
                    number, pick_ideal_code, read_wrdata, run_ngspice, search_result, search_trace,
                    target_error_lsb, test_pin_level, us, value_at)

TCTRIM = 4

# Transient timing in seconds
T_TEST_EN = 1e-6
T_START = 21e-6
T_CLK = 22e-6
T_STOP = 143e-6
T_MAX_STEP = 500e-9
T_EDGE = 2e-9
CLK_PERIOD = 10e-6

# Corners of the pin waveforms through and after each edge
EDGE_STEP = 0.4e-9
EDGE_SETTLE = 2.4e-9

SWEEP_SAVED = ["v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(xdut.half)", "v(vref)"]
TRAN_SAVED = ["v(vref)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(done)",
              "v(xdut.half)", "v(xdut.cclk)", "v(xdut.cmp)", "v(xdut.vg)", "v(xdut.va)"]
END_MARK = "macro search deck finished"

# Names that the search bench's readers expect
AS_SEARCH = {"v(code0)": "v(code0_o)", "v(code1)": "v(code1_o)", "v(code2)": "v(code2_o)",
             "v(code3)": "v(code3_o)", "v(done)": "v(done_o)", "v(xdut.half)": "v(half_o)",
             "v(xdut.cclk)": "v(strobe_o)", "v(xdut.cmp)": "v(cmp)"}


def edge_points(at, low, high):
    """Return the corners of one edge, dense through the edge and the logic's response."""
    points = [(at, low)]
    steps = round(T_EDGE / EDGE_STEP)
    points += [(at + step * EDGE_STEP, low + (high - low) * step / steps) for step in range(1, steps + 1)]
    points += [(at + T_EDGE + step * EDGE_STEP, high) for step in range(1, round(EDGE_SETTLE / EDGE_STEP) + 1)]
    return points


def pwl(points):
    """Return a PWL source's value list, four corners to a line."""
    pairs = [f"{t * 1e6:.5f}u {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def pin_waves(vdd, t_stop):
    """Return the corners of TEST_EN, START and CLK."""
    test_en = [(0, 0)] + edge_points(T_TEST_EN, 0, vdd)
    start = [(0, 0)] + edge_points(T_START, 0, vdd) + edge_points(T_START + 3e-6, vdd, 0)
    clock = [(0, 0)]
    rise = T_CLK
    while rise < t_stop:
        clock += edge_points(rise, 0, vdd) + edge_points(rise + CLK_PERIOD / 2, vdd, 0)
        rise += CLK_PERIOD
    return pwl(test_en), pwl(start), pwl(clock)


def nodeset_lines(vdd):
    """Return guesses of the normal-mode point, the extracted names of benches/nodeset.inc."""
    return [f".nodeset v(xdut.vg)={vdd - 1.28:.4g} v(xdut.va)=0.7 v(xdut.vt)=0.7 v(xdut.vb)=0.7",
            f"+ v(xdut.run)={vdd:g} v(xdut.xstart_hold)=0",
            f"+ v(xdut.xibias_vgn)=0.53 v(xdut.xibias_vgp)={vdd - 0.77:.4g}",
            f"+ v(xdut.xopamp_n1)={vdd - 0.64:.4g} v(xdut.xopamp_n1d)={vdd - 0.6:.4g}"]


def write_deck(path, header, netlist, vdd, vtest=VTEST, t_stop=T_STOP):
    ties = [vdd if (TCTRIM >> bit) & 1 else 0 for bit in range(3)]
    high = f"{vdd:g}"
    test_en, start, clock = pin_waves(vdd, t_stop)
    lines = f"""* Trim search on the extracted macro
.include {header}
.include {netlist}

* supply through 1 Ohm
VSUP vsup 0 {high}
RSUP vsup vdd 1

* tester pins through 1 kOhm with 2 ns edges
* The tester starts CLK with the search, so the comparator's power-up costs no clock edges.
* Each edge carries corners every 0.4 ns through the edge and 2.4 ns after it. They hold the
* time step short while the flops switch: with longer steps the integration let latches in
* the standard cells flip away from their clock edges.
VTE te_s 0 {test_en}
RTE te_s te 1k
VSTART start_s 0 {start}
RSTART start_s start 1k
VCLK clk_s 0 {clock}
RCLK clk_s clk 1k
VVTEST vtest_s 0 {vtest:.6g}
RVTEST vtest_s vtest 1k

* TCTRIM tied through 1 kOhm
VTC tc_s 0 {high}
RTC0 {'tc_s' if ties[0] else '0'} tc0 1k
RTC1 {'tc_s' if ties[1] else '0'} tc1 1k
RTC2 {'tc_s' if ties[2] else '0'} tc2 1k

* OTRIM through 1 kOhm, set by VKCODE for the code sweep
VKCODE kcode 0 0
""".splitlines()
    for bit in range(4):
        lines += [f"BOT{bit} ot{bit}_s 0 V = {high} * (floor((v(kcode) + 0.5) / {2 ** bit})"
                  f" - 2 * floor((v(kcode) + 0.5) / {2 ** (bit + 1)}))",
                  f"ROT{bit} ot{bit}_s ot{bit} 1k"]
    lines += f"""
* macro
XDUT vdd 0 clk te start vtest ot0 ot1 ot2 ot3 tc0 tc1 tc2 vref code0 code1 code2 code3 done
+ keiro_vref_macro

* VREF load, a CMOS input and 1 pF
CL vref 0 1p
XLN vref_lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP vref_lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output loads, a tester input each
CC0 code0 0 10f
CC1 code1 0 10f
CC2 code2 0 10f
CC3 code3 0 10f
CD done 0 10f

""".splitlines()
    lines += nodeset_lines(vdd)
    step = f"{T_MAX_STEP * 1e9:g}n"
    lines += f"""
.control
* sweep OTRIM in normal mode
dc vkcode 0 {CODES - 1} 1
set wr_singlescale
set wr_vecnames
wrdata sweep.dat {' '.join(SWEEP_SAVED)}

* search from the normal-mode point with OTRIM at 0
save {' '.join(TRAN_SAVED)}
tran {step} {us(t_stop)} 0 {step}
wrdata tran.dat {' '.join(TRAN_SAVED)}
echo "{END_MARK}"
.endc
.end
""".splitlines()
    Path(path).write_text("\n".join(lines) + "\n")


def parse_sweep(columns, vdd):
    """Return VREF for OTRIM 0 to 15, checking that CODE follows OTRIM and half is high."""
    codes = columns["v-sweep"]
    if len(codes) != CODES:
        raise BenchError(f"sweep: {len(codes)} operating points, not {CODES}")
    vrefs = []
    for index, code in enumerate(codes):
        if abs(code - index) > 1e-6:
            raise BenchError(f"sweep: point {index} is at code {code}")
        pins = [columns[f"v(code{bit})"][index] for bit in range(4)] + [columns["v(xdut.half)"][index]]
        for level, pin in zip(bits_of(index) + [1], pins):
            if abs(pin - level * vdd) > 0.05 * vdd:
                raise BenchError(f"sweep: OTRIM {index} reads CODE0 to CODE3 and half as {pins}")
        vrefs.append(columns["v(vref)"][index])
    return vrefs


def as_search(waves):
    """Rename the saved vectors to the names that the search bench's readers use."""
    return {AS_SEARCH.get(name, name): values for name, values in waves.items()}


def check_trials(trace):
    """Check that each strobe tries the code that the previous decision leads to."""
    expected = 8
    for index, (rise, code, _, cmp) in enumerate(trace):
        if code != expected:
            raise BenchError(f"strobe {index + 1} at {rise * 1e6:.2f} us tried code {code}, "
                             f"not {expected}")
        bit = 8 >> index
        expected = (code & ~bit if cmp else code) | (bit >> 1)
    if len(trace) != 4:
        raise BenchError(f"{len(trace)} strobes, not 4")


def strobe_kicks(waves, trace):
    """Return, for each strobe, VREF's largest move and its move at the logic's next edge.

    Both are taken against VREF at the strobe's rise, over the half clock period in which the
    code and half stay put; the next edge is read 20 ns before the logic moves them.
    """
    times, vref = waves["time"], waves["v(vref)"]
    kicks = []
    for rise, _, before, _ in trace:
        end = rise + CLK_PERIOD / 2 - 20e-9
        window = [v for t, v in zip(times, vref) if rise < t <= end]
        if not window:
            raise BenchError(f"no VREF sample in the half period after the strobe at {rise * 1e6:.2f} us")
        peak = max(window, key=lambda v: abs(v - before)) - before
        kicks.append((peak, value_at(times, vref, end) - before))
    return kicks


def main():
    started = time.monotonic()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = number(env["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vtest = test_pin_level()

    # Sweep and search in one run
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    deck = folder / "macro_search.sp"
    write_deck(deck, header, netlist, vdd, vtest)
    print(f"macro_search: {corner} at {vdd} V and {temp} C, test pin at {vtest * 1e3:g} mV, "
          f"running {deck.name}", flush=True)
    run_ngspice(deck, folder / "macro_search.log", folder, END_MARK)

    # Read the sweep
    vrefs = parse_sweep(read_wrdata(folder / "sweep.dat", "v-sweep", SWEEP_SAVED), vdd)
    lsb = lsb_of(vrefs)
    ideal = pick_ideal_code(vrefs, vtest)
    if any(b <= a for a, b in zip(vrefs, vrefs[1:])):
        print("macro_search: note, VREF is not monotonic in the code")

    # Read the search
    waves = as_search(read_wrdata(folder / "tran.dat", "time", TRAN_SAVED))
    result = search_result(waves, vdd, T_STOP)
    times = waves["time"]
    print(f"macro_search: DONE rose at {result['done_rise'] * 1e6:.2f} us")
    trace = [(rise, code, vref, logic_level(cmp, vdd, "cmp"))
             for rise, code, vref, cmp in search_trace(waves, vdd)]
    for rise, code, vref, cmp in trace:
        print(f"macro_search: strobe at {rise * 1e6:.2f} us, code {code}, tap {vref * 1e3:.2f} mV, "
              f"cmp {cmp}")
    check_trials(trace)
    kicks = strobe_kicks(waves, trace)
    for (rise, *_), (peak, end) in zip(trace, kicks):
        print(f"macro_search: strobe at {rise * 1e6:.2f} us moves VREF by {peak * 1e3:+.3f} mV at most, "
              f"{end * 1e3:+.3f} mV at the logic's next edge")
    offset = (result["vref"] - vrefs[result["code"]]) * 1e3
    print(f"macro_search: VREF at the end is {offset:.3f} mV from the sweep's code {result['code']}")
    for node in ("v(xdut.vg)", "v(xdut.va)"):
        print(f"macro_search: {node} {value_at(times, waves[node], T_TEST_EN):.4f} V at "
              f"{T_TEST_EN * 1e6:.0f} us, {waves[node][-1]:.4f} V at the end")

    # Print the figures
    figures = {
        "vref_mv": result["vref"] * 1e3,
        "code": result["code"],
        "ideal_code": ideal,
        "code_err": abs(result["code"] - ideal),
        "target_err_lsb": target_error_lsb(result["vref"], lsb, vtest),
        "done": 1,
        "lsb_mv": lsb * 1e3,
        "done_us": result["done_rise"] * 1e6,
        "strobe_kick_mv": max(abs(peak) for peak, _ in kicks) * 1e3,
        "strobe_kick_end_mv": max(abs(end) for _, end in kicks) * 1e3,
    }
    figures.update({f"vref_code{code}_mv": vref * 1e3 for code, vref in enumerate(vrefs)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"macro_search: finished in {time.monotonic() - started:.1f} s, "
          f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"macro_search: {error}", file=sys.stderr)
        sys.exit(1)
