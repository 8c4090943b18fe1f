# front-end static transfer
import math
from pathlib import Path

import numpy as np
import pytest

from measure import frontend

CASES = Path(__file__).resolve().parent / "cases"
IDEAL_SNDR_DB = 6.02 * 10 + 1.76 - 1.0


def ideal_levels(bend=0.0, gain=1024 / 2.4):
    """Levels and effective codes of a transfer with an optional cubic bend (1/V^2)."""
    levels = np.linspace(-1.25, 1.25, 41)
    return levels, 512 + gain * (levels + bend * levels ** 3)


def test_ideal_transfer_gives_the_textbook_figure():
    print("ideal 10-bit transfer at -1 dBFS")
    values = frontend.figures(*ideal_levels())
    assert values["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.15)
    assert values["inl_peak_lsb"] < 1e-6
    assert values["span_codes"] == pytest.approx(1024, abs=1e-6)
    assert values["gain_codes_per_v"] == pytest.approx(1024 / 2.4, rel=1e-9)


def test_known_cubic_gives_its_third_harmonic():
    print("cubic bend of -0.02 /V^2")
    bend = -0.02
    amplitude = 1.2 * 10 ** (-1 / 20)
    expected = 20 * math.log10(abs(bend) * amplitude ** 2 / 4 / (1 + 0.75 * bend * amplitude ** 2))
    values = frontend.figures(*ideal_levels(bend))
    assert values["hd3_dbc"] == pytest.approx(expected, abs=0.3)
    assert values["sndr_db"] < IDEAL_SNDR_DB - 10


def test_sign_of_the_bend_does_not_change_the_harmonic():
    print("cubic bend in both signs")
    low = frontend.figures(*ideal_levels(-0.01))
    high = frontend.figures(*ideal_levels(0.01))
    assert low["hd3_dbc"] == pytest.approx(high["hd3_dbc"], abs=0.5)
    assert low["span_codes"] < 1024 < high["span_codes"]


def test_lower_gain_costs_quantisation_noise():
    print("transfer spanning 1004 codes")
    values = frontend.figures(*ideal_levels(gain=1004 / 2.4))
    assert values["span_codes"] == pytest.approx(1004, abs=1e-6)
    assert values["sndr_db"] == pytest.approx(IDEAL_SNDR_DB - 20 * math.log10(1024 / 1004), abs=0.2)


def test_inl_peak_of_a_bend():
    print("INL of a known cubic")
    levels, codes = ideal_levels(0.01)
    values = frontend.figures(levels, codes)
    inside = np.abs(levels) <= 1.2
    gain, offset = np.polyfit(levels[inside], codes[inside], 1)
    assert values["inl_peak_lsb"] == pytest.approx(np.max(np.abs(codes - gain * levels - offset)[inside]))
    assert 1.0 < values["inl_peak_lsb"] < 3.0


def test_residues_file_gives_the_ideal_transfer():
    print("reading the ideal case file")
    levels, codes = frontend.transfer(frontend.read_levels(CASES / "frontend_ideal_residues.txt"))
    assert len(levels) == 41
    assert np.allclose(codes, 512 + levels * 1024 / 2.4, atol=1e-4)


def test_residue_sign_sets_the_code():
    print("effective code from a residue above and below the level's code")
    step = 0.0023
    rows = [(level, 512, 516, 0.0, -4 * step) for level in np.linspace(-1.25, 1.25, 41)]
    rows[10] = (rows[10][0], 300, 304, 2.5 * step, -1.5 * step)
    rows[30] = (rows[30][0], 700, 696, -0.5 * step, 3.5 * step)
    levels, codes = frontend.transfer(rows)
    assert codes[10] == pytest.approx(302.5)
    assert codes[30] == pytest.approx(699.5)


@pytest.mark.parametrize("name, words", [
    ("frontend_missing_residue.txt", "no residue17"),
    ("frontend_garbled_residue.txt", "not a number"),
    ("frontend_absent.txt", "missing"),
])
def test_bad_file_fails(name, words):
    print(f"reading {name}")
    with pytest.raises(ValueError, match=words):
        frontend.read_levels(CASES / name)


def test_too_few_levels_fail(tmp_path):
    print("a file of 20 levels")
    text = (CASES / "frontend_ideal_residues.txt").read_text().splitlines()
    path = tmp_path / "residues.txt"
    path.write_text("\n".join(text[:100]) + "\n")
    with pytest.raises(ValueError, match="at least 32"):
        frontend.read_levels(path)


def test_non_positive_step_fails():
    print("a DAC step of the wrong sign")
    levels, codes = ideal_levels()
    rows = [(level, 512, 516, 0.001, 0.002) for level in levels]
    with pytest.raises(ValueError, match="not positive"):
        frontend.transfer(rows)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("post-processing a run folder")
    (tmp_path / "residues.txt").write_text((CASES / "frontend_ideal_residues.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend.main() == 0
    output = capsys.readouterr().out
    sndr = float(output.split("sndr_db = ")[1].split()[0])
    assert sndr == pytest.approx(IDEAL_SNDR_DB, abs=0.15)


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    print("post-processing a run folder with a missing level")
    (tmp_path / "residues.txt").write_text((CASES / "frontend_missing_residue.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frontend.main() == 1
    assert "sndr_db" not in capsys.readouterr().out
