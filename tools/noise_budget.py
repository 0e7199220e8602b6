#!/usr/bin/env python3
"""Each device's share of the first integrator's in-band noise, flicker and white apart.

usage: tools/noise_budget.py CORNER ECO [FOLDER]

Runs benches/ota1_noise.sp twice through tools/spicerun with ngspice's per-device summary, once over
the signal band and once from the band edge to 10 GHz, and adds each device's in-band power to its
power above the band divided by the oversampling ratio (the part that the phase-2 sample folds down).
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OSR = 256
POINTS = 65536
CLOCK = {0: 5.12e6, 1: 1.28e6}
TOP = 10e9
NOISE_LINE = "noise v(plate) vbreakp dec 20 1 10G"

LINE = re.compile(r"^onoise_total(?:[._](\S+?))? = ([-+0-9.eE]+)$")
WHITE = {"id", "rd", "rs", "rg", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "thermal"}


class BudgetError(Exception):
    pass


def split_name(name):
    """Device path and noise kind of one summary entry; None for a device's own total.

    MOS entries read m.PATH.MODEL[.SOURCE], resistor entries r.PATH.ELEMENT[_SOURCE] (the kit's
    resistor subcircuits hold a body and two head elements), and the bench's own resistors NAME[_SOURCE].
    """
    parts = name.split(".")
    if len(parts) == 1:
        device, _, source = name.rpartition("_")
        if source not in ("1overf", "thermal"):
            device, source = name, None
    elif parts[0] == "m":
        models = [index for index, part in enumerate(parts) if part.startswith("msky130")]
        if not models or models[-1] < 2:
            raise BudgetError(f"no device model in {name}")
        device = ".".join(parts[1:models[-1]])
        source = parts[models[-1] + 1] if len(parts) > models[-1] + 1 else None
    elif parts[0] == "r" and len(parts) > 2:
        device = ".".join(parts[1:-1])
        source = parts[-1].rsplit("_", 1)[1] if "_" in parts[-1] else None
    else:
        raise BudgetError(f"unknown device kind in {name}")
    if source is None:
        return device, None
    if source == "1overf":
        return device, "flicker"
    if source in WHITE:
        return device, "white"
    raise BudgetError(f"unknown noise source {source} in {name}")


def read_summary(path):
    """Total rms and {device: {flicker, white}} power (V^2) from a printed noise2 plot."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    total = None
    devices = {}
    for line in lines:
        if line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{path}: cannot read line '{line}'")
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
            continue
        device, kind = split_name(name)
        if kind is None:
            continue
        shares = devices.setdefault(device, {"flicker": 0.0, "white": 0.0})
        shares[kind] += value ** 2
    if total is None:
        raise BudgetError(f"{path} has no onoise_total")
    return total ** 2, devices


def combine(band, above):
    """In-band power of each device: in the band plus the power above it folded by the OSR."""
    band_total, band_devices = band
    above_total, above_devices = above
    result = {}
    for device in set(band_devices) | set(above_devices):
        inside = band_devices.get(device, {"flicker": 0.0, "white": 0.0})
        outside = above_devices.get(device, {"flicker": 0.0, "white": 0.0})
        result[device] = {kind: inside[kind] + outside[kind] / OSR for kind in ("flicker", "white")}
    return band_total + above_total / OSR, result


def run(corner, eco, folder):
    clock = CLOCK[eco]
    ranges = {"band": (1.5 * clock / POINTS, clock / (2 * OSR)), "above": (clock / (2 * OSR), TOP)}
    with open(os.path.join(ROOT, "benches", "ota1_noise.sp")) as handle:
        deck = handle.read()
    if NOISE_LINE not in deck:
        raise BudgetError("benches/ota1_noise.sp has no line '" + NOISE_LINE + "'")
    summaries = {}
    for part, (start, stop) in ranges.items():
        name = f"ota1_noise_{part}"
        text = deck.replace(NOISE_LINE, f"noise v(plate) vbreakp dec 20 {start:.6g} {stop:.6g} 1\n"
                            "setplot noise2\nset width=300\nprint all > summary.txt\nsetplot noise1")
        decks = os.path.join(folder, "decks", f"{corner}_eco{eco}")
        os.makedirs(decks, exist_ok=True)
        path = os.path.join(decks, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run([os.path.join(ROOT, "tools", "spicerun"), corner, path, f"eco={eco}"],
                                env=dict(os.environ, RUNDIR=folder), capture_output=True, text=True)
        if result.returncode != 0:
            raise BudgetError(f"{name} at {corner} failed: {result.stderr.strip()}")
        summaries[part] = read_summary(os.path.join(folder, name, f"{corner}_eco{eco}", "summary.txt"))
    return combine(summaries["band"], summaries["above"])


def table(total, devices, rows=12):
    lines = [f"in-band noise across Cs1 {total:.3g} V^2",
             "| device | flicker (V^2) | white (V^2) | share |", "|---|---|---|---|"]
    ranked = sorted(devices.items(), key=lambda item: -(item[1]["flicker"] + item[1]["white"]))
    for device, shares in ranked[:rows]:
        power = shares["flicker"] + shares["white"]
        lines.append(f"| {device} | {shares['flicker']:.3g} | {shares['white']:.3g} | {100 * power / total:.1f}% |")
    flicker = sum(shares["flicker"] for shares in devices.values())
    white = sum(shares["white"] for shares in devices.values())
    lines.append(f"flicker {100 * flicker / total:.1f}%, white {100 * white / total:.1f}%")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: tools/noise_budget.py CORNER ECO [FOLDER]", file=sys.stderr)
        return 2
    corner, eco = argv[1], int(argv[2])
    folder = argv[3] if len(argv) > 3 else os.path.join(ROOT, "build", "runs", "noise_budget")
    try:
        total, devices = run(corner, eco, os.path.abspath(folder))
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(f"{corner}, eco={eco}")
    print(table(total, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
