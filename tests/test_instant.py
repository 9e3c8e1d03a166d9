import importlib.util
from pathlib import Path

import pytest

from measure import instant

ROOT = Path(__file__).resolve().parent.parent

LOG = """lane on transistors (driver extracted, other blocks schematic), corner ff, ngspice cpu time 1008 s
rails from the RTL gearbox and PRBS13 generator in Icarus; codes from the RTL's self-test on the model
errors = 0
sample_instant_ps = -48.7123
monitor_errors = 0
"""


def test_table_known_answer(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text('[tt]\ninstant_ps = -9.3\n\n[ss]\ninstant_ps = 39.8\nrun = "lane"\n')
    assert instant.read_table(path) == {"tt": -9.3, "ss": 39.8}
    assert instant.instant_ps("ss", path) == 39.8
    assert instant.instant_ps("tt", path) == -9.3


@pytest.mark.parametrize("text", ["[tt]\ninstant_ps = nan\n", "[tt]\ninstant_ps = 210.0\n", "[tt]\ninstant_ps = -200\n",
                                  "[tt]\ninstant_ps = \"-9.3\"\n", "[tt]\ninstant_ps = true\n", "[tt]\nrun = \"x\"\n",
                                  "instant_ps = -9.3\n", "[tt]\ninstant_ps = -9.3 ps\n", ""])
def test_table_refuses_garbled_entries(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(instant.InstantError):
        instant.read_table(path)


def test_missing_table_or_corner_fails(tmp_path):
    with pytest.raises(instant.InstantError):
        instant.read_table(tmp_path / "none.toml")
    path = tmp_path / "table.toml"
    path.write_text("[tt]\ninstant_ps = -9.3\n")
    with pytest.raises(instant.InstantError):
        instant.instant_ps("ff", path)


def test_committed_table_holds_the_judged_corners():
    table = instant.read_table()
    assert sorted(table) == ["ff", "ss", "tt"]


def test_lane_log_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    corner, value, header = instant.lane_log(path)
    assert (corner, value) == ("ff", pytest.approx(-48.7123))
    assert header.startswith("lane on transistors (driver extracted")


@pytest.mark.parametrize("text", [LOG.replace("transistors (driver extracted, other blocks schematic)",
                                              "behavioural stand-ins"),
                                  LOG.replace("sample_instant_ps = -48.7123\n", ""),
                                  LOG + "sample_instant_ps = -40\n",
                                  LOG.replace("-48.7123", "nan"),
                                  LOG.replace("-48.7123", "-4.87e-11x"),
                                  LOG.replace("-48.7123", "250"),
                                  LOG.splitlines(keepends=True)[3]])
def test_lane_log_refuses_other_logs(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(instant.InstantError):
        instant.lane_log(path)
    with pytest.raises(instant.InstantError):
        instant.lane_log(tmp_path / "none.log")


def test_table_text_reads_back(tmp_path):
    runs = [("tt", -9.34, 'lane on transistors "a", corner tt'), ("ff", -48.66, "lane on transistors, corner ff")]
    path = tmp_path / "table.toml"
    path.write_text(instant.table_text(runs, "c434599"))
    assert instant.read_table(path) == {"tt": pytest.approx(-9.3), "ff": pytest.approx(-48.7)}
    assert path.read_text().startswith("# written by scripts/monitor_instant.py")


def test_table_text_refuses_repeated_corners_or_a_bad_commit():
    with pytest.raises(instant.InstantError):
        instant.table_text([("tt", -9.3, "a"), ("tt", -9.1, "b")], "c434599")
    with pytest.raises(instant.InstantError):
        instant.table_text([], "c434599")
    with pytest.raises(instant.InstantError):
        instant.table_text([("tt", -9.3, "a")], "HEAD")


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lane_drift_is_measured_less_tabled(tmp_path, monkeypatch):
    path = tmp_path / "table.toml"
    path.write_text("[ff]\ninstant_ps = -48.7\n\n[ss]\ninstant_ps = 39.8\n")
    monkeypatch.setattr(instant, "TABLE", path)
    bench = lane_bench()
    assert bench.instant_drift("ff", -40.0) == pytest.approx(8.7)
    assert bench.instant_drift("ss", 30.0) == pytest.approx(-9.8)
    assert bench.instant_drift("ss_cold", 42.3) is None
    path.write_text("[ff]\ninstant_ps = oops\n")
    with pytest.raises(instant.InstantError):
        bench.instant_drift("ff", -40.0)
