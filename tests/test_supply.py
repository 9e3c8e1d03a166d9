import numpy as np
import pytest

from measure.lane import MeasureError
from measure.supply import device_area, instance_cells, ripple, spice_number

NETLIST = """* decoupling
.subckt decap_one vdd vss
xa vss vdd vss vss sg13_lv_nmos w=100u l=2u ng=10 $ 200 um^2
xb vdd vss cap_cmim w=10u l=20u
xr vdd vss vss rsil w=10u l=2u
.ends decap_one
.subckt decap_two vdd vss
xc vss vdd vss vss sg13_lv_nmos w=40u
+ l=0.5u ng=4
.ends decap_two
.subckt decap one two vss
xone one vss decap_one
xtwo two vss decap_two
xsecond two vss decap_two
.ends decap
.subckt top vdd vss
xdecap vdd vdd vss decap
xother vdd vss other
.ends top
.subckt other a b
xd a b b b sg13_lv_nmos w=1u l=1u
.ends other
"""


def rail_trace():
    time = np.linspace(0, 10e-9, 1001)
    ground = 0.010 * np.sin(2 * np.pi * time / 2e-9)
    rail = 1.2 + ground + 0.003 * np.cos(2 * np.pi * time / 1e-9)
    return time, rail, ground


def test_ripple_known_answer():
    time, rail, ground = rail_trace()
    assert ripple(time, rail, ground, 2e-9, 8e-9) == pytest.approx(6e-3, rel=1e-3)


def test_ripple_of_ground_against_board():
    time, _, ground = rail_trace()
    assert ripple(time, ground, np.zeros_like(ground), 2e-9, 8e-9) == pytest.approx(20e-3, rel=1e-3)


def test_ripple_reads_only_its_window():
    time, rail, ground = rail_trace()
    rail = rail.copy()
    rail[time < 1e-9] += 0.5
    assert ripple(time, rail, ground, 2e-9, 8e-9) == pytest.approx(6e-3, rel=1e-3)
    assert ripple(time, rail, ground, 0, 8e-9) > 0.4


def test_ripple_window_outside_trace_fails():
    time, rail, ground = rail_trace()
    with pytest.raises(MeasureError):
        ripple(time, rail, ground, 5e-9, 12e-9)
    with pytest.raises(MeasureError):
        ripple(time, rail, ground, 6e-9, 6e-9)


def test_ripple_garbled_input_fails():
    time, rail, ground = rail_trace()
    rail = rail.copy()
    rail[500] = np.nan
    with pytest.raises(MeasureError):
        ripple(time, rail, ground, 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        ripple(time, rail[:-1], ground, 2e-9, 8e-9)


def test_spice_numbers():
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("1.5E-3") == pytest.approx(1.5e-3)
    for garbled in ("u10", "2q", "0.13um"):
        with pytest.raises(MeasureError):
            spice_number(garbled)


def test_device_area_known_answer():
    assert device_area(NETLIST, "decap_one") == pytest.approx(420.0)
    assert device_area(NETLIST, "decap_two") == pytest.approx(20.0)
    assert device_area(NETLIST, "decap") == pytest.approx(460.0)


def test_instance_cells_of_parent():
    assert instance_cells(NETLIST, "top") == ["decap", "other"]
    with pytest.raises(MeasureError):
        instance_cells(NETLIST, "missing")


def test_device_area_refuses_other_elements():
    with pytest.raises(MeasureError):
        device_area(NETLIST.replace("xb vdd vss cap_cmim w=10u l=20u", "cb vdd vss 10p"), "decap")
    with pytest.raises(MeasureError):
        device_area(NETLIST.replace(" l=2u ng=10", " ng=10"), "decap")


def test_device_area_missing_cells_fail():
    with pytest.raises(MeasureError):
        device_area(NETLIST, "bypass")
    with pytest.raises(MeasureError):
        device_area(NETLIST.replace(".ends decap_two\n", ""), "decap")
    with pytest.raises(MeasureError):
        device_area(NETLIST.replace(".subckt decap_two vdd vss", ".subckt decap_three vdd vss"), "decap")
