#!/usr/bin/env python3
"""Whole-circuit trim search bench."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
TOP = ROOT / "spice" / "keiro_vref.spice"
COSIM = ROOT / "build" / "cosim" / "trim_ctrl_cosim.so"

VTEST = 0.600
CODES = 16
TCTRIM = 4

# Transient timing in seconds
T_TEST_EN = 5e-6
T_START = 36e-6
T_STOP = 190e-6
T_MAX_STEP = 100e-9
DONE_HOLD = 20e-6

SWEEP_SAVED = ["v(vref)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(half)"]
TRAN_SAVED = ["v(vref)", "v(code3_o)", "v(code2_o)", "v(code1_o)", "v(code0_o)", "v(half_o)",
              "v(strobe_o)", "v(done_o)", "v(cmp)", "v(xdut.vg)", "v(xdut.va)"]
END_MARK = "search deck finished"

# Start-up run of the normal-mode circuit, whose end state starts the code sweep
START_SAVED = ["v(xdut.vg)", "v(xdut.va)", "v(xdut.vt)", "v(xdut.vb)", "v(xdut.xibias.vgn)",
               "v(xdut.xibias.vgp)", "v(xdut.xopamp.n1)", "v(xdut.xopamp.n1d)"]
START_STOP = 39e-6
START_END_MARK = "start-up deck finished"

# ngspice lines that void a run
LOG_FAILURES = re.compile(r"Transient op started|Transient op failed|source stepping failed|"
                          r"no convergence|iteration limit|Timestep too small|"
                          r"simulation\(s\) aborted|^\s*Error", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{text}' is not finite")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path.read_text(errors="replace")


def check_log(text, name, end_mark=END_MARK):
    if "Doing analysis" not in text:
        raise BenchError(f"{name}: the log holds no analysis")
    match = LOG_FAILURES.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{name}: simulation failed: {line}")
    if end_mark not in text:
        raise BenchError(f"{name}: the log ends before the deck did")


def read_wrdata(path, scale="time", needed=()):
    """Return a dict of columns from an ngspice wrdata file with one scale and names."""
    lines = read_text(path).splitlines()
    names = lines[0].split() if lines else []
    if not names or names[0] != scale:
        raise BenchError(f"{path}: no column names starting with {scale}")
    missing = [name for name in needed if name not in names]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")
    columns = {name: [] for name in names}
    for row, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path}: line {row} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            columns[name].append(number(field, f"{path} line {row}"))
    if len(columns[scale]) < 2:
        raise BenchError(f"{path}: no data rows")
    return columns


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(4)]


def parse_sweep(columns, vdd):
    """Return VREF for codes 0 to 15 from the DC sweep, checking the code on the pins."""
    codes = columns["v-sweep"]
    if len(codes) != CODES:
        raise BenchError(f"sweep: {len(codes)} operating points, not {CODES}")
    vrefs = []
    for index, code in enumerate(codes):
        if abs(code - index) > 1e-6:
            raise BenchError(f"sweep: point {index} is at code {code}")
        pins = [columns[f"v(code{bit})"][index] for bit in range(4)] + [columns["v(half)"][index]]
        for level, pin in zip(bits_of(index) + [1], pins):
            if abs(pin - level * vdd) > 0.05 * vdd:
                raise BenchError(f"sweep: code {index} reads code0 to code3 and half as {pins}")
        vrefs.append(columns["v(vref)"][index])
    return vrefs


def pick_ideal_code(vrefs, target=VTEST):
    """Return the code whose VREF is nearest the target, the lower one on a tie."""
    return min(range(len(vrefs)), key=lambda code: (abs(vrefs[code] - target), code))


def lsb_of(vrefs):
    lsb = (vrefs[-1] - vrefs[0]) / (len(vrefs) - 1)
    if not lsb > 0:
        raise BenchError(f"sweep: trim step {lsb * 1e3:.4g} mV is not positive")
    return lsb


def target_error_lsb(vref, lsb, target=VTEST):
    return abs(vref - target) / lsb


def value_at(times, values, at):
    """Return the last sample at or before the given time."""
    index = max(i for i, t in enumerate(times) if t <= at)
    return values[index]


def edges(times, values, threshold, rising=True):
    """Return the interpolated times at which a signal crosses the threshold."""
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - threshold, values[i] - threshold
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def logic_level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"{what} sits at {value:.3f} V, between logic levels")


def search_result(waves, vdd, t_stop=T_STOP):
    """Return VREF, code and the DONE rise time at the end of the transient."""
    times = waves["time"]
    if times[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {times[-1] * 1e6:.3f} us, not {t_stop * 1e6:.3f} us")

    # Find DONE and check that it held to the end
    done = waves["v(done_o)"]
    rises = edges(times, done, vdd / 2)
    if not rises:
        raise BenchError("DONE never rose")
    done_rise = rises[-1]
    if logic_level(done[-1], vdd, "DONE at the end") != 1:
        raise BenchError(f"DONE rose at {done_rise * 1e6:.2f} us and fell again")
    if times[-1] - done_rise < DONE_HOLD:
        raise BenchError(f"DONE high only {(times[-1] - done_rise) * 1e6:.2f} us at the end")

    # Read the code from the bridged logic outputs
    code = 0
    for bit in range(4):
        code |= logic_level(waves[f"v(code{bit}_o)"][-1], vdd, f"code{bit} at the end") << bit
    if logic_level(waves["v(half_o)"][-1], vdd, "half at the end") != 1:
        raise BenchError("half is low at the end of the search")
    return {"vref": waves["v(vref)"][-1], "code": code, "done_rise": done_rise}


def search_trace(waves, vdd):
    """Return one row for each strobe: time, code, VREF on the tap and cmp before the strobe ends."""
    times = waves["time"]
    rows = []
    for rise, fall in zip(edges(times, waves["v(strobe_o)"], vdd / 2),
                          edges(times, waves["v(strobe_o)"], vdd / 2, rising=False)):
        code = sum((value_at(times, waves[f"v(code{bit}_o)"], rise) > vdd / 2) << bit
                   for bit in range(4))
        rows.append((rise, code, value_at(times, waves["v(vref)"], rise),
                     value_at(times, waves["v(cmp)"], fall - 100e-9)))
    return rows


def us(seconds):
    return f"{seconds * 1e6:.6g}u"


def deck_netlist(title, header, netlist, vdd, temp, vtest=VTEST, guesses=None):
    """Return the lines of the search deck up to its control block."""
    ties = ["vdd" if (TCTRIM >> bit) & 1 else "0" for bit in range(3)]
    lines = f"""{title}
