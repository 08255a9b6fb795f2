#!/usr/bin/env python3
"""Top-level wire loads of the extracted macro against the estimates of the analog top."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "keiro_vref.spice"


class WireLoadError(Exception):
    pass


def read_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireLoadError(f"cannot read {path}: {error.strerror}") from None
    return text.replace("\n+", " ").splitlines()


def net_capacitance(path):
    """Return each net's total capacitance in farads from an extracted netlist."""
    totals = {}
    for line in read_lines(path):
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise WireLoadError(f"{path}: capacitor line without a value: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise WireLoadError(f"{path}: unreadable capacitor value: {line}") from None
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise WireLoadError(f"{path}: no capacitors found")
    return totals


def subckt_ports(path, name):
    for line in read_lines(path):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise WireLoadError(f"{path}: no subcircuit {name}")


def top_connections():
    """Return the estimates (net: farads) and, for each block instance, its port-to-net map."""
    estimates = {}
    blocks = []
    for line in read_lines(TOP):
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].upper().startswith("CW"):
            estimates[words[1]] = parse_value(words[3])
        elif words[0].upper().startswith("X") and not words[-1].startswith("sky130"):
            cell = words[-1]
            if "=" in cell:
                continue
            ports = subckt_ports(ROOT / "spice" / f"{cell}.spice", cell)
            nets = words[1:-1]
            if len(ports) != len(nets):
                raise WireLoadError(f"{TOP}: {words[0]} has {len(nets)} nets for {len(ports)} ports")
            blocks.append((cell, dict(zip(ports, nets))))
    if not estimates:
        raise WireLoadError(f"{TOP}: no wire-load estimates (CW lines)")
    return estimates, blocks


def parse_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", text)
    if not match:
        raise WireLoadError(f"{TOP}: unreadable value {text}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)]
    return float(match.group(1)) * scale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default="build/extracted/keiro_vref_macro.spice",
                        help="flat extraction of the macro")
    parser.add_argument("--blocks", default="build/extracted",
                        help="folder of the blocks' own extractions (BLOCK.spice)")
    args = parser.parse_args()

    try:
        estimates, blocks = top_connections()
        macro = net_capacitance(args.macro)
        block_caps = {cell: net_capacitance(Path(args.blocks) / f"{cell}.spice")
                      for cell in sorted({cell for cell, _ in blocks})}
        print("net      estimate   macro total   inside blocks   top wires   status")
        over = []
        for net, estimate in estimates.items():
            if net not in macro:
                raise WireLoadError(f"{args.macro}: no net {net}")
            inside = sum(block_caps[cell].get(port, 0.0)
                         for cell, ports in blocks for port, joined in ports.items() if joined == net)
            wires = macro[net] - inside
            status = "within" if wires <= estimate else "over"
            if wires > estimate:
                over.append(net)
            print(f"{net:8s} {estimate * 1e15:7.1f} fF  {macro[net] * 1e15:9.1f} fF  "
                  f"{inside * 1e15:11.1f} fF  {wires * 1e15:8.1f} fF   {status}")
    except WireLoadError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 2
    if over:
        print(f"wire_loads: top wires above the estimate on {', '.join(over)}")
        return 1
    print(f"wire_loads: all {len(estimates)} nets within their estimates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
