"""Loop-model parameters at one corner and speed, from block simulations on signoff's header and netlist."""

import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
OSR = 256
POINTS = 65536
VREF = 0.9
TCLK = {0: 195.3125e-9, 1: 781.25e-9}
CELL_INCLUDES = ("top/int1.spice",)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class MeasureError(Exception):
    pass


# decks

def write_deck(bench, folder, header, netlist, eco, overrides=None, extra=None):
    """A bench deck on signoff's header and netlist, with some of its .params replaced or added."""
    overrides = dict(overrides or {})
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}", f".param eco={eco}"]
    lines += [f".param {name}={value}" for name, value in (extra or {}).items()]
    for line in body:
        words = line.split()
        if words[:1] == [".include"] and words[1] in CELL_INCLUDES:
            continue
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in overrides:
            line = f".param {match.group(1)} = {overrides.pop(match.group(1))}"
        lines.append(line)
    if overrides:
        raise MeasureError(f"{bench} has no .param {', '.join(overrides)}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, bench + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(path):
    folder = os.path.dirname(path)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^(Error|.*fatal|.*timestep too small)", text,
                                            re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"{path} failed, see {log}")
    return text


def printed(text, name):
    values = re.findall(rf"^{name}\s+=\s+([-+0-9.eE]+)", text, re.MULTILINE)
    if not values:
        raise MeasureError(f"no {name} in the simulation log")
    return float(values[-1])