.include {header}
.include {netlist}
.include {TOP}

* supply ramp, held up by VHOLD for the sweep
VRAMP sup_ramp 0 PWL(0 0 10u {{vdd}})
VHOLD sup_held sup_ramp 0
RSUP sup_held vdd 1

* tester pins through 1 kOhm
VTE te_s 0 PWL(0 0 {us(T_TEST_EN)} 0 {us(T_TEST_EN + 50e-9)} {{vdd}})
RTE te_s te 1k
VSTART start_s 0 PWL(0 0 {us(T_START)} 0 {us(T_START + 50e-9)} {{vdd}} {us(T_START + 3e-6)} {{vdd}} {us(T_START + 3.05e-6)} 0)
RSTART start_s start 1k
VCLK clk_s 0 PULSE(0 {{vdd}} 5u 50n 50n 4.95u 10u)
RCLK clk_s clk 1k
VVTEST vtest_s 0 {vtest:.6g}
RVTEST vtest_s vtest 1k

* TCTRIM and OTRIM tied through 1 kOhm
RTC0 {ties[0]} tc0 1k
RTC1 {ties[1]} tc1 1k
RTC2 {ties[2]} tc2 1k
ROT3 0 ot3 1k
ROT2 0 ot2 1k
ROT1 0 ot1 1k
ROT0 0 ot0 1k

* bridges into the logic
ain [clk te start ot3 ot2 ot1 ot0 cmp] [clk_d te_d start_d ot3_d ot2_d ot1_d ot0_d cmp_d] bridge_in
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* search logic, vectors MSB first
alogic [ot3_d ot2_d ot1_d ot0_d cmp_d start_d te_d clk_d]
+ [done_d strobe_d half_d code3_d code2_d code1_d code0_d] trim_logic
.model trim_logic d_cosim simulation="{COSIM}"

