#!/usr/bin/env python3
"""Figures of the whole-modulator transient, read from modulator.dat."""

import os
import sys

import numpy as np

COLUMNS = ("time", "clk", "en", "up", "dn", "idd", "ota1_in_cm", "ota1_out_cm",
           "ota2_in_cm", "ota2_out_cm", "bias")
COMMON_MODES = ("ota1_in_cm", "ota1_out_cm", "ota2_in_cm", "ota2_out_cm")
CURRENTS = ("bias",)

FIRST_CLOCK = 16
LAST_CLOCK = 175
RUN_CLOCKS = 176
CM_LIMIT = 10e-3
BIAS_LIMIT = 0.02
FINAL_CLOCKS = 8
REPORT_CLOCKS = (4, 8, 16)
GUARD = 1e-9
LEVELS = {1: "up", 0: "zero", -1: "down"}
CLASS_MIN_COUNT = 3


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path} is empty")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks columns {', '.join(missing)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise MeasureError(f"{path} has ragged or too few rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return table


def rising_crossings(time, signal, level):
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(table):
    """Rising CLK edges after EN rises; clock n is element n - 1."""
    high = np.max(table["clk"])
    level = high / 2
    enable = rising_crossings(table["time"], table["en"], level)
    if len(enable) == 0:
        raise MeasureError("EN never rises")
    edges = rising_crossings(table["time"], table["clk"], level)
    edges = edges[edges > enable[0]]
    if len(edges) < RUN_CLOCKS:
        raise MeasureError(f"only {len(edges)} clocks after EN, {RUN_CLOCKS} needed")
    return enable[0], edges[:RUN_CLOCKS], level


def sample(table, name, times):
    return np.interp(times, table["time"], table[name])


def decisions(table, edges, level):
    up = sample(table, "up", edges) > level
    dn = sample(table, "dn", edges) > level
    return up.astype(int) - dn.astype(int), int(np.sum(up & dn))


def bitstream_mean(code):
    return float(np.mean(code[FIRST_CLOCK - 1:LAST_CLOCK]))


def wake_clocks(table, edges):
    """First clock from which every common mode and current stays settled."""
    before = edges - GUARD
    settled = np.ones(len(edges), dtype=bool)
    for name in COMMON_MODES:
        settled &= np.abs(sample(table, name, before)) <= CM_LIMIT
    for name in CURRENTS:
        current = np.abs(sample(table, name, before))
        final = np.mean(current[-FINAL_CLOCKS:])
        if final <= 0:
            raise MeasureError(f"{name} is zero at the end of the run")
        settled &= np.abs(current / final - 1) <= BIAS_LIMIT
    if not settled[-1]:
        return len(edges) + 1
    unsettled = np.nonzero(~settled)[0]
    return 1 if len(unsettled) == 0 else int(unsettled[-1]) + 2


def decision_classes(table, edges, code):
    """Mean common mode of each decision class from FIRST_CLOCK on, and the spread of those means.

    The common mode read just before rising edge n has been through the phase 2 of the decision read at
    edge n, and through that of edge n - 1 before it, so the class is that pair of decisions. A class
    seen fewer than CLASS_MIN_COUNT times is left out.
    """
    before = edges - GUARD
    index = np.arange(FIRST_CLOCK - 1, len(edges))
    result = {}
    for name in COMMON_MODES:
        values = sample(table, name, before)
        means = []
        for now, label_now in LEVELS.items():
            for previous, label_previous in LEVELS.items():
                members = index[(code[index] == now) & (code[index - 1] == previous)]
                if len(members) < CLASS_MIN_COUNT:
                    continue
                mean = float(np.mean(values[members])) * 1e3
                result[f"{name}_mv_{label_now}_after_{label_previous}"] = mean
                means.append(mean)
        if not means:
            raise MeasureError(f"no decision class of {name} has {CLASS_MIN_COUNT} clocks")
        result[f"{name}_class_spread_mv"] = max(means) - min(means)
    return result


def supply_current(table, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    time = np.concatenate(([start], table["time"][inside], [stop]))
    current = np.interp(time, table["time"], table["idd"])
    return float(np.trapezoid(current, time) / (stop - start))


def figures(table):
    _, edges, level = clock_edges(table)
    code, both_high = decisions(table, edges, level)
    result = {
        "mean": bitstream_mean(code),
        "wake_clocks": wake_clocks(table, edges),
        "idd_ma": supply_current(table, edges[FIRST_CLOCK - 1], edges[-1]) * 1e3,
        "both_high": both_high,
    }
    for clock in REPORT_CLOCKS:
        when = edges[clock - 1] - GUARD
        for name in COMMON_MODES:
            result[f"{name}_mv_{clock}"] = float(sample(table, name, when)) * 1e3
        for name in CURRENTS:
            result[f"{name}_ua_{clock}"] = abs(float(sample(table, name, when))) * 1e6
    final = edges[-FINAL_CLOCKS:] - GUARD
    for name in COMMON_MODES:
        result[f"{name}_mv_end"] = float(np.mean(sample(table, name, final))) * 1e3
    result.update(decision_classes(table, edges, code))
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_table(os.path.join(folder, "modulator.dat")))
    except MeasureError as error:
        print(f"modulator_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
