"""Datasheet curves as PNGs: python3 tools/datasheet_plots.py {spectrum,amplitude,wakeup} OUT.png ..."""

import argparse
import csv
import io
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import modulator_post as post  # noqa: E402
import sndr  # noqa: E402

CLOCKS = {"fast": 5.12e6, "economy": 1.28e6}
SPEEDS = ("fast", "economy")
SNDR_LIMIT = 84.0
SIZE = (7.0, 4.2)
DPI = 100

COMMON_MODE_LABELS = {
    "ota1_in_cm": "ota1 input",
    "ota1_out_cm": "ota1 output",
    "ota2_in_cm": "ota2 input",
    "ota2_out_cm": "ota2 output",
}


class PlotError(Exception):
    pass


def save(figure, path):
    # an indexed palette keeps a plot of dense ripple under 100 kB, a third of the full-colour size
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    try:
        Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error}") from error


# output spectrum

def spectrum(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for speed, path in zip(SPEEDS, (args.fast, args.economy)):
        bits = sndr.read_bitstream(path)
        value = sndr.sndr_db([bits], args.bin, args.osr)
        length = len(bits)

        # a full-scale sine peaks at length / 4 in its bin under the Hann window
        level = np.abs(np.fft.rfft(bits * sndr.hann(length))) / (length / 4)
        dbfs = 20 * np.log10(np.maximum(level[1:], 1e-12))
        frequency = np.arange(1, len(level)) * CLOCKS[speed] / length
        edge = CLOCKS[speed] / (2 * args.osr)

        (line,) = axes.semilogx(frequency, dbfs, linewidth=0.5,
                                label=f"{speed}, {CLOCKS[speed] / 1e6:g} MHz, SNDR {value:.1f} dB")
        axes.axvline(edge, color=line.get_color(), linestyle="--", linewidth=1.0,
                     label=f"{speed} band edge, {edge / 1e3:g} kHz")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output spectrum (dBFS)")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(loc="lower right", fontsize="small")
    save(figure, args.out)


# SNDR against input amplitude

def read_sweep(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not rows or [cell.strip() for cell in rows[0]] != ["speed", "amplitude_dbfs", "sndr_db"]:
        raise PlotError(f"{path} does not start with the header speed,amplitude_dbfs,sndr_db")
    sweep = {speed: [] for speed in SPEEDS}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            speed, amplitude, value = (cell.strip() for cell in row)
            point = (float(amplitude), float(value))
        except ValueError as error:
            raise PlotError(f"{path} line {number} is not speed, amplitude, SNDR: {row}") from error
        if speed not in sweep or not all(math.isfinite(x) for x in point):
            raise PlotError(f"{path} line {number} is not speed, amplitude, SNDR: {row}")
        sweep[speed].append(point)
    if not any(sweep.values()):
        raise PlotError(f"{path} holds no points")
    return sweep


def amplitude(args):
    sweep = read_sweep(args.sweep)
    figure, axes = plt.subplots(figsize=SIZE)
    for speed in SPEEDS:
        if sweep[speed]:
            points = np.array(sorted(sweep[speed]))
            axes.plot(points[:, 0], points[:, 1], marker="o", markersize=3,
                      label=f"{speed}, {CLOCKS[speed] / 1e6:g} MHz")
    axes.axhline(SNDR_LIMIT, color="black", linestyle="--", linewidth=1.0,
                 label=f"{SNDR_LIMIT:g} dB limit")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize="small")
    save(figure, args.out)


# common modes and bias after EN rises

def rising_edges(time, signal):
    return post.rising_crossings(time, signal, np.max(signal) / 2)


def wakeup(args):
    table = post.read_table(args.dat)
    enable = rising_edges(table["time"], table["en"])
    if len(enable) == 0:
        raise PlotError(f"{args.dat}: EN never rises")
    edges = rising_edges(table["time"], table["clk"])
    edges = edges[edges > enable[0]]
    if len(edges) <= post.FINAL_CLOCKS:
        raise PlotError(f"{args.dat}: {len(edges)} clocks after EN, more than {post.FINAL_CLOCKS} needed")
    clocks = np.arange(1, len(edges) + 1)

    def sample(name):
        return post.sample(table, name, edges - post.GUARD)

    bias = np.abs(sample("bias"))
    final = np.mean(bias[-post.FINAL_CLOCKS:])
    if final <= 0:
        raise PlotError(f"{args.dat}: bias is zero at the end of the run")
    cm_limit = post.CM_LIMIT * 1e3
    bias_limit = post.BIAS_LIMIT * 100
    deviation = 100 * (bias / final - 1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, label in COMMON_MODE_LABELS.items():
        top.plot(clocks, sample(name) * 1e3, linewidth=1.0, label=label)
    top.axhspan(-cm_limit, cm_limit, color="0.9", zorder=0, label=f"±{cm_limit:g} mV")
    top.set_ylabel("common-mode error (mV)")
    top.legend(loc="lower left", bbox_to_anchor=(0, 1), fontsize="small", ncol=5, frameon=False)

    bottom.plot(clocks, deviation, color="black", linewidth=1.0, label="bias current")
    bottom.axhspan(-bias_limit, bias_limit, color="0.9", zorder=0, label=f"±{bias_limit:g}%")
    # clip the scale at ten times the band, since the bias starts from zero and would flatten the rest
    span = np.clip([deviation.min(), deviation.max()], -10 * bias_limit, 10 * bias_limit)
    bottom.set_ylim(span[0] - bias_limit, span[1] + bias_limit)
    bottom.set_ylabel("bias deviation (%)")
    bottom.legend(loc="upper right", fontsize="small", ncol=2)
    bottom.set_xlabel("clocks after EN rises")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, args.out)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves as PNGs")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("spectrum", help="output spectrum in both speeds")
    command.add_argument("out")
    command.add_argument("fast")
    command.add_argument("economy")
    command.add_argument("--bin", type=int, required=True, help="signal bin")
    command.add_argument("--osr", type=int, default=256, help="oversampling ratio")
    command.set_defaults(run=spectrum)

    command = commands.add_parser("amplitude", help="SNDR against input amplitude")
    command.add_argument("out")
    command.add_argument("sweep")
    command.set_defaults(run=amplitude)

    command = commands.add_parser("wakeup", help="common modes and bias after EN rises")
    command.add_argument("out")
    command.add_argument("dat")
    command.set_defaults(run=wakeup)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (PlotError, sndr.SndrError, post.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