* bridges out of the logic, each a cell output through 1 kOhm
aout [code3_d code2_d code1_d code0_d half_d strobe_d done_d]
+ [code3_o code2_o code1_o code0_o half_o strobe_o done_o] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

* The logic's outputs stay low in a DC analysis, so for the sweep these sources
* add the code of VKCODE and a high half-step select to them. VFORCE is set to
* 0 V before the transient, which leaves the logic alone on the pins.
VFORCE force 0 0
VKCODE kcode 0 0
""".splitlines()
    for bit in range(4):
        lines.append(f"BF{bit} code{bit}_f code{bit}_o V = v(force) * (floor((v(kcode) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(kcode) + 0.5) / {2 ** (bit + 1)}))")
    lines += f"""BFH half_f half_o V = v(force)
RC3 code3_f code3 1k
RC2 code2_f code2 1k
RC1 code1_f code1 1k
RC0 code0_f code0 1k
RH half_f half 1k
RS strobe_o cclk 1k
RD done_o done 1k
CD done 0 10f

* macro
XDUT vdd 0 te vtest tc0 tc1 tc2 code0 code1 code2 code3 half cclk cmp vref keiro_vref

* VREF load, a CMOS input and 1 pF
CL vref 0 1p
XLN vref_lo vref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP vref_lo vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cmp load, a minimum gate
XCN cmp_lo cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP cmp_lo cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84

""".splitlines()
    if guesses is not None:
        lines += nodeset_lines(vdd, guesses)
    return lines


def nodeset_lines(vdd, guesses):
    """Return the .nodeset of the first DC point from a start-up run's end state."""
    missing = [node for node in START_SAVED if node not in guesses]
    if missing:
        raise BenchError(f"start-up guesses lack {', '.join(missing)}")
    lines = ["",
             "* Start the first DC point from the end state of the normal-mode start-up run, with",
             "* the start-up released. Fixed guesses missed the point at some supplies, temperatures",
             "* and test-pin levels, where gmin and source stepping then failed."]
    values = [f"{node}={guesses[node]:.6g}" for node in START_SAVED]
    values[4:4] = [f"v(xdut.run)={vdd:g}", "v(xdut.xstart.hold)=0"]
    lines.append(".nodeset " + " ".join(values[:4]))
    lines += ["+ " + " ".join(values[4:7]), "+ " + " ".join(values[7:])]
    return lines


def write_start_deck(path, header, netlist, vdd, temp, vtest=VTEST):
    """Write the start-up run: the supply ramps from 0 V with TEST_EN low, as in the search."""
    lines = deck_netlist("* Normal-mode start-up ahead of the code sweep", header, netlist, vdd, temp,
                         vtest)
    lines += f"""
.control
save {' '.join(START_SAVED)}
tran {T_MAX_STEP * 1e9:g}n {us(START_STOP)} 0 {T_MAX_STEP * 1e9:g}n
set wr_singlescale
set wr_vecnames
wrdata start.dat {' '.join(START_SAVED)}
echo "{START_END_MARK}"
.endc
.end
""".splitlines()
    Path(path).write_text("\n".join(lines) + "\n")


def start_guesses(folder, header, netlist, vdd, temp, vtest=VTEST):
    """Run the normal-mode start-up and return its end state as DC guesses."""
    folder = Path(folder)
    deck = folder / "start.sp"
    write_start_deck(deck, header, netlist, vdd, temp, vtest)
    run_ngspice(deck, folder / "start.log", folder, START_END_MARK)
    waves = read_wrdata(folder / "start.dat", "time", START_SAVED)
    if waves["time"][-1] < START_STOP * (1 - 1e-6):
        raise BenchError(f"start-up run stopped at {waves['time'][-1] * 1e6:.3f} us")
    return {node: waves[node][-1] for node in START_SAVED}


