"""Block runs and parameters of the real-number model."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402
from search import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "bgr_core.spice"
MODEL = ROOT / "model" / "keiro_vref_model.sv"
TESTBENCH = ROOT / "model" / "keiro_vref_tb.sv"
TRIM_CTRL = ROOT / "rtl" / "trim_ctrl.sv"

K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T0_C = 27.0

KEYS = ["t0_c", "ru_ohm", "ru_a1_per_c", "ru_a2_per_c2", "is0_a", "xti", "eg_v", "ideality",
        "ratio_eff", "vos0_v", "vos_tc_v_per_c", "mirror_e2", "mirror_e3", "mirror_g_per_v",
        "mirror_vdd_v", "ratio_tc_per_c"]

# String lengths in res_unit units, as keiro_vref_model.sv counts them
R2_UNITS = 105.0
R1_BASE_UNITS = 10.0
R1_TOP_UNITS = 11.75
ROUT_UNITS = 47.0
QUARTER = 0.25
STRING_TOP_UNITS = ROUT_UNITS + QUARTER * 33
TCTRIM = 4
OTRIM = 8
Q2_STEPS = 60
LEG_STEPS = 56

# Block-run grids
RES_CURRENT = 5e-6
PNP_CURRENTS = (0.25e-6, 0.8e-6, 2.8e-6)
PNP_TEMPS = (-30.0, 27.0, 100.0)
SWEEP_START, SWEEP_STOP, SWEEP_STEP = -30.0, 100.0, 5.0
PASSIVE_STEP = 1.0
OPAMP_TEMPS = (-30.0, 100.0)
OTHER_VDD = {1.6: 2.0, 1.8: 2.0, 2.0: 1.6}
VG_STEP = 0.5e-3
VG_SPAN = (0.6, 1.6)
RATIO_SPREAD = 0.01
LEVEL_ITERATIONS = 3
LEVEL_TOLERANCE = (0.002, 0.5e-3)

BLOCK_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 itl1=500 itl2=500"
END_MARK = "model block deck finished"
VALUE_LINE = re.compile(r"^model_value (\S+) (\S+)\s*$", re.MULTILINE)


# Netlist sizes

def core_lines(path=CORE):
    """Return the lines of the core's netlist with continuation lines joined."""
    lines = []
    for raw in search.read_text(path).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_body(lines, name):
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line.split("$", 1)[0].strip())
    raise BenchError(f"no complete subcircuit {name} in {CORE.name}")


def unit_resistor(path=CORE):
    """Return the kit device line of res_unit as (model, parameters)."""
    body = [line for line in subckt_body(core_lines(path), "res_unit") if line and line[0] != "*"]
    if len(body) != 1:
        raise BenchError(f"res_unit holds {len(body)} devices, not one")
    words = body[0].split()
    if len(words) < 6 or words[4] != "sky130_fd_pr__res_high_po":
        raise BenchError(f"res_unit is not one sky130_fd_pr__res_high_po: {body[0]}")
    return words[4], " ".join(words[5:])


MIRROR_DEVICES = {"XM1": "va", "XM1C": "va", "XM2": "vb", "XM2C": "vb", "XM3": "rout_top",
                  "XM3C": "rout_top"}
MIRROR_DRAINS = {"va": "da", "vb": "db", "rout_top": "dtop"}


