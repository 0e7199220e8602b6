import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import model_agreement  # noqa: E402


@pytest.fixture(scope="module")
def free_run(tmp_path_factory):
    """The model's own run, written in the transistor run's columns."""
    folder = tmp_path_factory.mktemp("free")
    program = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program),
                    os.path.join(ROOT, "model", "waltz_model.sv"), os.path.join(ROOT, "model", "replay_tb.sv")],
                   check=True)
    subprocess.run(["vvp", "-n", str(program), f"+waves={folder / 'run.dat'}",
                    f"+clocks={model_agreement.LAST}", f"+out={folder / 'free.txt'}"],
                   check=True, cwd=folder, capture_output=True)
    return folder, model_agreement.transistor_run(str(folder / "run.dat"))


def replayed_error(folder, decision, x1, x2):
    model_x1 = model_agreement.replay(str(folder), None, decision, x1, x2, 195.3125)
    return model_agreement.error_pct(model_x1, x1[model_agreement.START:model_agreement.LAST + 1])[0]


def test_own_decisions_replay_exactly(free_run):
    folder, (decision, x1, x2) = free_run
    assert replayed_error(folder, decision, x1, x2) < 0.01


@pytest.mark.parametrize("shift", [1, -1])
def test_decisions_one_clock_off_fail(free_run, shift):
    folder, (decision, x1, x2) = free_run
    assert replayed_error(folder, np.roll(decision, shift), x1, x2) > 50


def test_decisions_read_at_the_next_edge(free_run):
    _, (decision, x1, _) = free_run
    step = np.diff(x1[model_agreement.START:model_agreement.LAST + 1])
    expected = 0.5 * (0.45 - 0.9 * decision[model_agreement.START:model_agreement.LAST])
    assert np.allclose(step, expected, atol=1e-3)


@pytest.mark.parametrize("where", [0, -1])
def test_largest_difference_found_at_either_end(where):
    transistor = np.array([0.2, -0.1, 0.05, -0.2])
    model = transistor.copy()
    model[where] += 0.01
    error, peak = model_agreement.error_pct(model, transistor)
    assert peak == pytest.approx(0.2)
    assert error == pytest.approx(5.0)


def test_flat_run_fails():
    with pytest.raises(measure.MeasureError):
        model_agreement.error_pct(np.zeros(4), np.zeros(4))


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_agreement.transistor_run(str(tmp_path / "none.dat"))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time clk en up dn x1 x2\n0 0 0 0 0 0 x\n")
    with pytest.raises(measure.MeasureError):
        model_agreement.transistor_run(str(garbled))


def test_short_run_fails(free_run, tmp_path):
    folder, _ = free_run
    lines = (folder / "run.dat").read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        model_agreement.transistor_run(str(short))