def write_deck(path, header, netlist, vdd, temp, vtest=VTEST, guesses=None):
    lines = deck_netlist("* Whole-circuit trim search at one corner", header, netlist, vdd, temp, vtest,
                         guesses)
    lines += f"""
.control
* sweep the output code in normal mode
alter vhold dc = {vdd}
alter vforce dc = {vdd}
dc vkcode 0 {CODES - 1} 1
set wr_singlescale
set wr_vecnames
wrdata sweep.dat {' '.join(SWEEP_SAVED)}

* Release the pins and search from the settled normal-mode point, with the supply
* held and its ramp removed. The start-up from a dead supply is the start-up rows' part.
alter vforce dc = 0
alter @vramp[pwl] = [ 0 0 1 0 ]
save {' '.join(TRAN_SAVED)}
tran {T_MAX_STEP * 1e9:g}n {us(T_STOP)} 0 {T_MAX_STEP * 1e9:g}n
wrdata tran.dat {' '.join(TRAN_SAVED)}
echo "{END_MARK}"
.endc
.end
""".splitlines()
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(deck, log, folder, end_mark=END_MARK):
    with open(log, "w") as out:
        # Line-buffer ngspice, so its warnings stay next to the step that raised them
        command = ["ngspice", "-b", str(deck)]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL"] + command
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise BenchError(f"cannot run ngspice: {error}") from None
    text = read_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with status {result.returncode}, see {log}")
    check_log(text, Path(log).name, end_mark)
    return text


def test_pin_level():
    """Return the test-pin level in volts, 600 mV unless the row sets vtest."""
    text = os.environ.get("SIGNOFF_VTEST")
    if text is None:
        return VTEST
    level = number(text, "SIGNOFF_VTEST")
    if not 0.3 < level < 0.9:
        raise BenchError(f"SIGNOFF_VTEST {text} V lies outside 0.3 V to 0.9 V")
    return level


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    started = time.monotonic()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = number(env["SIGNOFF_VDD"], "SIGNOFF_VDD")
    temp = number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    vtest = test_pin_level()
    if not COSIM.is_file():
        raise BenchError(f"no logic library {COSIM}: run make cosim")
    if not TOP.is_file():
        raise BenchError(f"no macro top {TOP}")

    # Start the circuit in normal mode, then sweep and search from its end state
    header = Path(env["SIGNOFF_HEADER"]).resolve()
    netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
    print(f"search: normal-mode start-up to {START_STOP * 1e6:g} us for the sweep's first point",
          flush=True)
    guesses = start_guesses(folder, header, netlist, vdd, temp, vtest)
    deck = folder / "search.sp"
    write_deck(deck, header, netlist, vdd, temp, vtest, guesses)
    print(f"search: {corner} at {vdd} V and {temp} C, test pin at {vtest * 1e3:g} mV, "
          f"mismatch seed {seed}, running {deck.name}", flush=True)
    run_ngspice(deck, folder / "search.log", folder)

    # Read the sweep
    vrefs = parse_sweep(read_wrdata(folder / "sweep.dat", "v-sweep", SWEEP_SAVED), vdd)
    lsb = lsb_of(vrefs)
    ideal = pick_ideal_code(vrefs, vtest)
    if any(b <= a for a, b in zip(vrefs, vrefs[1:])):
        print("search: note, VREF is not monotonic in the code")

    # Read the search
    waves = read_wrdata(folder / "tran.dat", "time", TRAN_SAVED)
    result = search_result(waves, vdd)
    times = waves["time"]
    print(f"search: DONE rose at {result['done_rise'] * 1e6:.2f} us")
    for rise, code, vref, cmp in search_trace(waves, vdd):
        print(f"search: strobe at {rise * 1e6:.2f} us, code {code}, tap {vref * 1e3:.2f} mV, "
              f"cmp {logic_level(cmp, vdd, 'cmp')}")
    offset = (result["vref"] - vrefs[result["code"]]) * 1e3
    print(f"search: VREF at the end is {offset:.3f} mV from the sweep's code {result['code']}")
    for node in ("v(xdut.vg)", "v(xdut.va)"):
        print(f"search: {node} {value_at(times, waves[node], T_TEST_EN):.4f} V at "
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
    }
    figures.update({f"vref_code{code}_mv": vref * 1e3 for code, vref in enumerate(vrefs)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"search: finished in {time.monotonic() - started:.1f} s, "
          f"ngspice used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
