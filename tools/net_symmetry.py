#!/usr/bin/env python3
"""usage: net_symmetry.py NETLIST.spice"""
import sys
from collections import defaultdict

# schematic names of the first integrator's nets, as Magic names them in the flat int1
NETS = {
    "sp": "sp", "sn": "sn",
    "OUTP": "OUTP", "OUTN": "OUTN",
    "FP": "xota_fp", "FN": "xota_fn",
    "AP": "xota_ap", "AN": "xota_an",
    "BP": "xota_bp", "BN": "xota_bn",
    "RTP": "xota_rtp", "RTN": "xota_rtn",
    "RBP": "xota_rbp", "RBN": "xota_rbn",
    "VCTRL": "xota_vctrl",
}
PAIRS = [("sp", "sn"), ("FP", "FN"), ("AP", "AN"), ("BP", "BN"), ("OUTP", "OUTN"), ("RTP", "RTN"), ("RBP", "RBN")]
SENSE = ("VCTRL", "OUTP", "OUTN")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number in farads: 1.2e-15, 1.2f or 1.2fF."""
    body = text.lower()
    if body.endswith("f") and body[:-1] and body[-2:-1] in SCALE:
        body = body[:-1]
    scale = 1.0
    if body and body[-1] in SCALE:
        scale = SCALE[body[-1]]
        body = body[:-1]
    return float(body) * scale


def read_capacitors(path):
    """Every capacitor of a flat netlist as (a, b, farads)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    capacitors = []
    for number, line in joined:
        words = line.split()
        if not words or words[0][0] in "*.XxMmRrDd":
            continue
        if words[0][0] not in "Cc":
            raise NetlistError(f"{path}:{number}: line not understood: {line}")
        try:
            if len(words) != 4:
                raise ValueError
            capacitors.append((words[1], words[2], value(words[3])))
        except ValueError:
            raise NetlistError(f"{path}:{number}: capacitor not understood: {line}") from None
    return capacitors


def totals(capacitors):
    """Summed capacitance of each net, coupling and to ground, in farads."""
    total = defaultdict(float)
    for a, b, c in capacitors:
        if a != b:
            total[a] += c
            total[b] += c
    return total


def coupling(capacitors, first, second):
    """Capacitance between two nets, in farads."""
    known = {net for a, b, _ in capacitors for net in (a, b)}
    for net in (first, second):
        if net not in known:
            raise NetlistError(f"net {net} is not in the netlist")
    return sum(c for a, b, c in capacitors if {a, b} == {first, second})


def figures(capacitors, nets=NETS):
    """Rows of (label, first, second, difference) in fF for each pair and the sense node's coupling."""
    total = totals(capacitors)
    rows = []
    for p, n in PAIRS:
        for name in (p, n):
            if nets[name] not in total:
                raise NetlistError(f"net {nets[name]} ({name}) is not in the netlist")
        first, second = total[nets[p]] * 1e15, total[nets[n]] * 1e15
        rows.append((f"{p}/{n}", first, second, first - second))
    sense, p, n = SENSE
    first = coupling(capacitors, nets[sense], nets[p]) * 1e15
    second = coupling(capacitors, nets[sense], nets[n]) * 1e15
    rows.append((f"{sense}-{p}/{sense}-{n}", first, second, first - second))
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        rows = figures(read_capacitors(argv[1]))
    except NetlistError as error:
        sys.exit(f"net_symmetry: {error}")
    print(f"{'pair':<22} {'first fF':>10} {'second fF':>10} {'difference fF':>14}")
    for label, first, second, difference in rows:
        print(f"{label:<22} {first:10.2f} {second:10.2f} {difference:14.2f}")


if __name__ == "__main__":
    main(sys.argv)
