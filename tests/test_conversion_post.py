"""Tests of the conversion bench's post script."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import conversion_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = [64, 192, 320, 448, 576, 704, 832, 960, 640, 1020, 4]


def write_codes(folder, codes):
    lines = [f"code{number} = {code:.10e}" for number, code in enumerate(codes, 1)]
    (folder / conversion_post.CODE_FILE).write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "measure.conversion_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def case(tmp_path, name):
    (tmp_path / conversion_post.CODE_FILE).write_text((CASES / name).read_text())
    return tmp_path


# known answers
def test_ideal_codes(tmp_path):
    done = run(case(tmp_path, "conversion_ideal_codes.txt"))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["code_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert values["sign_code"] == 640
    assert values["sign_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert values["full_scale_error_lsb"] == pytest.approx(1020 - 512 - 1024 / 2.4 * 1.19, abs=1e-3)


def test_code_off_by_two(tmp_path):
    codes = list(IDEAL)
    codes[4] += 2
    values = figures(run(write_codes(tmp_path, codes)).stdout)
    assert values["code_error_lsb"] == pytest.approx(2, abs=1e-3)


def test_mirrored_sign_code(tmp_path):
    codes = list(IDEAL)
    codes[8] = 1023 - 640
    values = figures(run(write_codes(tmp_path, codes)).stdout)
    assert values["sign_code"] == 383
    assert values["sign_error_lsb"] == pytest.approx(257, abs=1e-3)


def test_clipped_end_codes(tmp_path):
    codes = list(IDEAL)
    codes[9:] = [1023, 0]
    values = figures(run(write_codes(tmp_path, codes)).stdout)
    assert values["full_scale_error_lsb"] == pytest.approx(512 - 1024 / 2.4 * 1.19, abs=1e-3)


# worst of unequal errors
@pytest.mark.parametrize("errors", [{1: 1, 6: -3}, {1: -3, 6: 1}])
def test_worst_of_eight(tmp_path, errors):
    codes = list(IDEAL)
    for index, error in errors.items():
        codes[index] += error
    values = figures(run(write_codes(tmp_path, codes)).stdout)
    assert values["code_error_lsb"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("ends", [[1022, 4], [1020, 2]])
def test_worst_end_case(tmp_path, ends):
    codes = IDEAL[:9] + ends
    values = figures(run(write_codes(tmp_path, codes)).stdout)
    assert values["full_scale_error_lsb"] == pytest.approx(1022 - 512 - 1024 / 2.4 * 1.19, abs=1e-3)


# failures
def assert_fails(done, reason):
    assert done.returncode != 0
    assert reason in done.stderr
    assert not figures(done.stdout), done.stdout


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path), "is missing")


def test_missing_code(tmp_path):
    assert_fails(run(case(tmp_path, "conversion_missing_code.txt")), "no code6")


def test_garbled_line(tmp_path):
    assert_fails(run(case(tmp_path, "conversion_garbled_codes.txt")), "code4")


@pytest.mark.parametrize("text, reason", [
    ("code3 = ", "cannot read"),
    ("code3 = nonsense", "not a number"),
    ("code3 = 3.205e+02", "not a whole code"),
    ("code3 = 1.024e+03", "outside 0 to 1023"),
    ("code3 = -1.0e+00", "outside 0 to 1023"),
    ("code3 = nan", "not a number"),
    ("Error: measure code3 failed", "cannot read"),
])
def test_bad_code(tmp_path, text, reason):
    write_codes(tmp_path, IDEAL)
    path = tmp_path / conversion_post.CODE_FILE
    lines = path.read_text().splitlines()
    lines[2] = text
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path), reason)


def test_code_given_twice(tmp_path):
    write_codes(tmp_path, IDEAL)
    path = tmp_path / conversion_post.CODE_FILE
    path.write_text(path.read_text() + "code2 = 1.92e+02\n")
    assert_fails(run(tmp_path), "twice")


def test_extra_code(tmp_path):
    assert_fails(run(write_codes(tmp_path, IDEAL + [512])), "unexpected code12")


def test_falling_codes(tmp_path):
    assert_fails(run(write_codes(tmp_path, [1023 - code for code in IDEAL])), "do not rise")


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "measure.conversion_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not figures(done.stdout)
