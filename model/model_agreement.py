"""Model against transistors on the sampled first-integrator output: the model_agreement command."""

import os
import sys

import numpy as np

import measure
import model_sndr

INPUT = 0.5
START = 16
LAST = 63
GUARD = 1e-9


def transistor_run(path):
    """Decision of clocks 1 to LAST, and x1, x2 just before the rising edges of clocks 1 to LAST + 1.

    The comparators decide at the end of phase 1 of clock n and their latches hold the decision
    through the rising edge of clock n + 1, where it is read.
    """
    table = measure.read_table(path, ["clk", "en", "up", "dn", "x1", "x2"])
    time = table["scale"]
    level = float(np.max(table["clk"])) / 2
    enable = measure.crossing(time, table["en"], level, 0.0)
    edges = measure.rising_edges(time, table["clk"], level)
    edges = edges[edges > enable]
    if len(edges) < LAST + 1:
        raise measure.MeasureError(f"only {len(edges)} clocks after EN, {LAST + 1} needed")
    up = np.interp(edges, time, table["up"]) > level
    dn = np.interp(edges, time, table["dn"]) > level
    decision = (up.astype(int) - dn.astype(int))[1:LAST + 1]
    before = edges[:LAST + 1] - GUARD
    return decision, np.interp(before, time, table["x1"]), np.interp(before, time, table["x2"])


def write_replay(path, decision, x1, x2):
    with open(path, "w") as handle:
        for clock in range(1, LAST + 1):
            handle.write(f"{clock} {decision[clock - 1]} {x1[clock - 1]:.9e} {x2[clock - 1]:.9e}\n")


def replay(folder, parameter_file, decision, x1, x2, tclk_ns):
    """Model x1 just before the rising edges of clocks START + 1 to LAST + 1."""
    replay_file = os.path.join(folder, "replay.txt")
    out = os.path.join(folder, "model_x1.txt")
    write_replay(replay_file, decision, x1, x2)
    program = model_sndr.compile_model(folder, "replay_tb")
    arguments = [f"+replay={replay_file}", f"+out={out}", f"+tclk_ns={tclk_ns}",
                 f"+input_v={INPUT * measure.VREF}", f"+clocks={LAST}", f"+start={START}"]
    if parameter_file:
        arguments.append(f"+model_params={parameter_file}")
    model_sndr.run_model(program, folder, arguments)
    try:
        data = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {out}: {error}") from error
    if data.shape != (LAST - START + 1, 3) or list(data[:, 0]) != list(range(START + 1, LAST + 2)):
        raise measure.MeasureError(f"{out} does not hold clocks {START + 1} to {LAST + 1}")
    return data[:, 1]


def error_pct(model_x1, transistor_x1):
    """Largest difference as a share of the transistor peak, over the same clocks."""
    peak = float(np.max(np.abs(transistor_x1)))
    if peak <= 0:
        raise measure.MeasureError("x1 never leaves zero")
    return 100 * float(np.max(np.abs(model_x1 - transistor_x1))) / peak, peak


def main():
    folder = model_sndr.environment("SIGNOFF_DIR")
    header = model_sndr.environment("SIGNOFF_HEADER")
    netlist = model_sndr.environment("SIGNOFF_NETLIST")
    eco = int(float(model_sndr.environment("SIGNOFF_ECO")))

    # transistors from EN to clock LAST + 1
    deck = measure.write_deck("modulator", os.path.join(folder, "modulator"), header, netlist, eco,
                              {"tstop": f"{{{LAST + 3}*tclk}}"}, {"din": INPUT})
    measure.simulate(deck)
    decision, x1, x2 = transistor_run(os.path.join(folder, "modulator", "modulator.dat"))

    # model from the transistor state at clock START, decisions replayed, no noise
    values, report = measure.parameters(
        os.path.join(folder, "blocks"), header, netlist, eco, float(model_sndr.environment("SIGNOFF_VDD")),
        float(model_sndr.environment("SIGNOFF_TEMP")), with_noise=False, with_comparator=False)
    parameter_file = os.path.join(folder, "model.params")
    measure.write_parameters(values, parameter_file)
    model_x1 = replay(folder, parameter_file, decision, x1, x2, values["tclk_ns"])

    error, peak = error_pct(model_x1, x1[START:LAST + 1])
    figures = {"error_pct": error, "x1_peak_v": peak, "offset1_mv": values["offset1"] * 1e3,
               "end_difference_mv": (model_x1[-1] - x1[LAST]) * 1e3}
    figures.update(report)
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
