"""Datasheet readers."""

import pytest

from kettle_trim import datasheet

ROW_MAX = {"max": 2}
ROW_MIN = {"min": 50}
ROW_BAND = {"min": 0.985, "max": 1.0}


def entries(*pairs):
    return [(where, value, "mV", "schematic") for where, value in pairs]


# worst value per corner
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    values = entries(("typical sample 1", 0.4), ("typical sample 2", 1.2), ("fast_hot", 3.0))[::order]
    assert datasheet.worst(values, "typical", ROW_MAX) == 1.2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    values = entries(("slow_cold cload=1p", 64.0), ("slow_cold cload=5p", 83.0))[::order]
    assert datasheet.worst(values, "slow_cold", ROW_MIN) == 64.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band_is_nearest_an_edge(order):
    values = entries(("typical", 0.9893), ("typical sample 1", 0.9986))[::order]
    assert datasheet.worst(values, "typical", ROW_BAND) == 0.9986


def test_corner_without_values_is_not_run():
    assert datasheet.worst(entries(("typical", 1.0)), "fast_hot", ROW_MAX) is None
    assert datasheet.number(None) == "not run"


# run files
def test_missing_values_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset_trimmed,typical,0.1x6,mV,schematic\n")
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\noffset_trimmed,0.16\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_values(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.read_figures(tmp_path / "run.log")


def test_log_figures_skip_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27\npower_uw = 2.81e+01\nx = 1 at=2\n")
    assert datasheet.read_figures(path) == {"power_uw": 28.1}


def test_limits_read_as_words():
    assert datasheet.limit_text({"min": 0.985, "max": 1.0}) == "at least 0.985, at most 1"
    assert datasheet.limit_text({"max": -50, "unit": "dBc", "stretch": True}) == "at most -50 dBc (stretch)"


def test_signed_spread_of_the_cal_draws(tmp_path):
    print("datasheet: mean and sigma of the signed offset over the cal draws")
    for sample, value in ((1, 0.5), (2, -0.3), (3, 0.1)):
        folder = tmp_path / f"fast_hot_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"offset_signed_mv = {value}\noffset_mv = {abs(value)}\n")
    assert datasheet.signed_spread(tmp_path, "fast_hot") == "+0.10, 0.40"


def test_signed_spread_needs_two_draws(tmp_path):
    print("datasheet: one cal draw is not a spread")
    folder = tmp_path / "typical_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("offset_signed_mv = 0.2\n")
    with pytest.raises(FileNotFoundError):
        datasheet.signed_spread(tmp_path, "typical")
    with pytest.raises(FileNotFoundError):
        datasheet.signed_spread(tmp_path, "slow_cold")


def write_cal_runs(root, corner, values):
    for where, value in values:
        folder = root / where
        folder.mkdir()
        (folder / "run.log").write_text(f"decision_slack_ns = {value}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_over_the_nominal_run_and_draws(tmp_path, order):
    print("datasheet: the comparator's slack is the least over the nominal run and the draws")
    runs = [("slow_cold", 129.3), ("slow_cold_sample_1", 88.5), ("slow_cold_sample_2", 140.0)][::order]
    write_cal_runs(tmp_path, "slow_cold", runs)
    assert datasheet.least_over_draws(tmp_path, "slow_cold", "decision_slack_ns") == 88.5
    assert datasheet.greatest_over_draws(tmp_path, "slow_cold", "decision_slack_ns") == 140.0


def test_draws_without_the_nominal_run_fail(tmp_path):
    print("datasheet: the nominal cal run must be there beside its draws")
    write_cal_runs(tmp_path, "slow_cold", [("slow_cold_sample_1", 88.5)])
    with pytest.raises(FileNotFoundError):
        datasheet.least_over_draws(tmp_path, "slow_cold", "decision_slack_ns")


def test_a_run_without_the_figure_fails(tmp_path):
    print("datasheet: a cal run that did not print the figure is refused")
    write_cal_runs(tmp_path, "slow_cold", [("slow_cold", 129.3)])
    (tmp_path / "slow_cold_sample_1").mkdir()
    (tmp_path / "slow_cold_sample_1" / "run.log").write_text("offset_mv = 0.2\n")
    with pytest.raises(KeyError):
        datasheet.least_over_draws(tmp_path, "slow_cold", "decision_slack_ns")


# the rows that the page marks as calibrated at the same supply and temperature
def test_calibrated_rows_are_rows_of_the_configuration():
    datasheet.check_calibrated_rows(datasheet.rows_of(datasheet.ROOT / "signoff" / "kettle_trim.toml"))


def test_an_unknown_calibrated_row_fails():
    with pytest.raises(ValueError, match="offset_trimmed"):
        datasheet.check_calibrated_rows([{"name": "function"}])
