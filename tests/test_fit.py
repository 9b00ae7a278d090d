"""Best-fit slope and its post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kettle_trim.fit import line, read_pairs, slope

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
INPUTS = np.linspace(0.12, 0.68, 8)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "linearity_post.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# fit known lines
def test_slope_with_offset():
    outputs = 0.99 * INPUTS + 0.0035
    assert slope(INPUTS, outputs) == pytest.approx(0.99, abs=1e-6)
    assert line(INPUTS, outputs)[1] == pytest.approx(0.0035, abs=1e-9)


def test_sign_and_scale_errors_are_caught():
    result = slope(INPUTS, 0.99 * INPUTS + 0.0035)
    assert abs(result - (-0.99)) > 1e-6
    assert abs(result - 2 * 0.99) > 1e-6
    assert abs(slope(INPUTS, -0.99 * INPUTS + 0.4) - 0.99) > 1e-6


def test_noise_is_averaged():
    rng = np.random.default_rng(7)
    outputs = 0.99 * INPUTS + 0.002 + rng.normal(0, 1e-6, len(INPUTS))
    assert slope(INPUTS, outputs) == pytest.approx(0.99, abs=1e-5)


# reject bad points
@pytest.mark.parametrize("inputs, outputs", [
    ([0.1, 0.2], [0.1, 0.2]),
    ([0.1, 0.2, 0.3], [0.1, 0.2]),
    ([0.1, float("nan"), 0.3], [0.1, 0.2, 0.3]),
    ([0.1, 0.2, 0.3], [0.1, float("inf"), 0.3]),
    ([0.4, 0.4, 0.4], [0.1, 0.2, 0.3]),
])
def test_bad_points_raise(inputs, outputs):
    with pytest.raises(ValueError):
        slope(inputs, outputs)


def test_garbled_text_raises():
    with pytest.raises(ValueError):
        slope(["0.1", "0.2", "x"], [0.1, 0.2, 0.3])


# read pair files
def test_checked_in_case():
    inputs, outputs = read_pairs(CASES / "linearity_slope_0p99.txt")
    assert slope(inputs, outputs) == pytest.approx(0.99, abs=1e-6)


def test_wrdata_pairs_are_read(tmp_path):
    text = "".join(f" {k:.8e} {x:.8e} {k:.8e} {0.99 * x:.8e}\n" for k, x in enumerate(INPUTS))
    (tmp_path / "linearity.txt").write_text(text)
    inputs, outputs = read_pairs(tmp_path / "linearity.txt")
    assert np.allclose(inputs, INPUTS) and np.allclose(outputs, 0.99 * INPUTS)


@pytest.mark.parametrize("text", [
    "0.1 0.1\n0.2 0.2\n0.3 0.3\n",
    "0.1 0.1\n0.2 0.2\n0.3 abc\n0.4 0.4\n0.5 0.5\n0.6 0.6\n0.7 0.7\n0.8 0.8\n",
    "0.1 0.1 0.1\n" * 8,
])
def test_bad_files_raise(tmp_path, text):
    (tmp_path / "linearity.txt").write_text(text)
    with pytest.raises(ValueError):
        read_pairs(tmp_path / "linearity.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_pairs(tmp_path / "linearity.txt")


# run the post script
def test_post_prints_slope(tmp_path):
    shutil.copy(CASES / "linearity_slope_0p99.txt", tmp_path / "linearity.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(figures["slope"]) == pytest.approx(0.99, abs=1e-6)
    assert float(figures["intercept_mv"]) == pytest.approx(3.5, abs=1e-3)


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "slope" not in result.stdout
