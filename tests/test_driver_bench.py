import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.levels import LevelError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_code_bits_lsb_first():
    assert bench.code_bits(16) == [0, 0, 0, 0, 1]
    assert bench.code_bits(1) == [1, 0, 0, 0, 0]
    assert bench.code_bits(22) == [0, 1, 1, 0, 1]


def test_sweep_rows_are_symbol_major_with_the_transient_last():
    rows = bench.sweep_points([(0, 16), (31, 16)], (14, 17))
    assert rows[:2] == [(0, 0, 0, 16), (0, 0, 31, 16)]
    assert rows[2:4] == [(0, 1, 0, 16), (0, 1, 31, 16)]
    assert rows[6] == (1, 1, 0, 16)
    assert rows[-1] == (None, None, 14, 17)
    assert len(rows) == 9


def write_sweep(path, levels, common=0.6, substeps=4):
    """A dc sweep file over (symbol, point) rows, levels[point][symbol] in volts."""
    count = len(levels)
    names = bench.DC_VECTORS
    rows = []
    for position in np.arange(0, count * 4 - 1 + 1e-9, 1 / substeps):
        point, symbol = int(position) % count, int(position) // count
        level = levels[point][symbol]
        values = {"v(index)": position, "v(txp)": common + level / 2, "v(txn)": common - level / 2,
                  "i(vvdd_drv)": -6e-3, "i(vvdd_bias)": -3e-5}
        for name in bench.SOURCES:
            values[f"@n.xdrv.{name}.nsg13_lv_pmos[vds]"] = 0.35
            values[f"@n.xdrv.{name}.nsg13_lv_pmos[vdss]"] = 0.2
        rows.append(" ".join(f"{values[name]:.9g}" for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_dc_rows_known_answer(tmp_path):
    levels = [[-0.30, -0.10, 0.10, 0.30], [-0.31, -0.09, 0.11, 0.29]]
    write_sweep(tmp_path / "dc.txt", levels)
    rows = bench.dc_rows(tmp_path, 2)
    assert rows["level"] == pytest.approx(np.array(levels))
    assert rows["common"] == pytest.approx(0.6 * np.ones((2, 4)))
    assert rows["margin"] == pytest.approx(0.15 * np.ones((2, 4)))
    assert rows["driver_current"] == pytest.approx(6e-3 * np.ones((2, 4)))


def test_dc_rows_keep_points_apart(tmp_path):
    levels = [[-0.30, -0.10, 0.10, 0.30], [-0.60, -0.20, 0.20, 0.60]]
    write_sweep(tmp_path / "dc.txt", levels)
    rows = bench.dc_rows(tmp_path, 2)
    assert rows["level"][1] == pytest.approx(2 * rows["level"][0])


def test_dc_rows_refuse_short_or_garbled_sweeps(tmp_path):
    levels = [[-0.30, -0.10, 0.10, 0.30], [-0.31, -0.09, 0.11, 0.29]]
    write_sweep(tmp_path / "dc.txt", levels)
    with pytest.raises(LevelError):
        bench.dc_rows(tmp_path, 3)
    text = (tmp_path / "dc.txt").read_text().splitlines()
    text[3] = text[3].replace(text[3].split()[1], "nan")
    (tmp_path / "dc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(LevelError):
        bench.dc_rows(tmp_path, 2)
    (tmp_path / "dc.txt").unlink()
    with pytest.raises(LevelError):
        bench.dc_rows(tmp_path, 2)


def test_ideal_elements_found_only_inside_subcircuits():
    netlist = """.subckt good a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
cload a 0 1f
rload a b 1k
.ends good
vsupply top 0 1.2
.subckt bad a b
bstand a 0 v = v(b) > 0.6 ? 1.2 : 0
.ends bad
"""
    found = bench.ideal_elements(netlist)
    assert len(found) == 1
    assert found[0].startswith("bad:")


def test_source_devices_of_the_schematic_and_of_an_extraction():
    schematic = (ROOT / "analog/driver.sp").read_text()
    assert bench.source_devices(schematic) == ("xsrcp_l", "xsrcp_ma", "xsrcp_mb")
    extracted = "\n".join([
        ".subckt predrv a pgate vdd", "X9 vdd pgate a vdd sg13_lv_pmos w=1u l=1u", ".ends",
        ".subckt driver txp pgate vdd", "XM3 top_msb gp_mn txn vdd sg13_lv_pmos w=2e-4 l=1.3e-7",
        "XM8 top_lsb pgate vdd vdd sg13_lv_pmos w=8.5e-4 l=5e-7",
        "XM4 vdd vdd vdd vdd sg13_lv_pmos w=1e-3 l=5e-7",
        "XM11 vdd PGATE top_msb vdd sg13_lv_pmos w=1.6e-3 l=5e-7", ".ends"])
    assert bench.source_devices(extracted) == ("xm8", "xm11")


def test_source_devices_fail_without_a_source():
    with pytest.raises(bench.BenchError):
        bench.source_devices(".subckt driver a b\nXM1 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.source_devices(".subckt driver a b\nXM1 a pgate\n.ends\n")


def test_surroundings_are_the_schematics_that_the_netlist_lacks():
    assert bench.surroundings(".subckt driver a\n.ends\n") == [ROOT / "analog/predrv.sp", ROOT / "analog/bias.sp",
                                                                ROOT / "analog/pad_esd.sp"]
    assert bench.surroundings(".subckt driver a\n.ends\n.SUBCKT bias x\n.ends\n") == [ROOT / "analog/predrv.sp",
                                                                                      ROOT / "analog/pad_esd.sp"]
    full = "".join((ROOT / f"analog/{cell}.sp").read_text() for cell in ("predrv", "bias", "pad_esd"))
    assert bench.surroundings(full) == []


def write_transient(path, ripple):
    """Sent levels of the bench's pattern with raised-cosine edges on the UI boundaries, plus a ripple
    ripple * sin(2 pi (t - boundary) / ui) that is zero at the boundaries and at the UI centre."""
    msb, lsb = bench.pattern()
    volts = 0.1 * bench.measure.symbols(msb, lsb)
    ui, rise, step = bench.UI, 80e-12, 2e-12
    time = np.arange(0, bench.stop_time(), step)
    position = (time - bench.START) / ui
    index = np.clip(np.floor(position + rise / 2 / ui).astype(int), 0, volts.size - 1)
    previous = volts[np.maximum(index - 1, 0)]
    blend = np.clip((position - index) * ui / rise + 0.5, 0, 1)
    wave = previous + (volts[index] - previous) * (0.5 - 0.5 * np.cos(np.pi * blend))
    wave[position < -0.5 * rise / ui] = volts[0]
    wave += ripple * np.sin(2 * np.pi * position)
    columns = [time, 0.6 + wave / 2, 0.6 - wave / 2, 0.6 + wave / 2, 0.6 - wave / 2]
    names = ["time"] + bench.TRAN_VECTORS
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{c[k]:.9g}" for c in columns)
                                                       for k in range(time.size)) + "\n")
    return msb, lsb


def test_sent_levels_at_the_centre_and_at_the_monitor_instant(tmp_path):
    msb, lsb = write_transient(tmp_path / "tran.txt", 0.01)
    even = np.array([-0.3, -0.1, 0.1, 0.3])
    early = bench.sent_levels(tmp_path, msb, lsb, -50e-12)
    assert early["pad"] == pytest.approx(even, abs=2e-4)
    assert early["far"] == pytest.approx(even, abs=2e-4)
    assert early["instant"] == pytest.approx(even + 0.01 * np.sin(2 * np.pi * 150 / 400), abs=2e-4)
    late = bench.sent_levels(tmp_path, msb, lsb, 50e-12)
    assert late["instant"] == pytest.approx(even - 0.01 * np.sin(2 * np.pi * 150 / 400), abs=2e-4)
    assert bench.sent_levels(tmp_path, msb, lsb, 0.0)["instant"] == pytest.approx(early["pad"], abs=1e-9)


def test_sent_levels_fail_on_a_missing_or_garbled_transient(tmp_path):
    msb, lsb = write_transient(tmp_path / "tran.txt", 0.0)
    text = (tmp_path / "tran.txt").read_text().splitlines()
    text[400] = text[400].replace(text[400].split()[1], "nan")
    (tmp_path / "tran.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(LevelError):
        bench.sent_levels(tmp_path, msb, lsb, -50e-12)
    (tmp_path / "tran.txt").unlink()
    with pytest.raises(LevelError):
        bench.sent_levels(tmp_path, msb, lsb, -50e-12)
