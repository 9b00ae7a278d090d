"""Deck building and parsing of the table scripts, without a simulator."""

import math

import pytest

from kettle_trim import delays, ngspice, tables

NETLIST = """* cells
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.SUBCKT sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""


def test_ports_follow_the_netlist():
    ports = delays.parse_ports(NETLIST)
    assert ports["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert ports["sg13g2_buf_1"] == ["X", "A", "VDD", "VSS"]
    line = delays.connect("sg13g2_nand2_1", ports["sg13g2_nand2_1"], "out3", "in3", "vdd")
    assert line == "Xout3 out3 in3 vdd vdd 0 sg13g2_nand2_1"


def test_unknown_port_is_refused():
    with pytest.raises(RuntimeError):
        delays.connect("odd", ["Y", "A", "C", "VDD", "VSS"], "out0", "in0", "0")


def test_figures_read_name_value_lines():
    log = "k3_gmn = 6.2103e-05\nDoing analysis at TEMP = 27.000000\nd0_delay_fall = 1.07e-10 targ= 1.1e-09\n"
    values = ngspice.figures(log)
    assert values["k3_gmn"] == pytest.approx(6.2103e-05)
    assert values["d0_delay_fall"] == pytest.approx(1.07e-10)


def test_missing_or_bad_figure_is_refused():
    with pytest.raises(RuntimeError):
        tables.figure({}, "k0_in")
    with pytest.raises(RuntimeError):
        tables.figure({"k0_in": 0.0}, "k0_in")
    with pytest.raises(RuntimeError):
        tables.figure({"k0_vtrip": 0.9}, "k0_vtrip", 0.0, 0.8)


def test_wide_devices_are_split():
    assert tables.fingers(4.0) == (1, 4.0)
    count, width = tables.fingers(12.229)
    assert count == 3 and width * count == pytest.approx(12.229)
    lines, total = tables.device("XP0", "pmos", "o0", "i0", "s0", 12.229, 0.5)
    assert len(lines) == 3
    assert total("gm").count("+") == 2
    assert "as=" in lines[0] and "pd=" in lines[0]


def test_junction_areas_use_the_diffusion_length():
    line = ngspice.mos("XN1", "nmos", "d", "g", "s", 1.0, 0.5)
    assert "as=0.34p ad=0.34p ps=2.68u pd=2.68u" in line


def test_delay_conditions_cover_the_supplies():
    corners = {
        "typical": {"name": "typical", "process": "tt", "vdd": 0.8, "temp": 27},
        "slow_cold": {"name": "slow_cold", "process": "ss", "vdd": 0.75, "temp": -20},
        "fast_hot": {"name": "fast_hot", "process": "ff", "vdd": 0.85, "temp": 85},
    }
    conditions = delays.conditions(corners)
    assert [(c["process"], c["vdd"]) for c in conditions] == [
        ("ss", 0.75), ("tt", 0.75), ("tt", 0.8), ("tt", 0.85), ("ff", 0.85)]


def test_csv_refuses_non_finite(tmp_path):
    with pytest.raises(RuntimeError):
        tables.write_csv(tmp_path / "bad.csv", [{"a": 1.0, "b": math.nan}])
    with pytest.raises(RuntimeError):
        tables.write_csv(tmp_path / "empty.csv", [{"a": 1.0, "b": None}])


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        ngspice.header({"process": "tt", "vdd": 0.8, "temp": 27})
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        ngspice.CELLS


def test_kit_must_sit_under_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="ihp-sg13g2 is missing"):
        ngspice.spiceinit()
