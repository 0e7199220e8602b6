import os
import shutil
import subprocess
import sys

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
    assert p["m"] == "3" and p["w"] == "6" and p["l"] == "1"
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


def test_an_instance_already_multiplied_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt a D G\n",
                             "X0 D G 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n", ".ends a\n"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_same_currents_as_the_fingers(tmp_path):
    """The merged copy draws the same supply current as Magic's fingers, in ngspice with the kit."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    assert os.path.isdir(kit), "no sky130A models under PDK_ROOT"
    src = os.path.join(CASES, "fingers.spice")
    subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "tools", "merge_fingers.py"),
                    src, str(tmp_path / "merged.spice")], check=True, capture_output=True)
    currents = []
    for net in (src, str(tmp_path / "merged.spice")):
        deck = tmp_path / "deck.sp"
        deck.write_text(f"""* supply current of the case
.lib {kit}/sky130.lib.spice tt
.include {net}
x1 vdd 0 g d pair
vdd vdd 0 1.8
vg g 0 0.4
vd d 0 0.6
.control
op
print -i(vdd)
.endc
.end
""")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
        lines = [l for l in run.stdout.splitlines() if l.strip().startswith("-i(vdd)")]
        assert run.returncode == 0 and lines, run.stdout[-2000:] + run.stderr[-2000:]
        currents.append(float(lines[-1].split("=")[1]))
    assert currents[0] > 1e-6
    assert currents[1] == pytest.approx(currents[0], rel=1e-6)