def mirror_devices(path=CORE):
    """Return the six mirror lines of the core, renamed onto the mirror deck's nodes."""
    found = {}
    for line in subckt_body(core_lines(path), "bgr_core"):
        words = line.split()
        if words and words[0] in MIRROR_DEVICES:
            found[words[0]] = words
    missing = sorted(set(MIRROR_DEVICES) - set(found))
    if missing:
        raise BenchError(f"bgr_core lacks mirror devices {', '.join(missing)}")
    nodes = {"VDD": "vdd", "vg": "vg", "s1": "s1", "s2": "s2", "s3": "s3", **MIRROR_DRAINS}
    lines = []
    for name in MIRROR_DEVICES:
        words = found[name]
        if len(words) < 6 or not all(key in " ".join(words[6:]) for key in ("ad=", "as=", "pd=", "ps=")):
            raise BenchError(f"{name} has no size or junction areas: {' '.join(words)}")
        terminals = words[1:5]
        if terminals[1] != "vg" or terminals[3] != "VDD":
            raise BenchError(f"{name} is not on vg and VDD: {' '.join(words)}")
        if name.endswith("C") and terminals[0] != MIRROR_DEVICES[name]:
            raise BenchError(f"{name} drains to {terminals[0]}, not {MIRROR_DEVICES[name]}")
        try:
            renamed = [nodes[node] for node in terminals]
        except KeyError as error:
            raise BenchError(f"{name} is on an unexpected node {error}") from None
        lines.append(" ".join([name] + renamed + words[5:]))
    return lines


# Model equations, as in keiro_vref_model.sv

def r_unit(p, t_c):
    dt = t_c - p["t0_c"]
    return p["ru_ohm"] * (1.0 + p["ru_a1_per_c"] * dt + p["ru_a2_per_c2"] * dt * dt)


def sat_current(p, t_c):
    t, t0 = t_c + KELVIN, p["t0_c"] + KELVIN
    return p["is0_a"] * (t / t0) ** p["xti"] * math.exp(p["eg_v"] / (K_OVER_Q * t0)
                                                       - p["eg_v"] / (K_OVER_Q * t))


def area_ratio(p, t_c):
    return p["ratio_eff"] * (1 + p["ratio_tc_per_c"] * (t_c - p["t0_c"]))


def vbe(p, current, t_c, area):
    return p["ideality"] * K_OVER_Q * (t_c + KELVIN) * math.log(current / (area * sat_current(p, t_c)))


def vos(p, t_c, part_vos=0.0):
    return p["vos0_v"] + p["vos_tc_v_per_c"] * (t_c - p["t0_c"]) + part_vos


def q2_current(p, v_tap, r1, t_c):
    """Solve VBE2 + IQ2 R1 = v_tap by Newton in ln(I), from above the root."""
    if not v_tap > 0:
        return 0.0
    n_vt = p["ideality"] * K_OVER_Q * (t_c + KELVIN)
    ln_is = math.log(area_ratio(p, t_c) * sat_current(p, t_c))
    x = math.log(v_tap / r1)
    for _ in range(Q2_STEPS):
        current = math.exp(x)
        step = (n_vt * (x - ln_is) + current * r1 - v_tap) / (n_vt + current * r1)
        x -= step
        if abs(step) < 1e-13:
            break
    return math.exp(x)


def core_state(p, iq1, t_c, tc, part_vos=0.0):
    ru = r_unit(p, t_c)
    r2, r1, r1_top = R2_UNITS * ru, (R1_BASE_UNITS + QUARTER * tc) * ru, R1_TOP_UNITS * ru
    va = vbe(p, iq1, t_c, 1.0)
    vt = va - vos(p, t_c, part_vos)
    iq2 = q2_current(p, vt, r1, t_c)
    vb = vt + iq2 * (r1_top - r1)
    i1, i2 = va / r2 + iq1, vb / r2 + iq2
    return {"iq1": iq1, "iq2": iq2, "va": va, "vt": vt, "vb": vb, "i1": i1,
            "error": i2 - i1 * (1.0 + p["mirror_e2"])}


