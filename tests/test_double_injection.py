"""The loop-gain measurement of ota1_loop and int1_drawn, on a loop whose answer is known."""
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "two_pole_loop.sp")


def analytic():
    """Crossover and phase margin of the case's loop, T = G Zg / (Za + Zg), on a fine grid."""
    f = np.logspace(5, 9, 400001)
    s = 2j * np.pi * f
    gain = 1e-3 * 100e3 / (1 + s * 100e3 * 10e-12) / (1 + s * 1e3 * 1e-12)
    zg = 1 / (1 / 1e6 + s * 1e-12)
    loop = gain * zg / (20e3 + zg)
    voltage_ratio = gain + 20e3 / zg
    def margin(t):
        i = np.argmax(np.abs(t) < 1)
        return f[i], 180 + np.degrees(np.angle(t[i]))
    return margin(loop), margin(voltage_ratio)


@pytest.fixture(scope="module")
def figures():
    """The figures that the case prints, from one ngspice run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", os.path.abspath(CASE)], cwd=os.path.abspath(ROOT),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "rror" not in run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    return {k: float(v) for k, v in found.items()}


def test_margin_of_the_known_loop(figures):
    (ugf, pm), (_, pm_voltage) = analytic()
    got = figures
    assert got["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert got["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    # the case is one where the voltage ratio alone is far off, so the test tells the two apart
    assert abs(pm_voltage - pm) > 30


def test_each_level_and_the_gain_are_printed(figures):
    got = figures
    for name in ("pm_zero_deg", "pm_up_deg", "pm_down_deg", "gain_db", "pm_deg", "ugf_hz"):
        assert name in got
    assert got["pm_deg"] == min(got["pm_zero_deg"], got["pm_up_deg"], got["pm_down_deg"])
    assert got["gain_db"] == pytest.approx(20 * np.log10(1e-3 * 100e3), abs=0.05)
