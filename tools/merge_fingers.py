#!/usr/bin/env python3
"""Finger-merged copy of a flat Magic netlist, for simulation.

Magic extracts one device per finger. Fingers of one device share model, w, l,
gate and body, and join the same two diffusion nets, so N of them are the same
circuit as one instance with m=N whose ad, as, pd and ps are the means of the
fingers' (junction charge is linear in area and perimeter, so the totals are
kept). The instance also gets mult=N: the kit scales each instance's random
threshold by 1/sqrt(w l mult), so with m alone the one draw of a single
finger would be copied N times, sqrt(N) too wide a spread; with mult=N it has
the spread of the N fingers' sum. (nf=N with the total width, as a schematic
writes a device, is not used: the kit's width terms then see the total width,
and three 6 um fingers drew 2% less current than Magic's netlist.) Fingers drawn the
other way round (source and drain exchanged) are turned first, so that each
net keeps its own diffusion. A device whose every terminal is on one net
carries no current and no charge, and a MIM dummy with both plates on one net
none: both are left out. Resistors and every capacitor are kept as extracted;
two capacitors between the same pair of nets are summed. Nothing else in the
file changes.

usage: merge_fingers.py IN.spice OUT.spice
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")
KNOWN = {"w", "l", "ad", "as", "pd", "ps"}  # what Magic writes for a finger; anything else stops the merge


def fmt(x):
    return f"{x:.6g}"


def parse_params(words):
    params = OrderedDict()
    for w in words:
        k, v = w.split("=", 1)
        params[k.lower()] = v
    return params


def merge(lines):
    """Return the merged netlist lines and a count of what was done."""
    out, mos, caps = [], OrderedDict(), OrderedDict()
    stats = {"mos_in": 0, "mos_out": 0, "dropped": 0, "caps_in": 0, "caps_out": 0}
    body = []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*") or words[0].lower().startswith(".subckt"):
            out.append(line)
            continue
        if words[0].lower() == ".ends":
            tail = line
            continue
        if words[0][0] in "Xx" and MOS.search(line):
            stats["mos_in"] += 1
            d, g, s, b, model = words[1:6]
            p = parse_params(words[6:])
            if set(p) - KNOWN:
                raise ValueError(f"parameters {sorted(set(p) - KNOWN)} not merged: {line.strip()}")
            if len({d, g, s, b}) == 1:
                stats["dropped"] += 1
                continue
            lo, hi = sorted((d, s))
            key = (model, p["w"], p["l"], g, b, lo, hi)
            ad, pd = float(p.get("ad", 0)), float(p.get("pd", 0))
            as_, ps = float(p.get("as", 0)), float(p.get("ps", 0))
            if d != lo:  # turn the finger so that lo is its drain
                ad, as_, pd, ps = as_, ad, ps, pd
            if key not in mos:
                mos[key] = {"name": words[0], "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                body.append(("mos", key))
            m = mos[key]
            m["n"] += 1
            m["ad"] += ad
            m["as"] += as_
            m["pd"] += pd
            m["ps"] += ps
            continue
        if words[0][0] in "Xx" and MIM.search(line) and words[1] == words[2]:
            stats["dropped"] += 1
            continue
        if words[0][0] in "Xx":  # capacitors and resistors as drawn
            body.append(("line", line))
            continue
        if words[0][0] in "Cc":
            stats["caps_in"] += 1
            a, b, v = words[1], words[2], float(words[3])
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            if key not in caps:
                caps[key] = [words[0], 0.0]
                body.append(("cap", key))
            caps[key][1] += v
            continue
        raise ValueError(f"line not understood: {line.strip()}")
    for kind, ref in body:
        if kind == "line":
            out.append(ref)
        elif kind == "mos":
            model, w, l, g, b, lo, hi = ref
            m = mos[ref]
            n = m["n"]
            stats["mos_out"] += 1
            out.append(
                f"{m['name']} {lo} {g} {hi} {b} {model} ad={fmt(m['ad'] / n)} pd={fmt(m['pd'] / n)} "
                f"as={fmt(m['as'] / n)} ps={fmt(m['ps'] / n)} w={w} l={l}"
                + (f" m={n} mult={n}" if n > 1 else "") + "\n"
            )
        else:
            name, v = caps[ref]
            stats["caps_out"] += 1
            out.append(f"{name} {ref[0]} {ref[1]} {v:.6g}\n")
    out.append(tail)
    return out, stats


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as f:
        lines = f.readlines()
    if not any(l.lower().startswith(".ends") for l in lines):
        sys.exit(f"{argv[1]}: no .ends, not a subcircuit")
    out, stats = merge(lines)
    with open(argv[2], "w") as f:
        f.write(f"* finger-merged by tools/merge_fingers.py from {argv[1]}; generated, do not edit\n")
        f.writelines(out)
    print(f"{argv[2]}: mos {stats['mos_in']} -> {stats['mos_out']}, "
          f"{stats['dropped']} dummies on one net left out, caps {stats['caps_in']} -> {stats['caps_out']}")


if __name__ == "__main__":
    main(sys.argv)