def solve_core(p, t_c, vdd, tc=TCTRIM, code=OTRIM, half=1, part_vos=0.0, part_mirror=0.0):
    """Return the core's working point and tap voltage."""
    low, high = 1e-7, 1e-4
    if core_state(p, low, t_c, tc, part_vos)["error"] <= 0 or core_state(p, high, t_c, tc, part_vos)["error"] >= 0:
        raise BenchError(f"model equations: no working point at {t_c:g} C and TC code {tc}")
    for _ in range(LEG_STEPS):
        mid = math.sqrt(low * high)
        if core_state(p, mid, t_c, tc, part_vos)["error"] > 0:
            low = mid
        else:
            high = mid
    state = core_state(p, math.sqrt(low * high), t_c, tc, part_vos)
    state["i3"] = (state["i1"] * (1.0 + p["mirror_e3"] + part_mirror)
                   * (1.0 + p["mirror_g_per_v"] * (vdd - p["mirror_vdd_v"])))
    state["vref"] = state["i3"] * (ROUT_UNITS + QUARTER * (2 * code + half + 1)) * r_unit(p, t_c)
    state["top"] = state["i3"] * STRING_TOP_UNITS * r_unit(p, t_c)
    return state


# Fits

def fit_resistor(temps, ohms, t0=T0_C):
    """Return Ru, a1 and a2 of R(T) = Ru (1 + a1 dT + a2 dT^2) by least squares."""
    temps, ohms = np.asarray(temps, float), np.asarray(ohms, float)
    if temps.size < 3 or temps.size != ohms.size or np.ptp(temps) <= 0:
        raise BenchError("resistor fit: fewer than three temperatures")
    dt = temps - t0
    basis = np.column_stack([np.ones_like(dt), dt, dt * dt])
    c0, c1, c2 = np.linalg.lstsq(basis, ohms, rcond=None)[0]
    if not c0 > 0:
        raise BenchError(f"resistor fit: unit resistance {c0:g} ohm is not positive")
    return {"ru_ohm": c0, "ru_a1_per_c": c1 / c0, "ru_a2_per_c2": c2 / c0}


def fit_pnp(temps, currents, vbes, t0=T0_C):
    """Return IS0, XTI, EG and n from ln I = ln IS(T) + VBE/(n VT) by least squares."""
    temps, currents, vbes = (np.asarray(x, float) for x in (temps, currents, vbes))
    if temps.size != currents.size or temps.size != vbes.size:
        raise BenchError("pnp fit: columns of unequal length")
    if len(set(temps.tolist())) < 3 or len(set(currents.tolist())) < 2:
        raise BenchError("pnp fit: needs three temperatures and two currents")
    if np.any(currents <= 0):
        raise BenchError("pnp fit: a current is not positive")
    kelvin, kelvin0 = temps + KELVIN, t0 + KELVIN
    vt, vt0 = K_OVER_Q * kelvin, K_OVER_Q * kelvin0
    basis = np.column_stack([np.ones_like(kelvin), np.log(kelvin / kelvin0), 1 / vt0 - 1 / vt, vbes / vt])
    ln_is0, xti, eg, slope = np.linalg.lstsq(basis, np.log(currents), rcond=None)[0]
    if not slope > 0:
        raise BenchError(f"pnp fit: ideality slope {slope:g} is not positive")
    return {"is0_a": math.exp(ln_is0), "xti": xti, "eg_v": eg, "ideality": 1 / slope}


def ratio_from(vbe1, vbe2, temps, ideality):
    """Return exp((VBE1 - VBE2)/(n VT)) for each pair."""
    return [math.exp((v1 - v2) / (ideality * K_OVER_Q * (t + KELVIN)))
            for v1, v2, t in zip(vbe1, vbe2, temps)]


def fit_ratio(ratios, spread=RATIO_SPREAD):
    """Return the geometric mean of the ratios, failing if they are not constant."""
    if not ratios:
        raise BenchError("area ratio: no points")
    if min(ratios) <= 1:
        raise BenchError(f"area ratio: {min(ratios):.4g} is not above 1")
    mean = math.exp(sum(math.log(r) for r in ratios) / len(ratios))
    if (max(ratios) - min(ratios)) / mean > spread:
        raise BenchError(f"area ratio: {min(ratios):.4f} to {max(ratios):.4f} is not constant "
                         f"within {spread:.0%}")
    return mean