def read_table(path, columns):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.array([line.split() for line in handle if line.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.ndim != 2 or len(data) < 2 or any(name not in header for name in columns):
        raise MeasureError(f"{path} lacks rows or columns {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, header.index(name)] for name in columns}
    table["scale"] = data[:, 0]
    return table


# capacitances

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(netlist, cell):
    """The lines of one subcircuit, lower case and split into words."""
    found, inside = [], False
    with open(netlist) as handle:
        for line in handle:
            words = line.lower().split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                return found
            elif inside and words:
                found.append(words)
    raise MeasureError(f"no subcircuit {cell} in {netlist}")


def netlist_capacitors(netlist, cell):
    """MIM instances of one subcircuit as (net, net, w, l, count)."""
    found = []
    for words in subcircuit(netlist, cell):
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(word.split("=") for word in words[4:])
            count = int(float(size.get("mult", size.get("m", "1"))))
            found.append((words[1], words[2], float(size["w"]), float(size["l"]), count))
    return found


def unit_capacitance(sizes, folder, header):
    """Each MIM size's capacitance at this corner, from an ac run."""
    lines = ["mim unit capacitance", f".include {header}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} n{index} 0 dc 0 ac 1",
                  f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += [f"let c{index} = abs(i(v{index}))/(2*pi*1e6)\necho \"c{index} = $&c{index}\""
              for index in range(len(sizes))]
    lines += [".endc", ".end"]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "mim.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    text = simulate(path)
    return {size: printed(text, f"c{index}") for index, size in enumerate(sizes)}


def between(capacitors, units, first, second):
    # the flat int1 names sc1's own nets xsc_*
    def local(net):
        return net[len("xsc_"):] if net.startswith("xsc_") else net

    total = sum(count * units[(width, length)] for net_a, net_b, width, length, count in capacitors
                if {local(net_a), local(net_b)} == {first, second})
    if total <= 0:
        raise MeasureError(f"no capacitor between {first} and {second}")
    return total


def wiring(netlist, cell, net):
    """Wiring capacitance on one net of a subcircuit: extracted, or the estimate of a plain level."""
    return sum(spice_number(words[3]) for words in subcircuit(netlist, cell)
               if words[0].startswith("c") and net in words[1:3])


def ratios(folder, header, netlist):
    first = netlist_capacitors(netlist, "int1")
    second = netlist_capacitors(netlist, "sc2")
    adder = netlist_capacitors(netlist, "adder")
    sizes = sorted({(w, l) for _, _, w, l, _ in first + second + adder})
    units = unit_capacitance(sizes, folder, header)
    cs1 = between(first, units, "top_p", "bottom_p")
    ci1 = between(first, units, "sp", "outp")
    cs2 = between(second, units, "top_p", "bottom_p")
    ci2 = between(second, units, "sp", "outp")
    cu = between(adder, units, "outp", "u_p")
    cx1 = between(adder, units, "outp", "x1_p")
    cx2 = between(adder, units, "outp", "x2_p")
    cth = between(adder, units, "outp", "threshold_p")
    return {
        "cs1": cs1, "ci1": ci1, "cs2": cs2, "ci2": ci2, "cu": cu, "adder_total": cu + cx1 + cx2 + cth,
        "k1": cs1 / ci1, "k2": cs2 / ci2,
        "cp1": wiring(netlist, "int1", "sp") / ci1,
        "cp2": wiring(os.path.join(ROOT, "top", "int2.spice"), "int2", "sp") / ci2,
        "weight1": cx1 / cu, "weight2": cx2 / cu, "threshold": 2 * VREF * cth / cu,
    }


# steps, settling and drift

def last_exit(time, error, level, start, end):
    """Last time between start and end at which the error falls through level."""
    outside = np.nonzero((time >= start) & (time <= end) & (error > level))[0]
    if len(outside) == 0 or time[outside[-1] + 1] > end:
        raise MeasureError(f"the error never settles below {level:.3g}")
    index = outside[-1]
    fraction = (error[index] - level) / (error[index] - error[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, signal, level):
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, signal, level, start):
    edges = rising_edges(time, signal, level)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise MeasureError(f"no rising crossing of {level:.3g} after {start:.3g} s")
    return edges[0]


def settled(step, slew, tau, phase):
    """Change reached at the end of a phase: slew, then exponential settling."""
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-phase / tau))
    slewing = size / slew - tau
    if slewing >= phase:
        return math.copysign(slew * phase, step)
    return math.copysign(size - slew * tau * math.exp(-(phase - slewing) / tau), step)


def step_response(time, signal, before, start, end):
    """Slew rate and time constant of one step, from its 10%, 1% and 0.1% exits."""
    begin = float(np.interp(before, time, signal))
    final = float(np.interp(end, time, signal))
    size = abs(final - begin)
    error = np.abs(signal - final)
    t10, t1, t01 = (last_exit(time, error, share * size, start, end) - start for share in (0.1, 0.01, 0.001))
    tau = (t01 - t1) / math.log(10)
    if tau <= 0:
        raise MeasureError("the step's tail does not decay")
    if t10 <= tau * math.log(10):
        slew = 10 * size / tau
    else:
        low, high = 1e-3 * size / tau, size / tau
        for _ in range(100):
            slew = math.sqrt(low * high)
            reached = settled(size, slew, tau, t10)
            if reached < 0.9 * size:
                low = slew
            else:
                high = slew
    return {"begin": begin, "final": final, "size": size, "tau": tau, "slew": slew}


def steps(folder, header, netlist, eco):
    tclk = TCLK[eco]
    simulate(write_deck("model_steps", folder, header, netlist, eco))
    table = read_table(os.path.join(folder, "steps.dat"), ["clock", "p1", "dup", "x1", "x2"])
    time = table["scale"]
    high = float(np.max(table["clock"]))

    # drift over clocks 6 to 12 at zero input and zero dac level
    edges = np.array([crossing(time, table["clock"], high / 2, (n - 0.6) * tclk) for n in range(7, 14)])
    drift = np.diff(np.interp(edges - 1e-9, time, table["x1"]))

    # full-scale dac step in phase 2 of clock 13, settled out by 15 tclk
    start1 = crossing(time, table["dup"], high / 2, 13 * tclk)
    first = step_response(time, table["x1"], 13 * tclk - 1e-9, start1, 15 * tclk - 1e-9)
    gain1_step = (first["final"] - first["begin"]) / -VREF
    phase = 13.5 * tclk - start1
    error_measured = abs(np.interp(13.5 * tclk, time, table["x1"]) - first["final"]) / first["size"]
    error_model = 1 - settled(first["size"], first["slew"], first["tau"], phase) / first["size"]

    # second integrator step in phase 1 of clock 14, settled out by 17 tclk
    start2 = crossing(time, table["p1"], high / 2, 15 * tclk - 2e-9)
    second = step_response(time, table["x2"], 15 * tclk - 1e-9, start2, 17 * tclk - 1e-9)

    phase2 = 15.5 * tclk - start2
    error2_measured = abs(np.interp(15.5 * tclk, time, table["x2"]) - second["final"]) / second["size"]
    error2_model = 1 - settled(second["size"], second["slew"], second["tau"], phase2) / second["size"]

    return {
        "gap_ns": (start1 - 13 * tclk) * 1e9,
        "residual1": max(0.0, error_measured - error_model),
        "residual2": max(0.0, error2_measured - error2_model),
        "tau1_ns": first["tau"] * 1e9, "slew1_v_per_ns": first["slew"] * 1e-9,
        "tau2_ns": second["tau"] * 1e9, "slew2_v_per_ns": second["slew"] * 1e-9,
        "offset1": float(np.mean(drift)) / gain1_step,
        "gain1_step": gain1_step,
        "settle_error_pct": 100 * error_measured,
        "settle_error_model_pct": 100 * error_model,
    }


# amplifier gain, noise and comparator offset

def loop_gain(bench, folder, header, netlist, eco):
    text = simulate(write_deck(bench, folder, header, netlist, eco))
    return 10 ** (printed(text, "gain_db") / 20)


def noise(folder, header, netlist, eco, temp, cs1):
    """Per-clock rms noise at the first integrator's input, in volts.

    kT/C of Cs1 in phase 1, plus the noise across the Cs1 plates in phase 2 from .noise: the part above the band
    is sampled and spreads over the Nyquist band, the part inside the band stays there (from half way
    between the two lowest bins, which the SNDR leaves out, to the band edge).
    """
    simulate(write_deck("ota1_noise", folder, header, netlist, eco))
    table = read_table(os.path.join(folder, "noise.dat"), ["density"])
    frequency, power = table["scale"], table["density"] ** 2
    clock = 1 / TCLK[eco]
    band = clock / (2 * OSR)
    lowest = 1.5 * clock / POINTS
    inside = (frequency >= lowest) & (frequency <= band)
    above = frequency >= band
    in_band = np.trapezoid(power[inside], frequency[inside])
    out_of_band = np.trapezoid(power[above], frequency[above])
    kelvin = temp + 273.15
    sampling = 2 * BOLTZMANN * kelvin / cs1
    return {
        "noise1": math.sqrt(sampling + out_of_band + OSR * in_band),
        "noise_ota_in_band_uv": math.sqrt(out_of_band / OSR + in_band) * 1e6,
        "noise_ota_in_band_v2": out_of_band / OSR + in_band,
        "noise_sampling_in_band_uv": math.sqrt(sampling / OSR) * 1e6,
    }


def comparator_offset(folder, header, netlist):
    # a narrow ramp: without mismatch the offset is systematic and small
    text = simulate(write_deck("comparator_offset", folder, header, netlist, 0,
                               {"span": "0.06", "nclk": "300"}))
    return printed(text, "offset_mv") * 1e-3


# all of them

def parameters(folder, header, netlist, eco, vdd, temp, with_noise=True, with_comparator=True):
    eco = int(eco)
    capacitance = ratios(os.path.join(folder, "mim"), header, netlist)
    step = steps(os.path.join(folder, "steps"), header, netlist, eco)
    gain1 = loop_gain("ota1_loop", os.path.join(folder, "ota1"), header, netlist, eco)
    gain2 = loop_gain("ota2_loop", os.path.join(folder, "ota2"), header, netlist, eco)
    # comparator offsets do not act where decisions are replayed
    offset = comparator_offset(os.path.join(folder, "comparator"), header, netlist) if with_comparator else 0.0
    kelvin = temp + 273.15
    swing = 2 * (min(0.9, vdd - 0.9) - 0.2)
    values = {
        "tclk_ns": TCLK[eco] * 1e9, "gap_ns": step["gap_ns"], "vref": VREF,
        "k1": capacitance["k1"], "cp1": capacitance["cp1"], "gain1": gain1,
        "tau1_ns": step["tau1_ns"], "slew1_v_per_ns": step["slew1_v_per_ns"],
        "residual1": step["residual1"], "offset1": step["offset1"], "xmax1": swing,
        "k2": capacitance["k2"], "cp2": capacitance["cp2"], "gain2": gain2,
        "tau2_ns": step["tau2_ns"], "slew2_v_per_ns": step["slew2_v_per_ns"],
        "residual2": step["residual2"], "xmax2": swing,
        "weight1": capacitance["weight1"], "weight2": capacitance["weight2"],
        "threshold": capacitance["threshold"],
        "offset_high": offset * capacitance["adder_total"] / capacitance["cu"],
        "offset_low": -offset * capacitance["adder_total"] / capacitance["cu"],
        "temp_c": temp, "noise1": 0.0, "noise2": 0.0, "noise_adder": 0.0,
    }
    report = {"settle_error_pct": step["settle_error_pct"],
              "settle_error_model_pct": step["settle_error_model_pct"],
              "gain1_step": step["gain1_step"]}
    if with_noise:
        spread = noise(os.path.join(folder, "noise"), header, netlist, eco, temp, capacitance["cs1"])
        values["noise1"] = spread["noise1"]
        values["noise2"] = math.sqrt(4 * BOLTZMANN * kelvin / capacitance["cs2"])
        values["noise_adder"] = math.sqrt(2 * BOLTZMANN * kelvin * capacitance["adder_total"]) / capacitance["cu"]
        report.update(spread)
    return values, report


def write_parameters(values, path):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
