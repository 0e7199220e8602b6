"""SNDR of the loop model at -6 dBFS, with this corner's block parameters: the model_sndr command."""

import math
import os
import re
import subprocess
import sys

import measure
import sndr

AMPLITUDE = 0.45
SIGNAL_BIN = 37
SETTLE = 1024
SEEDS = (1, 2, 3, 4)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def compile_model(folder, bench):
    program = os.path.join(folder, bench + ".vvp")
    sources = [os.path.join(measure.ROOT, "model", name) for name in ("waltz_model.sv", bench + ".sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return program


def run_model(program, folder, arguments):
    result = subprocess.run(["vvp", "-n", program, *arguments], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise measure.MeasureError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return dict((name, float(value)) for name, value in
                re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))


def main():
    folder = environment("SIGNOFF_DIR")
    eco = int(float(environment("SIGNOFF_ECO")))
    values, report = measure.parameters(
        os.path.join(folder, "blocks"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
        eco, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    parameter_file = os.path.join(folder, "model.params")
    measure.write_parameters(values, parameter_file)

    program = compile_model(folder, "sndr_tb")
    records, printed = [], {}
    for seed in SEEDS:
        bits = os.path.join(folder, f"bits_{seed}.txt")
        printed = run_model(program, folder, [
            f"+model_params={parameter_file}", f"+seed={seed}", f"+bits={bits}",
            f"+tclk_ns={values['tclk_ns']}", f"+amplitude={AMPLITUDE}", f"+bin={SIGNAL_BIN}",
            f"+points={measure.POINTS}", f"+settle={SETTLE}"])
        records.append(sndr.read_bitstream(bits))
    for name in ("ntf_pole_radius", "ntf_out_of_band_gain", "x1_peak_v", "x2_peak_v"):
        if name not in printed:
            raise measure.MeasureError(f"the model printed no {name}")

    figures = {"sndr_db": sndr.sndr_db(records, SIGNAL_BIN, measure.OSR)}
    figures.update((name, printed[name]) for name in
                   ("ntf_pole_radius", "ntf_out_of_band_gain", "x1_peak_v", "x2_peak_v"))
    figures.update({
        "gain1_db": 20 * math.log10(values["gain1"]),
        "gain2_db": 20 * math.log10(values["gain2"]),
        "tau1_ns": values["tau1_ns"], "slew1_v_per_us": values["slew1_v_per_ns"] * 1e3,
        "tau2_ns": values["tau2_ns"], "slew2_v_per_us": values["slew2_v_per_ns"] * 1e3,
        "offset1_mv": values["offset1"] * 1e3, "comparator_offset_mv": values["offset_high"] * 1e3,
        "k1": values["k1"], "k2": values["k2"], "weight1": values["weight1"], "weight2": values["weight2"],
        "noise1_uv": values["noise1"] * 1e6,
    })
    figures.update(report)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, sndr.SndrError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
