"""Layout rules on small layouts with a known answer."""

import contextlib
import io
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from kettle_trim import rules

ROOT = Path(__file__).resolve().parents[1]
ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(tmp_path, boxes):
    """Write rectangles given as (layer, x0, y0, x1, y1) into one top cell."""
    library = gdstk.Library()
    cell = library.new_cell("TOP")
    for (layer, datatype), *corners in boxes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    path = tmp_path / "layout.gds"
    library.write_gds(path)
    return path


def run(path, *options):
    """Run the checker and return its exit code, figure lines by name and errors."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = rules.main([str(path), *options])
    figures = {}
    for line in output.getvalue().splitlines():
        name, equals, rest = line.partition(" = ")
        if equals:
            figures[name] = rest
    return code, figures, errors.getvalue()


def number(text):
    return float(text.split()[0])


def tie_layout(tmp_path, near, far, well=False):
    """Place a 1 um tie left of the origin and N+ Activ from near to far um right of it."""
    boxes = [(ACTIV, -1, 0, 0, 1), (PSD, -1.5, -0.5, 0.5, 1.5), (ACTIV, near, 0, far, 1)]
    if well:
        boxes.append((NWELL, near - 1, -1, far + 1, 2))
    return write(tmp_path, boxes)


def pair(layer, width, space, run=2.0, length=None, neighbour_width=0.2):
    """Return a wide line and a neighbour above it with the given space and run."""
    length = length or run
    top = width + space
    return [(layer, 0, 0, length, width), (layer, 0, top, run, top + neighbour_width)]


# latch-up

@pytest.mark.parametrize("start, end, code, verdict", [(17, 19, 0, "pass"), (19, 21, 1, "FAIL")])
def test_lu_b_tie_distance(tmp_path, start, end, code, verdict):
    print(f"LU.b: N+ area {end} um from a tie")
    result, figures, _ = run(tie_layout(tmp_path, start, end))
    assert result == code
    assert number(figures["lu_b_worst_um"]) == pytest.approx(end, abs=0.005)
    assert verdict in figures["lu_b_worst_um"]


def test_lu_b_counts_every_part_of_the_area(tmp_path):
    print("LU.b: N+ area from 15 to 21 um, partly within reach")
    code, figures, _ = run(tie_layout(tmp_path, 15, 21))
    assert code == 1
    assert number(figures["lu_b_worst_um"]) == pytest.approx(21.0, abs=0.005)


def test_lu_b_area_inside_nwell_is_exempt(tmp_path):
    print("LU.b: N+ area 40 um from a tie but inside NWell")
    code, figures, _ = run(tie_layout(tmp_path, 38, 40, well=True))
    assert code == 0
    assert figures["lu_b_worst_um"].startswith("none (no N+ area outside NWell")


def test_lu_b_without_any_tie_fails(tmp_path):
    print("LU.b: N+ area with no substrate tie")
    code, figures, _ = run(write(tmp_path, [(ACTIV, 0, 0, 2, 1)]))
    assert code == 1
    assert figures["lu_b_worst_um"].startswith("none (no substrate tie")
    assert "FAIL" in figures["lu_b_worst_um"]


# Metal1 wide space

@pytest.mark.parametrize("space, code, verdict", [(0.21, 1, "FAIL"), (0.23, 0, "pass")])
def test_metal1_wide_line(tmp_path, space, code, verdict):
    print(f"M1.e: 0.31 um line, {space} um space over 2 um")
    result, figures, _ = run(write(tmp_path, pair(METAL1, 0.31, space)))
    assert result == code
    assert number(figures["metal1_wide_space_um"]) == pytest.approx(space, abs=0.001)
    assert verdict in figures["metal1_wide_space_um"]


def test_metal1_narrow_line_is_not_wide(tmp_path):
    print("M1.e: 0.29 um line at 0.21 um space")
    code, figures, _ = run(write(tmp_path, pair(METAL1, 0.29, 0.21)))
    assert code == 0
    assert figures["metal1_wide_space_um"].startswith("none (no line wider than 0.3 um")


def test_metal1_short_run_is_not_checked(tmp_path):
    print("M1.e: 0.31 um line at 0.21 um space over 0.9 um")
    code, figures, _ = run(write(tmp_path, pair(METAL1, 0.31, 0.21, run=0.9, length=2.0)))
    assert code == 0
    assert figures["metal1_wide_space_um"].startswith("none (no neighbour over a run above 1 um")


@pytest.mark.parametrize("pieces, expected", [
    ([(0, 0.5)], "0.500"),
    ([(0, 0.9), (1.1, 2.0)], "none (no neighbour over a run above 1 um"),
])
def test_metal1_short_pieces_shade_the_line_behind(tmp_path, pieces, expected):
    print(f"M1.e: {len(pieces)} short pieces at 0.21 um in front of a line at 0.5 um")
    boxes = pair(METAL1, 0.31, 0.5) + [(METAL1, start, 0.52, end, 0.72) for start, end in pieces]
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 0
    assert figures["metal1_wide_space_um"].startswith(expected)


# Metal2 wide and very wide space

@pytest.mark.parametrize("width, space, code, expected", [
    (0.39, 0.23, 0, None),
    (0.40, 0.23, 1, 0.23),
    (0.40, 0.25, 0, 0.25),
])
def test_metal2_wide_line(tmp_path, width, space, code, expected):
    print(f"M2.e: {width} um line at {space} um space")
    result, figures, _ = run(write(tmp_path, pair(METAL2, width, space)))
    assert result == code
    if expected is None:
        assert figures["metal2_wide_space_um"].startswith("none (no line wider than 0.39 um")
    else:
        assert number(figures["metal2_wide_space_um"]) == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("space, code, verdict", [(0.55, 1, "FAIL"), (0.65, 0, "pass")])
def test_metal2_very_wide_line(tmp_path, space, code, verdict):
    print(f"M2.f: 10.5 um line at {space} um space over 12 um")
    result, figures, _ = run(write(tmp_path, pair(METAL2, 10.5, space, run=12.0)))
    assert result == code
    assert number(figures["metal2_very_wide_space_um"]) == pytest.approx(space, abs=0.001)
    assert verdict in figures["metal2_very_wide_space_um"]
    assert "pass" in figures["metal2_wide_space_um"]


def test_metal2_line_of_exactly_10_um_is_not_very_wide(tmp_path):
    print("M2.f: 10 um line at 0.55 um space over 12 um")
    code, figures, _ = run(write(tmp_path, pair(METAL2, 10.0, 0.55, run=12.0)))
    assert code == 0
    assert figures["metal2_very_wide_space_um"].startswith("none (no line wider than 10 um")


# TopMetal2 wide space

@pytest.mark.parametrize("width, run_length, space, code, expected", [
    (5.0, 60.0, 4.0, 0, "none (no line wider than 5 um"),
    (5.5, 50.0, 4.0, 0, "none (no neighbour over a run above 50 um"),
    (5.5, 51.0, 4.0, 1, "4.000"),
    (5.5, 51.0, 5.5, 0, "5.500"),
])
def test_topmetal2_wide_line(tmp_path, width, run_length, space, code, expected):
    print(f"TM2.bR: {width} um line at {space} um space over {run_length} um")
    boxes = pair(TOPMETAL2, width, space, run=run_length, length=60.0, neighbour_width=2.0)
    result, figures, _ = run(write(tmp_path, boxes))
    assert result == code
    assert figures["topmetal2_wide_space_um"].startswith(expected)


def test_topmetal2_inside_ind_is_not_wide(tmp_path):
    print("TM2.bR: wide TopMetal2 under IND")
    boxes = pair(TOPMETAL2, 5.5, 4.0, run=60.0, neighbour_width=2.0) + [(IND, -1, -1, 61, 6)]
    code, figures, _ = run(write(tmp_path, boxes))
    assert code == 0
    assert figures["topmetal2_wide_space_um"].startswith("none (no line wider than 5 um")


# files that cannot be checked

def test_missing_file_fails(tmp_path):
    print("input: missing file")
    code, figures, error = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in error
    assert not figures


@pytest.mark.parametrize("label, content", [
    ("4 kB of random bytes", random.Random(7).randbytes(4096)),
    ("a lone ENDLIB record", b"\x00\x04\x04\x00"),
])
def test_garbled_file_fails(tmp_path, label, content):
    print(f"input: {label}")
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, figures, error = run(path)
    assert code == 2
    assert "GDS" in error
    assert not figures


def test_missing_cell_fails(tmp_path):
    print("input: cell name that is not in the library")
    code, figures, error = run(write(tmp_path, pair(METAL1, 0.31, 0.23)), "--cell", "NOPE")
    assert code == 2
    assert "no cell named NOPE" in error
    assert not figures


def test_command_line_exit_code(tmp_path):
    print("command line: violating layout exits non-zero")
    path = write(tmp_path, pair(METAL1, 0.31, 0.21))
    result = subprocess.run([sys.executable, "-m", "kettle_trim.rules", str(path), "--cell", "TOP"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "metal1_wide_space_um = 0.210" in result.stdout