def fit_ratio_line(temps, ratios, t0=T0_C):
    """Return the area ratio at t0 and its relative slope from a line through the points."""
    temps, ratios = np.asarray(temps, float), np.asarray(ratios, float)
    if temps.size < 2 or temps.size != ratios.size or np.ptp(temps) <= 0:
        raise BenchError("area ratio: needs two temperatures")
    slope, intercept = np.polyfit(temps - t0, ratios, 1)
    if not intercept > 1:
        raise BenchError(f"area ratio: {intercept:.4g} at {t0:g} C is not above 1")
    return {"ratio_eff": intercept, "ratio_tc_per_c": slope / intercept}


def fit_vos(temps, offsets, t0=T0_C):
    """Return Vos at t0 and its slope from a line through the points."""
    temps, offsets = np.asarray(temps, float), np.asarray(offsets, float)
    if temps.size < 2 or temps.size != offsets.size or np.ptp(temps) <= 0:
        raise BenchError("op-amp fit: needs two temperatures")
    slope, intercept = np.polyfit(temps - t0, offsets, 1)
    return {"vos0_v": intercept, "vos_tc_v_per_c": slope}


def crossing(xs, ys, target):
    """Return x where y, monotonic in x near the target, first reaches the target."""
    for i in range(1, len(xs)):
        a, b = ys[i - 1] - target, ys[i] - target
        if a == 0:
            return xs[i - 1]
        if a * b < 0 or b == 0:
            return xs[i - 1] + (xs[i] - xs[i - 1]) * a / (a - b)
    raise BenchError(f"no crossing of {target:g} in {len(xs)} points")


def interpolate(xs, ys, x):
    for i in range(1, len(xs)):
        if min(xs[i - 1], xs[i]) <= x <= max(xs[i - 1], xs[i]):
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - xs[i - 1]) / (xs[i] - xs[i - 1])
    raise BenchError(f"{x:g} lies outside the sweep")


def fit_mirror(ratios, vdd, other_vdd):
    """Return e2, e3, g and the supply of the fit from I2/I1 and I3/I1 at two supplies."""
    (r2, r3), (_, r3_other) = ratios[vdd], ratios[other_vdd]
    if not all(r > 0 for r in (r2, r3, r3_other)) or vdd == other_vdd:
        raise BenchError("mirror fit: ratios must be positive at two supplies")
    return {"mirror_e2": r2 - 1, "mirror_e3": r3 - 1,
            "mirror_g_per_v": (r3_other / r3 - 1) / (other_vdd - vdd), "mirror_vdd_v": vdd}


def worst_difference(model, reference):
    """Return the largest |model - reference| and the index where it falls."""
    if len(model) != len(reference) or not model:
        raise BenchError(f"curves of {len(model)} and {len(reference)} points")
    differences = [abs(a - b) for a, b in zip(model, reference)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], index


def box_ppm(curve):
    mean = sum(curve) / len(curve)
    return (max(curve) - min(curve)) / mean / (SWEEP_STOP - SWEEP_START) * 1e6


def sweep_temperatures():
    count = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    return [SWEEP_START + SWEEP_STEP * k for k in range(count)]


# Parameter file

