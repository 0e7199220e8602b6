import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import net_symmetry  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "tools", "net_symmetry.py")
DRAWN = os.path.join(ROOT, "build", "extracted", "int1.spice")

# every pair net on a capacitor to VSS, with sp, sn and the sense node's coupling known
BALANCED = """\
* small flat netlist as Magic writes it, p and n halves with known capacitance
.subckt int1 VSS sp sn OUTP OUTN
X0 sp OUTP sky130_fd_pr__cap_mim_m3_1 l=17.53 w=17.53
Cw0 sp sn 1e-15
Cw1 sp VSS 2e-15
Cw2 sn VSS 2.5e-15
Cw3 OUTP xota_vctrl 3e-15
Cw4 OUTN xota_vctrl 3.5e-15
Cw5 OUTP VSS 4e-15
Cw6 OUTN VSS 4e-15
Cw7 xota_fp VSS 1.5f
Cw8 xota_fn VSS 1.5f
Cw9 xota_ap VSS 1e-15
Cw10 xota_an VSS 1e-15
Cw11 xota_bp VSS 1e-15
Cw12 xota_bn VSS 1e-15
Cw13 xota_rtp xota_rbp 2e-15
Cw14 xota_rtn xota_rbn 2e-15
Cw15 xota_rbp VSS 1e-15
Cw16 xota_rbn VSS 1e-15
Cw17 xota_vctrl VSS 5e-15
.ends int1
"""
SWAP = {"sp": "sn", "OUTP": "OUTN", "xota_fp": "xota_fn", "xota_ap": "xota_an", "xota_bp": "xota_bn",
        "xota_rtp": "xota_rtn", "xota_rbp": "xota_rbn"}
SWAP.update({n: p for p, n in SWAP.items()})


def case(name, text):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def swapped(text):
    return "\n".join(" ".join(SWAP.get(word, word) for word in line.split(" ")) for line in text.splitlines()) + "\n"


def rows_of(path):
    return {label: (first, second, difference)
            for label, first, second, difference in net_symmetry.figures(net_symmetry.read_capacitors(path))}


def test_known_answer():
    rows = rows_of(case("symmetry_balanced.spice", BALANCED))
    # sp: 1 to sn and 2 to VSS; sn: 1 to sp and 2.5 to VSS; the mim device itself is the kit's model
    assert rows["sp/sn"] == pytest.approx((3.0, 3.5, -0.5))
    assert rows["OUTP/OUTN"] == pytest.approx((7.0, 7.5, -0.5))
    assert rows["FP/FN"] == pytest.approx((1.5, 1.5, 0.0))
    assert rows["RTP/RTN"] == pytest.approx((2.0, 2.0, 0.0))
    assert rows["RBP/RBN"] == pytest.approx((3.0, 3.0, 0.0))
    assert rows["VCTRL-OUTP/VCTRL-OUTN"] == pytest.approx((3.0, 3.5, -0.5))


def test_swapped_sides_change_the_sign_only():
    straight = rows_of(case("symmetry_balanced.spice", BALANCED))
    turned = rows_of(case("symmetry_swapped.spice", swapped(BALANCED)))
    for label, (first, second, difference) in straight.items():
        assert turned[label] == pytest.approx((second, first, -difference))


def test_a_doubled_half_is_caught():
    doubled = BALANCED.replace("Cw2 sn VSS 2.5e-15", "Cw2 sn VSS 5e-15").replace(
        "Cw4 OUTN xota_vctrl 3.5e-15", "Cw4 OUTN xota_vctrl 7e-15")
    rows = rows_of(case("symmetry_doubled.spice", doubled))
    assert rows["sp/sn"] == pytest.approx((3.0, 6.0, -3.0))
    assert rows["VCTRL-OUTP/VCTRL-OUTN"] == pytest.approx((3.0, 7.0, -4.0))


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def test_the_script_prints_a_line_a_pair():
    result = run(case("symmetry_balanced.spice", BALANCED))
    assert result.returncode == 0
    lines = result.stdout.splitlines()[1:]
    assert len(lines) == len(net_symmetry.PAIRS) + 1
    assert lines[0].split() == ["sp/sn", "3.00", "3.50", "-0.50"]


def test_a_missing_file_fails():
    path = os.path.join(CASES, "symmetry_absent.spice")
    with pytest.raises(net_symmetry.NetlistError):
        net_symmetry.read_capacitors(path)
    result = run(path)
    assert result.returncode != 0 and "symmetry_absent.spice" in result.stderr


def test_a_garbled_line_fails():
    path = case("symmetry_garbled.spice", BALANCED.replace("Cw5 OUTP VSS 4e-15", "Cw5 OUTP 4e-15"))
    with pytest.raises(net_symmetry.NetlistError, match="Cw5"):
        net_symmetry.read_capacitors(path)
    result = run(path)
    assert result.returncode != 0 and "Cw5" in result.stderr


def test_a_missing_net_fails():
    path = case("symmetry_no_rbn.spice", BALANCED.replace("Cw16 xota_rbn VSS 1e-15\n", "").replace(
        "Cw14 xota_rtn xota_rbn 2e-15", "Cw14 xota_rtn VSS 2e-15"))
    result = run(path)
    assert result.returncode != 0 and "xota_rbn" in result.stderr


def test_drawn_int1_is_mirrored():
    # This reads the build, so make layout merged comes first; a missing netlist is a failure.
    assert os.path.exists(DRAWN), f"{DRAWN} is missing: run make layout merged"
    rows = net_symmetry.figures(net_symmetry.read_capacitors(DRAWN))
    for label, first, second, difference in rows:
        print(f"{label:<22} {first:9.2f} {second:9.2f} {difference:7.2f} fF")
    *pairs, sense = rows
    assert abs(sense[3]) <= 1.0, sense
    for row in pairs:
        assert abs(row[3]) <= 2.0, row
