"""SNDR of the modulator bitstream: python3 model/sndr.py --bin K --osr 256 FILE [FILE ...]."""

import argparse
import sys

import numpy as np

LEVELS = {"-1": -1, "0": 0, "1": 1}
SHORTEST = 1024


class SndrError(Exception):
    pass


def read_bitstream(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SndrError(f"cannot read {path}: {error}") from error
    if not lines:
        raise SndrError(f"{path} is empty")
    for number, line in enumerate(lines, 1):
        if line.strip() not in LEVELS:
            raise SndrError(f"{path} line {number} is not -1, 0 or 1: {line!r}")
    length = len(lines)
    if length < SHORTEST or length & (length - 1):
        raise SndrError(f"{path} holds {length} values, not a power of two of at least {SHORTEST}")
    return np.array([LEVELS[line.strip()] for line in lines])


def hann(length):
    # periodic window, so a coherent tone falls in exactly its own bin and the two beside it
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def sndr_db(records, signal_bin, osr):
    records = [np.asarray(record, dtype=float) for record in records]
    if not records:
        raise SndrError("no records")
    length = len(records[0])
    if any(len(record) != length for record in records):
        raise SndrError("records differ in length")
    if osr < 1:
        raise SndrError(f"oversampling ratio {osr} is below 1")
    edge = length // (2 * osr)
    if not 4 <= signal_bin <= edge - 2:
        raise SndrError(f"signal bin {signal_bin} is outside 4 to {edge - 2} for {length} points at OSR {osr}")

    window = hann(length)
    power = sum(np.abs(np.fft.rfft(record * window)) ** 2 for record in records)

    signal = np.sum(power[signal_bin - 1:signal_bin + 2])
    noise = np.sum(power[2:signal_bin - 1]) + np.sum(power[signal_bin + 2:edge + 1])
    if not (np.isfinite(noise) and noise > 0):
        raise SndrError(f"noise power is {noise}")
    if not (np.isfinite(signal) and signal > 0):
        raise SndrError(f"signal power is {signal}")
    return float(10 * np.log10(signal / noise))


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of tri-level bitstreams over the signal band")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    parser.add_argument("--osr", type=int, default=256, help="oversampling ratio")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    try:
        value = sndr_db([read_bitstream(path) for path in args.files], args.bin, args.osr)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
