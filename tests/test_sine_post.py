"""Tests of the sine run's post script."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import sine_post, spectrum

ROOT = Path(__file__).resolve().parents[1]
AMPLITUDE = 1.2 * 10 ** (-1 / 20)


def write_codes(folder, codes):
    lines = [f"code{number} = {code:.10e}" for number, code in enumerate(codes, 1)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, "-m", "measure.sine_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return result.returncode, found


def ideal_codes(cubic=0.0):
    volts = spectrum.coherent_sine(sine_post.COUNT, sine_post.CYCLES, AMPLITUDE, phase=0.3)
    volts = volts + cubic * volts ** 3
    return np.clip(np.floor(volts / (2.4 / 1024) + 512), 0, 1023)


def test_ideal_record_is_near_ten_bits(tmp_path):
    write_codes(tmp_path, ideal_codes())
    status, found = run(tmp_path)
    assert status == 0
    assert 57 < found["sndr_db"] < 65
    assert 9.2 < found["enob"] < 10.5


def test_cubic_shows_as_third_harmonic(tmp_path):
    write_codes(tmp_path, ideal_codes(cubic=0.03))
    status, found = run(tmp_path)
    assert status == 0
    third = 0.03 * AMPLITUDE ** 3 / 4 / (AMPLITUDE + 3 * 0.03 * AMPLITUDE ** 3 / 4)
    assert abs(found["hd3_dbc"] - 20 * np.log10(third)) < 1.5
    assert found["sndr_db"] < 42


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, ideal_codes()[:-1])
    status, found = run(tmp_path)
    assert status != 0 and "sndr_db" not in found


def test_garbled_code_fails(tmp_path):
    write_codes(tmp_path, ideal_codes())
    text = (tmp_path / "codes.txt").read_text().replace("code7 = ", "code7 = x", 1)
    (tmp_path / "codes.txt").write_text(text)
    status, found = run(tmp_path)
    assert status != 0 and "sndr_db" not in found
