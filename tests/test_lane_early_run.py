import importlib.util
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402
from measure.prbs import gearbox, prbs13, words  # noqa: E402
from model import blocks  # noqa: E402

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

STANDINS = ROOT / "tests/cases/standins.sp"
HEADER = ".param vdd=1.2\n"
TABLED = {"trim_msb": 14, "trim_lsb": 17, "ofs_trim": -1, "mon_phase": 0}

# stands in for ngspice: a shell that leaves a child of its own in the group and then waits as sleep
STAND_IN = """#!/bin/sh
sleep 60 &
echo $! > child.pid
echo $$ > ngspice.pid
exec sleep 60
"""

RESULT = dict(TABLED, passed=True, flags={"offset_range": False}, eyes={"lower": None, "middle": None, "upper": None},
              flips={"3": 0, "-3": 0, "1": 0, "-1": 0}, trace=[])


def group_members(group):
    """Live processes of a process group, zombies left out."""
    members = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            members.append(int(stat.parent.name))
    return members


def alive(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return False
    return fields[0] != "Z"


def wait_for(condition, seconds=10):
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        if condition():
            return True
        time.sleep(0.05)
    return condition()


def pid_in(path):
    assert wait_for(lambda: path.is_file() and path.read_text().strip()), f"the stand-in never wrote {path}"
    return int(path.read_text())


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(STAND_IN)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "header.sp").write_text(HEADER)
    yield tmp_path
    for name in ("ngspice.pid", "child.pid"):
        path = tmp_path / "run" / name
        if path.is_file() and path.read_text().strip():
            try:
                os.kill(int(path.read_text()), signal.SIGKILL)
            except ProcessLookupError:
                pass


@pytest.fixture
def early_run(stand_in, monkeypatch):
    """The bench up to its logic, with the table's codes for the corner and a self-test that writes text."""
    handler = signal.getsignal(signal.SIGTERM)
    monkeypatch.setattr(bench, "logic_rails", lambda folder: gearbox(words(prbs13(2 * 8 * bench.CYCLES))))
    monkeypatch.setattr(bench, "tabled_codes", lambda corner: (dict(TABLED, thr_code=bench.MID_CODE), None))
    monkeypatch.setattr(blocks, "block_runs", lambda *args, **keywords: {})
    monkeypatch.setattr(harness, "build", lambda folder: None)
    monkeypatch.setattr(sys, "argv", ["lane.py", "--header", str(stand_in / "header.sp"), "--netlist", str(STANDINS),
                                      "--out", str(stand_in / "run"), "--behavioural"])

    def selftest_writes(text):
        def run(runner, module, folder, testcase=None, extra_env=None):
            # the transistor run must be going while the self-test fails
            pid_in(stand_in / "run/ngspice.pid")
            (Path(folder) / "selftest.json").write_text(text)
            return {"selftest_run": True}
        monkeypatch.setattr(harness, "run", run)

    yield selftest_writes
    signal.signal(signal.SIGTERM, handler)


def assert_group_gone(folder):
    leader, child = pid_in(folder / "ngspice.pid"), pid_in(folder / "child.pid")
    assert wait_for(lambda: not group_members(leader)), f"processes {group_members(leader)} of the run are left"
    assert not alive(leader) and not alive(child)


@pytest.mark.parametrize("text, shown", [
    (json.dumps(RESULT)[:-40], "JSONDecodeError"),
    (json.dumps({key: value for key, value in RESULT.items() if key != "trim_lsb"}), "trim_lsb"),
    (json.dumps({key: value for key, value in RESULT.items() if key != "flips"}), "KeyError('flips')"),
    (json.dumps({key: value for key, value in RESULT.items() if key != "flags"}), "no passed or flags"),
    (json.dumps(dict(RESULT, eyes=[])), "AttributeError"),
])
def test_garbled_self_test_result_fails_and_stops_the_early_run(early_run, stand_in, capsys, text, shown):
    early_run(text)
    assert bench.main() == 1
    failure = capsys.readouterr().err
    assert "garbled" in failure and shown in failure
    assert_group_gone(stand_in / "run")


def test_any_exception_stops_the_early_run(early_run, stand_in, monkeypatch):
    def interrupted(*args):
        pid_in(stand_in / "run/ngspice.pid")
        raise KeyboardInterrupt

    monkeypatch.setattr(bench, "logic_codes", interrupted)
    with pytest.raises(KeyboardInterrupt):
        bench.main()
    assert_group_gone(stand_in / "run")


def test_early_run_is_in_its_own_session(early_run, stand_in, monkeypatch):
    def check(*args):
        leader = pid_in(stand_in / "run/ngspice.pid")
        assert os.getpgid(leader) == leader != os.getpgid(0)
        assert os.getsid(leader) == leader
        raise bench.BenchError("stop here")

    monkeypatch.setattr(bench, "logic_codes", check)
    assert bench.main() == 1
    assert_group_gone(stand_in / "run")


BENCH_IN_SELFTEST = f"""
import importlib.util, signal, sys, time
sys.path.insert(0, {str(ROOT)!r})
spec = importlib.util.spec_from_file_location("lane_bench", {str(ROOT / "benches/lane.py")!r})
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
from measure.prbs import gearbox, prbs13, words
bench.logic_rails = lambda folder: gearbox(words(prbs13(2 * 8 * bench.CYCLES)))
bench.tabled_codes = lambda corner: (dict({TABLED!r}, thr_code=bench.MID_CODE), None)

pool = "--pool" in sys.argv
sys.argv = [word for word in sys.argv if word != "--pool"]

def selftest(*args):
    if pool:
        # the block runs' pool holds the unwinding until its jobs end
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=1) as blocks:
            blocks.submit(time.sleep, 6)
            time.sleep(60)
    time.sleep(60)

bench.logic_codes = selftest
sys.exit(bench.main())
"""


def start_bench(folder, *words):
    return subprocess.Popen([sys.executable, "-c", BENCH_IN_SELFTEST, "--header", str(folder / "header.sp"),
                             "--netlist", str(STANDINS), "--out", str(folder / "run"), "--behavioural", *words],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGKILL])
def test_killed_bench_leaves_no_run(stand_in, number):
    # SIGTERM unwinds the bench, which kills the run's group; SIGKILL leaves the kernel to kill the
    # run itself, since the run is tied to the life of the bench
    started = start_bench(stand_in)
    try:
        leader = pid_in(stand_in / "run/ngspice.pid")
        started.send_signal(number)
        _, failure = started.communicate(timeout=20)
    finally:
        started.kill()
    assert started.returncode != 0
    if number == signal.SIGTERM:
        assert "stopped by signal" in failure
        assert_group_gone(stand_in / "run")
    else:
        assert wait_for(lambda: not alive(leader)), "the run outlived its bench"


def test_terminated_bench_kills_the_run_before_its_pool_ends(stand_in):
    started = start_bench(stand_in, "--pool")
    try:
        pid_in(stand_in / "run/ngspice.pid")
        time.sleep(0.5)
        started.send_signal(signal.SIGTERM)
        leader = pid_in(stand_in / "run/ngspice.pid")
        assert wait_for(lambda: not group_members(leader), 3), "the run waited for the pool"
        assert started.poll() is None
        _, failure = started.communicate(timeout=20)
    finally:
        started.kill()
    assert started.returncode != 0 and "stopped by signal" in failure
    assert_group_gone(stand_in / "run")
