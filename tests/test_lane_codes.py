import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from measure import lane_codes, run_record

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LOG = """lane on transistors (driver extracted, other blocks schematic), corner ff, ngspice cpu time 1097 s
time of each part: block runs 237 s wall, 439 s cpu
rails from the RTL gearbox and PRBS13 generator in Icarus; codes from the RTL's self-test on the model at ff (passed True, flags none): trim_msb 21, trim_lsb 27, ofs_trim -1, mon_phase 2
errors = 0
"""


def test_codes_from_a_lane_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    corner, codes, header = lane_codes.lane_log(path)
    assert corner == "ff"
    assert codes == {"trim_msb": 21, "trim_lsb": 27, "ofs_trim": -1, "mon_phase": 2}
    assert header.startswith("lane on transistors")


@pytest.mark.parametrize("text", [LOG.replace("transistors (driver", "behavioural stand-ins (driver"),
                                  LOG.replace("trim_lsb 27", "trim_lsb 32"),
                                  LOG.replace("mon_phase 2", "mon_phase x"),
                                  LOG.replace("model at ff", "model at ss"),
                                  LOG + LOG.splitlines()[2] + "\n",
                                  "errors = 0\n"])
def test_foreign_garbled_or_doubled_logs_fail(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(lane_codes.CodesError):
        lane_codes.lane_log(path)


def test_table_round_trip(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    table = tmp_path / "codes.toml"
    table.write_text(lane_codes.table_text([lane_codes.lane_log(path)], "c807fa4"))
    assert table.read_text().startswith("# written by scripts/lane_codes.py")
    assert lane_codes.read_table(table) == {"ff": {"trim_msb": 21, "trim_lsb": 27, "ofs_trim": -1, "mon_phase": 2}}


@pytest.mark.parametrize("text", ["[ff]\ntrim_msb = 21\ntrim_lsb = 27\nofs_trim = -1\n",
                                  "[ff]\ntrim_msb = 21\ntrim_lsb = 27\nofs_trim = -33\nmon_phase = 0\n",
                                  "[ff]\ntrim_msb = 21.0\ntrim_lsb = 27\nofs_trim = -1\nmon_phase = 0\n",
                                  "[ff]\ntrim_msb = true\ntrim_lsb = 27\nofs_trim = -1\nmon_phase = 0\n",
                                  "[ff\n", ""])
def test_missing_or_garbled_table_fails(tmp_path, text):
    table = tmp_path / "codes.toml"
    table.write_text(text)
    with pytest.raises(lane_codes.CodesError):
        lane_codes.read_table(table)
    with pytest.raises(lane_codes.CodesError):
        lane_codes.read_table(tmp_path / "none.toml")


def test_table_text_refuses_repeated_corners_or_a_bad_commit():
    codes = {"trim_msb": 14, "trim_lsb": 17, "ofs_trim": -1, "mon_phase": 0}
    with pytest.raises(lane_codes.CodesError):
        lane_codes.table_text([("tt", codes, "a"), ("tt", codes, "b")], "c807fa4")
    with pytest.raises(lane_codes.CodesError):
        lane_codes.table_text([("tt", codes, "a")], "HEAD")
    with pytest.raises(lane_codes.CodesError):
        lane_codes.table_text([], "c807fa4")


def run_script(run, logs, out):
    return subprocess.run([sys.executable, str(ROOT / "scripts/lane_codes.py"), *map(str, logs), "--run", str(run),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def lane_run(folder):
    log = folder / "spec/lane/ff/command.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOG)
    return log


def test_script_takes_the_commit_of_the_run_record(tmp_path):
    log = lane_run(tmp_path / "run")
    run_record.write(tmp_path / "run", "1a2b3c4", True)
    done = run_script(tmp_path / "run", [log], tmp_path / "codes.toml")
    assert done.returncode == 0, done.stderr
    assert 'commit = "1a2b3c4"' in (tmp_path / "codes.toml").read_text()
    assert lane_codes.read_table(tmp_path / "codes.toml")["ff"]["trim_lsb"] == 27


@pytest.mark.parametrize("record, shown", [(None, "no run record"),
                                           ('{"commit": "1a2b3c4", "clean": tru', "not readable JSON"),
                                           ('{"commit": "1a2b3c4", "clean": false}', "changed tree"),
                                           ('{"clean": true}', "needs the keys commit and clean")])
def test_script_refuses_a_missing_garbled_or_dirty_record(tmp_path, record, shown):
    log = lane_run(tmp_path / "run")
    if record is not None:
        (tmp_path / "run" / run_record.NAME).write_text(record)
    done = run_script(tmp_path / "run", [log], tmp_path / "codes.toml")
    assert done.returncode == 1 and shown in done.stderr
    assert not (tmp_path / "codes.toml").exists()


def test_script_refuses_logs_of_another_run(tmp_path):
    log = lane_run(tmp_path / "other")
    (tmp_path / "run").mkdir()
    run_record.write(tmp_path / "run", "1a2b3c4", True)
    done = run_script(tmp_path / "run", [log], tmp_path / "codes.toml")
    assert done.returncode == 1 and "outside the run's folder" in done.stderr
    assert not (tmp_path / "codes.toml").exists()


def test_bench_reads_the_table_or_says_why_it_cannot(tmp_path, monkeypatch):
    table = tmp_path / "codes.toml"
    table.write_text(lane_codes.table_text([("tt", {"trim_msb": 14, "trim_lsb": 17, "ofs_trim": -1, "mon_phase": 0},
                                             "lane on transistors")], "c807fa4"))
    monkeypatch.setattr(lane_codes, "TABLE", table)
    assert bench.tabled_codes("tt") == ({"trim_msb": 14, "trim_lsb": 17, "ofs_trim": -1, "mon_phase": 0,
                                         "thr_code": bench.MID_CODE}, None)
    codes, reason = bench.tabled_codes("ff")
    assert codes is None and "no codes for corner ff" in reason
    table.write_text("[tt\n")
    codes, reason = bench.tabled_codes("tt")
    assert codes is None and "garbled" in reason
    table.unlink()
    codes, reason = bench.tabled_codes("tt")
    assert codes is None and "does not exist" in reason
