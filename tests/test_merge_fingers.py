import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def merged_lines():
    with open(os.path.join(CASES, "fingers.spice")) as f:
        out, stats = merge_fingers.merge(f.readlines())
    return out, stats


def params(line):
    return dict(w.split("=") for w in line.split()[6:])


def test_fingers_become_one_instance_with_their_diffusion():
    out, stats = merged_lines()
    pfets = [l for l in out if l.startswith("X") and "pfet" in l]
    assert len(pfets) == 1 and stats["mos_in"] == 5 and stats["mos_out"] == 2
    words = pfets[0].split()
    p = params(pfets[0])
    # m copies the finger; mult tells the kit's mismatch term that the instance is three fingers' area
    assert p["m"] == "3" and p["mult"] == "3" and p["w"] == "6" and p["l"] == "1"
    area = {words[1]: float(p["ad"]) * 3, words[3]: float(p["as"]) * 3}
    assert area["D"] == pytest.approx(0.87 + 0.87 + 0.87)
    assert area["VDD"] == pytest.approx(1.74 + 1.74 + 0.87)


def test_shorted_dummies_go_and_capacitors_add():
    out, stats = merged_lines()
    assert stats["dropped"] == 2
    assert not any(l.split()[1:3] == ["VSS", "VSS"] for l in out if l.startswith("X"))
    caps = [l for l in out if l.startswith("C")]
    assert len(caps) == 1 and float(caps[0].split()[3]) == pytest.approx(3e-15)
    assert any("cap_mim" in l and " G VSS " in l for l in out)


def test_a_line_not_understood_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt a X\n", "L1 X 0 1n\n", ".ends a\n"])


def test_a_parameter_the_merge_does_not_know_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt a D G\n",
                             "X0 D G 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n", ".ends a\n"])


ROOT = os.path.join(os.path.dirname(__file__), "..")
MERGE = os.path.join(ROOT, "tools", "merge_fingers.py")


def supply_current(tmp_path, netlist, seed=None):
    """Current of the case's pfet from VDD at tt, gate at 0.4 V, drain held at 0.6 V, through
    tools/spicerun (the kit's models as signoff gives them); with a seed, device mismatch is on."""
    deck = tmp_path / "fingers_current.sp"
    deck.write_text("\n".join([
        "* supply current of the finger case",
        f".include {netlist}",
        "x1 vdd 0 g d pair", "vdd vdd 0 1.8", "vg g 0 0.4", "vd d 0 0.6",
        ".control", "op", "let ivdd = -i(vdd)", "print ivdd", ".endc", ".end", ""]))
    env = dict(os.environ, RUNDIR=str(tmp_path / "runs"))
    if seed is not None:
        env.update(MISMATCH="1", SEED=str(seed))
    run = subprocess.run([os.path.join(ROOT, "tools", "spicerun"), "tt", str(deck)], env=env,
                         capture_output=True, text=True, timeout=120)
    found = [l for l in run.stdout.splitlines() if l.startswith("ivdd")]
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[-1].split("=")[1])


@pytest.fixture
def merged(tmp_path):
    out = tmp_path / "merged.spice"
    subprocess.run([sys.executable, MERGE, os.path.join(CASES, "fingers.spice"), str(out)],
                   check=True, capture_output=True)
    return str(out)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_same_current_as_the_fingers(tmp_path, merged):
    """The merged copy draws the same supply current as Magic's fingers, in ngspice with the kit."""
    fingers = supply_current(tmp_path, os.path.join(CASES, "fingers.spice"))
    assert fingers > 1e-6
    assert supply_current(tmp_path, merged) == pytest.approx(fingers, rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_same_mismatch_spread_as_the_fingers(tmp_path, merged):
    """Seeds 1 to 30: the merged instance's current spread is that of three fingers drawn apart.

    With m=3 alone one finger's draw is copied three times and the spread is sqrt(3) wider; the
    bound of 1.35 is below that and above the sampling error of 30 seeds."""
    spread = []
    for netlist in (os.path.join(CASES, "fingers.spice"), merged):
        current = np.array([supply_current(tmp_path, netlist, seed) for seed in range(1, 31)])
        spread.append(np.std(current) / np.mean(current))
    assert spread[0] > 0
    assert 1 / 1.35 < spread[1] / spread[0] < 1.35
