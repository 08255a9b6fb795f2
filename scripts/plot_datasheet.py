#!/usr/bin/env python3
"""Datasheet plots from the runs of a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

# The search bench's own pin times name the plot's events
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import search  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def read_columns(path):
    """Return the columns of an ngspice wrdata file (scale, value, scale, value, ...)."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            sys.exit(f"plot_datasheet: {path} line {number} is not numeric")
    if not rows:
        sys.exit(f"plot_datasheet: {path} holds no data")
    return list(zip(*rows))


def run_file(runs, bench, corner, name):
    path = runs / bench / corner / name
    if not path.is_file():
        sys.exit(f"plot_datasheet: no {path}; run signoff first")
    return path


def plot_tempco(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        cold = read_columns(run_file(runs, "tempco", corner, "tempco_cold.dat"))[:2]
        hot = read_columns(run_file(runs, "tempco", corner, "tempco_hot.dat"))[:2]
        temp = list(cold[0][::-1]) + list(hot[0][1:])
        vref = list(cold[1][::-1]) + list(hot[1][1:])
        axes.plot(temp, [v * 1e3 for v in vref], label=corner, color=COLOURS[corner])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against temperature, TCTRIM 4, OTRIM 8")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "vref_temperature.png", dpi=110)


def plot_trimmed(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        lines = run_file(runs, "trim_temp", corner, "trim_temp.csv").read_text().splitlines()
        if not lines or lines[0] != "temp_c,code,vref_mv":
            sys.exit(f"plot_datasheet: trim_temp.csv of {corner} has no header line")
        try:
            rows = [[float(field) for field in line.split(",")] for line in lines[1:]]
        except ValueError:
            sys.exit(f"plot_datasheet: trim_temp.csv of {corner} is not numeric")
        code = int(rows[0][1])
        axes.plot([row[0] for row in rows], [row[2] for row in rows], label=f"{corner}, code {code}",
                  color=COLOURS[corner])
    axes.axhline(600, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Trimmed VREF, code searched at 27 C, TCTRIM 4")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "vref_trimmed.png", dpi=110)


def plot_startup(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        columns = read_columns(run_file(runs, "startup", corner, "startup.dat"))
        time, vref = columns[0], columns[1]
        axes.plot([t * 1e6 for t in time], [v * 1e3 for v in vref], label=corner, color=COLOURS[corner])
    axes.set_xlim(0, 60)
    axes.set_xlabel("time from the start of the 10 us ramp (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("Start-up, supply 0 V to VDD in 10 us")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=110)


def plot_loop(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True)
    for corner in CORNERS:
        columns = read_columns(run_file(runs, "loop", corner, "loop.dat"))
        freq, mag, _, ph = columns[0], columns[1], columns[2], columns[3]
        gain.semilogx(freq, mag, label=corner, color=COLOURS[corner])
        phase.semilogx(freq, ph, color=COLOURS[corner])
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Op-amp loop around the core, broken at vg")
    gain.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=110)


def plot_psrr(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, rejection = read_columns(run_file(runs, "psrr", corner, "psrr.dat"))[:2]
        axes.semilogx(freq, rejection, label=corner, color=COLOURS[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection of VREF, 1 pF load")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "psrr.png", dpi=110)


def plot_noise(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, density = read_columns(run_file(runs, "noise", corner, "noise.dat"))[:2]
        axes.loglog(freq, [d * 1e9 for d in density], label=corner, color=COLOURS[corner])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VREF noise (nV/sqrt(Hz))")
    axes.set_title("Output noise in normal mode (.noise)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)


def read_named(path):
    """Return the named columns of a wrdata file written with one scale and vector names."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            sys.exit(f"plot_datasheet: {path} line {number} has {len(fields)} fields")
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def plot_search(runs, out):
    waves = read_named(run_file(runs, "search", "tt", "tran.dat"))
    time = [t * 1e6 for t in waves["time"]]
    vdd = max(waves["v(done_o)"])
    code = [sum((waves[f"v(code{bit}_o)"][i] > vdd / 2) << bit for bit in range(4))
            for i in range(len(time))]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    top.plot(time, [v * 1e3 for v in waves["v(vref)"]], label="VREF")
    top.axhline(600, color="grey", linewidth=0.8, linestyle="--", label="VTEST")
    top.set_ylim(540, 660)
    top.set_ylabel("mV")
    top.legend(loc="lower right")
    top.set_title(f"Whole-circuit search at tt (TEST_EN at {search.T_TEST_EN * 1e6:g} us, "
                  f"START at {search.T_START * 1e6:g} us)")
    middle.plot(time, waves["v(xdut.vg)"], label="vg")
    middle.plot(time, waves["v(xdut.va)"], label="va")
    middle.set_ylabel("V")
    middle.legend(loc="lower right")
    bottom.step(time, code, where="post", label="CODE")
    bottom.plot(time, [8 + 4 * v / vdd for v in waves["v(strobe_o)"]], label="strobe", linewidth=0.8)
    bottom.plot(time, [2 + 4 * v / vdd for v in waves["v(cmp)"]], label="cmp", linewidth=0.8)
    bottom.plot(time, [12 + 3 * v / vdd for v in waves["v(done_o)"]], label="DONE", linewidth=0.8)
    bottom.set_ylabel("code / logic")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", ncol=4, fontsize=7)
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "search_tt.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/keiro_vref/spec"),
                        help="the spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"), help="folder for the PNG files")
    args = parser.parse_args()
    if not args.runs.is_dir():
        sys.exit(f"plot_datasheet: no folder {args.runs}; run signoff first")
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in (plot_tempco, plot_trimmed, plot_startup, plot_loop, plot_psrr, plot_noise, plot_search):
        print(f"plot_datasheet: {plot.__name__[5:]}")
        plot(args.runs, args.out)
    print(f"plot_datasheet: wrote {args.out}")


if __name__ == "__main__":
    main()