def write_params(path, params, header):
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise BenchError(f"parameter file: no value for {', '.join(missing)}")
    for key in KEYS:
        if not math.isfinite(params[key]):
            raise BenchError(f"parameter file: {key} is {params[key]}")
    lines = [f"# {line}" for line in header]
    lines += [f"{key} {params[key]:.12g}" for key in KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(search.read_text(path).splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in KEYS:
            raise BenchError(f"{path} line {number}: not a parameter line: {line}")
        if words[0] in values:
            raise BenchError(f"{path} sets {words[0]} twice")
        values[words[0]] = search.number(words[1], f"{path} line {number}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return values


# Decks

def deck_head(title, header, netlist=None):
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    return lines + [BLOCK_OPTIONS]


def deck_tail(commands):
    return [".control", "set wr_singlescale", "set wr_vecnames"] + commands + [
        f'echo "{END_MARK}"', ".endc", ".end"]


def check_block_log(text, name):
    search.check_log(text, name, END_MARK)


def run_deck(folder, name, lines):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return search.run_ngspice(deck, Path(folder) / f"{name}.log", folder, END_MARK)


def echoed_values(text, names, log):
    values = {}
    for name, field in VALUE_LINE.findall(text):
        values[name] = search.number(field, f"{log}: {name}")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{log}: no value printed for {', '.join(missing)}")
    return values


def run_passives(folder, header):
    """Unit resistor, Q1 alone and Q1 against the eight Q2, over temperature."""
    model, sizes = unit_resistor()
    lines = deck_head("* Unit resistor and pnp devices over temperature", header)
    lines += ["IR 0 r " + f"{RES_CURRENT:g}", f"XR r 0 0 {model} {sizes}"]
    saved = passive_columns()
    for k, current in enumerate(PNP_CURRENTS):
        lines += [f"IQ1_{k} 0 e1_{k} {current:g}", f"XQ1_{k} 0 0 e1_{k} sky130_fd_pr__pnp_05v5_W3p40L3p40",
                  f"IQ2_{k} 0 e2_{k} {current:g}"]
        lines += [f"XQ2_{k}_{n} 0 0 e2_{k} sky130_fd_pr__pnp_05v5_W3p40L3p40" for n in range(1, 9)]
    lines += deck_tail([f"save {' '.join(saved)}",
                        f"dc temp {SWEEP_START:g} {SWEEP_STOP:g} {PASSIVE_STEP:g}",
                        f"wrdata passives.dat {' '.join(saved)}"])
    run_deck(folder, "passives", lines)
    return parse_passives(Path(folder) / "passives.dat")


def passive_columns():
    saved = ["v(r)"]
    for k in range(len(PNP_CURRENTS)):
        saved += [f"v(e1_{k})", f"v(e2_{k})"]
    return saved


def parse_passives(path):
    """Return the resistor and pnp parameters from the passive sweep."""
    saved = passive_columns()
    columns = search.read_wrdata(path, "temp-sweep", saved)
    temps = columns["temp-sweep"]
    expected = [SWEEP_START + PASSIVE_STEP * k for k in range(round((SWEEP_STOP - SWEEP_START) / PASSIVE_STEP) + 1)]
    if len(temps) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(temps, expected)):
        raise BenchError(f"{Path(path).name}: {len(temps)} temperatures, not the sweep's {len(expected)}")
    params = fit_resistor(temps, [v / RES_CURRENT for v in columns["v(r)"]])

    # Q1 at three currents and three temperatures
    rows = [min(range(len(temps)), key=lambda i: abs(temps[i] - t)) for t in PNP_TEMPS]
    pnp_t, pnp_i, pnp_v1, pnp_v2 = [], [], [], []
    for row in rows:
        for k, current in enumerate(PNP_CURRENTS):
            pnp_t.append(temps[row])
            pnp_i.append(current)
            pnp_v1.append(columns[f"v(e1_{k})"][row])
            pnp_v2.append(columns[f"v(e2_{k})"][row])
    params.update(fit_pnp(pnp_t, pnp_i, pnp_v1))
    ratios = ratio_from(pnp_v1, pnp_v2, pnp_t, params["ideality"])
    fit_ratio(ratios)

    # Take the ratio and its drift at the highest current, the nearest to the working point,
    # because the ratio grows with current as well as with temperature.
    working = [k for k, current in enumerate(pnp_i) if current == max(PNP_CURRENTS)]
    params.update(fit_ratio_line([pnp_t[k] for k in working], [ratios[k] for k in working]))
    residual = max(abs(vbe({**params, "t0_c": T0_C}, i, t, 1.0) - v) for t, i, v in zip(pnp_t, pnp_i, pnp_v1))
    return params, {"pnp_residual_v": residual, "ratios": ratios, "pnp_temps": pnp_t}


def mirror_deck_lines(header, cases):
    """Mirror at its working drains, one vg sweep for each (temp, vdd, va, vb, top) case."""
    lines = deck_head("* Core mirror at its working levels", header)
    lines += ["VDD vdd 0 1.8", "VG vg 0 0.6", "VDA da 0 0.7", "VDB db 0 0.7", "VDT dtop 0 0.7"]
    lines += mirror_devices()
    saved = ["i(vda)", "i(vdb)", "i(vdt)"]
    commands = [f"save {' '.join(saved)}"]
    for k, case in enumerate(cases):
        commands += [f"option temp={case['temp']:g}", f"alter vdd dc={case['vdd']:.6g}",
                     f"alter vda dc={case['va']:.9g}", f"alter vdb dc={case['vb']:.9g}",
                     f"alter vdt dc={case['top']:.9g}",
                     f"dc vg {case['vdd'] - VG_SPAN[1]:.6g} {case['vdd'] - VG_SPAN[0]:.6g} {VG_STEP:g}",
                     f"wrdata mirror_{k}.dat {' '.join(saved)}"]
    return lines + deck_tail(commands), saved


def run_mirror(folder, header, cases):
    """Return vg and the ratios I2/I1 and I3/I1 where I1 is each case's working current."""
    lines, saved = mirror_deck_lines(header, cases)
    run_deck(folder, "mirror", lines)
    results = []
    for k, case in enumerate(cases):
        columns = search.read_wrdata(Path(folder) / f"mirror_{k}.dat", "v-sweep", saved)
        gates = columns["v-sweep"]
        i1, i2, i3 = (columns[name] for name in saved)
        vg = crossing(gates, i1, case["i1"])
        results.append({"vg": vg, "r2": interpolate(gates, i2, vg) / case["i1"],
                        "r3": interpolate(gates, i3, vg) / case["i1"]})
    return results


def run_opamp(folder, header, netlist, vdd, cases):
    """Return va - vt of the op-amp at each (temp, va, vg) case, output servoed to vg."""
    lines = deck_head("* Op-amp offset at its loop point", header, netlist)
    lines += f"""VDD vdd 0 {vdd:.6g}
VTE te 0 0
XIBIAS vdd 0 te ib_op ib_su ib_cmp ibias
XSUD ib_su ib_su 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCMPD ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VRUN run 0 {vdd:.6g}
VCM inn 0 0.7
VTG tgt 0 {vdd - 1.28:.6g}
EERR err 0 out tgt 1
ESV inp inn err 0 -1
XOPAMP vdd 0 inp inn out ib_op run opamp
.nodeset v(xibias.vgn)=0.53 v(xibias.vgp)={vdd - 0.77:.6g} v(xopamp.n1)={vdd - 0.64:.6g}
+ v(xopamp.n1d)={vdd - 0.6:.6g} v(out)={vdd - 1.28:.6g} v(inp)=0.7 v(inn)=0.7""".splitlines()
    commands = []
    for k, case in enumerate(cases):
        commands += [f"option temp={case['temp']:g}", f"alter vcm dc={case['va']:.9g}",
                     f"alter vtg dc={case['vg']:.9g}", "op",
                     "let vos = v(inn) - v(inp)", "let vout = v(out) - v(tgt)",
                     "let ib = v(ib_op)",
                     f'echo "model_value vos_{k} $&vos"', f'echo "model_value out_{k} $&vout"',
                     f'echo "model_value ib_{k} $&ib"']
    text = run_deck(folder, "opamp", lines + deck_tail(commands))
    return parse_opamp(text, cases, vdd)


def parse_opamp(text, cases, vdd):
    """Return va - vt at each case from the op-amp log, checking bias and servo."""
    names = [f"{kind}_{k}" for k in range(len(cases)) for kind in ("vos", "out", "ib")]
    values = echoed_values(text, names, "opamp.log")
    offsets = []
    for k, case in enumerate(cases):
        if not 0.2 < values[f"ib_{k}"] < vdd - 0.2:
            raise BenchError(f"opamp.log: bias node at {values[f'ib_{k}']:.3f} V at {case['temp']:g} C, "
                             "the bias is not running")
        if abs(values[f"out_{k}"]) > 0.05:
            raise BenchError(f"opamp.log: output {values[f'out_{k}'] * 1e3:.1f} mV from vg at "
                             f"{case['temp']:g} C, the servo did not hold it")
        offsets.append(values[f"vos_{k}"])
    return offsets


def block_parameters(folder, header, netlist, vdd, temp, label="model", log=print):
    """Run every block at one corner and return the model's parameters."""
    folder = Path(folder)
    other = OTHER_VDD.get(round(vdd, 3), 2.0 if vdd < 1.8 else 1.6)

    # Resistor and pnp devices
    log(f"{label}: unit resistor and pnp runs over {SWEEP_START:g} C to {SWEEP_STOP:g} C")
    params, info = run_passives(folder, header)
    params["t0_c"] = T0_C
    log(f"{label}: Ru {params['ru_ohm']:.2f} ohm, a1 {params['ru_a1_per_c']:.4g}/C, "
        f"a2 {params['ru_a2_per_c2']:.4g}/C2")
    log(f"{label}: IS0 {params['is0_a']:.4g} A, XTI {params['xti']:.4f}, EG {params['eg_v']:.4f} V, "
        f"n {params['ideality']:.5f}, worst VBE residual {info['pnp_residual_v'] * 1e6:.1f} uV")
    log(f"{label}: ratio_eff {params['ratio_eff']:.5f} at {T0_C:g} C, drift {params['ratio_tc_per_c']:.4g}/C "
        f"({min(info['ratios']):.5f} to {max(info['ratios']):.5f} over {len(info['ratios'])} points)")
    params.update({"vos0_v": 0.0, "vos_tc_v_per_c": 0.0, "mirror_e2": 0.0, "mirror_e3": 0.0,
                   "mirror_g_per_v": 0.0, "mirror_vdd_v": vdd})

    # Mirror and op-amp at the working levels of the equations, iterated
    previous = None
    for iteration in range(1, LEVEL_ITERATIONS + 1):
        levels = {t: solve_core(params, t, vdd) for t in (temp,) + OPAMP_TEMPS}
        if previous and all(
                abs(levels[t]["i1"] / previous[t]["i1"] - 1) < LEVEL_TOLERANCE[0]
                and abs(levels[t]["va"] - previous[t]["va"]) < LEVEL_TOLERANCE[1] for t in levels):
            break
        if iteration == LEVEL_ITERATIONS and previous:
            raise BenchError(f"working levels still moving after {LEVEL_ITERATIONS} passes")
        previous = levels
        level = levels[temp]
        log(f"{label}: pass {iteration}, working levels at {temp:g} C: I1 {level['i1'] * 1e6:.4f} uA, "
            f"va {level['va']:.4f} V, vb {level['vb']:.4f} V, string top {level['top']:.4f} V")
        cases = [{"temp": temp, "vdd": vdd, **levels[temp]}, {"temp": temp, **levels[temp], "vdd": other}]
        cases += [{"temp": t, "vdd": vdd, **levels[t]} for t in OPAMP_TEMPS]
        mirror = run_mirror(folder, header, cases)
        params.update(fit_mirror({vdd: (mirror[0]["r2"], mirror[0]["r3"]),
                                  other: (mirror[1]["r2"], mirror[1]["r3"])}, vdd, other))
        log(f"{label}: mirror at vg {mirror[0]['vg']:.4f} V: e2 {params['mirror_e2'] * 1e3:.4f}e-3, "
            f"e3 {params['mirror_e3'] * 1e3:.4f}e-3, g {params['mirror_g_per_v'] * 1e3:.4f}e-3/V "
            f"({vdd:g} V and {other:g} V)")
        for case, result in zip(cases[2:], mirror[2:]):
            log(f"{label}: mirror at {case['temp']:g} C: vg {result['vg']:.4f} V, "
                f"e2 {(result['r2'] - 1) * 1e3:.4f}e-3, e3 {(result['r3'] - 1) * 1e3:.4f}e-3")
        opamp_cases = [{"temp": t, "va": levels[t]["va"], "vg": result["vg"]}
                       for t, result in zip(OPAMP_TEMPS, mirror[2:])]
        offsets = run_opamp(folder, header, netlist, vdd, opamp_cases)
        params.update(fit_vos(OPAMP_TEMPS, offsets))
        log(f"{label}: op-amp va - vt {', '.join(f'{v * 1e3:.4f} mV at {t:g} C' for t, v in zip(OPAMP_TEMPS, offsets))}")
    return params


def params_header(bench, corner, command):
    return [f"Generated by {bench} ({command}), corner {corner}; do not edit.",
            "Parameters of model/keiro_vref_model.sv from block runs at that corner."]


# Icarus

def build_model(folder):
    """Compile the model's testbench with the search logic."""
    binary = Path(folder).resolve() / "keiro_vref_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "keiro_vref_tb",
               str(TESTBENCH), str(MODEL), str(TRIM_CTRL)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, params_file, plusargs, name="model"):
    """Run the testbench and return its printed lines."""
    binary = build_model(folder)
    params_file = Path(params_file).resolve() if str(params_file) else ""
    command = ["vvp", "-n", str(binary), f"+keiro_params={params_file}"] + plusargs
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run vvp: {error}") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\b(FATAL|ERROR|error)\b", line)]
    if result.returncode != 0 or failed:
        raise BenchError(f"model run failed: {(failed or [result.stdout.strip()[-300:]])[0]}")
    if "keiro_vref_tb finished" not in result.stdout:
        raise BenchError("model run ended before its testbench did")
    return result.stdout.splitlines()


