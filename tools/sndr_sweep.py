"""SNDR against input amplitude, and recovery from overload, on the loop model.

usage: python3 tools/sndr_sweep.py FAST_PARAMS ECONOMY_PARAMS OUT.csv
Each parameter file is the model.params that a model_sndr run wrote at one corner and speed.
"""

import csv
import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model_sndr  # noqa: E402
import sndr  # noqa: E402

AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5, 0)
SEEDS = (1, 2)
OVERLOAD = 1.2
OVERLOAD_CLOCKS = 512


def tclk_ns(parameter_file):
    with open(parameter_file) as handle:
        for line in handle:
            name, value = line.split()
            if name == "tclk_ns":
                return float(value)
    raise measure.MeasureError(f"{parameter_file} has no tclk_ns")


def run(program, folder, parameter_file, amplitude, extra=()):
    records, printed = [], {}
    for seed in SEEDS:
        bits = os.path.join(folder, f"bits_{seed}.txt")
        printed = model_sndr.run_model(program, folder, [
            f"+model_params={parameter_file}", f"+seed={seed}", f"+bits={bits}",
            f"+tclk_ns={tclk_ns(parameter_file)}", f"+amplitude={amplitude}",
            f"+bin={model_sndr.SIGNAL_BIN}", f"+points={measure.POINTS}", *extra])
        records.append(sndr.read_bitstream(bits))
    return sndr.sndr_db(records, model_sndr.SIGNAL_BIN, measure.OSR), printed


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    speeds = {"fast": argv[1], "economy": argv[2]}
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        program = model_sndr.compile_model(folder, "sndr_tb")
        for speed, parameter_file in speeds.items():
            for level in AMPLITUDES_DBFS:
                value, _ = run(program, folder, parameter_file, measure.VREF * 10 ** (level / 20))
                rows.append((speed, level, value))
                print(f"{speed} {level:6.1f} dBFS  {value:6.1f} dB", file=sys.stderr)

            # a dc input of 1.2 times full scale, then the -6 dBFS sine
            normal, printed = run(program, folder, parameter_file, model_sndr.AMPLITUDE)
            after, recovered = run(program, folder, parameter_file, model_sndr.AMPLITUDE, [
                f"+overload_clocks={OVERLOAD_CLOCKS}", f"+overload_v={OVERLOAD * measure.VREF}",
                f"+settle={OVERLOAD_CLOCKS + model_sndr.SETTLE}",
                f"+x1_limit={1.1 * printed['x1_peak_v']}", f"+x2_limit={1.1 * printed['x2_peak_v']}"])
            print(f"{speed}_recovery_clocks = {recovered['recovery_clocks']:.0f}")
            print(f"{speed}_sndr_after_overload_db = {after:.2f}")
            print(f"{speed}_sndr_db = {normal:.2f}")

    with open(argv[3], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["speed", "amplitude_dbfs", "sndr_db"])
        writer.writerows((speed, level, f"{value:.2f}") for speed, level, value in rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (measure.MeasureError, sndr.SndrError) as error:
        print(f"sndr_sweep: {error}", file=sys.stderr)
        sys.exit(1)
