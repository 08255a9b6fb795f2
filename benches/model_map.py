#!/usr/bin/env python3
"""Trim window and drift of the real-number model."""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks as blocks  # noqa: E402
from model_blocks import BenchError  # noqa: E402

TARGET = 0.600
SEARCH_TEMP = 27.0
PARAMS_FILE = "model_params.txt"


def window_points(vdd):
    return [(SEARCH_TEMP, vdd, code, 1, blocks.TCTRIM) for code in (0, 15)]


def drift_points(vdd):
    return [(t, vdd, blocks.OTRIM, 1, blocks.TCTRIM) for t in blocks.sweep_temperatures()]


def window_figures(low, high, target=TARGET):
    if not high > low:
        raise BenchError(f"window: VREF at code 15 ({high * 1e3:.3f} mV) is not above code 0 "
                         f"({low * 1e3:.3f} mV)")
    return {"window_low_mv": low * 1e3, "window_high_mv": high * 1e3,
            "window_margin_mv": min(target - low, high - target) * 1e3}


def main():
    started = time.monotonic()
    env = blocks.environment()
    folder, vdd = env["folder"], env["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model_map: {corner} at {vdd:g} V, block runs at {env['temp']:g} C", flush=True)

    # Block runs and parameter file
    params = blocks.block_parameters(folder, env["header"], env["netlist"], vdd, env["temp"],
                                     "model_map", log=lambda line: print(line, flush=True))
    params_file = folder / PARAMS_FILE
    blocks.write_params(params_file, params, blocks.params_header(
        "benches/model_map.py", corner, f"signoff sim CONFIG model_map --corner {corner}"))
    print(f"model_map: parameters in {params_file}", flush=True)

    # Window and drift from the model
    points = window_points(vdd) + drift_points(vdd)
    blocks.write_points(folder / "points.txt", points)
    vrefs = blocks.read_points(blocks.run_model(folder, params_file, [f"+points={folder / 'points.txt'}"]),
                               len(points))
    figures = window_figures(vrefs[0], vrefs[1])
    curve = vrefs[2:]
    for temp, vref in zip(blocks.sweep_temperatures(), curve):
        print(f"model_map: {temp:6g} C  {vref * 1e3:.3f} mV")
    figures["box_ppm"] = blocks.box_ppm(curve)
    figures["vref_min_mv"] = min(curve) * 1e3
    figures["vref_max_mv"] = max(curve) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_map: finished in {time.monotonic() - started:.1f} s, "
          f"simulators used {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model_map: {error}", file=sys.stderr)
        sys.exit(1)
