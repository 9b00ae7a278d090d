"""THD extractor and its post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kettle_trim.thd import default_harmonics, read_samples, thd_dbc

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LENGTH = 50
FUNDAMENTAL = 2
RECORD = 25


def held(tones, length=LENGTH, offset=0.4):
    """Return coherent samples from (bin, amplitude, phase) tones."""
    n = np.arange(length)
    return offset + sum(amplitude * np.sin(2 * np.pi * frequency * n / length + phase)
                        for frequency, amplitude, phase in tones)


def write_wrdata(path, samples):
    """Write samples the way ngspice wrdata does, time then value."""
    lines = [f" {2.0095e-5 + k * 1e-5:.8e}\t{value:.8e}\t" for k, value in enumerate(samples)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "thd_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# measure known distortion
def test_third_harmonic_reads_minus_40():
    samples = held([(2, 0.28, 0.3), (6, 0.0028, 1.1)])
    assert thd_dbc(samples) == pytest.approx(-40.0, abs=0.1)


def test_second_harmonic_reads_minus_46():
    samples = held([(2, 0.28, 0.0), (4, 0.28 * 10 ** (-46 / 20), -0.7)])
    assert thd_dbc(samples) == pytest.approx(-46.0, abs=0.1)


def test_harmonics_add_in_power():
    harmonic = 0.28 * 10 ** (-46 / 20)
    samples = held([(2, 0.28, 0.0), (4, harmonic, 0.2), (6, harmonic, 1.3)])
    assert thd_dbc(samples) == pytest.approx(-46.0 + 10 * np.log10(2), abs=0.1)


def test_doubled_harmonic_is_caught():
    samples = held([(2, 0.28, 0.3), (6, 2 * 0.0028, 1.1)])
    result = thd_dbc(samples)
    assert result == pytest.approx(-33.98, abs=0.1)
    assert abs(result - (-40.0)) > 0.1


def test_aliased_harmonic_is_folded():
    # the 13th harmonic sits at 26 cycles in 50 samples and folds onto bin 24
    samples = held([(2, 0.28, 0.0), (26, 0.0028, 0.4)])
    assert thd_dbc(samples) == pytest.approx(-40.0, abs=0.1)


def test_noise_between_harmonics_is_not_counted():
    samples = held([(2, 0.28, 0.0), (6, 0.0028, 0.5), (7, 0.01, 0.0)])
    assert thd_dbc(samples) == pytest.approx(-40.0, abs=0.1)


def test_default_orders_stop_before_the_fundamental_alias():
    orders = default_harmonics(FUNDAMENTAL, LENGTH)
    assert orders[0] == 2
    assert orders[-1] == 23


def test_dc_offset_does_not_change_thd():
    tones = [(2, 0.28, 0.3), (6, 0.0028, 1.1)]
    assert thd_dbc(held(tones, offset=0.0)) == pytest.approx(thd_dbc(held(tones, offset=0.6)), abs=1e-9)


# reject bad records
def test_swapped_fundamental_is_rejected():
    samples = held([(3, 0.28, 0.0), (2, 0.01, 0.0)])
    with pytest.raises(ValueError, match="largest tone"):
        thd_dbc(samples)


def test_harmonic_above_fundamental_is_rejected():
    samples = held([(2, 0.05, 0.0), (6, 0.2, 0.0)])
    with pytest.raises(ValueError, match="largest tone"):
        thd_dbc(samples)


def test_nan_sample_is_rejected():
    samples = held([(2, 0.28, 0.0), (6, 0.0028, 0.0)])
    samples[10] = np.nan
    with pytest.raises(ValueError):
        thd_dbc(samples)


# read sample files
def test_checked_in_case_reads_minus_40():
    samples = read_samples(CASES / "held_h3_40dbc.txt", count=RECORD)
    assert len(samples) == RECORD
    assert thd_dbc(samples, fundamental_bin=1) == pytest.approx(-40.0, abs=0.1)


def test_cases_match_their_generator(tmp_path):
    print("thd: regenerating the held-sample cases and comparing them with the committed files")
    result = subprocess.run([sys.executable, str(CASES / "make_held_cases.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("held_h3_40dbc.txt", "held_truncated.txt", "held_garbled.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_samples(tmp_path / "held.txt")


def test_truncated_file_fails():
    with pytest.raises(ValueError, match="truncated"):
        read_samples(CASES / "held_truncated.txt", count=RECORD)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="cannot read"):
        read_samples(CASES / "held_garbled.txt", count=RECORD)


def test_extra_samples_fail(tmp_path):
    write_wrdata(tmp_path / "held.txt", held([(2, 0.28, 0.0)], length=60))
    with pytest.raises(ValueError, match="exactly"):
        read_samples(tmp_path / "held.txt")


def test_several_pairs_take_the_last_column(tmp_path):
    samples = held([(2, 0.28, 0.3), (6, 0.0028, 1.1)])
    lines = [f" {k * 1e-5:.8e}  0.0  {k * 1e-5:.8e}  {value:.8e}" for k, value in enumerate(samples)]
    (tmp_path / "held.txt").write_text("\n".join(lines) + "\n")
    assert np.allclose(read_samples(tmp_path / "held.txt"), samples)


# run the post script
def test_post_prints_thd(tmp_path):
    shutil.copy(CASES / "held_h3_40dbc.txt", tmp_path / "held.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition("=")
    assert name.strip() == "thd_dbc"
    assert float(value) == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("case", [None, "held_truncated.txt", "held_garbled.txt"])
def test_post_fails_on_bad_input(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "held.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout


def test_post_fails_on_swapped_fundamental(tmp_path):
    write_wrdata(tmp_path / "held.txt", held([(2, 0.28, 0.0)], length=RECORD))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "largest tone" in result.stderr
