"""Tests of the real-number model through its run harness."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_run"

pytestmark = pytest.mark.skipif(not MODEL.is_file(), reason="build/model/model_run is not built (make model)")


def ideal_parameters(path, offset_mv=0.0, charge_slope=0.0):
    """Unit weights of 1 fC, 1024 fF joined and 64 fF of LSB group, so 480 codes a volt."""
    lines = [f"weight_{side}{bit} = {2 ** bit}" for side in "pn" for bit in range(10)]
    lines += ["c_total_p = 1024", "c_total_n = 1024", "c_lsb_p = 64", "c_lsb_n = 64",
              "charge_points = 2", "charge_vd0 = -2", "charge_vd1 = 2",
              f"charge_p0 = {-2 * charge_slope}", f"charge_p1 = {2 * charge_slope}", "charge_n0 = 0", "charge_n1 = 0",
              "ron_points = 1", "ron_v0 = 0.6", "ron_ohm0 = 100",
              "pedestal_points = 1", "pedestal_v0 = 0.6", "pedestal_fc0 = 0",
              f"offset_mv = {offset_mv}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def convert(tmp_path, inputs, parameters=None, extra=()):
    (tmp_path / "inputs.txt").write_text("".join(f"{value}\n" for value in inputs))
    command = [str(MODEL), "+mode=dc", "+inputs=inputs.txt", "+out=codes.txt", "+noise=0", *extra]
    if parameters:
        command.append(f"+params={parameters}")
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout.strip().splitlines()[-3:])
    assert result.returncode == 0
    return [int(line) for line in (tmp_path / "codes.txt").read_text().split()], result.stdout


def test_ideal_codes_follow_the_charge_equation(tmp_path):
    # 512 + 480 x vin, rounded down by the binary search
    codes, output = convert(tmp_path, [0.31, -0.51, 0.0021, 1.5, -1.5], ideal_parameters(tmp_path / "p.txt"))
    assert codes == [660, 267, 513, 1023, 0]
    assert re.search(r"\b0 differ from the noiseless search", output)


def test_offset_moves_the_threshold_the_right_way(tmp_path):
    # +10 mV at the top plates is 5.12 codes of the 1024 fF node
    codes, _ = convert(tmp_path, [0.31], ideal_parameters(tmp_path / "p.txt", offset_mv=10.0))
    assert codes == [655]


def test_input_charge_adds_to_the_sampled_charge(tmp_path):
    # 96 fC/V of differential input on the P side is sampled with the input and gone
    # at the decisions, so the gain rises from 480 to 528 codes a volt.
    codes, _ = convert(tmp_path, [0.31], ideal_parameters(tmp_path / "p.txt", charge_slope=96.0))
    assert codes == [675]


def test_nominal_model_runs_without_parameters(tmp_path):
    codes, output = convert(tmp_path, [0.3, -0.3])
    assert "nominal parameters at tt" in output
    assert 600 < codes[0] < 700 and 320 < codes[1] < 420


def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "inputs.txt").write_text("0.1\n")
    result = subprocess.run([str(MODEL), "+mode=dc", "+inputs=inputs.txt", "+params=none.txt"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_noise_draws_follow_the_seed(tmp_path):
    def sine(seed):
        out = f"codes_{seed}.txt"
        subprocess.run([str(MODEL), "+mode=sine", "+count=64", "+cycles=31", f"+seed={seed}", f"+out={out}"],
                       cwd=tmp_path, capture_output=True, timeout=60, check=True)
        return (tmp_path / out).read_text()
    assert sine(1) == sine(1)
    assert sine(1) != sine(2)


def test_garbled_parameter_file_fails(tmp_path):
    case = Path(__file__).parent / "cases" / "model_params_garbled.txt"
    (tmp_path / "inputs.txt").write_text("0.1\n")
    result = subprocess.run([str(MODEL), "+mode=dc", "+inputs=inputs.txt", f"+params={case}"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode != 0
    assert "weight_p1 = 22.1x" in result.stdout


def bus_level(output):
    match = re.search(r"vcm bus at (\S+) V", output)
    assert match, output
    return float(match[1])


def test_mode_1_gives_the_codes_of_mode_0(tmp_path):
    codes, output = convert(tmp_path, [0.31, -0.51, 0.0021, 1.5, -1.5], ideal_parameters(tmp_path / "p.txt"),
                            ["+switching=1"])
    assert codes == [660, 267, 513, 1023, 0]
    assert "switching mode 1" in output
    assert re.search(r"\b0 differ from the noiseless search", output)


def test_pumps_share_the_bus_up_to_half_vref(tmp_path):
    # Both arrays put 2 x 1022 fC / 1.2 V = 1703 fF of plates on a 1703 fF bus, so
    # each join halves the distance to 0.6 V: five pumps and one return from 0 V.
    parameters = ideal_parameters(tmp_path / "p.txt")
    with parameters.open("a") as file:
        file.write("bus_start_v = 0\nbus_capacitance_ff = 1703.333\nbus_divider_mohm = 1e12\n")
    _, output = convert(tmp_path, [0.2], parameters, ["+switching=1"])
    assert bus_level(output) == pytest.approx(0.6 - 0.6 / 2 ** 6, abs=5e-4)


def test_divider_charges_the_bus_in_mode_0(tmp_path):
    # 1 MOhm into 1000 fF is 1 us, and the code is written 19.5 periods after zero
    parameters = ideal_parameters(tmp_path / "p.txt")
    with parameters.open("a") as file:
        file.write("bus_start_v = 0\nbus_capacitance_ff = 1000\nbus_divider_mohm = 1\n")
    _, output = convert(tmp_path, [0.2], parameters)
    assert bus_level(output) == pytest.approx(0.6 * (1 - math.exp(-3.25)), abs=2e-3)


def test_unknown_switching_mode_fails(tmp_path):
    (tmp_path / "inputs.txt").write_text("0.1\n")
    result = subprocess.run([str(MODEL), "+mode=dc", "+inputs=inputs.txt", "+switching=2"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
