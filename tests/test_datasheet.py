import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROWS = {
    "eye_far": {"figure": "lane.eye_min_mv", "min": 50},
    "rlm": {"figure": "driver.rlm_trimmed", "min": 0.95},
    "rlm_untrimmed": {"figure": "driver.rlm_untrimmed", "stretch": True},
}


def table(entries, values, rows=ROWS):
    saved = datasheet.ELECTRICAL
    datasheet.ELECTRICAL = [("Test", entries)]
    try:
        return datasheet.electrical_lines(values, rows)
    finally:
        datasheet.ELECTRICAL = saved


def test_values_by_row_and_place():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["eye_far"] == {"tt": 111.8, "ss": 108.3, "ff": 120.3}
    assert values["rlm"]["tt sample 1"] == 0.97


def test_each_corner_in_its_own_column():
    values = datasheet.read_values(CASES / "values.csv")
    lines = table([("eye", ["eye_far"], "mV")], values)
    assert "| eye | mV | 111.8 | 108.3 | 120.3 | at least 50 | extracted |" in lines


def test_samples_give_the_range_whatever_their_order():
    for first, second in ((0.99, 0.97), (0.97, 0.99)):
        values = {"rlm": {"tt sample 0": first, "tt sample 1": second, "ss": 0.96, "ff": 0.98}}
        lines = table([("rlm", ["rlm"], "")], values)
        assert "| rlm |  | 0.97 to 0.99 | 0.96 | 0.98 | at least 0.95 | extracted |" in lines


def test_stretch_row_without_bound_is_printed():
    values = {"rlm_untrimmed": {"tt": 0.998, "ss": 0.999, "ff": 0.997}}
    lines = table([("rlm before trim", ["rlm_untrimmed"], "")], values)
    assert lines[4].endswith("| printed | extracted |")


def test_corner_of_place():
    assert datasheet.corner_of("ss") == "ss"
    assert datasheet.corner_of("ff, temp=-40") == "ff"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_of("slow")


def test_missing_row_fails():
    with pytest.raises(datasheet.DatasheetError):
        table([("eye", ["eye_near"], "mV")], {"eye_far": {"tt": 1.0}})
    with pytest.raises(datasheet.DatasheetError):
        table([("eye", ["eye_far"], "mV")], {})


def test_unlabelled_bench_fails():
    rows = {"odd": {"figure": "unknown.figure"}}
    with pytest.raises(datasheet.DatasheetError):
        table([("odd", ["odd"], "")], {"odd": {"tt": 1.0}}, rows)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\neye_far,tt,open,mV,extracted\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("eye_far,tt,111.8\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)


def test_run_file_needs_exactly_one(tmp_path):
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec" / "lane" / corner
        folder.mkdir(parents=True)
        (folder / "lane.dat").write_text("")
    assert datasheet.run_file(tmp_path, "lane", "lane.dat", "ss").parent.name == "ss"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_file(tmp_path, "lane", "lane.dat")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_file(tmp_path, "lane", "lane.dat", "ff")


def test_every_named_row_is_configured_and_labelled():
    rows = datasheet.read_rows("signoff/nelquo.toml")
    for _, entries in datasheet.ELECTRICAL:
        for _, names, _ in entries:
            for name in names:
                assert name in rows, name
                assert rows[name]["figure"].split(".")[0] in datasheet.LABELS, name


def test_status_by_row_words(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                     "| eye at the far end | at least 50 | 108.3 | mV | ss | 108.3 | 120.3 | met on the schematic |\n")
    assert datasheet.read_status(table) == {"eye at the far end": ["met on the schematic"]}
    rows = {"eye_far": {"figure": "lane.eye_min_mv", "min": 50, "about": "eye at the far end"},
            "eye_near": {"figure": "lane.eye_pad_mv", "min": 50}}
    lines = datasheet.all_rows_lines({"eye_far": {"tt": 111.8, "ss": 108.3, "ff": 120.3}}, rows,
                                     datasheet.read_status(table))
    assert "| `eye_far` | eye at the far end | 111.8 | 108.3 | 120.3 | at least 50 | extracted | met |" in lines
    assert lines[-1].endswith("| not run |")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("row,where,value\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(table)
    table.write_text("| Row | Limit | Status |\n|---|---|---|\n| eye | at least 50 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(table)


def test_selftest_time_in_milliseconds():
    text = datasheet.selftest_text({"selftest": {"tt": 378593, "ss": 156250, "ff": 1000}})
    assert "378,593 word clocks, 2.42 ms at 6.4 ns" in text

    assert "1.00 ms" in datasheet.selftest_text({"selftest": {"tt": 1000, "ss": 156250}})


def test_selftest_time_needs_a_value():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.selftest_text({})


def test_conditional_row_points_at_its_pending_key(tmp_path):
    rows = {"dac_far_threshold": {"figure": "dac_step.far_threshold_error_mv", "min": -3.125, "max": 3.125,
                                  "about": "far threshold"}}
    values = {"dac_far_threshold": {"tt": 0.5, "ss": -1.0, "ff": 0.5}}
    pending = tmp_path / "pending"
    pending.write_text("strongarm  not built\nmonitor:far_threshold  the common mode stays open\n")
    lines = datasheet.all_rows_lines(values, rows, {"far threshold": ["met on the schematic"]}, pending)
    assert lines[-1].endswith("| met with the pads at vdd/2 only, open as `monitor:far_threshold` |")

    pending.write_text("strongarm  not built\n")
    with pytest.raises(datasheet.DatasheetError, match="monitor:far_threshold"):
        datasheet.all_rows_lines(values, rows, {"far threshold": ["met on the schematic"]}, pending)