def write_points(path, points):
    """Write (temp, vdd, code, half, tctrim) points for the testbench."""
    Path(path).write_text("".join(f"{t:.6g} {v:.6g} {c} {h} {tc}\n" for t, v, c, h, tc in points))


def write_parts(path, parts):
    """Write (vos, mirror, offset, vtest, temp, vdd, tctrim) parts for the testbench."""
    Path(path).write_text("".join(" ".join(f"{x:.9g}" for x in part) + "\n" for part in parts))


POINT_LINE = re.compile(r"^point (\d+) (\S+)$")
PART_LINE = re.compile(r"^part (\d+) code (\d+) done (\d) vref (\S+)$")
GRID_LINE = re.compile(r"^grid (\d+) (\d+) (\S+)$")


def read_points(lines, count):
    vrefs = {}
    for line in lines:
        match = POINT_LINE.match(line)
        if match:
            vrefs[int(match[1])] = search.number(match[2], "model point")
    if sorted(vrefs) != list(range(count)):
        raise BenchError(f"model run printed {len(vrefs)} points, not {count}")
    return [vrefs[k] for k in range(count)]


def read_parts(lines, count, grid_count=0):
    parts, grid = {}, {}
    for line in lines:
        match = PART_LINE.match(line)
        if match:
            parts[int(match[1])] = {"code": int(match[2]), "done": int(match[3]),
                                    "vref": search.number(match[4], "model part")}
        match = GRID_LINE.match(line)
        if match:
            grid[(int(match[1]), int(match[2]))] = search.number(match[3], "model grid")
    if sorted(parts) != list(range(count)):
        raise BenchError(f"model run printed {len(parts)} parts, not {count}")
    if len(grid) != count * grid_count:
        raise BenchError(f"model run printed {len(grid)} grid values, not {count * grid_count}")
    for k, part in parts.items():
        part["grid"] = [grid[(k, g)] for g in range(grid_count)]
    return [parts[k] for k in range(count)]


def environment():
    env = search.environment()
    return {"folder": Path(env["SIGNOFF_DIR"]), "header": Path(env["SIGNOFF_HEADER"]).resolve(),
            "netlist": Path(env["SIGNOFF_NETLIST"]).resolve(),
            "vdd": search.number(env["SIGNOFF_VDD"], "SIGNOFF_VDD"),
            "temp": search.number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP")}
