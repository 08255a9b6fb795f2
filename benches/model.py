#!/usr/bin/env python3
"""Real-number model against the transistors' trimmed curve."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
import trim_temp  # noqa: E402
from model_blocks import BenchError  # noqa: E402

TARGET = 0.600
SEARCH_TEMP = 27.0
PARAMS_FILE = "model_params.txt"


def curve_points(vdd, code):
    return [(t, vdd, code, 1, blocks.TCTRIM) for t in blocks.sweep_temperatures()]


def compare(model_curve, transistor_curve, model_code, transistor_code):
    """Return the figures of the model against the transistors, both curves at one code."""
    worst, index = blocks.worst_difference(model_curve, transistor_curve)
    return {"err_mv": worst * 1e3, "worst_temp_c": blocks.sweep_temperatures()[index],
            "code": model_code, "code_transistors": transistor_code,
            "code_diff": abs(model_code - transistor_code)}


def main():
    started = time.monotonic()
    env = blocks.environment()
    folder, vdd = env["folder"], env["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: {corner} at {vdd:g} V, block runs at {env['temp']:g} C", flush=True)

    # Block runs and parameter file
    params = blocks.block_parameters(folder, env["header"], env["netlist"], vdd, env["temp"], "model",
                                     log=lambda line: print(line, flush=True))
    params_file = folder / PARAMS_FILE
    blocks.write_params(params_file, params, blocks.params_header(
        "benches/model.py", corner, f"signoff sim CONFIG model --corner {corner}"))

    # Search the model at 27 C with the logic
    blocks.write_parts(folder / "parts.txt", [(0, 0, 0, TARGET, SEARCH_TEMP, vdd, blocks.TCTRIM)])
    part = blocks.read_parts(blocks.run_model(folder, params_file, [f"+parts={folder / 'parts.txt'}"],
                                              "model_search"), 1)[0]
    if not part["done"]:
        raise BenchError("the model's search never raised DONE")
    print(f"model: search ended on code {part['code']}, VREF {part['vref'] * 1e3:.3f} mV", flush=True)

    # Transistors' trimmed curve
    print("model: transistors' search at 27 C and temperature sweep", flush=True)
    trimmed = trim_temp.trimmed_curve(folder, env["header"], env["netlist"], vdd, label="model")
    code_t, curve_t = trimmed["code"], trimmed["curve"]

    # Model curves at the transistors' code and its own
    points = curve_points(vdd, code_t) + curve_points(vdd, part["code"])
    blocks.write_points(folder / "points.txt", points)
    vrefs = blocks.read_points(blocks.run_model(folder, params_file, [f"+points={folder / 'points.txt'}"],
                                                "model_curve"), len(points))
    count = len(blocks.sweep_temperatures())
    curve_m, own = vrefs[:count], vrefs[count:]
    for temp, model_vref, vref in zip(blocks.sweep_temperatures(), curve_m, curve_t):
        print(f"model: {temp:6g} C  model {model_vref * 1e3:.3f} mV  transistors {vref * 1e3:.3f} mV  "
              f"difference {(model_vref - vref) * 1e3:+.3f} mV")

    # Print the figures
    figures = compare(curve_m, curve_t, part["code"], code_t)
    print(f"model: worst difference at {figures.pop('worst_temp_c'):g} C")
    figures.update({"vref_search_mv": part["vref"] * 1e3, "box_ppm": blocks.box_ppm(curve_m),
                    "vref_min_mv": min(curve_m) * 1e3, "vref_max_mv": max(curve_m) * 1e3,
                    "own_code_min_mv": min(own) * 1e3, "own_code_max_mv": max(own) * 1e3})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: finished in {time.monotonic() - started:.1f} s, "
          f"simulators used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
