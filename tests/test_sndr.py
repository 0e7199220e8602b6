import os
import re
import subprocess
import sys

import numpy as np
import pytest

MODEL = os.path.join(os.path.dirname(__file__), "..", "model")
sys.path.insert(0, MODEL)
import sndr  # noqa: E402

LENGTH = 4096
OSR = 8
EDGE = LENGTH // (2 * OSR)
SIGNAL_BIN = 37


def tone(amplitude, k, phase=0.0):
    return amplitude * np.sin(2 * np.pi * k * np.arange(LENGTH) / LENGTH + phase)


def db(signal_power, noise_power):
    return 10 * np.log10(signal_power / noise_power)


def run(*args):
    command = [sys.executable, os.path.join(MODEL, "sndr.py"), *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True)


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def tri_level(length):
    return np.rint(0.9 * np.sin(2 * np.pi * 5 * np.arange(length) / length)).astype(int)


# analysis

def test_sine_of_known_sndr():
    # the dc offset lands in bins 0 and 1, which must stay out of the noise
    record = 0.3 + tone(1.0, SIGNAL_BIN) + tone(0.01, 60, 0.4) + tone(0.003, 200, 1.1)
    expected = db(1.0, 0.01**2 + 0.003**2)
    assert sndr.sndr_db([record], SIGNAL_BIN, OSR) == pytest.approx(expected, abs=0.5)


def test_band_edge():
    # a coherent tone puts 4/6 of its power in its own bin and 1/6 in each neighbour
    inside = sndr.sndr_db([tone(1.0, SIGNAL_BIN) + tone(0.01, EDGE)], SIGNAL_BIN, OSR)
    outside = sndr.sndr_db([tone(1.0, SIGNAL_BIN) + tone(0.01, EDGE + 1)], SIGNAL_BIN, OSR)
    assert inside == pytest.approx(db(1.0, 0.01**2 * 5 / 6), abs=0.05)
    assert outside == pytest.approx(db(1.0, 0.01**2 / 6), abs=0.05)


def test_lowest_bin():
    # bin 1 is left out, so a tone on bin 2 counts its own bin and the one above
    value = sndr.sndr_db([tone(1.0, SIGNAL_BIN) + tone(0.01, 2)], SIGNAL_BIN, OSR)
    assert value == pytest.approx(db(1.0, 0.01**2 * 5 / 6), abs=0.05)


def test_double_amplitude_adds_6db():
    noise = 1e-3 * np.random.default_rng(1).standard_normal(LENGTH)
    single = sndr.sndr_db([tone(0.25, SIGNAL_BIN) + noise], SIGNAL_BIN, OSR)
    double = sndr.sndr_db([tone(0.5, SIGNAL_BIN) + noise], SIGNAL_BIN, OSR)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_records_sum_powers():
    # opposite tones, so a sum of spectra in place of powers would cancel them
    first = tone(1.0, SIGNAL_BIN) + tone(0.02, 90)
    second = tone(0.5, SIGNAL_BIN, 0.7) + tone(-0.01, 90)
    expected = db(1.0**2 + 0.5**2, 0.02**2 + 0.01**2)
    assert sndr.sndr_db([first, second], SIGNAL_BIN, OSR) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("k", [3, EDGE - 1])
def test_signal_bin_outside_range(k):
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db([tone(1.0, k) + tone(0.01, 60)], k, OSR)


@pytest.mark.parametrize("k", [4, EDGE - 2])
def test_signal_bin_at_range_ends(k):
    assert np.isfinite(sndr.sndr_db([tone(1.0, k) + tone(0.01, 60)], k, OSR))


def test_unequal_records():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db([tone(1.0, SIGNAL_BIN), np.ones(LENGTH // 2)], SIGNAL_BIN, OSR)


def test_zero_noise():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db([np.zeros(LENGTH)], SIGNAL_BIN, OSR)


# reader and command line

BAD_FILES = {
    "missing": None,
    "empty": [],
    "garbled": ["1", "0", "x1"] + ["0"] * 1021,
    "two": ["1", "2"] + ["0"] * 1022,
    "length_1000": ["1", "-1"] * 500,
    "length_512": ["1", "-1"] * 256,
    "length_1536": ["1", "-1"] * 768,
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file(tmp_path, name):
    lines = BAD_FILES[name]
    path = tmp_path / f"{name}.txt"
    if lines is not None:
        write_lines(path, lines)
    with pytest.raises(sndr.SndrError):
        sndr.read_bitstream(path)
    result = run("--bin", 5, "--osr", 16, path)
    assert result.returncode == 1 and result.stdout == "" and result.stderr


def test_good_files(tmp_path):
    first = write_lines(tmp_path / "first.txt", tri_level(1024))
    second = write_lines(tmp_path / "second.txt", -tri_level(1024))
    assert list(sndr.read_bitstream(first)) == list(tri_level(1024))
    expected = sndr.sndr_db([tri_level(1024), -tri_level(1024)], 5, 16)
    result = run("--bin", 5, "--osr", 16, first, second)
    assert result.returncode == 0 and result.stderr == ""
    assert re.fullmatch(r"sndr_db = -?\d+\.\d{3}\n", result.stdout)
    assert float(result.stdout.split("=")[1]) == pytest.approx(expected, abs=5e-4)


def test_command_line_bin_outside_range(tmp_path):
    path = write_lines(tmp_path / "good.txt", tri_level(1024))
    result = run("--bin", 31, "--osr", 16, path)
    assert result.returncode == 1 and result.stdout == "" and result.stderr
