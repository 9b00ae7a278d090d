"""Mismatch record on runs with a known answer."""

import pytest

from kettle_trim import mismatch


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figures_of_a_run(tmp_path):
    print("mismatch: figures are read from a cal run log")
    log = write(tmp_path / "run.log", ["cycles = 14.99", "offset_signed_mv = -1.25", "offset_mv = 1.25",
                                       "gate_settle_pct = 0.4", "noise line"])
    found = mismatch.figures(log)
    assert found["offset_mv"] == pytest.approx(1.25)
    assert found["offset_signed_mv"] == pytest.approx(-1.25)
    assert found["gate_settle_pct"] == pytest.approx(0.4)


def test_missing_and_garbled_runs_fail(tmp_path):
    print("mismatch: a missing, empty or garbled run is refused")
    with pytest.raises(OSError):
        mismatch.figures(tmp_path / "absent.log")
    with pytest.raises(ValueError):
        mismatch.figures(write(tmp_path / "empty.log", ["cycles = 14.99"]))
    with pytest.raises(ValueError):
        mismatch.figures(write(tmp_path / "text.log", ["offset_signed_mv = 1", "offset_mv = high"]))
    with pytest.raises(ValueError):
        mismatch.figures(write(tmp_path / "nan.log", ["offset_signed_mv = 1", "offset_mv = nan"]))


def test_summary_in_both_orders():
    print("mismatch: worst magnitude, signed mean and sigma, and misses in either order of the draws")
    draws = [{"offset_mv": 0.5, "offset_signed_mv": -0.5}, {"offset_mv": 2.5, "offset_signed_mv": 2.5}, None]
    for order in (draws, draws[::-1]):
        row = mismatch.summarise(order)
        assert row["worst_mv"] == pytest.approx(2.5)
        assert row["mean_mv"] == pytest.approx(1.0)
        assert row["sigma_mv"] == pytest.approx(1.5)
        assert row["least_mv"] == pytest.approx(-0.5)
        assert row["greatest_mv"] == pytest.approx(2.5)
        assert row["over_limit"] == 1
        assert row["failed"] == 1
        assert row["count"] == 3


def test_worst_is_the_largest_magnitude():
    print("mismatch: a large negative offset is the worst draw")
    draws = [{"offset_mv": 1.8, "offset_signed_mv": -1.8}, {"offset_mv": 0.4, "offset_signed_mv": 0.4}]
    for order in (draws, draws[::-1]):
        row = mismatch.summarise(order)
        assert row["worst_mv"] == pytest.approx(1.8)
        assert row["mean_mv"] == pytest.approx(-0.7)


def test_no_draw_fails():
    print("mismatch: a corner with no figure at all is refused")
    with pytest.raises(ValueError):
        mismatch.summarise([None, None])


def test_least_names_its_draw_in_both_orders():
    print("mismatch: the least margin comes with its draw number, in either order")
    draws = [{"pm_deg": 55.0}, None, {"pm_deg": 48.5}, {"pm_deg": 61.0}]
    assert mismatch.least(draws, "pm_deg") == (48.5, 3)
    assert mismatch.least(draws[::-1], "pm_deg") == (48.5, 2)


def test_least_of_no_draw_fails():
    print("mismatch: a figure that no draw gave is refused")
    with pytest.raises(ValueError):
        mismatch.least([None, None], "pm_deg")


def test_named_figures_must_all_be_printed(tmp_path):
    print("mismatch: a hold-loop run that lost one of its codes is refused")
    log = write(tmp_path / "run.log", ["pm_deg = 52.1", "pm_code0_deg = 60.2", "pm_plus31_deg = 52.1"])
    with pytest.raises(ValueError, match="pm_minus31_deg"):
        mismatch.named(log, mismatch.HOLD_FIGURES, mismatch.HOLD_FIGURES)
    found = mismatch.named(write(tmp_path / "full.log", ["pm_deg = 52.1", "pm_code0_deg = 60.2",
                                                          "pm_plus31_deg = 52.1", "pm_minus31_deg = 63.0"]),
                           mismatch.HOLD_FIGURES, mismatch.HOLD_FIGURES)
    assert found["pm_minus31_deg"] == pytest.approx(63.0)
