"""CMRR log reader on logs with a known answer."""

import pytest

from kettle_trim import cmrr


def run_text(levels, mid=None):
    lines = ["converter = 1", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index, (level, differential, common) in enumerate(levels):
        lines += [f"level_v_{index} = {level}", f"out_error_mv_{index} = {-2.5 - index}",
                  f"diff_gain_db_{index} = {differential}", f"cm_gain_db_{index} = {common}",
                  f"cmrr_db_{index} = {differential - common}"]
    if mid is None:
        middle = levels[len(levels) // 2]
        mid = middle[1] - middle[2]
    lines.append(f"cmrr_mid_db = {mid}")
    return "\n".join(lines) + "\n"


LEVELS = [(0.3, 50.0, 20.0), (0.4, 54.0, 10.0), (0.5, 52.0, 15.0)]


def test_known_curve(tmp_path):
    print("cmrr: known gains give 30, 44 and 37 dB")
    path = tmp_path / "run.log"
    path.write_text(run_text(LEVELS))
    points, summary = cmrr.read(path)
    assert [point["cmrr_db"] for point in points] == pytest.approx([30.0, 44.0, 37.0])
    assert summary["mid_db"] == pytest.approx(44.0)
    assert summary["mid_level_v"] == pytest.approx(0.4)
    assert summary["low_db"] == pytest.approx(30.0)
    assert summary["high_db"] == pytest.approx(37.0)
    assert cmrr.span(points) == pytest.approx(2.0)


def test_worst_in_both_orders():
    print("cmrr: the worst level is found at either end")
    rising = cmrr.curve(run_text([(0.3, 40.0, 30.0), (0.4, 40.0, 20.0), (0.5, 40.0, 0.0)]))
    falling = cmrr.curve(run_text([(0.3, 40.0, 0.0), (0.4, 40.0, 20.0), (0.5, 40.0, 30.0)]))
    assert cmrr.summarise(rising)["worst_db"] == pytest.approx(10.0)
    assert cmrr.summarise(rising)["worst_level_v"] == pytest.approx(0.3)
    assert cmrr.summarise(falling)["worst_db"] == pytest.approx(10.0)
    assert cmrr.summarise(falling)["worst_level_v"] == pytest.approx(0.5)


def test_swapped_gains_fail():
    print("cmrr: a CMRR of the wrong sign is refused")
    text = run_text(LEVELS).replace("cmrr_db_1 = 44.0", "cmrr_db_1 = -44.0")
    with pytest.raises(ValueError, match="less the common-mode gain"):
        cmrr.curve(text)


def test_missing_file_fails(tmp_path):
    print("cmrr: a missing run log is an error")
    with pytest.raises(FileNotFoundError):
        cmrr.read(tmp_path / "absent.log")


def test_garbled_value_fails():
    print("cmrr: a garbled number is an error")
    text = run_text(LEVELS).replace("cm_gain_db_2 = 15.0", "cm_gain_db_2 = 1x5")
    with pytest.raises(ValueError, match="not a number"):
        cmrr.curve(text)


def test_nan_fails():
    print("cmrr: a nan gain is an error")
    text = run_text(LEVELS).replace("diff_gain_db_0 = 50.0", "diff_gain_db_0 = nan")
    with pytest.raises(ValueError):
        cmrr.curve(text)


def test_truncated_log_fails(tmp_path):
    print("cmrr: a log cut off inside a level is an error")
    text = run_text(LEVELS)
    path = tmp_path / "run.log"
    path.write_text(text[:text.index("cm_gain_db_2")])
    with pytest.raises(ValueError, match="lacks"):
        cmrr.read(path)


def test_empty_log_fails():
    print("cmrr: a log without levels is an error")
    with pytest.raises(ValueError, match="no common-mode level"):
        cmrr.curve("Error: no such vector\n")


def test_missing_level_fails():
    print("cmrr: a gap in the level numbers is an error")
    text = "\n".join(line for line in run_text(LEVELS).splitlines() if not line.split("=")[0].strip().endswith("_1"))
    with pytest.raises(ValueError, match="not numbered"):
        cmrr.curve(text)


def test_wrong_mid_figure_fails(tmp_path):
    print("cmrr: a printed mid figure from another level is refused")
    path = tmp_path / "run.log"
    path.write_text(run_text(LEVELS, mid=30.0))
    with pytest.raises(ValueError, match="middle level"):
        cmrr.read(path)


def test_levels_either_side_of_agnd():
    print("cmrr: the levels 50 mV either side of the middle are read in both orders")
    levels = [(0.35, 40.0, 10.0), (0.375, 40.0, 0.0), (0.4, 44.0, 0.0), (0.425, 40.0, 5.0), (0.45, 40.0, 20.0)]
    points = cmrr.curve(run_text(levels))
    assert cmrr.at_offset(points, -0.05) == pytest.approx(30.0)
    assert cmrr.at_offset(points, 0.0) == pytest.approx(44.0)
    assert cmrr.at_offset(points, 0.05) == pytest.approx(20.0)
    flipped = cmrr.curve(run_text([(level, 40.0, 30.0 - common) for level, _, common in levels]))
    assert cmrr.at_offset(flipped, -0.05) == pytest.approx(20.0)
    assert cmrr.at_offset(flipped, 0.05) == pytest.approx(30.0)


def test_level_outside_the_sweep_fails():
    print("cmrr: a level that the sweep did not reach is an error")
    with pytest.raises(ValueError, match="no common-mode level"):
        cmrr.at_offset(cmrr.curve(run_text(LEVELS)), 0.05)
